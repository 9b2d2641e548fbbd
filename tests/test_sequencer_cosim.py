# ----------------------------------------------------------------------------
# tests/test_sequencer_cosim.py   d_cosim image and stand-in of the sequencer
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "benches" / "sequencer_cosim.spice"
NETLIST = ROOT / "cells" / "sequencer.spice"
IMAGE = "$ROOT/build/cosim/sequencer"

# EN rises at 2.375 us, midway in a CLK low phase, and falls at 25.1 us. Two
# synchroniser edges follow, then HOLD for 8 clocks and SETTLE for 28.
ON = 3.5e-6
RELEASE = 7.5e-6
READY = 21.5e-6
DROP = 25.1e-6
# the receiver, logic and driver delays add up to under 1 ns
SLACK = 5e-9


def ports(path):
    found = re.findall(r"(?im)^\.subckt\s+sequencer\s+(.*)$", path.read_text())
    assert len(found) == 1, f"{path.name} defines the sequencer {len(found)} times"
    return found[0].lower().split()


def make(*arguments):
    return subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), *arguments],
                          capture_output=True, text=True, timeout=300)


def build_image(folder, *settings):
    image = folder / "sequencer"
    result = make(f"COSIM_IMAGE={image}", *settings, "cosim")
    return image, result


def figures(text):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            pass
    return found


DECK = """\
stand-in of the sequencer with ideal buffers
.param vdd = 1.2

* the kit's buffer as an ideal follower, so that no model file is needed
.subckt sg13g2_buf_1 x a vdd vss
efollow x vss a vss 1
.ends

.include stand_in.spice

vddd  vddd 0 {vdd}
vclk  clk  0 pulse(0 {vdd} 0 1n 1n 249n 500n)
ven   en   0 pwl(0 0 2.375u 0 2.376u {vdd} 25.1u {vdd} 25.101u 0)
xdut  clk en on rst ready vddd 0 sequencer
ron    on    0 1meg
rrst   rst   0 1meg
rready ready 0 1meg

.tran 1n 27u

.control
run
meas tran rst_start find v(rst) at=1u
meas tran on_rise when v(on)=0.6 rise=1
meas tran rst_fall when v(rst)=0.6 fall=1
meas tran ready_rise when v(ready)=0.6 rise=1
meas tran on_fall when v(on)=0.6 fall=1
meas tran rst_again when v(rst)=0.6 rise=1 td=24u
.endc
.end
"""


def simulate(folder, image):
    text = STAND_IN.read_text()
    assert text.count(f'sim_args=["{IMAGE}"]') == 1, f"{STAND_IN.name} does not name {IMAGE}"
    # ngspice lowers the case of a path in sim_args, so the image is named from the run folder
    (folder / "stand_in.spice").write_text(text.replace(IMAGE, f"./{image.name}"))
    (folder / "check.sp").write_text(DECK)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"(?im)^\s*error", log), log[-2000:]
    return figures(result.stdout)


# ============================================================================
# Stand-in
# ============================================================================

def test_stand_in_has_the_ports_of_the_netlist():
    assert ports(STAND_IN) == ports(NETLIST) == ["clk", "en", "on", "rst", "ready", "vddd", "vss"]


def test_whole_macro_decks_include_the_stand_in():
    for deck in ("function.sp", "wake.sp"):
        includes = re.findall(r"(?im)^\.include\s+(\S+)", (ROOT / "benches" / deck).read_text())
        assert "sequencer_cosim.spice" in includes, deck
        assert not any(name.endswith("cells/sequencer.spice") for name in includes), deck


def test_make_has_a_rule_for_the_image_that_the_stand_in_names():
    result = make("-n", "-W", "benches/sequencer_cosim.v", IMAGE.replace("$ROOT/", ""))
    assert result.returncode == 0, result.stderr
    assert "iverilog" in result.stdout and "-s sequencer_cosim" in result.stdout


# ============================================================================
# Image in ngspice
# ============================================================================

def test_image_counts_the_wake_up_in_ngspice(tmp_path):
    image, result = build_image(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert image.read_text(errors="replace").startswith("#!"), "iverilog wrote no vvp image"

    found = simulate(tmp_path, image)
    assert found["rst_start"] == pytest.approx(1.2, abs=0.01)
    assert found["on_rise"] == pytest.approx(ON, abs=SLACK)
    assert found["rst_fall"] == pytest.approx(RELEASE, abs=SLACK)
    assert found["ready_rise"] == pytest.approx(READY, abs=SLACK)
    assert found["on_fall"] == pytest.approx(DROP, abs=SLACK)
    assert found["rst_again"] == pytest.approx(DROP, abs=SLACK)


def test_garbled_netlist_builds_no_image(tmp_path):
    garbled = tmp_path / "garbled.v"
    garbled.write_text("module sequencer(clk, en, on, rst, ready);\n  input clk\nendmodule\n")
    image, result = build_image(tmp_path, f"COSIM_NETLIST={garbled}")
    assert result.returncode != 0
    assert not image.exists()


def test_missing_netlist_builds_no_image(tmp_path):
    image, result = build_image(tmp_path, f"COSIM_NETLIST={tmp_path / 'absent.v'}")
    assert result.returncode != 0
    assert not image.exists()
