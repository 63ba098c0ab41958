#!/usr/bin/env python3

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from apemeasure import MeasureError, figure, load_bias, load_schedule, load_wave, run_dir  # noqa: E402


def mean(times, values, start, stop):
    """Time average by the trapezoid rule over [start, stop]."""
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the record")
    total = 0.0
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        low, high = max(t0, start), min(t1, stop)
        if high <= low:
            continue
        slope = (v1 - v0) / (t1 - t0)
        total += (high - low) * (v0 + slope * ((low + high) / 2 - t0))
    return total / (stop - start)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mean supply power over the marked window of a program")
    parser.add_argument("schedule")
    args = parser.parse_args(argv)
    try:
        folder = run_dir()
        schedule = load_schedule(args.schedule)
        marks = schedule.get("marks", {})
        if "window_start" not in marks or "window_end" not in marks:
            raise MeasureError("the program marks no power window")
        supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not supply > 0:
            raise MeasureError("SIGNOFF_VDD is not set")
        bias = load_bias(os.path.join(folder, "bias.txt"))
        times, columns = load_wave(os.path.join(folder, "wave.txt"))
        if len(columns) < 2:
            raise MeasureError("wave.txt has no supply current column")
        # ngspice counts current into the source's positive node, so the supply current is its negative
        drawn = -mean(times, columns[1], marks["window_start"]["start"], marks["window_end"]["start"])
        if drawn <= 0:
            raise MeasureError(f"mean supply current {drawn:.4g} A is not positive")
        figure("avg_uw", drawn * supply * 1e6)
        figure("avg_ua", drawn * 1e6)
        figure("iref_ua", bias["iref"] * 1e6)
    except MeasureError as error:
        print(f"measure_power: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
