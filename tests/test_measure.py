import pytest

from conftest import compile_text, run_script, write_run

FS = 2e-6
PROBES = "".join(f"probe {x}\n" for x in ["-2u", "-1u", "-250n", "-62.5n", "0", "62.5n", "250n", "1u", "2u"])


def move_program(inputs):
    text = PROBES + "clear\n"
    for index, value in enumerate(inputs):
        mark = " mark=first_write" if index == 0 else ""
        text += (f"in r0 {value} new=b{mark}\nread r0 old=b tag=a\nmove r0 -> r2 old=b new=a\n"
                 "move r2 -> r1 old=a new=b\nread r1 old=b tag=b\n")
    return compile_text(text)


NINE = ["-2u", "-1.5u", "-1u", "-0.5u", "0", "0.5u", "1u", "1.5u", "2u"]


# MOVE

def test_move_known_answer(run_folder):
    schedule = move_program(NINE)

    def current(read):
        error = 10e-9 + 5e-9 * read["expected"] / FS if read["tag"] == "b" else 0.0
        return read["expected"] + error

    path = write_run(run_folder, schedule, current, extra=lambda time: [0.35 + 1e3 * time, 0.45])
    code, figures, _ = run_script("measure_move.py", run_folder, path)
    assert code == 0
    assert figures["bus_fine_low_v"] == pytest.approx(0.45)
    assert figures["error_pct"] == pytest.approx(0.25, abs=1e-3)
    assert figures["offset_pct"] == pytest.approx(0.5, abs=1e-3)
    assert figures["iref_ua"] == pytest.approx(4.0)
    start = schedule["marks"]["first_write"]["start"]
    assert figures["half_gate_500_v"] - figures["half_gate_250_v"] == pytest.approx(1e3 * 250e-9, rel=1e-3)
    assert figures["half_gate_250_v"] == pytest.approx(0.35 + 1e3 * (start + 250e-9), rel=1e-6)


@pytest.mark.parametrize("worst", [2e-6, -2e-6])
def test_move_picks_the_worst_input_either_side(run_folder, worst):
    schedule = move_program(NINE)

    def current(read):
        small = 2e-9 if read["expected"] != 0 else 0.0
        error = 8e-9 if abs(read["expected"] - worst) < 1e-12 else small
        return read["expected"] + (error if read["tag"] == "b" else 0.0)

    code, figures, _ = run_script("measure_move.py", run_folder, write_run(run_folder, schedule, current))
    assert code == 0
    assert figures["error_pct"] == pytest.approx(0.4, abs=1e-3)


def test_mismatch_mode_keeps_the_sign(run_folder):
    schedule = move_program(["2u", "-2u", "0"])

    def current(read):
        error = {2e-6: 10e-9, -2e-6: -6e-9}.get(read["expected"], 0.0)
        return read["expected"] + (error if read["tag"] == "b" else 0.0)

    code, figures, _ = run_script("measure_move.py", run_folder, write_run(run_folder, schedule, current), "--mismatch")
    assert code == 0
    assert figures["error_pos_pct"] == pytest.approx(0.5, abs=1e-3)
    assert figures["error_neg_pct"] == pytest.approx(-0.3, abs=1e-3)


def test_unchained_error_against_the_chained_read(run_folder):
    text = PROBES + "clear\n"
    for value in ["-2u", "0", "2u"]:
        text += f"in r0 {value} new=b\nread r0 old=b tag=a\nmove r0 -> r2 old=b new=a\nmove r2 -> r1 old=a new=b\nread r1 old=b tag=b\n"
        text += f"in r0 {value} new=b\nmove r0 -> r1 new=a\nmove r1 -> r2 old=a new=b\nread r2 old=b tag=unchained\n"
    schedule = compile_text(text)

    def current(read):
        return read["expected"] + (30e-9 * read["expected"] / FS if read["tag"] == "unchained" else 0.0)

    code, figures, _ = run_script("measure_move.py", run_folder, write_run(run_folder, schedule, current))
    assert code == 0
    assert figures["unchained_error_pct"] == pytest.approx(1.5, abs=1e-3)
    assert figures["unchained_offset_pct"] == pytest.approx(0.0, abs=1e-6)


