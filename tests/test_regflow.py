# ------------------------------------------------------------------------------
# test_regflow.py  tests of the register flow's report readers
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import regflow  # noqa: E402

CASES = ROOT / "tests" / "cases"
TIMING = (CASES / "regflow_timing.rpt").read_text()
ROUTE = (CASES / "regflow_route.log").read_text()


def path(slack):
    """One path of report_checks, cut to its slack line."""
    return f"Startpoint: a\nEndpoint: b\n---------\n          {slack:.2f}   slack ({'MET' if slack >= 0 else 'VIOLATED'})\n"


def report(sections):
    """A timing.rpt of sections {(check, corner): [slacks]}."""
    return "".join(f"==== {c} {k}\n" + "\n".join(path(s) for s in v) for (c, k), v in sections.items())


def full(**changes):
    sections = {(c, k): [5.0] for c in ("setup", "hold") for k in ("slow", "fast")}
    sections.update(changes)
    return sections


#---- slack ------------------------------------------------------------------------------
def test_known_report():
    slacks = regflow.worst_slacks(TIMING)
    assert slacks == {("setup", "slow"): 29.38, ("hold", "slow"): 0.38,
                      ("setup", "fast"): 29.50, ("hold", "fast"): 0.10}


def test_worst_path_in_either_order():
    for order in ([0.4, -0.2], [-0.2, 0.4]):
        slacks = regflow.worst_slacks(report(full() | {("hold", "fast"): order}))
        assert slacks[("hold", "fast")] == pytest.approx(-0.2)
        assert slacks[("hold", "slow")] == pytest.approx(5.0)


def test_sections_kept_apart():
    slacks = regflow.worst_slacks(report(full() | {("setup", "slow"): [1.5], ("setup", "fast"): [2.5]}))
    assert slacks[("setup", "slow")] == 1.5 and slacks[("setup", "fast")] == 2.5


def test_missing_section_fails():
    sections = full()
    del sections[("hold", "slow")]
    with pytest.raises(ValueError, match="hold slow"):
        regflow.worst_slacks(report(sections))


def test_section_without_path_fails():
    text = report(full()).replace("==== hold fast\n", "==== hold fast\nNo paths found.\n==== spare x\n")
    with pytest.raises(ValueError, match="no path in the hold report at fast"):
        regflow.worst_slacks(text)


def test_garbled_slack_fails():
    with pytest.raises(ValueError):
        regflow.worst_slacks(TIMING.replace("29.38   slack", "29.3.8   slack"))
    with pytest.raises(ValueError):
        regflow.worst_slacks("")


def test_repeated_section_fails():
    text = report(full()) + report({("setup", "slow"): [1.0]})
    with pytest.raises(ValueError, match="twice"):
        regflow.worst_slacks(text)


#---- routing violations -------------------------------------------------------------------
def test_known_route_log():
    assert regflow.route_violations(ROUTE, "") == 0


def test_last_counts_are_taken():
    log = ROUTE.replace("Number of violations = 0.", "Number of violations = 2.")
    log = log + "[INFO ANT-0002] Found 3 net violations.\n"
    drc = "violation type: Short\n  srcs: net:a net:b\nviolation type: Metal2.a\n  srcs: net:c\n"
    assert regflow.route_violations(log, drc) == 5


def test_drc_report_disagreeing_fails():
    with pytest.raises(ValueError, match="lists 1"):
        regflow.route_violations(ROUTE, "violation type: Short\n")


def test_missing_counts_fail():
    with pytest.raises(ValueError, match="router count"):
        regflow.route_violations(ROUTE.replace("DRT-0199", "DRT-0000"), "")
    with pytest.raises(ValueError, match="antenna count"):
        regflow.route_violations(ROUTE.replace("ANT-0002", "ANT-0000"), "")
    with pytest.raises(ValueError):
        regflow.route_violations("", "")


def test_garbled_count_fails():
    with pytest.raises(ValueError):
        regflow.route_violations(ROUTE.replace("violations = 0.", "violations = zero."), "")
