# ----------------------------------------------------------------------------
# birch/valid_window.py   output disturbance and settling in each phase
# ----------------------------------------------------------------------------

import argparse

import numpy as np

from birch import waveform

BAND = 1e-3
LEVELS = 4

# CLK of benches/top_sources.spice and of bench_clock in benches/edges.spice,
# whose first rise is 0 to 1 ns
CLOCK_PERIOD = 0.5e-6
CLOCK_FIRST = 0.5e-9
LAG = 50e-9
COLUMNS = ["v(out)", "v(vsg)", "v(in_s)", "p2", "v(ready)", "v(vddd)"]
TONE_COLUMNS = ["v(out)", "v(vsg)", "v(p2)"]


def clock_windows(time, phase2, period=CLOCK_PERIOD, first=CLOCK_FIRST, since=None):
    """(start, end, phase) of each whole CLK phase in the run: phase 1 while CLK is high, phase 2 while low.

    The waveforms hold no CLK, so its edges come from the bench's clock source,
    and every P2 edge (after since, where given) must follow the CLK edge that
    causes it by less than LAG.
    """
    count = int(np.floor((time[-1] - first) / period))
    rises = first + period * np.arange(count + 1)
    falls = rises + period / 2

    threshold = 0.5 * (phase2.max() + phase2.min())
    for edges, caused, name in ((rises, waveform.crossings(time, phase2, threshold, falling=True), "fall"),
                                (falls, waveform.crossings(time, phase2, threshold, falling=False), "rise")):
        if since is not None:
            caused = caused[caused >= since]
        for instant in caused:
            earlier = edges[edges <= instant]
            if earlier.size == 0 or instant - earlier[-1] >= LAG:
                raise waveform.WaveformError(
                    f"P2 {name}s at {instant * 1e6:.4f} us, not within {LAG * 1e9:g} ns of a CLK edge "
                    f"of a {1e-6 / period:g} MHz clock starting at {first * 1e9:g} ns")

    windows = []
    for rise, fall in zip(rises, falls):
        windows.append((rise, fall, 1))
        windows.append((fall, rise + period, 2))
    return [window for window in windows if window[1] <= time[-1]]


def disturbance(time, signal, start, end, band=BAND):
    """(dip, overshoot, recovery, level) of signal in the window from start to end.

    level is the signal SAMPLE_LEAD before end, dip the largest fall below
    level, overshoot the largest rise above it, and recovery the time from
    start after which the signal stays within band of level.
    """
    close = end - waveform.SAMPLE_LEAD
    inside = np.nonzero((time >= start) & (time <= close))[0]
    if inside.size < 2:
        raise waveform.WaveformError(f"fewer than two time points in the phase from {start * 1e6:.4f} us")
    instants = time[inside]
    level = float(waveform.at(time, signal, [close])[0])
    deviation = np.abs(signal[inside] - level)
    dip = max(0.0, level - float(signal[inside].min()))
    overshoot = max(0.0, float(signal[inside].max()) - level)

    outside = np.nonzero(deviation > band)[0]
    if outside.size == 0:
        return dip, overshoot, 0.0, level
    last = outside[-1]
    if last == instants.size - 1:
        return dip, overshoot, close - start, level

    # crossing of the band between the last point outside and the next
    above = deviation[last] - band
    below = deviation[last + 1] - band
    back = instants[last] + above / (above - below) * (instants[last + 1] - instants[last])
    return dip, overshoot, back - start, level


def check_edges(time, phase2, windows):
    """Every window must open with its own P2 edge."""
    threshold = 0.5 * (phase2.max() + phase2.min())
    edges = {1: waveform.crossings(time, phase2, threshold, falling=True),
             2: waveform.crossings(time, phase2, threshold, falling=False)}
    for start, _, phase in windows:
        if not np.any((edges[phase] >= start) & (edges[phase] < start + LAG)):
            raise waveform.WaveformError(
                f"no P2 {'fall' if phase == 1 else 'rise'} within {LAG * 1e9:g} ns of the CLK edge "
                f"at {start * 1e6:.4f} us")


