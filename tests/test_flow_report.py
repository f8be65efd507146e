# Flow figures from the route log, the DRC report and OpenSTA's output

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return flow.read_report(CASES / name)


# route violations

def test_clean_route_takes_last_iteration():
    assert flow.route_violations(case("flow_route_clean.log"), "") == 0


def test_dirty_route_adds_last_antenna_check():
    assert flow.route_violations(case("flow_route_dirty.log"), case("flow_route_drc_two.rpt")) == 3


def test_route_log_and_drc_report_must_agree():
    with pytest.raises(RuntimeError):
        flow.route_violations(case("flow_route_clean.log"), case("flow_route_drc_two.rpt"))
    with pytest.raises(RuntimeError):
        flow.route_violations(case("flow_route_dirty.log"), "")


def test_route_log_without_count_fails():
    with pytest.raises(RuntimeError):
        flow.route_violations(case("flow_route_nocount.log"), "")
    with pytest.raises(RuntimeError):
        flow.route_violations("", "")


def test_route_log_without_antenna_check_fails():
    text = case("flow_route_clean.log").replace("[INFO ANT-0002]", "[INFO ANT-0099]")
    with pytest.raises(RuntimeError):
        flow.route_violations(text, "")


def test_missing_report_fails():
    with pytest.raises(RuntimeError):
        flow.read_report(CASES / "flow_no_such_report.log")


# corners read by the flow

def test_flow_liberty_by_corner():
    libraries = flow.flow_liberty(case("flow_report.log"))
    assert [Path(path).name for path in libraries["slow"]] == ["sg13g2_stdcell_slow_1p08V_125C.lib"]
    assert [Path(path).name for path in libraries["fast"]] == ["sg13g2_stdcell_fast_1p32V_m40C.lib"]


def test_single_corner_flow_fails():
    with pytest.raises(RuntimeError):
        flow.flow_liberty(case("flow_report_typical.log"))
    with pytest.raises(RuntimeError):
        flow.flow_liberty(case("flow_report.log").replace("-corner fast", "-corner typ"))


# slack and electrical limits

def test_worst_slack_keeps_setup_and_hold_apart():
    assert flow.worst_slack(case("flow_sta_slow.log")) == (pytest.approx(0.5024), pytest.approx(0.2173))


def test_worst_slack_in_either_order_and_negative():
    assert flow.worst_slack(case("flow_sta_fast.log")) == (pytest.approx(2.3775), pytest.approx(-0.0310))


def test_unconstrained_or_cut_sta_log_fails():
    with pytest.raises(RuntimeError):
        flow.worst_slack(case("flow_sta_unconstrained.log"))
    with pytest.raises(RuntimeError):
        flow.worst_slack(case("flow_sta_cut.log"))
    with pytest.raises(RuntimeError):
        flow.worst_slack(case("flow_sta_slow.log") + "worst slack max 0.1\n")
    with pytest.raises(ValueError):
        flow.worst_slack("worst slack max 0.5.0\nworst slack min 0.2\n")


def test_electrical_violations_counted():
    assert flow.electrical_violations(case("flow_sta_slow.log")) == 2
    assert flow.electrical_violations(case("flow_sta_fast.log")) == 0


def test_electrical_report_cut_short_fails():
    with pytest.raises(RuntimeError):
        flow.electrical_violations(case("flow_sta_cut.log"))


def test_worst_over_corners_in_both_orders():
    slow, fast = (0.50, 0.22, 2), (2.38, 0.06, 0)
    assert flow.worst_over_corners({"slow": slow, "fast": fast}) == (0.50, 0.06, 2)
    assert flow.worst_over_corners({"fast": fast, "slow": slow}) == (0.50, 0.06, 2)
    assert flow.worst_over_corners({"slow": fast, "fast": slow}) == (0.50, 0.06, 2)
    assert flow.worst_over_corners({"slow": (-0.1, 0.3, 0), "fast": (0.4, -0.2, 1)}) == (-0.1, -0.2, 1)


def test_missing_corner_fails():
    with pytest.raises(RuntimeError):
        flow.worst_over_corners({"slow": (0.5, 0.2, 0)})


# parasitics

def test_open_outputs_may_lack_parasitics():
    log = case("flow_sta_annotation.log")
    assert flow.unannotated_drivers(log, case("flow_netlist.v")) == ["_0412_/Y"]
    clean = log.replace("Found 3 unannotated drivers.", "Found 2 unannotated drivers.").replace(" _0412_/Y\n", "")
    assert flow.unannotated_drivers(clean, case("flow_netlist.v")) == []


def test_annotation_report_garbled_fails():
    log = case("flow_sta_annotation.log")
    with pytest.raises(RuntimeError):
        flow.unannotated_drivers(log.replace("Found 3", "Found 5"), case("flow_netlist.v"))
    with pytest.raises(RuntimeError):
        flow.unannotated_drivers(case("flow_sta_slow.log"), case("flow_netlist.v"))
    with pytest.raises(RuntimeError):
        flow.unannotated_drivers(log, case("flow_netlist.v").replace("clkload1", "clkload9"))
