#!/usr/bin/env python3

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from apemeasure import (MeasureError, calibration, figure, load_schedule, load_wave,  # noqa: E402
                        readouts, run_dir, sample)

TOLERANCE = 0.03        # of full scale, for every result of the program
COLUMNS = {"vout": 0, "done": 1, "trim": 2, "bus": 7}


def search_result(times, columns, at, supply):
    """(done, code) from the logic outputs at the given time."""
    threshold = supply / 2
    done = sample(times, columns[COLUMNS["done"]], at) > threshold
    code = sum(1 << bit for bit in range(5)
               if sample(times, columns[COLUMNS["trim"] + bit], at) > threshold)
    return done, code


def result_errors(reads, current):
    """Absolute error of every program result that is not a calibration probe, in amperes."""
    return [(read["tag"], abs(current(read["value"]) - read["expected"])) for read in reads if read["tag"] != "cal"]


def flag_changes(reads, current):
    """Change of each register read after a flag-low instruction, against its last earlier unchained read.

    Both reads take the same unchained path, so the register's own coarse error cancels and only what the
    blocked instruction did to the held value remains.
    """
    changes = []
    for index, read in enumerate(reads):
        if not read["tag"].startswith("flag"):
            continue
        earlier = [r for r in reads[:index] if r["register"] == read["register"] and r["tag"] != "cal" and not r["chained"]]
        if read["chained"] or not earlier:
            raise MeasureError(f"flag read of r{read['register']} has no earlier unchained read to compare with")
        if abs(earlier[-1]["expected"] - read["expected"]) > 1e-12:
            raise MeasureError(f"r{read['register']} was rewritten between its reads around the flag-low instruction")
        changes.append(current(read["value"]) - current(earlier[-1]["value"]))
    return changes


def excursion(times, bus, mark):
    """Largest distance of the bus from its held level during a marked instruction's write window."""
    start, length = mark["start"], mark["length"]
    before = sample(times, bus, start - 5e-9)
    window = [value for time, value in zip(times, bus) if start + 10e-9 <= time <= start + 0.5 * length]
    if not window:
        raise MeasureError("no bus samples in the marked instruction")
    return max(abs(value - before) for value in window)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Whole-circuit figures: results outside tolerance, the search outcome and the flag-low bus excursion")
    parser.add_argument("schedule")
    args = parser.parse_args(argv)
    try:
        folder = run_dir()
        supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not supply > 0:
            raise MeasureError("SIGNOFF_VDD is not set")
        schedule = load_schedule(args.schedule)
        full_scale = schedule["full_scale"]
        times, columns = load_wave(os.path.join(folder, "wave.txt"))
        if len(columns) < 8:
            raise MeasureError(f"wave.txt has {len(columns)} columns, not 8")
        reads = readouts(schedule, times, columns[COLUMNS["vout"]])
        current = calibration(reads)
        errors = result_errors(reads, current)
        misses = sum(1 for _, error in errors if error > TOLERANCE * full_scale)

        done, code = search_result(times, columns, schedule["start"], supply)
        converged = done and 0 < code < 31
        figure("errors", misses + (0 if converged else 1))
        figure("worst_pct", max(error for _, error in errors) / full_scale * 100.0)
        figure("trim_code", code)
        figure("search_done", 1 if done else 0)
        changes = flag_changes(reads, current)
        if changes:
            figure("flag_change_pct", max(abs(change) for change in changes) / full_scale * 100.0)
        marks = schedule.get("marks", {})
        bus = columns[COLUMNS["bus"]]
        swings = [excursion(times, bus, marks[name]) for name in ("flag_write", "flag_sum") if name in marks]
        if swings:
            figure("flag_bus_excursion_mv", max(swings) * 1e3)
    except MeasureError as error:
        print(f"measure_top: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
