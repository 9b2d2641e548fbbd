# ----------------------------------------------------------------------------
# tests/test_datasheet.py   datasheet from a whole sign-off run
# ----------------------------------------------------------------------------

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "tools"))
import datasheet


@pytest.fixture
def checkout(tmp_path):
    """The test case as a checkout with its whole run and a signoff sim folder in build/signoff."""
    for folder in ("signoff", "cells", "benches"):
        shutil.copytree(CASE / folder, tmp_path / folder)
    whole = tmp_path / "build" / "signoff" / "tiny"
    (whole / "spec").mkdir(parents=True)
    shutil.copy(CASE / "run" / "tiny" / "report.json", whole / "report.json")
    shutil.copy(CASE / "run" / "tiny" / "values.csv", whole / "spec" / "values.csv")
    shutil.copytree(CASE / "run" / "tiny" / "window", whole / "spec" / "window")
    single = tmp_path / "build" / "signoff" / "tiny.sim.gain" / "spec"
    single.mkdir(parents=True)
    shutil.copy(CASE / "run" / "tiny.sim.gain" / "values.csv", single / "values.csv")
    return tmp_path


def load(root):
    pending = datasheet.read_pending(root / "signoff" / "pending")
    return datasheet.Run(root, root / "build", "tiny", "signoff/tiny.toml", pending)


def cells(root, row, corner):
    text = datasheet.spec_table([load(root)])
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [row, corner] or words[:3] == [row, "(stretch)", corner]:
            return line
    raise AssertionError(f"no line for {row} at {corner}")


def values_path(root):
    return root / "build" / "signoff" / "tiny" / "spec" / "values.csv"


def edit_values(root, drop=None, swap=None):
    lines = values_path(root).read_text().splitlines()
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    if swap:
        lines = [line.replace(*swap) for line in lines]
    values_path(root).write_text("\n".join(lines) + "\n")


def edit_report(root, **changes):
    path = root / "build" / "signoff" / "tiny" / "report.json"
    report = json.loads(path.read_text())
    for key, value in changes.items():
        if value is None:
            report.pop(key)
        else:
            report[key] = value
    path.write_text(json.dumps(report))


# ============================================================================
# Complete run
# ============================================================================

def test_margin_of_a_min_row(checkout):
    entry = load(checkout).row("gain")["corners"]
    assert entry["tt"]["value"] == 75.0
    assert entry["tt"]["margin"] == pytest.approx(15.0)
    assert entry["ss_1v08_m20c"]["margin"] == pytest.approx(18.0)


def test_margin_of_a_max_row(checkout):
    entry = load(checkout).row("current")["corners"]
    assert entry["tt"]["margin"] == pytest.approx(0.3)
    assert entry["ss_1v08_m20c"]["margin"] == pytest.approx(-0.2)


def test_table_lines(checkout):
    assert cells(checkout, "gain", "tt").split() == [
        "gain", "tt", "phase=1", "75", "dB", "min", "60", "15", "schematic,", "OTA", "extracted", "tiny"]
    assert cells(checkout, "current", "ss_1v08_m20c").split()[2:7] == ["0.7", "uA", "max", "0.5", "-0.2"]


@pytest.mark.parametrize("first, second, where", [("75.0", "80.0", "phase=1"), ("80.0", "75.0", "phase=2")])
def test_worst_condition_in_either_order(checkout, first, second, where):
    edit_values(checkout, drop="gain,tt")
    with values_path(checkout).open("a") as handle:
        handle.write(f"gain,tt phase=1,{first},dB,schematic\ngain,tt phase=2,{second},dB,schematic\n")
    found = load(checkout).row("gain")["corners"]["tt"]
    assert (found["value"], found["condition"]) == (75.0, where)


def test_samples_show_their_statistic(checkout):
    assert "sigma of 3 samples" in cells(checkout, "offset", "tt")
    assert "worst of 2 samples" in cells(checkout, "start", "tt")


def test_unbuilt_rows_are_not_measured(checkout):
    assert "not measured" in cells(checkout, "thd", "ss_1v08_m20c")
    assert "model" in cells(checkout, "thd", "ss_1v08_m20c")
    assert "not measured" in cells(checkout, "noise", "tt")


