#!/usr/bin/env python3
"""The multiplier's error budget, line by line, on the netlist that signoff gives (APE architecture, Multiplier,
Method).

Each case writes an input X into the write group from a bench current and reads one group into a bus held at
a read level: the readout's (the memory's Vgs at J) or a register's coarse-step level (the Vgs of a memory that
carries J and the delivered current). The read's error against -k X splits into

    static    .op of the write, then the gate, vbm and vcm held at their write values and the group read alone
    write     the write's end state against that .op: gm_k (gate - op) + s_bm (vbm - op) + s_cm (vcm - op)
    step      gm_k times the gate step when the write switch opens
    bias      s_bm and s_cm times vbm's and vcm's moves from the write's end to the read's sample
    droop     gm_k times the gate's move from just after the opening to the read's sample
    read      the read's current against an .op with the gate, vbm and vcm forced to their values at the sample

and what the linear lines leave of the total is printed as unexplained. The sensitivities gm_k, s_bm and s_cm
come from .op runs with the node moved by 1 mV, and the group's output conductance from the level moved by 10 mV.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from apemeasure import MeasureError, figure  # noqa: E402

FULL_SCALE = 2e-6
J = 4e-6
GROUPS = {2: "sh", 4: "sq", 8: "se"}
UNITS = {2: 4, 4: 2, 8: 1}
# name: input, factor, the opposite full scale that precedes the first write
CASES = {
    "half_pos": (FULL_SCALE, 2, -FULL_SCALE),
    "half_neg": (-FULL_SCALE, 2, FULL_SCALE),
    "eighth_pos": (FULL_SCALE / 4, 8, -FULL_SCALE),
    "eighth_neg": (-FULL_SCALE / 4, 8, FULL_SCALE),
}
LEVELS = ("readout", "register")
# (history, level) pairs that each case runs as a transient
RUNS = (("opposite", "readout"), ("opposite", "register"), ("repeat", "readout"))
STEP_GATE = 1e-3
STEP_LEVEL = 10e-3

# TIMING, in ns, in instructions of 500 ns: men rises one instruction ahead of the history's mul, with the gate
# preset until its write, and stays on through its mread and the measured mul right after, as in a program that
# multiplies two values in a row (a sequence whose men never falls, so no preset comes between the two writes)
INSTRUCTION = 500.0
T_HISTORY = 2000.0
T_WRITE = T_HISTORY + 2 * INSTRUCTION
T_READ = T_WRITE + INSTRUCTION
WRITE_SWITCH = (10.0, 240.0)
GROUP_ON_BUS = (0.0, 250.0)
SAMPLE = (T_READ + 230.0, T_READ + 240.0)
T_STOP = T_READ + 250.0
ENABLE = [(T_HISTORY - INSTRUCTION, T_STOP + 10)]

PORTS = "vdd 0 dut_bus vbp mw mwb sw swb sh shb sq sqb se seb men menb pre preb"

COMMON = """.include {header}
.include {netlist}

