# ----------------------------------------------------------------------------
# tests/test_model.py   behavioural model and its block-result parsing
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from birch import filter as arrays
from birch import model, model_bench, response

RATE = 2e6
CASES = Path(__file__).parent / "cases" / "model"
COUNTS = {"integrating_1": 23, "integrating_2": 11, "input": 5,
          "feedback": 5, "coupling": 6, "damping": 6}


def magnitude_db(samples, step, frequencies):
    return 20 * np.log10(np.abs(response.frequency_response(samples, step, RATE, frequencies)))


def parameters(**changes):
    """Made-up figures of both OTAs, as the bench would collect them."""
    figures = {"unit_ff": 53.4, "input_ron_table": (np.linspace(-0.3, 0.3, 121), np.full(121, 3000.0))}
    for index in (1, 2):
        output = np.linspace(-0.4, 0.4, 81)
        figures[f"ota{index}_table"] = (output, output / 5000)
        for phase in (1, 2):
            figures[f"ota{index}_loop_p{phase}_mhz"] = 10.0
            figures[f"ota{index}_noise_p{phase}_uv"] = 100.0
        figures[f"ota{index}_slew_rise_v_per_us"] = 8.0
        figures[f"ota{index}_slew_fall_v_per_us"] = 20.0
    figures.update(changes)
    return figures


# ============================================================================
# Ideal model against H(z)
# ============================================================================

@pytest.mark.parametrize("counts", [COUNTS, arrays.read_counts(Path(__file__).parent.parent / "cells" / "network.spice")])
def test_ideal_model_follows_h_of_z(counts):
    samples = model.step_response(model.Biquad(counts), step=0.05, count=400)
    frequencies = np.linspace(0.0, RATE / 2, 401)
    ideal = 20 * np.log10(np.abs(arrays.response(counts, frequencies, RATE)))
    assert np.max(np.abs(magnitude_db(samples, 0.05, frequencies) - ideal)) < 0.1


def test_ideal_model_corner_matches_arrays():
    samples = model.step_response(model.Biquad(COUNTS), step=0.05, count=400)
    f3db, dc = response.corner_frequency(samples, 0.05, RATE)
    assert f3db == pytest.approx(arrays.corner(COUNTS, RATE), rel=1e-3)
    assert dc == pytest.approx(1.0, abs=1e-9)


# ============================================================================
# Finite gain, settling and slewing
# ============================================================================

def test_gain_of_40_db_lowers_dc_gain_as_charge_equations_say():
    # Settled at DC, with e = -V/A at each virtual ground:
    #   (CIN + CFB) V1 / A = -CIN IN + CFB OUT      (vg1, P2 less P1)
    #   (CC + CD) OUT / A  = -CC V1 - CD OUT        (vg2)
    # so OUT / IN = CIN / (CFB + (CIN + CFB) k / A), k = (CD + (CC + CD) / A) / CC.
    # A = 100: k = 1.02, OUT / IN = 5 / 5.102 = 0.980008, -0.1754 dB.
    ota = model.Ota.linear(100.0)
    samples = model.step_response(model.Biquad(COUNTS, ota, model.Ota.linear(100.0)), step=0.05, count=400)
    assert samples[-1] / 0.05 == pytest.approx(0.980008, abs=2e-6)
    assert 20 * math.log10(samples[-1] / 0.05) == pytest.approx(-0.1754, abs=1e-3)


def test_single_pole_settling_leaves_exp_of_minus_window_over_tau():
    # OTA1 alone in P2 with its loop crossing at f: error exp(-2 pi f T)
    loop_hz = 5 / (2 * math.pi * model.SETTLE_S)
    ota1 = model.Ota.linear(1e12, loop_hz={1: loop_hz, 2: loop_hz})
    ota2 = model.Ota.linear(1e12, loop_hz={1: 1e9, 2: 1e9})
    errors = model.settling_errors(model.Biquad(COUNTS, ota1, ota2))
    assert errors["p2_v1"] == pytest.approx(math.exp(-5), rel=1e-3)
    assert errors["p2_out"] > errors["p2_v1"]


