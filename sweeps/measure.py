"""Sweep measurements"""

import csv
import math
import re
from collections import namedtuple

VALUE_COLUMNS = ("row", "where", "value")
SAMPLE_WHERE = re.compile(r"(\S+) sample (\d+)")
REARM_PULSES = 2

Rearm = namedtuple("Rearm", "level below_first_miss first_miss monotonic")


class SweepError(Exception):
    pass


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SweepError(f"{what}: not a finite number: {value!r}")
    return float(value)


def spread(values):
    """Lowest and highest of {name: value}, each as (name, value); ties go to the first."""
    if not values:
        raise SweepError("no values to pick from")
    for name, value in values.items():
        finite(value, f"value of {name}")
    lowest = min(values.items(), key=lambda item: item[1])
    highest = max(values.items(), key=lambda item: item[1])
    return lowest, highest


def sigma(values):
    """Sample standard deviation (n - 1) of a list of values."""
    if len(values) < 2:
        raise SweepError(f"{len(values)} values, a sigma needs two or more")
    values = [finite(value, "sample value") for value in values]
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def window_margin(lowest, highest, bottom, top):
    """Distance of the extremes to the nearer window edge, negative outside, with that edge."""
    lowest = finite(lowest, "lowest value")
    highest = finite(highest, "highest value")
    bottom = finite(bottom, "window bottom")
    top = finite(top, "window top")
    if bottom >= top:
        raise SweepError(f"window {bottom:g} to {top:g} is empty")
    if lowest > highest:
        raise SweepError(f"lowest {lowest:g} lies above highest {highest:g}")
    below = lowest - bottom
    above = top - highest
    if below <= above:
        return below, bottom
    return above, top