* J into a diode of the J source's geometry, as the element's vbp branch gives it
XMB vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=4 m=1
Ij vbp 0 {j}
* The bus: the bench current, a sense source on the multiplier's port, a hold at the read level, and a
* memory device on J that stands for a register's coarse step
Cbus bus 0 0.3p
Vsense bus dut_bus 0
Vhold hold 0 {{level}}
Shold hold bus ctl_hold 0 ideal
XMM load load 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
Im vdd load {j}
Sload load bus ctl_load 0 ideal
* Forcing sources on the gate, vbm and vcm, through switches that only the .op runs close
Vfg fg 0 0
Vfb fb 0 0
Vfc fc 0 0
Sfg fg xdut.gm ctl_force 0 ideal
Sfb fb xdut.vbm ctl_force 0 ideal
Sfc fc xdut.vcm ctl_force 0 ideal
.model ideal sw vt=0.5 vh=0.1 ron=1 roff=1e14
xdut {ports} ape_mult
"""

OP_DECK = """* Multiplier budget: .op runs of the write and of each group's static read
.param level=0
{common}
Vsupply vdd 0 {vdd}
Iin 0 bus 0
{controls}
.control
set num_threads=1
{script}
.endc
.end
"""

TRAN_DECK = """* Multiplier budget: {name}, {history} write, read into the {level} level
.param level={level_v}
{common}
Vsupply vdd 0 pwl(0 0 1u {vdd})
Iin 0 bus pwl({input_points})
{controls}
.save v(xdut.gm) v(xdut.vbm) v(xdut.vcm) v(bus) i(vsense)
.control
set num_threads=1
tran 1n {stop}n
meas tran gate_end find v(xdut.gm) at={t_end}n
meas tran vbm_end find v(xdut.vbm) at={t_end}n
meas tran vcm_end find v(xdut.vcm) at={t_end}n
meas tran gate_open find v(xdut.gm) at={t_open}n
meas tran gate_read avg v(xdut.gm) from={s0}n to={s1}n
meas tran vbm_read avg v(xdut.vbm) from={s0}n to={s1}n
meas tran vcm_read avg v(xdut.vcm) from={s0}n to={s1}n
meas tran bus_read avg v(bus) from={s0}n to={s1}n
meas tran sense_read avg i(vsense) from={s0}n to={s1}n
.endc
.end
"""

VALUE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)")


# CONTROLS

def pwl(spans, high, stop):
    """A pwl from 0 to stop that is high over each (start, end) span, with 1 ns edges."""
    points = ["0 0"]
    for start, end in spans:
        points += [f"{start:g}n 0", f"{start + 1:g}n {high:g}", f"{end:g}n {high:g}", f"{end + 1:g}n 0"]
    points.append(f"{stop:g}n 0")
    return " ".join(points)


def inverted(spans, high, stop):
    """The complement of pwl(spans), high from 1 us once the supply is up."""
    points = ["0 0", f"1000n {high:g}"]
    for start, end in spans:
        points += [f"{start:g}n {high:g}", f"{start + 1:g}n 0", f"{end:g}n 0", f"{end + 1:g}n {high:g}"]
    points.append(f"{stop:g}n {high:g}")
    return " ".join(points)


def tran_controls(factor, vdd):
    """Control sources of one transient: a write at T_HISTORY, a write at T_WRITE, then the group's read."""
    writes = [T_HISTORY, T_WRITE]
    on_bus = [(t + GROUP_ON_BUS[0], t + GROUP_ON_BUS[1]) for t in writes]
    switch = [(t + WRITE_SWITCH[0], t + WRITE_SWITCH[1]) for t in writes]
    # A group reads in the first half of its mread, as the destination's connect window lasts
    read = [(start + GROUP_ON_BUS[0], start + GROUP_ON_BUS[1]) for start in (T_HISTORY + INSTRUCTION, T_READ)]
    # The bus is held at the read level except while the write group is on it
    hold = [(1000.0, T_HISTORY - 1), (T_HISTORY + GROUP_ON_BUS[1] + 3, T_WRITE - 1),
            (T_WRITE + GROUP_ON_BUS[1] + 3, T_STOP + 10)]
    # The enable latch presets the gate from men rising to the first write of the sequence
    preset = [(start, start + INSTRUCTION + WRITE_SWITCH[0]) for start, _ in ENABLE]
    stop = T_STOP + 20
    lines = []
    for name, spans in (("sw", on_bus), ("mw", switch), (GROUPS[factor], read), ("pre", preset), ("men", ENABLE)):
        lines.append(f"V{name} {name} 0 pwl({pwl(spans, vdd, stop)})")
        lines.append(f"V{name}b {name}b 0 pwl({inverted(spans, vdd, stop)})")
    for name in GROUPS.values():
        if name != GROUPS[factor]:
            lines.append(f"V{name} {name} 0 0")
            lines.append(f"V{name}b {name}b 0 pwl(0 0 1000n {vdd:g})")
    lines.append(f"Vctl_hold ctl_hold 0 pwl({pwl(hold, 1.0, stop)})")
    lines += ["Vctl_load ctl_load 0 0", "Vctl_force ctl_force 0 0"]
    return "\n".join(lines)


