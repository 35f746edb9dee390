import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
REPORT = (CASES / "flow_report_slow.log").read_text()
ROUTE = (CASES / "flow_route.log").read_text()


def test_slacks_as_printed():
    assert flow.slacks(REPORT) == (1.2855, 0.6545)


def test_negative_slack_keeps_its_sign():
    text = REPORT.replace("max 1.2855", "max -0.3100").replace("min 0.6545", "min -0.0420")
    assert flow.slacks(text) == (-0.31, -0.042)


def test_setup_and_hold_are_not_swapped():
    lines = REPORT.splitlines()
    swapped = "\n".join(lines[:3] + [lines[4], lines[3]] + lines[5:])
    assert flow.slacks(swapped) == (1.2855, 0.6545)


def test_clean_routing():
    assert flow.routing_faults(REPORT) == 0
    assert flow.drc_violations(ROUTE) == 0


def test_unrouted_and_antenna_nets_add():
    text = REPORT.replace("unrouted nets 0", "unrouted nets 2").replace("Found 0 net violations", "Found 3 net violations")
    assert flow.routing_faults(text) == 5


def test_last_router_iteration_counts_in_both_orders():
    falling = "\n".join(line for line in ROUTE.splitlines() if "DRT-0199" in line)
    rising = "\n".join(reversed(falling.splitlines()))
    assert flow.drc_violations(falling) == 0
    assert flow.drc_violations(rising) == 98


def test_clean_session_passes():
    flow.quiet(REPORT)


def test_unclocked_port_fails():
    with pytest.raises(flow.ReportError, match="missing set_input_delay"):
        flow.quiet((CASES / "flow_report_unclocked.log").read_text())


@pytest.mark.parametrize("text", [
    REPORT.replace("worst slack min 0.6545\n", ""),
    REPORT.replace("worst slack max 1.2855", "worst slack max INF"),
    REPORT.replace("worst slack max 1.2855", "worst slack max 1.2a55"),
    REPORT + "worst slack max 2.0000\n",
    "",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(flow.ReportError):
        flow.slacks(text)


@pytest.mark.parametrize("text", [
    REPORT.replace("unrouted nets 0\n", ""),
    REPORT.replace("Found 0 net violations", "Found some net violations"),
    REPORT.replace("[INFO ANT-0002] Found 0 net violations.\n", ""),
])
def test_missing_or_garbled_routing_fails(text):
    with pytest.raises(flow.ReportError):
        flow.routing_faults(text)


@pytest.mark.parametrize("text", [
    "",
    ROUTE.replace("Number of violations = 0.", "Number of violations = -."),
    "\n".join(line for line in ROUTE.splitlines() if "DRT-0199" not in line),
])
def test_missing_or_garbled_router_count_fails(text):
    with pytest.raises(flow.ReportError):
        flow.drc_violations(text)
