# ----------------------------------------------------------------------------
# tests/test_valid_window.py   output dip and recovery in each phase
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from birch import valid_window, waveform

ROOT = Path(__file__).resolve().parents[1]
SUPPLY = 1.2
GROUND = 0.6
STEP = 0.1
PERIOD = valid_window.CLOCK_PERIOD
FIRST = valid_window.CLOCK_FIRST
READY = 5.2e-6
STOP = 10e-6


def run(dips=(0.010, 0.020), ramps=(100e-9, 40e-9), levels=(0.098, 0.0965), worst=None):
    """Columns of an ideal macro: after each CLK edge OUT falls by the phase's dip and ramps back linearly.

    worst = (phase, index, factor) scales the dip of one window after READY.
    """
    time = np.arange(0.0, STOP, 0.5e-9)
    output = np.full(time.size, GROUND + levels[1])
    count = 0
    for rise in FIRST + PERIOD * np.arange(int(STOP / PERIOD)):
        for phase, start in ((1, rise), (2, rise + PERIOD / 2)):
            inside = (time >= start) & (time < start + PERIOD / 2)
            dip = dips[phase - 1]
            if start > READY and worst and worst[0] == phase:
                count += 1
                if count == worst[1]:
                    dip *= worst[2]
            shape = np.clip(1 - (time[inside] - start) / ramps[phase - 1], 0.0, 1.0)
            output[inside] = GROUND + levels[phase - 1] - dip * shape

    # P2 rises 20 ns after CLK falls and falls 10 ns after CLK rises, from 1.2 us on
    delayed = (time - FIRST - 10e-9) % PERIOD
    phase2 = np.where((delayed >= PERIOD / 2 + 10e-9) & (time > 1.2e-6), SUPPLY, 0.0)
    ready = np.where(time >= READY, SUPPLY, 0.0)
    return time, output, np.full(time.size, GROUND), np.full(time.size, GROUND + STEP), phase2, ready


def figures(**options):
    time, output, reference, source, phase2, ready = run(**options)
    return valid_window.measure(time, output, reference, source, phase2, ready, SUPPLY)


# ============================================================================
# Known dips and recovery times
# ============================================================================

def test_dip_of_each_phase():
    found = figures()
    assert found["dip1_mv"] == pytest.approx(10.0, abs=0.05)
    assert found["dip2_mv"] == pytest.approx(20.0, abs=0.05)


def test_recovery_of_each_phase():
    # a ramp of 10 mV over 100 ns is within 1 mV after 90 ns, and one of 20 mV over 40 ns after 38 ns
    found = figures()
    assert found["recovery1_ns"] == pytest.approx(90.0, abs=0.5)
    assert found["recovery2_ns"] == pytest.approx(38.0, abs=0.5)


