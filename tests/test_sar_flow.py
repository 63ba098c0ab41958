import os
import subprocess
import sys

import pytest

import sar_flow
from sar_flow import FlowError, drc_count, figures, read_checks

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "sar_flow")
SCRIPT = os.path.join(os.path.dirname(sar_flow.__file__), "sar_flow.py")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


CHECKS = case("final_checks.log")
DRC = case("5_route_drc.rpt")
METRICS = case("5_2_route.json")
CLEAN_METRICS = '{"detailedroute__route__drc_errors": 0}'


def checks_log(slacks, nets=0, pins=0):
    """A final checks log; slacks maps (check, corner) to the slacks of its path groups in order."""
    lines = ["read_db 6_final.odb"]
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            lines += [f"== {check} {corner}", "Group                                    Slack", "-" * 46]
            lines += [f"group{index:<20} {slack:16.4f}" for index, slack in enumerate(slacks[check, corner])]
            lines.append("")
    lines += ["== antennas", f"[INFO ANT-0002] Found {nets} net violations.",
              f"[INFO ANT-0001] Found {pins} pin violations.", "== end"]
    return "\n".join(lines) + "\n"


def even(setup=(5.0,), hold=(1.0,)):
    return {(check, corner): list(values) for corner in ("slow", "fast")
            for check, values in (("setup", setup), ("hold", hold))}


def test_routed_run_reads_its_known_figures():
    values, slacks = figures(CHECKS, "", CLEAN_METRICS)
    assert values == {"violations": 0, "setup_slack_ns": 399.1291, "hold_slack_ns": 0.1728}
    assert slacks["hold", "slow"] == 0.4179 and slacks["setup", "fast"] == 399.6441


def test_route_violations_and_antennas_add_up():
    assert drc_count(DRC, METRICS) == 3
    text = CHECKS.replace("Found 0 net", "Found 2 net").replace("Found 0 pin", "Found 4 pin")
    assert figures(text, DRC, METRICS)[0]["violations"] == 5


@pytest.mark.parametrize("check", ["setup", "hold"])
@pytest.mark.parametrize("late", ["slow", "fast"])
def test_worst_corner_wins_in_either_order(check, late):
    slacks = even()
    slacks[check, late] = [0.25]
    other = {"setup": "hold", "hold": "setup"}[check]
    values = figures(checks_log(slacks), "", CLEAN_METRICS)[0]
    assert values[f"{check}_slack_ns"] == 0.25
    assert values[f"{other}_slack_ns"] == {"setup": 5.0, "hold": 1.0}[other]


@pytest.mark.parametrize("groups", [[-0.125, 3.5], [3.5, -0.125]])
def test_worst_group_wins_and_keeps_its_sign(groups):
    values = figures(checks_log(even(hold=groups)), "", CLEAN_METRICS)[0]
    assert values["hold_slack_ns"] == -0.125


@pytest.mark.parametrize("change", [
    ("== end\n", ""),
    ("== hold fast\n", "== hold typical\n"),
    ("0.1728", "INF"),
    ("0.1728", "0.17x"),
    ("clk                                     0.1728", "clk 0.1728 ns"),
    ("[INFO ANT-0001] Found 0 pin violations.\n", ""),
    ("Found 0 net violations.", "Found some net violations."),
    ("[INFO ANT-0002]", "[WARNING ANT-0013] No THICKNESS\n[INFO ANT-0002]"),
])
def test_garbled_checks_fail(change):
    text = CHECKS.replace(*change)
    assert text != CHECKS
    with pytest.raises(FlowError):
        read_checks(text)


def test_a_section_without_groups_fails():
    with pytest.raises(FlowError):
        read_checks(checks_log(even(hold=())))


@pytest.mark.parametrize("report, metrics", [
    (DRC, CLEAN_METRICS),
    ("", METRICS),
    (DRC.replace("violation type:", "violation kind:", 1), METRICS),
    (DRC, "{}"),
    (DRC, METRICS[:40]),
])
def test_route_reports_that_disagree_or_are_garbled_fail(report, metrics):
    with pytest.raises(FlowError):
        drc_count(report, metrics)


def write_work(folder, checks=CHECKS, drc=DRC, metrics=METRICS, skip=None):
    files = {("logs", "7_final_checks.log"): checks, ("reports", "5_route_drc.rpt"): drc,
             ("logs", "5_2_route.json"): metrics}
    for (kind, name), text in files.items():
        if name == skip:
            continue
        path = os.path.join(folder, kind, "ihp-sg13g2", "ape_sar", "base")
        os.makedirs(path, exist_ok=True)
        with open(os.path.join(path, name), "w") as handle:
            handle.write(text)


def read(folder):
    result = subprocess.run([sys.executable, SCRIPT, "--read", str(folder)], capture_output=True, text=True)
    return result.returncode, result.stdout


def test_script_prints_exactly_the_three_figures(tmp_path):
    write_work(tmp_path)
    code, output = read(tmp_path)
    assert code == 0
    assert output.splitlines() == ["violations = 3", "setup_slack_ns = 399.1291", "hold_slack_ns = 0.1728"]


@pytest.mark.parametrize("missing", ["7_final_checks.log", "5_route_drc.rpt", "5_2_route.json"])
def test_script_fails_on_a_missing_report(tmp_path, missing):
    write_work(tmp_path, skip=missing)
    code, output = read(tmp_path)
    assert code != 0 and output == ""


def test_script_fails_on_a_garbled_report(tmp_path):
    write_work(tmp_path, checks=CHECKS.replace("399.1291", "399.12.91"))
    code, output = read(tmp_path)
    assert code != 0 and output == ""
