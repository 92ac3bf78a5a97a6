import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "run.sh"


def read_reports(case):
    return subprocess.run([str(SCRIPT), "--report", str(CASES / case)],
                          capture_output=True, text=True, timeout=60)


def figures(text):
    found = dict(re.findall(r"^(\w+) = (\S+)$", text, flags=re.MULTILINE))
    assert sorted(found) == ["drc_violations", "hold_slack_ns", "setup_slack_ns"], text
    return found


def test_worst_setup_at_slow_and_hold_at_fast():
    result = read_reports("flow_slow_worst")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert float(found["setup_slack_ns"]) == pytest.approx(11.2608)
    assert float(found["hold_slack_ns"]) == pytest.approx(0.2275)
    assert found["drc_violations"] == "0"


def test_worst_setup_at_fast_and_hold_at_slow():
    result = read_reports("flow_fast_worst")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert float(found["setup_slack_ns"]) == pytest.approx(-1.25)
    assert float(found["hold_slack_ns"]) == pytest.approx(-0.03)
    assert found["drc_violations"] == "3"


@pytest.mark.parametrize("case", [
    "flow_missing_report",
    "flow_garbled_slack",
    "flow_garbled_route",
    "flow_swapped_report",
    "flow_unrouted",
    "flow_unconstrained",
])
def test_unreadable_reports_fail(case):
    result = read_reports(case)
    assert result.returncode != 0
    assert "slack_ns" not in result.stdout
    assert "drc_violations" not in result.stdout


def test_missing_folder_fails(tmp_path):
    result = subprocess.run([str(SCRIPT), "--report", str(tmp_path / "absent")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
