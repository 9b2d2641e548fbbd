# ----------------------------------------------------------------------------
# tests/test_nan_clock_edge.py   frozen whole-macro deck that stops on a NaN
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

CASE = Path(__file__).parent / "cases" / "nan_clock_edge"
STOP = 34e-6


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the sequencer's flip-flops switching at a CLK edge drive the Newton iterates "
                          "of their latch nodes to thousands of volts, where the kit's PSP model returns "
                          "NaN, and ngspice retries the rejected step from that iterate, so every retry "
                          "fails; a simulator fault that the project cannot mend")
def test_frozen_wake_deck_reaches_its_end(tmp_path):
    for name in ("wake_ss.sp", "cells.spice", ".spiceinit"):
        shutil.copy(CASE / name, tmp_path / name)
    result = subprocess.run(["ngspice", "-b", "wake_ss.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=600)
    log = result.stdout + result.stderr
    waveform = tmp_path / "wake.dat"
    assert waveform.is_file(), f"ngspice wrote no wake.dat:\n{log[-2000:]}"
    time = np.loadtxt(waveform, skiprows=1, usecols=0)
    assert "Timestep too small" not in log, "the run stopped: " + next(
        line for line in log.split("\n") if "Timestep too small" in line)
    assert time[-1] >= STOP * 0.999
