# ----------------------------------------------------------------------------
# birch/model_bench.py   block simulations, transistor run and model figures
# ----------------------------------------------------------------------------
import importlib.util
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from birch import filter as arrays
from birch import model, response, waveform

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
RESPONSE_DECK = ROOT / "benches" / "response.sp"
LOOP_DECK = ROOT / "benches" / "loop.sp"
REFERENCES = ROOT / "benches" / "references.spice"
BIQUAD = ROOT / "cells" / "biquad.spice"
NETWORK = ROOT / "cells" / "network.spice"

TONE_HZ = 20e3
TONE_AMPLITUDE = 0.2
NOISE_BAND = (1e3, 1e6)
NOISE_SAMPLES = 4096
MISMATCH_SEED = 1
SWING = 0.2

SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]


# ============================================================================
# Reading block-simulation results
# ============================================================================

def read_table(path, names, least=2):
    """Columns of an ngspice wrdata file with wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise model.ModelError(f"{path.name}: no such result file")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if not lines:
        raise model.ModelError(f"{path.name}: empty")
    header = [word.lower() for word in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise model.ModelError(f"{path.name}, line {number}: {len(words)} columns, expected {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise model.ModelError(f"{path.name}, line {number}: not a number: {line.strip()[:60]}") from None
    if len(rows) < least:
        raise model.ModelError(f"{path.name}: {len(rows)} rows, expected at least {least}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise model.ModelError(f"{path.name}: holds a value that is not finite")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise model.ModelError(f"{path.name}: no column {', '.join(missing)}")
    return [table[:, header.index(name.lower())] for name in names]


def read_figures(text, names, source):
    """The last 'name = number' of each name in an ngspice log."""
    found = {}
    for line in text.split("\n"):
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", line)
        if match:
            found[match.group(1).lower()] = match.group(2)
    figures = {}
    for name in names:
        if name.lower() not in found:
            raise model.ModelError(f"{source}: no figure {name}")
        try:
            value = float(found[name.lower()])
        except ValueError:
            raise model.ModelError(f"{source}: figure {name} is not a number: {found[name.lower()]}") from None
        if not math.isfinite(value):
            raise model.ModelError(f"{source}: figure {name} is not finite")
        figures[name] = value
    return figures


def gain_table(path, output_name, error_name, vsg):
    """Output against VSG and the input error that holds it, offset removed."""
    output, error = read_table(path, [output_name, error_name], least=20)
    output = output - vsg
    error = error * 1e-6
    if np.any(np.diff(output) <= 0):
        raise model.ModelError(f"{Path(path).name}: the output does not rise along the sweep")
    if output[0] > -SWING - 0.05 or output[-1] < SWING + 0.05:
        raise model.ModelError(f"{Path(path).name}: the sweep covers {output[0]:+.3f} to "
                               f"{output[-1]:+.3f} V, less than the swing and 50 mV")
    return output, error - np.interp(0.0, output, error)


def switch_table(path, vsg):
    """Signal against VSG and the gate's on-resistance there."""
    signal, ohms = read_table(path, ["v(s)", "ron_ohm"], least=20)
    signal = signal - vsg
    if np.any(np.diff(signal) <= 0):
        raise model.ModelError(f"{Path(path).name}: the signal does not rise along the sweep")
    if signal[0] > -SWING - 0.05 or signal[-1] < SWING + 0.05:
        raise model.ModelError(f"{Path(path).name}: the sweep covers {signal[0]:+.3f} to "
                               f"{signal[-1]:+.3f} V, less than the swing and 50 mV")
    if np.any(ohms <= 0):
        raise model.ModelError(f"{Path(path).name}: an on-resistance is not positive")
    return signal, ohms


def sampled_noise(path, loop_hz):
    """RMS input noise of a closed loop with one pole at loop_hz, from .noise."""
    frequency, density = read_table(path, ["frequency", "inoise_spectrum"], least=20)
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise model.ModelError(f"{Path(path).name}: frequencies must rise and densities be positive")
    weighted = density**2 / (1 + (frequency / loop_hz) ** 2)
    return math.sqrt(np.trapezoid(weighted, frequency))


