# ----------------------------------------------------------------------------
# tests/test_sequencer_gates.py   sequencer cell bench measures on known signals
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from birch import sequencer_gates as gates
from birch import waveform

SUPPLY = 1.2
PERIOD = 500e-9
FIRST_EDGE = 100e-9
EDGE = 1e-9
STEP = 0.1e-9
OUTPUT_DELAY = 0.5e-9

OFF_CURRENT = 50e-9
COUNTING_CURRENT = 700e-9
READY_CURRENT = 100e-9


# ============================================================================
# Known waveforms
# ============================================================================

def steps(time, start, changes):
    """A level from start that moves to each (instant, level) over a 1 ns ramp."""
    instants, values = [time[0]], [start]
    for instant, level in changes:
        instants += [instant, instant + EDGE]
        values += [values[-1], level]
    instants.append(time[-1])
    values.append(values[-1])
    return np.interp(time, instants, values)


def bench(offset=230e-9, on_edge=2, release_edge=10, ready_edge=38, extra_gated=(), runt=None,
          ready_after_drop=False, missed=False):
    """Waveforms of a sequencer that first sees EN at the first CLK edge to
    cross mid-supply after EN's ramp starts.

    Edges are numbered from that edge, 0. Outputs move OUTPUT_DELAY after
    their edge ends, and the gated clock runs from edge 0 to the edge that
    raises READY.
    """
    enabled = 2.6e-6 + offset
    dropped = enabled + 22.85e-6
    raised_again = dropped + PERIOD
    time = np.arange(0.0, raised_again + 2e-9, STEP)

    rises = FIRST_EDGE + PERIOD * np.arange(int(time[-1] / PERIOD) + 1)
    clock = steps(time, 0.0, [change for rise in rises
                              for change in ((rise, SUPPLY), (rise + PERIOD / 2, 0.0))])
    enable = steps(time, 0.0, [(enabled, SUPPLY), (dropped, 0.0), (raised_again, SUPPLY)])

    counted = rises[rises + EDGE / 2 > enabled]
    if missed:
        counted = counted[1:]

    def after(edge):
        return counted[edge] + EDGE + OUTPUT_DELAY

    falls_at = dropped + EDGE + OUTPUT_DELAY
    ready_falls = falls_at + PERIOD if ready_after_drop else falls_at
    on = steps(time, 0.0, [(after(on_edge), SUPPLY), (falls_at, 0.0)])
    reset = steps(time, SUPPLY, [(after(release_edge), 0.0), (falls_at, SUPPLY)])
    ready = steps(time, 0.0, [(after(ready_edge), SUPPLY), (ready_falls, 0.0)])
    vddd = np.full_like(time, SUPPLY)

    pulses = list(counted[:ready_edge + 1]) + list(extra_gated)
    gated = steps(time, 0.0, [change for rise in sorted(pulses)
                              for change in ((rise + 0.2e-9, SUPPLY), (rise + PERIOD / 2, 0.0))])
    if runt is not None:
        gated = gated + steps(time, 0.0, [(runt, 0.4), (runt + 2e-9, 0.0)])

    last_pulse_end = counted[ready_edge] + PERIOD / 2
    current = np.where(time < enabled, -OFF_CURRENT,
                       np.where(time < last_pulse_end, -COUNTING_CURRENT,
                                np.where(time < dropped, -READY_CURRENT, -OFF_CURRENT)))
    return time, clock, enable, on, reset, ready, vddd, current, gated


def counted_edges(offset=230e-9):
    time, clock, enable, *_ = bench(offset)
    rises = waveform.crossings(time, clock, SUPPLY / 2, falling=False)
    enabled = waveform.crossings(time, enable, SUPPLY / 2, falling=False)[0]
    return rises[rises > enabled]


# ============================================================================
# Whole measure
# ============================================================================

