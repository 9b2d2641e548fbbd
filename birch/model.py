# ----------------------------------------------------------------------------
# birch/model.py   behavioural model of the switched-capacitor biquad
# ----------------------------------------------------------------------------
"""Charge-conservation model of the Fleischer-Laker biquad, one step a phase.

Voltages are taken against their references: OTA outputs, IN and every
bottom plate against VSG, each virtual-ground node against VVG (the error e).
Capacitances are in units of the unit capacitor, charges in units times volts.

Phase 1 (P1): CA alone on vg1, CB alone on vg2. The feedback array samples
OUT, which first shares its charge with the output load.

Phase 2 (P2), both integrators at once:
    vg1:  CA (e1 - V1) + CIN (e1 - VB) + CFB e1              = Q1
    vg2:  CB (e2 - OUT) + CC (e2 - VC) + CD (e2 - VD)        = Q2
where Q1 and Q2 hold the charge carried over from P1, and V1 is still
settling while OTA2 integrates it. VB, VC and VD are the bottom plates of
the input, coupling and damping arrays as the top plates open. Each trails
its source through its transmission gate:
    VB = IN  - R_on(IN)  CIN dIN/dt
    VC = V1  - R_on(V1)  CC  dV1/dt,     dV1/dt  = -(CIN / CA) dIN/dt
    VD = OUT - R_on(OUT) CD  dOUT/dt,    dOUT/dt = -(CC / (CB + CD)) dV1/dt
with R_on the gate's on-resistance at its signal voltage and the
capacitances in farads. V1 and OUT follow a moving IN through P2 at these
slopes, which the settled charge equations give. A step of IN between
samples has no slope, so every plate equals its source there.

Each OTA drives its output as
    dVout/dt = clip(wu (vd - G(Vout)), -SR_fall, SR_rise),   vd = -e + n
with G the input error that holds Vout (the DC sweep, offset removed), wu
the loop unity-gain frequency over the phase's feedback factor, and n the
OTA's sampled input noise of that phase.
"""

import dataclasses
import math
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
CLOCK_HZ = 2e6

# settling window of each phase after the non-overlap
SETTLE_S = 225e-9

# The kit's cap_cmim draws cap_carea_mm = agauss(1, 0.01, 1) for every
# instance and scales its capacitance by 1 + (cap_carea_mm - 1) / sqrt(W L),
# W and L in um, so one 5.8 um unit has 0.01 / 5.8 relative sigma.
MATCH_SIGMA_1UM = 0.01
UNIT_SIDE_UM = 5.8

ARRAYS = ("integrating_1", "integrating_2", "input", "feedback", "coupling", "damping")


class ModelError(ValueError):
    """A model parameter or block-simulation result is missing or unusable."""


# ============================================================================
# Parameters
# ============================================================================

