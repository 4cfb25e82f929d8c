"""Flow figures from timing and routing reports"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))
import report  # noqa: E402


def text(name):
    return (CASES / name).read_text()


def reversed_paths(report_text):
    head, *paths = report_text.split("Startpoint:")
    return head + "".join("Startpoint:" + path for path in reversed(paths))


def run(*names):
    command = [sys.executable, str(ROOT / "flow" / "report.py"), *(str(CASES / name) for name in names)]
    return subprocess.run(command, capture_output=True, text=True)


# Slack

def test_known_setup_slack():
    print("report: one setup path, 996.5825 ns")
    assert report.worst_slack(text("setup_met.rpt"), "max") == pytest.approx(996.5825)


def test_known_hold_slack():
    print("report: two hold paths, worst 0.1697 ns")
    assert report.worst_slack(text("hold_met.rpt"), "min") == pytest.approx(0.1697)


def test_negative_slack_is_kept():
    print("report: violated setup path, -0.8345 ns")
    assert report.worst_slack(text("setup_violated.rpt"), "max") == pytest.approx(-0.8345)


def test_worst_of_several_in_both_orders():
    print("report: three unequal slacks, forwards and backwards")
    forwards = text("setup_several.rpt")
    backwards = reversed_paths(forwards)
    assert backwards != forwards
    assert report.worst_slack(forwards, "max") == pytest.approx(496.2294)
    assert report.worst_slack(backwards, "max") == pytest.approx(496.2294)


def test_picoseconds_become_nanoseconds():
    print("report: slack in ps")
    assert report.worst_slack(text("setup_ps.rpt"), "max") == pytest.approx(996.5825)


@pytest.mark.parametrize("name, path_type, message", [
    ("no_paths.rpt", "max", "no path slack"),
    ("no_units.rpt", "max", "no time unit"),
    ("garbled_slack.rpt", "max", "unreadable slack"),
    ("truncated.rpt", "max", "2 paths but 1 slacks"),
    ("hold_met.rpt", "max", "path type min"),
    ("setup_met.rpt", "min", "path type max"),
])
def test_bad_timing_report_fails(name, path_type, message):
    print(f"report: {name} read as {path_type} must fail")
    with pytest.raises(ValueError, match=message):
        report.worst_slack(text(name), path_type)


def test_slack_sign_must_match_verdict():
    print("report: a negative slack marked MET must fail")
    flipped = text("setup_violated.rpt").replace("(VIOLATED)", "(MET)")
    with pytest.raises(ValueError, match="marked MET"):
        report.worst_slack(flipped, "max")


# Routing

def test_clean_route_counts_last_iteration():
    print("report: 56, 7, 13, then 0 violations")
    assert report.route_violations(text("route_clean.log")) == 0


def test_known_violation_count():
    print("report: routing ends with 3 violations")
    assert report.route_violations(text("route_dirty.log")) == 3


@pytest.mark.parametrize("name, message", [
    ("route_unfinished.log", "did not complete"),
    ("route_garbled.log", "unreadable violation count"),
])
def test_bad_route_log_fails(name, message):
    print(f"report: {name} must fail")
    with pytest.raises(ValueError, match=message):
        report.route_violations(text(name))


def test_empty_route_log_fails():
    print("report: empty route log must fail")
    with pytest.raises(ValueError, match="did not complete"):
        report.route_violations("")


# Command line

def test_command_prints_three_figures():
    print("report: command line on good reports")
    done = run("setup_several.rpt", "hold_met.rpt", "route_dirty.log")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [
        "setup_slack_ns = 496.2294",
        "hold_slack_ns = 0.1697",
        "route_violations = 3",
    ]


@pytest.mark.parametrize("names", [
    ("missing.rpt", "hold_met.rpt", "route_clean.log"),
    ("setup_met.rpt", "no_paths.rpt", "route_clean.log"),
    ("setup_met.rpt", "hold_met.rpt", "route_unfinished.log"),
])
def test_command_fails_without_figures(names):
    print(f"report: command line on {', '.join(names)} must fail")
    done = run(*names)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("flow: ")
