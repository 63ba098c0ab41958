#!/usr/bin/env python3

import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from apeprog import ProgramError, compile_program, parse_register, parse_value, schedule, split_words  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", name)
           for name in ("ape_model.sv", "ape_element.sv", "ape_array.sv", "ape_tb.sv")]
DIRECTIONS = ("own", "n", "e", "s", "w")
READ_LINE = re.compile(r"read (\d+) (\d+) (\d+) ([-+]?\d\.\d+e[-+]\d+)")
COUNT_LINE = re.compile(r"(saturations|done) (\d+)")


class ModelError(Exception):
    pass


class Run:
    def __init__(self, tags, values, saturations, instructions):
        self.tags = tags                  # one a readout, in program order
        self.values = values              # values[readout][row][column]
        self.saturations = saturations
        self.instructions = instructions


# TRANSLATION
# The apeprog language, with three additions for the array: a source rS@n, rS@e, rS@s or rS@w reads register S
# of a neighbour, `in rD image` takes each element's pixel and `flag map` loads each element's flag from the map.

class Instruction:
    def __init__(self, op):
        self.op = op
        self.destination = 0
        self.sources = {direction: [] for direction in DIRECTIONS}
        self.old = "-"
        self.new = "-"
        self.factor = 0
        self.value = 0.0

    def line(self):
        masks = [format(sum(1 << r for r in self.sources[d]), "06b") for d in DIRECTIONS]
        return " ".join([self.op, str(self.destination), *masks, self.old, self.new, str(self.factor),
                         f"{self.value:.17e}"])


def parse_source(text):
    register, at, direction = text.partition("@")
    if at and direction not in DIRECTIONS[1:]:
        raise ProgramError(f"not a neighbour direction: {text!r}")
    return direction or "own", parse_register(register)


def connect(instruction, words, old, destination=None):
    """A memory can sink its current into one bus only, so a register index is used once an instruction."""
    used = []
    for word in words:
        direction, register = parse_source(word)
        instruction.sources[direction].append(register)
        used.append(register)
    if destination is not None:
        used.append(destination)
    if len(set(used)) != len(used):
        raise ProgramError("a register is connected twice in one instruction")
    if old:
        instruction.old = old


def multiplier_factor(text):
    if text not in ("2", "4", "8"):
        raise ProgramError(f"multiplier factor must be 2, 4 or 8, not {text!r}")
    return int(text)


def translate_line(words, readouts):
    plain, options = split_words(words)
    op, operands = plain[0], plain[1:]
    parse_value(options.pop("len", "500n"))
    options.pop("mark", None)
    old = options.pop("old", None)
    new = options.pop("new", None)
    tag = options.pop("tag", None)
    if options:
        raise ProgramError(f"unknown option {sorted(options)}")
    for half in (old, new):
        if half not in (None, "a", "b"):
            raise ProgramError("half must be a or b")

    def count(number):
        if len(operands) != number:
            raise ProgramError(f"{op} takes {number} operands")

    def needs_new():
        if new is None:
            raise ProgramError(f"{op} needs new=a or new=b")
        return new

    if op == "start":
        count(1)
        parse_value(operands[0])
        return None
    if op == "flag":
        count(1)
        if operands[0] == "map":
            return Instruction("flagmap")
        if operands[0] not in ("0", "1"):
            raise ProgramError("flag takes 0, 1 or map")
        instruction = Instruction("flag")
        instruction.value = float(operands[0])
        return instruction

    instruction = Instruction(op)
    if op in ("clear", "nop"):
        count(0)
    elif op == "reset":
        count(1)
        if operands[0] not in ("a", "b"):
            raise ProgramError("reset takes a or b")
        instruction.new = operands[0]
    elif op == "in":
        count(2)
        instruction.destination = parse_register(operands[0])
        instruction.new = needs_new()
        if operands[1] == "image":
            instruction.op = "image"
        else:
            instruction.value = parse_value(operands[1])
    elif op == "move":
        if len(operands) < 3 or operands[-2] != "->":
            raise ProgramError("move SOURCES -> DESTINATION new=HALF")
        instruction.destination = parse_register(operands[-1])
        instruction.new = needs_new()
        connect(instruction, operands[:-2], old, instruction.destination)
    elif op in ("mul", "read"):
        count(1)
        connect(instruction, operands, old)
    elif op == "mread":
        if len(operands) != 3 or operands[1] != "->":
            raise ProgramError("mread 2|4|8 -> DESTINATION new=HALF")
        instruction.factor = multiplier_factor(operands[0])
        instruction.destination = parse_register(operands[2])
        instruction.new = needs_new()
    elif op == "mprobe":
        count(1)
        instruction.factor = multiplier_factor(operands[0])
    elif op == "probe":
        count(1)
        instruction.value = parse_value(operands[0])
    else:
        raise ProgramError(f"unknown instruction {op!r}")

    if op == "read":
        readouts.append(tag or f"read{len(readouts)}")
    elif op == "probe":
        readouts.append(tag or "cal")
    elif op == "mprobe":
        readouts.append(tag or f"mprobe{instruction.factor}")
    return instruction