def test_move_fails_without_a_wave(run_folder):
    path = write_run(run_folder, move_program(NINE), lambda read: read["expected"])
    (run_folder / "wave.txt").unlink()
    assert run_script("measure_move.py", run_folder, path)[0] == 1


def test_move_fails_on_a_garbled_wave(run_folder):
    path = write_run(run_folder, move_program(NINE), lambda read: read["expected"])
    with open(run_folder / "wave.txt", "a") as handle:
        handle.write("1.0e-3 nan-ish\n")
    assert run_script("measure_move.py", run_folder, path)[0] == 1


def test_move_fails_when_the_reference_did_not_start(run_folder):
    path = write_run(run_folder, move_program(NINE), lambda read: read["expected"], iref=1e-9)
    assert run_script("measure_move.py", run_folder, path)[0] == 1


def test_move_fails_without_a_zero_input(run_folder):
    path = write_run(run_folder, move_program(["-2u", "2u"]), lambda read: read["expected"])
    assert run_script("measure_move.py", run_folder, path)[0] == 1


def test_move_fails_on_a_reversed_readout(run_folder):
    path = write_run(run_folder, move_program(NINE), lambda read: -read["expected"])
    assert run_script("measure_move.py", run_folder, path)[0] == 1


# MULTIPLY

def multiply_program(inputs):
    text = PROBES + "clear\n"
    for value in inputs:
        text += (f"in r0 {value} new=b\nread r0 old=b tag=a\nmul r0 old=b\n"
                 "mread 2 -> r1 new=a\nread r1 old=a tag=half\nmread 4 -> r1 new=b\nread r1 old=b tag=quarter\n"
                 "mread 8 -> r1 new=a\nread r1 old=a tag=eighth\n")
    return compile_text(text)