def slew_rates(path, name, skip=5e-9, window=300e-9):
    """Steepest rise and fall of one output after each drive edge, the first 5 ns left out."""
    time, output, drive = read_table(path, ["time", name, "v(drive)"], least=100)
    jump = np.abs(np.diff(drive)) > 0.05
    edges = time[1:][jump & ~np.concatenate([[False], jump[:-1]])]
    if edges.size < 4:
        raise model.ModelError(f"{Path(path).name}: {edges.size} drive edges, expected 4")
    slope = np.gradient(output, time)
    inside = np.zeros(time.size, dtype=bool)
    for edge in edges:
        inside |= (time > edge + skip) & (time < edge + window)
    rise, fall = slope[inside].max(), -slope[inside].min()
    if rise <= 0 or fall <= 0:
        raise model.ModelError(f"{Path(path).name}: {name} does not move both ways")
    return rise, fall


def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise model.ModelError(f"not a SPICE value: {text}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def output_load(path=REFERENCES):
    """Capacitance on OUT from the bench references."""
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if len(words) >= 4 and words[0].lower() == "cload" and words[1].lower() == "out":
            return spice_value(words[3])
    raise model.ModelError(f"{Path(path).name}: no cload on out")


# ============================================================================
# Decks
# ============================================================================

def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise model.ModelError(f"{kit}: no such file, so no OSDI models to load")
    environment = dict(os.environ, PDK=os.environ.get("PDK", "ihp-sg13g2"))
    loads = []
    for line in kit.read_text().split("\n"):
        if line.strip().lower().startswith("osdi"):
            path = re.sub(r"\$(\w+)", lambda m: environment.get(m.group(1), m.group(0)), line.split(None, 1)[1])
            loads.append(f"osdi {path.strip()}")
    if not any("r3_cmc" in line for line in loads):
        raise model.ModelError(f"{kit}: no r3_cmc model among its OSDI lines")
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT + loads) + "\n")


def write_deck(template, folder, name, parameters=None):
    """Template with the run's header and cells, absolute includes and set parameters."""
    lines = Path(template).read_text().split("\n")
    body = []
    parameters = dict(parameters or {})
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            # a file of that name that this bench wrote into its run folder stands in for the
            # build's copy, so the probed biquad is made from the checkout at every run
            local = folder / Path(words[1]).name
            target = local if local.is_file() else (Path(template).parent / words[1]).resolve()
            if not target.is_file():
                raise model.ModelError(f"{Path(template).name}: include {words[1]} not found")
            line = f".include {target}"
        match = re.match(r"^\.param\s+(\w+)\s*=", line, flags=re.IGNORECASE)
        if match and match.group(1).lower() in parameters:
            line = f".param {match.group(1)} = {parameters.pop(match.group(1).lower())}"
        body.append(line)
    if parameters:
        raise model.ModelError(f"{Path(template).name}: no .param {', '.join(parameters)}")
    header = [lines[0],
              f".include {os.environ['SIGNOFF_HEADER']}",
              f".include {os.environ['SIGNOFF_NETLIST']}"]
    deck = folder / name
    deck.write_text("\n".join(header + body))
    return deck


def start(deck):
    log = deck.with_suffix(".log")
    handle = open(log, "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                               stdout=handle, stderr=subprocess.STDOUT)
    return process, handle, log


def finish(job):
    process, handle, log = job
    code = process.wait()
    handle.close()
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.split("\n") if re.match(r"^\s*error\b", line, re.IGNORECASE)]
    if code != 0 or errors:
        reason = errors[0] if errors else f"exit code {code}"
        raise model.ModelError(f"{log.name}: ngspice failed: {reason}")
    return text


def simulate(deck):
    return finish(start(deck))


def probed_biquad(folder):
    spec = importlib.util.spec_from_file_location("probe_biquad", ROOT / "tools" / "probe_biquad.py")
    probe = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(probe)
    (folder / "biquad_probed.spice").write_text(probe.probed(BIQUAD.read_text()))


