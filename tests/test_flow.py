"""Flow bench report parsing"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"
REPORT = (CASES / "flow_report.txt").read_text()
ROUTE = (CASES / "flow_route.log").read_text()


def test_known_report():
    found = flow.figures(REPORT, ROUTE)
    print(found)
    assert found["setup_slack_ns"] == pytest.approx(-0.0125)
    assert found["hold_slack_ns"] == pytest.approx(0.0065)
    assert found["route_violations"] == 0
    assert found["derate_pct"] == pytest.approx(5.0)
    assert found["gearbox_period_ns"] == pytest.approx(0.5)
    assert found["core_period_ns"] == pytest.approx(2.0)


def test_worst_slack_either_corner():
    slow_worse = REPORT.replace("310.00", "-40.00")
    assert flow.figures(slow_worse, ROUTE)["setup_slack_ns"] == pytest.approx(-0.040)
    fast_worse = REPORT.replace("6.50", "11.00").replace("8.75", "-2.00")
    assert flow.figures(fast_worse, ROUTE)["hold_slack_ns"] == pytest.approx(-0.002)


def test_time_unit_scales_periods():
    in_ns = REPORT.replace(" time 1ps", " time 1ns")
    found = flow.figures(in_ns, ROUTE)
    assert found["core_period_ns"] == pytest.approx(2000.0)
    assert found["setup_slack_ns"] == pytest.approx(-12.5)


def test_slowest_gearbox_clock_is_taken():
    slow_lane = REPORT.replace("rx_word_clk_7           500.00", "rx_word_clk_7           600.00")
    assert flow.figures(slow_lane, ROUTE)["gearbox_period_ns"] == pytest.approx(0.6)
    slow_transmit = REPORT.replace("tx_word_clk             500.00", "tx_word_clk            5000.00")
    assert flow.figures(slow_transmit, ROUTE)["gearbox_period_ns"] == pytest.approx(5.0)


def test_derate_takes_the_smaller_side():
    early_short = REPORT.replace("-early 0.9500", "-early 0.9700")
    assert flow.figures(early_short, ROUTE)["derate_pct"] == pytest.approx(3.0)
    swapped = REPORT.replace("-early 0.9500", "-early 1.0500").replace("-late 1.0500", "-late 0.9500")
    assert flow.figures(swapped, ROUTE)["derate_pct"] == pytest.approx(-5.0)
    split = REPORT.replace(
        "set_timing_derate -late 1.0500",
        "set_timing_derate -cell_delay -late 1.0500\nset_timing_derate -net_delay -late 1.0200")
    assert flow.figures(split, ROUTE)["derate_pct"] == pytest.approx(2.0)
    no_net = REPORT.replace("set_timing_derate -late 1.0500", "set_timing_derate -cell_delay -late 1.0500")
    with pytest.raises(ValueError, match="late net_delay"):
        flow.figures(no_net, ROUTE)


def test_last_route_count_is_taken():
    assert flow.route_violations(ROUTE) == 0
    assert flow.route_violations(ROUTE + "[INFO DRT-0199]   Number of violations = 14.\n") == 14
    with pytest.raises(ValueError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


@pytest.mark.parametrize("name", ["units", "clocks", "sdc", "check_setup", "setup slow", "hold fast", "done"])
def test_missing_section_fails(name):
    cut = REPORT.replace(f"== {name}\n", "")
    with pytest.raises(ValueError):
        flow.figures(cut, ROUTE)


def test_garbled_lines_fail():
    with pytest.raises(ValueError):
        flow.figures(REPORT.replace("-12.50", "-12.5x"), ROUTE)
    with pytest.raises(ValueError):
        flow.figures(REPORT.replace(" time 1ps", " time one"), ROUTE)
    with pytest.raises(ValueError):
        flow.figures(REPORT.replace("== hold fast\n", "== hold fast\nNo paths found.\n"), ROUTE)
    with pytest.raises(ValueError, match="clk_core"):
        flow.figures(REPORT.replace("clk_core               2000.00", "clk_kore               2000.00"), ROUTE)


def test_unconstrained_port_fails():
    warned = REPORT.replace(
        "== check_setup\n", "== check_setup\nWarning: There is 1 output port missing set_output_delay.\n  lb_en\n")
    with pytest.raises(ValueError, match="lb_en"):
        flow.figures(warned, ROUTE)
