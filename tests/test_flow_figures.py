"""Figures of the controller flow from its reports."""

import subprocess
import sys
from pathlib import Path

import pytest

from printed import figures

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "figures.py"
CASES = ROOT / "tests" / "cases" / "flow"


def read(case):
    print("reading", case)
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case)],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def test_worst_corner_is_slow():
    result = read("slow_worse")
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["setup_slack_ns"] == pytest.approx(4.5)
    assert values["hold_slack_ns"] == pytest.approx(0.15)
    assert values["route_violations"] == 0


def test_worst_corner_is_fast():
    result = read("fast_worse")
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["setup_slack_ns"] == pytest.approx(-4.5)
    assert values["hold_slack_ns"] == pytest.approx(-0.15)
    assert values["route_violations"] == 3


@pytest.mark.parametrize("case", ["slack_missing", "slack_garbled", "slack_missing_corner",
                                  "slack_untimed", "route_missing_count", "route_garbled",
                                  "no_such_run"])
def test_bad_report_fails(case):
    result = read(case)
    assert result.returncode != 0
    assert " = " not in result.stdout
