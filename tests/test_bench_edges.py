# ----------------------------------------------------------------------------
# tests/test_bench_edges.py   sampled clock and enable edges of the benches
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
EDGES = BENCHES / "edges.spice"

# the gate bench of the transistor-level sequencer keeps its own sources
OWN_SOURCES = {"sequencer_gates.sp"}

DECK = f"""\
bench_clock and bench_enable against the pulse and PWL they replace
.param vdd = 1.2
.include {EDGES}

xclock   clk   0 bench_clock level={{vdd}} period=500n delay=0
xlate    late  0 bench_clock level={{vdd}} period=500n delay=50n
xenable  en    0 bench_enable level={{vdd}} rise=2.375u drop=5.13u low=0.5u
vpulse   ps    0 pulse(0 {{vdd}} 0 1n 1n 249n 500n)
rpulse   ps    pulse 1k
vlate    ls    0 pulse(0 {{vdd}} 50n 1n 1n 249n 500n)
rlate    ls    latepulse 1k

.tran 1n 6.5u

.control
run
meas tran clock_rise  when v(clk)=0.6 rise=5
meas tran pulse_rise  when v(pulse)=0.6 rise=5
meas tran clock_fall  when v(clk)=0.6 fall=7
meas tran pulse_fall  when v(pulse)=0.6 fall=7
meas tran late_rise   when v(late)=0.6 rise=3
meas tran latep_rise  when v(latepulse)=0.6 rise=3
meas tran enable_rise when v(en)=0.6 rise=1
meas tran enable_fall when v(en)=0.6 fall=1
meas tran enable_back when v(en)=0.6 rise=2
meas tran clock_mid   find v(clk) at=2.0004u
meas tran clock_high  find v(clk) at=2.1u
.endc
.end
"""


def includes(deck, seen=None):
    """Every file that deck includes, through nested includes."""
    seen = set() if seen is None else seen
    for name in re.findall(r"(?im)^\.include\s+(\S+)", deck.read_text()):
        path = (deck.parent / name).resolve()
        if path not in seen and path.is_file():
            seen.add(path)
            includes(path, seen)
    return seen


def decks():
    return sorted(BENCHES.rglob("*.sp"))


def test_edges_land_where_the_replaced_sources_put_them(tmp_path):
    (tmp_path / "edges.sp").write_text(DECK)
    result = subprocess.run(["ngspice", "-b", "edges.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = {name.lower(): float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", result.stdout)
             if re.fullmatch(r"[-+0-9.eE]+", value)}

    assert found["clock_rise"] == pytest.approx(found["pulse_rise"], abs=1e-12)
    assert found["clock_rise"] == pytest.approx(2.0005e-6, abs=1e-12)
    assert found["clock_fall"] == pytest.approx(found["pulse_fall"], abs=1e-12)
    assert found["clock_fall"] == pytest.approx(3.2505e-6, abs=1e-12)
    assert found["late_rise"] == pytest.approx(found["latep_rise"], abs=1e-12)
    assert found["enable_rise"] == pytest.approx(2.3755e-6, abs=1e-12)
    assert found["enable_fall"] == pytest.approx(5.1305e-6, abs=1e-12)
    assert found["enable_back"] == pytest.approx(5.6305e-6, abs=1e-12)
    # a point every 0.1 ns inside the edge, so 0.4 ns into it is 40% of the level
    assert found["clock_mid"] == pytest.approx(0.48, abs=1e-3)
    assert found["clock_high"] == pytest.approx(1.2, abs=1e-6)


def test_every_deck_with_the_edge_sources_includes_them():
    for deck in decks():
        text = "\n".join(path.read_text() for path in [deck, *includes(deck)])
        if re.search(r"(?im)^x\S*\s.*\bbench_(clock|enable)\b", text):
            assert EDGES.resolve() in includes(deck), f"{deck.name} uses the edge sources without edges.spice"


def test_no_deck_clocks_from_a_pulse_source():
    for deck in decks():
        if deck.name in OWN_SOURCES:
            continue
        for path in [deck, *includes(deck)]:
            assert not re.search(r"(?im)^v\S*\s.*\bpulse\s*\(", path.read_text()), \
                f"{path.name} has a pulse source; CLK takes bench_clock"


def test_whole_macro_enable_rises_midway_between_clock_edges():
    text = (BENCHES / "top_sources.spice").read_text()
    enable = re.search(r"(?im)^\.param\s+ten\s*=\s*(\S+)", text)
    assert enable and enable[1] == "2.375u"
    assert re.search(r"(?im)^x\S*\s+clk\s+0\s+bench_clock\b.*\bdelay=0\b", text)
