from pathlib import Path

import pytest

from benches import flow
from benches.flow import FlowError

CASES = Path(__file__).resolve().parent / "cases"
ROUTE_DRC = (CASES / "flow_route_drc.rpt").read_text()
TIMING = (CASES / "flow_timing.log").read_text()
POWER = (CASES / "flow_power.log").read_text()
# A value-change dump in the shape of Icarus's, typed in with the few changes the tests need.
VCD = """$comment
	Typed-in case for the activity reader: a clock, a two-bit state, a flag that starts unknown,
	a parameter, which carries no activity, and a signal of the outer scope.
$end
$timescale
	1ps
$end
$scope module top $end
$var reg 1 ! other $end
$scope module dut $end
$var wire 1 " clk $end
$var parameter 4 # WIDTH $end
$var reg 2 $ state [1:0] $end
$var reg 1 % flag $end
$upscope $end
$upscope $end
$enddefinitions $end
$comment Show the parameter values. $end
$dumpall
b1011 #
$end
#0
$dumpvars
0!
0"
b0 $
x%
$end
#5000
1"
#10000
0"
0%
#15000
1"
#20000
0"
b1 $
#25000
1"
#30000
0"
1!
#35000
1"
#40000
0"
b11 $
#45000
1"
#50000
0"
1%
#55000
1"
#60000
0"
b0 $
#65000
1"
#70000
0"
0!
#75000
1"
0%
#80000
0"
#85000
1"
#90000
0"
1!
#95000
1"
#100000
0"
"""


def router_log(count):
    return f"[INFO DRT-0199]   Number of violations = 9.\n[INFO DRT-0199]   Number of violations = {count}.\n"


# ROUTING
def test_route_report_gives_its_violations():
    assert flow.router_violations(ROUTE_DRC, router_log(3)) == 3


def test_clean_route_has_an_empty_report():
    assert flow.router_violations("", router_log(0)) == 0


def test_route_report_and_router_count_must_agree():
    with pytest.raises(FlowError):
        flow.router_violations(ROUTE_DRC, router_log(0))
    with pytest.raises(FlowError):
        flow.router_violations("", router_log(3))


def test_route_report_garbled_or_count_missing_fails():
    with pytest.raises(FlowError):
        flow.router_violations(ROUTE_DRC.replace("violation type:", "violation:"), router_log(3))
    with pytest.raises(FlowError):
        flow.router_violations(ROUTE_DRC, "[INFO DRT-0180] Post processing.\n")


# TIMING
def test_timing_report_gives_its_slacks():
    assert flow.worst_slacks(TIMING) == (2164.935, 0.415)


def test_slack_lines_in_either_order():
    swapped = TIMING.replace("worst slack max 2164.935\nworst slack min 0.415",
                             "worst slack min -0.250\nworst slack max -3.500")
    assert flow.worst_slacks(swapped) == (-3.5, -0.25)


@pytest.mark.parametrize("broken", ["", "worst slack min INF", "worst slack min 0.4.15", "worst slack min 0.415 ns"])
def test_missing_or_garbled_slack_fails(broken):
    with pytest.raises(FlowError):
        flow.worst_slacks(TIMING.replace("worst slack min 0.415", broken))


def test_worst_corner_in_either_order():
    assert flow.worst({"slow": 0.42, "fast": 0.17}) == ("fast", 0.17)
    assert flow.worst({"slow": 0.17, "fast": 0.42}) == ("slow", 0.17)
    assert flow.worst({"slow": -2.0, "fast": 1.0}) == ("slow", -2.0)
    assert flow.worst({"fast": 1.0, "slow": -2.0}) == ("slow", -2.0)
    with pytest.raises(FlowError):
        flow.worst({})


def test_parasitics_must_cover_every_driver():
    flow.parasitics_complete(TIMING)
    with pytest.raises(FlowError):
        flow.parasitics_complete(TIMING.replace("Found 0 unannotated", "Found 4 unannotated"))
    with pytest.raises(FlowError):
        flow.parasitics_complete("worst slack max 1.0\n")


# POWER
def test_power_report_gives_its_total():
    assert flow.total_power(POWER) == pytest.approx(381.2526e-9, rel=1e-6)


def test_power_total_garbled_or_missing_fails():
    with pytest.raises(FlowError):
        flow.total_power(POWER.replace("3.812526e-07 100.0%", "7.625052e-07 100.0%"))
    with pytest.raises(FlowError):
        flow.total_power(POWER.replace("Total ", "Sum "))
    with pytest.raises(FlowError):
        flow.total_power(POWER + POWER)


def test_annotation_counts():
    assert flow.annotated_pins(POWER) == (36, 28, 580)
    assert (flow.count(POWER, "ports"), flow.count(POWER, "registers")) == (36, 28)
    with pytest.raises(FlowError):
        flow.annotated_pins(POWER.replace("vcd            36\n", ""))
    with pytest.raises(FlowError):
        flow.count(POWER.replace("registers = 28", "registers = many"), "registers")


# ACTIVITY
def test_vcd_activity_of_known_signals():
    activity = flow.vcd_activity(VCD, "top.dut")
    assert set(activity) == {"clk", "state[1]", "state[0]", "flag"}
    assert activity["clk"] == pytest.approx((0.2, 0.5))
    assert activity["state[0]"] == pytest.approx((0.02, 0.4))
    assert activity["state[1]"] == pytest.approx((0.02, 0.2))
    assert activity["flag"] == pytest.approx((0.02, 0.25))


def test_vcd_outer_scope_is_its_own():
    assert set(flow.vcd_activity(VCD, "top")) == {"other"}


@pytest.mark.parametrize("old, new", [
    ("1ps", "1 parsec"),
    ("$enddefinitions", "$definitions"),
    ("#50000", "@50000"),
    ("#60000", "#1000"),
])
def test_garbled_vcd_fails(old, new):
    with pytest.raises(FlowError):
        flow.vcd_activity(VCD.replace(old, new, 1), "top.dut")


def test_vcd_without_the_scope_fails():
    with pytest.raises(FlowError):
        flow.vcd_activity(VCD, "top.control")


def test_activity_reaches_tcl_unchanged():
    text = flow.activity_tcl({"code[9]": (9.945e-06, 0.6286), "valid": (1.979e-05, 0.0824)})
    assert "{code[9]} {9.945000e-06 0.628600}" in text
    assert "{valid} {1.979000e-05 0.082400}" in text


def test_power_groups_of_known_report():
    groups = flow.power_groups(POWER)
    assert groups["sequential"] == pytest.approx(235.3387e-9)
    assert groups["combinational"] == pytest.approx(95.57795e-9)
    assert groups["clock"] == pytest.approx(50.33591e-9)
    assert groups["leakage"] == pytest.approx(33.24215e-9)


@pytest.mark.parametrize("row", ["Sequential", "Clock", "Total"])
def test_power_group_missing_fails(row):
    with pytest.raises(FlowError):
        flow.power_groups("\n".join(line for line in POWER.splitlines() if not line.startswith(row)))
