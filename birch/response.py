# ----------------------------------------------------------------------------
# birch/response.py   -3 dB point from a sampled small-step response
# ----------------------------------------------------------------------------

import numpy as np

from birch import waveform


def frequency_response(samples, step, sample_rate, frequencies):
    """H(f) of the system whose sampled step response to a step of size step is samples.

    samples[0] is the last sample before the step. The impulse response is the
    first difference of the step response, and its DFT is H.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8:
        raise ValueError("a step response needs at least 8 samples")
    if not np.all(np.isfinite(samples)):
        raise ValueError("the step response holds a value that is not finite")
    if step == 0 or not np.isfinite(step):
        raise ValueError("the step size must be finite and not zero")
    impulse = np.diff(samples) / step
    index = np.arange(impulse.size)
    phase = np.exp(-2j * np.pi * np.outer(np.asarray(frequencies) / sample_rate, index))
    return phase @ impulse


def corner_frequency(samples, step, sample_rate, points=4000):
    """(-3 dB frequency, DC gain) of a sampled step response."""
    frequencies = np.linspace(0.0, sample_rate / 2, points + 1)
    magnitude = np.abs(frequency_response(samples, step, sample_rate, frequencies))
    dc = magnitude[0]
    if dc <= 0:
        raise ValueError("the step response has no DC gain")
    below = np.nonzero(magnitude < dc / np.sqrt(2))[0]
    if below.size == 0:
        raise ValueError("the response never falls 3 dB below its DC gain")
    high = below[0]

    # bisection between the last grid point above and the first below
    low_f, high_f = frequencies[high - 1], frequencies[high]
    for _ in range(60):
        middle = 0.5 * (low_f + high_f)
        value = abs(frequency_response(samples, step, sample_rate, [middle])[0])
        if value < dc / np.sqrt(2):
            high_f = middle
        else:
            low_f = middle
    return 0.5 * (low_f + high_f), dc


def step_instant(time, source):
    """When the input step crosses half its height."""
    low, high = source[0], source[-1]
    if abs(high - low) < 1e-3:
        raise waveform.WaveformError("the input holds no step of 1 mV or more")
    found = waveform.crossings(time, source, 0.5 * (low + high), falling=high < low)
    if found.size != 1:
        raise waveform.WaveformError(f"the input crosses half its step {found.size} times, expected once")
    return found[0]


def sampled_step(path):
    """(samples, step, sample rate) of a response run's wrdata file.

    OUT - VSG is taken at the end of each phase 2, from the last one before
    the input step onwards.
    """
    time, (output, reference, phase2, source) = waveform.read(
        path, ["v(out)", "v(vsg)", "v(p2)", "v(in_s)"])
    step_time = step_instant(time, source)

    edges = waveform.end_of_phase(time, phase2)
    before = edges[edges < step_time]
    after = edges[edges > step_time]
    if before.size < 1 or after.size < 8:
        raise waveform.WaveformError(f"{path}: too few phase-2 samples around the step")
    instants = np.concatenate([before[-1:], after])
    samples = waveform.at(time, output - reference, instants)
    inputs = waveform.at(time, source, instants)
    return samples, inputs[-1] - inputs[0], 1.0 / np.median(np.diff(after))


def main():
    samples, step, rate = sampled_step(waveform.run_folder() / "response.dat")
    f3db, dc = corner_frequency(samples, step, rate)
    print(f"f3db_khz = {f3db / 1e3:.6g}")
    print(f"gain_dc_db = {20 * np.log10(dc):.6g}")
    print(f"clock_mhz = {rate / 1e6:.6g}")
    print(f"step_mv = {step * 1e3:.6g}")


if __name__ == "__main__":
    waveform.run_measure(main, "response")