def test_series_settling_of_two_poles():
    # OUT follows V1 through a second pole: error (t2 e^(-T/t2) - t1 e^(-T/t1)) / (t2 - t1),
    # and (1 + T/t) e^(-T/t) for equal poles
    window = model.SETTLE_S
    loop_hz = 5 / (2 * math.pi * window)
    slow = {1: loop_hz, 2: loop_hz}
    fast = {1: 1e9, 2: 1e9}
    both = model.settling_errors(model.Biquad(COUNTS, model.Ota.linear(1e12, loop_hz=slow),
                                              model.Ota.linear(1e12, loop_hz=slow)))
    second = model.settling_errors(model.Biquad(COUNTS, model.Ota.linear(1e12, loop_hz=fast),
                                                model.Ota.linear(1e12, loop_hz=slow)))
    first, late = 1 / (2 * math.pi * 1e9), window / 5
    expected = (late * math.exp(-5) - first * math.exp(-window / first)) / (late - first)
    assert second["p2_out"] == pytest.approx(expected, rel=1e-4)
    assert both["p2_out"] == pytest.approx(6 * math.exp(-5), rel=1e-4)


@pytest.mark.parametrize("vin, limit, sign", [(-1.0, "slew_rise", 1), (1.0, "slew_fall", -1)])
def test_slew_limit_caps_the_move_of_one_phase(vin, limit, sign):
    # V1 should move by a IN = 5/23 V, but 0.5 V/us over 225 ns allows 0.1125 V
    ota1 = model.Ota.linear(1e12, loop_hz={1: 1e9, 2: 1e9}, **{limit: 0.5e6})
    biquad = model.Biquad(COUNTS, ota1, model.Ota.linear(1e12, loop_hz={1: 1e9, 2: 1e9}))
    biquad.phase1()
    biquad.phase2(vin)
    assert biquad.v1 == pytest.approx(sign * 0.1125, rel=1e-3)


def test_output_beyond_gain_table_is_refused():
    ota = model.Ota(output=np.array([-0.1, 0.1]), error=np.zeros(2))
    with pytest.raises(model.ModelError, match="leaves the gain table"):
        model.step_response(model.Biquad(COUNTS, ota, ota), step=0.5, count=20)


# ============================================================================
# Gate lag
# ============================================================================

UNIT_F = 53.4e-15


def gated(switches, counts=COUNTS):
    return model.Biquad(counts, unit_f=UNIT_F, switches=switches)


def fundamental_phase(samples, periods):
    return np.angle(np.fft.rfft(samples)[periods])


def test_constant_on_resistance_only_delays_the_tone():
    # VB = IN - R CIN dIN/dt is IN delayed by atan(R CIN w) / w and scaled by sqrt(1 + (R CIN w)^2)
    ohms = 100e3
    lagged, periods = model.tone(gated({"input": model.Switch.constant(ohms)}))
    plain, _ = model.tone(model.Biquad(COUNTS))
    delay = math.atan(ohms * 5 * UNIT_F * 2 * math.pi * 20e3)
    assert fundamental_phase(lagged, periods) - fundamental_phase(plain, periods) == pytest.approx(-delay, rel=1e-6)
    assert model.harmonics(lagged, periods)[0] / model.harmonics(plain, periods)[0] == \
        pytest.approx(math.hypot(1, delay), rel=1e-6)


def test_constant_on_resistance_of_every_gate_makes_no_harmonic():
    gate = model.Switch.constant(100e3)
    amplitudes = model.harmonics(*model.tone(gated(dict.fromkeys(("input", "coupling", "damping"), gate))))
    assert max(amplitudes[1:]) < 1e-12 * amplitudes[0]


def test_linear_on_resistance_gives_the_second_harmonic_of_its_equation():
    # R = R0 + k IN: VB = A sin - R0 C A w cos - (k C A^2 w / 2) sin 2, so
    # HD2 = k C A w |H(2f)| / (2 |H(f)| sqrt(1 + (R0 C w)^2))
    base, slope, amplitude, frequency = 4e3, 10e3, 0.2, 20e3
    voltage = np.linspace(-0.3, 0.3, 13)
    gate = model.Switch(voltage=voltage, resistance=base + slope * voltage)
    amplitudes = model.harmonics(*model.tone(gated({"input": gate}), amplitude, frequency))
    omega, capacitance = 2 * math.pi * frequency, 5 * UNIT_F
    gain = np.abs(arrays.response(COUNTS, [frequency, 2 * frequency], RATE))
    expected = slope * capacitance * amplitude * omega * gain[1] / (2 * gain[0] * math.hypot(1, base * capacitance * omega))
    assert 20 * math.log10(expected) == pytest.approx(-89.58, abs=0.01)
    assert amplitudes[1] / amplitudes[0] == pytest.approx(expected, rel=1e-3)
    assert amplitudes[2] < 1e-6 * amplitudes[1]