def test_pending_entries_sorted_by_cause(checkout):
    text = datasheet.pending_text([load(checkout)], datasheet.read_pending(checkout / "signoff" / "pending"))
    unbuilt, unmet = text.split("not met by the sign-off run")
    assert "``thd`` (tiny, spec)" in unbuilt and "``noise_estimate``" in unbuilt
    assert "``current`` (tiny, spec): tool: the leakage" in unmet
    assert "thd" not in unmet and "current" not in unbuilt


def test_missed_stretch_row_is_listed_from_the_run(checkout):
    run = load(checkout)
    spec = {"name": "noise", "figure": "gain.noise_uv", "max": 200.0, "stretch": True}
    run.rows.append({"name": "noise", "spec": spec, "corners": {
        "tt": {"value": 391.0, "unit": "uV", "margin": -191.0},
        "ss": {"value": 150.0, "unit": "uV", "margin": 50.0}}})
    met = {"name": "other", "spec": dict(spec, name="other"), "corners": {
        "tt": {"value": 120.0, "unit": "uV", "margin": 80.0}}}
    run.rows.append(met)
    text = datasheet.pending_text([run], {})
    assert "``noise`` (tiny): 391 uV at tt" in text
    assert "``other``" not in text


# ============================================================================
# Partial run
# ============================================================================

def test_missing_report_fails(checkout):
    (checkout / "build" / "signoff" / "tiny" / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="tiny/report.json: no report"):
        load(checkout)


@pytest.mark.parametrize("changes, message", [
    ({"verdict": None}, "no verdict"),
    ({"verdict": "PARTIAL"}, "verdict PARTIAL"),
    ({"not_run": ["spec"]}, "not run: spec"),
])
def test_partial_report_fails(checkout, changes, message):
    edit_report(checkout, **changes)
    with pytest.raises(datasheet.DatasheetError, match=message):
        load(checkout)


def test_row_missing_at_a_corner_fails(checkout):
    edit_values(checkout, drop="settle,ss_1v08_m20c")
    with pytest.raises(datasheet.DatasheetError, match="row settle has no value at ss_1v08_m20c, so the run is partial"):
        load(checkout)


def test_pending_row_missing_at_a_corner_is_not_measured(checkout):
    edit_values(checkout, drop="current,ss_1v08_m20c")
    assert "not measured" in cells(checkout, "current", "ss_1v08_m20c")
    assert "0.2" in cells(checkout, "current", "tt")


def test_condition_missing_at_a_corner_fails(checkout):
    edit_values(checkout, drop="gain,ss_1v08_m20c phase=2")
    with pytest.raises(datasheet.DatasheetError, match="no value at ss_1v08_m20c phase=2"):
        load(checkout)


def test_missing_sample_fails(checkout):
    edit_values(checkout, drop="start,tt sample 2")
    with pytest.raises(datasheet.DatasheetError, match="row start has no value at tt sample 2"):
        load(checkout)


def test_row_outside_the_configuration_fails(checkout):
    with values_path(checkout).open("a") as handle:
        handle.write("bandwidth,tt,12,MHz,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="row bandwidth is not in signoff/tiny.toml"):
        load(checkout)


def test_garbled_value_fails(checkout):
    edit_values(checkout, swap=("0.7,uA", "n/a,uA"))
    with pytest.raises(datasheet.DatasheetError, match="values.csv, line 7: value 'n/a' is not a number"):
        load(checkout)


# ============================================================================
# Stale run
# ============================================================================

def test_changed_input_fails(checkout):
    path = checkout / "cells" / "amp.spice"
    path.write_text(path.read_text() + "* changed\n")
    with pytest.raises(datasheet.DatasheetError, match=r"input benches/\.\./cells/amp.spice differs"):
        load(checkout)


def test_removed_input_fails(checkout):
    (checkout / "benches" / "loop.sp").unlink()
    with pytest.raises(datasheet.DatasheetError, match="input benches/loop.sp is gone"):
        load(checkout)


@pytest.mark.parametrize("old, new", [("max    = 0.5", "max    = 5.0"), ("max    = 0.5", "max    = 0.05")])
def test_changed_limit_fails(checkout, old, new):
    path = checkout / "signoff" / "tiny.limits.toml"
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    with pytest.raises(datasheet.DatasheetError, match="row current was judged against at most 0.5"):
        load(checkout)


def test_judged_row_without_limits_fails(checkout):
    path = checkout / "build" / "signoff" / "tiny" / "report.json"
    report = json.loads(path.read_text())
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == "current":
            item["text"] = "0.7 uA at ss_1v08_m20c"
    path.write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="row current carries no limits"):
        load(checkout)


