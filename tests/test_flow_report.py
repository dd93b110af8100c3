# ==================================================================================================
# tests/test_flow_report.py
# Tests of the flow report reader
# ==================================================================================================
from pathlib import Path

import pytest

from pavsc import MeasureError
from pavsc import flowreport

CASES = Path(__file__).parent / "cases" / "flow"


# ---- Timing --------------------------------------------------------------------------------------
def test_one_corner_report():
    r = flowreport.read_sta(CASES / "sta_slow.rpt")
    assert r == {"corner": "slow", "setup_slack_ns": 498.6865, "hold_slack_ns": 0.2651,
                 "timed_endpoints": 138, "open_outputs": 0}


def test_open_dummy_loads_need_no_parasitics():
    # clock tree dummy loads listed as open outputs
    r = flowreport.read_sta(CASES / "sta_open_loads.rpt")
    assert (r["open_outputs"], r["hold_slack_ns"]) == (2, 0.2651)


@pytest.mark.parametrize("order", [("sta_slow.rpt", "sta_fast.rpt"),
                                   ("sta_fast.rpt", "sta_slow.rpt")])
def test_worst_slack_of_both_corners_in_either_order(order):
    # setup is worst at slow (498.6865 < 499.3799), hold at fast (-0.042 < 0.2651)
    reports = [flowreport.read_sta(CASES / name) for name in order]
    (setup_corner, setup), (hold_corner, hold) = flowreport.slacks(reports)
    assert (setup_corner, setup) == ("slow", 498.6865)
    assert (hold_corner, hold) == ("fast", -0.042)


def test_one_corner_twice_is_refused():
    r = flowreport.read_sta(CASES / "sta_slow.rpt")
    with pytest.raises(MeasureError):
        flowreport.slacks([r, r])


@pytest.mark.parametrize("name", ["sta_garbled.rpt", "sta_cut.rpt", "sta_unconstrained.rpt",
                                  "sta_unannotated.rpt", "sta_open_and_loaded.rpt", "no_such.rpt"])
def test_bad_timing_report_is_refused(name):
    with pytest.raises(MeasureError):
        flowreport.read_sta(CASES / name)


# ---- Routing and DRC -----------------------------------------------------------------------------
def test_router_counts():
    assert flowreport.read_router(CASES / "route_clean.json", CASES / "route_clean.rpt") == 0
    assert flowreport.read_router(CASES / "route_two.json", CASES / "route_two.rpt") == 2


@pytest.mark.parametrize("json_name, rpt_name", [
    ("route_clean.json", "route_two.rpt"),      # the metrics and the list disagree
    ("route_two.json", "route_garbled.rpt"),    # a violation cut short
    ("route_two.json", "no_such.rpt"),
    ("sta_slow.rpt", "route_clean.rpt"),        # not JSON
])
def test_bad_router_report_is_refused(json_name, rpt_name):
    with pytest.raises(MeasureError):
        flowreport.read_router(CASES / json_name, CASES / rpt_name)


def test_drc_markers_by_rule():
    assert flowreport.read_lyrdb(CASES / "drc_clean.xml") == {}
    assert flowreport.read_lyrdb(CASES / "drc_markers.xml") == {"M1.b": 2, "V1.b": 1}


def test_bad_drc_results_are_refused():
    with pytest.raises(MeasureError):
        flowreport.read_lyrdb(CASES / "drc_garbled.xml")
    with pytest.raises(MeasureError):
        flowreport.read_lyrdb(CASES / "drc_clean.xml", top="another_cell")


# ---- Figures -------------------------------------------------------------------------------------
def test_figures_add_router_and_drc():
    values, _ = flowreport.figures(
        [CASES / "sta_slow.rpt", CASES / "sta_fast.rpt"], CASES / "route_two.json",
        CASES / "route_two.rpt", [CASES / "drc_clean.xml", CASES / "drc_markers.xml"])
    assert values == {"setup_slack_ns": 498.6865, "hold_slack_ns": -0.042, "route_violations": 5}


def test_main_prints_nothing_when_a_report_is_garbled(capsys):
    with pytest.raises(MeasureError):
        flowreport.main(["flowreport", str(CASES / "sta_slow.rpt"), str(CASES / "sta_garbled.rpt"),
                         str(CASES / "route_clean.json"), str(CASES / "route_clean.rpt"),
                         str(CASES / "drc_clean.xml")])
    assert capsys.readouterr().out == ""
