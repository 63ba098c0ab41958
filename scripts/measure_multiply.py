#!/usr/bin/env python3

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from apemeasure import MeasureError, calibration, figure, load_run  # noqa: E402

FACTORS = {"half": 0.5, "quarter": 0.25, "eighth": 0.125}
PROBES = {f"probe_{tag}": factor for tag, factor in FACTORS.items()}


def groups(reads, current, first="a", tags=FACTORS, optional=()):
    """One entry per A read: the input, y_A and the reads that follow it, in amperes.

    An A read may be followed by every factor (one write, three reads) or by one (a fresh source write before
    each factor); either way every input must be read at every factor.
    """
    found = []
    for read in reads:
        if read["tag"] == first:
            found.append({"input": read["expected"], "a": current(read["value"])})
        elif read["tag"] in tags or read["tag"] in optional:
            if not found:
                raise MeasureError(f"a {read['tag']} read comes before any {first} read")
            if read["tag"] in found[-1]:
                raise MeasureError(f"two {read['tag']} reads follow one {first} read")
            found[-1][read["tag"]] = current(read["value"])
    inputs = sorted({group["input"] for group in found})
    for value in inputs:
        missing = [tag for tag in tags if not any(tag in group and group["input"] == value for group in found)]
        if missing:
            raise MeasureError(f"input {value:g} A has no {', '.join(missing)} read")
    return found


def zero_group(found, tag):
    zero = [group for group in found if group["input"] == 0.0 and tag in group]
    return zero[0] if zero else None


def input_errors(found, tag, factor, sign=1.0):
    """(input, y - sign k y_A) for every input read at this factor, in amperes."""
    rows = []
    for group in found:
        if tag in group:
            if any(value == group["input"] for value, _ in rows):
                raise MeasureError(f"input {group['input']:g} A is read twice at {tag}")
            rows.append((group["input"], group[tag] - sign * factor * group["a"]))
    if not rows:
        raise MeasureError(f"no {tag} read")
    return rows


def factor_errors(found, tag, factor, offset_free=False, sign=1.0):
    """Largest |y - sign k y_A| / |k y_A| over the non-zero inputs, in %.

    A register written from the multiplier holds k A (sign +1); the multiplier read straight onto the
    bus reads like a register holding -k A (sign -1).
    """
    zero = zero_group(found, tag)
    if offset_free and zero is None:
        raise MeasureError("no zero input for the offset-free figure")
    worst = None
    for group in found:
        if group["input"] == 0.0 or tag not in group:
            continue
        a, b = group["a"], group[tag]
        if offset_free:
            a -= zero["a"]
            b -= zero[tag]
        ideal = sign * factor * a
        if ideal == 0.0:
            raise MeasureError("an ideal output of zero")
        error = abs(b - ideal) / abs(ideal) * 100.0
        worst = error if worst is None else max(worst, error)
    if worst is None:
        raise MeasureError(f"no non-zero input read at {tag}")
    return worst


def input_label(value):
    """p500 for +500 nA, m2000 for -2 uA, zero for 0."""
    nano = round(value * 1e9)
    if nano == 0:
        return "zero"
    return f"{'p' if nano > 0 else 'm'}{abs(nano)}"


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
            for value, error in input_errors(found, tag, factor):
                figure(f"{tag}_error_na_{input_label(value)}", error * 1e9)
        zero = zero_group(found, "eighth")
        if zero:
            figure("offset_eighth_na", zero["eighth"] * 1e9)

        # MULTIPLIER ALONE
        if all(any(tag in group for group in found) for tag in PROBES):
            for tag, factor in PROBES.items():
                figure(f"{tag}_error_pct", factor_errors(found, tag, factor, sign=-1.0))
                for value, error in input_errors(found, tag, factor, sign=-1.0):
                    figure(f"{tag}_error_na_{input_label(value)}", error * 1e9)
            zero = zero_group(found, "probe_eighth")
            if zero:
                figure("probe_offset_eighth_na", zero["probe_eighth"] * 1e9)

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
