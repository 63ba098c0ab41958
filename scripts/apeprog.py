#!/usr/bin/env python3

import argparse
import json
import re
import sys

CONTROLS = ["w0", "w1", "w2", "w3", "w4", "w5", "r0", "r1", "r2", "r3", "r4", "r5",
            "fa_smp", "fa_rst", "fa_on", "fb_smp", "fb_rst", "fb_on",
            "mw", "m2", "m4", "m8", "men", "s_in", "s_ro", "flag", "cw"]
PERIOD_NS = 500.0
EDGE_NS = 2.0
SOURCE_OHM = "1k"
# Controller wiring on each control input. Without it the 1 kohm source and a few fF of gate made nodes so stiff
# that a multiply at ss_cold stopped on "timestep too small".
WIRE_CAP = "5f"
INPUT_OHM = "1g"
FULL_SCALE = 2e-6
SCALE = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class ProgramError(Exception):
    pass


def parse_value(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([kmunp]?)", text)
    if not match:
        raise ProgramError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parse_register(text):
    match = re.fullmatch(r"r([0-5])", text)
    if not match:
        raise ProgramError(f"not a register: {text!r}")
    return int(match.group(1))


def split_words(words):
    """An instruction's plain words and its key=value options."""
    plain, options = [], {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            options[key] = value
        else:
            plain.append(word)
    return plain, options


class Program:
    """Instruction timing and the ideal register values that the instructions produce."""

    def __init__(self):
        self.intervals = {name: [] for name in CONTROLS}
        self.input_steps = []
        self.readouts = []
        self.time_ns = 0.0
        self.start_ns = 0.0
        self.flag = True
        self.registers = [0.0] * 6
        self.multiplier = 0.0
        self.stop_ns = None
        self.marks = {}
        self.writes = []
        self.multiplier_sequences = []

    def on(self, name, start, stop):
        self.intervals[name].append((start, stop))

    def phases(self, length):
        start = self.time_ns

        def at(share):
            return round(start + share * length, 6)

        return {
            "connect": (start, at(0.5)),
            "coarse": (round(start + 10.0, 6), at(0.24)),
            "new_on": (at(0.25), at(0.5)),
            "sample": (at(0.26), at(0.48)),
            "hold": (at(0.5), at(1.0)),
            "whole": (start, at(1.0)),
            "readout": at(0.48),
        }

    def connect_sources(self, phase, sources, old):
        for register in sources:
            self.on(f"r{register}", *phase["connect"])
        if old:
            self.on(f"f{old}_on", *phase["connect"])

    def write_destination(self, phase, destination, new):
        self.writes.append({"coarse_end": phase["coarse"][1] * 1e-9, "fine_end": phase["sample"][1] * 1e-9})
        self.on(f"r{destination}", *phase["connect"])
        self.select(phase, destination)
        self.on(f"f{new}_on", *phase["new_on"])
        self.on(f"f{new}_smp", *phase["sample"])
        self.on("s_ro", *phase["hold"])

    def select(self, phase, destination):
        """The destination is selected for the whole connect window and written in the coarse phase alone."""
        self.on(f"w{destination}", *phase["connect"])
        self.on("cw", *phase["coarse"])

    def use_multiplier(self, op, line_number):
        if op == "mul":
            self.multiplier_sequences.append([self.time_ns, None])
        elif not self.multiplier_sequences:
            raise ProgramError(f"line {line_number}: {op} before any mul")

    def multiplier_read_ends(self, stop_ns):
        if self.multiplier_sequences:
            self.multiplier_sequences[-1][1] = stop_ns

    def enable_multiplier(self):
        """men rises one instruction ahead of each mul and falls at the end of its last read."""
        for mul_ns, last_read_ns in self.multiplier_sequences:
            self.on("men", max(0.0, mul_ns - PERIOD_NS), last_read_ns)

    def read_out(self, phase, tag, register, expected, chained):
        self.readouts.append({"tag": tag, "time": phase["readout"] * 1e-9, "register": register,
                              "expected": expected, "chained": chained})

    def finish(self, phase, length):
        if self.flag:
            self.on("flag", *phase["whole"])
        self.time_ns += length

    def step(self, words, line_number):
        plain, options = split_words(words)
        op = plain[0]
        length = round(parse_value(options.pop("len", "500n")) * 1e9, 6)
        phase = self.phases(length)
        old = options.pop("old", None)
        new = options.pop("new", None)
        tag = options.pop("tag", None)
        mark = options.pop("mark", None)
        if mark:
            self.marks[mark] = {"start": self.time_ns * 1e-9, "length": length * 1e-9}
        for half in (old, new):
            if half not in (None, "a", "b"):
                raise ProgramError(f"line {line_number}: half must be a or b")

        if op in ("mul", "mread", "mprobe"):
            self.use_multiplier(op, line_number)

        if op == "start":
            self.time_ns = self.start_ns = round(parse_value(plain[1]) * 1e9, 6)
        elif op == "flag":
            self.flag = plain[1] == "1"
            if plain[1] not in ("0", "1"):
                raise ProgramError(f"line {line_number}: flag takes 0 or 1")
        elif op == "clear":
            for register in range(6):
                self.on(f"r{register}", *phase["connect"])
                self.select(phase, register)
                self.registers[register] = 0.0
            self.on("fa_rst", phase["whole"][0], phase["readout"])
            self.on("fb_rst", phase["whole"][0], phase["readout"])
            self.on("s_ro", *phase["hold"])
            self.finish(phase, length)
        elif op == "nop":
            self.on("s_ro", *phase["whole"])
            self.finish(phase, length)
        elif op == "in":
            destination = parse_register(plain[1])
            value = parse_value(plain[2])
            if new is None:
                raise ProgramError(f"line {line_number}: a write needs new=a or new=b")
            self.on("s_in", *phase["connect"])
            self.input_steps.append((phase["connect"][0], phase["connect"][1], value))
            self.write_destination(phase, destination, new)
            if self.flag:
                self.registers[destination] = value
            self.finish(phase, length)
        elif op == "move":
            if "->" not in plain or new is None:
                raise ProgramError(f"line {line_number}: move SOURCES -> DESTINATION new=HALF")
            arrow = plain.index("->")
            sources = [parse_register(text) for text in plain[1:arrow]]
            destination = parse_register(plain[arrow + 1])
            self.connect_sources(phase, sources, old)
            self.write_destination(phase, destination, new)
            if self.flag:
                self.registers[destination] = -sum(self.registers[s] for s in sources)
            self.finish(phase, length)
        elif op == "mul":
            source = parse_register(plain[1])
            self.connect_sources(phase, [source], old)
            self.on("mw", phase["coarse"][0], phase["sample"][1])
            self.on("s_ro", *phase["hold"])
            if self.flag:
                self.multiplier = -self.registers[source]
            self.multiplier_read_ends(phase["whole"][1])
            self.finish(phase, length)
        elif op == "mread":
            factor = int(plain[1])
            if factor not in (2, 4, 8) or plain[2] != "->" or new is None:
                raise ProgramError(f"line {line_number}: mread 2|4|8 -> DESTINATION new=HALF")
            destination = parse_register(plain[3])
            self.on(f"m{factor}", *phase["connect"])
            self.write_destination(phase, destination, new)
            if self.flag:
                self.registers[destination] = -self.multiplier / factor
            self.multiplier_read_ends(phase["whole"][1])
            self.finish(phase, length)
        elif op == "mprobe":
            factor = int(plain[1])
            if factor not in (2, 4, 8) or len(plain) != 2:
                raise ProgramError(f"line {line_number}: mprobe 2|4|8")
            self.on(f"m{factor}", *phase["whole"])
            self.on("s_ro", *phase["whole"])
            self.read_out(phase, tag or f"mprobe{factor}", None, self.multiplier / factor, False)
            self.multiplier_read_ends(phase["whole"][1])
            self.finish(phase, length)
        elif op == "read":
            source = parse_register(plain[1])
            self.connect_sources(phase, [source], old)
            self.on("s_ro", *phase["whole"])
            self.read_out(phase, tag or f"read{len(self.readouts)}", source, self.registers[source], old is not None)
            self.finish(phase, length)
        elif op == "probe":
            value = parse_value(plain[1])
            self.on("s_in", *phase["connect"])
            self.input_steps.append((phase["connect"][0], phase["connect"][1], value))
            self.on("s_ro", *phase["whole"])
            self.read_out(phase, tag or "cal", None, -value, False)
            self.finish(phase, length)
        elif op == "reset":
            self.on(f"f{plain[1]}_rst", phase["whole"][0], phase["readout"])
            self.on("s_ro", *phase["whole"])
            self.finish(phase, length)
        else:
            raise ProgramError(f"line {line_number}: unknown instruction {op!r}")
        if options:
            raise ProgramError(f"line {line_number}: unknown option {sorted(options)}")


def merge(intervals):
    merged = []
    for start, stop in sorted(intervals):
        if merged and start <= merged[-1][1] + EDGE_NS:
            merged[-1] = (merged[-1][0], max(merged[-1][1], stop))
        else:
            merged.append((start, stop))
    return merged


def pwl_points(intervals, high, low="0"):
    points = [f"0 {low}"]
    for start, stop in merge(intervals):
        if start > 0:
            points.append(f"{start:g}n {low}")
        points.append(f"{start + EDGE_NS:g}n {high}")
        points.append(f"{stop:g}n {high}")
        points.append(f"{stop + EDGE_NS:g}n {low}")
    return " ".join(points)


def compile_program(text):
    program = Program()
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if words:
            try:
                program.step(words, line_number)
            except IndexError:
                raise ProgramError(f"line {line_number}: missing operand") from None
    if not program.readouts:
        raise ProgramError("the program reads nothing out")
    program.stop_ns = program.time_ns
    program.enable_multiplier()
    return program


def drive(name, intervals, high, low="0"):
    return [f"V{name} {name}_drive 0 pwl({pwl_points(intervals, high, low)})",
            f"R{name} {name}_drive {name} {SOURCE_OHM}",
            f"C{name} {name} 0 {WIRE_CAP}"]


def input_current(program):
    points = ["0 0"]
    for start, stop, value in program.input_steps:
        if start > 0:
            points.append(f"{start:g}n 0")
        points += [f"{start + EDGE_NS:g}n {value:g}", f"{stop:g}n {value:g}", f"{stop + EDGE_NS:g}n 0"]
    return [f"Iin 0 iin pwl({' '.join(points)})", f"Rin iin 0 {INPUT_OHM}"]


def stimulus(program, source_name):
    lines = [f"* stimulus generated by scripts/apeprog.py from {source_name}; do not edit",
             f".csparam prog_stop={program.stop_ns * 1e-9:.6g}"]
    for name in CONTROLS:
        lines += drive(name, program.intervals[name], "{vdd}")
    lines += input_current(program)
    return "\n".join(lines) + "\n"


# BLOCK PORTS
# Benches of the drawn blocks alone drive the bank's and the multiplier's own ports with the levels that the
# core's gating cells make from the controls. The complements rise once the supply is up.

SUPPLY_NS = 1000.0
WRITE_GROUP_HOLD_NS = 2.0


def complement(intervals, stop):
    gaps = []
    start = SUPPLY_NS
    for low, high in merge(intervals):
        if low > start:
            gaps.append((start, low))
        start = max(start, high)
    gaps.append((start, stop))
    return gaps


def block_ports(program):
    controls = {name: merge(spans) for name, spans in program.intervals.items()}
    times = sorted({0.0, program.stop_ns} | {time for spans in controls.values() for span in spans for time in span})
    ports = {}
    latched = False
    for start, stop in zip(times, times[1:]):
        middle = 0.5 * (start + stop)
        on = {name: any(low <= middle < high for low, high in spans) for name, spans in controls.items()}
        flag = on["flag"]
        level = {}
        for register in range(6):
            select = on[f"w{register}"]
            level[f"c{register}"] = on[f"r{register}"] and (flag or not select)
            level[f"w{register}"] = select and flag and on["cw"]
        for half in "ab":
            level[f"f{half}_c"] = on[f"f{half}_on"]
            level[f"f{half}_s"] = on[f"f{half}_smp"] and flag
            level[f"f{half}_r"] = on[f"f{half}_rst"]
        writing = any(on[f"w{register}"] for register in range(6)) or on["fa_smp"] or on["fb_smp"] or on["mw"]
        level["nul"] = writing and not flag
        level["mw"] = on["mw"] and flag
        level["sh"], level["sq"], level["se"] = on["m2"], on["m4"], on["m8"]
        level["men"] = on["men"]
        # the enable latch presets the gate from men rising to the first write of the sequence
        level["pre"] = on["men"] and not on["mw"] and not latched
        latched = on["men"] and (latched or on["mw"])
        level["s_in"], level["s_ro"] = on["s_in"], on["s_ro"]
        for port, value in level.items():
            ports.setdefault(port, [])
            if value:
                ports[port].append((start, stop))
    ports = {port: merge(spans) for port, spans in ports.items()}
    # the write group leaves the bus a little after its gate switch opens, as the core's delay cells make it
    ports["sw"] = [(start, stop + WRITE_GROUP_HOLD_NS) for start, stop in ports["mw"]]
    return ports


def block_stimulus(program, source_name):
    lines = [f"* block stimulus generated by scripts/apeprog.py --block from {source_name}; do not edit",
             f".csparam prog_stop={program.stop_ns * 1e-9:.6g}"]
    for port, spans in sorted(block_ports(program).items()):
        lines += drive(port, spans, "{vdd}")
        lines += drive(f"{port}b", complement(spans, program.stop_ns + PERIOD_NS), "{vdd}")
    lines += input_current(program)
    return "\n".join(lines) + "\n"


def schedule(program):
    return {"full_scale": FULL_SCALE, "stop": program.stop_ns * 1e-9,
            "start": program.start_ns * 1e-9, "readouts": program.readouts,
            "marks": program.marks, "writes": program.writes}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compile an APE instruction program into bench stimulus and a readout schedule")
    parser.add_argument("program")
    parser.add_argument("stimulus")
    parser.add_argument("schedule")
    parser.add_argument("--block", action="store_true", help="drive the bank's and the multiplier's own ports")
    args = parser.parse_args(argv)
    try:
        with open(args.program) as handle:
            program = compile_program(handle.read())
    except (OSError, ProgramError) as error:
        print(f"apeprog: {args.program}: {error}", file=sys.stderr)
        return 1
    with open(args.stimulus, "w") as handle:
        handle.write((block_stimulus if args.block else stimulus)(program, args.program))
    with open(args.schedule, "w") as handle:
        json.dump(schedule(program), handle, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
