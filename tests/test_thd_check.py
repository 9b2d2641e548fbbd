# ----------------------------------------------------------------------------
# tests/test_thd_check.py   model against transistor harmonics
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from birch import model, thd_check

ROOT = Path(__file__).resolve().parent.parent
LEVELS = {2: -84.0, 3: -100.0, 4: -101.0, 5: -110.0}


def write_runs(folder, corner, tone_levels, model_levels):
    tone = folder / "tone" / corner / "spec" / "thd_check" / corner
    modelled = folder / "model" / corner / "spec" / "model" / corner
    tone.mkdir(parents=True)
    modelled.mkdir(parents=True)
    rows = "".join(f"{order},1e-5,{level:.2f}\n" for order, level in tone_levels.items())
    (tone / "harmonics.csv").write_text("# transistors\norder,amplitude_v,level_dbc\n1,0.2,0.00\n" + rows)
    rows = "".join(f"{order},{order * 20000},1e-5,{level:.2f}\n" for order, level in model_levels.items())
    (modelled / "thd.csv").write_text("# model\norder,frequency_hz,amplitude_v,level_dbc\n1,20000,0.2,0.00\n" + rows)


def shifted(levels, decibels):
    return {order: level + decibels for order, level in levels.items()}


def compare(folder, *corners):
    return subprocess.run([sys.executable, "-m", "birch.thd_check", "--compare",
                           str(folder / "tone"), str(folder / "model"), *corners],
                          cwd=ROOT, capture_output=True, text=True)


def test_thd_of_known_levels():
    # -84, -100, -101 and -110 dBc: 10 log10(3.981e-9 + 1e-10 + 7.94e-11 + 1e-11)
    assert thd_check.total_dbc(LEVELS) == pytest.approx(-83.80, abs=0.01)


@pytest.mark.parametrize("decibels, agrees", [(2.0, True), (-2.0, True), (4.0, False), (-4.0, False)])
def test_difference_beyond_three_db_fails_either_way(tmp_path, decibels, agrees):
    write_runs(tmp_path, "tt", LEVELS, shifted(LEVELS, decibels))
    assert thd_check.compare(tmp_path / "tone", tmp_path / "model", ["tt"]) == \
        {"tt": pytest.approx(decibels, abs=1e-9)}
    result = compare(tmp_path, "tt")
    assert (result.returncode == 0) == agrees
    assert f"tt: model THD {decibels:+.1f} dB against the transistors" in result.stdout


@pytest.mark.parametrize("apart", ["tt", "ss_1v08_m20c"])
def test_one_corner_apart_fails_the_check(tmp_path, apart):
    for corner in ("tt", "ss_1v08_m20c"):
        write_runs(tmp_path, corner, LEVELS, shifted(LEVELS, 3.5 if corner == apart else -1.0))
    result = compare(tmp_path, "tt", "ss_1v08_m20c")
    assert result.returncode != 0
    assert result.stderr.strip().endswith(f"from the transistors at {apart}")


@pytest.mark.parametrize("row, match", [
    ("3,1e-5,abc\n", "garbled row"),
    ("3,1e-5\n", "garbled row"),
    ("3,1e-5,nan\n", "not a level below the fundamental"),
])
def test_garbled_harmonics_fail(tmp_path, row, match):
    write_runs(tmp_path, "tt", LEVELS, LEVELS)
    path = tmp_path / "tone" / "tt" / "spec" / "thd_check" / "tt" / "harmonics.csv"
    path.write_text(path.read_text() + row)
    with pytest.raises(model.ModelError, match=match):
        thd_check.read_harmonics(path)
    result = compare(tmp_path, "tt")
    assert result.returncode != 0 and match in result.stderr


def test_missing_order_or_run_fails(tmp_path):
    write_runs(tmp_path, "tt", LEVELS, {order: LEVELS[order] for order in (2, 3, 4)})
    result = compare(tmp_path, "tt")
    assert result.returncode != 0 and "harmonics 2 to 5 are not all there" in result.stderr
    result = compare(tmp_path, "ss_1v08_m20c")
    assert result.returncode != 0 and "no such file" in result.stderr
