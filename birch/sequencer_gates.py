# ----------------------------------------------------------------------------
# birch/sequencer_gates.py   counts, off check, gated clock and power
# ----------------------------------------------------------------------------

import numpy as np

from birch import waveform

HOLD_CLOCKS = 8
SETTLE_CLOCKS = 28

# ON and READY are launched this many whole clock periods after EN. EN is
# asynchronous, so within the synchroniser's capture window of a CLK edge
# that edge may or may not be taken, and the launch may then lie up to the
# window outside the range.
ON_PERIODS = (2, 3)
READY_LAUNCH_PERIODS = (38, 39)
CAPTURE_WINDOW = 1e-9

# Any rise of the gated clock through a quarter of the supply is an edge,
# so that a runt pulse counts too
EDGE_FRACTION = 0.25

# Power windows, in clock periods
OFF_PERIODS = 4
COUNTING_PERIODS = 20
READY_PERIODS = 4

OFF_LEAD = 50e-9
COUNTING_DELAY = 1e-6


# ============================================================================
# Measures
# ============================================================================

def one_edge(edges, what, when=""):
    edges = np.asarray(edges, dtype=float)
    if edges.size != 1:
        raise waveform.WaveformError(f"{what} {edges.size} times{when}, expected once")
    return float(edges[0])


def clocks_to(clock_rises, start, event):
    """Rising CLK edges after start up to event, the edge that launched event included."""
    clock_rises = np.asarray(clock_rises, dtype=float)
    if not event > start:
        raise waveform.WaveformError("an output moved before EN rose")
    return int(np.count_nonzero((clock_rises > start) & (clock_rises <= event)))


def launched_in_time(launch, enabled, period, periods):
    """The launching CLK edge lies within the whole periods after EN, or the capture window outside."""
    delay = launch - enabled
    return periods[0] * period - CAPTURE_WINDOW <= delay <= periods[1] * period + CAPTURE_WINDOW


def edges_between(rises, start, stop):
    rises = np.asarray(rises, dtype=float)
    return int(np.count_nonzero((rises > start) & (rises < stop)))


def clock_period(clock_rises):
    clock_rises = np.asarray(clock_rises, dtype=float)
    if clock_rises.size < 3:
        raise waveform.WaveformError("fewer than three CLK edges")
    return float(np.median(np.diff(clock_rises)))


def mean_power(time, current, supply, start, periods, period, stop_before):
    """Mean power drawn from the supply over whole clock periods from start.

    The supply source's current is negative while it delivers power.
    """
    stop = start + periods * period
    if stop > stop_before:
        raise waveform.WaveformError(f"the power window to {stop * 1e6:.4g} us runs past "
                                     f"{stop_before * 1e6:.4g} us")
    if start < time[0] or stop > time[-1]:
        raise waveform.WaveformError("a power window lies outside the waveform")
    inside = (time > start) & (time < stop)
    instants = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(instants, time, current)
    charge = float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(instants)))
    return -charge / (stop - start) * supply


def levels_ok(values, supply, high, low):
    """Each named output above 90% or below 10% of the supply, as asked."""
    return (all(values[name] > 0.9 * supply for name in high)
            and all(values[name] < 0.1 * supply for name in low))


# ============================================================================
# Bench
# ============================================================================

