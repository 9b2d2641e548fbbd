# ----------------------------------------------------------------------------
# tests/test_capacitors.py   biquad arrays against the all-pole H(z)
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from birch import filter as biquad

CELLS = Path(__file__).resolve().parents[1] / "cells"
NETLIST = CELLS / "network.spice"
RATE = 2e6

# bilinear Butterworth poles prewarped at 97.5 kHz
TARGET = np.array([1.0, -1.5718, 0.6485])


def test_arrays_give_the_planned_poles():
    counts = biquad.read_counts(NETLIST)
    assert counts == {"integrating_1": 23, "integrating_2": 11, "input": 5, "feedback": 5, "coupling": 6, "damping": 6}
    assert biquad.denominator(counts) == pytest.approx(TARGET, abs=0.02)


def test_arrays_give_unity_dc_gain_and_the_corner():
    counts = biquad.read_counts(NETLIST)
    assert abs(biquad.response(counts, [0.0], RATE)[0]) == pytest.approx(1.0, abs=1e-9)
    assert biquad.corner(counts, RATE) == pytest.approx(99.8e3, rel=0.01)


def test_smallest_switched_capacitor_is_five_units():
    counts = biquad.read_counts(NETLIST)
    assert min(counts["input"], counts["feedback"], counts["coupling"], counts["damping"]) >= 5


def test_passband_stays_near_butterworth():
    counts = biquad.read_counts(NETLIST)
    frequencies = np.linspace(1e3, 300e3, 600)
    z_inverse = np.exp(-2j * np.pi * frequencies / RATE)
    target = TARGET.sum() / (TARGET[0] + TARGET[1] * z_inverse + TARGET[2] * z_inverse**2)
    error = 20 * np.log10(np.abs(biquad.response(counts, frequencies, RATE)) / np.abs(target))
    assert np.abs(error).max() < 0.1


def test_swapped_integrating_arrays_move_the_corner():
    counts = biquad.read_counts(NETLIST)
    swapped = dict(counts, integrating_1=counts["integrating_2"], integrating_2=counts["integrating_1"])
    assert abs(biquad.corner(swapped, RATE) - 99.8e3) > 10e3


def test_halved_clock_halves_the_corner():
    counts = biquad.read_counts(NETLIST)
    assert biquad.corner(counts, RATE / 2) == pytest.approx(biquad.corner(counts, RATE) / 2, rel=1e-3)


@pytest.mark.parametrize("line, words", [
    ("xc1 ta bin cap_cmim w=5u l=5.8u", "not a unit"),
    ("xc1 ta bin cap_cmim w=5.8u l=5.8u m=2", "not a unit"),
    ("xc1 ta vss cap_cmim w=5.8u l=5.8u", "no known array"),
])
def test_garbled_array_fails(line, words):
    text = NETLIST.read_text().replace(".ends network", line + "\n.ends network")
    with pytest.raises(ValueError, match=words):
        biquad.unit_counts(text)


def test_dummies_are_counted_in_no_array():
    text = NETLIST.read_text()
    assert sum(line.split()[1:3] == ["vss", "vss"] for line in text.split("\n") if line.startswith("xdum")) == 40
    extra = text.replace(".ends network", "xdum99 vss vss cap_cmim w=5.8u l=5.8u\n.ends network")
    assert biquad.unit_counts(extra) == biquad.unit_counts(text)


@pytest.mark.parametrize("line, words", [
    ("xdum99 vss vss cap_cmim w=5u l=5.8u", "not a unit"),
    ("xdum99 vss bin cap_cmim w=5.8u l=5.8u", "no known array"),
])
def test_garbled_dummy_fails(line, words):
    text = NETLIST.read_text().replace(".ends network", line + "\n.ends network")
    with pytest.raises(ValueError, match=words):
        biquad.unit_counts(text)


def test_missing_array_fails():
    text = "\n".join(line for line in NETLIST.read_text().split("\n") if not line.startswith("xcd"))
    with pytest.raises(ValueError, match="damping"):
        biquad.unit_counts(text)


def test_capacitor_outside_the_network_is_not_counted():
    text = NETLIST.read_text() + "\nxc1 vg1 v1 cap_cmim w=5.8u l=5.8u\n"
    assert biquad.unit_counts(text)["integrating_1"] == 23


def test_biquad_holds_no_capacitor_of_its_own():
    for line in (CELLS / "biquad.spice").read_text().lower().split("\n"):
        assert "cap_cmim" not in line.split("$")[0]


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace(".subckt network", ".subckt arrays"), "no subcircuit network"),
    (lambda text: text.replace(".ends network", ""), "no .ends"),
    (lambda text: text.replace("* Top-plate switches", ".subckt inner a b"), "opens inside network"),
    (lambda text: "", "no subcircuit network"),
])
def test_unreadable_network_fails(edit, words):
    with pytest.raises(ValueError, match=words):
        biquad.unit_counts(edit(NETLIST.read_text()))


def test_biquad_netlist_is_refused():
    with pytest.raises(ValueError, match="no subcircuit network"):
        biquad.read_counts(CELLS / "biquad.spice")
