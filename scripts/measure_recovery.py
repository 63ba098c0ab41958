#!/usr/bin/env python3

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from apemeasure import MeasureError, figure, load_bias, load_schedule, load_wave, run_dir, sample  # noqa: E402

COARSE_SAMPLE = 120e-9   # into the instruction
SETTLED = 0.9            # share of the reference instruction at which J is taken as settled


def recovery_errors(schedule, times, current):
    """Distance of J at each judged instruction's coarse sample from J at the end of the idle, in % of J."""
    marks = schedule.get("marks", {})
    if "reference" not in marks:
        raise MeasureError("the program marks no reference instruction")
    reference = marks["reference"]
    settled = sample(times, current, reference["start"] + SETTLED * reference["length"])
    if settled == 0:
        raise MeasureError("J at the reference is zero")
    judged = {name[len("judge_"):]: mark for name, mark in marks.items() if name.startswith("judge_")}
    if not judged:
        raise MeasureError("the program marks no judged instruction")
    return {name: (sample(times, current, mark["start"] + COARSE_SAMPLE) - settled) / settled * 100.0
            for name, mark in judged.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Recovery of J at the coarse sample after idle and busy instructions")
    parser.add_argument("schedule")
    args = parser.parse_args(argv)
    try:
        folder = run_dir()
        schedule = load_schedule(args.schedule)
        bias = load_bias(os.path.join(folder, "bias.txt"))
        times, columns = load_wave(os.path.join(folder, "wave.txt"))
        if len(columns) < 2:
            raise MeasureError("wave.txt has no J column")
        errors = recovery_errors(schedule, times, columns[1])
        for name, error in sorted(errors.items()):
            figure(f"{name}_pct", error)
        figure("j_error_pct", max(abs(error) for error in errors.values()))
        figure("iref_ua", bias["iref"] * 1e6)
    except MeasureError as error:
        print(f"measure_recovery: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
