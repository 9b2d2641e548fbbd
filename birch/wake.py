# ----------------------------------------------------------------------------
# birch/wake.py   wake-up time and READY margin from the wake bench
# ----------------------------------------------------------------------------

import argparse
from pathlib import Path

import numpy as np

from birch import filter as biquad
from birch import waveform

SETTLE_FRACTION = 0.01
NETLIST = Path(__file__).resolve().parents[1] / "cells" / "network.spice"


def state_error(source, first, second, coefficients):
    """Deviation of V1 and OUT from the ideal first transfer after a perfect reset.

    Both states start at zero; one phase 2 then gives
    V1 = -a IN and OUT = -b V1 / (1 + d).
    """
    ideal_first = -coefficients["a"] * source
    ideal_second = -coefficients["b"] * ideal_first / (1 + coefficients["d"])
    return first - ideal_first, second - ideal_second


def settling_time(instants, samples, final, start, band):
    """First instant from which every later sample lies within band of final, less start."""
    instants = np.asarray(instants, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if instants.size != samples.size or instants.size < 2:
        raise ValueError("settling needs equal numbers of instants and samples, two or more")
    if not band > 0:
        raise ValueError("the settling band must be positive")
    outside = np.nonzero(np.abs(samples - final) > band)[0]
    if outside.size and outside[-1] == samples.size - 1:
        raise ValueError("the last sample is still outside the band: the run is too short")
    first = 0 if outside.size == 0 else outside[-1] + 1
    return instants[first] - start


def settled_offset(instants, node, reference, after, count=4):
    """Mean of node - reference over the last count sampling instants, all later than after."""
    instants = np.asarray(instants, dtype=float)
    node = np.asarray(node, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if not (instants.size == node.size == reference.size):
        raise ValueError("an offset needs equal numbers of instants and samples")
    late = np.nonzero(instants > after)[0]
    if late.size < count:
        raise ValueError(f"only {late.size} sampling instants after READY, {count} needed for an offset")
    chosen = late[-count:]
    return float(np.mean(node[chosen] - reference[chosen]))


def enable_instant(rises, last=False):
    """The EN rising edge that the wake-up counts from: the only one, or with last the last one."""
    rises = np.asarray(rises, dtype=float)
    if rises.size == 0 or (rises.size > 1 and not last):
        raise waveform.WaveformError(f"EN rose {rises.size} times, expected once")
    return float(rises[-1])


def main(last_enable=False):
    folder = waveform.run_folder()
    time, (output, reference, source, phase2, enable, ready, vddd, reset, first,
           ground1, ground2, virtual) = waveform.read(
        folder / "wake.dat", ["v(out)", "v(vsg)", "v(in_s)", "p2", "v(en)", "v(ready)", "v(vddd)", "rst", "v1",
                              "vg1", "vg2", "v(vvg)"])
    supply = float(np.median(vddd))
    enabled = enable_instant(waveform.crossings(time, enable, supply / 2, falling=False), last_enable)
    readied = waveform.crossings(time, ready, supply / 2, falling=False)
    if readied.size != 1:
        raise waveform.WaveformError(f"READY rose {readied.size} times, expected once")
    if readied[0] < enabled:
        raise waveform.WaveformError("READY rose before the EN edge that the wake-up counts from")

    instants = waveform.end_of_phase(time, phase2)
    instants = instants[instants > enabled]
    if instants.size < 20:
        raise waveform.WaveformError("too few phase-2 samples after EN")
    samples = waveform.at(time, output - reference, instants)
    step = float(np.mean(waveform.at(time, source - reference, instants[-4:])))

    # final value from the last microsecond of samples
    final = float(np.mean(samples[-2:]))
    wake = settling_time(instants, samples, final, enabled, SETTLE_FRACTION * abs(final))
    ready_time = readied[0] - enabled

    # state error: each integrator after the first whole phase 2 from release,
    # against the ideal charge transfer of the capacitor arrays
    released = waveform.crossings(time, reset, supply / 2, falling=True)
    released = released[released > enabled]
    if released.size != 1:
        raise waveform.WaveformError(f"RST fell {released.size} times after EN, expected once")
    starts = waveform.crossings(time, phase2, 0.5 * (phase2.max() + phase2.min()), falling=False)
    starts = starts[starts > released[0]]
    after = waveform.end_of_phase(time, phase2)
    after = after[after > starts[0]] if starts.size else after[:0]
    if after.size < 1:
        raise waveform.WaveformError("no whole phase 2 after the release of RST")
    first_error, second_error = state_error(
        waveform.at(time, source - reference, after[:1])[0],
        waveform.at(time, first - reference, after[:1])[0],
        waveform.at(time, output - reference, after[:1])[0],
        biquad.coefficients(biquad.read_counts(NETLIST)))

    # each OTA's own offset, at its virtual-ground node once READY is high
    offsets = [settled_offset(instants, waveform.at(time, node, instants),
                              waveform.at(time, virtual, instants), readied[0])
               for node in (ground1, ground2)]

    print(f"wake_us = {wake * 1e6:.6g}")
    print(f"ready_us = {ready_time * 1e6:.6g}")
    print(f"ready_margin_us = {(ready_time - wake) * 1e6:.6g}")
    print(f"final_gain = {final / step:.6g}")
    print(f"release_us = {(released[0] - enabled) * 1e6:.6g}")
    print(f"v1_error_mv = {first_error * 1e3:.6g}")
    print(f"out_error_mv = {second_error * 1e3:.6g}")
    print(f"vos1_mv = {offsets[0] * 1e3:.6g}")
    print(f"vos2_mv = {offsets[1] * 1e3:.6g}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="python3 -m birch.wake")
    parser.add_argument("--last-enable", action="store_true",
                        help="count from the last EN rising edge, for runs that drop and raise EN again")
    arguments = parser.parse_args()
    waveform.run_measure(lambda: main(arguments.last_enable), "wake")