def read_table(path, columns):
    """A CSV file's lines and the index of each named column, which must all be there."""
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            table = list(csv.reader(handle))
    except FileNotFoundError:
        raise SweepError(f"{path}: no such file")
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise SweepError(f"{path}: cannot read: {error}")
    if not table:
        raise SweepError(f"{path}: empty file")

    # Check the header
    header = table[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise SweepError(f"{path}: no column {', '.join(missing)} in header {','.join(header)}")
    return table, {name: header.index(name) for name in columns}


def read_samples(path, row, corner, count):
    """Each sample's value of one row at one corner from signoff's values.csv, by sample number."""
    table, column = read_table(path, VALUE_COLUMNS)
    header = table[0]

    # Collect the row's samples
    values = {}
    for number, fields in enumerate(table[1:], start=2):
        where = f"{path}:{number}"
        if len(fields) != len(header):
            raise SweepError(f"{where}: {len(fields)} fields, header has {len(header)}")
        if fields[column["row"]] != row:
            continue
        match = SAMPLE_WHERE.fullmatch(fields[column["where"]])
        if not match:
            raise SweepError(f"{where}: row {row} is not a sample: {fields[column['where']]!r}")
        if match[1] != corner:
            continue
        sample = int(match[2])
        if sample in values:
            raise SweepError(f"{where}: sample {sample} given twice")
        text = fields[column["value"]]
        try:
            values[sample] = finite(float(text), where)
        except ValueError:
            raise SweepError(f"{where}: not a number: {text!r}")

    # Check that every sample is there
    if not values:
        raise SweepError(f"{path}: no value of row {row} at {corner}")
    absent = [sample for sample in range(1, count + 1) if sample not in values]
    extra = [sample for sample in values if not 1 <= sample <= count]
    if absent:
        raise SweepError(f"{path}: row {row} at {corner} lacks samples {', '.join(map(str, absent))}")
    if extra:
        raise SweepError(f"{path}: row {row} at {corner} has samples beyond {count}: {extra}")
    return dict(sorted(values.items()))


def rearm_level(outcomes):
    """Re-arm level from {dip: pulses}, with None for a run that gave no figures."""
    if not outcomes:
        raise SweepError("no dip levels")
    for dip, pulses in outcomes.items():
        finite(dip, "dip level")
        if pulses is not None and (isinstance(pulses, bool) or not isinstance(pulses, int) or pulses < 0):
            raise SweepError(f"dip {dip:g} V: pulse count is not a whole number: {pulses!r}")

    # Split the levels
    levels = sorted(outcomes)
    rearming = [dip for dip in levels if outcomes[dip] == REARM_PULSES]
    others = [dip for dip in levels if outcomes[dip] != REARM_PULSES]
    level = max(rearming, default=None)
    first_miss = min(others, default=None)

    # Find the level under the first miss
    if first_miss is None:
        below = level
    else:
        below = max((dip for dip in rearming if dip < first_miss), default=None)
    monotonic = level is None or first_miss is None or level < first_miss
    return Rearm(level, below, first_miss, monotonic)


# Ramp and temperature sweep tables
SWEEP_COLUMNS = (
    "ramp", "slew_v_per_s", "corner", "temp", "vdd", "pulses", "vrel", "width", "status", "exit", "reason", "netlist",
)
STATUSES = ("measured", "failed", "no figures")

SweepPoint = namedtuple("SweepPoint", "ramp slew corner temp vdd status pulses vrel width exit reason netlist")


def blank_or(value, form):
    return "" if value is None else format(value, form)


def exit_text(code):
    return "none" if code is None else str(code)


def write_table(path, columns, rows):
    """A CSV table with its header, the folder made where needed."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="", encoding="utf-8") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


def write_points(path, points):
    """One line per run of a sweep, figures left empty where the run gave none."""
    write_table(path, SWEEP_COLUMNS, (
        [point.ramp, f"{point.slew:g}", point.corner, f"{point.temp:g}", f"{point.vdd:g}",
         blank_or(point.pulses, "d"), blank_or(point.vrel, ".7g"), blank_or(point.width, ".7g"),
         point.status, exit_text(point.exit), point.reason, point.netlist]
        for point in points
    ))


def number(text, where, name):
    try:
        return finite(float(text), f"{where}: {name}")
    except ValueError:
        raise SweepError(f"{where}: {name} is not a number: {text!r}")


def read_points(path):
    """The lines of a sweep table, checked, as SweepPoint."""
    table, column = read_table(path, SWEEP_COLUMNS)
    header = table[0]

    # Read each run
    points = []
    seen = set()
    for line, fields in enumerate(table[1:], start=2):
        where = f"{path}:{line}"
        if len(fields) != len(header):
            raise SweepError(f"{where}: {len(fields)} fields, header has {len(header)}")
        text = {name: fields[column[name]].strip() for name in SWEEP_COLUMNS}
        if not text["ramp"] or not text["corner"]:
            raise SweepError(f"{where}: no ramp or corner")
        slew = number(text["slew_v_per_s"], where, "slew_v_per_s")
        temp = number(text["temp"], where, "temp")
        vdd = number(text["vdd"], where, "vdd")
        if slew <= 0 or vdd <= 0:
            raise SweepError(f"{where}: slew and supply must be positive")
        key = (text["ramp"], text["corner"], temp)
        if key in seen:
            raise SweepError(f"{where}: {text['ramp']} at {text['corner']}, {temp:g} C given twice")
        seen.add(key)

        # Read the exit code and pulse count
        status = text["status"]
        if status not in STATUSES:
            raise SweepError(f"{where}: status {status!r} is none of {', '.join(STATUSES)}")
        if text["exit"] == "none":
            code = None
        elif re.fullmatch(r"-?\d+", text["exit"]):
            code = int(text["exit"])
        else:
            raise SweepError(f"{where}: exit code is not a whole number: {text['exit']!r}")
        if text["pulses"] and not re.fullmatch(r"\d+", text["pulses"]):
            raise SweepError(f"{where}: pulse count is not a whole number: {text['pulses']!r}")
        pulses = int(text["pulses"]) if text["pulses"] else None

        # Take figures only where measured
        if status == "measured":
            if pulses is None:
                raise SweepError(f"{where}: measured without a pulse count")
            if code not in (0, 1):
                raise SweepError(f"{where}: measured, yet signoff exited with {text['exit']}")
            vrel = number(text["vrel"], where, "vrel")
            width = number(text["width"], where, "width")
            if width <= 0:
                raise SweepError(f"{where}: width {width:g} ns is not positive")
        else:
            if text["vrel"] or text["width"]:
                raise SweepError(f"{where}: a run with status {status} holds figures")
            if not text["reason"]:
                raise SweepError(f"{where}: {status} without a reason")
            vrel = width = None
        points.append(SweepPoint(
            text["ramp"], slew, text["corner"], temp, vdd, status, pulses, vrel, width, code,
            text["reason"], text["netlist"],
        ))

    if not points:
        raise SweepError(f"{path}: no runs")
    return points
