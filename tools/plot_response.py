#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tools/plot_response.py   step and frequency response plot from a run
# ----------------------------------------------------------------------------
"""Plots the sampled step response and its DFT from the response.dat of one
response bench run, beside the ideal H(z) of the capacitor arrays."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from birch import filter as biquad
from birch import response, waveform


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of a response bench run")
    parser.add_argument("output", type=Path)
    parser.add_argument("--label", required=True, help="corner and source of the run, for the title")
    args = parser.parse_args()

    time, (output, reference, phase2, source) = waveform.read(
        args.run / "response.dat", ["v(out)", "v(vsg)", "v(p2)", "v(in_s)"])
    step_time = response.step_instant(time, source)
    edges = waveform.end_of_phase(time, phase2)
    instants = np.concatenate([edges[edges < step_time][-1:], edges[edges > step_time]])
    samples = waveform.at(time, output - reference, instants)
    step = waveform.at(time, source, instants[-1:])[0] - waveform.at(time, source, instants[:1])[0]
    rate = 1.0 / np.median(np.diff(instants[1:]))

    frequencies = np.logspace(3, np.log10(rate / 2), 400)
    measured = np.abs(response.frequency_response(samples, step, rate, frequencies))
    counts = biquad.read_counts(Path(__file__).resolve().parents[1] / "cells" / "network.spice")
    ideal = np.abs(biquad.response(counts, frequencies, rate))

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4))
    mask = (time > step_time - 2e-6) & (time < step_time + 25e-6)
    left.plot((time[mask] - step_time) * 1e6, (output - reference)[mask] * 1e3, lw=0.6, color="0.6", label="OUT - VSG")
    left.plot((instants - step_time) * 1e6, samples * 1e3, "o", ms=3, label="end of phase 2")
    left.set_xlim(-2, 25)
    left.set_xlabel("time after step (us)")
    left.set_ylabel("output (mV)")
    left.legend(fontsize=8)
    right.semilogx(frequencies / 1e3, 20 * np.log10(measured), label="transistors")
    right.semilogx(frequencies / 1e3, 20 * np.log10(ideal), "--", label="ideal H(z)")
    right.axhline(-3, color="0.7", lw=0.6)
    right.set_ylim(-40, 3)
    right.set_xlabel("frequency (kHz)")
    right.set_ylabel("gain (dB)")
    right.legend(fontsize=8)
    figure.suptitle(f"50 mV step response, {args.label}", fontsize=10)
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output, dpi=80)


if __name__ == "__main__":
    main()
