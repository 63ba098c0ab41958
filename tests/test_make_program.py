import random

import apeprog
import make_program


def test_program_is_fixed_by_its_seed():
    assert make_program.generate(7, 16) == make_program.generate(7, 16)
    assert make_program.generate(7, 16) != make_program.generate(8, 16)


def test_committed_program_is_the_generated_one():
    with open(apeprog.__file__.replace("scripts/apeprog.py", "tests/cases/random_program.prog")) as handle:
        assert handle.read() == make_program.generate(7, 16)


def test_results_stay_in_range_and_halves_follow_the_rules():
    for seed in range(20):
        text = make_program.generate(seed, 16)
        schedule = apeprog.schedule(apeprog.compile_program(text))
        results = [read for read in schedule["readouts"] if read["tag"] == "result"]
        assert len(results) >= 6 + 8
        assert all(abs(read["expected"]) <= 2e-6 + 1e-15 for read in results)
        lines = [line.split() for line in text.splitlines() if line and not line.startswith("#")]
        for words in lines:
            options = dict(word.split("=") for word in words if "=" in word)
            if "old" in options and "new" in options:
                assert options["old"] != options["new"]


def test_chained_source_uses_the_half_of_its_own_write():
    controller = make_program.Controller(random.Random(0))
    controller.load(0, 1.0)
    controller.load(1, -1.0)
    assert controller.chained_half([0]) == "a"
    assert controller.chained_half([1]) == "b"
    controller.load(2, 0.5)
    assert controller.chained_half([0]) is None
    assert controller.chained_half([2]) == "a"
