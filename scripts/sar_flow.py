#!/usr/bin/env python3

import argparse
import json
import math
import os
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = os.path.join(ROOT, "flow", "ape_sar")
STEPS = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]
FOLDER = os.path.join("ihp-sg13g2", "ape_sar", "base")   # under each of the flow's logs, reports and results
CHECKS_STEM = "7_final_checks"


class FlowError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text!r} is not a finite number")
    return value


# FINAL CHECKS LOG

def sections(text):
    """The lines under each '== NAME' marker of the final checks, up to '== end'."""
    found = {}
    current = None
    for line in text.splitlines():
        if line.startswith("== "):
            current = line[3:].strip()
            if current == "end":
                return found
            if current in found:
                raise FlowError(f"section {current!r} appears twice")
            found[current] = []
        elif current is not None:
            found[current].append(line)
    raise FlowError("the final checks stop before '== end'")


def worst_slack(lines, name):
    """Least slack over the path groups of a slack_only report."""
    slacks = []
    for line in lines:
        words = line.split()
        if not words or set(line.strip()) == {"-"} or words == ["Group", "Slack"]:
            continue
        if len(words) != 2:
            raise FlowError(f"{name}: unparsed line {line!r}")
        slacks.append(number(words[1], f"{name}, group {words[0]}"))
    if not slacks:
        raise FlowError(f"{name}: no path group")
    return min(slacks)


def antenna_counts(lines):
    """Violating nets and pins of check_antennas."""
    counts = {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        if (len(words) == 6 and words[:2] in (["[INFO", "ANT-0002]"], ["[INFO", "ANT-0001]"])
                and words[2] == "Found" and words[5] == "violations."):
            kind = words[4]
            if kind in counts:
                raise FlowError(f"antennas: two counts of {kind} violations")
            counts[kind] = int(number(words[3], f"antennas, {kind}"))
        else:
            raise FlowError(f"antennas: unparsed line {line!r}")
    if set(counts) != {"net", "pin"}:
        raise FlowError("antennas: the net or the pin count is missing")
    if counts["pin"] < counts["net"]:
        raise FlowError("antennas: fewer violating pins than nets")
    return counts["net"], counts["pin"]


def read_checks(text, corners=CORNERS):
    found = sections(text)
    slacks = {}
    for check in ("setup", "hold"):
        for corner in corners:
            name = f"{check} {corner}"
            if name not in found:
                raise FlowError(f"no {name} section")
            slacks[check, corner] = worst_slack(found[name], name)
    if "antennas" not in found:
        raise FlowError("no antennas section")
    nets, _ = antenna_counts(found["antennas"])
    return slacks, nets


# DETAILED ROUTING REPORTS

def drc_count(report, metrics):
    """Violations left by the detailed router: its DRC report, which must agree with its metrics."""
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"DRC report: unparsed line {line!r}")
    try:
        recorded = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise FlowError("routing metrics: no detailedroute__route__drc_errors") from None
    if not isinstance(recorded, int) or recorded != count:
        raise FlowError(f"DRC report holds {count} violations, routing metrics {recorded!r}")
    return count


# FIGURES

def figures(checks_text, drc_report, route_metrics, corners=CORNERS):
    slacks, antennas = read_checks(checks_text, corners)
    return {
        "violations": drc_count(drc_report, route_metrics) + antennas,
        "setup_slack_ns": min(slacks["setup", corner] for corner in corners),
        "hold_slack_ns": min(slacks["hold", corner] for corner in corners),
    }, slacks


def read_work(work):
    def text(*parts):
        path = os.path.join(work, parts[0], FOLDER, *parts[1:])
        try:
            with open(path) as handle:
                return handle.read()
        except OSError as error:
            raise FlowError(f"cannot read {path}: {error.strerror}") from None
    return figures(text("logs", CHECKS_STEM + ".log"), text("reports", "5_route_drc.rpt"),
                   text("logs", "5_2_route.json"))


# FLOW

def run_flow(work, flow_home, log):
    # The flow's own make must not join a parent's job server, which would run its tools side by side
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    command = ["make", "-f", os.path.join(flow_home, "Makefile"), f"FLOW_HOME={flow_home}",
               f"DESIGN_CONFIG={os.path.join(DESIGN, 'config.mk')}", f"WORK_HOME={work}", "NUM_CORES=1"]
    steps = [[step] for step in STEPS]
    steps.append(["run", f"RUN_SCRIPT={os.path.join(DESIGN, 'final_checks.tcl')}", f"RUN_LOG_NAME_STEM={CHECKS_STEM}"])
    with open(log, "w") as handle:
        for step in steps:
            handle.write(f"\n== make {' '.join(step)}\n")
            handle.flush()
            result = subprocess.run(command + step, stdout=handle, stderr=subprocess.STDOUT, env=environment,
                                    cwd=work)
            if result.returncode != 0:
                raise FlowError(f"make {step[0]} failed (exit {result.returncode}), see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Search logic through the kit's stock OpenROAD flow")
    parser.add_argument("--read", metavar="WORK", help="only read the reports of a finished run in WORK")
    args = parser.parse_args(argv)
    try:
        if args.read:
            work = args.read
        else:
            flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
            if not os.path.isfile(os.path.join(flow_home, "Makefile")):
                raise FlowError(f"no flow Makefile under {flow_home}")
            work = os.path.join(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build"), "sar_flow")
            shutil.rmtree(work, ignore_errors=True)
            os.makedirs(work)
            started = time.monotonic()
            run_flow(work, flow_home, os.path.join(work, "flow.log"))
            children = resource.getrusage(resource.RUSAGE_CHILDREN)
            print(f"sar_flow: wall {time.monotonic() - started:.0f} s, "
                  f"cpu {children.ru_utime + children.ru_stime:.0f} s", file=sys.stderr)
        values, slacks = read_work(work)
    except FlowError as error:
        print(f"sar_flow: {error}", file=sys.stderr)
        return 1

    for (check, corner), slack in sorted(slacks.items()):
        print(f"sar_flow: {check} slack at {corner} {slack:.4f} ns", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:g}" if name == "violations" else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
