#!/usr/bin/env python3

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from apemeasure import MeasureError, calibration, figure, load_run, sample  # noqa: E402


def move_errors(reads, current):
    """e(x) = y_B - y_A in amperes, pairing each B read with the A read before it."""
    pairs = []
    pending = None
    for read in reads:
        if read["tag"] == "a":
            pending = read
        elif read["tag"] == "b":
            if pending is None:
                raise MeasureError("a B read has no A read before it")
            pairs.append((pending["expected"], current(read["value"]) - current(pending["value"])))
            pending = None
    if not pairs:
        raise MeasureError("no A and B reads")
    return pairs


def error_at(pairs, value):
    for expected, error in pairs:
        if abs(expected - value) < 1e-12:
            return error
    raise MeasureError(f"no move at {value:g} A")


def signal_error(pairs, full_scale):
    """Largest |e(x) - e(0)| over the inputs, in % FS."""
    zero = error_at(pairs, 0.0)
    return max(abs(error - zero) for _, error in pairs) / full_scale * 100.0


def unchained_errors(reads, current):
    """Unchained two-step results against the chained A read at the same input."""
    found = []
    for read in reads:
        if read["tag"] == "unchained":
            reference = [a for a in reads if a["tag"] == "a" and abs(a["expected"] - read["expected"]) < 1e-12]
            if not reference:
                raise MeasureError(f"no A read at {read['expected']:g} A for the unchained move")
            found.append((read["expected"], current(read["value"]) - current(reference[0]["value"])))
    return found


def eighth_errors(reads, current):
    """Signed (y_B - y_A / 8) / |y_A / 8| in %, for each multiplier input read and the 1/8 read after it."""
    found = {}
    source = None
    for read in reads:
        if read["tag"] == "multiplier_input":
            source = read
        elif read["tag"] == "eighth":
            if source is None:
                raise MeasureError("a 1/8 read has no multiplier input read before it")
            ideal = current(source["value"]) / 8
            if ideal == 0.0:
                raise MeasureError("a multiplier input of zero")
            found[source["expected"]] = (current(read["value"]) - ideal) / abs(ideal) * 100.0
            source = None
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Two-step move figures: signal-dependent error, offset, unchained reads and the held half's gate")
    parser.add_argument("schedule")
    parser.add_argument("--mismatch", action="store_true", help="print the signed errors at +FS and -FS")
    args = parser.parse_args(argv)
    try:
        schedule, bias, times, columns, reads = load_run(args.schedule)
        full_scale = schedule["full_scale"]
        current = calibration(reads)
        pairs = move_errors(reads, current)

        if args.mismatch:
            figure("error_pos_pct", error_at(pairs, full_scale) / full_scale * 100.0)
            figure("error_neg_pct", error_at(pairs, -full_scale) / full_scale * 100.0)
            for value, error in unchained_errors(reads, current):
                if abs(abs(value) - full_scale) > 1e-12:
                    raise MeasureError(f"an unchained move at {value:g} A, not at +-FS")
                figure(f"unchained_{'pos' if value > 0 else 'neg'}_pct", error / full_scale * 100.0)
            eighth = eighth_errors(reads, current)
            for value, error in sorted(eighth.items()):
                figure(f"eighth_{'pos' if value > 0 else 'neg'}_pct", error)
        else:
            figure("error_pct", signal_error(pairs, full_scale))
            figure("offset_pct", error_at(pairs, 0.0) / full_scale * 100.0)
            unchained = unchained_errors(reads, current)
            if unchained:
                zero = error_at(unchained, 0.0)
                figure("unchained_error_pct", max(abs(e - zero) for _, e in unchained) / full_scale * 100.0)
                figure("unchained_offset_pct", zero / full_scale * 100.0)
            if len(columns) > 2:
                bus = columns[2]
                steps = {"coarse": [write["coarse_end"] - 1e-9 for write in schedule.get("writes", [])],
                         "fine": [write["fine_end"] - 1e-9 for write in schedule.get("writes", [])],
                         "readout": [read["time"] for read in reads if read["register"] is not None]}
                for step, instants in steps.items():
                    if not instants:
                        raise MeasureError(f"the program has no {step} step")
                    levels = [sample(times, bus, instant) for instant in instants]
                    figure(f"bus_{step}_low_v", min(levels))
                    figure(f"bus_{step}_high_v", max(levels))
            mark = schedule.get("marks", {}).get("first_write")
            if mark and len(columns) > 1:
                start, length = mark["start"], mark["length"]
                figure("half_gate_250_v", sample(times, columns[1], start + 0.5 * length))
                figure("half_gate_500_v", sample(times, columns[1], start + length))
        figure("iref_ua", bias["iref"] * 1e6)
        figure("trim_code", bias["code"])
    except MeasureError as error:
        print(f"measure_move: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
