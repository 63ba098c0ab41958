import os
import subprocess
import sys

import pytest

import model_bench
from apemeasure import MeasureError, sensed_readouts
from conftest import ROOT

FS = 2e-6
TERMS = {"coarse_offset": 12e-9, "coarse_gain": 0.004, "coarse_curvature": -0.002, "coarse_residue": 0.01,
         "fine_offset": -3e-9, "fine_gain": -0.002, "fine_curvature": 0.001, "read_gain": -0.008,
         "read_offset": 5e-9}
INPUTS = [-2e-6, -2e-6, 1e-6, -1e-6, 2e-6, 0.0, 0.5e-6]


def fit_reads(terms, inputs=INPUTS):
    """The single-step reads of the model bench's program, made from the model's own equations."""
    def pair(value):
        return value + terms["fine_offset"] + terms["fine_gain"] * value + terms["fine_curvature"] * value * value / FS

    def readout(value):
        return value * (1 + terms["read_gain"]) + terms["read_offset"]

    reads, previous = [], 0.0
    for x in inputs:
        coarse = x + (terms["coarse_offset"] + terms["coarse_gain"] * x + terms["coarse_curvature"] * x * x / FS
                      + terms["coarse_residue"] * (previous - x))
        reads += [{"tag": "fit_chained", "expected": x, "value": readout(pair(x))},
                  {"tag": "fit_unchained", "expected": x, "value": readout(coarse)},
                  {"tag": "fit_moved", "expected": -x, "value": readout(pair(-pair(x)))}]
        previous = coarse
    return reads


def test_fit_recovers_the_terms_it_was_made_from():
    found = model_bench.fit_register(fit_reads(TERMS), FS)
    for name, value in TERMS.items():
        assert found[name] == pytest.approx(value, rel=1e-4, abs=1e-13), name
    assert found["fine_carry"] == 0.0


def test_fit_needs_six_writes_each_read_three_ways():
    with pytest.raises(MeasureError, match="six writes"):
        model_bench.fit_register(fit_reads(TERMS)[:-1], FS)
    with pytest.raises(MeasureError, match="six writes"):
        model_bench.fit_register(fit_reads(TERMS, INPUTS[:5]), FS)


def test_fit_of_one_repeated_input_fails():
    with pytest.raises(MeasureError, match="separate"):
        model_bench.fit_register(fit_reads(TERMS, [1e-6] * 7), FS)


def test_multiplier_fit_recovers_gain_and_offset():
    ideal, measured = [], []
    for factor, name in model_bench.FACTORS.items():
        gain, offset = -0.05 * factor / 8, 1e-9 * factor
        for value in (-2e-6 / factor, 1e-6 / factor):
            ideal.append({"tag": f"fit_{name}", "value": value})
            measured.append({"tag": f"fit_{name}", "value": value * (1 + gain) + offset})
    found = model_bench.fit_multiplier(measured, ideal)
    assert found["mult_gain_8"] == pytest.approx(-0.05, rel=1e-6)
    assert found["mult_offset_2"] == pytest.approx(2e-9, rel=1e-6)
    assert found["mult_gain_2"] == pytest.approx(-0.0125, rel=1e-6)


def sweep(errors):
    """Two-step reads with e(x) = y_B - y_A given for each input."""
    reads = []
    for x, error in errors.items():
        reads += [{"tag": "a", "expected": x, "value": x}, {"tag": "b", "expected": x, "value": x + error}]
    return reads


@pytest.mark.parametrize("worst", [2e-6, -2e-6])
def test_move_delta_takes_the_worst_input_either_side(worst):
    transistor = sweep({-2e-6: 1e-9, 0.0: 2e-9, 2e-6: 3e-9})
    shifted = {-2e-6: 1e-9, 0.0: 2e-9, 2e-6: 3e-9}
    shifted[worst] += 8e-9
    shifted[-worst] += 2e-9
    assert model_bench.move_delta(transistor, sweep(shifted), FS) == pytest.approx(0.4, abs=1e-9)


def test_move_delta_ignores_a_common_offset_and_needs_a_zero_input():
    transistor = sweep({-2e-6: 1e-9, 0.0: 2e-9, 2e-6: 3e-9})
    assert model_bench.move_delta(transistor, sweep({-2e-6: 6e-9, 0.0: 7e-9, 2e-6: 8e-9}), FS) == pytest.approx(0.0)
    with pytest.raises(MeasureError, match="zero input"):
        model_bench.move_delta(sweep({-2e-6: 1e-9, 2e-6: 3e-9}), sweep({-2e-6: 1e-9, 2e-6: 3e-9}), FS)


def test_bench_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "model_bench.py")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 1 and "SIGNOFF_DIR" in result.stderr
    assert " = " not in result.stdout


# SENSED READOUT

def test_sensed_read_is_minus_the_current_averaged_before_its_sample():
    schedule = {"readouts": [{"tag": "a", "time": 1e-6}, {"tag": "b", "time": 2e-6}]}
    # -0.5 uA flat over the window before the first sample, with a spike at 970 ns that lies outside it,
    # and a ramp from +1 to +3 uA over the window before the second
    times = [0.0, 0.97e-6, 0.985e-6, 1.001e-6, 1.99e-6, 2e-6, 2.1e-6]
    sense = [0.0, 5e-6, -0.5e-6, -0.5e-6, 1e-6, 3e-6, 0.0]
    reads = sensed_readouts(schedule, times, sense)
    assert reads[0]["value"] == pytest.approx(0.5e-6, rel=1e-9)
    assert reads[1]["value"] == pytest.approx(-2e-6, rel=1e-9)
    assert reads[1]["tag"] == "b"


def test_sensed_read_outside_the_record_fails():
    schedule = {"readouts": [{"tag": "late", "time": 3e-6}]}
    with pytest.raises(MeasureError, match="no record around the read late"):
        sensed_readouts(schedule, [0.0, 2e-6], [0.0, 0.0])


def test_bench_record_with_more_than_the_sensed_current_fails(tmp_path):
    wave = tmp_path / "wave.txt"
    wave.write_text("0 0 0 0.4\n1e-6 0 1e-6 0.4\n")
    with pytest.raises(MeasureError, match="one saved current"):
        model_bench.readouts({"readouts": []}, str(wave))