# ============================================================================
# Block simulations
# ============================================================================

def characterise(folder, counts, vsg):
    """Figures of both OTAs at this corner from the block decks."""
    parameters = {}

    text = simulate(write_deck(DECKS / "ota_dc.sp", folder, "ota_dc.sp"))
    check = read_figures(text, ["op_ok", "unit_ff"], "ota_dc")
    if check["op_ok"] != 1:
        raise model.ModelError("ota_dc: an OTA output is not within 5 mV of VSG at the operating point")
    parameters["unit_ff"] = check["unit_ff"]
    for index in (1, 2):
        parameters[f"ota{index}_table"] = gain_table(
            folder / f"ota{index}_dc.dat", f"v(out{index})", f"error{index}_uv", vsg)

    probed_biquad(folder)
    for index in (1, 2):
        for phase in (1, 2):
            deck = write_deck(LOOP_DECK, folder, f"loop_{index}_{phase}.sp",
                              {"integrator": index, "phase": phase})
            text = simulate(deck)
            shown = read_figures(text, ["state_ok", "out_mv", "vg_mv", "phase_seen", "release_na"], deck.name)
            if shown.pop("state_ok") != 1:
                raise model.ModelError(f"{deck.name}: held clock in the wrong phase or reset latch closed ("
                                       + ", ".join(f"{name} {value:.4g}" for name, value in shown.items()) + ")")
            figures = read_figures(text, ["unity_mhz", "pm_deg", "gain_db"], deck.name)
            if not figures["unity_mhz"] > 0:
                raise model.ModelError(f"{deck.name}: the loop gain never falls through 0 dB")
            parameters[f"ota{index}_loop_p{phase}_mhz"] = figures["unity_mhz"]
            parameters[f"ota{index}_pm_p{phase}_deg"] = figures["pm_deg"]

    unit_f = parameters["unit_ff"] * 1e-15
    deck = write_deck(DECKS / "slew.sp", folder, "slew.sp", {
        "unit": f"{unit_f:.6g}",
        "n_ca": counts["integrating_1"], "n_cb": counts["integrating_2"],
        "n_in": counts["input"], "n_fb": counts["feedback"],
        "n_cc": counts["coupling"], "n_cd": counts["damping"]})
    figures = read_figures(simulate(deck), ["op_ok"], "slew")
    if figures["op_ok"] != 1:
        raise model.ModelError("slew: an OTA output is not within 5 mV of VSG before the steps")
    for index, name in ((1, "v(v1)"), (2, "v(out)")):
        rise, fall = slew_rates(folder / "slew.dat", name)
        parameters[f"ota{index}_slew_rise_v_per_us"] = rise / 1e6
        parameters[f"ota{index}_slew_fall_v_per_us"] = fall / 1e6

    for index in (1, 2):
        for phase in (1, 2):
            loop_hz = parameters[f"ota{index}_loop_p{phase}_mhz"] * 1e6
            noise = sampled_noise(folder / f"ota{index}_noise.dat", loop_hz)
            parameters[f"ota{index}_noise_p{phase}_uv"] = noise * 1e6
    return parameters


def input_gate(folder, vsg):
    """On-resistance table of the input transmission gate at this corner."""
    simulate(write_deck(DECKS / "tgate_ron.sp", folder, "tgate_ron.sp"))
    return switch_table(folder / "tgate_ron.dat", vsg)


