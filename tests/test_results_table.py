# ----------------------------------------------------------------------------
# tests/test_results_table.py   README results table from sign-off values
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import results_table

LIMITS = """
[[spec]]
name = "f3db"
min  = 92.0
max  = 108.0

[[spec]]
name = "ota_gain"
min  = 60.0

[[spec]]
name = "pd_current"
max  = 0.5
"""

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, values, limits=LIMITS):
    (tmp_path / "values.csv").write_text(HEADER + values)
    (tmp_path / "limits.toml").write_text(limits)
    return results_table.table(
        results_table.read_limits(tmp_path / "limits.toml"),
        results_table.read_values(tmp_path / "values.csv"),
    )


def cells(text, row):
    line = next(line for line in text.splitlines() if line.startswith(f"| {row} |"))
    return [cell.strip() for cell in line.strip("|").split("|")]


# Worst of several conditions, in both orders

@pytest.mark.parametrize("first, second", [("80", "75"), ("75", "80")])
def test_at_least_row_takes_lowest(tmp_path, first, second):
    text = write(tmp_path, f"ota_gain,tt phase=1,{first},dB,schematic\n"
                           f"ota_gain,tt phase=2,{second},dB,schematic\n")
    assert cells(text, "ota_gain")[2] == "75"


@pytest.mark.parametrize("first, second", [("0.2", "0.05"), ("0.05", "0.2")])
def test_at_most_row_takes_highest(tmp_path, first, second):
    text = write(tmp_path, f"pd_current,ff_1v32_85c clock_level=0,{first},uA,schematic\n"
                           f"pd_current,ff_1v32_85c clock_level=1,{second},uA,schematic\n")
    assert cells(text, "pd_current")[4] == "0.2"


@pytest.mark.parametrize("first, second", [("99", "94"), ("94", "99")])
def test_two_sided_row_takes_farthest_from_middle(tmp_path, first, second):
    text = write(tmp_path, f"f3db,ss_1v08_m20c a=1,{first},kHz,schematic\n"
                           f"f3db,ss_1v08_m20c a=2,{second},kHz,schematic\n")
    assert cells(text, "f3db")[3] == "94"


def test_corners_in_their_columns(tmp_path):
    text = write(tmp_path, "f3db,ff_1v32_85c,101,kHz,schematic\n"
                           "f3db,tt,99,kHz,schematic\n")
    assert cells(text, "f3db")[1:6] == ["92 to 108", "99", "", "101", "kHz"]


def test_sample_count_in_where(tmp_path):
    text = write(tmp_path, 'pd_current,"tt, sigma of 24 samples",0.3,uA,schematic\n')
    assert cells(text, "pd_current")[2] == "0.3"


# Missing or garbled input

def test_missing_values_file_fails(tmp_path):
    with pytest.raises(results_table.TableError):
        results_table.read_values(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(results_table.TableError, match="not a number"):
        write(tmp_path, "f3db,tt,ninety,kHz,schematic\n")


def test_short_line_fails(tmp_path):
    with pytest.raises(results_table.TableError, match="fields"):
        write(tmp_path, "f3db,tt,99\n")


def test_wrong_header_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,value\nf3db,99\n")
    with pytest.raises(results_table.TableError, match="header"):
        results_table.read_values(tmp_path / "values.csv")


def test_row_without_limit_fails(tmp_path):
    with pytest.raises(results_table.TableError, match="no limit"):
        write(tmp_path, "wake_up,tt,16.4,us,schematic\n")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(results_table.TableError, match="corner"):
        write(tmp_path, "f3db,nokit_corner,99,kHz,schematic\n")


def test_limit_row_without_bound_fails(tmp_path):
    with pytest.raises(results_table.TableError, match="no limit"):
        write(tmp_path, "f3db,tt,99,kHz,schematic\n", limits='[[spec]]\nname = "f3db"\n')


# Source of each figure

SOURCED = LIMITS + """
[[spec]]
name   = "thd"
figure = "model.thd_dbc"
max    = -50.0

[[spec]]
name   = "sequencer_failures"
figure = "sequencer.failures"
max    = 0

[[spec]]
name   = "ota_dc_gain"
figure = "ota_open.gain_db"
min    = 60.0
"""


def test_sources(tmp_path):
    (tmp_path / "values.csv").write_text(HEADER + "thd,tt,-92,dBc,schematic\n"
                                         "sequencer_failures,tt,0,,configured\n"
                                         "ota_dc_gain,tt,77,dB,layout\n"
                                         "f3db,tt,99.4,kHz,schematic\n")
    (tmp_path / "limits.toml").write_text(SOURCED)
    text = results_table.table(results_table.read_limits(tmp_path / "limits.toml"),
                               results_table.read_values(tmp_path / "values.csv"), ["OTA"])
    assert cells(text, "thd")[-1] == "model"
    assert cells(text, "sequencer_failures")[-1] == "RTL and netlist"
    assert cells(text, "ota_dc_gain")[-1] == "extracted layout"
    assert cells(text, "f3db")[-1] == "schematic, OTA extracted"


def test_unknown_command_source_fails(tmp_path):
    limits = LIMITS + '[[spec]]\nname = "other"\nfigure = "trim.code"\nmax = 1\n'
    with pytest.raises(results_table.TableError, match="no source known"):
        write(tmp_path, "other,tt,0,,configured\n", limits)


def test_extracted_cells_from_configuration(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text('[[cell]]\nname = "ota"\nlayout = "ota.gds"\n\n[[cell]]\nname = "bias"\n')
    assert results_table.read_extracted(path) == ["OTA"]


def test_configured_deck_run_names_its_extracted_leaves(tmp_path):
    (tmp_path / "values.csv").write_text(HEADER + "f3db,tt,99.4,kHz,configured\n"
                                         "sequencer_failures,tt,0,,configured\n")
    (tmp_path / "limits.toml").write_text(SOURCED.replace('name = "f3db"\n', 'name = "f3db"\nfigure = "response.f3db_khz"\n', 1))
    text = results_table.table(results_table.read_limits(tmp_path / "limits.toml"),
                               results_table.read_values(tmp_path / "values.csv"), ["OTA", "NETWORK"],
                               {"response"})
    assert cells(text, "f3db")[-1] == "schematic, OTA, NETWORK extracted"
    assert cells(text, "sequencer_failures")[-1] == "RTL and netlist"


def test_configured_command_without_a_source_still_fails(tmp_path):
    limits = LIMITS + '[[spec]]\nname = "other"\nfigure = "trim.code"\nmax = 1\n'
    (tmp_path / "values.csv").write_text(HEADER + "other,tt,0,,configured\n")
    (tmp_path / "limits.toml").write_text(limits)
    with pytest.raises(results_table.TableError, match="no source known"):
        results_table.table(results_table.read_limits(tmp_path / "limits.toml"),
                            results_table.read_values(tmp_path / "values.csv"), ["OTA"], {"response"})


def test_decks_from_configuration(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text('[[bench]]\nname = "response"\ndeck = "r.sp"\n\n[[bench]]\nname = "model"\ncommand = "m"\n')
    assert results_table.read_decks(path) == {"response"}
