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


def read_samples(path, row, corner, count):
    """Each sample's value of one row at one corner from signoff's values.csv, by sample number."""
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
    missing = [name for name in VALUE_COLUMNS if name not in header]
    if missing:
        raise SweepError(f"{path}: no column {', '.join(missing)} in header {','.join(header)}")
    column = {name: header.index(name) for name in VALUE_COLUMNS}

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
