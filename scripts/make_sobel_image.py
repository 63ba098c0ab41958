#!/usr/bin/env python3

import argparse
import math
import sys

SIZE = 16
LEVEL = 16         # tenths of a uA: pixels span -1.6 uA to +1.6 uA, 80% FS
EDGES = {(0, 0): 30, (1, 0): 45, (1, 1): 75}   # quadrant (row, column) and the angle of its step edge in degrees


def tenths(row, column):
    """Pixel in tenths of a uA: a ramp rising to the east in the north-east quadrant, and a step edge near the
    centre of each other quadrant, bright on the side of the edge's normal (angle + 90 degrees).

    Each edge passes a quarter pixel off the quadrant's centre, so no pixel centre lies within rounding of it.
    """
    quadrant = (row // 8, column // 8)
    x = column % 8 - 3.5
    y = 3.5 - row % 8
    if quadrant not in EDGES:
        return 4 * (column % 8) - 14
    normal = math.radians(EDGES[quadrant] + 90)
    return LEVEL if x * math.cos(normal) + y * math.sin(normal) > 0.25 else -LEVEL


def generate():
    lines = ["# 16x16 test image for the model's Sobel run, in amperes, row 0 at the north edge. Made by",
             "# scripts/make_sobel_image.py (python3 scripts/make_sobel_image.py tests/cases/sobel_image.txt); do not edit.",
             "# Quadrants: step edges at 30 (north-west), 45 (south-west) and 75 degrees (south-east) between",
             "# -1.6u and +1.6u, and a ramp from -1.4u to +1.4u rising to the east (north-east)."]
    for row in range(SIZE):
        lines.append(" ".join(f"{tenths(row, column) / 10:g}u".rjust(5) for column in range(SIZE)))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the 16x16 test image of the model's Sobel run")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        with open(args.output, "w") as handle:
            handle.write(generate())
    except OSError as error:
        print(f"make_sobel_image: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
