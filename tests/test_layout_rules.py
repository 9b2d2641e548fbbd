# ----------------------------------------------------------------------------
# tests/test_layout_rules.py   latch-up and wide-metal spacing on tiny layouts
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import layout_rules

DBU = 0.001


def write(tmp_path, shapes, name="case.gds"):
    """GDS of one cell TOP with rectangles (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("TOP")
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / name
    layout.write(str(path))
    return path


def measure(path):
    layout, cell = layout_rules.load(path)
    return len(layout_rules.latchup(layout, cell)), len(layout_rules.spacing(layout, cell))


def tie(x, y):
    return [(layout_rules.ACTIV, x, y, x + 1, y + 1), (layout_rules.PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


def n_plus(x, y, width=1.0):
    return [(layout_rules.ACTIV, x, y, x + width, y + 1)]


# ============================================================================
# LU.b
# ============================================================================

@pytest.mark.parametrize("gap, expected", [(19.9, 0), (20.1, 1)])
def test_latchup_at_the_reach_of_a_tie(tmp_path, gap, expected):
    # the far edge of the N+ strip lies gap from the tie
    path = write(tmp_path, tie(0, 0) + n_plus(gap, 0))
    assert measure(path)[0] == expected


@pytest.mark.parametrize("gap, expected", [(19.9, 0), (20.1, 1)])
def test_latchup_tie_on_the_other_side(tmp_path, gap, expected):
    path = write(tmp_path, n_plus(0, 0) + tie(gap, 0))
    assert measure(path)[0] == expected


def test_latchup_counts_every_part_of_a_long_strip(tmp_path):
    path = write(tmp_path, tie(0, 0) + n_plus(2, 0, width=30))
    assert measure(path)[0] == 1


def test_latchup_ignores_n_plus_inside_a_well(tmp_path):
    shapes = tie(0, 0) + n_plus(40, 0) + [(layout_rules.NWELL, 38, -2, 44, 3)]
    assert measure(write(tmp_path, shapes))[0] == 0


def test_latchup_tie_inside_a_well_does_not_count(tmp_path):
    shapes = tie(0, 0) + n_plus(5, 0) + [(layout_rules.NWELL, -2, -2, 3, 3)]
    assert measure(write(tmp_path, shapes))[0] == 1


# ============================================================================
# Wide-metal spacing
# ============================================================================

def pair(layer, wide, space, run=2.0, narrow=0.2, wide_left=True):
    """A wide line and a narrow one side by side over a run."""
    if wide_left:
        return [(layer, 0, 0, wide, run), (layer, wide + space, 0, wide + space + narrow, run)]
    return [(layer, 0, 0, narrow, run), (layer, narrow + space, 0, narrow + space + wide, run)]


@pytest.mark.parametrize("wide_left", [True, False])
@pytest.mark.parametrize("space, expected", [(0.21, 1), (0.23, 0)])
def test_metal1_beside_a_wide_line(tmp_path, wide_left, space, expected):
    path = write(tmp_path, pair(layout_rules.METALS["Metal1"], 0.5, space, wide_left=wide_left))
    assert measure(path)[1] == expected


def test_metal1_narrow_lines_keep_the_plain_rule(tmp_path):
    path = write(tmp_path, pair(layout_rules.METALS["Metal1"], 0.28, 0.21))
    assert measure(path)[1] == 0


@pytest.mark.parametrize("run, expected", [(0.9, 0), (1.2, 1)])
def test_metal1_run_length(tmp_path, run, expected):
    path = write(tmp_path, pair(layout_rules.METALS["Metal1"], 0.5, 0.21, run=run))
    assert measure(path)[1] == expected


@pytest.mark.parametrize("metal", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("wide_left", [True, False])
@pytest.mark.parametrize("space, expected", [(0.23, 1), (0.25, 0)])
def test_upper_metals_beside_a_wide_line(tmp_path, metal, wide_left, space, expected):
    path = write(tmp_path, pair(layout_rules.METALS[metal], 0.5, space, wide_left=wide_left))
    assert measure(path)[1] == expected


def test_upper_metal_of_exactly_the_wide_threshold_is_not_wide(tmp_path):
    path = write(tmp_path, pair(layout_rules.METALS["Metal2"], 0.38, 0.23))
    assert measure(path)[1] == 0


@pytest.mark.parametrize("metal", ["Metal1", "Metal3"])
@pytest.mark.parametrize("wide_left", [True, False])
@pytest.mark.parametrize("space, expected", [(0.55, 1), (0.65, 0)])
def test_ten_micron_lines(tmp_path, metal, wide_left, space, expected):
    path = write(tmp_path, pair(layout_rules.METALS[metal], 11, space, run=12, narrow=11, wide_left=wide_left))
    assert measure(path)[1] == expected


def test_ten_micron_lines_with_a_short_run(tmp_path):
    path = write(tmp_path, pair(layout_rules.METALS["Metal2"], 11, 0.5, run=9, narrow=11))
    assert measure(path)[1] == 0


@pytest.mark.parametrize("wide_left", [True, False])
@pytest.mark.parametrize("space, expected", [(4.9, 1), (5.1, 0)])
def test_topmetal2_beside_a_wide_line(tmp_path, wide_left, space, expected):
    path = write(tmp_path, pair(layout_rules.METALS["TopMetal2"], 6, space, run=60, narrow=2,
                                wide_left=wide_left))
    assert measure(path)[1] == expected


def test_topmetal2_short_run(tmp_path):
    path = write(tmp_path, pair(layout_rules.METALS["TopMetal2"], 6, 4.9, run=40, narrow=2))
    assert measure(path)[1] == 0


# ============================================================================
# Bad input
# ============================================================================

def test_missing_layout_fails(tmp_path):
    with pytest.raises(layout_rules.RuleError, match="no such layout"):
        layout_rules.load(tmp_path / "absent.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file\x00\x01")
    with pytest.raises(layout_rules.RuleError, match="unreadable"):
        layout_rules.load(path)


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    layout.create_cell("ONE")
    layout.create_cell("TWO")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(layout_rules.RuleError, match="2 top cells"):
        layout_rules.load(path)


def test_command_prints_figures_and_fails_on_a_missing_file(tmp_path, capsys):
    path = write(tmp_path, tie(0, 0) + n_plus(25, 0) + pair(layout_rules.METALS["Metal1"], 0.5, 0.21))
    sys.argv = ["layout_rules.py", str(path)]
    layout_rules.main()
    output = capsys.readouterr().out
    assert "latchup_violations = 1" in output and "spacing_violations = 1" in output
    sys.argv = ["layout_rules.py", str(tmp_path / "absent.gds")]
    with pytest.raises(SystemExit, match="no such layout"):
        layout_rules.main()


def test_strict_run_fails_on_a_violation(tmp_path, capsys):
    clean = write(tmp_path, tie(0, 0) + n_plus(5, 0), "clean.gds")
    sys.argv = ["layout_rules.py", "--strict", str(clean)]
    layout_rules.main()
    assert "latchup_violations = 0" in capsys.readouterr().out
    dirty = write(tmp_path, pair(layout_rules.METALS["Metal4"], 0.5, 0.23), "dirty.gds")
    sys.argv = ["layout_rules.py", "--strict", str(dirty)]
    with pytest.raises(SystemExit, match="1 wide-metal spacing"):
        layout_rules.main()
