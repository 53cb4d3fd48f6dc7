"""Routed figures of the flow, flow/figures.py."""

import subprocess
import sys

import pytest

from conftest import CASES, ROOT

SCRIPT = ROOT / "flow" / "figures.py"


def run_figures(*cases):
    arguments = [str(CASES / case) for case in cases]
    return subprocess.run([sys.executable, str(SCRIPT), *arguments],
                          capture_output=True, text=True, timeout=30)


@pytest.mark.parametrize("order", [("flow_slack_slow.rpt", "flow_slack_fast.rpt"),
                                   ("flow_slack_fast.rpt", "flow_slack_slow.rpt")])
def test_worst_of_both_corners(order):
    # Setup binds at slow and hold at fast, and the hold slack is negative
    result = run_figures("flow_route.json", *order)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_ns = 2.5000",
        "hold_slack_ns = -0.0420",
        "violations = 3",
    ]


@pytest.mark.parametrize("cases", [
    ("flow_route.json", "flow_slack_slow.rpt", "flow_slack_unconstrained.rpt"),
    ("flow_route.json", "flow_slack_slow.rpt", "flow_slack_cut.rpt"),
    ("flow_route.json", "flow_slack_garbled.rpt", "flow_slack_fast.rpt"),
    ("flow_route.json", "flow_slack_slow.rpt", "flow_slack_missing.rpt"),
    ("flow_route.json", "flow_slack_slow.rpt", "flow_slack_slow.rpt"),
    ("flow_route_no_antenna.json", "flow_slack_slow.rpt", "flow_slack_fast.rpt"),
    ("flow_route_missing.json", "flow_slack_slow.rpt", "flow_slack_fast.rpt"),
    ("flow_slack_cut.rpt", "flow_slack_slow.rpt", "flow_slack_fast.rpt"),
    ("flow_route.json",),
])
def test_fails_on_bad_reports(cases):
    result = run_figures(*cases)
    assert result.returncode != 0
    assert result.stdout == ""
