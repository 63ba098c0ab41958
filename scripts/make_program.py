#!/usr/bin/env python3

import argparse
import random
import sys

FULL_SCALE = 2.0
LEVELS = [-2.0, -1.5, -1.0, -0.5, 0.5, 1.0, 1.5, 2.0]   # uA, for the inputs
FACTORS = (2, 4, 8)


class Controller:
    """Program writer that follows the array controller's chaining rules.

    Writes alternate the fine halves. A source is read chained only through the half that took its own
    last write, while that half has not been resampled, and one instruction carries at most one old half.
    """

    def __init__(self, rng):
        self.rng = rng
        self.values = [0.0] * 6
        self.held_by = {"a": None, "b": None}   # register whose correction each half holds
        self.next_half = "a"
        self.lines = []
        self.instructions = 0

    def chained_half(self, sources):
        for register in sources:
            for half, owner in self.held_by.items():
                if owner == register:
                    return half
        return None

    def write(self, text, destination, sources, value):
        old = self.chained_half(sources)
        new = "b" if old == "a" else "a" if old == "b" else self.next_half
        words = [text]
        if old:
            words.append(f"old={old}")
        words.append(f"new={new}")
        self.lines.append(" ".join(words))
        for half, owner in self.held_by.items():
            if owner == destination:
                self.held_by[half] = None
        self.held_by[new] = destination
        self.next_half = "b" if new == "a" else "a"
        self.values[destination] = value
        self.instructions += 1
        self.read(destination)

    def read(self, register):
        old = self.chained_half([register])
        self.lines.append(f"read r{register}" + (f" old={old}" if old else "") + " tag=result")

    def load(self, register, value):
        self.write(f"in r{register} {value:g}u", register, [], value)

    def move(self):
        source, destination = self.rng.sample(range(6), 2)
        self.write(f"move r{source} -> r{destination}", destination, [source], -self.values[source])

    def add(self):
        pairs = [(a, b) for a in range(6) for b in range(a + 1, 6)
                 if abs(self.values[a] + self.values[b]) <= FULL_SCALE]
        first, second = self.rng.choice(pairs)
        destination = self.rng.choice([r for r in range(6) if r not in (first, second)])
        total = -(self.values[first] + self.values[second])
        self.write(f"move r{first} r{second} -> r{destination}", destination, [first, second], total)

    def multiply(self):
        source = self.rng.randrange(6)
        destination = self.rng.choice([r for r in range(6) if r != source])
        factor = self.rng.choice(FACTORS)
        old = self.chained_half([source])
        self.lines.append(f"mul r{source}" + (f" old={old}" if old else ""))
        self.instructions += 1
        self.write(f"mread {factor} -> r{destination}", destination, [], self.values[source] / factor)


def generate(seed, count):
    rng = random.Random(seed)
    controller = Controller(rng)
    for register in range(6):
        controller.load(register, rng.choice(LEVELS))
    steps = [controller.move, controller.add, controller.multiply]
    while controller.instructions < count + 6:
        rng.choice(steps)()
    header = [f"# Random program of moves, sums and multiplies, seed {seed}, made by scripts/make_program.py;",
              "# do not edit. Every result is read out after its instruction and compared with exact arithmetic.",
              "", "start 10u", "",
              "# READOUT CALIBRATION"]
    # The readout compresses towards -FS (register value), so +-1.5u get probes of their own
    probes = ("-2u", "-1.5u", "-1u", "-500n", "-125n", "0", "125n", "500n", "1u", "1.5u", "2u")
    header += [f"probe {value}" for value in probes]
    return "\n".join(header + ["", "clear", ""] + controller.lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a seeded random APE program that follows the chaining rules")
    parser.add_argument("output")
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--count", type=int, default=16, help="instructions after the six loads")
    args = parser.parse_args(argv)
    if args.count < 1:
        print("make_program: --count must be positive", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(generate(args.seed, args.count))
    return 0


if __name__ == "__main__":
    sys.exit(main())
