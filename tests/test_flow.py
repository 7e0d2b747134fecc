import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "run.py"
spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

# ROUTING EXCERPTS
# Taken from this flow's detailed router, stopped after two iterations on the sequencer
ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 22 violations.
[INFO DRT-0199]   Number of violations = 22.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 4 violations.
[INFO DRT-0199]   Number of violations = 4.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 5 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 2 pin violations.
"""

DRC_REPORT = """\
violation type: Metal Spacing
\tsrcs: net:clknet_2_1__leaf_dclk
\tbbox = (32.2850, 20.6850) - (32.5750, 20.7800) on Layer met1
violation type: Metal Spacing
\tsrcs: net:net30
\tbbox = (24.4700, 53.4350) - (24.6800, 53.4800) on Layer met1
violation type: Short
\tsrcs: net:_029_ net:net30
\tbbox = (24.5400, 53.2050) - (24.6800, 53.2300) on Layer met1
violation type: Short
\tsrcs: net:_029_ net:net30
\tbbox = (24.4700, 53.2050) - (24.6800, 53.2300) on Layer met1
"""

STA_OUTPUT = """\
CHECK BEGIN
CHECK END
worst slack max 1.6582
worst slack min 0.2160
"""


# ROUTING
def test_route_takes_the_last_iteration():
    assert flow.route_violations(ROUTE_LOG, DRC_REPORT) == 4


def test_route_takes_the_last_iteration_when_it_rises():
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0199]   Number of violations = 4.\n"
    assert flow.route_violations(log, DRC_REPORT) == 4


def test_route_clean():
    log = "[INFO DRT-0199]   Number of violations = 3.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.route_violations(log, "") == 0


def test_route_report_must_agree_with_the_log():
    with pytest.raises(flow.FlowError):
        flow.route_violations(ROUTE_LOG, "")
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0199]   Number of violations = 0.\n", DRC_REPORT)


def test_route_without_a_result_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n", "")
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0199]   Number of violations = many.\n", "")


# ANTENNA
def test_antenna_takes_the_last_check():
    assert flow.antenna_violations(ROUTE_LOG) == 2
    reversed_log = ROUTE_LOG.replace("Found 5 pin", "Found 1 pin").replace("Found 2 pin", "Found 6 pin")
    assert flow.antenna_violations(reversed_log) == 6


def test_antenna_without_a_check_fails():
    with pytest.raises(flow.FlowError):
        flow.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


# TIMING
def test_slacks_known_answer():
    assert flow.worst_slacks(STA_OUTPUT) == (1.6582, 0.2160)


def test_slacks_keep_their_sign_and_order():
    output = STA_OUTPUT.replace("max 1.6582", "max -0.0310").replace("min 0.2160", "min 2.5000")
    assert flow.worst_slacks(output) == (-0.0310, 2.5)


def test_slacks_fail_on_a_constraint_warning():
    output = STA_OUTPUT.replace("CHECK END", "Warning: There are 3 unconstrained endpoints.\nCHECK END")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(output)


@pytest.mark.parametrize("broken", [
    STA_OUTPUT.replace("CHECK BEGIN\nCHECK END\n", ""),
    STA_OUTPUT.replace("worst slack min 0.2160\n", ""),
    STA_OUTPUT + "worst slack min 0.3000\n",
    STA_OUTPUT.replace("1.6582", "INF"),
    STA_OUTPUT.replace("0.2160", "-inf"),
    STA_OUTPUT.replace("0.2160", "0.21.6"),
    "",
])
def test_slacks_fail_on_a_broken_report(broken):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(broken)


def test_flow_environment_drops_the_parent_make_and_sets_home(tmp_path):
    parent = {"PATH": "/usr/bin", "MAKEFLAGS": " -j2 --output-sync=target", "MAKELEVEL": "2", "MFLAGS": "-j2",
              "HOME": ""}
    environment = flow.flow_environment(parent, tmp_path)
    assert environment == {"PATH": "/usr/bin", "HOME": str(tmp_path)}
