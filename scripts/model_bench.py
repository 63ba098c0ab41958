#!/usr/bin/env python3

import argparse
import os
import shutil
import subprocess
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from apemeasure import MeasureError, figure, load_schedule, load_wave, sensed_readouts  # noqa: E402
from measure_move import move_errors  # noqa: E402
import apeprog  # noqa: E402
import model_sobel  # noqa: E402
from apeprog import ProgramError  # noqa: E402
from run_model import ModelError, run_program  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROGRAM = os.path.join(ROOT, "benches", "programs", "model.prog")
SCHEDULE = os.path.join(ROOT, "build", "programs", "model.json")
STIMULUS = os.path.join(ROOT, "build", "programs", "model.inc")
FIXTURE = os.path.join(ROOT, "benches", "model_fixture.inc")
SENSE_TOLERANCE = 0.02
FACTORS = {2: "half", 4: "quarter", 8: "eighth"}

DECK = """* Model fit: drawn bank, multiplier and readout, single steps and the two-step sweep
.include {header}
.include {netlist}
.include {fixture}
.include {stimulus}
.save i(vsense)

.control
set num_threads=1
tran 1n $&prog_stop 0 10n
wrdata wave.txt i(vsense)
.endc
.end
"""


# TRANSISTOR RUN

def simulate(folder):
    """Run the fixture and its program in ngspice at the corner that signoff set up."""
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise MeasureError(f"{missing.args[0]} is not set; the model bench runs under signoff") from None
    for path in (STIMULUS, SCHEDULE):
        if not os.path.exists(path):
            raise MeasureError(f"{path} is missing; run make programs")
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(header=header, netlist=netlist, fixture=FIXTURE, stimulus=STIMULUS))
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    shutil.copy(os.path.join(kit, "libs.tech", "ngspice", ".spiceinit"), os.path.join(folder, ".spiceinit"))
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.path.dirname(kit))
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}; see {folder}/run.log")
    return os.path.join(folder, "wave.txt")


def readouts(schedule, wave_path):
    times, columns = load_wave(wave_path)
    if len(columns) != 1:
        raise MeasureError(f"{wave_path}: expected one saved current, found {len(columns)}")
    return sensed_readouts(schedule, times, columns[0])


# FIT

def tagged(reads, tag):
    return [read for read in reads if read["tag"] == tag]


def least_squares(columns, target):
    matrix = numpy.column_stack(columns)
    if numpy.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasureError("the fit's inputs do not separate its terms")
    solution, *_ = numpy.linalg.lstsq(matrix, numpy.asarray(target), rcond=None)
    return [float(value) for value in solution]


def gauss_newton(predict, data, count, scale):
    """Least squares of a mildly nonlinear prediction, with each parameter in units of its scale."""
    data = numpy.asarray(data)
    parameters = numpy.zeros(count)
    for _ in range(20):
        base = predict(parameters * scale)
        residual = data - base
        jacobian = numpy.empty((len(data), count))
        for index in range(count):
            step = numpy.zeros(count)
            step[index] = 1e-6
            jacobian[:, index] = (predict((parameters + step) * scale) - base) / 1e-6
        if numpy.linalg.matrix_rank(jacobian) < count:
            raise MeasureError("the fit's inputs do not separate its terms")
        change, *_ = numpy.linalg.lstsq(jacobian, residual, rcond=None)
        parameters += change
        if numpy.max(numpy.abs(change)) < 1e-9:
            return parameters * scale
    raise MeasureError("the fit did not converge")


def fit_register(reads, full_scale):
    """Readout, fine and coarse terms from single writes, each read back chained and unchained and moved once."""
    chained, unchained, moved = (tagged(reads, tag) for tag in ("fit_chained", "fit_unchained", "fit_moved"))
    if not len(chained) == len(unchained) == len(moved) or len(chained) < 6:
        raise MeasureError("the fit needs at least six writes, each read chained and unchained and moved once")
    written = numpy.array([read["expected"] for read in chained])

    # readout and fine step
    # A chained read reports the pair's current through the readout; a move hands the pair's current to the
    # next register, which the fine step corrects again, without the readout between them.
    def predict(terms):
        fine_offset, fine_gain, fine_curvature, read_gain, read_offset = terms

        def pair(value):
            return value + fine_offset + fine_gain * value + fine_curvature * value * value / full_scale

        def readout(value):
            return value * (1.0 + read_gain) + read_offset
        return numpy.concatenate((readout(pair(written)), readout(pair(-pair(written)))))

    data = [read["value"] for read in chained + moved]
    fine_offset, fine_gain, fine_curvature, read_gain, read_offset = gauss_newton(
        predict, data, 5, numpy.array([full_scale, 1.0, 1.0, 1.0, full_scale]))

    # coarse step
    coarse = (numpy.array([read["value"] for read in unchained]) - read_offset) / (1.0 + read_gain)
    previous = numpy.concatenate(([0.0], coarse[:-1]))
    offset, gain, curvature, residue = least_squares(
        [numpy.ones_like(written), written, written * written / full_scale, previous - written], coarse - written)
    return {"coarse_offset": offset, "coarse_gain": gain, "coarse_curvature": curvature,
            "coarse_residue": residue, "fine_offset": fine_offset, "fine_gain": fine_gain,
            "fine_curvature": fine_curvature, "fine_carry": 0.0, "read_gain": read_gain,
            "read_offset": read_offset}