# ============================================================================
# Folders of signoff sim
# ============================================================================

def test_sim_values_are_never_read(checkout):
    assert load(checkout).row("gain")["corners"]["tt"]["value"] == 75.0


def test_whole_run_values_missing_fails_beside_sim_values(checkout):
    values_path(checkout).unlink()
    with pytest.raises(datasheet.DatasheetError, match="build/signoff/tiny/spec/values.csv: no values"):
        load(checkout)


# ============================================================================
# Command
# ============================================================================

def test_command_without_a_run_fails_plainly(tmp_path):
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "datasheet.py"), "--root", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "build/signoff/birch_lowpass/report.json: no report" in done.stderr
    assert not (tmp_path / "doc").exists()


# ============================================================================
# Response plot
# ============================================================================

class Configured:
    def __init__(self, benches):
        self.name = "tiny"
        self.configuration = {"corner": [{"name": "tt"}, {"name": "ss_1v08_m20c"}],
                              "bench": [{"name": name} for name in benches]}


def test_model_response_is_plotted(tmp_path):
    for corner in ("tt", "ss_1v08_m20c"):
        folder = tmp_path / "build" / "signoff" / "tiny" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "response.csv").write_text("frequency_hz,model_db,transistor_db\n0,0,0.01\n1e5,-3,-3.1\n1e6,-30,-31\n")
    sources, has_model = datasheet.plot_response(tmp_path, tmp_path / "build", Configured(["loop", "model"]),
                                                 tmp_path / "response.png", "test")
    assert has_model and len(sources) == 2
    assert (tmp_path / "response.png").stat().st_size > 1000


def test_model_response_without_a_corner_fails(tmp_path):
    folder = tmp_path / "build" / "signoff" / "tiny" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "response.csv").write_text("frequency_hz,model_db,transistor_db\n0,0,0\n")
    with pytest.raises(datasheet.DatasheetError, match="model/ss_1v08_m20c/response.csv missing"):
        datasheet.plot_response(tmp_path, tmp_path / "build", Configured(["model"]), tmp_path / "r.png", "test")


def test_model_response_without_a_column_fails(tmp_path):
    for corner in ("tt", "ss_1v08_m20c"):
        folder = tmp_path / "build" / "signoff" / "tiny" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "response.csv").write_text("frequency_hz,model_db\n0,0\n1e5,-3\n")
    with pytest.raises(datasheet.DatasheetError, match="no column transistor_db"):
        datasheet.plot_response(tmp_path, tmp_path / "build", Configured(["model"]), tmp_path / "r.png", "test")


def test_no_response_at_all_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no model response.csv and no response bench waveform"):
        datasheet.plot_response(tmp_path, tmp_path / "build", Configured(["loop"]), tmp_path / "r.png", "test")


# ============================================================================
# Model response file
# ============================================================================

def test_model_response_skips_comment_lines(tmp_path):
    path = tmp_path / "response.csv"
    path.write_text("# generated by the model bench\nfrequency_hz,model_db,transistor_db\n"
                    "0.0,0.01,0.02\n100000.0,-3.01,-2.95\n")
    data = datasheet.read_model_response(path, "response.csv")
    assert data["frequency_hz"].tolist() == [0.0, 100000.0]
    assert data["model_db"].tolist() == [0.01, -3.01]
    assert data["transistor_db"].tolist() == [0.02, -2.95]


def test_model_response_columns_by_name(tmp_path):
    path = tmp_path / "response.csv"
    path.write_text("frequency_hz,transistor_db,model_db\n0,1,2\n5,-4,-3\n")
    data = datasheet.read_model_response(path, "response.csv")
    assert data["model_db"].tolist() == [2.0, -3.0]
    assert data["transistor_db"].tolist() == [1.0, -4.0]


