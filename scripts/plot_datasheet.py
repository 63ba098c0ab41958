#!/usr/bin/env python3

import argparse
import math
import os
import sys
import textwrap

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from apemeasure import MeasureError, calibration, load_bias, load_schedule, load_wave, readouts, sample  # noqa: E402
from measure_hold import pairs as hold_pairs  # noqa: E402
from measure_move import error_at, move_errors  # noqa: E402
from measure_multiply import FACTORS, PROBES, factor_errors, groups  # noqa: E402
from measure_settle import settle_errors  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red", "sf_cold": "tab:green", "fs_hot": "tab:orange"}
FACTOR_LABELS = {"half": "1/2", "quarter": "1/4", "eighth": "1/8"}
HOLD_TEMPERATURE = 70.0
SOBEL_SIZE = 16
SOBEL_FILES = ("sobel_input", "sobel_exact_gx", "sobel_exact_gy", "sobel_model_gx", "sobel_model_gy")

pyplot.rcParams.update({"font.size": 7, "axes.titlesize": 8, "legend.fontsize": 6, "lines.linewidth": 1.0})


# RUN FOLDERS

class Source:
    """The corners of one bench in a run folder, in the datasheet's corner order."""

    def __init__(self, root, bench, keep=None, kept=""):
        self.root = root
        self.bench = bench
        folder = os.path.join(root, "spec", bench)
        if not os.path.isdir(folder):
            raise MeasureError(f"no runs of {bench} in {folder}")
        names = [name for name in os.listdir(folder) if os.path.isdir(os.path.join(folder, name))]
        if keep:
            names = [name for name in names if keep(os.path.join(folder, name))]
        if not names:
            raise MeasureError(f"{folder} holds no corner {kept}".rstrip())
        names.sort(key=lambda name: (CORNERS.index(corner_of(name)) if corner_of(name) else len(CORNERS), name))

        # A row run at fixed conditions leaves folders such as tt_temp_70, which are labelled tt where that is unique
        labels = [corner_of(name) or name for name in names]
        if len(set(labels)) < len(labels):
            labels = names
        self.corners = [(label, os.path.join(folder, name)) for label, name in zip(labels, names)]


def corner_of(name):
    for corner in CORNERS:
        if name == corner or name.startswith(corner + "_"):
            return corner
    return None


def colour(name):
    return COLOURS.get(corner_of(name))


def required(folder, name):
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise MeasureError(f"{path} is missing")
    return path


def deck_setting(folder, keyword):
    """A value from the deck that signoff wrote, such as .temp 70 or .param vdd=1.2."""
    path = os.path.join(folder, "run.sp")
    try:
        with open(path) as handle:
            for line in handle:
                fields = line.lower().replace("=", " ").split()
                if len(fields) >= 2 and fields[0] == keyword[0] and (len(keyword) == 1 or fields[1] == keyword[1]):
                    return float(fields[len(keyword)])
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    except (ValueError, IndexError):
        raise MeasureError(f"{path}: cannot read {' '.join(keyword)}") from None
    raise MeasureError(f"{path} sets no {' '.join(keyword)}")


