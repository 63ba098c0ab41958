#!/usr/bin/env python3

import argparse
import sys


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def transistor(words):
    """Terminals, model and parameters of a four-terminal MOS instance, or None for any other line."""
    if len(words) < 6 or words[0][0] not in "Xx" or "mos" not in words[5].lower():
        return None
    parameters = words[6:]
    if any("=" not in word for word in parameters):
        raise NetlistError(f"{words[0]}: a parameter without a value")
    return words[1:5], words[5], parameters


def multiplicity(parameters):
    rest = []
    count = 1.0
    for word in parameters:
        key, _, value = word.partition("=")
        if key.lower() == "m":
            try:
                count = float(value)
            except ValueError:
                raise NetlistError(f"multiplier {value!r} is not a number") from None
        else:
            rest.append(word)
    return rest, count


def reduce(text):
    """The netlist with every transistor whose four terminals share one net dropped, and transistors of equal
    terminals, model and parameters merged into one instance with their summed m."""
    output = []
    merged = None
    dropped = 0
    subcircuits = 0
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower() if words else ""

        if head == ".subckt":
            if merged is not None:
                raise NetlistError("a subcircuit opens inside another")
            merged = {}
            subcircuits += 1
            output.append(line)
            continue

        if head == ".ends":
            if merged is None:
                raise NetlistError(".ends without .subckt")
            for (terminals, model, parameters), (name, count) in merged.items():
                size = [] if count == 1 else [f"m={count:g}"]
                output.append(" ".join([name, *terminals, model, *parameters, *size]))
            merged = None
            output.append(line)
            continue

        device = transistor(words) if merged is not None else None
        if device is None:
            output.append(line)
            continue

        terminals, model, parameters = device
        if len(set(terminals)) == 1:
            dropped += 1
            continue
        parameters, count = multiplicity(parameters)
        key = (tuple(terminals), model, tuple(parameters))
        name, total = merged.get(key, (words[0], 0.0))
        merged[key] = (name, total + count)

    if merged is not None:
        raise NetlistError("the last subcircuit has no .ends")
    if not subcircuits:
        raise NetlistError("no subcircuit")
    return "\n".join(output) + "\n", dropped


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reduce an extracted netlist exactly, as LVS compares it")
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text, dropped = reduce(handle.read())
    except (OSError, NetlistError) as error:
        print(f"reduce_extracted: {args.netlist}: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(f"* Written by scripts/reduce_extracted.py from {args.netlist}, {dropped} shorted dummies dropped\n")
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