def input_points(history_input, value):
    points = ["0 0"]
    for start, current in ((T_HISTORY, history_input), (T_WRITE, value)):
        points += [f"{start + 1:g}n 0", f"{start + 2:g}n {current:g}", f"{start + 244:g}n {current:g}",
                   f"{start + 245:g}n 0"]
    return " ".join(points)


def op_controls(vdd):
    names = ["sw", "mw", "pre", "men"] + list(GROUPS.values())
    lines = [f"V{name} {name} 0 0\nV{name}b {name}b 0 {vdd:g}" for name in names]
    lines += ["Vctl_hold ctl_hold 0 0", "Vctl_load ctl_load 0 0", "Vctl_force ctl_force 0 0"]
    return "\n".join(lines)


# .OP SCRIPTS

def switch(name, on, vdd):
    return [f"alter v{name} dc = {vdd if on else 0:g}", f"alter v{name}b dc = {0 if on else vdd:g}"]


def op_write_script(vdd):
    """The write of each case's input on a bench current, and the readout's level with the gate forced."""
    lines = switch("men", True, vdd)
    for name, (value, factor, _) in CASES.items():
        lines += switch("sw", True, vdd) + switch("mw", True, vdd)
        lines += [f"alter iin dc = {value:g}", "op",
                  f"let {name}_gate_op = v(xdut.gm)", f"let {name}_vbm_op = v(xdut.vbm)",
                  f"let {name}_vcm_op = v(xdut.vcm)", f"let {name}_write_bus = v(bus)",
                  f"print {name}_gate_op {name}_vbm_op {name}_vcm_op {name}_write_bus"]
    # Readout level: a memory device at J alone, with every group on the dump and the gate forced
    lines += switch("sw", False, vdd) + switch("mw", False, vdd)
    lines += ["alter iin dc = 0", "alter vctl_force dc = 1", "alter vctl_load dc = 1",
              "alter vfg dc = 0.4", "op", "let level_readout = v(bus)", "print level_readout"]
    return lines


def forced_op(prefix, factor, vdd, gate, vbm, vcm, level=None):
    """One .op of group k read alone with the three nodes forced: into the bus held at level, printing the group's
    current, or with level None into the memory device on J, printing the bus voltage that it takes."""
    if level is None:
        bus = ["alter vctl_load dc = 1", "alter vctl_hold dc = 0"]
        result = "v(bus)"
    else:
        bus = ["alter vctl_load dc = 0", "alter vctl_hold dc = 1"]
        result = "-i(vsense)"
    nodes = [f"alter vfg dc = {gate!r}", f"alter vfb dc = {vbm!r}", f"alter vfc dc = {vcm!r}"]
    if level is not None:
        nodes.append(f"alter vhold dc = {level!r}")
    return (switch(GROUPS[factor], True, vdd) + ["alter vctl_force dc = 1"] + bus + nodes
            + ["op", f"let {prefix} = {result}", f"print {prefix}"] + switch(GROUPS[factor], False, vdd))


def op_static_script(writes, vdd):
    """Each case's register level: the memory device on J takes the group's current."""
    lines = switch("men", True, vdd)
    for name, (value, factor, _) in CASES.items():
        gate, vbm, vcm = (writes[f"{name}_{node}_op"] for node in ("gate", "vbm", "vcm"))
        lines += forced_op(f"{name}_level_register", factor, vdd, gate, vbm, vcm)
    return lines


def op_sensitivity_script(writes, levels, vdd):
    lines = switch("men", True, vdd)
    for name, (value, factor, _) in CASES.items():
        gate, vbm, vcm = (writes[f"{name}_{node}_op"] for node in ("gate", "vbm", "vcm"))
        for level in LEVELS:
            v = levels[f"{name}_level_{level}"]
            p = f"{name}_{level}"
            lines += forced_op(f"{p}_static", factor, vdd, gate, vbm, vcm, v)
            lines += forced_op(f"{p}_dgate", factor, vdd, gate + STEP_GATE, vbm, vcm, v)
            lines += forced_op(f"{p}_dvbm", factor, vdd, gate, vbm + STEP_GATE, vcm, v)
            lines += forced_op(f"{p}_dvcm", factor, vdd, gate, vbm, vcm + STEP_GATE, v)
            lines += forced_op(f"{p}_dlevel", factor, vdd, gate, vbm, vcm, v + STEP_LEVEL)
    return lines