def extracted_cells(folder):
    """Cells that the run took from their extracted layout, as cells.spice lists them; None if not recorded."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        return None
    found = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("* ") and ", extracted" in line:
                found.append(line[2:].split(",")[0].strip())
    return tuple(sorted(found))


def netlist_note(folders):
    records = {extracted_cells(folder) for folder in folders}
    if None in records:
        return "netlists not recorded in the run folder"
    if len(records) > 1:
        return "extracted cells differ between corners"
    cells = records.pop()
    if not cells:
        return "every cell from its schematic"
    if set(cells) == {"ape_regbank", "ape_mult"}:
        return "bank and multiplier extracted"
    return " and ".join(cells) + " extracted"


def shown(path):
    path = os.path.abspath(path)
    inside = os.path.relpath(path, ROOT)
    return path if inside.startswith("..") else inside


def caption(sources):
    """One line naming the run folder, the benches, their corners and the netlists."""
    parts = []
    folders = []
    for source in sources:
        parts.append(f"{source.bench} at {', '.join(name for name, _ in source.corners)}")
        folders += [folder for _, folder in source.corners]
    note = netlist_note(folders)
    return f"APE element benches, run folder {shown(sources[0].root)}: {'; '.join(parts)}. {note[0].upper()}{note[1:]}."


def new_figure(columns=1, rows=1, sharex=False):
    figure, axes = pyplot.subplots(rows, columns, figsize=(6.4, 4.0), dpi=100, sharex=sharex, squeeze=False)
    return figure, axes


def finish(figure, title, note):
    lines = textwrap.wrap(note, 150)
    figure.suptitle(title, fontsize=9)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6, color="dimgray")
    figure.tight_layout(rect=(0, 0.025 * len(lines) + 0.015, 1, 0.96))
    return figure


def corner_reads(folder, schedule):
    load_bias(required(folder, "bias.txt"))
    times, columns = load_wave(required(folder, "wave.txt"))
    return times, columns, readouts(schedule, times, columns[0])


# MOVE

def move_series(root, programs):
    """e(x) - e(0) in % FS against the input in uA, for each corner."""
    source = Source(root, "move")
    schedule = load_schedule(os.path.join(programs, "move.json"))
    full_scale = schedule["full_scale"]
    series = {}
    for corner, folder in source.corners:
        _, _, reads = corner_reads(folder, schedule)
        found = move_errors(reads, calibration(reads))
        zero = error_at(found, 0.0)
        series[corner] = sorted((value * 1e6, (error - zero) / full_scale * 100.0) for value, error in found)
    return source, series


def plot_move(root, programs):
    source, series = move_series(root, programs)
    figure, axes = new_figure()
    axis = axes[0][0]
    for corner, points in series.items():
        axis.plot(*zip(*points), marker="o", markersize=3, color=colour(corner), label=corner)
    axis.axhline(0.0, color="gray", linewidth=0.5)
    axis.set_xlabel("Input (uA)")
    axis.set_ylabel("e(x) - e(0) (% FS)")
    axis.grid(alpha=0.3)
    axis.legend()
    return finish(figure, "Two-step move A to C to B, signal-dependent error", caption([source]))


# MULTIPLY

def multiply_series(root, programs):
    """|y - k y_A| / |k y_A| in % against the input in uA, for each factor and corner."""
    source = Source(root, "multiply")
    schedule = load_schedule(os.path.join(programs, "multiply.json"))
    series = {tag: {} for tag in FACTORS}
    for corner, folder in source.corners:
        _, _, reads = corner_reads(folder, schedule)
        found = groups(reads, calibration(reads), optional=PROBES)
        for tag, factor in FACTORS.items():
            series[tag][corner] = sorted((group["input"] * 1e6, factor_errors([group], tag, factor))
                                         for group in found if group["input"] != 0.0 and tag in group)
    return source, series


def plot_multiply(root, programs):
    source, series = multiply_series(root, programs)
    figure, axes = new_figure(columns=len(FACTORS))
    for axis, (tag, corners) in zip(axes[0], series.items()):
        for corner, points in corners.items():
            axis.plot(*zip(*points), marker="o", markersize=3, color=colour(corner), label=corner)
        axis.set_title(f"Factor {FACTOR_LABELS[tag]}")
        axis.set_xlabel("Input (uA)")
        axis.set_ylim(bottom=0.0)
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("Error, share of the ideal output (%)")
    axes[0][0].legend()
    return finish(figure, "Multiplier error, offset included", caption([source]))


# SETTLING

def settle_series(root, programs, before=100e-9, after=10e-9, step=1e-9):
    """Readout of the 250 ns write minus that of the long write, in % FS, around the readout's sample."""
    source = Source(root, "settle")
    schedule = load_schedule(os.path.join(programs, "settle.json"))
    full_scale = schedule["full_scale"]
    series = {}
    for corner, folder in source.corners:
        times, columns, reads = corner_reads(folder, schedule)
        current = calibration(reads)
        final = settle_errors(reads, current)
        traces = {}
        for direction in ("up", "down"):
            short = next(read for read in reads if read["tag"] == f"short_{direction}")
            long = next(read for read in reads if read["tag"] == f"long_{direction}")
            # The readout's first swing can lie beyond the calibrated range, and those instants are left out
            points = []
            for index in range(round((before + after) / step) + 1):
                offset = -before + index * step
                try:
                    difference = (current(sample(times, columns[0], short["time"] + offset))
                                  - current(sample(times, columns[0], long["time"] + offset)))
                except MeasureError:
                    continue
                points.append((offset * 1e9, difference / full_scale * 100.0))
            if len(points) < 2:
                raise MeasureError(f"{folder}: the {direction} readouts lie outside the calibrated range")
            traces[direction] = (points, final[direction] / full_scale * 100.0)
        series[corner] = traces
    return source, series


