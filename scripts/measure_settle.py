#!/usr/bin/env python3

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from apemeasure import MeasureError, calibration, figure, load_run  # noqa: E402


def tagged(reads, tag, current):
    found = [read for read in reads if read["tag"] == tag]
    if len(found) != 1:
        raise MeasureError(f"expected one read tagged {tag!r}, found {len(found)}")
    return current(found[0]["value"])


def settle_errors(reads, current):
    """Short write minus long write, for the rising and the falling step, in amperes."""
    return {direction: tagged(reads, f"short_{direction}", current) - tagged(reads, f"long_{direction}", current)
            for direction in ("up", "down")}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write settling: a 250 ns write against a 2 us write of the same full-scale step")
    parser.add_argument("schedule")
    args = parser.parse_args(argv)
    try:
        schedule, bias, _, _, reads = load_run(args.schedule)
        full_scale = schedule["full_scale"]
        errors = settle_errors(reads, calibration(reads))
        figure("error_pct", max(abs(value) for value in errors.values()) / full_scale * 100.0)
        figure("error_up_pct", errors["up"] / full_scale * 100.0)
        figure("error_down_pct", errors["down"] / full_scale * 100.0)
        figure("iref_ua", bias["iref"] * 1e6)
    except MeasureError as error:
        print(f"measure_settle: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
