# Flow report reading
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"


def read(route, slack):
    result = subprocess.run(
        ["bash", str(ROOT / "flow" / "run.sh"), "--read", str(CASES / route), str(CASES / slack)],
        capture_output=True, text=True, timeout=30)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_clean_run():
    code, figures = read("route_clean.log", "slack_met.rpt")
    assert code == 0
    assert figures == {
        "violations": 0,
        "setup_slack_ns": 0.1368, "hold_slack_ns": 0.0704,
        "setup_slack_slow_ns": 0.1368, "setup_slack_fast_ns": 0.1404,
        "hold_slack_slow_ns": 0.2013, "hold_slack_fast_ns": 0.0704,
    }


def test_last_route_count_and_antennas_add():
    code, figures = read("route_dirty.log", "slack_met.rpt")
    assert code == 0
    assert figures["violations"] == 5


@pytest.mark.parametrize("slack", ["slack_slow_setup.rpt", "slack_fast_setup.rpt"])
def test_worst_corner_is_negative(slack):
    code, figures = read("route_clean.log", slack)
    assert code == 0
    assert figures["setup_slack_ns"] == -0.25
    assert figures["hold_slack_ns"] == -0.03


@pytest.mark.parametrize("route, slack", [
    ("route_no_antenna.log", "slack_met.rpt"),
    ("route_no_count.log", "slack_met.rpt"),
    ("route_garbled.log", "slack_met.rpt"),
    ("route_clean.log", "slack_missing.rpt"),
    ("route_clean.log", "slack_garbled.rpt"),
    ("route_clean.log", "slack_unconstrained.rpt"),
    ("absent.log", "slack_met.rpt"),
    ("route_clean.log", "absent.rpt"),
])
def test_bad_report_fails(route, slack):
    code, figures = read(route, slack)
    assert code != 0
    assert figures == {}
