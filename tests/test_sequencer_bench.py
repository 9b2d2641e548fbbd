# ----------------------------------------------------------------------------
# tests/test_sequencer_bench.py   Icarus bench runner and its parser
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from birch import sequencer_bench as bench

CASES = Path(__file__).parent / "cases" / "sequencer_bench"
RTL = Path(__file__).resolve().parents[1] / "rtl" / "sequencer.sv"


def case(name):
    return (CASES / name).read_text()


def broken_copy(folder, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in the RTL"
    copy = folder / "sequencer.sv"
    copy.write_text(text.replace(old, new))
    return copy


# ============================================================================
# Parser
# ============================================================================

def test_passing_model_run():
    figures = bench.parse(case("model_pass.txt"), "sequencer_tb")
    assert figures["failures"] == 0
    assert figures["checks"] == 37702
    assert figures["drops_settle"] == 242


def test_failing_model_run_keeps_its_count():
    figures = bench.parse(case("model_fail.txt"), "sequencer_tb")
    assert figures["failures"] == 316


def test_reset_runs():
    passing = bench.parse(case("reset_pass.txt"), "sequencer_reset_tb")
    unknown = bench.parse(case("reset_unknown.txt"), "sequencer_reset_tb")
    assert (passing["unknown_outputs"], passing["failures"]) == (0, 0)
    assert (unknown["unknown_outputs"], unknown["failures"]) == (6, 6)


def test_gated_clock_edges_kept_apart():
    figures = bench.parse(case("reset_gate_open.txt"), "sequencer_reset_tb")
    assert (figures["gated_edges_off"], figures["gated_edges_ready"]) == (9, 8)
    assert figures["failures"] == 17


@pytest.mark.parametrize("name", ["gated_edges_off", "gated_edges_ready"])
def test_run_without_gated_clock_count_fails(name):
    text = "".join(line for line in case("model_pass.txt").splitlines(keepends=True)
                   if not line.startswith(name))
    with pytest.raises(bench.BenchError, match=f"no {name}"):
        bench.parse(text, "sequencer_tb")


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", "not understood"),
    ("no_end.txt", "end marker"),
    ("after_end.txt", "after the end marker"),
    ("no_checks.txt", "no check"),
])
def test_bad_output_fails(name, message):
    bench_name = "sequencer_reset_tb" if "checks" in name else "sequencer_tb"
    with pytest.raises(bench.BenchError, match=message):
        bench.parse(case(name), bench_name)


def test_reset_run_without_unknown_count_fails():
    with pytest.raises(bench.BenchError, match="no unknown_outputs"):
        bench.parse(case("model_pass.txt").replace("sequencer_tb", "sequencer_reset_tb"),
                    "sequencer_reset_tb")


def test_empty_output_fails():
    with pytest.raises(bench.BenchError, match="end marker"):
        bench.parse("", "sequencer_tb")


# ============================================================================
# Whole runs
# ============================================================================

def test_design_passes(tmp_path):
    assert bench.run_all(RTL, tmp_path) == {"failures": 0, "unknown_outputs": 0,
                                           "gated_edges_off": 0, "gated_edges_ready": 0}


def test_ready_from_one_state_bit_fails(tmp_path):
    rtl = broken_copy(tmp_path, "assign ready = (state == READY);", "assign ready = state[1];")
    totals = bench.run_all(rtl, tmp_path / "run")
    assert totals["failures"] > 0
    assert totals["unknown_outputs"] == 0


def test_gate_left_open_after_ready_fails(tmp_path):
    rtl = broken_copy(tmp_path, "assign clock_enable = en && (state != READY);",
                      "assign clock_enable = en;")
    totals = bench.run_all(rtl, tmp_path / "run")
    assert totals["gated_edges_ready"] > 0
    assert totals["gated_edges_off"] == 0
    assert totals["failures"] >= totals["gated_edges_ready"]


def test_gate_open_with_en_low_fails(tmp_path):
    rtl = broken_copy(tmp_path, "assign clock_enable = en && (state != READY);",
                      "assign clock_enable = (state != READY);")
    totals = bench.run_all(rtl, tmp_path / "run")
    assert totals["gated_edges_off"] > 0
    assert totals["failures"] >= totals["gated_edges_off"]


def test_state_register_without_reset_gives_unknown_outputs(tmp_path):
    old = """    always_ff @(posedge clk_gated or negedge en) begin
        if (!en) begin
            state <= OFF;
            count <= '0;
        end else begin
            state <= state_next;
            count <= count_next;
        end
    end"""
    new = """    always_ff @(posedge clk_gated) begin
        state <= state_next;
        count <= count_next;
    end"""
    rtl = broken_copy(tmp_path, old, new)
    totals = bench.run_all(rtl, tmp_path / "run")
    assert totals["failures"] > 0
    assert totals["unknown_outputs"] > 0


def test_reset_only_on_the_clock_gives_unknown_outputs(tmp_path):
    rtl = tmp_path / "sequencer.sv"
    text = RTL.read_text()
    assert text.count("always_ff @(posedge clk_gated or negedge en)") == 2
    rtl.write_text(text.replace("always_ff @(posedge clk_gated or negedge en)",
                                "always_ff @(posedge clk_gated)"))
    totals = bench.run_all(rtl, tmp_path / "run")
    assert totals["unknown_outputs"] > 0


def test_rtl_that_does_not_compile_fails(tmp_path):
    rtl = broken_copy(tmp_path, "endmodule", "")
    with pytest.raises(bench.BenchError, match="exited with"):
        bench.run_all(rtl, tmp_path / "run")