def measure(time, clock, enable, on, reset, ready, vddd, current, gated):
    supply = float(np.median(vddd))
    half = supply / 2

    def rises(signal, level=half):
        return waveform.crossings(time, signal, level, falling=False)

    def falls(signal):
        return waveform.crossings(time, signal, half, falling=True)

    # Events
    enable_rises = rises(enable)
    if enable_rises.size != 2:
        raise waveform.WaveformError(f"EN rose {enable_rises.size} times, expected twice")
    enabled, enabled_again = enable_rises
    dropped = one_edge(falls(enable), "EN fell")
    if not enabled < dropped < enabled_again:
        raise waveform.WaveformError("EN did not fall between its two rises")

    def before_drop(edges):
        return edges[edges < dropped]

    switched_on = one_edge(before_drop(rises(on)), "ON rose", " before EN fell")
    released = one_edge(before_drop(falls(reset)), "RST fell", " before EN fell")
    readied = one_edge(before_drop(rises(ready)), "READY rose", " before EN fell")
    if not switched_on < released < readied:
        raise waveform.WaveformError("ON, RST and READY moved out of order")

    clock_rises = rises(clock)
    period = clock_period(clock_rises)

    # Clock counts from EN
    on_clocks = clocks_to(clock_rises, enabled, switched_on)
    release_clocks = clocks_to(clock_rises, enabled, released)
    ready_clocks = clocks_to(clock_rises, enabled, readied)
    hold_clocks = release_clocks - on_clocks
    settle_clocks = ready_clocks - release_clocks
    launch = clock_rises[clock_rises <= readied][-1]
    on_launch = clock_rises[clock_rises <= switched_on][-1]
    counts_ok = (launched_in_time(on_launch, enabled, period, ON_PERIODS)
                 and hold_clocks == HOLD_CLOCKS and settle_clocks == SETTLE_CLOCKS
                 and launched_in_time(launch, enabled, period, READY_LAUNCH_PERIODS))

    # EN low for one clock after READY
    outputs = {"on": on, "rst": reset, "ready": ready}
    before = {name: float(waveform.at(time, signal, [dropped - OFF_LEAD])[0])
              for name, signal in outputs.items()}
    inside = {name: float(waveform.at(time, signal, [dropped + period / 2])[0])
              for name, signal in outputs.items()}
    off_ok = (levels_ok(before, supply, high=("on", "ready"), low=("rst",))
              and levels_ok(inside, supply, high=("rst",), low=("on", "ready")))
    ready_falls = falls(ready)
    ready_falls = ready_falls[ready_falls > dropped]

    # Gated clock
    gated_rises = rises(gated, EDGE_FRACTION * supply)
    gclk_off_edges = (edges_between(gated_rises, time[0], enabled)
                      + edges_between(gated_rises, dropped, enabled_again))
    gclk_ready_edges = edges_between(gated_rises, readied, dropped)
    gclk_wake_edges = edges_between(gated_rises, enabled, readied)

    # Power on VDDD over whole clock periods. The READY window starts a
    # quarter period after the first CLK edge that READY does not launch, so
    # that the last gated clock pulse has ended.
    off_power = mean_power(time, current, supply, clock_rises[0] + period / 4, OFF_PERIODS, period,
                           enabled)
    counting_power = mean_power(time, current, supply, released + COUNTING_DELAY, COUNTING_PERIODS,
                                period, readied)
    closed = clock_rises[clock_rises > readied]
    if closed.size == 0:
        raise waveform.WaveformError("no CLK edge after READY")
    ready_power = mean_power(time, current, supply, closed[0] + period / 4, READY_PERIODS, period,
                             dropped - OFF_LEAD)

    gates_ok = counts_ok and off_ok and gclk_off_edges == 0 and gclk_ready_edges == 0
    figures = {
        "gates_ok": int(gates_ok),
        "counts_ok": int(counts_ok),
        "off_ok": int(off_ok),
        "ready_clocks": ready_clocks,
        "ready_launch_periods": (launch - enabled) / period,
        "on_clocks": on_clocks,
        "hold_clocks": hold_clocks,
        "settle_clocks": settle_clocks,
        "gclk_off_edges": gclk_off_edges,
        "gclk_ready_edges": gclk_ready_edges,
        "gclk_wake_edges": gclk_wake_edges,
        "ready_us": (readied - enabled) * 1e6,
        "on_us": (switched_on - enabled) * 1e6,
        "rst_release_us": (released - enabled) * 1e6,
        "clk_to_ready_ns": (readied - launch) * 1e9,
        "power_uw": counting_power * 1e6,
        "ready_power_nw": ready_power * 1e9,
        "off_power_nw": off_power * 1e9,
    }
    # READY that never falls is already an off check failure
    if ready_falls.size:
        figures["off_delay_ns"] = (ready_falls[0] - dropped) * 1e9
    return figures


def main():
    folder = waveform.run_folder()
    columns = ["v(clk)", "v(en)", "v(on)", "v(rst)", "v(ready)", "v(vddd)", "idd", "gclk"]
    time, signals = waveform.read(folder / "sequencer_gates.dat", columns)
    for name, value in measure(time, *signals).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    waveform.run_measure(main, "sequencer_gates")
