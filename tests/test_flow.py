from pathlib import Path

import pytest

from nonaramp.flow import (FlowError, antenna_violations, derated, lvs_mismatch, magic_drc_errors,
                           route_violations, worst_slacks)

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ROUTING
def test_route_takes_the_last_iteration():
    assert route_violations(case("flow_route.log"), case("flow_route_drc.rpt")) == 2


def test_clean_route_has_an_empty_report():
    log = case("flow_route.log").replace("= 2.", "= 0.")
    assert route_violations(log, "") == 0


def test_route_count_must_agree_with_its_report():
    with pytest.raises(FlowError):
        route_violations(case("flow_route.log"), "")
    first = case("flow_route_drc.rpt").split("  violation type:")[1]
    with pytest.raises(FlowError):
        route_violations(case("flow_route.log"), "  violation type:" + first)


@pytest.mark.parametrize("cut", ["[INFO DRT-0198] Complete detail routing.", "[INFO DRT-0199]"])
def test_unfinished_or_garbled_route_log_fails(cut):
    log = case("flow_route.log").replace(cut, "")
    with pytest.raises(FlowError):
        route_violations(log, case("flow_route_drc.rpt"))


# ANTENNA
def test_antenna_counts_nets():
    assert antenna_violations(case("flow_antenna.log")) == 3


@pytest.mark.parametrize("text", ["end of checks\n", "[INFO ANT-0002] Found x net violations.\n",
                                  "[INFO ANT-0002] Found 1 net violations.\n" * 2])
def test_missing_or_repeated_antenna_count_fails(text):
    with pytest.raises(FlowError):
        antenna_violations(text)


# MAGIC DRC
def test_magic_total():
    assert magic_drc_errors(case("flow_magic_drc.log")) == 6


@pytest.mark.parametrize("old, new", [("STYLE drc(full)", "STYLE drc(fast)"), ("end of drc", ""),
                                      ("drc_errors = 6", "drc_errors = 3"), ("drc_errors = 6", "")])
def test_magic_run_that_did_not_finish_fails(old, new):
    with pytest.raises(FlowError):
        magic_drc_errors(case("flow_magic_drc.log").replace(old, new))


# LVS
def test_lvs_verdicts():
    assert lvs_mismatch(case("flow_lvs_match.rpt")) == 0
    assert lvs_mismatch(case("flow_lvs_mismatch.rpt")) == 1


def test_lvs_match_with_errors_counts_as_mismatch():
    text = case("flow_lvs_match.rpt").replace("Circuits match uniquely.", "Circuits match uniquely with port errors.")
    assert lvs_mismatch(text) == 1


def test_lvs_report_without_verdict_fails():
    with pytest.raises(FlowError):
        lvs_mismatch(case("flow_lvs_match.rpt").replace("Final result:", ""))


# TIMING
def test_negative_hold_is_the_worst():
    assert worst_slacks(case("flow_timing.log")) == pytest.approx((3105.1323, -0.25, -0.25))


def test_negative_setup_is_the_worst():
    text = case("flow_timing.log").replace("max 3105.1323", "max -0.4000").replace("min -0.2500", "min 0.6423")
    assert worst_slacks(text) == pytest.approx((-0.4, 0.6423, -0.4))


@pytest.mark.parametrize("old, new", [("worst slack min -0.2500\n", ""), ("3105.1323", "abc"),
                                      ("-0.2500", "INF"), ("-0.2500", "nan")])
def test_missing_or_unreadable_slack_fails(old, new):
    with pytest.raises(FlowError):
        worst_slacks(case("flow_timing.log").replace(old, new))


def test_derates():
    sdc = case("flow_timing.sdc")
    assert derated(sdc)
    assert not derated(sdc.replace("-early 0.9500", "-early 0.9700"))
    assert not derated(sdc.replace("-late 1.0500", "-late 1.0200"))
    assert not derated(sdc.replace("set_timing_derate -late 1.0500\n", ""))


def test_unreadable_derate_fails():
    with pytest.raises(FlowError):
        derated(case("flow_timing.sdc").replace("-late 1.0500", "-late x"))