@pytest.mark.parametrize("text", [
    "frequency_hz,model_db\n0,0\n1,1\n",
    "frequency_hz,model_db,transistor_db\n0,0,0\n1,x,1\n",
    "frequency_hz,model_db,transistor_db\n0,0,0\n1,1\n",
    "frequency_hz,model_db,transistor_db\n0,0,0\n",
    "frequency_hz,model_db,transistor_db\n0,0,0\n1,nan,1\n",
])
def test_model_response_garbled_fails(tmp_path, text):
    path = tmp_path / "response.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_model_response(path, "response.csv")


# ============================================================================
# Sequencer cell power
# ============================================================================

def gate_run(spec, corner, offset, counting, ready, off):
    folder = spec / "sequencer_gates" / f"{corner}_en_offset_{offset}"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(f"gates_ok = 1\npower_uw = {counting}\nready_power_nw = {ready}\n"
                                     f"off_power_nw = {off}\n")


def test_logic_power_read_at_its_corner(tmp_path):
    gate_run(tmp_path, "tt", "0", 0.835, 46.97, 46.21)
    gate_run(tmp_path, "ff_1v32_85c", "0", 1.659, 512.1, 475.7)
    found = datasheet.logic_power(tmp_path, "tt")
    assert found == {"power_uw": 0.835, "ready_power_nw": 46.97, "off_power_nw": 46.21}


@pytest.mark.parametrize("first, second", [(10.0, 20.0), (20.0, 10.0)])
def test_logic_power_takes_the_highest_instant_in_either_order(tmp_path, first, second):
    gate_run(tmp_path, "tt", "-0.1n", 1.0, first, second)
    gate_run(tmp_path, "tt", "125n", 2.0, second, first)
    assert datasheet.logic_power(tmp_path, "tt") == {"power_uw": 2.0, "ready_power_nw": 20.0,
                                                     "off_power_nw": 20.0}


def test_logic_power_without_a_run_fails(tmp_path):
    gate_run(tmp_path, "tt", "0", 0.835, 46.97, 46.21)
    with pytest.raises(datasheet.DatasheetError, match="no sequencer_gates run at ss_1v08_m20c"):
        datasheet.logic_power(tmp_path, "ss_1v08_m20c")


@pytest.mark.parametrize("text, message", [
    ("power_uw = 0.8\nready_power_nw = 47\n", "no off_power_nw"),
    ("power_uw = 0.8\nready_power_nw = 47\noff_power_nw = x\n", "not a number"),
    ("power_uw = 0.8\nready_power_nw = 47\noff_power_nw = 46\noff_power_nw = 46\n", "printed twice"),
    ("power_uw = 0.8\nready_power_nw: 47\noff_power_nw = 46\n", "not understood"),
])
def test_logic_power_garbled_fails(tmp_path, text, message):
    folder = tmp_path / "sequencer_gates" / "tt_en_offset_0"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.logic_power(tmp_path, "tt")


def test_logic_power_missing_log_fails(tmp_path):
    (tmp_path / "sequencer_gates" / "tt_en_offset_0").mkdir(parents=True)
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.logic_power(tmp_path, "tt")


# ============================================================================
# Output valid window
# ============================================================================

CORNERS = ["tt", "ss_1v08_m20c"]


def window_spec(root):
    return root / "build" / "signoff" / "tiny" / "spec"


def window_log(root, corner):
    return window_spec(root) / "window" / corner / "post.log"


def window_lines(root):
    text = datasheet.window_block(root, window_spec(root), CORNERS, "the test run")
    return [line.split() for line in text.splitlines() if line.split()[:1] in (["tt"], ["ss_1v08_m20c"])]


def test_window_figures_read_at_their_corner(checkout):
    found = datasheet.window_figures(window_spec(checkout), "ss_1v08_m20c")
    assert (found["dip2_mv"], found["recovery2_ns"], found["recovery_ns"]) == (44.0, 114.0, 114.0)
    assert (found["dip1_mv"], found["recovery1_ns"]) == (38.0, 85.0)


def test_window_table_per_corner_and_phase(checkout):
    assert window_lines(checkout) == [
        ["tt", "1", "high", "36", "16", "73", "1.5", "to", "197"],
        ["tt", "2", "low", "40", "41", "91", "2.5", "to", "196"],
        ["ss_1v08_m20c", "1", "high", "38", "17", "85", "-3", "to", "198"],
        ["ss_1v08_m20c", "2", "low", "44", "43", "114", "-1", "to", "195"],
    ]


