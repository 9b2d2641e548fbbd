# ----------------------------------------------------------------------------
# tests/test_wake_enable.py   wake-up counted from the last EN edge
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from birch import wake, waveform

SUPPLY = 1.2
GROUND = 0.6
STEP = 0.1
TAU = 2e-6
HOLD = 5.37e-6     # EN edge to the release of RST
READY = 19.37e-6   # EN edge to READY


def level(time, edges, start=0.0):
    """A logic line that starts at start and toggles at each edge, with 1 ns ramps."""
    signal = np.full(time.size, start * SUPPLY)
    state = start
    for edge in edges:
        state = 1.0 - state
        ramp = np.clip((time - edge) / 1e-9, 0.0, 1.0)
        signal = np.where(time >= edge, (1.0 - state) * SUPPLY + (2 * state - 1) * SUPPLY * ramp, signal)
    return signal


def write_run(folder, enable_edges, stop=45e-6):
    """A wake.dat of an ideal macro: RST falls HOLD after each EN edge, OUT settles with TAU."""
    time = np.arange(0.0, stop, 5e-9)
    last = enable_edges[-1]
    release = last + HOLD
    phase2 = np.where((time % 0.5e-6) >= 0.25e-6, SUPPLY, 0.0)
    enable = level(time, enable_edges)
    # a drop of EN after the first release raises RST again until the next release
    reset = np.where(time < release, SUPPLY, 0.0)
    if len(enable_edges) == 3 and enable_edges[0] + HOLD < enable_edges[1]:
        reset = np.where((time >= enable_edges[0] + HOLD) & (time < enable_edges[1]), 0.0, reset)
    ready = np.where(time >= last + READY, SUPPLY, 0.0)
    output = GROUND + np.where(time > release, STEP * (1 - np.exp(-(time - release) / TAU)), 0.0)
    columns = {
        "time": time, "v(out)": output, "v(vsg)": np.full(time.size, GROUND),
        "v(in_s)": np.full(time.size, GROUND + STEP), "p2": phase2, "v(en)": enable, "v(ready)": ready,
        "v(vddd)": np.full(time.size, SUPPLY), "rst": reset, "v1": np.full(time.size, GROUND),
        "vg1": np.full(time.size, 0.35), "vg2": np.full(time.size, 0.35), "v(vvg)": np.full(time.size, 0.35),
    }
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    (folder / "wake.dat").write_text("\n".join(lines) + "\n")


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.strip().split("\n"))}


# ============================================================================
# Choice of the EN edge
# ============================================================================

def test_single_edge_is_taken_either_way():
    assert wake.enable_instant([2.13e-6]) == pytest.approx(2.13e-6)
    assert wake.enable_instant([2.13e-6], last=True) == pytest.approx(2.13e-6)


def test_last_of_two_edges_in_either_order_of_width():
    assert wake.enable_instant([2.13e-6, 5.63e-6], last=True) == pytest.approx(5.63e-6)
    assert wake.enable_instant([2.13e-6, 12.63e-6], last=True) == pytest.approx(12.63e-6)


def test_second_edge_fails_unless_asked_for():
    with pytest.raises(waveform.WaveformError, match="EN rose 2 times"):
        wake.enable_instant([2.13e-6, 5.63e-6])


def test_no_edge_fails_even_with_last():
    with pytest.raises(waveform.WaveformError, match="EN rose 0 times"):
        wake.enable_instant([], last=True)


# ============================================================================
# Whole measure on an ideal run
# ============================================================================

EXPECTED_WAKE = HOLD + TAU * np.log(1 / wake.SETTLE_FRACTION)


@pytest.mark.parametrize("edges", [[2.13e-6, 5.13e-6, 5.63e-6], [2.13e-6, 12.13e-6, 12.63e-6]])
def test_wake_counts_from_the_last_edge(tmp_path, monkeypatch, capsys, edges):
    write_run(tmp_path, edges)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    wake.main(last_enable=True)
    printed = figures(capsys.readouterr().out)
    # settling is judged at the sampling instants, 0.5 us apart
    assert printed["wake_us"] == pytest.approx(EXPECTED_WAKE * 1e6, abs=0.5)
    assert printed["ready_us"] == pytest.approx(READY * 1e6, abs=0.01)
    assert printed["release_us"] == pytest.approx(HOLD * 1e6, abs=0.01)
    assert printed["final_gain"] == pytest.approx(1.0, abs=0.01)


def test_one_edge_gives_the_same_wake_with_and_without_last(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [2.13e-6], stop=34e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    wake.main()
    plain = figures(capsys.readouterr().out)
    wake.main(last_enable=True)
    assert figures(capsys.readouterr().out) == plain
    assert plain["wake_us"] == pytest.approx(EXPECTED_WAKE * 1e6, abs=0.5)


def test_two_edges_fail_the_plain_measure(tmp_path, monkeypatch):
    write_run(tmp_path, [2.13e-6, 5.13e-6, 5.63e-6])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waveform.WaveformError, match="EN rose 2 times"):
        wake.main()
