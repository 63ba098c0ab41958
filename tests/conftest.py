import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import apeprog  # noqa: E402

GAIN = 1.0e5     # readout volts per ampere in the synthetic records
OFFSET = 0.4     # readout volts at zero current


def compile_text(text):
    return apeprog.schedule(apeprog.compile_program(text))


def write_run(folder, schedule, current_of, extra=None, iref=4.0e-6, code=15, breaks=()):
    """Write schedule.json, wave.txt and bias.txt as a bench run would leave them.

    current_of(read) gives the register current that the readout sees at each scheduled read; the
    voltage holds flat for 2 ns around every sampling time, so interpolation returns it exactly.
    extra(time) gives further columns (gate voltage, supply current) at any time, and breaks adds
    record points where those columns step.
    """
    schedule_path = os.path.join(folder, "schedule.json")
    with open(schedule_path, "w") as handle:
        json.dump(schedule, handle)
    times = [0.0]
    values = [OFFSET]
    for read in schedule["readouts"]:
        level = OFFSET + GAIN * current_of(read)
        times += [read["time"] - 1e-9, read["time"] + 1e-9]
        values += [level, level]
    times.append(schedule["stop"])
    values.append(OFFSET)
    for time in breaks:
        index = next(i for i, t in enumerate(times) if t > time)
        times.insert(index, time)
        values.insert(index, values[index - 1])
    with open(os.path.join(folder, "wave.txt"), "w") as handle:
        for time, value in zip(times, values):
            row = [time, value]
            for column in (extra(time) if extra else []):
                row += [time, column]
            handle.write(" ".join(f"{number:.12e}" for number in row) + "\n")
    with open(os.path.join(folder, "bias.txt"), "w") as handle:
        handle.write(f"iref_mid {iref}\ncode {code}\niref {iref}\n")
    return schedule_path


def run_script(name, folder, *args, vdd="1.2"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", name), *args],
                            capture_output=True, text=True, env=environment)
    figures = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(" = ")
        figures[key] = float(value)
    return result.returncode, figures, result.stderr


@pytest.fixture
def run_folder(tmp_path):
    return tmp_path