def worst(time, signal, windows, needed, where):
    """Worst dip and overshoot (mV) and recovery (ns) of each phase over the windows, with each window's level (V)."""
    figures, levels = {}, {}
    for phase in (1, 2):
        chosen = [(start, end) for start, end, number in windows if number == phase]
        if len(chosen) < needed:
            raise waveform.WaveformError(f"{len(chosen)} whole phase-{phase} windows {where}, {needed} needed")
        found = [disturbance(time, signal, start, end) for start, end in chosen]
        figures[f"dip{phase}_mv"] = max(dip for dip, _, _, _ in found) * 1e3
        figures[f"overshoot{phase}_mv"] = max(overshoot for _, overshoot, _, _ in found) * 1e3
        figures[f"recovery{phase}_ns"] = max(recovery for _, _, recovery, _ in found) * 1e9
        levels[phase] = [level for _, _, _, level in found]
    return figures, levels


def measure(time, output, reference, source, phase2, ready, supply):
    """Worst dip, overshoot (mV) and recovery (ns) of OUT - VSG in each phase after READY, and the settled output."""
    readied = waveform.crossings(time, ready, supply / 2, falling=False)
    if readied.size != 1:
        raise waveform.WaveformError(f"READY rose {readied.size} times, expected once")
    windows = [window for window in clock_windows(time, phase2) if window[0] > readied[0]]
    signal = output - reference
    check_edges(time, phase2, windows)

    figures, levels = worst(time, signal, windows, LEVELS, "after READY")
    for phase in (1, 2):
        figures[f"level{phase}_mv"] = float(np.mean(levels[phase][-LEVELS:])) * 1e3

    # settled output against the input step, at the last ends of phase 2
    closes = [end - waveform.SAMPLE_LEAD for start, end, number in windows if number == 2][-LEVELS:]
    step = float(np.mean(waveform.at(time, source - reference, closes)))
    if abs(step) < 1e-3:
        raise waveform.WaveformError("the input holds no step of 1 mV or more above VSG")
    final = float(np.mean(waveform.at(time, signal, closes)))
    figures["step_mv"] = step * 1e3
    figures["final_mv"] = final * 1e3
    figures["gain_error_pct"] = (final / step - 1) * 100
    return figures


def tone(time, output, reference, phase2, start, stop):
    """Worst dip, overshoot (mV) and recovery (ns) of OUT - VSG in each phase that lies whole within start to stop.

    recovery_ns is the worst over every edge of both phases. The run must
    reach stop, and the span must hold LEVELS windows of each phase.
    """
    if not start < stop:
        raise waveform.WaveformError(f"the measured span starts at {start * 1e6:g} us, not before its end")
    if time[-1] < stop:
        raise waveform.WaveformError(
            f"the run ends at {time[-1] * 1e6:.4f} us, before the measured span ends at {stop * 1e6:g} us")
    windows = [window for window in clock_windows(time, phase2, since=start)
               if window[0] >= start and window[1] <= stop]
    check_edges(time, phase2, windows)
    figures, levels = worst(time, output - reference, windows, LEVELS, f"from {start * 1e6:g} to {stop * 1e6:g} us")
    figures["recovery_ns"] = max(figures["recovery1_ns"], figures["recovery2_ns"])
    for phase in (1, 2):
        figures[f"level_low{phase}_mv"] = min(levels[phase]) * 1e3
        figures[f"level_high{phase}_mv"] = max(levels[phase]) * 1e3
    return figures


def read(path):
    """Figures of a wake bench's wake.dat."""
    time, (output, reference, source, phase2, ready, vddd) = waveform.read(path, COLUMNS)
    return measure(time, output, reference, source, phase2, ready, float(np.median(vddd)))


def read_tone(path, start, stop):
    """Figures of a window bench's window.dat."""
    time, (output, reference, phase2) = waveform.read(path, TONE_COLUMNS)
    return tone(time, output, reference, phase2, start, stop)


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="python3 -m birch.valid_window")
    kinds = parser.add_subparsers(dest="kind", required=True)
    step = kinds.add_parser("wake", help="DC step of a wake bench, every phase after READY")
    step.add_argument("path", help="wake.dat of a wake bench run")
    sine = kinds.add_parser("tone", help="tone of a window bench, every phase from --start to --stop")
    sine.add_argument("--start", type=float, required=True, help="first instant measured (s)")
    sine.add_argument("--stop", type=float, required=True, help="last instant measured (s)")
    sine.add_argument("path", nargs="?", help="window.dat (default: the one in $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    if arguments.kind == "wake":
        waveform.run_measure(lambda: show(read(arguments.path)), "valid_window")
    else:
        waveform.run_measure(lambda: show(read_tone(arguments.path or waveform.run_folder() / "window.dat",
                                                    arguments.start, arguments.stop)), "valid_window")