def test_known_sequence():
    figures = gates.measure(*bench())
    assert figures["gates_ok"] == 1
    assert (figures["counts_ok"], figures["off_ok"]) == (1, 1)
    assert (figures["on_clocks"], figures["hold_clocks"], figures["settle_clocks"],
            figures["ready_clocks"]) == (3, 8, 28, 39)
    assert (figures["gclk_off_edges"], figures["gclk_ready_edges"],
            figures["gclk_wake_edges"]) == (0, 0, 39)


def test_known_powers():
    figures = gates.measure(*bench())
    assert figures["off_power_nw"] == pytest.approx(OFF_CURRENT * SUPPLY * 1e9, rel=1e-3)
    assert figures["power_uw"] == pytest.approx(COUNTING_CURRENT * SUPPLY * 1e6, rel=1e-3)
    assert figures["ready_power_nw"] == pytest.approx(READY_CURRENT * SUPPLY * 1e9, rel=1e-3)


def test_known_times():
    figures = gates.measure(*bench(offset=230e-9))
    # EN starts 270 ns before a CLK edge, and both cross mid-supply halfway up
    assert figures["on_us"] == pytest.approx((270e-9 + 2 * PERIOD + EDGE + OUTPUT_DELAY) * 1e6,
                                             abs=1e-5)
    assert figures["ready_us"] == pytest.approx((270e-9 + 38 * PERIOD + EDGE + OUTPUT_DELAY) * 1e6,
                                                abs=1e-5)
    assert figures["clk_to_ready_ns"] == pytest.approx(EDGE * 1e9 + OUTPUT_DELAY * 1e9, abs=0.02)
    assert figures["off_delay_ns"] == pytest.approx(EDGE * 1e9 + OUTPUT_DELAY * 1e9, abs=0.02)


def test_edge_caught_before_en_crossing_counts_38():
    # EN crosses 0.1 ns after the CLK edge crosses, which the flip-flops still
    # catch, so every output moves one edge earlier than counted from EN
    figures = gates.measure(*bench(offset=0.1e-9))
    assert (figures["on_clocks"], figures["ready_clocks"]) == (2, 38)
    assert figures["counts_ok"] == 1


def test_edge_missed_just_after_en_crossing_counts_40():
    # EN crosses 0.1 ns before the CLK edge, inside the capture window, and
    # the synchroniser takes the next edge
    figures = gates.measure(*bench(offset=499.9e-9, missed=True))
    assert (figures["on_clocks"], figures["ready_clocks"]) == (4, 40)
    assert figures["ready_launch_periods"] == pytest.approx(39 + 0.1e-9 / PERIOD, abs=1e-4)
    assert figures["counts_ok"] == 1


def test_edge_missed_outside_the_capture_window_fails():
    # EN crosses 5 ns before the CLK edge, which a working synchroniser takes
    figures = gates.measure(*bench(offset=495e-9, missed=True))
    assert figures["ready_clocks"] == 40
    assert figures["counts_ok"] == 0
    assert figures["gates_ok"] == 0


@pytest.mark.parametrize("edges, bad", [
    ({"ready_edge": 39}, "ready_clocks"),
    ({"ready_edge": 36}, "ready_clocks"),
    ({"release_edge": 11, "ready_edge": 39}, "hold_clocks"),
    ({"release_edge": 9}, "hold_clocks"),
    ({"on_edge": 3, "release_edge": 11, "ready_edge": 39}, "on_clocks"),
])
def test_wrong_counts_fail(edges, bad):
    figures = gates.measure(*bench(**edges))
    assert figures["counts_ok"] == 0
    assert figures["gates_ok"] == 0
    assert figures[bad] != {"ready_clocks": 39, "hold_clocks": 8, "on_clocks": 3}[bad]


def test_ready_held_after_en_falls_fails():
    figures = gates.measure(*bench(ready_after_drop=True))
    assert figures["off_ok"] == 0
    assert figures["gates_ok"] == 0
    assert figures["counts_ok"] == 1


def test_ready_that_never_falls_fails_the_off_check():
    time, clock, enable, on, reset, ready, *rest = bench()
    readied = waveform.crossings(time, ready, SUPPLY / 2, falling=False)[0]
    held = np.where(time > readied, SUPPLY, ready)
    figures = gates.measure(time, clock, enable, on, reset, held, *rest)
    assert figures["off_ok"] == 0
    assert "off_delay_ns" not in figures


