import math
import os

import pytest

import make_sobel_image
import model_sobel
import run_model
from apeprog import ProgramError, compile_program, schedule
from conftest import ROOT
from run_model import ModelError, parse_output, run_program, simulate

IDEAL = os.path.join(ROOT, "model", "ideal.params")
FS = 2e-6
T = 500e-9
U = 1e-6


def ideal_terms():
    terms = {}
    with open(IDEAL) as handle:
        for line in handle:
            words = line.split("#", 1)[0].split()
            if words:
                terms[words[0]] = words[1]
    return terms


def params(folder, **terms):
    """A parameter file with every error term zero but the ones given."""
    values = dict(ideal_terms(), **{name: repr(value) for name, value in terms.items()})
    path = folder / "test.params"
    path.write_text("".join(f"{name} {value}\n" for name, value in values.items()))
    return str(path)


def values(folder, text, **terms):
    """Model readouts of one element by tag, each tag a list in program order."""
    found = {}
    for readout in run_program(text, params(folder, **terms), str(folder / "run")):
        found.setdefault(readout["tag"], []).append(readout["value"])
    return found


# IDEAL ELEMENT

@pytest.mark.parametrize("name", ["benches/programs/move.prog", "benches/programs/multiply.prog",
                                  "tests/cases/random_program.prog"])
def test_ideal_model_reads_what_apeprog_expects(tmp_path, name):
    with open(os.path.join(ROOT, name)) as handle:
        readouts = run_program(handle.read(), IDEAL, str(tmp_path))
    assert len(readouts) > 10
    for readout in readouts:
        assert readout["value"] == pytest.approx(readout["expected"], abs=1e-18)
        assert set(readout) == {"tag", "time", "register", "expected", "chained", "value"}


# WRITE ERRORS

def test_coarse_offset_cancels_in_a_chained_read_only(tmp_path):
    text = "in r0 1u new=a\nread r0 old=a tag=chained\nread r0 tag=unchained\n"
    found = values(tmp_path, text, coarse_offset=20e-9)
    assert found["chained"][0] == pytest.approx(1 * U, abs=1e-18)
    assert found["unchained"][0] == pytest.approx(1.02 * U, abs=1e-18)


def test_fine_gain_scales_a_chained_read(tmp_path):
    text = "in r0 -1.5u new=b\nread r0 old=b tag=chained\nread r0 tag=unchained\n"
    found = values(tmp_path, text, fine_gain=0.01)
    assert found["chained"][0] == pytest.approx(-1.5 * U * 1.01, abs=1e-18)
    assert found["unchained"][0] == pytest.approx(-1.5 * U, abs=1e-18)


def test_read_terms_touch_register_reads_and_not_moves_or_probes(tmp_path):
    text = ("in r0 1u new=a\nread r0 old=a tag=read\nmove r0 -> r1 old=a new=b\nread r1 old=b tag=moved\n"
            "probe -2u tag=probe\nmul r1 old=b\nmprobe 2 tag=group\n")
    found = values(tmp_path, text, read_gain=-0.01, read_offset=5e-9)
    assert found["read"][0] == pytest.approx(1 * U * 0.99 + 5e-9, abs=1e-18)
    assert found["moved"][0] == pytest.approx(-1 * U * 0.99 + 5e-9, abs=1e-18)
    assert found["probe"][0] == pytest.approx(2 * U, abs=1e-18)
    assert found["group"][0] == pytest.approx(0.5 * U, abs=1e-18)


def test_fine_carry_leaves_a_share_of_the_coarse_error(tmp_path):
    text = "in r0 1u new=a\nread r0 old=a tag=chained\n"
    found = values(tmp_path, text, coarse_gain=0.02, fine_carry=0.25)
    assert found["chained"][0] == pytest.approx(1 * U * (1 + 0.25 * 0.02), abs=1e-18)