def one_phase(switches, vin=0.1, slope=2e4):
    biquad = gated(switches)
    biquad.phase1()
    biquad.phase2(vin, slope)
    return biquad


@pytest.mark.parametrize("array", ["input", "coupling", "damping"])
def test_each_plate_trails_its_source(array):
    # settled charge equations with a constant R on one gate:
    #   input:     V1 as for IN - R CIN dIN/dt
    #   coupling:  OUT moves by  CC R CC dV1/dt  / (CB + CD), dV1/dt = -(CIN / CA) dIN/dt
    #   damping:   OUT moves by  CD R CD dOUT/dt / (CB + CD), dOUT/dt = -(CC / (CB + CD)) dV1/dt
    ohms, slope = 50e3, 2e4
    lagged = one_phase({array: model.Switch.constant(ohms)}, slope=slope)
    plain = one_phase({}, slope=slope)
    slope1 = -5 / 23 * slope
    slope2 = -6 / 17 * slope1
    if array == "input":
        shifted = one_phase({}, vin=0.1 - ohms * 5 * UNIT_F * slope)
        assert lagged.v1 == pytest.approx(shifted.v1, abs=1e-15)
        assert lagged.v1 - plain.v1 == pytest.approx(5 / 23 * ohms * 5 * UNIT_F * slope, rel=1e-9)
    else:
        moving = slope1 if array == "coupling" else slope2
        assert lagged.v1 == plain.v1
        assert lagged.out - plain.out == pytest.approx(6 * ohms * 6 * UNIT_F * moving / 17, rel=1e-9)


def test_zero_on_resistance_leaves_the_model_exactly():
    zero = (np.linspace(-0.3, 0.3, 121), np.zeros(121))
    figures = parameters(input_ron_table=zero)
    figures["ota1_table"] = (np.linspace(-0.4, 0.4, 81), np.linspace(-0.4, 0.4, 81) ** 3 / 50)
    gated_biquad = model_bench.build(figures, COUNTS, 27.0, 1e-12)
    plain = model_bench.build(figures, COUNTS, 27.0, 1e-12)
    plain.switches = {}
    assert np.array_equal(model.tone(gated_biquad)[0], model.tone(plain)[0])
    assert np.array_equal(model.step_response(gated_biquad), model.step_response(plain))


def test_step_response_has_no_lag():
    gate = model.Switch.constant(100e3)
    lagged = gated(dict.fromkeys(("input", "coupling", "damping"), gate))
    assert np.array_equal(model.step_response(lagged), model.step_response(model.Biquad(COUNTS)))


def test_input_beyond_switch_table_is_refused():
    gate = model.Switch(voltage=np.array([-0.1, 0.1]), resistance=np.array([3e3, 3e3]))
    with pytest.raises(model.ModelError, match="leaves the on-resistance table"):
        model.tone(gated({"input": gate}))


@pytest.mark.parametrize("voltage, resistance, match", [
    ([-0.3, 0.3], [3e3, float("nan")], "not finite"),
    ([0.3, -0.3], [3e3, 3e3], "must rise"),
    ([-0.3, 0.3], [3e3, -1.0], "negative"),
    ([-0.3, 0.0, 0.3], [3e3, 3e3], "matching"),
])
def test_garbled_switch_table_is_refused(voltage, resistance, match):
    with pytest.raises(model.ModelError, match=match):
        model.Switch(voltage=np.array(voltage), resistance=np.array(resistance))


def test_gate_lag_needs_the_unit_capacitance_and_a_known_array():
    with pytest.raises(model.ModelError, match="unit capacitance"):
        model.Biquad(COUNTS, switches={"input": model.Switch.constant(1e3)})
    with pytest.raises(model.ModelError, match="no gated array feedback"):
        gated({"feedback": model.Switch.constant(1e3)})


def test_every_input_needs_a_slope():
    with pytest.raises(model.ModelError, match="3 input slopes for 4 input samples"):
        model.Biquad(COUNTS).run(np.zeros(4), np.zeros(3))