def test_window_block_names_its_run_folders(checkout):
    text = datasheet.window_block(checkout, window_spec(checkout), CORNERS, "the test run")
    assert text.splitlines()[0] == (".. generated by tools/datasheet.py from "
                                    "build/signoff/tiny/spec/window/tt/post.log, "
                                    "build/signoff/tiny/spec/window/ss_1v08_m20c/post.log, by birch/valid_window.py")


def test_window_run_missing_at_a_corner_fails(checkout):
    shutil.rmtree(window_spec(checkout) / "window" / "ss_1v08_m20c")
    with pytest.raises(datasheet.DatasheetError, match="no window run at ss_1v08_m20c"):
        datasheet.window_block(checkout, window_spec(checkout), CORNERS, "the test run")


def test_window_log_missing_fails(checkout):
    window_log(checkout, "tt").unlink()
    with pytest.raises(datasheet.DatasheetError, match="post.log is missing"):
        datasheet.window_block(checkout, window_spec(checkout), CORNERS, "the test run")


@pytest.mark.parametrize("name", ["recovery_ns", "dip1_mv", "overshoot2_mv", "recovery2_ns", "level_high2_mv"])
def test_window_figure_missing_fails(checkout, name):
    path = window_log(checkout, "ss_1v08_m20c")
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                            if not line.startswith(name + " ")))
    with pytest.raises(datasheet.DatasheetError, match=f"no {name}"):
        datasheet.window_block(checkout, window_spec(checkout), CORNERS, "the test run")


@pytest.mark.parametrize("old, new, message", [
    ("recovery_ns = 91", "recovery_ns = nan ns", "not understood"),
    ("dip2_mv = 40", "dip2_mv = forty", "not a number"),
    ("recovery_ns = 91", "recovery_ns = nan", "recovery_ns not finite"),
    ("level_low1_mv = 1.5", "level_low1_mv = -inf", "level_low1_mv not finite"),
    ("dip2_mv = 40", "dip2_mv = 40\ndip2_mv = 40", "printed twice"),
])
def test_window_figure_garbled_fails(checkout, old, new, message):
    path = window_log(checkout, "tt")
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.window_block(checkout, window_spec(checkout), CORNERS, "the test run")


# ============================================================================
# Layout of the drawn leaves
# ============================================================================

class LeafRun:
    def __init__(self, name, area, checks=("drc", "lvs", "pex")):
        self.name = name
        self.report = {"figures": {f"{name}.area_um2": area} if area is not None else {}}
        self.checks = checks

    def item(self, check, cell):
        return {"status": "pass", "text": f"{check} of {cell}"} if check in self.checks else None


def test_leaf_areas_add_up():
    sentences = datasheet.layout_sentences([LeafRun("ota", 3000.0), LeafRun("bias", 1500.0)],
                                           ["ota.json", "bias.json"])
    assert "3000 um2" in sentences[0] and "DRC pass (drc of ota)" in sentences[0]
    assert "1500 um2" in sentences[1]
    assert sentences[-1].startswith("The drawn leaves cover 4500 um2 in total")


def test_leaf_without_area_fails():
    with pytest.raises(datasheet.DatasheetError, match="bias.json: no bias.area_um2"):
        datasheet.layout_sentences([LeafRun("ota", 3000.0), LeafRun("bias", None)], ["ota.json", "bias.json"])


def test_leaf_check_not_run_is_said():
    sentences = datasheet.layout_sentences([LeafRun("network", 100.0, checks=("drc",))], ["network.json"])
    assert "LVS not run" in sentences[0] and "PEX not run" in sentences[0]


def test_unmet_own_check_is_not_called_unbuilt(checkout):
    pending = {"thd_check_agreement": "own figure unmet: 4.0 dB apart at tt", "dac": "not drawn"}
    text = datasheet.pending_text([load(checkout)], pending)
    own = text.split("miss their figures.")[1]
    assert "``thd_check_agreement``: 4.0 dB apart at tt" in own
    assert "thd_check_agreement" not in text.split("miss their figures.")[0]
    assert "``dac``: not drawn" in text.split("not built yet")[1]