def build(parameters, counts, temperature_c, load_f, mismatch=True, noise=False, ktc=None, ota_noise=None):
    """A Biquad from the figures; a missing or garbled one is named."""
    otas = []
    for index in (1, 2):
        name = f"ota{index}_table"
        if name not in parameters:
            raise model.ModelError(f"model parameter {name} is missing")
        output, error = parameters[name]
        otas.append(model.Ota(
            output=output, error=error,
            loop_hz={phase: model.parameter(parameters, f"ota{index}_loop_p{phase}_mhz") * 1e6
                     for phase in (1, 2)},
            slew_rise=model.parameter(parameters, f"ota{index}_slew_rise_v_per_us") * 1e6,
            slew_fall=model.parameter(parameters, f"ota{index}_slew_fall_v_per_us") * 1e6,
            noise_v={phase: model.parameter(parameters, f"ota{index}_noise_p{phase}_uv") * 1e-6
                     for phase in (1, 2)}))
    if "input_ron_table" not in parameters:
        raise model.ModelError("model parameter input_ron_table is missing")
    voltage, ohms = parameters["input_ron_table"]
    gate = model.Switch(voltage=voltage, resistance=ohms)
    unit_f = model.parameter(parameters, "unit_ff") * 1e-15
    draw = model.mismatch_draw(counts, MISMATCH_SEED) if mismatch else None
    return model.Biquad(counts, otas[0], otas[1], mismatch=draw, load_units=load_f / unit_f,
                        unit_f=unit_f, temperature_k=temperature_c + 273.15,
                        ktc=noise if ktc is None else ktc,
                        ota_noise=noise if ota_noise is None else ota_noise,
                        switches=dict.fromkeys(("input", "coupling", "damping"), gate))


# ============================================================================
# Figures
# ============================================================================