# ============================================================================
# Tone and noise measures
# ============================================================================

def test_thd_of_known_harmonics():
    index = np.arange(2000)
    phase = 2 * np.pi * 20 * index / 2000
    samples = 0.2 * np.sin(phase) + 0.2e-3 * np.sin(2 * phase + 0.3) + 0.4e-3 * np.sin(3 * phase)
    amplitudes = model.harmonics(samples, 20)
    assert amplitudes[0] == pytest.approx(0.2, rel=1e-9)
    assert amplitudes[1] == pytest.approx(0.2e-3, rel=1e-6)
    assert amplitudes[2] == pytest.approx(0.4e-3, rel=1e-6)
    assert amplitudes[3] < 1e-12
    # 10 log10(1e-6 + 4e-6)
    assert model.thd_dbc(amplitudes) == pytest.approx(-53.01, abs=0.01)


def test_thd_needs_a_fundamental_and_room_for_harmonics():
    with pytest.raises(model.ModelError, match="harmonic 5"):
        model.harmonics(np.sin(np.arange(100)), 20)
    with pytest.raises(model.ModelError, match="no fundamental"):
        model.thd_dbc([0.0, 1e-3])


def test_band_rms_of_white_noise():
    samples = np.random.default_rng(3).normal(0.0, 1e-3, 65536)
    assert model.band_rms(samples, RATE, 0.0, RATE / 2) == pytest.approx(1e-3, rel=0.01)
    assert model.band_rms(samples, RATE, 0.0, RATE / 4) == pytest.approx(1e-3 / math.sqrt(2), rel=0.02)


def test_mismatch_draw_follows_unit_matching():
    # 0.01 / 5.8 for one unit, so 0.0771 % for the 5-unit input array
    draws = [model.mismatch_draw(COUNTS, seed)["input"] for seed in range(2000)]
    assert np.std(draws) == pytest.approx(0.01 / 5.8 / math.sqrt(5), rel=0.05)
    assert model.mismatch_draw(COUNTS, 1) == model.mismatch_draw(COUNTS, 1)


def test_ktc_noise_grows_with_temperature():
    def rms(kelvin):
        biquad = model.Biquad(COUNTS, unit_f=50e-15, temperature_k=kelvin, ktc=True, seed=5)
        return model.band_rms(biquad.run(np.zeros(4096)), RATE, 1e3, 1e6)
    assert rms(400.0) / rms(100.0) == pytest.approx(2.0, rel=1e-9)


# ============================================================================
# Parameters
# ============================================================================

def test_made_up_parameters_build_a_model():
    biquad = model_bench.build(parameters(), COUNTS, 27.0, 1e-12)
    assert biquad.ota1.loop_hz[2] == 10e6
    assert biquad.load == pytest.approx(1e-12 / 53.4e-15)


@pytest.mark.parametrize("name", ["ota1_loop_p2_mhz", "ota2_slew_fall_v_per_us", "unit_ff",
                                  "ota2_noise_p1_uv", "ota1_table", "input_ron_table"])
def test_missing_parameter_is_named(name):
    figures = parameters()
    del figures[name]
    with pytest.raises(model.ModelError, match=name):
        model_bench.build(figures, COUNTS, 27.0, 1e-12)


@pytest.mark.parametrize("value", ["fast", float("nan"), -3.0, 0.0])
def test_garbled_parameter_is_named(value):
    with pytest.raises(model.ModelError, match="ota2_loop_p1_mhz"):
        model_bench.build(parameters(ota2_loop_p1_mhz=value), COUNTS, 27.0, 1e-12)


def test_missing_array_count_is_named():
    counts = dict(COUNTS)
    del counts["coupling"]
    with pytest.raises(model.ModelError, match="coupling"):
        model.Biquad(counts)


# ============================================================================
# Block-simulation results
# ============================================================================

def test_gain_table_of_tt_sweep():
    output, error = model_bench.gain_table(CASES / "ota1_dc.dat", "v(out1)", "error1_uv", 0.6)
    ota = model.Ota(output=output, error=error)
    assert ota.hold_error(0.0) == pytest.approx(0.0, abs=1e-12)
    assert ota.gain_db(0.0) == pytest.approx(77.7, abs=0.2)
    assert ota.gain_db(0.2) < ota.gain_db(0.0) < ota.gain_db(-0.2)


