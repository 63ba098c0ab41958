#!/usr/bin/env python3

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from apemeasure import MeasureError, calibration, figure, load_run  # noqa: E402

FACTORS = {"half": 0.5, "quarter": 0.25, "eighth": 0.125}
PROBES = {f"probe_{tag}": factor for tag, factor in FACTORS.items()}


def groups(reads, current, first="a", tags=FACTORS, optional=()):
    """One entry per A read: the input, y_A and the reads that follow it, in amperes."""
    found = []
    for read in reads:
        if read["tag"] == first:
            found.append({"input": read["expected"], "a": current(read["value"])})
        elif read["tag"] in tags or read["tag"] in optional:
            if not found:
                raise MeasureError(f"a {read['tag']} read comes before any {first} read")
            found[-1][read["tag"]] = current(read["value"])
    for group in found:
        missing = [tag for tag in tags if tag not in group]
        if missing:
            raise MeasureError(f"input {group['input']:g} A has no {', '.join(missing)} read")
    return found


def factor_errors(found, tag, factor, offset_free=False, sign=1.0):
    """Largest |y - sign k y_A| / |k y_A| over the non-zero inputs, in %.

    A register written from the multiplier holds k A (sign +1); the multiplier read straight onto the
    bus reads like a register holding -k A (sign -1).
    """
    zero = [group for group in found if group["input"] == 0.0]
    if offset_free and not zero:
        raise MeasureError("no zero input for the offset-free figure")
    worst = None
    for group in found:
        if group["input"] == 0.0:
            continue
        if tag not in group:
            raise MeasureError(f"input {group['input']:g} A has no {tag} read")
        a, b = group["a"], group[tag]
        if offset_free:
            a -= zero[0]["a"]
            b -= zero[0][tag]
        ideal = sign * factor * a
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
        current = calibration(reads)
        found = groups(reads, current, optional=PROBES)
        for tag, factor in FACTORS.items():
            figure(f"error_{tag}_pct", factor_errors(found, tag, factor))
            figure(f"error_{tag}_offset_free_pct", factor_errors(found, tag, factor, offset_free=True))
        zero = [group for group in found if group["input"] == 0.0]
        if zero:
            figure("offset_eighth_na", zero[0]["eighth"] * 1e9)

        # MULTIPLIER ALONE
        if all(any(tag in group for group in found) for tag in PROBES):
            for tag, factor in PROBES.items():
                figure(f"{tag}_error_pct", factor_errors(found, tag, factor, sign=-1.0))
            if zero:
                figure("probe_offset_eighth_na", zero[0]["probe_eighth"] * 1e9)

        # FIRST MULTIPLY AFTER IDLE
        idle = groups(reads, current, first="idle_a", tags={"idle_eighth": 0.125})
        if idle:
            figure("idle_error_eighth_pct", factor_errors(idle, "idle_eighth", 0.125))
        figure("iref_ua", bias["iref"] * 1e6)
    except MeasureError as error:
        print(f"measure_multiply: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
