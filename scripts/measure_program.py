#!/usr/bin/env python3

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from apemeasure import MeasureError, calibration, figure, load_run  # noqa: E402


def result_errors(reads, current):
    """Signed error of every tagged result against exact arithmetic, in amperes, in program order."""
    errors = [current(read["value"]) - read["expected"] for read in reads if read["tag"] == "result"]
    if not errors:
        raise MeasureError("the program reads out no result")
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="Whole-program figures: worst and RMS error of every result against exact arithmetic")
    parser.add_argument("schedule")
    args = parser.parse_args(argv)
    try:
        schedule, bias, times, columns, reads = load_run(args.schedule)
        full_scale = schedule["full_scale"]
        errors = result_errors(reads, calibration(reads))
        figure("worst_pct", max(abs(error) for error in errors) / full_scale * 100.0)
        figure("rms_pct", math.sqrt(sum(error * error for error in errors) / len(errors)) / full_scale * 100.0)
        figure("results", len(errors))
        figure("iref_ua", bias["iref"] * 1e6)
    except MeasureError as error:
        print(f"measure_program: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