def test_gain_table_must_cover_the_swing(tmp_path):
    lines = (CASES / "ota1_dc.dat").read_text().split("\n")
    (tmp_path / "short.dat").write_text("\n".join(lines[:26]) + "\n")
    with pytest.raises(model.ModelError, match="less than the swing"):
        model_bench.gain_table(tmp_path / "short.dat", "v(out1)", "error1_uv", 0.6)


def test_switch_table_of_tt_sweep():
    signal, ohms = model_bench.switch_table(CASES / "tgate_ron.dat", 0.6)
    gate = model.Switch(voltage=signal, resistance=ohms)
    assert signal[0] == pytest.approx(-0.3) and signal[-1] == pytest.approx(0.3)
    assert gate.on_resistance(0.0) == pytest.approx(3563, rel=1e-3)
    assert ohms.max() == pytest.approx(5522, rel=1e-3)
    assert signal[np.argmax(ohms)] == pytest.approx(0.21, abs=0.01)
    assert ohms.min() == pytest.approx(1672, rel=1e-3)


@pytest.mark.parametrize("keep, match", [
    (lambda lines: lines[:15], "rows, expected at least 20"),
    (lambda lines: lines[:1] + lines[40:], "less than the swing"),
    (lambda lines: lines[:1] + lines[1:][::-1], "does not rise"),
    (lambda lines: lines[:60] + [lines[60].replace("e+03", "x+03")] + lines[61:], "not a number"),
    (lambda lines: lines[:60] + [" ".join(lines[60].split()[:2])] + lines[61:], "2 columns, expected 3"),
    (lambda lines: [lines[0].replace("ron_ohm", "ron")] + lines[1:], "no column ron_ohm"),
    (lambda lines: lines[:60] + [lines[60].rsplit(None, 1)[0] + " -1.0"] + lines[61:], "not positive"),
])
def test_short_or_garbled_switch_table_fails(tmp_path, keep, match):
    lines = [line for line in (CASES / "tgate_ron.dat").read_text().split("\n") if line.strip()]
    (tmp_path / "tgate_ron.dat").write_text("\n".join(keep(lines)) + "\n")
    with pytest.raises(model.ModelError, match=match):
        model_bench.switch_table(tmp_path / "tgate_ron.dat", 0.6)


def test_missing_switch_table_fails(tmp_path):
    with pytest.raises(model.ModelError, match="tgate_ron.dat: no such result file"):
        model_bench.switch_table(tmp_path / "tgate_ron.dat", 0.6)


def test_noise_of_tt_spectrum():
    # white at about 45 nV/rtHz: 45 nV x sqrt(pi / 2 x 10 MHz) is 178 uV
    noise = model_bench.sampled_noise(CASES / "ota1_noise.dat", 10e6)
    assert 150e-6 < noise < 260e-6
    assert model_bench.sampled_noise(CASES / "ota1_noise.dat", 20e6) > noise


def test_noise_of_known_white_density(tmp_path):
    frequency = np.logspace(3, 9, 601)
    lines = ["frequency inoise_spectrum"] + [f"{f:.10e} 4e-8" for f in frequency]
    (tmp_path / "white.dat").write_text("\n".join(lines) + "\n")
    expected = 4e-8 * math.sqrt(1e7 * (math.atan(100.0) - math.atan(1e-4)))
    assert model_bench.sampled_noise(tmp_path / "white.dat", 1e7) == pytest.approx(expected, rel=2e-3)


def test_loop_figures_of_tt_log():
    figures = model_bench.read_figures((CASES / "loop_2_1.log").read_text(),
                                       ["op_ok", "unity_mhz", "pm_deg"], "loop_2_1")
    assert figures == {"op_ok": 1.0, "unity_mhz": 12.7215, "pm_deg": 67.6719}


@pytest.mark.parametrize("text, match", [
    ("op_ok = 1\n", "no figure unity_mhz"),
    ("op_ok = 1\nunity_mhz = fast\n", "unity_mhz is not a number"),
    ("op_ok = 1\nunity_mhz = nan\n", "unity_mhz is not finite"),
])
def test_missing_or_garbled_figure_fails(text, match):
    with pytest.raises(model.ModelError, match=match):
        model_bench.read_figures(text, ["op_ok", "unity_mhz"], "loop")


