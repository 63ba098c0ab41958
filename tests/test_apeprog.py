import pytest

import apeprog
from conftest import compile_text


def intervals(text, name):
    return apeprog.merge(apeprog.compile_program(text).intervals[name])


def test_write_phases_and_readout_time():
    text = "in r0 1u new=b\nread r0 old=b\n"
    assert intervals(text, "w0") == [(0.0, 250.0)]
    assert intervals(text, "cw") == [(10.0, 120.0)]
    assert intervals(text, "fb_smp") == [(130.0, 240.0)]
    assert intervals(text, "fb_on") == [(125.0, 250.0), (500.0, 750.0)]
    assert intervals(text, "r0") == [(0.0, 250.0), (500.0, 750.0)]
    assert intervals(text, "s_ro") == [(250.0, 1000.0)]
    read = compile_text(text)["readouts"][0]
    assert read["time"] == pytest.approx(740e-9)
    assert read["expected"] == pytest.approx(1e-6)


def test_moves_invert_and_the_multiplier_scales():
    text = ("in r0 2u new=b\nmove r0 -> r1 old=b new=a\nmove r0 r1 -> r2 new=b\n"
            "mul r0 new=a\nmread 8 -> r3 new=b\nread r1\nread r2\nread r3\n")
    values = [read["expected"] for read in compile_text(text)["readouts"]]
    assert values == pytest.approx([-2e-6, 0.0, 0.25e-6])


def test_flag_low_keeps_the_destination_and_blocks_the_flag_line():
    text = "in r0 1u new=b\nflag 0\nin r0 -2u new=a\nflag 1\nread r0\n"
    assert compile_text(text)["readouts"][0]["expected"] == pytest.approx(1e-6)
    assert intervals(text, "flag") == [(0.0, 500.0), (1000.0, 1500.0)]
    assert intervals(text, "w0") == [(0.0, 250.0), (500.0, 750.0)]


def test_probe_reads_as_the_opposite_register_value():
    read = compile_text("probe 1.5u\n")["readouts"][0]
    assert read["expected"] == pytest.approx(-1.5e-6)
    assert read["register"] is None


def test_multiplier_enable_spans_each_sequence():
    text = ("in r0 1u new=b\nread r0 old=b\nmul r0 old=b\nmread 2 -> r1 new=a\nread r1 old=a\n"
            "mread 8 -> r2 new=b\nread r2 old=b\nread r0\nread r0\nmul r0\nmprobe 4\nread r0\n")
    assert intervals(text, "men") == [(500.0, 3000.0), (4000.0, 5500.0)]
    assert intervals("read r0\nin r0 1u new=a\nread r0\n", "men") == []


def test_multiplier_enable_rises_an_instruction_ahead_of_a_first_mul():
    assert intervals("mul r0\nmread 2 -> r1 new=a\nread r1\n", "men") == [(0.0, 1000.0)]


def test_mprobe_reads_the_multiplier_through_the_readout():
    text = "in r0 1u new=b\nmul r0 old=b\nmprobe 4 tag=p\n"
    read = compile_text(text)["readouts"][0]
    assert read["tag"] == "p"
    assert read["time"] == pytest.approx(1240e-9)
    assert read["expected"] == pytest.approx(-0.25e-6)
    assert intervals(text, "m4") == [(1000.0, 1500.0)]
    assert intervals(text, "s_ro") == [(250.0, 500.0), (750.0, 1500.0)]


def test_long_write_scales_its_phases():
    text = "in r0 1u new=b len=4000n\nread r0\n"
    assert intervals(text, "w0") == [(0.0, 2000.0)]
    assert intervals(text, "cw") == [(10.0, 960.0)]


def test_stimulus_names_every_control():
    text = apeprog.stimulus(apeprog.compile_program("in r0 1u new=b\nread r0\n"), "x.prog")
    for name in apeprog.CONTROLS:
        assert f"V{name} {name}_drive 0 pwl(" in text
    assert ".csparam prog_stop=1e-06" in text


@pytest.mark.parametrize("text", [
    "jump r0\nread r0\n",
    "in r0 1u\nread r0\n",
    "in r7 1u new=a\nread r0\n",
    "in r0 1x new=a\nread r0\n",
    "mread 3 -> r1 new=a\nread r1\n",
    "in r0 1u new=c\nread r0\n",
    "in r0 1u new=a colour=red\nread r0\n",
    "in r0\n",
    "in r0 1u new=a\n",
    "mread 2 -> r1 new=a\nread r1\n",
    "in r0 1u new=a\nmul r0\nmprobe 3\n",
    "in r0 1u new=a\nmul r0\nmprobe 2 -> r1\n",
])
def test_bad_programs_fail(text):
    with pytest.raises(apeprog.ProgramError):
        apeprog.compile_program(text)


def test_command_line_fails_on_a_missing_program(tmp_path):
    assert apeprog.main([str(tmp_path / "none.prog"), str(tmp_path / "a.inc"), str(tmp_path / "a.json")]) == 1


def test_pwl_times_increase_from_a_step_at_zero():
    text = apeprog.stimulus(apeprog.compile_program("probe 1u\nin r0 1u new=a\nread r0\n"), "x.prog")
    for line in text.splitlines():
        if "pwl(" in line:
            fields = line.split("pwl(")[1].rstrip(")").split()
            times = [float(word.rstrip("n")) for word in fields[0::2]]
            assert all(later > earlier for earlier, later in zip(times, times[1:])), line
