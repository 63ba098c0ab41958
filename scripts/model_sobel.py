#!/usr/bin/env python3

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from apemeasure import MeasureError, figure  # noqa: E402
from apeprog import FULL_SCALE, ProgramError, parse_value  # noqa: E402
from run_model import ROOT, ModelError, simulate  # noqa: E402

SIZE = 16
WEIGHTS = ((-1, 1), (0, 2), (1, 1))   # offset across the difference and its weight


def read_image(path):
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            try:
                rows.append([parse_value(word) for word in words])
            except ProgramError as error:
                raise ModelError(f"{path}, line {number}: {error}") from None
            if len(words) != SIZE:
                raise ModelError(f"{path}, line {number}: {len(words)} pixels, not {SIZE}")
    if len(rows) != SIZE:
        raise ModelError(f"{path}: {len(rows)} rows, not {SIZE}")
    return rows


def sobel(image):
    """Exact Gx/8 (east less west) and Gy/8 (south less north), with zero outside the image as in the array."""
    size = len(image)

    def pixel(row, column):
        return image[row][column] if 0 <= row < size and 0 <= column < size else 0.0

    gx = [[sum(weight * (pixel(row + offset, column + 1) - pixel(row + offset, column - 1))
               for offset, weight in WEIGHTS) / 8 for column in range(size)] for row in range(size)]
    gy = [[sum(weight * (pixel(row + 1, column + offset) - pixel(row - 1, column + offset))
               for offset, weight in WEIGHTS) / 8 for column in range(size)] for row in range(size)]
    return gx, gy


def tagged_map(run, tag):
    indices = [index for index, name in enumerate(run.tags) if name == tag]
    if len(indices) != 1:
        raise ModelError(f"the program must read out {tag} exactly once, not {len(indices)} times")
    return run.values[indices[0]]


def rms_pct(exact_maps, model_maps):
    differences = [model - exact
                   for exact_map, model_map in zip(exact_maps, model_maps)
                   for exact_row, model_row in zip(exact_map, model_map)
                   for exact, model in zip(exact_row, model_row)]
    return math.sqrt(sum(d * d for d in differences) / len(differences)) / FULL_SCALE * 100.0


def write_map(folder, name, grid):
    """One 16x16 map in amperes, a row a line, as the datasheet's plot reads it."""
    with open(os.path.join(folder, f"sobel_{name}.txt"), "w") as handle:
        for row in grid:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the Sobel program on the 16x16 array model against exact arithmetic")
    parser.add_argument("--params", required=True, help="parameter file of the model")
    parser.add_argument("--program", default=os.path.join(ROOT, "model", "sobel.prog"))
    parser.add_argument("--image", default=os.path.join(ROOT, "tests", "cases", "sobel_image.txt"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "model", "sobel"))
    args = parser.parse_args(argv)
    try:
        image = read_image(args.image)
        with open(args.program) as handle:
            text = handle.read()
        run = simulate(text, args.params, args.out, SIZE, SIZE, image=image)
        exact = sobel(image)
        model = (tagged_map(run, "gx"), tagged_map(run, "gy"))
        figure("sobel_rms_pct", rms_pct(exact, model))
        print(f"sobel_instructions = {run.instructions}")
        print(f"sobel_saturations = {run.saturations}")
        for name, grid in (("input", image), ("exact_gx", exact[0]), ("exact_gy", exact[1]),
                           ("model_gx", model[0]), ("model_gy", model[1])):
            write_map(args.out, name, grid)
    except (OSError, ProgramError, ModelError, MeasureError) as error:
        print(f"model_sobel: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
