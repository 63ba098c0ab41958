#!/usr/bin/env python3

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from apemeasure import MeasureError, calibration, figure, load_run  # noqa: E402

FACTORS = {"half": 0.5, "quarter": 0.25, "eighth": 0.125}


def groups(reads, current):
    """One entry per A write: the input, y_A and y_B at each factor, in amperes."""
    found = []
    for read in reads:
        if read["tag"] == "a":
            found.append({"input": read["expected"], "a": current(read["value"])})
        elif read["tag"] in FACTORS:
            if not found:
                raise MeasureError(f"a {read['tag']} read comes before any A read")
            found[-1][read["tag"]] = current(read["value"])
    for group in found:
        missing = [tag for tag in FACTORS if tag not in group]
        if missing:
            raise MeasureError(f"input {group['input']:g} A has no {', '.join(missing)} read")
    return found


def factor_errors(found, tag, offset_free=False):
    """Largest |y_B - k y_A| / |k y_A| over the non-zero inputs, in %."""
    factor = FACTORS[tag]
    zero = [group for group in found if group["input"] == 0.0]
    if offset_free and not zero:
        raise MeasureError("no zero input for the offset-free figure")
    worst = None
    for group in found:
        if group["input"] == 0.0:
            continue
        a, b = group["a"], group[tag]
        if offset_free:
            a -= zero[0]["a"]
            b -= zero[0][tag]
        ideal = factor * a
        if ideal == 0.0:
            raise MeasureError("an ideal output of zero")
        error = abs(b - ideal) / abs(ideal) * 100.0
        worst = error if worst is None else max(worst, error)
    if worst is None:
        raise MeasureError("no non-zero input")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Multiplier figures: error of B = k A at each factor, with and without the output offset")
    parser.add_argument("schedule")
    args = parser.parse_args(argv)
    try:
        _, bias, _, _, reads = load_run(args.schedule)
        found = groups(reads, calibration(reads))
        for tag in FACTORS:
            figure(f"error_{tag}_pct", factor_errors(found, tag))
            figure(f"error_{tag}_offset_free_pct", factor_errors(found, tag, offset_free=True))
        zero = [group for group in found if group["input"] == 0.0]
        if zero:
            figure("offset_eighth_na", zero[0]["eighth"] * 1e9)
        figure("iref_ua", bias["iref"] * 1e6)
    except MeasureError as error:
        print(f"measure_multiply: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