def test_missing_result_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no such result file"):
        model_bench.read_table(tmp_path / "ota1_dc.dat", ["v(out1)"])


@pytest.mark.parametrize("body, match", [
    ("v(out1) error1_uv\n0.1 2.0\n0.2 x\n", "not a number"),
    ("v(out1) error1_uv\n0.1 2.0\n0.2\n", "1 columns, expected 2"),
    ("v(out1) other\n0.1 2.0\n0.2 3.0\n", "no column error1_uv"),
    ("v(out1) error1_uv\n0.1 inf\n0.2 3.0\n", "not finite"),
    ("", "empty"),
])
def test_garbled_result_file_fails(tmp_path, body, match):
    (tmp_path / "ota1_dc.dat").write_text(body)
    with pytest.raises(model.ModelError, match=match):
        model_bench.read_table(tmp_path / "ota1_dc.dat", ["v(out1)", "error1_uv"])


@pytest.mark.parametrize("rise, fall", [(5e6, 12e6), (12e6, 5e6)])
def test_slew_rates_of_known_ramps(tmp_path, rise, fall):
    time = np.arange(0, 3e-6, 1e-9)
    drive = np.where((time >= 1e-6) & (time < 1.5e-6), 0.5, 0.0) + np.where((time >= 2e-6) & (time < 2.5e-6), -0.5, 0.0)
    output = np.zeros(time.size)
    level = 0.0
    for index in range(1, time.size):
        target = -0.4 * drive[index]
        move = np.clip(target - level, -fall * 1e-9, rise * 1e-9)
        level += move
        output[index] = level
    lines = ["time v(v1) v(drive)"] + [f"{t:.6e} {v:.9e} {d:.4f}" for t, v, d in zip(time, output, drive)]
    (tmp_path / "slew.dat").write_text("\n".join(lines) + "\n")
    measured = model_bench.slew_rates(tmp_path / "slew.dat", "v(v1)")
    assert measured[0] == pytest.approx(rise, rel=0.01)
    assert measured[1] == pytest.approx(fall, rel=0.01)


def test_spice_values():
    assert model_bench.spice_value("1p") == 1e-12
    assert model_bench.spice_value("10f") == pytest.approx(1e-14)
    assert model_bench.spice_value("2.5meg") == 2.5e6
    with pytest.raises(model.ModelError, match="not a SPICE value"):
        model_bench.spice_value("one")


def test_deck_gets_header_absolute_includes_and_parameters(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    (tmp_path / "decks").mkdir()
    (tmp_path / "shared.spice").write_text("* shared\n")
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "probed.spice").write_text("* probed\n")
    template = tmp_path / "decks" / "loop.sp"
    template.write_text("loop: title\n.include probed.spice\n.include ../shared.spice\n"
                        ".param phase = 2\n.param vinj = 0\n.end\n")
    deck = model_bench.write_deck(template, tmp_path / "run", "loop_1.sp", {"phase": 1})
    lines = deck.read_text().split("\n")
    assert lines[:3] == ["loop: title", ".include /run/header.spice", ".include /run/cells.spice"]
    assert f".include {tmp_path / 'run' / 'probed.spice'}" in lines
    assert f".include {tmp_path / 'shared.spice'}" in lines
    assert ".param phase = 1" in lines and ".param vinj = 0" in lines
    with pytest.raises(model.ModelError, match="no .param integrator"):
        model_bench.write_deck(template, tmp_path / "run", "loop_2.sp", {"integrator": 2})
    template.write_text("loop: title\n.include missing.spice\n")
    with pytest.raises(model.ModelError, match="include missing.spice not found"):
        model_bench.write_deck(template, tmp_path / "run", "loop_3.sp")


@pytest.mark.parametrize("script, match", [
    ("echo 'Error: no such vector unity_hz'", "no such vector unity_hz"),
    ("echo 'op_ok = 1'; exit 1", "exit code 1"),
])
def test_failed_simulation_fails_the_bench(tmp_path, monkeypatch, script, match):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(f"#!/bin/sh\n{script}\n")
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    deck = tmp_path / "loop.sp"
    deck.write_text("loop: title\n.end\n")
    with pytest.raises(model.ModelError, match=match):
        model_bench.simulate(deck)
