# ----------------------------------------------------------------------------
# tests/test_flow_report.py   slack and route violations of the sequencer flow
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from birch import flow_report

CASES = Path(__file__).parent / "cases" / "sequencer_flow"


def case(name):
    return (CASES / name).read_text()


# ============================================================================
# Timing
# ============================================================================

def test_slow_report_gives_the_worst_paths():
    slacks = flow_report.corner_slacks(case("timing_slow.rpt"), "slow")
    assert slacks == {"setup": pytest.approx(397.678), "hold": pytest.approx(0.301)}


def test_violated_path_is_negative_and_worst():
    slacks = flow_report.corner_slacks(case("timing_fast.rpt"), "fast")
    assert slacks["hold"] == pytest.approx(-0.012)
    assert slacks["setup"] == pytest.approx(397.678)


def test_swapped_sections_fail():
    with pytest.raises(flow_report.ReportError, match="holds min paths, not max"):
        flow_report.corner_slacks(case("timing_swapped.rpt"), "slow")


def test_missing_hold_section_fails():
    with pytest.raises(flow_report.ReportError, match="no hold section"):
        flow_report.corner_slacks(case("timing_no_hold.rpt"), "slow")


def test_report_cut_short_fails():
    with pytest.raises(flow_report.ReportError, match="no end line"):
        flow_report.corner_slacks(case("timing_cut.rpt"), "slow")


def test_report_of_the_other_corner_fails():
    with pytest.raises(flow_report.ReportError, match="corner fast"):
        flow_report.corner_slacks(case("timing_slow.rpt"), "fast")


def test_section_without_paths_fails():
    text = "corner slow\nsection setup\nNo paths found.\nsection hold\nNo paths found.\nend\n"
    with pytest.raises(flow_report.ReportError, match="no setup slack"):
        flow_report.corner_slacks(text, "slow")


# ============================================================================
# Route violations
# ============================================================================

def metrics(name):
    return json.loads(case(name))


def test_clean_route():
    assert flow_report.route_violations(case("drc_clean.rpt"), metrics("route_clean.json")) == 0


def test_two_violations():
    assert flow_report.route_violations(case("drc_two.rpt"), metrics("route_two.json")) == 2


def test_report_and_metrics_disagree():
    with pytest.raises(flow_report.ReportError, match="lists 0 violations, its metrics 2"):
        flow_report.route_violations(case("drc_clean.rpt"), metrics("route_two.json"))


def test_garbled_route_report_fails():
    with pytest.raises(flow_report.ReportError, match="line 3 not understood"):
        flow_report.route_violations(case("drc_garbled.rpt"), metrics("route_two.json"))


def test_metrics_without_count_fail():
    with pytest.raises(flow_report.ReportError, match="no detailedroute__route__drc_errors"):
        flow_report.route_violations(case("drc_clean.rpt"), metrics("route_no_count.json"))


# ============================================================================
# Figures
# ============================================================================

def test_figures_from_files():
    values = flow_report.figures({"slow": CASES / "timing_slow.rpt", "fast": CASES / "timing_fast.rpt"},
                                 CASES / "drc_two.rpt", CASES / "route_two.json")
    assert values == {
        "setup_slack_slow_ns": pytest.approx(397.678), "hold_slack_slow_ns": pytest.approx(0.301),
        "setup_slack_fast_ns": pytest.approx(397.678), "hold_slack_fast_ns": pytest.approx(-0.012),
        "route_violations": 2,
    }


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(flow_report.ReportError, match="missing"):
        flow_report.figures({"slow": CASES / "timing_slow.rpt", "fast": CASES / "timing_fast.rpt"},
                            tmp_path / "5_route_drc.rpt", CASES / "route_clean.json")


def test_main_prints_the_figures(capsys):
    code = flow_report.main(["--slow", str(CASES / "timing_slow.rpt"),
                             "--fast", str(CASES / "timing_fast.rpt"),
                             "--drc", str(CASES / "drc_clean.rpt"),
                             "--metrics", str(CASES / "route_clean.json")])
    assert code == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_slow_ns = 397.678", "hold_slack_slow_ns = 0.301",
        "setup_slack_fast_ns = 397.678", "hold_slack_fast_ns = -0.012",
        "route_violations = 0",
    ]


def test_main_fails_on_a_bad_report(capsys):
    code = flow_report.main(["--slow", str(CASES / "timing_swapped.rpt"),
                             "--fast", str(CASES / "timing_fast.rpt"),
                             "--drc", str(CASES / "drc_clean.rpt"),
                             "--metrics", str(CASES / "route_clean.json")])
    assert code == 1
    assert capsys.readouterr().out == ""
