import json
import math
import os


EXTRAPOLATE = 0.1  # share of the calibrated span that a readout may lie beyond its end probes


class MeasureError(Exception):
    pass


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def load_wave(path):
    """Read an ngspice wrdata file: a time and a value column for each saved vector."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not lines:
        raise MeasureError(f"{path} is empty")
    width = len(lines[0])
    if width < 2 or width % 2:
        raise MeasureError(f"{path}: expected time and value pairs, found {width} columns")
    rows = []
    for number, fields in enumerate(lines, 1):
        if len(fields) != width:
            raise MeasureError(f"{path}: line {number} has {len(fields)} columns, not {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric") from None
    times = [row[0] for row in rows]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return times, [[row[column] for row in rows] for column in range(1, width, 2)]


def sample(times, values, at):
    """Linear interpolation; a time outside the record is an error, never an edge value."""
    if not times or at < times[0] or at > times[-1]:
        raise MeasureError(f"no waveform at {at:.4g} s")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[low]
    share = (at - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def load_schedule(path):
    try:
        with open(path) as handle:
            schedule = json.load(handle)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read schedule {path}: {error}") from None
    for key in ("full_scale", "readouts"):
        if key not in schedule:
            raise MeasureError(f"schedule {path} has no {key}")
    return schedule


def load_bias(path, low=3.0e-6, high=5.0e-6):
    """The trim record of a bench; a reference outside its trim range means it did not start."""
    record = {}
    try:
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if len(fields) != 2:
                    raise MeasureError(f"{path}: cannot read {line.strip()!r}")
                record[fields[0]] = float(fields[1])
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    except ValueError:
        raise MeasureError(f"{path}: a value is not numeric") from None
    for key in ("code", "iref"):
        if key not in record:
            raise MeasureError(f"{path} has no {key}")
    if not low < record["iref"] < high:
        raise MeasureError(f"reference current {record['iref']:.3g} A is outside its trim range")
    return record


def readouts(schedule, times, vout):
    """Each scheduled readout with the output voltage at its sampling time."""
    return [dict(entry, value=sample(times, vout, entry["time"])) for entry in schedule["readouts"]]


def load_run(schedule_path, columns=1):
    """The schedule, trim record, waveform and readouts of one bench run in SIGNOFF_DIR."""
    folder = run_dir()
    schedule = load_schedule(schedule_path)
    bias = load_bias(os.path.join(folder, "bias.txt"))
    times, waves = load_wave(os.path.join(folder, "wave.txt"))
    if len(waves) < columns:
        raise MeasureError(f"wave.txt has {len(waves)} value columns, not {columns}")
    return schedule, bias, times, waves, readouts(schedule, times, waves[0])


SENSE_WINDOW = 10e-9  # a sensed read averages the readout's current over this window before its sample


def sensed_readouts(schedule, times, sense):
    """Each scheduled readout as the current that the readout takes, sensed in series with its input.

    A register holding +x pulls x from the readout, so the sensed current is -x and the value is +x.
    """
    reads = []
    for entry in schedule["readouts"]:
        start = entry["time"] - SENSE_WINDOW
        if start < times[0] or entry["time"] > times[-1]:
            raise MeasureError(f"no record around the read {entry['tag']} at {entry['time']:.4g} s")
        points = [start + SENSE_WINDOW * k / 20 for k in range(21)]
        reads.append(dict(entry, value=-sum(sample(times, sense, t) for t in points) / len(points)))
    return reads


def calibration(reads, tag="cal"):
    """Readout voltage to bus current, by interpolation between probes of known bench currents.

    A probe pushes its current into the bus, which reads like a register holding the opposite value,
    so each entry's expected value is already the equivalent register value.
    """
    points = sorted((read["value"], read["expected"]) for read in reads if read["tag"] == tag)
    if len(points) < 3:
        raise MeasureError(f"fewer than three calibration probes tagged {tag!r}")
    for (v_low, i_low), (v_high, i_high) in zip(points, points[1:]):
        if not (v_high > v_low and i_high > i_low):
            raise MeasureError("the readout is not monotonic over the calibration probes")

    margin = EXTRAPOLATE * (points[-1][0] - points[0][0])

    def current(voltage):
        if not points[0][0] - margin <= voltage <= points[-1][0] + margin:
            raise MeasureError(f"readout {voltage:.4f} V lies outside the calibrated range")
        segments = list(zip(points, points[1:]))
        for (v_low, i_low), (v_high, i_high) in segments:
            if voltage <= v_high:
                break
        return i_low + (voltage - v_low) * (i_high - i_low) / (v_high - v_low)

    return current


def figure(name, value, digits=5):
    if math.isnan(value) or math.isinf(value):
        raise MeasureError(f"{name} is not a number")
    print(f"{name} = {value:.{digits}g}")
