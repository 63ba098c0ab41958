#!/usr/bin/env python3

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from apemeasure import MeasureError, calibration, figure, load_run, sample  # noqa: E402

MEMORY_CAPACITANCE = 0.6e-12  # nominal MIM of a register, for the gate-current estimate


def pairs(reads, first_tag, second_tag, current):
    """(input, second - first) for each pair of reads, in amperes."""
    found = []
    pending = None
    for read in reads:
        if read["tag"] == first_tag:
            pending = read
        elif read["tag"] == second_tag:
            if pending is None:
                raise MeasureError(f"a {second_tag!r} read has no {first_tag!r} read before it")
            found.append((pending["expected"], current(read["value"]) - current(pending["value"]), pending, read))
            pending = None
    if not found:
        raise MeasureError(f"no {first_tag!r} and {second_tag!r} reads")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold figures: droop between two unchained reads, the held half, and the memory gate-node current")
    parser.add_argument("schedule")
    args = parser.parse_args(argv)
    try:
        schedule, bias, times, columns, reads = load_run(args.schedule, columns=2)
        full_scale = schedule["full_scale"]
        current = calibration(reads)

        droops = pairs(reads, "first", "second", current)
        figure("droop_pct", max(abs(change) for _, change, _, _ in droops) / full_scale * 100.0)
        for value, change, _, _ in droops:
            name = "neg" if value < 0 else ("pos" if value > 0 else "zero")
            figure(f"droop_{name}_pct", change / full_scale * 100.0)

        halves = pairs(reads, "chain_now", "chain_late", current)
        figure("half_hold_pct", max(abs(change) for _, change, _, _ in halves) / full_scale * 100.0)

        leak = []
        for _, _, first, second in droops:
            gate_step = sample(times, columns[1], second["time"]) - sample(times, columns[1], first["time"])
            leak.append(MEMORY_CAPACITANCE * gate_step / (second["time"] - first["time"]))
        figure("gate_current_pa", max(leak, key=abs) * 1e12)
        figure("iref_ua", bias["iref"] * 1e6)
    except MeasureError as error:
        print(f"measure_hold: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
