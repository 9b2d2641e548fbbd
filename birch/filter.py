# ----------------------------------------------------------------------------
# birch/filter.py   ideal transfer function of the biquad from its arrays
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

# (top-plate net, bottom-plate net) of each array in cells/network.spice
ARRAYS = {
    "integrating_1": ("vg1", "v1"),
    "integrating_2": ("vg2", "out"),
    "input": ("ta", "bin"),
    "feedback": ("ta", "bfb"),
    "coupling": ("tb", "bc"),
    "damping": ("tb", "bd"),
}
# both plates on VSS: the dummies around the arrays, counted in none
DUMMY = ("vss", "vss")
UNIT = "w=5.8u l=5.8u"
SUBCIRCUIT = "network"


def subcircuit_lines(text, name=SUBCIRCUIT):
    """Lines between .subckt NAME and its .ends."""
    lines, inside = [], False
    for line in text.split("\n"):
        words = line.split("$")[0].split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and inside:
            raise ValueError(f"a subcircuit opens inside {name}")
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif keyword == ".ends" and inside:
            return lines
        elif inside:
            lines.append(line)
    raise ValueError(f"subcircuit {name} has no .ends" if inside else f"no subcircuit {name}")


def unit_counts(text):
    """Number of unit cap_cmim instances in each array of the network subcircuit."""
    counts = dict.fromkeys(ARRAYS, 0)
    for line in subcircuit_lines(text):
        words = line.split("$")[0].split()
        if len(words) < 4 or not words[0].lower().startswith("x") or words[3].lower() != "cap_cmim":
            continue
        if " ".join(words[4:]).lower() != UNIT:
            raise ValueError(f"{words[0]} is not a unit capacitor: {' '.join(words[4:])}")
        if any(word.lower().startswith("m=") for word in words):
            raise ValueError(f"{words[0]} is multiplied with m=")
        pair = (words[1].lower(), words[2].lower())
        if pair == DUMMY:
            continue
        names = [name for name, nets in ARRAYS.items() if nets == pair]
        if not names:
            raise ValueError(f"{words[0]} sits between {pair[0]} and {pair[1]}, in no known array")
        counts[names[0]] += 1
    if empty := [name for name, count in counts.items() if count == 0]:
        raise ValueError(f"no capacitor in the array {', '.join(empty)}")
    return counts


def read_counts(path):
    return unit_counts(Path(path).read_text())


def coefficients(counts):
    """Integrator coefficients a (input), c (feedback), b (coupling), d (damping)."""
    return {
        "a": counts["input"] / counts["integrating_1"],
        "c": counts["feedback"] / counts["integrating_1"],
        "b": counts["coupling"] / counts["integrating_2"],
        "d": counts["damping"] / counts["integrating_2"],
    }


def denominator(counts):
    """D(z) in powers of z^-1, normalised to 1 at z^0.

    V1 (1 - z^-1) = -a IN + c z^-1 OUT
    OUT (1 + d - z^-1) = -b V1
    """
    k = coefficients(counts)
    scale = 1 + k["d"]
    return np.array([1.0, (k["b"] * k["c"] - 2 - k["d"]) / scale, 1 / scale])


def numerator_gain(counts):
    k = coefficients(counts)
    return k["a"] * k["b"] / (1 + k["d"])


def response(counts, frequencies, sample_rate):
    """H at the given frequencies, OUT over IN."""
    z_inverse = np.exp(-2j * np.pi * np.asarray(frequencies) / sample_rate)
    d = denominator(counts)
    return numerator_gain(counts) / (d[0] + d[1] * z_inverse + d[2] * z_inverse**2)


def corner(counts, sample_rate, points=200001):
    frequencies = np.linspace(0.0, sample_rate / 2, points)
    magnitude = np.abs(response(counts, frequencies, sample_rate))
    return frequencies[np.nonzero(magnitude < magnitude[0] / np.sqrt(2))[0][0]]
