# ----------------------------------------------------------------------------
# tests/test_extblock.py   EXTBlock over rppd bodies in a GDS
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import extblock


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))


def extblock_boxes(path):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*extblock.EXTBLOCK)
    if index is None:
        return []
    return [shape.dbox for shape in layout.top_cell().shapes(index).each()]


def test_resistor_body_is_covered(tmp_path):
    path = tmp_path / "rc.gds"
    write(path, [(extblock.PSD, (0, 0, 10, 1)), (extblock.SALBLOCK, (1, -0.2, 9, 1.2)),
                 (extblock.PSD, (20, 0, 21, 1))])
    assert extblock.add_extblock(str(path)) == 1
    assert extblock_boxes(path) == [db.DBox(0, 0, 10, 1)]


def test_command_fails_on_a_wrong_count(tmp_path):
    path = tmp_path / "none.gds"
    write(path, [(extblock.PSD, (0, 0, 1, 1))])
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "extblock.py"), str(path), "1"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "0 EXTBlock shapes written, 1 expected" in result.stderr
