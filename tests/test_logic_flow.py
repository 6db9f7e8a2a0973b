# ---------------------------------------------------------------------------
# test_logic_flow.py   Report parsing of the logic flow bench
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches")]
import logic_flow  # noqa: E402
from logic_flow import FlowError  # noqa: E402


def timing(setup, hold, bare=0):
    return (
        "[INFO ODB-0227] LEF file: sky130_fd_sc_hd.tlef, created 13 layers\n"
        f"unannotated loaded nets {bare}\n"
        f"worst slack max {setup}\n"
        f"worst slack min {hold}\n"
    )


def route_log(violations, complete=True):
    text = (
        "[INFO DRT-0195] Start 0th optimization iteration.\n"
        "    Completing 100% with 71 violations.\n"
        "[INFO DRT-0199]   Number of violations = 71.\n"
        "[INFO DRT-0195] Start 1st optimization iteration.\n"
        f"[INFO DRT-0199]   Number of violations = {violations}.\n"
    )
    if complete:
        text += "[INFO DRT-0198] Complete detail routing.\nTotal wire length = 5054 um.\n"
    return text


def drc_report(entries):
    return "".join(
        "violation type: Short\n"
        "\tsrcs: net:_045_ net:net27\n"
        f"\tbbox = (9.8200, {20 + entry}.1600) - (9.9600, {20 + entry}.3100) on Layer met1\n"
        for entry in range(entries)
    )


# ===========================================================================
# Slack
# ===========================================================================

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_whichever_corner_comes_first(order):
    texts = {"slow": timing("14.1456", "0.6925"), "fast": timing("21.5789", "0.2438")}
    result = logic_flow.worst({corner: texts[corner] for corner in order})
    assert result["setup"] == (pytest.approx(14.1456), "slow")
    assert result["hold"] == (pytest.approx(0.2438), "fast")


def test_negative_slack_stays_negative():
    result = logic_flow.worst({"slow": timing("-0.3120", "0.5000"), "fast": timing("2.0000", "-0.0150")})
    assert result["setup"] == (pytest.approx(-0.312), "slow")
    assert result["hold"] == (pytest.approx(-0.015), "fast")


@pytest.mark.parametrize("text", [
    None,
    "",
    timing("INF", "0.2"),
    timing("abc", "0.2"),
    timing("1.0", "0.2").replace("worst slack min 0.2\n", ""),
    timing("1.0", "0.2") + "worst slack max 0.5\n",
])
def test_missing_or_garbled_timing_fails(text):
    with pytest.raises(FlowError):
        logic_flow.worst({"slow": timing("1.0", "0.2"), "fast": text})


def test_nets_without_parasitics_fail():
    with pytest.raises(FlowError, match="no parasitics"):
        logic_flow.slacks(timing("1.0", "0.2", bare=3), "slow")


def test_no_corner_fails():
    with pytest.raises(FlowError):
        logic_flow.worst({})


# ===========================================================================
# Violations
# ===========================================================================

def test_drc_count_from_report():
    assert logic_flow.drc_count(drc_report(3), route_log(3)) == 3


def test_clean_route_leaves_empty_report():
    assert logic_flow.drc_count("", route_log(0)) == 0


@pytest.mark.parametrize("report, log", [
    (None, route_log(0)),
    ("", None),
    ("", route_log(0, complete=False)),
    (drc_report(2), route_log(3)),
    (drc_report(1) + "Segmentation fault\n", route_log(1)),
])
def test_missing_or_garbled_drc_fails(report, log):
    with pytest.raises(FlowError):
        logic_flow.drc_count(report, log)


def test_antenna_and_unrouted_counts():
    text = (
        "[INFO ANT-0002] Found 2 net violations.\n"
        "[INFO ANT-0001] Found 5 pin violations.\n"
        "unrouted nets 1\n"
    )
    assert logic_flow.antenna_count(text) == 2
    assert logic_flow.unrouted_count(text) == 1


@pytest.mark.parametrize("text", [
    None,
    "[INFO ANT-0001] Found 0 pin violations.\n",
    "[INFO ANT-0002] Found some net violations.\n",
    "[INFO ANT-0002] Found 1.5 net violations.\n",
])
def test_missing_or_garbled_antenna_report_fails(text):
    with pytest.raises(FlowError):
        logic_flow.antenna_count(text)


def test_missing_unrouted_count_fails():
    with pytest.raises(FlowError):
        logic_flow.unrouted_count("[INFO ANT-0002] Found 0 net violations.\n")