def op_same_script(tran, levels, vdd):
    lines = switch("men", True, vdd)
    for name, (value, factor, _) in CASES.items():
        for history, level in RUNS:
            run = f"{name}_{history}_{level}"
            lines += forced_op(f"{run}_same", factor, vdd, tran[run]["gate_read"], tran[run]["vbm_read"],
                               tran[run]["vcm_read"], levels[f"{name}_level_{level}"])
    return lines


# RUNNING

def parse_values(text):
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def ngspice(folder, name, deck):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                env=dict(os.environ, PDK="ihp-sg13g2"))
    with open(log) as handle:
        text = handle.read()
    # gmin or source stepping may fail on the way to an .op that then converges; every value is checked by need()
    if result.returncode != 0 or re.search(r"^\s*Error|Transient solution failed|Timestep too small", text,
                                           re.MULTILINE | re.IGNORECASE):
        raise MeasureError(f"ngspice failed on {name}; see {log}")
    return parse_values(text)


def need(values, names, run):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{run} printed no {', '.join(missing)}")
    return {name: values[name] for name in names}


# THE BUDGET

def budget(ideal, static, sens, write_op, tran, same):
    """Lines of one run in amperes; the keys of sens are gate, vbm, vcm, and of the nodes gate, vbm, vcm."""
    lines = {
        "static": static - ideal,
        "write": (sens["gate"] * (tran["gate_end"] - write_op["gate"])
                  + sens["vbm"] * (tran["vbm_end"] - write_op["vbm"])
                  + sens["vcm"] * (tran["vcm_end"] - write_op["vcm"])),
        "step": sens["gate"] * (tran["gate_open"] - tran["gate_end"]),
        "bias": (sens["vbm"] * (tran["vbm_read"] - tran["vbm_end"])
                 + sens["vcm"] * (tran["vcm_read"] - tran["vcm_end"])),
        "droop": sens["gate"] * (tran["gate_read"] - tran["gate_open"]),
        "read": tran["current"] - same,
    }
    total = tran["current"] - ideal
    lines["unexplained"] = total - sum(lines.values())
    lines["total"] = total
    return lines


def measure(folder, header, netlist, vdd):
    common = COMMON.format(header=header, netlist=netlist, j=J, ports=PORTS)
    controls = op_controls(vdd)
    deck = OP_DECK.format(common=common, vdd=vdd, controls=controls, script="\n".join(op_write_script(vdd)))
    writes = ngspice(folder, "op_write", deck)
    need(writes, [f"{n}_{node}_op" for n in CASES for node in ("gate", "vbm", "vcm")] + ["level_readout"], "op_write")
    deck = OP_DECK.format(common=common, vdd=vdd, controls=controls, script="\n".join(op_static_script(writes, vdd)))
    levels = ngspice(folder, "op_level", deck)
    need(levels, [f"{n}_level_register" for n in CASES], "op_level")
    for name in CASES:
        levels[f"{name}_level_readout"] = writes["level_readout"]
    deck = OP_DECK.format(common=common, vdd=vdd, controls=controls,
                          script="\n".join(op_sensitivity_script(writes, levels, vdd)))
    statics = ngspice(folder, "op_static", deck)

    tran = {}
    for name, (value, factor, opposite) in CASES.items():
        for history, level in RUNS:
            run = f"{name}_{history}_{level}"
            deck = TRAN_DECK.format(
                name=name, history=history, level=level, level_v=levels[f"{name}_level_{level}"], common=common,
                vdd=vdd, controls=tran_controls(factor, vdd),
                input_points=input_points(opposite if history == "opposite" else value, value),
                stop=T_STOP, t_end=T_WRITE + WRITE_SWITCH[1] - 1, t_open=T_WRITE + GROUP_ON_BUS[1] + 5,
                s0=SAMPLE[0], s1=SAMPLE[1])
            values = need(ngspice(folder, run, deck), ["gate_end", "vbm_end", "vcm_end", "gate_open", "gate_read",
                                                       "vbm_read", "vcm_read", "bus_read", "sense_read"], run)
            values["current"] = -values.pop("sense_read")
            tran[run] = values
    deck = OP_DECK.format(common=common, vdd=vdd, controls=controls,
                          script="\n".join(op_same_script(tran, levels, vdd)))
    same = ngspice(folder, "op_same", deck)
    return writes, levels, statics, tran, same