def test_curvature_terms_have_the_sign_of_their_coefficient_at_both_polarities(tmp_path):
    text = ("in r0 1u new=a\nread r0 tag=coarse\nread r0 old=a tag=fine\n"
            "in r1 -1u new=b\nread r1 tag=coarse\nin r2 -1u new=a\nread r2 old=a tag=fine\n")
    found = values(tmp_path, text, coarse_curvature=0.01, fine_curvature=-0.004)
    assert found["coarse"] == pytest.approx([1 * U + 0.01 * U / 2, -1 * U + 0.01 * U / 2], abs=1e-18)
    assert found["fine"][0] == pytest.approx(1 * U - 0.004 * U / 2, abs=1e-18)
    assert found["fine"][1] == pytest.approx(-1 * U - 0.004 * U / 2, abs=1e-18)


def test_coarse_residue_carries_the_previous_value(tmp_path):
    residue = 0.05
    text = "in r0 1u new=a\nread r0 tag=first\nin r0 -1u new=b\nread r0 tag=second\n"
    found = values(tmp_path, text, coarse_residue=residue)
    first = 1 * U + residue * (0.0 - 1 * U)
    assert found["first"][0] == pytest.approx(first, abs=1e-18)
    assert found["second"][0] == pytest.approx(-1 * U + residue * (first + 1 * U), abs=1e-18)


def test_two_step_move_error_follows_its_closed_form(tmp_path):
    """With linear terms alone a chained write's error is a + b t, so the move A -> C -> B gives
    y_B - y_A = ((1 + b)^2 - 1) y_A - a b."""
    terms = dict(coarse_offset=15e-9, coarse_gain=0.03, fine_carry=0.2, fine_offset=-4e-9, fine_gain=0.01)
    a = terms["fine_carry"] * terms["coarse_offset"] + terms["fine_offset"]
    b = terms["fine_carry"] * terms["coarse_gain"] + terms["fine_gain"]
    inputs = (-2.0, 0.0, 1.5)
    text = "".join(f"in r0 {x}u new=b\nread r0 old=b tag=a\nmove r0 -> r2 old=b new=a\n"
                   "move r2 -> r1 old=a new=b\nread r1 old=b tag=b\n" for x in inputs)
    found = values(tmp_path, text, **terms)
    for x, read_a, read_b in zip(inputs, found["a"], found["b"]):
        assert read_a == pytest.approx(a + (1 + b) * x * U, abs=1e-18)
        assert read_b - read_a == pytest.approx(((1 + b) ** 2 - 1) * read_a - a * b, abs=1e-18)
    assert found["b"][2] - found["a"][2] != pytest.approx(found["b"][0] - found["a"][0], abs=1e-10)


# MULTIPLIER

@pytest.mark.parametrize("factor", [2, 4, 8])
def test_multiplier_groups_take_their_own_gain_and_offset(tmp_path, factor):
    terms = dict(mult_write_gain=0.02, mult_write_offset=3e-9,
                 mult_gain_2=0.01, mult_offset_2=1e-9, mult_gain_4=-0.03, mult_offset_4=-2e-9,
                 mult_gain_8=0.05, mult_offset_8=4e-9)
    text = (f"in r0 1u new=a\nmul r0 old=a\nmprobe {factor} tag=probe\n"
            f"mul r0\nmread {factor} -> r1 new=b\nread r1 old=b tag=result\n")
    found = values(tmp_path, text, **terms)
    held = -1 * U * (1 + terms["mult_write_gain"]) + terms["mult_write_offset"]
    sink = held * (1 + terms[f"mult_gain_{factor}"]) / factor + terms[f"mult_offset_{factor}"]
    assert found["probe"][0] == pytest.approx(sink, abs=1e-18)
    assert found["result"][0] == pytest.approx(-sink, abs=1e-18)


# DROOP AND FLAG

def test_droop_moves_what_was_not_written_in_each_instruction(tmp_path):
    count = 6
    text = ("in r0 1u new=a\n" + "nop\n" * count + "flag 1\nread r0 tag=register\nread r0 old=a tag=pair\n"
            "in r1 -1u new=b\nmul r1 old=b\n" + "nop\n" * count + "mprobe 4 tag=multiplier\n")
    terms = dict(droop_register=-2e-3, droop_half=5e-3, droop_multiplier=1e-2)
    found = values(tmp_path, text, **terms)
    assert found["register"][0] == pytest.approx(1 * U + count * T * terms["droop_register"], abs=1e-18)
    assert found["pair"][0] == pytest.approx(
        1 * U + (count + 1) * T * (terms["droop_register"] + terms["droop_half"]), abs=1e-18)
    assert found["multiplier"][0] == pytest.approx((1 * U + count * T * terms["droop_multiplier"]) / 4, abs=1e-18)


def test_a_low_flag_blocks_the_write_and_the_fine_sample(tmp_path):
    text = ("in r0 1u new=a\nflag 0\nin r0 -1u new=a\nmul r0\nflag 1\n"
            "read r0 tag=unchained\nread r0 old=a tag=chained\nmprobe 2 tag=multiplier\n"
            "in r1 1u new=b\nmul r1 old=b\nmprobe 2 tag=multiplier\n")
    found = values(tmp_path, text, coarse_offset=20e-9)
    assert found["unchained"][0] == pytest.approx(1.02 * U, abs=1e-18)
    assert found["chained"][0] == pytest.approx(1 * U, abs=1e-18)
    assert found["multiplier"] == pytest.approx([0.0, -0.5 * U], abs=1e-18)


def test_clear_and_reset(tmp_path):
    offset, residue = 20e-9, 0.1
    text = ("in r0 1u new=a\nreset a\nread r0 old=a tag=after_reset\n"
            "in r1 1u new=b\nclear\nread r1 old=b tag=after_clear\n")
    found = values(tmp_path, text, coarse_offset=offset, coarse_residue=residue)
    written = 1 * U + offset + residue * (0.0 - 1 * U)
    assert found["after_reset"][0] == pytest.approx(written, abs=1e-18)
    assert found["after_clear"][0] == pytest.approx(offset + residue * written, abs=1e-18)


def test_saturation_counts_writes_beyond_full_scale(tmp_path):
    text = "in r0 1.5u new=a\nin r1 1u new=b\nmove r0 r1 -> r2 new=a\nmove r2 -> r3 new=b\nin r4 2u new=a\nread r3\n"
    run = simulate(text, IDEAL, str(tmp_path))
    assert run.saturations == 2
    assert run.values[0][0][0] == pytest.approx(2.5 * U, abs=1e-18)
    assert simulate("in r0 -2u new=a\nread r0\n", IDEAL, str(tmp_path)).saturations == 0


# ARRAY

def test_neighbour_reads_and_the_zero_outside_the_array(tmp_path):
    rows, columns = 2, 3
    image = [[(10 * row + column + 1) * 10e-9 for column in range(columns)] for row in range(rows)]
    offsets = {"n": (-1, 0), "e": (0, 1), "s": (1, 0), "w": (0, -1)}
    text = "in r0 image new=a\n" + "".join(f"move r0@{d} -> r1 new=b\nread r1 tag={d}\n" for d in offsets)
    run = simulate(text, IDEAL, str(tmp_path), rows, columns, image=image)
    for index, (direction, (down, right)) in enumerate(offsets.items()):
        assert run.tags[index] == direction
        for row in range(rows):
            for column in range(columns):
                inside = 0 <= row + down < rows and 0 <= column + right < columns
                neighbour = image[row + down][column + right] if inside else 0.0
                assert run.values[index][row][column] == pytest.approx(-neighbour, abs=1e-18)


def test_flag_map_blocks_the_elements_whose_flag_is_low(tmp_path):
    flags = [[1, 0, 1], [0, 1, 1]]
    text = "in r0 1u new=a\nflag map\nin r0 -1u new=b\nflag 1\nin r1 2u new=a\nread r0\nread r1\n"
    run = simulate(text, IDEAL, str(tmp_path), 2, 3, flags=flags)
    for row in range(2):
        for column in range(3):
            assert run.values[0][row][column] == pytest.approx(-1 * U if flags[row][column] else 1 * U, abs=1e-18)
            assert run.values[1][row][column] == pytest.approx(2 * U, abs=1e-18)
    assert run.instructions == 5


@pytest.mark.parametrize("text", ["move r0 r0 -> r1 new=a\nread r1\n", "move r0@n -> r0 new=a\nread r0\n",
                                  "move r0@n r0@s -> r1 new=a\nread r1\n", "move r0@x -> r1 new=a\nread r1\n",
                                  "mread 3 -> r1 new=a\nread r1\n", "in r0 1u\nread r0\n", "read r0 old=c\n",
                                  "nop\n"])
def test_translation_refuses_what_the_element_cannot_do(text):
    with pytest.raises(ProgramError):
        run_model.translate(text)


def test_translation_agrees_with_apeprog_on_readouts():
    with open(os.path.join(ROOT, "benches", "programs", "multiply.prog")) as handle:
        text = handle.read()
    lines, tags = run_model.translate(text)
    assert tags == [readout["tag"] for readout in schedule(compile_program(text))["readouts"]]
    assert len(lines) == len([line for line in text.splitlines() if line.split("#")[0].split()]) - 1


# FAILURES

@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("fine_gain 0\n", ""), "fine_gain is missing"),
    (lambda text: text + "fine_gian 0\n", "unknown name fine_gian"),
    (lambda text: text.replace("fine_gain 0", "fine_gain 0.01x"), "expected a name and a number"),
    (lambda text: text.replace("fine_gain 0", "fine_gain"), "expected a name and a number"),
    (lambda text: text + "coarse_gain 0\n", "coarse_gain is given twice"),
])
def test_a_garbled_parameter_file_fails(tmp_path, change, message):
    path = tmp_path / "bad.params"
    with open(IDEAL) as handle:
        path.write_text(change(handle.read()))
    with pytest.raises(ModelError, match=message):
        run_program("in r0 1u new=a\nread r0\n", str(path), str(tmp_path / "run"))


def test_a_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot open"):
        run_program("in r0 1u new=a\nread r0\n", str(tmp_path / "none.params"), str(tmp_path))


GOOD_OUTPUT = "read 0 0 0 1.00000000000000000e-06\nread 1 0 0 -2.50000000000000000e-07\nsaturations 0\ndone 3\n"


def test_output_parser_reads_a_complete_run():
    values, saturations, instructions = parse_output(GOOD_OUTPUT, 2, 1, 1)
    assert [readout[0][0] for readout in values] == [1e-6, -2.5e-7]
    assert (saturations, instructions) == (0, 3)


@pytest.mark.parametrize("output", [
    GOOD_OUTPUT.replace("-2.50000000000000000e-07", "nan"),
    GOOD_OUTPUT.replace("read 1 0 0", "read 1 0 0 x"),
    GOOD_OUTPUT.replace("done 3\n", ""),
    GOOD_OUTPUT.replace("read 1 0 0 -2.50000000000000000e-07\n", ""),
    GOOD_OUTPUT.replace("read 1", "read 0"),
    GOOD_OUTPUT + "read 1 0 0 1.0e-06\n",
    "VCD warning\n" + GOOD_OUTPUT,
    "",
])
def test_output_parser_refuses_a_garbled_or_short_run(output):
    with pytest.raises(ModelError):
        parse_output(output, 2, 1, 1)


def test_a_tool_that_writes_to_stderr_fails_even_with_exit_zero():
    with pytest.raises(ModelError, match="VVP ERROR"):
        run_model.call(["python3", "-c", "import sys; sys.stderr.write('VVP ERROR: width')"], "vvp")


# SOBEL

def test_committed_image_is_the_generated_one():
    with open(os.path.join(ROOT, "tests", "cases", "sobel_image.txt")) as handle:
        assert handle.read() == make_sobel_image.generate()


def test_exact_sobel_of_one_bright_pixel():
    image = [[0.0] * 5 for _ in range(5)]
    image[2][2] = 8.0
    gx, gy = model_sobel.sobel(image)
    assert [row[1] for row in gx] == [0.0, 1.0, 2.0, 1.0, 0.0]
    assert [row[3] for row in gx] == [0.0, -1.0, -2.0, -1.0, 0.0]
    assert gy[1][1:4] == [1.0, 2.0, 1.0]
    assert gy[3][1:4] == [-1.0, -2.0, -1.0]
    assert gx[2][2] == gy[2][2] == 0.0


def test_sobel_program_chains_only_right_after_a_write():
    """A chained read takes the half of the previous instruction's write, from that register. Since the next
    instruction is its only chance, no half is taken twice."""
    previous = None
    chained = 0
    with open(os.path.join(ROOT, "model", "sobel.prog")) as handle:
        for line in handle:
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            options = dict(word.split("=") for word in words if "=" in word)
            plain = [word for word in words if "=" not in word]
            if "old" in options:
                assert previous is not None
                register, half = previous
                assert options["old"] == half != options.get("new")
                assert register in plain[1:]
                chained += 1
            destination = plain[1] if plain[0] == "in" else plain[-1]
            previous = (destination, options["new"]) if plain[0] in ("in", "move", "mread") else None
    assert chained == 6


def test_rms_in_percent_of_full_scale():
    exact = ([[0.0, 1e-6]], [[0.0, 0.0]])
    model = ([[0.0, 1.04e-6]], [[-0.04e-6, 0.0]])
    assert model_sobel.rms_pct(exact, model) == pytest.approx(100 * 0.04e-6 / math.sqrt(2) / FS)


def sobel_figures(capsys, *args):
    status = model_sobel.main(list(args))
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}, captured.err


def test_ideal_sobel_is_exact(tmp_path, capsys):
    status, figures, _ = sobel_figures(capsys, "--params", IDEAL, "--out", str(tmp_path))
    assert status == 0
    assert figures["sobel_rms_pct"] < 1e-9
    assert figures["sobel_instructions"] == 16
    assert figures["sobel_saturations"] == 0
    maps = {name: [[float(word) for word in line.split()] for line in (tmp_path / f"sobel_{name}.txt").open()]
            for name in ("input", "exact_gx", "exact_gy", "model_gx", "model_gy")}
    assert all(len(grid) == 16 and all(len(row) == 16 for row in grid) for grid in maps.values())
    flat = {name: [value for row in grid for value in row] for name, grid in maps.items()}
    assert flat["model_gx"] == pytest.approx(flat["exact_gx"], abs=1e-15)
    assert max(map(abs, flat["exact_gy"])) > 0.1e-6


def test_sobel_scales_with_the_multiplier_gain(tmp_path, capsys):
    """Every term of Gx/8 and Gy/8 passes through the multiplier once, so a common gain error g moves the
    maps by g times their own RMS."""
    status, figures, _ = sobel_figures(capsys, "--params", params(tmp_path, mult_gain_8=0.1, mult_gain_4=0.1),
                                       "--out", str(tmp_path / "run"))
    exact = model_sobel.sobel(model_sobel.read_image(os.path.join(ROOT, "tests", "cases", "sobel_image.txt")))
    zero = ([[0.0] * 16] * 16, [[0.0] * 16] * 16)
    assert status == 0
    assert figures["sobel_rms_pct"] == pytest.approx(0.1 * model_sobel.rms_pct(exact, zero), rel=1e-6)


@pytest.mark.parametrize("image", [None, "16 rows of 15", "garbled"])
def test_sobel_fails_on_a_missing_or_garbled_image(tmp_path, capsys, image):
    path = tmp_path / "image.txt"
    if image == "16 rows of 15":
        path.write_text("\n".join(" ".join(["1u"] * 15) for _ in range(16)) + "\n")
    elif image == "garbled":
        path.write_text("\n".join(" ".join(["1u"] * 16) for _ in range(15)) + "\n1u 2x" + " 0" * 14 + "\n")
    status, figures, error = sobel_figures(capsys, "--params", IDEAL, "--image", str(path), "--out", str(tmp_path))
    assert status == 1
    assert figures == {}
    assert "model_sobel" in error