def test_multiply_counts_the_output_offset(run_folder):
    schedule = multiply_program(["500n", "-500n", "2u", "-2u", "0"])

    def current(read):
        return read["expected"] + (5e-9 if read["tag"] == "eighth" else 0.0)

    path = write_run(run_folder, schedule, current)
    code, figures, _ = run_script("measure_multiply.py", run_folder, path)
    assert code == 0
    assert figures["error_eighth_pct"] == pytest.approx(8.0, rel=1e-3)
    assert figures["error_eighth_offset_free_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["error_half_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["offset_eighth_na"] == pytest.approx(5.0, rel=1e-3)


@pytest.mark.parametrize("worst", [5e-7, -5e-7])
def test_multiply_picks_the_worst_input_either_side(run_folder, worst):
    schedule = multiply_program(["500n", "-500n", "2u", "-2u", "0"])
    inputs = []

    def current(read):
        if read["tag"] == "a":
            inputs.append(read["expected"])
        if read["tag"] == "quarter" and abs(inputs[-1] - worst) < 1e-12:
            return read["expected"] * 1.03
        return read["expected"]

    code, figures, _ = run_script("measure_multiply.py", run_folder, write_run(run_folder, schedule, current))
    assert code == 0
    assert figures["error_quarter_pct"] == pytest.approx(3.0, rel=1e-3)


def test_multiply_fails_on_a_missing_factor(run_folder):
    text = PROBES + "clear\nin r0 1u new=b\nread r0 old=b tag=a\nmul r0 old=b\nmread 2 -> r1 new=a\nread r1 old=a tag=half\n"
    path = write_run(run_folder, compile_text(text), lambda read: read["expected"])
    assert run_script("measure_multiply.py", run_folder, path)[0] == 1


def fresh_multiply_program(inputs, idle=True):
    text = PROBES + "clear\n"
    if idle:
        text += "in r0 500n new=b\nread r0 old=b tag=idle_a\nmul r0 old=b\nmread 8 -> r1 new=a\nread r1 old=a tag=idle_eighth\n"
    for value in inputs:
        text += f"in r0 {value} new=b\nread r0 old=b tag=a\n"
        for factor, tag in [(2, "half"), (4, "quarter"), (8, "eighth")]:
            text += f"mul r0 old=b\nmread {factor} -> r1 new=a\nread r1 old=a tag={tag}\nmprobe {factor} tag=probe_{tag}\n"
    return compile_text(text)


def test_multiply_probe_reads_the_opposite_sign(run_folder):
    schedule = fresh_multiply_program(["500n", "-500n", "2u", "0"])

    def current(read):
        return read["expected"] + (2.5e-9 if read["tag"] == "probe_quarter" else 0.0)

    code, figures, _ = run_script("measure_multiply.py", run_folder, write_run(run_folder, schedule, current))
    assert code == 0
    assert figures["probe_quarter_error_pct"] == pytest.approx(2.0, rel=1e-3)
    assert figures["probe_half_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["error_quarter_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["idle_error_eighth_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_multiply_idle_case_alone(run_folder, sign):
    schedule = fresh_multiply_program(["500n", "-500n", "0"])

    def current(read):
        return read["expected"] + (sign * 6.25e-9 if read["tag"] == "idle_eighth" else 0.0)

    code, figures, _ = run_script("measure_multiply.py", run_folder, write_run(run_folder, schedule, current))
    assert code == 0
    assert figures["idle_error_eighth_pct"] == pytest.approx(10.0, rel=1e-3)
    assert figures["error_eighth_pct"] == pytest.approx(0.0, abs=1e-6)


def test_multiply_fails_on_an_idle_case_without_its_output(run_folder):
    schedule = fresh_multiply_program(["500n", "0"])
    schedule["readouts"] = [read for read in schedule["readouts"] if read["tag"] != "idle_eighth"]
    path = write_run(run_folder, schedule, lambda read: read["expected"])
    code, _, error = run_script("measure_multiply.py", run_folder, path)
    assert code == 1
    assert "no idle_eighth read" in error


def first_write_multiply_program(inputs):
    """The multiply bench's layout: the source written again before every mul, one factor a write."""
    text = PROBES + "clear\n"
    for factor, tag in [(2, "half"), (4, "quarter"), (8, "eighth")]:
        for value in inputs:
            text += (f"in r0 {value} new=b\nread r0 old=b tag=a\nmul r0 old=b\nmread {factor} -> r1 new=a\n"
                     f"read r1 old=a tag={tag}\nmprobe {factor} tag=probe_{tag}\n")
    return compile_text(text)


@pytest.mark.parametrize("worst", [5e-7, -2e-6])
def test_multiply_per_factor_writes_give_each_input_its_own_error(run_folder, worst):
    schedule = first_write_multiply_program(["-2u", "500n", "-500n", "2u", "0"])
    inputs = []

    def current(read):
        if read["tag"] == "a":
            inputs.append(read["expected"])
        if read["tag"] == "eighth" and abs(inputs[-1] - worst) < 1e-12:
            return read["expected"] - 2e-9
        if read["tag"] == "probe_half":
            return read["expected"] + 1e-9
        return read["expected"]

    code, figures, _ = run_script("measure_multiply.py", run_folder, write_run(run_folder, schedule, current))
    assert code == 0
    label = "p500" if worst > 0 else "m2000"
    assert figures[f"eighth_error_na_{label}"] == pytest.approx(-2.0, abs=1e-3)
    other = "m2000" if worst > 0 else "p500"
    assert figures[f"eighth_error_na_{other}"] == pytest.approx(0.0, abs=1e-3)
    assert figures["error_eighth_pct"] == pytest.approx(100 * 2e-9 / abs(worst / 8), rel=1e-3)
    assert figures["probe_half_error_na_p500"] == pytest.approx(1.0, abs=1e-3)
    assert figures["half_error_na_zero"] == pytest.approx(0.0, abs=1e-3)


def test_multiply_fails_when_an_input_repeats_at_a_factor(run_folder):
    schedule = first_write_multiply_program(["500n", "500n", "0"])
    path = write_run(run_folder, schedule, lambda read: read["expected"])
    code, _, error = run_script("measure_multiply.py", run_folder, path)
    assert code == 1
    assert "read twice" in error


def test_multiply_fails_when_one_input_misses_a_factor(run_folder):
    schedule = first_write_multiply_program(["500n", "-500n", "0"])
    dropped = [read for read in schedule["readouts"] if read["tag"] == "quarter"][1]
    schedule["readouts"] = [read for read in schedule["readouts"] if read is not dropped]
    path = write_run(run_folder, schedule, lambda read: read["expected"])
    code, _, error = run_script("measure_multiply.py", run_folder, path)
    assert code == 1
    assert "has no quarter read" in error


# HOLD

def hold_program():
    text = PROBES + "clear\n"
    for index, value in enumerate(["-2u", "0", "2u"]):
        text += (f"in r0 {value} new=b\nread r0 old=b tag=chain_now\nin r2 1u new=a\nread r0 old=b tag=chain_late\n"
                 f"in r3 -1u new=b\nread r0 tag=first\n" + "nop\n" * 9 + "read r0 tag=second\n")
    return compile_text(text)


def test_hold_counts_no_coarse_error_as_droop(run_folder):
    path = write_run(run_folder, hold_program(), lambda read: read["expected"] + 30e-9, extra=lambda time: [0.4])
    code, figures, _ = run_script("measure_hold.py", run_folder, path)
    assert code == 0
    assert figures["droop_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["gate_current_pa"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("worst", [-2e-6, 2e-6])
def test_hold_known_droop_either_side(run_folder, worst):
    def current(read):
        if read["tag"] == "second":
            return read["expected"] - (20e-9 if read["expected"] == worst else 4e-9)
        return read["expected"]

    path = write_run(run_folder, hold_program(), current, extra=lambda time: [0.4 - 100.0 * time])
    code, figures, _ = run_script("measure_hold.py", run_folder, path)
    assert code == 0
    assert figures["droop_pct"] == pytest.approx(1.0, abs=1e-3)
    assert figures["droop_zero_pct"] == pytest.approx(-0.2, abs=1e-3)
    assert figures["gate_current_pa"] == pytest.approx(-0.6e-12 * 100.0 * 1e12, rel=1e-3)


def test_hold_fails_without_the_gate_column(run_folder):
    path = write_run(run_folder, hold_program(), lambda read: read["expected"])
    assert run_script("measure_hold.py", run_folder, path)[0] == 1


# SETTLE

@pytest.mark.parametrize("up,down", [(6e-9, -10e-9), (-10e-9, 6e-9)])
def test_settle_worst_step(run_folder, up, down):
    text = PROBES + ("clear\nin r0 -2u new=b\nin r0 2u new=a\nread r0 old=a tag=short_up\n"
                     "in r0 -2u new=b len=4000n\nread r0 old=b tag=long_down\nin r0 2u new=a len=4000n\n"
                     "read r0 old=a tag=long_up\nin r0 -2u new=b\nread r0 old=b tag=short_down\n")
    shift = {"short_up": up, "short_down": down}
    path = write_run(run_folder, compile_text(text), lambda read: read["expected"] + shift.get(read["tag"], 0.0))
    code, figures, _ = run_script("measure_settle.py", run_folder, path)
    assert code == 0
    assert figures["error_pct"] == pytest.approx(0.5, abs=1e-3)
    assert figures["error_up_pct"] == pytest.approx(up / FS * 100, abs=1e-3)


# POWER

def power_program():
    return compile_text("probe 0\nclear\nin r0 2u new=b mark=window_start\nin r1 2u new=a\nnop mark=window_end\nread r0\n")


def test_power_mean_over_the_window(run_folder):
    schedule = power_program()
    start, stop = schedule["marks"]["window_start"]["start"], schedule["marks"]["window_end"]["start"]

    def supply(time):
        return [-20e-6 if start <= time <= stop else -200e-6]

    edges = [start - 1e-12, start, stop, stop + 1e-12]
    path = write_run(run_folder, schedule, lambda read: 0.0, extra=supply, breaks=edges)
    code, figures, _ = run_script("measure_power.py", run_folder, path)
    assert code == 0
    assert figures["avg_uw"] == pytest.approx(24.0, rel=1e-3)
    assert figures["avg_ua"] == pytest.approx(20.0, rel=1e-3)


def test_power_fails_without_a_window(run_folder):
    path = write_run(run_folder, compile_text("probe 0\nread r0\n"), lambda read: 0.0, extra=lambda t: [-1e-6])
    assert run_script("measure_power.py", run_folder, path)[0] == 1


def test_power_fails_without_the_supply(run_folder):
    path = write_run(run_folder, power_program(), lambda read: 0.0, extra=lambda t: [-1e-6])
    assert run_script("measure_power.py", run_folder, path, vdd="")[0] == 1


# TOP

def top_program():
    return compile_text("start 10u\n" + PROBES + "clear\nin r0 2u new=a\nin r1 -1u new=b\nread r0\nread r1\n")


def logic_columns(done, code, supply=1.2):
    def columns(time):
        return [supply if done else 0.0] + [supply if code >> bit & 1 else 0.0 for bit in range(5)] + [0.45]
    return columns


@pytest.mark.parametrize("done,code,miss,expected", [
    (True, 15, 0.0, 0), (True, 15, 70e-9, 1), (True, 15, -70e-9, 1), (False, 15, 0.0, 1),
    (True, 31, 0.0, 1), (True, 0, 70e-9, 2),
])
def test_top_counts_misses_and_the_search(run_folder, done, code, miss, expected):
    def current(read):
        return read["expected"] + (miss if read["tag"] != "cal" and read["register"] == 1 else 0.0)

    path = write_run(run_folder, top_program(), current, extra=logic_columns(done, code))
    result, figures, _ = run_script("measure_top.py", run_folder, path)
    assert result == 0
    assert figures["errors"] == expected
    assert figures["trim_code"] == code


def test_top_fails_on_a_short_wave(run_folder):
    path = write_run(run_folder, top_program(), lambda read: read["expected"], extra=lambda t: [1.2])
    assert run_script("measure_top.py", run_folder, path)[0] == 1


# WHOLE PROGRAM

def program_schedule():
    text = PROBES + "clear\nin r0 2u new=a\nread r0 old=a tag=result\nmove r0 -> r1 new=b\nread r1 old=b tag=result\n"
    return compile_text(text)


@pytest.mark.parametrize("errors", [(40e-9, -10e-9), (-10e-9, 40e-9)])
def test_program_worst_and_rms(run_folder, errors):
    schedule = program_schedule()
    results = iter(errors)

    def current(read):
        return read["expected"] + (next(results) if read["tag"] == "result" else 0.0)

    path = write_run(run_folder, schedule, current)
    code, figures, _ = run_script("measure_program.py", run_folder, path)
    assert code == 0
    assert figures["worst_pct"] == pytest.approx(2.0, abs=1e-3)
    assert figures["rms_pct"] == pytest.approx(100 * (850e-18) ** 0.5 / FS, abs=1e-3)
    assert figures["results"] == 2


def test_program_sign_of_the_result_counts(run_folder):
    schedule = program_schedule()
    path = write_run(run_folder, schedule, lambda read: -read["expected"] if read["tag"] == "result" else read["expected"])
    code, figures, _ = run_script("measure_program.py", run_folder, path)
    assert code == 0
    assert figures["worst_pct"] == pytest.approx(200.0, abs=1e-2)


def test_program_without_results_fails(run_folder):
    schedule = compile_text(PROBES + "clear\nin r0 1u new=a\nread r0 old=a\n")
    path = write_run(run_folder, schedule, lambda read: read["expected"])
    code, _, error = run_script("measure_program.py", run_folder, path)
    assert code != 0 and "no result" in error


def test_program_with_garbled_wave_fails(run_folder):
    path = write_run(run_folder, program_schedule(), lambda read: read["expected"])
    with open(run_folder / "wave.txt", "a") as handle:
        handle.write("1e-3 garbage\n")
    code, _, _ = run_script("measure_program.py", run_folder, path)
    assert code != 0


# J RECOVERY

def recovery_schedule():
    return compile_text(PROBES + "clear\nnop mark=reference\nmove r0 -> r1 new=a mark=judge_early\n"
                        "move r1 -> r2 new=b mark=judge_late\nread r2 old=b\n")


def recovery_wave(schedule, kicks):
    """J of 4 uA with a kick held for 20 ns around each judged coarse sample."""
    marks = schedule["marks"]
    windows = [(marks[f"judge_{name}"]["start"] + 110e-9, marks[f"judge_{name}"]["start"] + 130e-9, kick)
               for name, kick in kicks.items()]

    def extra(time):
        for start, stop, kick in windows:
            if start <= time <= stop:
                return [4e-6 * (1 + kick / 100)]
        return [4e-6]

    breaks = sorted(t for start, stop, _ in windows for t in (start - 1e-12, start, stop, stop + 1e-12))
    return extra, breaks


@pytest.mark.parametrize("kicks", [{"early": 0.1, "late": -0.3}, {"early": -0.3, "late": 0.1}])
def test_recovery_known_answer_in_both_orders(run_folder, kicks):
    schedule = recovery_schedule()
    extra, breaks = recovery_wave(schedule, kicks)
    path = write_run(run_folder, schedule, lambda read: read["expected"], extra=extra, breaks=breaks)
    code, figures, error = run_script("measure_recovery.py", run_folder, path)
    assert code == 0, error
    assert figures["early_pct"] == pytest.approx(kicks["early"], abs=1e-4)
    assert figures["late_pct"] == pytest.approx(kicks["late"], abs=1e-4)
    assert figures["j_error_pct"] == pytest.approx(0.3, abs=1e-4)


def test_recovery_without_reference_fails(run_folder):
    schedule = compile_text(PROBES + "clear\nmove r0 -> r1 new=a mark=judge_early\nread r1 old=a\n")
    path = write_run(run_folder, schedule, lambda read: read["expected"], extra=lambda time: [4e-6])
    code, _, error = run_script("measure_recovery.py", run_folder, path)
    assert code != 0 and "reference" in error


def test_recovery_without_j_column_fails(run_folder):
    path = write_run(run_folder, recovery_schedule(), lambda read: read["expected"])
    code, _, error = run_script("measure_recovery.py", run_folder, path)
    assert code != 0 and "J column" in error


# FLAG

def flag_program():
    return compile_text("start 10u\n" + PROBES + "clear\nin r0 2u new=a\nin r1 -1u new=b\nread r0 tag=pattern\n"
                        "read r1 tag=pattern\nflag 0\nin r0 -2u new=a\nmove r0 -> r1 new=b\nflag 1\n"
                        "read r0 tag=flag\nread r1 tag=flag\n")


@pytest.mark.parametrize("moves", [(30e-9, -12e-9), (-12e-9, 30e-9)])
def test_flag_change_is_the_held_value_change(run_folder, moves):
    """Each register carries a coarse error of 50 nA on both reads, which must cancel."""
    change = dict(zip((0, 1), moves))

    def current(read):
        if read["tag"] == "cal":
            return read["expected"]
        return read["expected"] + 50e-9 + (change[read["register"]] if read["tag"] == "flag" else 0.0)

    path = write_run(run_folder, flag_program(), current, extra=logic_columns(True, 15))
    result, figures, error = run_script("measure_top.py", run_folder, path)
    assert result == 0, error
    assert figures["flag_change_pct"] == pytest.approx(1.5, abs=1e-3)


def test_flag_read_without_an_earlier_read_fails(run_folder):
    text = "start 10u\n" + PROBES + "clear\nin r0 2u new=a\nflag 0\nin r0 -2u new=a\nflag 1\nread r0 tag=flag\n"
    path = write_run(run_folder, compile_text(text), lambda read: read["expected"], extra=logic_columns(True, 15))
    result, _, error = run_script("measure_top.py", run_folder, path)
    assert result == 1 and "no earlier" in error


# MISMATCH EXTENSIONS

def test_mismatch_prints_unchained_and_eighth_with_their_signs(run_folder):
    text = PROBES + "clear\n"
    for value in ("2u", "-2u"):
        text += (f"in r0 {value} new=b\nread r0 old=b tag=a\nmove r0 -> r2 old=b new=a\n"
                 "move r2 -> r1 old=a new=b\nread r1 old=b tag=b\n")
    for value in ("2u", "-2u"):
        text += f"in r0 {value} new=b\nmove r0 -> r2 new=b\nmove r2 -> r1 old=b new=a\nread r1 old=a tag=unchained\n"
    for value in ("500n", "-500n"):
        text += (f"in r0 {value} new=b\nread r0 old=b tag=multiplier_input\nmul r0 old=b\n"
                 "mread 8 -> r1 new=a\nread r1 old=a tag=eighth\n")
    schedule = compile_text(text)
    offsets = {("unchained", 2e-6): 20e-9, ("unchained", -2e-6): -8e-9,
               ("eighth", 62.5e-9): 1.25e-9, ("eighth", -62.5e-9): 0.625e-9}

    def current(read):
        return read["expected"] + offsets.get((read["tag"], round(read["expected"], 15)), 0.0)

    code, figures, error = run_script("measure_move.py", run_folder, write_run(run_folder, schedule, current), "--mismatch")
    assert code == 0, error
    assert figures["unchained_pos_pct"] == pytest.approx(1.0, abs=1e-3)
    assert figures["unchained_neg_pct"] == pytest.approx(-0.4, abs=1e-3)
    assert figures["eighth_pos_pct"] == pytest.approx(2.0, abs=1e-2)
    assert figures["eighth_neg_pct"] == pytest.approx(1.0, abs=1e-2)


def test_eighth_read_without_its_input_fails(run_folder):
    text = PROBES + ("clear\nin r0 2u new=b\nread r0 old=b tag=a\nmove r0 -> r2 old=b new=a\nmove r2 -> r1 old=a new=b\n"
                     "read r1 old=b tag=b\nin r0 -2u new=b\nread r0 old=b tag=a\nmove r0 -> r2 old=b new=a\n"
                     "move r2 -> r1 old=a new=b\nread r1 old=b tag=b\nmul r0\nmread 8 -> r1 new=a\nread r1 old=a tag=eighth\n")
    code, _, error = run_script("measure_move.py", run_folder,
                                write_run(run_folder, compile_text(text), lambda read: read["expected"]), "--mismatch")
    assert code == 1 and "no multiplier input" in error


def test_mismatch_prints_only_the_unchained_moves_run(run_folder):
    text = PROBES + "clear\n"
    for value in ("2u", "-2u"):
        text += (f"in r0 {value} new=b\nread r0 old=b tag=a\nmove r0 -> r2 old=b new=a\n"
                 "move r2 -> r1 old=a new=b\nread r1 old=b tag=b\n")
    text += "in r0 2u new=b\nmove r0 -> r2 new=b\nmove r2 -> r1 old=b new=a\nread r1 old=a tag=unchained\n"

    def current(read):
        return read["expected"] + (-12e-9 if read["tag"] == "unchained" else 0.0)

    code, figures, error = run_script("measure_move.py", run_folder,
                                      write_run(run_folder, compile_text(text), current), "--mismatch")
    assert code == 0, error
    assert figures["unchained_pos_pct"] == pytest.approx(-0.6, abs=1e-3)
    assert "unchained_neg_pct" not in figures


def test_mismatch_unchained_move_off_full_scale_fails(run_folder):
    text = PROBES + "clear\n"
    for value in ("2u", "-2u", "1u"):
        text += (f"in r0 {value} new=b\nread r0 old=b tag=a\nmove r0 -> r2 old=b new=a\n"
                 "move r2 -> r1 old=a new=b\nread r1 old=b tag=b\n")
    text += "in r0 1u new=b\nmove r0 -> r2 new=b\nmove r2 -> r1 old=b new=a\nread r1 old=a tag=unchained\n"
    code, _, error = run_script("measure_move.py", run_folder,
                                write_run(run_folder, compile_text(text), lambda read: read["expected"]), "--mismatch")
    assert code == 1 and "not at +-FS" in error