def parameter(figures, name, positive=True):
    """A named figure as a finite float, or a ModelError that names it."""
    if name not in figures:
        raise ModelError(f"model parameter {name} is missing")
    try:
        value = float(figures[name])
    except (TypeError, ValueError):
        raise ModelError(f"model parameter {name} is not a number: {figures[name]!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"model parameter {name} is not finite: {value}")
    if positive and value <= 0:
        raise ModelError(f"model parameter {name} must be positive, got {value}")
    return value


@dataclass
class Ota:
    """One OTA as the model sees it; an infinite value means no limit."""
    output: np.ndarray = field(default_factory=lambda: np.array([-1.0, 1.0]))
    error: np.ndarray = field(default_factory=lambda: np.zeros(2))
    loop_hz: dict = field(default_factory=lambda: {1: math.inf, 2: math.inf})
    slew_rise: float = math.inf
    slew_fall: float = math.inf
    noise_v: dict = field(default_factory=lambda: {1: 0.0, 2: 0.0})

    def __post_init__(self):
        output = np.asarray(self.output, dtype=float)
        error = np.asarray(self.error, dtype=float)
        if output.ndim != 1 or output.shape != error.shape or output.size < 2:
            raise ModelError("the OTA gain table needs matching output and error columns")
        if not (np.all(np.isfinite(output)) and np.all(np.isfinite(error))):
            raise ModelError("the OTA gain table holds a value that is not finite")
        if np.any(np.diff(output) <= 0):
            raise ModelError("the OTA gain table's output voltages must rise")

        # uniform grid, so that each look-up is one index and one blend
        self.low = float(output[0])
        self.high = float(output[-1])
        points = max(2, int(round((self.high - self.low) / 1e-3)) + 1)
        self.step = (self.high - self.low) / (points - 1)
        grid = np.linspace(self.low, self.high, points)
        self.table = [float(x) for x in np.interp(grid, output, error)]

    @classmethod
    def linear(cls, gain, swing=1.0, **others):
        """An OTA of constant gain over +/- swing."""
        output = np.array([-swing, swing])
        return cls(output=output, error=output / gain, **others)

    def hold_error(self, vout):
        """Input error G(vout) that holds the output at vout."""
        position = (vout - self.low) / self.step
        if position < 0 or position > len(self.table) - 1:
            raise ModelError(f"OTA output {vout:+.4f} V against VSG leaves the gain table "
                             f"({self.low:+.3f} to {self.high:+.3f} V)")
        index = min(int(position), len(self.table) - 2)
        fraction = position - index
        return self.table[index] + fraction * (self.table[index + 1] - self.table[index])

    def gain_db(self, vout, delta=5e-3):
        """Incremental DC gain at vout."""
        slope = (self.hold_error(vout + delta) - self.hold_error(vout - delta)) / (2 * delta)
        return 20 * math.log10(1 / abs(slope)) if slope else math.inf


@dataclass
class Switch:
    """On-resistance of a transmission gate against its signal voltage."""
    voltage: np.ndarray
    resistance: np.ndarray

    def __post_init__(self):
        self.voltage = np.asarray(self.voltage, dtype=float)
        self.resistance = np.asarray(self.resistance, dtype=float)
        if self.voltage.ndim != 1 or self.voltage.shape != self.resistance.shape or self.voltage.size < 2:
            raise ModelError("the switch table needs matching voltage and resistance columns")
        if not (np.all(np.isfinite(self.voltage)) and np.all(np.isfinite(self.resistance))):
            raise ModelError("the switch table holds a value that is not finite")
        if np.any(np.diff(self.voltage) <= 0):
            raise ModelError("the switch table's voltages must rise")
        if np.any(self.resistance < 0):
            raise ModelError("the switch table holds a negative resistance")

    @classmethod
    def constant(cls, ohms, span=1.0):
        """A switch of constant on-resistance over +/- span."""
        return cls(voltage=np.array([-span, span]), resistance=np.array([ohms, ohms]))

    def on_resistance(self, voltage):
        if voltage < self.voltage[0] or voltage > self.voltage[-1]:
            raise ModelError(f"switch voltage {voltage:+.4f} V against VSG leaves the on-resistance "
                             f"table ({self.voltage[0]:+.3f} to {self.voltage[-1]:+.3f} V)")
        return float(np.interp(voltage, self.voltage, self.resistance))


def mismatch_draw(counts, seed, sigma_1um=MATCH_SIGMA_1UM, side_um=UNIT_SIDE_UM):
    """Relative error of each array: independent units, sigma / sqrt(units)."""
    rng = np.random.default_rng(seed)
    unit_sigma = sigma_1um / side_um
    return {name: float(rng.normal(0.0, unit_sigma / math.sqrt(counts[name]))) for name in ARRAYS}


# ============================================================================
# Biquad
# ============================================================================

class Biquad:
    """State and phase steps of the biquad."""

    def __init__(self, counts, ota1=None, ota2=None, mismatch=None, load_units=0.0,
                 unit_f=None, temperature_k=None, seed=1, ktc=False, ota_noise=False,
                 settle_s=SETTLE_S, clock_hz=CLOCK_HZ, switches=None):
        missing = [name for name in ARRAYS if name not in counts]
        if missing:
            raise ModelError(f"no unit count for the array {', '.join(missing)}")
        error = mismatch or {}
        size = {name: counts[name] * (1 + error.get(name, 0.0)) for name in ARRAYS}
        self.ca, self.cb = size["integrating_1"], size["integrating_2"]
        self.cin, self.cfb = size["input"], size["feedback"]
        self.cc, self.cd = size["coupling"], size["damping"]
        self.gated = {"input": self.cin, "coupling": self.cc, "damping": self.cd}
        self.c1 = self.ca + self.cin + self.cfb
        self.c2 = self.cb + self.cc + self.cd
        self.load = load_units
        self.ota1 = ota1 or Ota()
        self.ota2 = ota2 or Ota()
        self.settle_s = settle_s
        self.clock_hz = clock_hz

        # signal-side gates of the arrays that move in P2
        self.switches = dict(switches or {})
        self.unit_f = unit_f
        if unknown := [name for name in self.switches if name not in self.gated]:
            raise ModelError(f"no gated array {', '.join(unknown)}")
        if self.switches and not unit_f:
            raise ModelError("the gates' lag needs the unit capacitance")

        # feedback factor of each OTA in each phase
        self.beta = {(1, 1): 1.0, (1, 2): self.ca / self.c1,
                     (2, 1): 1.0, (2, 2): (self.cb + self.cd) / self.c2}

        # kT/C: one sampling a phase on each switched array, as charge noise
        self.rng = np.random.default_rng(seed)
        self.ktc_sigma = (0.0, 0.0)
        if ktc:
            if not unit_f or not temperature_k:
                raise ModelError("kT/C noise needs the unit capacitance and the temperature")
            kt = BOLTZMANN * temperature_k
            self.ktc_sigma = tuple(math.sqrt(2 * kt * c * unit_f) / unit_f
                                   for c in (self.cin + self.cfb, self.cc + self.cd))
        self.ota_noise = ota_noise
        self.reset()

    def reset(self):
        self.v1 = 0.0
        self.out = 0.0
        self.q1 = 0.0
        self.q2 = 0.0
        self.out_sampled = 0.0

    # ------------------------------------------------------------------
    # OTA dynamics
    # ------------------------------------------------------------------

    def rate(self, ota, phase, vd, vout):
        wu = 2 * math.pi * ota.loop_hz[phase] / self.beta[(1 if ota is self.ota1 else 2, phase)]
        slope = wu * (vd - ota.hold_error(vout))
        return min(max(slope, -ota.slew_fall), ota.slew_rise)

    def steps(self, phase):
        finite = [f for f in (self.ota1.loop_hz[phase], self.ota2.loop_hz[phase]) if math.isfinite(f)]
        return max(32, math.ceil(4 * math.pi * max(finite, default=0.0) * self.settle_s))

    def noise(self, ota, phase):
        if not self.ota_noise or ota.noise_v[phase] == 0:
            return 0.0
        return float(self.rng.normal(0.0, ota.noise_v[phase]))

    # ------------------------------------------------------------------
    # Phase 1
    # ------------------------------------------------------------------

    def phase1(self):
        """Both integrators hold; the feedback array samples OUT."""
        n1, n2 = self.noise(self.ota1, 1), self.noise(self.ota2, 1)

        # the feedback array's bottom plate comes from VSG onto OUT
        self.out = self.out * self.load / (self.load + self.cfb) if self.load else self.out

        ca, cb, q1, q2 = self.ca, self.cb, self.q1, self.q2
        if math.isinf(self.ota1.loop_hz[1]):
            self.v1 = self.settle_alone(self.ota1, self.v1, lambda v: -(v + q1 / ca) + n1)
        if math.isinf(self.ota2.loop_hz[1]):
            self.out = self.settle_alone(self.ota2, self.out, lambda v: -(v + q2 / cb) + n2)
        if not (math.isinf(self.ota1.loop_hz[1]) and math.isinf(self.ota2.loop_hz[1])):
            def derivative(v1, out):
                d1 = 0.0 if math.isinf(self.ota1.loop_hz[1]) else \
                    self.rate(self.ota1, 1, -(v1 + q1 / ca) + n1, v1)
                d2 = 0.0 if math.isinf(self.ota2.loop_hz[1]) else \
                    self.rate(self.ota2, 1, -(out + q2 / cb) + n2, out)
                return d1, d2
            self.v1, self.out = self.integrate(derivative, self.v1, self.out, self.steps(1))

        self.out_sampled = self.out

    # ------------------------------------------------------------------
    # Phase 2
    # ------------------------------------------------------------------

    def plate(self, array, voltage, slope):
        """Bottom plate of a gated array as P2 opens: V - R_on(V) C dV/dt."""
        switch = self.switches.get(array)
        if switch is None or slope == 0.0:
            return voltage
        return voltage - switch.on_resistance(voltage) * self.gated[array] * self.unit_f * slope

    def phase2(self, vin, slope=0.0):
        """Both integrators take their packets; V1 feeds OTA2 as it settles."""
        n1, n2 = self.noise(self.ota1, 2), self.noise(self.ota2, 2)
        vin = self.plate("input", vin, slope)
        slope1 = -self.cin / self.ca * slope
        slope2 = -self.cc / (self.cb + self.cd) * slope1
        k1, k2 = self.ktc_sigma
        noise1 = float(self.rng.normal(0.0, k1)) if k1 else 0.0
        noise2 = float(self.rng.normal(0.0, k2)) if k2 else 0.0

        # node charges: CIN, CC and CD come from VSG to VVG, CFB holds OUT of P1
        total1 = self.q1 - self.cfb * self.out_sampled + noise1
        total2 = self.q2 + noise2

        def error1(v1):
            return (total1 + self.ca * v1 + self.cin * vin) / self.c1

        def error2(v1, out):
            coupled = self.plate("coupling", v1, slope1)
            damped = self.plate("damping", out, slope2)
            return (total2 + self.cb * out + self.cd * damped + self.cc * coupled) / self.c2

        settled1 = math.isinf(self.ota1.loop_hz[2])
        settled2 = math.isinf(self.ota2.loop_hz[2])
        self.v1_rate = 0.0
        if settled2 and not settled1:
            raise ModelError("OTA2 cannot settle fully while OTA1 settles in time")
        if settled1:
            self.v1 = self.settle_alone(self.ota1, self.v1, lambda v: -error1(v) + n1)
        if settled2 and settled1:
            v1 = self.v1
            self.out = self.settle_alone(self.ota2, self.out, lambda v: -error2(v1, v) + n2)
        else:
            def derivative(v1, out):
                d1 = 0.0 if settled1 else self.rate(self.ota1, 2, -error1(v1) + n1, v1)
                d2 = self.rate(self.ota2, 2, -error2(v1, out) + n2, out)
                return d1, d2
            self.v1, self.out = self.integrate(derivative, self.v1, self.out, self.steps(2))
            self.v1_rate = derivative(self.v1, self.out)[0]

        # charge that CA and CB keep once the top plates open
        self.q1 = self.ca * (error1(self.v1) - self.v1)
        self.q2 = self.cb * (error2(self.v1, self.out) - self.out)

    # ------------------------------------------------------------------
    # Solvers
    # ------------------------------------------------------------------

    def settle_alone(self, ota, vout, vd_of):
        """Full settling: vd(vout) = G(vout), by fixed-point iteration.

        vd is affine in vout with slope -beta, and G changes by 1/A, so the
        iteration vout <- vout + (vd - G) / beta contracts quickly.
        """
        slope = vd_of(vout + 1e-3) - vd_of(vout)
        slope = slope / 1e-3 if slope else -1.0
        for _ in range(100):
            residual = vd_of(vout) - ota.hold_error(vout)
            vout -= residual / slope
            if abs(residual) < 1e-15:
                return vout
        raise ModelError("an OTA output did not converge in full settling")

    def integrate(self, derivative, v1, out, steps):
        """RK4 over the settling window."""
        h = self.settle_s / steps
        for _ in range(steps):
            a1, a2 = derivative(v1, out)
            b1, b2 = derivative(v1 + 0.5 * h * a1, out + 0.5 * h * a2)
            c1, c2 = derivative(v1 + 0.5 * h * b1, out + 0.5 * h * b2)
            d1, d2 = derivative(v1 + h * c1, out + h * c2)
            v1 += h / 6 * (a1 + 2 * b1 + 2 * c1 + d1)
            out += h / 6 * (a2 + 2 * b2 + 2 * c2 + d2)
        return v1, out

    # ------------------------------------------------------------------
    # Clocking
    # ------------------------------------------------------------------

    def run(self, inputs, slopes=None):
        """OUT at the end of each P2 for IN and dIN/dt sampled at the end of that P2.

        v1_rates keeps the slope of V1 at each of those instants, which is
        the model's own settling slope, since IN is held through the phase.
        """
        slopes = np.zeros(len(inputs)) if slopes is None else np.asarray(slopes, dtype=float)
        if slopes.shape != (len(inputs),):
            raise ModelError(f"{slopes.size} input slopes for {len(inputs)} input samples")
        outputs = np.empty(len(inputs))
        self.v1_rates = np.empty(len(inputs))
        for index, (vin, slope) in enumerate(zip(inputs, slopes)):
            self.phase1()
            self.phase2(float(vin), float(slope))
            outputs[index] = self.out
            self.v1_rates[index] = self.v1_rate
        return outputs


# ============================================================================
# Figures
# ============================================================================

def step_response(biquad, step=0.05, count=64):
    """OUT one sample before a step of IN and count samples after it."""
    biquad.reset()
    inputs = np.concatenate([[0.0], np.full(count, step)])
    return biquad.run(inputs)


def tone(biquad, amplitude=0.2, frequency=20e3, periods=20, warm_up=300):
    """OUT for a sine at IN over a whole number of periods, after warm-up."""
    per_period = biquad.clock_hz / frequency
    if abs(per_period - round(per_period)) > 1e-9:
        raise ModelError(f"{frequency} Hz is not a whole fraction of the clock")
    count = int(round(per_period)) * periods
    angle = 2 * np.pi * frequency / biquad.clock_hz * np.arange(warm_up + count)
    inputs = amplitude * np.sin(angle)
    slopes = amplitude * 2 * np.pi * frequency * np.cos(angle)
    biquad.reset()
    return biquad.run(inputs, slopes)[warm_up:], periods


def harmonics(samples, periods, highest=5):
    """Amplitudes of the fundamental and harmonics 2 to highest of a coherent record."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8:
        raise ModelError("a tone record needs at least 8 samples")
    if not np.all(np.isfinite(samples)):
        raise ModelError("the tone record holds a value that is not finite")
    if periods < 1 or highest * periods >= samples.size / 2:
        raise ModelError(f"harmonic {highest} of {periods} periods lies above half the "
                         f"{samples.size}-sample record")
    spectrum = np.fft.rfft(samples - samples.mean())
    return [2 * abs(spectrum[order * periods]) / samples.size for order in range(1, highest + 1)]


def thd_dbc(amplitudes):
    fundamental, rest = amplitudes[0], amplitudes[1:]
    if fundamental <= 0:
        raise ModelError("the tone record has no fundamental")
    return 10 * math.log10(sum(a * a for a in rest) / fundamental**2)


def band_rms(samples, sample_rate, low, high):
    """RMS of a sampled record within low to high, from its periodogram."""
    samples = np.asarray(samples, dtype=float)
    spectrum = np.fft.rfft(samples - samples.mean())
    frequencies = np.fft.rfftfreq(samples.size, 1 / sample_rate)
    weight = np.full(frequencies.size, 2.0)
    weight[0] = 1.0
    if samples.size % 2 == 0:
        weight[-1] = 1.0
    inside = (frequencies >= low) & (frequencies <= high)
    return math.sqrt(np.sum(weight[inside] * abs(spectrum[inside]) ** 2)) / samples.size


def settling_errors(biquad, step=0.01):
    """Relative error left at the end of each phase, against full settling.

    P2: a step of IN from rest, so V1 and OUT settle in series. P1: OUT held
    at the step away from VSG while the feedback array loads it.
    """
    kept = (biquad.ota1, biquad.ota2, biquad.ota_noise, biquad.ktc_sigma)
    full = [dataclasses.replace(ota, loop_hz={1: math.inf, 2: math.inf}) for ota in kept[:2]]
    finals = {}
    try:
        biquad.ota_noise, biquad.ktc_sigma = False, (0.0, 0.0)
        for name, (ota1, ota2) in (("real", kept[:2]), ("full", full)):
            biquad.ota1, biquad.ota2 = ota1, ota2
            biquad.reset()
            biquad.phase2(step)
            after2 = (biquad.v1, biquad.out)

            biquad.reset()
            biquad.out = step
            biquad.q2 = -biquad.cb * (step + ota2.hold_error(step))
            biquad.phase1()
            finals[name] = after2 + (biquad.out,)
    finally:
        biquad.ota1, biquad.ota2, biquad.ota_noise, biquad.ktc_sigma = kept

    real, ideal = finals["real"], finals["full"]
    dip = step * biquad.cfb / (biquad.load + biquad.cfb) if biquad.load else 0.0
    return {
        "p2_v1": abs(real[0] - ideal[0]) / abs(ideal[0]),
        "p2_out": abs(real[1] - ideal[1]) / abs(ideal[1]),
        "p1_out": abs(real[2] - ideal[2]) / dip if dip else 0.0,
    }