def sensitivities(statics, prefix):
    base = need(statics, [f"{prefix}_{k}" for k in ("static", "dgate", "dvbm", "dvcm", "dlevel")], "op_static")
    sens = {node: (base[f"{prefix}_d{node}"] - base[f"{prefix}_static"]) / STEP_GATE for node in ("gate", "vbm", "vcm")}
    conductance = (base[f"{prefix}_dlevel"] - base[f"{prefix}_static"]) / STEP_LEVEL
    return base[f"{prefix}_static"], sens, conductance


def worst_by_factor(errors):
    """The largest error in % of each factor, from (factor, error) pairs."""
    worst = {}
    for factor, error in errors:
        worst[factor] = max(error, worst.get(factor, error))
    return worst


def report(writes, levels, statics, tran, same):
    """Print every line in nA, with the group's output conductance a unit and the write's bias nodes, then the
    worst error of each factor over its cases."""
    errors = []
    for name, (value, factor, _) in CASES.items():
        ideal = -value / factor
        write_op = {node: writes[f"{name}_{node}_op"] for node in ("gate", "vbm", "vcm")}
        figure(f"{name}_write_bus_v", writes[f"{name}_write_bus"])
        per_level = {level: sensitivities(statics, f"{name}_{level}") for level in LEVELS}
        for level in LEVELS:
            static, sens, conductance = per_level[level]
            figure(f"{name}_{level}_level_v", levels[f"{name}_level_{level}"])
            shift = levels[f"{name}_level_{level}"] - writes[f"{name}_write_bus"]
            figure(f"{name}_{level}_level_shift_mv", shift * 1e3)
            figure(f"{name}_{level}_static_na", (static - ideal) * 1e9)
            figure(f"{name}_{level}_conductance_ns_unit", abs(conductance) / UNITS[factor] * 1e9)
        for history, level in RUNS:
            run = f"{name}_{history}_{level}"
            static, sens, _ = per_level[level]
            read_same = need(same, [f"{run}_same"], "op_same")[f"{run}_same"]
            lines = budget(ideal, static, sens, write_op, tran[run], read_same)
            for line, amount in lines.items():
                figure(f"{run}_{line}_na", amount * 1e9)
            error = 100.0 * abs(lines["total"]) / abs(ideal)
            figure(f"{run}_error_pct", error)
            errors.append((factor, error))
            figure(f"{run}_gate_end_to_op_mv", (tran[run]["gate_end"] - write_op["gate"]) * 1e3)
            figure(f"{run}_vbm_end_to_op_mv", (tran[run]["vbm_end"] - write_op["vbm"]) * 1e3)
            figure(f"{run}_vbm_end_to_read_mv", (tran[run]["vbm_read"] - tran[run]["vbm_end"]) * 1e3)
            figure(f"{run}_vcm_end_to_read_mv", (tran[run]["vcm_read"] - tran[run]["vcm_end"]) * 1e3)
    names = {2: "half", 4: "quarter", 8: "eighth"}
    for factor, error in sorted(worst_by_factor(errors).items()):
        figure(f"worst_{names[factor]}_pct", error)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The multiplier's budget lines at the corner that signoff set up")
    parser.parse_args(argv)
    try:
        try:
            folder = os.environ["SIGNOFF_DIR"]
            header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
            vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise MeasureError(f"{missing.args[0]} is not set; the budget bench runs under signoff") from None
        kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
        shutil.copy(os.path.join(kit, "libs.tech", "ngspice", ".spiceinit"), os.path.join(folder, ".spiceinit"))
        report(*measure(folder, header, netlist, vdd))
    except MeasureError as error:
        print(f"mult_budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
