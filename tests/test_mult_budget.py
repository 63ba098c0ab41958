import os
import subprocess
import sys

import pytest

from conftest import ROOT

import mult_budget
from apemeasure import MeasureError

GATE, VBM, VCM = -24e-6, 6e-6, -0.5e-6   # sensitivities of the delivered current, A/V


def linear(gate, vbm, vcm, static=-0.99e-6, op=(0.47, 0.65, 0.51)):
    """The delivered current of a group that is linear about the write's .op."""
    return static + GATE * (gate - op[0]) + VBM * (vbm - op[1]) + VCM * (vcm - op[2])


def test_budget_lines_have_known_answers_and_add_up():
    op = {"gate": 0.47, "vbm": 0.65, "vcm": 0.51}
    tran = {"gate_end": 0.4712, "vbm_end": 0.6512, "vcm_end": 0.5101, "gate_open": 0.4716,
            "gate_read": 0.4714, "vbm_read": 0.6499, "vcm_read": 0.5103}
    same = linear(tran["gate_read"], tran["vbm_read"], tran["vcm_read"])
    tran["current"] = same + 0.3e-9
    lines = mult_budget.budget(-1e-6, -0.99e-6, {"gate": GATE, "vbm": VBM, "vcm": VCM}, op, tran, same)
    assert lines["static"] == pytest.approx(10e-9)
    assert lines["write"] == pytest.approx(GATE * 1.2e-3 + VBM * 1.2e-3 + VCM * 0.1e-3)
    assert lines["step"] == pytest.approx(GATE * 0.4e-3)
    assert lines["bias"] == pytest.approx(VBM * -1.3e-3 + VCM * 0.2e-3)
    assert lines["droop"] == pytest.approx(GATE * -0.2e-3)
    assert lines["read"] == pytest.approx(0.3e-9)
    assert lines["unexplained"] == pytest.approx(0.0, abs=1e-15)
    assert lines["total"] == pytest.approx(tran["current"] + 1e-6)


def test_budget_names_what_the_lines_miss():
    op = {"gate": 0.47, "vbm": 0.65, "vcm": 0.51}
    tran = {"gate_end": 0.47, "vbm_end": 0.65, "vcm_end": 0.51, "gate_open": 0.47, "gate_read": 0.47,
            "vbm_read": 0.65, "vcm_read": 0.51, "current": -0.98e-6}
    # The .op at the sample's nodes reads 5 nA off the linear lines: a curvature they cannot carry
    lines = mult_budget.budget(-1e-6, -0.99e-6, {"gate": GATE, "vbm": VBM, "vcm": VCM}, op, tran, -0.985e-6)
    assert lines["unexplained"] == pytest.approx(5e-9)
    assert lines["read"] == pytest.approx(5e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_by_factor_takes_the_largest_either_order(order):
    errors = [(2, 1.2), (2, 4.5), (8, 0.3), (8, 2.4), (2, 0.1)][::order]
    assert mult_budget.worst_by_factor(errors) == {2: 4.5, 8: 2.4}


def test_pwl_is_high_only_inside_its_spans():
    text = mult_budget.pwl([(100.0, 200.0)], 1.2, 300.0)
    assert text == "0 0 100n 0 101n 1.2 200n 1.2 201n 0 300n 0"
    inverse = mult_budget.inverted([(1100.0, 1200.0)], 1.2, 1300.0)
    assert inverse == "0 0 1000n 1.2 1100n 1.2 1101n 0 1200n 0 1201n 1.2 1300n 1.2"


def test_every_group_reads_after_its_write():
    assert mult_budget.T_HISTORY + mult_budget.GROUP_ON_BUS[1] < mult_budget.T_WRITE
    assert mult_budget.T_WRITE + mult_budget.GROUP_ON_BUS[1] < mult_budget.T_READ < mult_budget.SAMPLE[0]
    assert mult_budget.SAMPLE[1] <= mult_budget.T_STOP


def test_the_read_group_is_on_the_bus_through_its_sample_and_off_at_the_write():
    controls = mult_budget.tran_controls(8, 1.2)
    line = [text for text in controls.split("\n") if text.startswith("Vse se ")][0]
    points = [(float(time.rstrip("n")), float(value)) for time, value in
              zip(line.split("pwl(")[1].rstrip(")").split()[0::2], line.split("pwl(")[1].rstrip(")").split()[1::2])]

    def level(at):
        before = [value for time, value in points if time <= at]
        return before[-1]

    assert level(mult_budget.SAMPLE[0]) == 1.2 and level(mult_budget.SAMPLE[1]) == 1.2
    assert level(mult_budget.T_WRITE + 100) == 0.0
    assert level(mult_budget.T_HISTORY + mult_budget.INSTRUCTION + 100) == 1.2


def test_parse_values_skips_other_lines_and_need_fails_on_a_missing_one():
    values = mult_budget.parse_values("Doing analysis\nhalf_pos_gate_op = 4.7e-01\ngarbled = \nx = 1e-3\n")
    assert values == {"half_pos_gate_op": 0.47, "x": 1e-3}
    with pytest.raises(MeasureError):
        mult_budget.need(values, ["half_pos_gate_op", "half_pos_vbm_op"], "op_write")


def test_sensitivities_fail_on_a_missing_op():
    statics = {"half_pos_readout_static": -0.99e-6, "half_pos_readout_dgate": -0.99e-6 - 24e-9}
    with pytest.raises(MeasureError):
        mult_budget.sensitivities(statics, "half_pos_readout")


def test_sensitivities_known_answer():
    statics = {"p_static": -1e-6, "p_dgate": -1e-6 - 24e-9, "p_dvbm": -1e-6 + 6e-9, "p_dvcm": -1e-6,
               "p_dlevel": -1e-6 - 1.6e-9}
    static, sens, conductance = mult_budget.sensitivities(statics, "p")
    assert static == -1e-6
    assert sens["gate"] == pytest.approx(-24e-6)
    assert sens["vbm"] == pytest.approx(6e-6)
    assert conductance == pytest.approx(-160e-9)


def test_the_bench_fails_outside_signoff(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "mult_budget.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr
