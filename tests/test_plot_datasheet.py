import json
import os
import struct
import subprocess
import sys

import pytest

from conftest import ROOT, compile_text, write_run

import plot_datasheet

FS = 2e-6
NINE = ["-2u", "-1.5u", "-1u", "-0.5u", "0", "0.5u", "1u", "1.5u", "2u"]
PROBES = "".join(f"probe {x}\n" for x in ["-2u", "-1u", "-250n", "-62.5n", "0", "62.5n", "250n", "1u", "2u"])

# Signed B-read error of each synthetic corner, in amperes
CORNER_ERRORS = {
    "tt": lambda x: 10e-9 + 5e-9 * x / FS,
    "ss_cold": lambda x: -4e-9 * (x / FS) ** 2,
}


def move_schedule():
    text = PROBES + "clear\n"
    for value in NINE:
        text += (f"in r0 {value} new=b\nread r0 old=b tag=a\nmove r0 -> r2 old=b new=a\n"
                 "move r2 -> r1 old=a new=b\nread r1 old=b tag=b\n")
    return compile_text(text)


@pytest.fixture
def move_runs(tmp_path):
    schedule = move_schedule()
    programs = tmp_path / "programs"
    programs.mkdir()
    (programs / "move.json").write_text(json.dumps(schedule))
    root = tmp_path / "ape"
    for corner, error in CORNER_ERRORS.items():
        folder = root / "spec" / "move" / corner
        folder.mkdir(parents=True)

        def current(read, error=error):
            return read["expected"] + (error(read["expected"]) if read["tag"] == "b" else 0.0)

        write_run(folder, schedule, current)
    return root, programs


def run_plots(root, programs, out, *args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "plot_datasheet.py"), str(root),
                           "--programs", str(programs), "--out", str(out), *args], capture_output=True, text=True)


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


# MOVE

def test_move_series_known_answer(move_runs):
    root, programs = move_runs
    _, series = plot_datasheet.move_series(str(root), str(programs))
    assert list(series) == ["tt", "ss_cold"]
    inputs = [float(value.rstrip("u")) for value in NINE]
    assert [x for x, _ in series["tt"]] == pytest.approx(inputs)
    assert [e for _, e in series["tt"]] == pytest.approx([0.25 * x / 2 for x in inputs], abs=1e-6)
    assert [e for _, e in series["ss_cold"]] == pytest.approx([-0.2 * (x / 2) ** 2 for x in inputs], abs=1e-6)


def test_move_plot_is_written(move_runs, tmp_path):
    root, programs = move_runs
    result = run_plots(root, programs, tmp_path / "plots", "--only", "move_error")
    assert result.returncode == 0, result.stderr
    path = tmp_path / "plots" / "move_error.png"
    assert png_size(path) == (640, 400)
    assert path.stat().st_size < 100_000


# MULTIPLY

def test_multiply_series_takes_each_factor_from_its_own_write(tmp_path):
    text = PROBES + "clear\n"
    for factor, tag in [(2, "half"), (4, "quarter"), (8, "eighth")]:
        for value in ["-2u", "500n", "0"]:
            text += (f"in r0 {value} new=b\nread r0 old=b tag=a\nmul r0 old=b\nmread {factor} -> r1 new=a\n"
                     f"read r1 old=a tag={tag}\nmprobe {factor} tag=probe_{tag}\n")
    schedule = compile_text(text)
    programs = tmp_path / "programs"
    programs.mkdir()
    (programs / "multiply.json").write_text(json.dumps(schedule))
    folder = tmp_path / "ape" / "spec" / "multiply" / "tt"
    folder.mkdir(parents=True)
    # 1/8 reads 2% high at every input, the other factors exact
    write_run(folder, schedule, lambda read: read["expected"] * (1.02 if read["tag"] == "eighth" else 1.0))
    _, series = plot_datasheet.multiply_series(str(tmp_path / "ape"), str(programs))
    assert [x for x, _ in series["eighth"]["tt"]] == pytest.approx([-2.0, 0.5])
    assert [e for _, e in series["eighth"]["tt"]] == pytest.approx([2.0, 2.0], abs=1e-3)
    assert [e for _, e in series["half"]["tt"]] == pytest.approx([0.0, 0.0], abs=1e-3)


def test_missing_run_folder_fails(tmp_path):
    result = run_plots(tmp_path / "absent", tmp_path, tmp_path / "plots")
    assert result.returncode != 0
    assert "absent" in result.stderr