def test_overshoot_of_each_phase():
    # a negative dip is a rise above the end-of-phase value
    found = figures(dips=(-0.010, 0.020))
    assert found["overshoot1_mv"] == pytest.approx(10.0, abs=0.05)
    assert found["dip1_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["overshoot2_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["recovery1_ns"] == pytest.approx(90.0, abs=0.5)


def test_levels_and_gain_error():
    found = figures()
    assert found["level1_mv"] == pytest.approx(98.0, abs=0.01)
    assert found["level2_mv"] == pytest.approx(96.5, abs=0.01)
    assert found["final_mv"] == pytest.approx(96.5, abs=0.01)
    assert found["gain_error_pct"] == pytest.approx(-3.5, abs=0.01)


def test_output_above_the_step_gives_a_positive_error():
    found = figures(levels=(0.104, 0.1035))
    assert found["gain_error_pct"] == pytest.approx(3.5, abs=0.01)


def test_no_dip_settles_at_once():
    found = figures(dips=(0.0, 0.0), levels=(0.0965, 0.0965))
    assert found["dip1_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["recovery2_ns"] == 0.0


# ============================================================================
# Worst window, in either place
# ============================================================================

@pytest.mark.parametrize("index", [1, 5])
def test_worst_window_of_phase_2(index):
    found = figures(worst=(2, index, 2.0))
    assert found["dip2_mv"] == pytest.approx(40.0, abs=0.05)
    assert found["dip1_mv"] == pytest.approx(10.0, abs=0.05)


@pytest.mark.parametrize("index", [1, 5])
def test_worst_window_of_phase_1(index):
    found = figures(worst=(1, index, 2.0))
    assert found["dip1_mv"] == pytest.approx(20.0, abs=0.05)
    assert found["dip2_mv"] == pytest.approx(20.0, abs=0.05)


@pytest.mark.parametrize("ramps, expected", [((200e-9, 40e-9), (180.0, 38.0)), ((100e-9, 80e-9), (90.0, 76.0))])
def test_recovery_twice_as_long(ramps, expected):
    found = figures(ramps=ramps)
    assert found["recovery1_ns"] == pytest.approx(expected[0], abs=0.5)
    assert found["recovery2_ns"] == pytest.approx(expected[1], abs=0.5)


def test_dips_before_ready_are_left_out():
    time, output, reference, source, phase2, ready = run()
    output = np.where(time < READY, output - 0.2, output)
    found = valid_window.measure(time, output, reference, source, phase2, ready, SUPPLY)
    assert found["dip1_mv"] == pytest.approx(10.0, abs=0.05)


# ============================================================================
# Missing or garbled input
# ============================================================================

def test_missing_file_fails(tmp_path):
    with pytest.raises(waveform.WaveformError, match="no such waveform file"):
        valid_window.read(tmp_path / "wake.dat")


def test_missing_column_fails(tmp_path):
    time, output, reference, source, phase2, ready = run()
    lines = ["time v(out) v(vsg) v(in_s) v(ready) v(vddd)"]
    lines += [f"{t:.9e} {o:.9e} {r:.9e} {s:.9e} {y:.9e} {SUPPLY}"
              for t, o, r, s, y in zip(time[::50], output[::50], reference[::50], source[::50], ready[::50])]
    (tmp_path / "wake.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(waveform.WaveformError, match="no column p2"):
        valid_window.read(tmp_path / "wake.dat")


def test_phase_2_off_the_bench_clock_fails():
    time, output, reference, source, phase2, ready = run()
    shifted = np.roll(phase2, int(100e-9 / 0.5e-9))
    with pytest.raises(waveform.WaveformError, match="not within 50 ns of a CLK edge"):
        valid_window.measure(time, output, reference, source, shifted, ready, SUPPLY)


def test_flat_phase_2_fails():
    time, output, reference, source, phase2, ready = run()
    with pytest.raises(waveform.WaveformError, match="no P2 (rise|fall) within 50 ns"):
        valid_window.measure(time, output, reference, source, phase2 * 0 + SUPPLY, ready, SUPPLY)


def test_phase_2_missing_one_edge_after_ready_fails():
    time, output, reference, source, phase2, ready = run()
    held = phase2.copy()
    # P2 stays high through the whole phase 1 of the third period past READY
    rise = FIRST + PERIOD * (int((READY - FIRST) / PERIOD) + 3)
    held[(time >= rise - 1e-9) & (time < rise + PERIOD / 2 + 30e-9)] = SUPPLY
    with pytest.raises(waveform.WaveformError, match="no P2 fall within 50 ns"):
        valid_window.measure(time, output, reference, source, held, ready, SUPPLY)


def test_no_ready_fails():
    time, output, reference, source, phase2, ready = run()
    with pytest.raises(waveform.WaveformError, match="READY rose 0 times"):
        valid_window.measure(time, output, reference, source, phase2, ready * 0, SUPPLY)


def test_run_ending_soon_after_ready_fails():
    time, output, reference, source, phase2, ready = run()
    keep = time < READY + 1.2e-6
    with pytest.raises(waveform.WaveformError, match="windows after READY"):
        valid_window.measure(time[keep], output[keep], reference[keep], source[keep], phase2[keep],
                             ready[keep], SUPPLY)


# ============================================================================
# Tone bench
# ============================================================================

START = 2.2e-6
END = 8.2e-6


def tone_run(dips=(0.010, 0.020), ramps=(100e-9, 40e-9), worst=None, stop=STOP):
    """Columns of an ideal core with a tone: each phase ends at a sample of a sine, after a dip that ramps back.

    worst = (phase, index, factor) scales the dip and ramp of the index-th window of that phase after START.
    """
    time = np.arange(0.0, stop, 0.5e-9)
    output = np.full(time.size, GROUND)
    counts = {1: 0, 2: 0}
    for rise in FIRST + PERIOD * np.arange(int(stop / PERIOD) + 1):
        for phase, start in ((1, rise), (2, rise + PERIOD / 2)):
            inside = (time >= start) & (time < start + PERIOD / 2)
            level = 0.2 * np.sin(2 * np.pi * 20e3 * start)
            dip, ramp = dips[phase - 1], ramps[phase - 1]
            if start >= START:
                counts[phase] += 1
                if worst and worst[0] == phase and counts[phase] == worst[1]:
                    dip, ramp = dip * worst[2], ramp * worst[2]
            shape = np.clip(1 - (time[inside] - start) / ramp, 0.0, 1.0)
            output[inside] = GROUND + level - dip * shape

    delayed = (time - FIRST - 10e-9) % PERIOD
    phase2 = np.where((delayed >= PERIOD / 2 + 10e-9) & (time > 1.2e-6), SUPPLY, 0.0)
    return time, output, np.full(time.size, GROUND), phase2


def tone_figures(start=START, end=END, **options):
    time, output, reference, phase2 = tone_run(**options)
    return valid_window.tone(time, output, reference, phase2, start, end)


def write_tone(path, time, output, reference, phase2):
    lines = ["time v(out) v(vsg) v(p2)"]
    lines += [f"{t:.9e} {o:.9e} {r:.9e} {p:.9e}" for t, o, r, p in zip(time, output, reference, phase2)]
    path.write_text("\n".join(lines) + "\n")


def test_tone_dip_and_recovery_of_each_phase():
    found = tone_figures()
    assert found["dip1_mv"] == pytest.approx(10.0, abs=0.05)
    assert found["dip2_mv"] == pytest.approx(20.0, abs=0.05)
    assert found["recovery1_ns"] == pytest.approx(90.0, abs=0.5)
    assert found["recovery2_ns"] == pytest.approx(38.0, abs=0.5)
    assert found["recovery_ns"] == pytest.approx(90.0, abs=0.5)


def test_tone_overshoot_apart_from_the_dip():
    # 30 mV above the level ramped back over 40 ns is within 1 mV after 38.7 ns
    found = tone_figures(dips=(0.010, -0.030))
    assert found["overshoot2_mv"] == pytest.approx(30.0, abs=0.05)
    assert found["dip2_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["dip1_mv"] == pytest.approx(10.0, abs=0.05)
    assert found["overshoot1_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["recovery2_ns"] == pytest.approx(38.67, abs=0.5)


def test_tone_levels_span_the_sine():
    # phase-2 levels from 2.2 to 8.2 us of a 20 kHz sine of 0.2 V run from 56 to 165 mV
    found = tone_figures()
    assert found["level_low2_mv"] == pytest.approx(0.2e3 * np.sin(2 * np.pi * 20e3 * (2.25e-6 + FIRST)), abs=0.01)
    assert found["level_high2_mv"] == pytest.approx(0.2e3 * np.sin(2 * np.pi * 20e3 * (7.75e-6 + FIRST)), abs=0.01)
    assert found["level_low1_mv"] < found["level_high1_mv"]


@pytest.mark.parametrize("ramps, phase", [((200e-9, 40e-9), 1), ((40e-9, 200e-9), 2)])
def test_tone_worst_recovery_over_both_phases_in_either_order(ramps, phase):
    # 20 mV ramped back over 200 ns is within 1 mV after 190 ns, over 40 ns after 38 ns
    found = tone_figures(dips=(0.020, 0.020), ramps=ramps)
    assert found[f"recovery{phase}_ns"] == pytest.approx(190.0, abs=0.5)
    assert found[f"recovery{3 - phase}_ns"] == pytest.approx(38.0, abs=0.5)
    assert found["recovery_ns"] == pytest.approx(190.0, abs=0.5)


@pytest.mark.parametrize("phase, dip, recovery, other", [(1, 20.0, 190.0, 20.0), (2, 40.0, 78.0, 10.0)])
@pytest.mark.parametrize("index", [1, 11])
def test_tone_worst_window_early_or_late(phase, dip, recovery, other, index):
    # one window with twice the dip over twice the ramp
    found = tone_figures(worst=(phase, index, 2.0))
    assert found[f"dip{phase}_mv"] == pytest.approx(dip, abs=0.05)
    assert found[f"recovery{phase}_ns"] == pytest.approx(recovery, abs=0.5)
    assert found[f"dip{3 - phase}_mv"] == pytest.approx(other, abs=0.05)
    assert found["recovery_ns"] == pytest.approx(max(recovery, 90.0), abs=0.5)


def test_tone_leaves_out_phases_outside_the_span():
    time, output, reference, phase2 = tone_run()
    output = np.where((time < START) | (time > END), output - 0.2, output)
    found = valid_window.tone(time, output, reference, phase2, START, END)
    assert found["dip1_mv"] == pytest.approx(10.0, abs=0.05)
    assert found["recovery_ns"] == pytest.approx(90.0, abs=0.5)


def test_tone_ignores_phase_2_before_the_span():
    time, output, reference, phase2 = tone_run()
    early = phase2.copy()
    early[(time > 0.3e-6) & (time < 0.4e-6)] = SUPPLY
    found = valid_window.tone(time, output, reference, early, START, END)
    assert found["dip2_mv"] == pytest.approx(20.0, abs=0.05)


def test_tone_file_read(tmp_path):
    write_tone(tmp_path / "window.dat", *tone_run())
    found = valid_window.read_tone(tmp_path / "window.dat", START, END)
    assert found["dip2_mv"] == pytest.approx(20.0, abs=0.05)
    assert found["recovery_ns"] == pytest.approx(90.0, abs=0.5)


def test_tone_command_prints_figures(tmp_path):
    write_tone(tmp_path / "window.dat", *tone_run())
    done = subprocess.run([sys.executable, "-m", "birch.valid_window", "tone", "--start", str(START),
                           "--stop", str(END), str(tmp_path / "window.dat")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["recovery_ns"]) == pytest.approx(90.0, abs=0.5)
    assert float(printed["dip2_mv"]) == pytest.approx(20.0, abs=0.05)


# ============================================================================
# Tone bench, missing, short or garbled input
# ============================================================================

def test_tone_missing_file_fails(tmp_path):
    with pytest.raises(waveform.WaveformError, match="no such waveform file"):
        valid_window.read_tone(tmp_path / "window.dat", START, END)


def test_tone_command_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "birch.valid_window", "tone", "--start", str(START),
                           "--stop", str(END), str(tmp_path / "window.dat")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "no such waveform file" in done.stderr
    assert " = " not in done.stdout


def test_tone_short_run_fails(tmp_path):
    write_tone(tmp_path / "window.dat", *tone_run(stop=6e-6))
    with pytest.raises(waveform.WaveformError, match="before the measured span ends"):
        valid_window.read_tone(tmp_path / "window.dat", START, END)


def test_tone_short_span_fails():
    with pytest.raises(waveform.WaveformError, match="3 whole phase-1 windows from 2.2 to 3.8 us, 4 needed"):
        tone_figures(end=3.8e-6)


def test_tone_garbled_file_fails(tmp_path):
    write_tone(tmp_path / "window.dat", *tone_run())
    lines = (tmp_path / "window.dat").read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    (tmp_path / "window.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(waveform.WaveformError, match="line 5001: not a number"):
        valid_window.read_tone(tmp_path / "window.dat", START, END)


def test_tone_missing_column_fails(tmp_path):
    time, output, reference, phase2 = tone_run()
    lines = ["time v(out) v(vsg)"] + [f"{t:.9e} {o:.9e} {r:.9e}" for t, o, r in zip(time, output, reference)]
    (tmp_path / "window.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(waveform.WaveformError, match=r"no column v\(p2\)"):
        valid_window.read_tone(tmp_path / "window.dat", START, END)


def test_tone_phase_2_off_the_clock_in_the_span_fails():
    time, output, reference, phase2 = tone_run()
    shifted = np.roll(phase2, int(100e-9 / 0.5e-9))
    with pytest.raises(waveform.WaveformError, match="not within 50 ns of a CLK edge"):
        valid_window.tone(time, output, reference, shifted, START, END)


def test_tone_span_backwards_fails():
    with pytest.raises(waveform.WaveformError, match="not before its end"):
        tone_figures(start=END, end=START)
