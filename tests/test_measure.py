# ----------------------------------------------------------------------------
# tests/test_measure.py   response, wake and tone measures on known signals
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from birch import function, response, wake, waveform

RATE = 2e6

# Butterworth poles by the bilinear transform, prewarped at 97.5 kHz
DENOMINATOR = [1.0, -1.5718, 0.6485]


def step_response(denominator, count, step=0.05):
    """Sampled step response of gain-normalised 1/D(z), starting one sample before the step."""
    gain = sum(denominator)
    output = [0.0, 0.0]
    for _ in range(count):
        output.append(step * gain - denominator[1] * output[-1] - denominator[2] * output[-2])
    return np.array(output[1:])


def analytic_f3db(denominator, rate):
    frequencies = np.linspace(1.0, rate / 2, 200001)
    z = np.exp(-2j * np.pi * frequencies / rate)
    magnitude = abs(sum(denominator) / (denominator[0] + denominator[1] * z + denominator[2] * z * z))
    return frequencies[np.nonzero(magnitude < 1 / np.sqrt(2))[0][0]]


# ============================================================================
# Step response to -3 dB point
# ============================================================================

def test_corner_of_known_section():
    f3db, dc = response.corner_frequency(step_response(DENOMINATOR, 200), 0.05, RATE)
    assert f3db == pytest.approx(99.8e3, rel=0.003)
    assert f3db == pytest.approx(analytic_f3db(DENOMINATOR, RATE), rel=0.001)
    assert dc == pytest.approx(1.0, abs=1e-3)


def test_corner_scales_with_sample_rate():
    f3db, _ = response.corner_frequency(step_response(DENOMINATOR, 200), 0.05, RATE / 2)
    assert f3db == pytest.approx(99.8e3 / 2, rel=0.003)


def test_negative_step_gives_same_corner_and_positive_gain():
    f3db, dc = response.corner_frequency(step_response(DENOMINATOR, 200, step=-0.05), -0.05, RATE)
    assert f3db == pytest.approx(99.8e3, rel=0.003)
    assert dc == pytest.approx(1.0, abs=1e-3)


def test_half_gain_is_seen():
    samples = step_response(DENOMINATOR, 200) / 2
    _, dc = response.corner_frequency(samples, 0.05, RATE)
    assert 20 * np.log10(dc) == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize("samples, step", [
    (np.zeros(3), 0.05),
    (np.array([0.0] * 10 + [np.nan] * 10), 0.05),
    (np.linspace(0, 1, 20), 0.0),
])
def test_garbled_step_response_fails(samples, step):
    with pytest.raises(ValueError):
        response.corner_frequency(samples, step, RATE)


def test_flat_response_has_no_corner():
    samples = np.array([0.0] + [0.05] * 40)
    with pytest.raises(ValueError, match="never falls"):
        response.corner_frequency(samples, 0.05, RATE)


# ============================================================================
# Settling time
# ============================================================================

def test_settling_of_exponential():
    tau = 2e-6
    instants = np.arange(1, 200) * 0.5e-6
    samples = 0.1 * (1 - np.exp(-instants / tau))
    settled = wake.settling_time(instants, samples, 0.1, 0.0, 0.001)
    exact = tau * np.log(100)
    assert exact <= settled <= exact + 0.5e-6


def test_settling_counts_from_start_and_sign():
    instants = np.arange(1, 200) * 0.5e-6
    samples = -0.1 * (1 - np.exp(-instants / 2e-6))
    later = wake.settling_time(instants + 3e-6, samples, -0.1, 3e-6, 0.001)
    assert later == pytest.approx(wake.settling_time(instants, -samples, 0.1, 0.0, 0.001))


def test_settling_sees_late_excursion():
    instants = np.arange(40) * 0.5e-6
    samples = np.full(40, 0.1)
    samples[30] = 0.2
    assert wake.settling_time(instants, samples, 0.1, 0.0, 0.001) == pytest.approx(15.5e-6)


def test_unsettled_run_fails():
    instants = np.arange(10) * 0.5e-6
    with pytest.raises(ValueError, match="too short"):
        wake.settling_time(instants, np.linspace(0, 1, 10), 2.0, 0.0, 0.01)


# ============================================================================
# Tone gain
# ============================================================================

def test_tone_gain_of_known_ratio():
    instants = np.arange(100) * 0.5e-6
    inputs = 0.2 * np.sin(2 * np.pi * 20e3 * instants)
    outputs = 0.1 * np.sin(2 * np.pi * 20e3 * instants - 0.3) + 0.6
    assert function.tone_gain_db(instants, inputs, outputs, 20e3) == pytest.approx(-6.0206, abs=1e-3)
    assert function.tone_gain_db(instants, outputs, inputs, 20e3) == pytest.approx(6.0206, abs=1e-3)


