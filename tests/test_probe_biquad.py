# ----------------------------------------------------------------------------
# tests/test_probe_biquad.py   loop probes of the biquad netlist
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BIQUAD = (ROOT / "cells" / "biquad.spice").read_text()

spec = importlib.util.spec_from_file_location("probe_biquad", ROOT / "tools" / "probe_biquad.py")
probe = importlib.util.module_from_spec(spec)
spec.loader.exec_module(probe)


def instance(text, name):
    lines = [line.split() for line in text.split("\n") if line.split()[:1] == [name]]
    assert len(lines) == 1, name
    return lines[0]


def test_probes_sit_between_each_ota_and_the_rest():
    text = probe.probed(BIQUAD)
    assert instance(text, "xota1")[3] == "v1_ota"
    assert instance(text, "xota2")[3] == "out_ota"
    assert instance(text, "vprobe1")[1:3] == ["v1", "v1_ota"]
    assert instance(text, "vprobe2")[1:3] == ["out", "out_ota"]
    assert instance(text, "vdc1")[2] == "vg1"
    assert instance(text, "vdc2")[2] == "vg2"


def test_network_and_loads_stay_on_the_probed_side():
    text = probe.probed(BIQUAD)
    network = instance(text, "xnet")
    assert network[-1] == "network"
    assert "v1" in network and "out" in network
    assert not [word for word in network if word.endswith("_ota")]
    assert instance(text, "cw_v1")[1] == "v1"
    assert instance(text, "cw_out")[1] == "out"


def test_subcircuit_is_renamed():
    text = probe.probed(BIQUAD)
    assert ".subckt biquad_probed in out" in text
    assert ".ends biquad_probed" in text


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("xota2 ", "* xota2 "), "found 1 OTA"),
    (lambda text: text.replace("xnet ", "* xnet "), "found 0 network"),
    (lambda text: text.replace("network\n", "network\nxnet2 in out v1 vg1 vg2 network\n"), "found 2 network"),
    (lambda text: text.replace("ib1 on rsth", "ib1 rsth"), "7 nodes"),
])
def test_garbled_biquad_fails(edit, words):
    with pytest.raises(ValueError, match=words):
        probe.probed(edit(BIQUAD))