def plot_settle(root, programs):
    source, series = settle_series(root, programs)
    figure, axes = new_figure()
    axis = axes[0][0]
    for corner, traces in series.items():
        for direction, style in (("up", "-"), ("down", "--")):
            points, final = traces[direction]
            axis.plot(*zip(*points), linestyle=style, color=colour(corner),
                      label=f"{corner}, {'rising' if direction == 'up' else 'falling'} step")
            axis.plot([0.0], [final], marker="o", markersize=3, color=colour(corner))
    axis.axvline(0.0, color="gray", linewidth=0.5)
    axis.set_xlabel("Time from the readout's sample (ns)")
    axis.set_ylabel("250 ns write minus long write (% FS)")
    axis.grid(alpha=0.3)
    axis.legend()
    return finish(figure, "Write settling, full-scale steps read back, dots at the sample", caption([source]))


# HOLD

def hold_series(root, programs):
    """The runs at 70 C: r0's gate against time from the first read, and the droop at each input."""
    source = Source(root, "hold", keep=lambda folder: deck_setting(folder, (".temp",)) == HOLD_TEMPERATURE,
                    kept=f"at {HOLD_TEMPERATURE:g} C")
    schedule = load_schedule(os.path.join(programs, "hold.json"))
    full_scale = schedule["full_scale"]
    series = {}
    for corner, folder in source.corners:
        times, columns, reads = corner_reads(folder, schedule)
        if len(columns) < 2:
            raise MeasureError(f"{folder}/wave.txt has no gate column")
        gates = []
        droops = []
        for value, change, first, second in hold_pairs(reads, "first", "second", calibration(reads)):
            start = sample(times, columns[1], first["time"])
            trace = [(time - first["time"], gate) for time, gate in zip(times, columns[1])
                     if first["time"] <= time <= second["time"]]
            name = "0" if value == 0.0 else f"{value / full_scale:+g} FS"
            gates.append((name, [(offset * 1e6, (gate - start) * 1e3) for offset, gate in trace]))
            droops.append((value * 1e6, change / full_scale * 100.0))
        series[corner] = (gates, droops)
    return source, series


def plot_hold(root, programs):
    source, series = hold_series(root, programs)
    figure, axes = new_figure(columns=2)
    left, right = axes[0]
    styles = ("-", "--", ":", "-.")
    for corner, (gates, droops) in series.items():
        for index, (name, trace) in enumerate(gates):
            left.plot(*zip(*trace), linestyle=styles[index % len(styles)], color=colour(corner),
                      label=f"{corner}, {name}")
        right.plot(*zip(*sorted(droops)), marker="o", markersize=3, color=colour(corner), label=corner)
    left.set_xlabel("Time from the first read (us)")
    left.set_ylabel("r0 gate minus its level at the first read (mV)")
    left.legend()
    right.axhline(0.0, color="gray", linewidth=0.5)
    right.set_xlabel("Held input (uA)")
    right.set_ylabel("Second read minus first read (% FS)")
    right.legend()
    for axis in (left, right):
        axis.grid(alpha=0.3)
    return finish(figure, f"Hold at {HOLD_TEMPERATURE:g} C, two unchained reads of r0", caption([source]))