def translate(text):
    """Testbench instruction lines and the tag of each readout."""
    lines = []
    readouts = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            instruction = translate_line(words, readouts)
        except ProgramError as error:
            raise ProgramError(f"line {number}: {error}") from None
        if instruction:
            lines.append(instruction.line())
    if not readouts:
        raise ProgramError("the program reads nothing out")
    return lines, readouts


# SIMULATION

def parse_output(text, readouts, rows, columns):
    """Readouts, saturation count and instruction count from the testbench's output, which must be complete."""
    values = [[[None] * columns for _ in range(rows)] for _ in range(readouts)]
    counts = {}
    for line in text.splitlines():
        if "done" in counts:
            raise ModelError(f"output after the end of the run: {line!r}")
        read = READ_LINE.fullmatch(line)
        total = COUNT_LINE.fullmatch(line)
        if read:
            index, row, column = (int(group) for group in read.groups()[:3])
            if index >= readouts or row >= rows or column >= columns or values[index][row][column] is not None:
                raise ModelError(f"unexpected readout: {line!r}")
            values[index][row][column] = float(read.group(4))
        elif total and total.group(1) not in counts:
            counts[total.group(1)] = int(total.group(2))
        else:
            raise ModelError(f"unexpected line from the testbench: {line!r}")
    if "done" not in counts or "saturations" not in counts:
        raise ModelError("the testbench stopped before the end of the program")
    for index, readout in enumerate(values):
        for row, line in enumerate(readout):
            if None in line:
                raise ModelError(f"readout {index} is missing at row {row}, column {line.index(None)}")
    return values, counts["saturations"], counts["done"]


def call(command, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"{what}: {error}") from None
    # vvp reports some run-time errors on stderr and still exits with 0
    if result.returncode != 0 or result.stderr.strip():
        raise ModelError(f"{what} failed (exit {result.returncode}): {result.stderr.strip() or result.stdout.strip()}")
    return result.stdout


def write_map(path, rows, columns, grid, form):
    if len(grid) != rows or any(len(line) != columns for line in grid):
        raise ModelError(f"{os.path.basename(path)}: the map must have {rows} rows of {columns}")
    with open(path, "w") as handle:
        for line in grid:
            for value in line:
                handle.write(form(value) + "\n")


def simulate(text, params_path, work_dir, rows=1, columns=1, image=None, flags=None):
    """Run a program on a rows x columns array; image and flags are lists of rows."""
    lines, tags = translate(text)
    os.makedirs(work_dir, exist_ok=True)
    program_path = os.path.join(work_dir, "program.txt")
    with open(program_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    binary = os.path.join(work_dir, f"ape_tb_{rows}x{columns}.vvp")
    call(["iverilog", "-g2012", "-Wall", "-s", "ape_tb", f"-Pape_tb.ROWS={rows}", f"-Pape_tb.COLUMNS={columns}",
          "-o", binary, *SOURCES], "iverilog")

    command = ["vvp", "-n", binary, f"+params={os.path.abspath(params_path)}",
               f"+program={os.path.abspath(program_path)}"]
    if image is not None:
        path = os.path.join(work_dir, "pixels.txt")
        write_map(path, rows, columns, image, lambda value: f"{value:.17e}")
        command.append(f"+image={os.path.abspath(path)}")
    if flags is not None:
        path = os.path.join(work_dir, "flags.txt")
        write_map(path, rows, columns, flags, lambda value: str(int(value)))
        command.append(f"+flags={os.path.abspath(path)}")
    output = call(command, "vvp")
    values, saturations, instructions = parse_output(output, len(tags), rows, columns)
    timed = len([line for line in lines if line.split()[0] not in ("flag", "flagmap")])
    if instructions != timed:
        raise ModelError(f"the testbench ran {instructions} instructions of {timed}")
    return Run(tags, values, saturations, instructions)


def run_element(program_text, params_path, work_dir):
    """Readouts of one element as apeprog schedules them, each with the model's value added, and the run."""
    expected = schedule(compile_program(program_text))["readouts"]
    run = simulate(program_text, params_path, work_dir)
    if run.tags != [readout["tag"] for readout in expected]:
        raise ModelError(f"{len(run.tags)} readouts translated against {len(expected)} scheduled by apeprog")
    return [dict(readout, value=run.values[index][0][0]) for index, readout in enumerate(expected)], run


def run_program(program_text, params_path, work_dir):
    return run_element(program_text, params_path, work_dir)[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run an APE program on the behavioural model of one element")
    parser.add_argument("program")
    parser.add_argument("--params", required=True, help="parameter file, one 'name value' a line")
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "model", "element"))
    args = parser.parse_args(argv)
    try:
        with open(args.program) as handle:
            text = handle.read()
        readouts, run = run_element(text, args.params, args.work)
    except (OSError, ProgramError, ModelError) as error:
        print(f"run_model: {args.program}: {error}", file=sys.stderr)
        return 1
    for readout in readouts:
        register = "-" if readout["register"] is None else f"r{readout['register']}"
        chained = "chained" if readout["chained"] else "unchained"
        print(f"{readout['tag']} {register} {chained} expected {readout['expected']:.6e} model {readout['value']:.6e}")
    print(f"saturations = {run.saturations}")
    print(f"instructions = {run.instructions}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