# ============================================================================
# Gated clock
# ============================================================================

def test_gated_edge_after_ready_fails():
    extra = [counted_edges()[40]]
    figures = gates.measure(*bench(extra_gated=extra))
    assert (figures["gclk_ready_edges"], figures["gclk_off_edges"]) == (1, 0)
    assert figures["gates_ok"] == 0


@pytest.mark.parametrize("instant", [FIRST_EDGE + 2 * PERIOD, None])
def test_gated_edge_with_en_low_fails(instant):
    if instant is None:
        # in the clock that EN is low after READY
        time, _, enable, *_ = bench()
        dropped = waveform.crossings(time, enable, SUPPLY / 2, falling=True)[0]
        instant = counted_edges()[counted_edges() > dropped][0]
    figures = gates.measure(*bench(extra_gated=[instant]))
    assert (figures["gclk_off_edges"], figures["gclk_ready_edges"]) == (1, 0)
    assert figures["gates_ok"] == 0


def test_runt_counts_as_edge():
    figures = gates.measure(*bench(runt=1.3e-6))
    assert figures["gclk_off_edges"] == 1
    assert figures["gates_ok"] == 0


# ============================================================================
# Power windows
# ============================================================================

def test_mean_power_of_known_current_and_sign():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 10e-9])
    drawn = np.full(5, -1e-6)
    assert gates.mean_power(time, drawn, 1.2, 1e-9, 2, 2e-9, 9e-9) == pytest.approx(1.2e-6)
    assert gates.mean_power(time, -drawn, 1.2, 1e-9, 2, 2e-9, 9e-9) == pytest.approx(-1.2e-6)


def test_mean_power_weights_by_time_not_by_sample():
    # dense samples on a short burst must not outweigh the long quiet part
    time = np.concatenate([np.linspace(0, 1e-9, 101), [1.001e-9, 10e-9]])
    current = np.where(time <= 1e-9, -10e-6, -1e-6)
    power = gates.mean_power(time, current, 1.0, 0.0, 1, 10e-9, 10e-9)
    assert power == pytest.approx(1.9e-6, rel=0.01)


def test_power_window_past_its_limit_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(waveform.WaveformError, match="runs past"):
        gates.mean_power(time, np.zeros(11), 1.2, 1e-9, 4, 2e-9, 8e-9)


# ============================================================================
# Refused waveforms
# ============================================================================

def test_en_raised_once_fails():
    time, clock, enable, *rest = bench()
    dropped = waveform.crossings(time, enable, SUPPLY / 2, falling=True)[0]
    enable = np.where(time > dropped, 0.0, enable)
    with pytest.raises(waveform.WaveformError, match="EN rose 1 times"):
        gates.measure(time, clock, enable, *rest)


def test_ready_never_rising_fails():
    time, clock, enable, on, reset, ready, *rest = bench()
    with pytest.raises(waveform.WaveformError, match="READY rose 0 times"):
        gates.measure(time, clock, enable, on, reset, np.zeros_like(ready), *rest)


def test_missing_column_fails(tmp_path):
    data = tmp_path / "sequencer_gates.dat"
    data.write_text("time v(clk) v(en)\n0 0 0\n1e-9 1.2 0\n")
    with pytest.raises(waveform.WaveformError, match="no column"):
        waveform.read(data, ["v(clk)", "v(en)", "gclk"])


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    columns = bench()
    names = ["time", "v(clk)", "v(en)", "v(on)", "v(rst)", "v(ready)", "v(vddd)", "idd", "gclk"]
    table = np.column_stack(columns)
    np.savetxt(tmp_path / "sequencer_gates.dat", table, header=" ".join(names), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    gates.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["gates_ok"] == "1"
    assert printed["ready_clocks"] == "39"
    assert float(printed["off_power_nw"]) == pytest.approx(60.0, rel=1e-3)


def test_main_without_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waveform.WaveformError, match="no such waveform file"):
        gates.main()