def test_tone_needs_whole_periods():
    instants = np.arange(75) * 0.5e-6
    tone = np.sin(2 * np.pi * 20e3 * instants)
    with pytest.raises(ValueError, match="whole number"):
        function.tone_gain_db(instants, tone, tone, 20e3)


def test_tone_without_input_fails():
    instants = np.arange(100) * 0.5e-6
    with pytest.raises(ValueError, match="no tone"):
        function.tone_gain_db(instants, np.zeros(100), np.ones(100), 20e3)


# ============================================================================
# Waveform files
# ============================================================================

def test_reading_and_sampling(tmp_path):
    path = tmp_path / "w.dat"
    time = np.linspace(0, 1e-6, 11)
    rows = ["time v(a) v(p2)"] + [f"{t:.6e} {2 * t:.6e} {1.2 if index % 4 < 2 else 0.0}" for index, t in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")
    times, (first, phase) = waveform.read(path, ["v(a)", "v(p2)"])
    assert first[-1] == pytest.approx(2e-6)
    edges = waveform.crossings(times, phase, 0.6)
    assert edges[0] == pytest.approx(0.15e-6)
    rises = waveform.crossings(times, phase, 0.6, falling=False)
    assert rises[0] == pytest.approx(0.35e-6)
    assert waveform.at(times, first, [0.5e-6])[0] == pytest.approx(1e-6)


@pytest.mark.parametrize("text, words", [
    (None, "no such"),
    ("", "name the columns"),
    ("time v(a)\n0 1\n1e-9 x\n", "not a number"),
    ("time v(a)\n0 1\n1e-9\n", "columns"),
    ("time v(b)\n0 1\n1e-9 2\n", "no column"),
    ("time v(a)\n1e-9 1\n0 2\n", "backwards"),
])
def test_garbled_waveform_fails(tmp_path, text, words):
    path = tmp_path / "w.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(waveform.WaveformError, match=words):
        waveform.read(path, ["v(a)"])


def test_step_instant_both_directions():
    time = np.linspace(0, 10e-6, 1001)
    rising = np.where(time < 4e-6, 0.0, 0.05)
    assert response.step_instant(time, rising) == pytest.approx(4e-6, abs=1e-8)
    assert response.step_instant(time, -rising) == pytest.approx(4e-6, abs=1e-8)
    with pytest.raises(waveform.WaveformError, match="no step"):
        response.step_instant(time, np.zeros_like(time))


def test_tone_frequency_of_known_tone():
    time = np.linspace(0, 100e-6, 20001)
    assert function.tone_frequency(time, 0.2 * np.sin(2 * np.pi * 20e3 * time)) == pytest.approx(20e3, rel=1e-4)
    assert function.tone_frequency(time, 0.2 * np.sin(2 * np.pi * 40e3 * time)) == pytest.approx(40e3, rel=1e-4)
    with pytest.raises(waveform.WaveformError, match="less than one period"):
        function.tone_frequency(time[:500], np.sin(2 * np.pi * 20e3 * time[:500]))


def test_state_error_against_hand_values():
    # 0.1 V in, a = 5/23, b = d = 6/11: V1 = -21.739 mV, OUT = +7.6726 mV by hand
    coefficients = {"a": 5 / 23, "c": 5 / 23, "b": 6 / 11, "d": 6 / 11}
    assert wake.state_error(0.1, -0.021739, 0.0076726, coefficients) == pytest.approx((0.0, 0.0), abs=1e-6)
    shifted = wake.state_error(0.1, -0.001739, 0.0026726, coefficients)
    assert shifted == pytest.approx((0.02, -0.005), abs=1e-6)
    assert wake.state_error(-0.1, 0.021739, -0.0076726, coefficients) == pytest.approx((0.0, 0.0), abs=1e-6)


# ============================================================================
# OTA offset after READY
# ============================================================================

def test_offset_takes_the_last_samples_after_ready():
    instants = np.arange(40) * 0.5e-6
    node = 0.35 + np.where(instants > 15e-6, 0.002, 0.030)
    reference = np.full(instants.size, 0.35)
    assert wake.settled_offset(instants, node, reference, 15e-6) == pytest.approx(0.002)


def test_offset_keeps_its_sign():
    instants = np.arange(40) * 0.5e-6
    reference = np.full(instants.size, 0.35)
    assert wake.settled_offset(instants, reference - 0.0015, reference, 5e-6) == pytest.approx(-0.0015)
    assert wake.settled_offset(instants, reference + 0.0030, reference, 5e-6) == pytest.approx(0.0030)


def test_offset_refuses_a_run_ending_at_ready():
    instants = np.arange(40) * 0.5e-6
    reference = np.full(instants.size, 0.35)
    with pytest.raises(ValueError, match="after READY"):
        wake.settled_offset(instants, reference, reference, 18.6e-6)


def test_offset_refuses_unequal_lengths():
    with pytest.raises(ValueError, match="equal numbers"):
        wake.settled_offset(np.arange(10.0), np.zeros(9), np.zeros(10), 0.0)