# TRIM

def load_dac(path):
    """code and current columns, as the trim DAC bench writes them, in code order 0 to 31."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not lines or lines[0] != ["code", "iout_a"]:
        raise MeasureError(f"{path} does not start with its heading")
    points = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != 2:
            raise MeasureError(f"{path}: line {number} has {len(fields)} columns, not 2")
        try:
            code, current = int(fields[0]), float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not a code and a current") from None
        points.append((code, current))
    if [code for code, _ in points] != list(range(32)):
        raise MeasureError(f"{path} does not hold codes 0 to 31 in order")
    return points


def search_trajectory(times, columns, supply):
    """Trial code from the five trim bits (t4 first), and the time that done rises, or None."""
    threshold = supply / 2
    codes = [sum((columns[bit][index] > threshold) << (4 - bit) for bit in range(5)) for index in range(len(times))]
    done = next((time for time, level in zip(times, columns[5]) if level > threshold), None)
    return codes, done


def trim_series(root):
    dac = Source(root, "trim_dac")
    search = Source(root, "trim")
    steps = {corner: load_dac(required(folder, "dac.txt")) for corner, folder in dac.corners}
    trajectories = {}
    for corner, folder in search.corners:
        times, columns = load_wave(required(folder, "search.txt"))
        if len(columns) != 7:
            raise MeasureError(f"{folder}/search.txt has {len(columns)} value columns, not 7")
        codes, done = search_trajectory(times, columns, deck_setting(folder, (".param", "vdd")))
        trajectories[corner] = (times, codes, done)
    return dac, search, steps, trajectories


def plot_trim(root, programs):
    dac, search, steps, trajectories = trim_series(root)
    figure, axes = new_figure(columns=2)
    left, right = axes[0]
    for corner, points in steps.items():
        left.plot([code for code, _ in points], [current * 1e6 for _, current in points], marker="o",
                  markersize=2, color=colour(corner), label=corner)
    left.set_xlabel("Trim code")
    left.set_ylabel("DAC current (uA)")
    left.set_title("Trim DAC, untrimmed reference")
    left.legend()

    # Only the last 10 us before done are drawn, because the search waits 64 us and then decides in 5 us
    ends = [done for _, _, done in trajectories.values() if done is not None]
    start = min(ends) - 10e-6 if ends else 0.0
    for corner, (times, codes, done) in trajectories.items():
        kept = [(time * 1e6, code) for time, code in zip(times, codes) if time >= start]
        right.step(*zip(*kept), where="post", color=colour(corner), label=corner)
        if done is not None:
            right.axvline(done * 1e6, color=colour(corner), linewidth=0.5, linestyle=":")
    right.set_xlabel("Time from power-up (us), done dotted")
    right.set_ylabel("Trial code")
    right.set_title("Search from power-up")
    right.legend()
    for axis in (left, right):
        axis.grid(alpha=0.3)
    return finish(figure, "Reference trim", caption([dac, search]))


# READOUT LOOP

def plot_tia_loop(root, programs):
    source = Source(root, "tia_loop")
    figure, axes = new_figure(rows=2, sharex=True)
    gain, phase = axes[0][0], axes[1][0]
    for corner, folder in source.corners:
        frequencies, columns = load_wave(required(folder, "loop.txt"))
        if len(columns) != 2:
            raise MeasureError(f"{folder}/loop.txt has {len(columns)} value columns, not 2")
        megahertz = [frequency / 1e6 for frequency in frequencies]
        gain.semilogx(megahertz, columns[0], color=colour(corner), label=corner)
        phase.semilogx(megahertz, columns[1], color=colour(corner), label=corner)
    gain.axhline(0.0, color="gray", linewidth=0.5)
    gain.set_ylabel("Loop gain (dB)")
    gain.legend()
    phase.set_xlabel("Frequency (MHz)")
    phase.set_ylabel("Loop phase (deg)")
    for axis in (gain, phase):
        axis.grid(alpha=0.3, which="both")
    return finish(figure, "Transimpedance stage's loop, loaded by the bus", caption([source]))


# SOBEL

def load_matrix(path):
    try:
        with open(path) as handle:
            rows = [[float(field) for field in line.split()] for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    except ValueError:
        raise MeasureError(f"{path}: a value is not numeric") from None
    if len(rows) != SOBEL_SIZE or any(len(row) != SOBEL_SIZE for row in rows):
        raise MeasureError(f"{path} is not a {SOBEL_SIZE}x{SOBEL_SIZE} matrix")
    if any(math.isnan(value) or math.isinf(value) for row in rows for value in row):
        raise MeasureError(f"{path} holds a value that is not a number")
    return rows


def magnitude(gx, gy):
    return [[math.hypot(x, y) for x, y in zip(row_x, row_y)] for row_x, row_y in zip(gx, gy)]


def plot_sobel(root, programs):
    source = Source(root, "model")
    corner, folder = source.corners[0]
    maps = {name: load_matrix(required(folder, f"{name}.txt")) for name in SOBEL_FILES}
    panels = [("Input", maps["sobel_input"]),
              ("Exact |(Gx, Gy)| / 8", magnitude(maps["sobel_exact_gx"], maps["sobel_exact_gy"])),
              ("Model |(Gx, Gy)| / 8", magnitude(maps["sobel_model_gx"], maps["sobel_model_gy"]))]
    edges = max(value for _, rows in panels[1:] for row in rows for value in row) * 1e6
    figure, axes = new_figure(columns=3)
    for index, (axis, (title, rows)) in enumerate(zip(axes[0], panels)):
        scaled = [[value * 1e6 for value in row] for row in rows]
        limits = {} if index == 0 else {"vmin": 0.0, "vmax": edges or 1.0}
        image = axis.imshow(scaled, cmap="gray" if index == 0 else "viridis", **limits)
        axis.set_title(title)
        axis.set_xticks([])
        axis.set_yticks([])
        figure.colorbar(image, ax=axis, shrink=0.6, label="uA")
    note = f"APE model bench, run folder {shown(root)}: model at {corner}."
    return finish(figure, "3x3 Sobel edge map of a 16x16 image", note)


# MAIN

PLOTS = {"move_error": plot_move, "multiply_error": plot_multiply, "settling": plot_settle, "hold": plot_hold,
         "trim": plot_trim, "tia_loop": plot_tia_loop, "sobel": plot_sobel}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the run folders of signoff run signoff/ape.toml")
    parser.add_argument("folder", nargs="?", default=os.path.join(ROOT, "build", "signoff", "ape"),
                        help="run folder holding spec/BENCH/CORNER (default build/signoff/ape)")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots"), help="folder for the PNGs")
    parser.add_argument("--programs", default=os.path.join(ROOT, "build", "programs"),
                        help="folder of the compiled programs' schedules")
    parser.add_argument("--only", choices=sorted(PLOTS), action="append", help="make this plot alone")
    args = parser.parse_args(argv)

    if not os.path.isdir(args.folder):
        print(f"plot_datasheet: no run folder {args.folder}", file=sys.stderr)
        return 1
    os.makedirs(args.out, exist_ok=True)
    failed = []
    for name in args.only or PLOTS:
        try:
            figure = PLOTS[name](args.folder, args.programs)
        except MeasureError as error:
            print(f"plot_datasheet: {name} skipped: {error}", file=sys.stderr)
            failed.append(name)
            continue
        path = os.path.join(args.out, f"{name}.png")
        figure.savefig(path, dpi=100, pil_kwargs={"optimize": True})
        pyplot.close(figure)
        print(f"wrote {path}")
    if failed:
        print(f"plot_datasheet: not made: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