def main():
    folder = waveform.run_folder()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise model.ModelError(f"{name} is not set: run this from a signoff bench")
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature_c = float(os.environ["SIGNOFF_TEMP"])
    counts = arrays.read_counts(NETWORK)
    load_f = output_load()
    write_spiceinit(folder)

    # the transistor run takes longest, so it goes alongside the block decks
    transistor = start(write_deck(RESPONSE_DECK, folder, "response.sp"))
    try:
        parameters = characterise(folder, counts, vdd / 2)
        parameters["input_ron_table"] = input_gate(folder, vdd / 2)
    except BaseException:
        transistor[0].kill()
        transistor[0].wait()
        raise
    started = read_figures(finish(transistor), ["start_ok"], "response.log")
    if started["start_ok"] != 1:
        raise model.ModelError("response.log: start_ok is not 1, so the clock generator did not start as "
                               "the response bench requires")
    try:
        samples, step, rate = response.sampled_step(folder / "response.dat")
    except waveform.WaveformError as error:
        raise model.ModelError(f"response: {error}") from None
    transistor_f3db, _ = response.corner_frequency(samples, step, rate)

    biquad = build(parameters, counts, temperature_c, load_f)

    # passband, same sample count and measure as the transistor run
    modelled = model.step_response(biquad, step=step, count=samples.size - 1)
    model_f3db, _ = response.corner_frequency(modelled, step, rate)
    plain = build(parameters, counts, temperature_c, load_f, mismatch=False)
    plain_f3db, _ = response.corner_frequency(
        model.step_response(plain, step=step, count=samples.size - 1), step, rate)

    frequencies = np.linspace(0.0, rate / 2, 201)
    model_db = 20 * np.log10(np.abs(response.frequency_response(modelled, step, rate, frequencies)))
    transistor_db = 20 * np.log10(np.abs(response.frequency_response(samples, step, rate, frequencies)))
    with open(folder / "response.csv", "w") as csv:
        csv.write("# generated by birch.model_bench: model and transistor magnitude from sampled step responses\n")
        csv.write("frequency_hz,model_db,transistor_db\n")
        for row in zip(frequencies, model_db, transistor_db):
            csv.write(f"{row[0]:.1f},{row[1]:.5f},{row[2]:.5f}\n")

    # tone
    record, periods = model.tone(biquad, amplitude=TONE_AMPLITUDE, frequency=TONE_HZ)
    amplitudes = model.harmonics(record, periods, highest=5)
    thd = model.thd_dbc(amplitudes)
    with open(folder / "thd.csv", "w") as csv:
        csv.write("# generated by birch.model_bench: harmonics of the model for a 0.4 Vpp 20 kHz input\n")
        csv.write("order,frequency_hz,amplitude_v,level_dbc\n")
        for order, amplitude in enumerate(amplitudes, start=1):
            level = 20 * math.log10(amplitude / amplitudes[0]) if amplitude > 0 else -math.inf
            csv.write(f"{order},{order * TONE_HZ:.0f},{amplitude:.6e},{level:.2f}\n")

    # same tone without gate lag, and with the input gate's alone
    partial = {}
    for name, kept in (("static", ()), ("input_gate", ("input",))):
        trial = build(parameters, counts, temperature_c, load_f)
        trial.switches = {array: trial.switches[array] for array in kept}
        trial_record, _ = model.tone(trial, amplitude=TONE_AMPLITUDE, frequency=TONE_HZ)
        partial[name] = model.thd_dbc(model.harmonics(trial_record, periods, highest=5))
        if name == "static":
            v1_end_slope = float(np.max(np.abs(trial.v1_rates)))

    # Noise is an estimate: ngspice devices are silent in transient, so the
    # model draws kT/C charge and the OTA noise from .noise each phase.
    noise = {}
    for name, ktc, ota_noise in (("total", True, True), ("ktc", True, False), ("ota", False, True)):
        noisy = build(parameters, counts, temperature_c, load_f, noise=True, ktc=ktc, ota_noise=ota_noise)
        noisy.reset()
        quiet = noisy.run(np.zeros(NOISE_SAMPLES + 200))[200:]
        noise[name] = model.band_rms(quiet, biquad.clock_hz, *NOISE_BAND)

    settling = model.settling_errors(biquad)

    figures = {
        "thd_dbc": thd,
        "f3db_error_pct": abs(model_f3db - transistor_f3db) / transistor_f3db * 100,
        "noise_uvrms": noise["total"] * 1e6,
        "model_f3db_khz": model_f3db / 1e3,
        "transistor_f3db_khz": transistor_f3db / 1e3,
        "model_f3db_matched_khz": plain_f3db / 1e3,
        "noise_ktc_uvrms": noise["ktc"] * 1e6,
        "noise_ota_uvrms": noise["ota"] * 1e6,
        "unit_ff": parameters["unit_ff"],
        "input_ron_max_kohm": float(np.max(parameters["input_ron_table"][1])) / 1e3,
        "input_ron_min_kohm": float(np.min(parameters["input_ron_table"][1])) / 1e3,
        "thd_static_dbc": partial["static"],
        "thd_input_gate_dbc": partial["input_gate"],
        "v1_end_slope_v_per_s": v1_end_slope,
    }
    for order, amplitude in enumerate(amplitudes[1:], start=2):
        figures[f"hd{order}_dbc"] = 20 * math.log10(max(amplitude, 1e-30) / amplitudes[0])
    for index, ota in ((1, biquad.ota1), (2, biquad.ota2)):
        figures[f"ota{index}_gain_db"] = ota.gain_db(0.0)
        figures[f"ota{index}_gain_swing_db"] = min(ota.gain_db(-SWING), ota.gain_db(SWING))
        for phase in (1, 2):
            loop_mhz = parameters[f"ota{index}_loop_p{phase}_mhz"]
            figures[f"ota{index}_loop_p{phase}_mhz"] = loop_mhz
            figures[f"ota{index}_gbw_p{phase}_mhz"] = loop_mhz / biquad.beta[(index, phase)]
            figures[f"ota{index}_tau_p{phase}_ns"] = 1e3 / (2 * math.pi * loop_mhz)
            figures[f"ota{index}_pm_p{phase}_deg"] = parameters[f"ota{index}_pm_p{phase}_deg"]
            figures[f"ota{index}_noise_p{phase}_uv"] = parameters[f"ota{index}_noise_p{phase}_uv"]
        for edge in ("rise", "fall"):
            figures[f"ota{index}_slew_{edge}_v_per_us"] = parameters[f"ota{index}_slew_{edge}_v_per_us"]
    figures["settle_p1_out_ppm"] = settling["p1_out"] * 1e6
    figures["settle_p2_v1_ppm"] = settling["p2_v1"] * 1e6
    figures["settle_p2_out_ppm"] = settling["p2_out"] * 1e6

    for name, value in figures.items():
        if not math.isfinite(value):
            raise model.ModelError(f"figure {name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    waveform.run_measure(main, "model")