def test_missing_bench_fails_and_others_are_made(move_runs, tmp_path):
    root, programs = move_runs
    result = run_plots(root, programs, tmp_path / "plots", "--only", "move_error", "--only", "tia_loop")
    assert result.returncode != 0
    assert "tia_loop skipped" in result.stderr
    assert (tmp_path / "plots" / "move_error.png").exists()
    assert not (tmp_path / "plots" / "tia_loop.png").exists()


def test_garbled_wave_fails(move_runs, tmp_path):
    root, programs = move_runs
    wave = root / "spec" / "move" / "ss_cold" / "wave.txt"
    lines = wave.read_text().splitlines()
    lines[3] = "1.0e-6 garbled"
    wave.write_text("\n".join(lines) + "\n")
    result = run_plots(root, programs, tmp_path / "plots", "--only", "move_error")
    assert result.returncode != 0
    assert "ss_cold" in result.stderr
    assert not (tmp_path / "plots" / "move_error.png").exists()


# TRIM

def test_search_trajectory_reads_t4_as_the_msb():
    times = [0.0, 1.0, 2.0]
    high, low = 1.2, 0.0
    bits = [[low, high, high], [low, low, high], [low, low, low], [low, low, low], [low, low, high]]
    done = [low, low, high]
    codes, rise = plot_datasheet.search_trajectory(times, bits + [done, [0.0] * 3], 1.2)
    assert codes == [0, 16, 25]
    assert rise == 2.0


def test_dac_record_out_of_order_fails(tmp_path):
    path = tmp_path / "dac.txt"
    rows = [f"{code} {2.8e-6 + code * 8e-8}" for code in range(32)]
    rows[3], rows[4] = rows[4], rows[3]
    path.write_text("code iout_a\n" + "\n".join(rows) + "\n")
    with pytest.raises(plot_datasheet.MeasureError):
        plot_datasheet.load_dac(str(path))


# SOBEL

def write_sobel(folder, rows=16):
    folder.mkdir(parents=True)
    for index, name in enumerate(plot_datasheet.SOBEL_FILES):
        lines = [" ".join(f"{(row * 16 + column + index) * 1e-8:.6e}" for column in range(16)) for row in range(rows)]
        (folder / f"{name}.txt").write_text("\n".join(lines) + "\n")


def test_sobel_plot_is_written(tmp_path):
    write_sobel(tmp_path / "ape" / "spec" / "model" / "tt")
    result = run_plots(tmp_path / "ape", tmp_path, tmp_path / "plots", "--only", "sobel")
    assert result.returncode == 0, result.stderr
    assert png_size(tmp_path / "plots" / "sobel.png") == (640, 400)


def test_sobel_short_matrix_fails(tmp_path):
    write_sobel(tmp_path / "ape" / "spec" / "model" / "tt", rows=15)
    result = run_plots(tmp_path / "ape", tmp_path, tmp_path / "plots", "--only", "sobel")
    assert result.returncode != 0
    assert "16x16" in result.stderr


# RUN FOLDERS

def test_corners_in_datasheet_order_with_fixed_conditions(tmp_path):
    for name in ["fs_hot_temp_70", "tt_temp_70", "ss_cold_temp_70", "extra"]:
        (tmp_path / "spec" / "hold" / name).mkdir(parents=True)
    source = plot_datasheet.Source(str(tmp_path), "hold")
    assert [label for label, _ in source.corners] == ["tt", "ss_cold", "fs_hot", "extra"]
    assert source.corners[0][1].endswith("tt_temp_70")


def test_hold_takes_only_the_runs_at_70_c(tmp_path):
    for name, temperature in [("tt", 27), ("ff_hot", 70)]:
        folder = tmp_path / "spec" / "hold" / name
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(f"* run at {name}\n.temp {temperature}\n.param vdd=1.2\n")
    programs = os.path.join(ROOT, "build", "programs")
    with pytest.raises(plot_datasheet.MeasureError, match="ff_hot/bias.txt is missing"):
        plot_datasheet.hold_series(str(tmp_path), programs)
    (tmp_path / "spec" / "hold" / "ff_hot" / "run.sp").write_text(".temp 27\n")
    with pytest.raises(plot_datasheet.MeasureError, match="no corner at 70 C"):
        plot_datasheet.hold_series(str(tmp_path), programs)