def fit_droop(reads, tag_start, tag_end, scale=1.0, last=False):
    """A rate from two reads of one held value; with last, the start is the last read of its tag."""
    start, end = tagged(reads, tag_start), tagged(reads, tag_end)
    if last:
        start = start[-1:]
    if len(start) != 1 or len(end) != 1:
        raise MeasureError(f"expected one {tag_start} and one {tag_end} read")
    return scale * (end[0]["value"] - start[0]["value"]) / (end[0]["time"] - start[0]["time"])


def fit_multiplier(reads, ideal_reads):
    """Gain and offset of each factor's read against the model's read with an ideal multiplier."""
    terms = {}
    for factor, name in FACTORS.items():
        measured = [read["value"] for read in tagged(reads, f"fit_{name}")]
        ideal = [read["value"] for read in tagged(ideal_reads, f"fit_{name}")]
        if len(measured) != len(ideal) or len(measured) < 2:
            raise MeasureError(f"the multiplier fit needs two reads at 1/{factor}")
        slope, offset = least_squares([numpy.asarray(ideal), numpy.ones(len(ideal))], measured)
        terms[f"mult_gain_{factor}"] = slope - 1.0
        terms[f"mult_offset_{factor}"] = offset
    return terms


# COMPARISON

def signal_errors(reads):
    """e(x) - e(0) of the two-step sweep, keyed by the input."""
    pairs = dict(move_errors(reads, lambda value: value))
    zero = [error for value, error in pairs.items() if abs(value) < 1e-12]
    if not zero:
        raise MeasureError("the two-step sweep has no zero input")
    return {value: error - zero[0] for value, error in pairs.items()}


def move_delta(transistor_reads, model_reads, full_scale):
    transistor, model = signal_errors(transistor_reads), signal_errors(model_reads)
    if sorted(transistor) != sorted(model):
        raise MeasureError("the model and the transistors ran different sweeps")
    return max(abs(model[value] - transistor[value]) for value in transistor) / full_scale * 100.0


def write_params(path, terms, full_scale, instruction_time):
    values = dict(full_scale=full_scale, instruction_time=instruction_time, mult_write_offset=0.0,
                  mult_write_gain=0.0, droop_half=0.0, droop_multiplier=0.0,
                  **{f"mult_{kind}_{factor}": 0.0 for kind in ("gain", "offset") for factor in FACTORS})
    values.update(terms)
    with open(path, "w") as handle:
        handle.write("# fitted by scripts/model_bench.py at this corner; the multiplier's write terms are folded into\n"
                     "# each group's read terms, and the halves' droop is not fitted\n")
        for name, value in values.items():
            handle.write(f"{name} {value:.9g}\n")
    return path


def print_terms(terms):
    for name, value in terms.items():
        if name.startswith("droop"):
            figure(f"{name}_na_per_us", value * 1e3)
        elif "offset" in name:
            figure(f"{name}_na", value * 1e9)
        elif name != "fine_carry":
            figure(f"{name}_pct", value * 100.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the model's error terms at this corner and compare its two-step move with the transistors")
    parser.parse_args(argv)
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set; the model bench runs under signoff")
        schedule = load_schedule(SCHEDULE)
        full_scale = schedule["full_scale"]
        reads = readouts(schedule, simulate(folder))
        sense = tagged(reads, "sense")
        if len(sense) != 1 or abs(sense[0]["value"] - sense[0]["expected"]) > SENSE_TOLERANCE * abs(sense[0]["expected"]):
            raise MeasureError("the readout's sense current does not match the probe; check the fixture")
        with open(PROGRAM) as handle:
            program = handle.read()
        instruction_time = apeprog.PERIOD_NS * 1e-9

        # registers, then the multiplier against the model's own ideal groups
        terms = fit_register(reads, full_scale)
        terms["droop_register"] = fit_droop(reads, "droop_start", "droop_end", 1.0 / (1.0 + terms["read_gain"]))
        params = os.path.join(folder, "model.params")
        write_params(params, terms, full_scale, instruction_time)
        ideal_groups = run_program(program, params, os.path.join(folder, "model_ideal_groups"))
        terms.update(fit_multiplier(reads, ideal_groups))
        terms["droop_multiplier"] = fit_droop(reads, "fit_eighth", "fit_eighth_late", 8.0, last=True)
        write_params(params, terms, full_scale, instruction_time)
        model_reads = run_program(program, params, os.path.join(folder, "model"))

        # comparison
        fitted = [(model["value"] - read["value"]) for read, model in zip(reads, model_reads)
                  if read["tag"].startswith("fit_")]
        figure("move_delta_pct", move_delta(reads, model_reads, full_scale))
        figure("transistor_move_error_pct", max(map(abs, signal_errors(reads).values())) / full_scale * 100.0)
        figure("model_move_error_pct", max(map(abs, signal_errors(model_reads).values())) / full_scale * 100.0)
        figure("fit_rms_pct", float(numpy.sqrt(numpy.mean(numpy.square(fitted)))) / full_scale * 100.0)
        figure("fit_worst_pct", max(map(abs, fitted)) / full_scale * 100.0)
        print_terms(terms)
    except (MeasureError, ModelError, ProgramError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    # the Sobel kernel on the array, with this corner's terms
    return model_sobel.main(["--params", params, "--out", folder])


if __name__ == "__main__":
    sys.exit(main())
