#!/usr/bin/env python3
"""Reset pulse measurement"""

import argparse
import bisect
import math
import os
import re
import sys

VDD_READ = 1.0
VDD_ABSENT = 0.1
HOLD_GUARD = 1e-6
SETTLED_FRACTION = 0.99
SLOPE_WINDOW = 5e-6
SUPPLY_TOLERANCE = 1e-3
REQUIRED = ("time", "v(vdd)", "v(rst)")
LOW_VOLTAGE = ("v(vdd_lv)", "v(rst_lv)")
DETECTOR = "v(xdut.x)"
INNER = "v(xdut."
# the extracted netlist names the block's nets with an underscore, the schematic with a dot
LOW_VOLTAGE_INNER = ("v(xdut.xlvshift.", "v(xdut.xlvshift_", "v(rst_lv)")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NOT_FINITE = {"nan", "inf", "infinity"}


class WaveError(Exception):
    pass


def log(message):
    print(f"pulses: {message}", file=sys.stderr)


def parse_number(text, where):
    if NUMBER.fullmatch(text):
        value = float(text)
        if math.isfinite(value):
            return value
        raise WaveError(f"{where}: value out of range: {text}")
    if text.lower().lstrip("+-") in NOT_FINITE:
        raise WaveError(f"{where}: not a finite number: {text}")
    raise WaveError(f"{where}: not a number: {text}")


def read_wave(path):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise WaveError(f"{path}: no such file")
    except (OSError, UnicodeDecodeError) as error:
        raise WaveError(f"{path}: cannot read: {error}")

    # Header and rows
    names = None
    rows = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if names is None:
            names = [name.lower() for name in fields]
            continue
        where = f"{path}:{number}"
        if len(fields) != len(names):
            raise WaveError(f"{where}: {len(fields)} fields, header has {len(names)}")
        rows.append([parse_number(field, where) for field in fields])

    if names is None:
        raise WaveError(f"{path}: empty file")
    if not rows:
        raise WaveError(f"{path}: header but no data rows")
    for name in REQUIRED:
        if name not in names:
            raise WaveError(f"{path}: no column {name}")

    # Columns by name
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, [row[index] for row in rows])

    time = columns["time"]
    for i in range(1, len(time)):
        if time[i] < time[i - 1]:
            raise WaveError(f"{path}: time decreases after {time[i - 1]:.6g} s")
    return columns


def half_crossings(time, vdd, signal, floor=VDD_READ):
    """Rising and falling crossings of signal through VDD/2, as (rising, time, vdd)."""
    events = []
    high = False
    previous = None
    for i in range(len(time)):
        if vdd[i] < floor:
            previous = None
            continue
        margin = signal[i] - vdd[i] / 2
        if (not high and margin > 0) or (high and margin < 0):
            high = not high
            if previous is None:
                events.append((high, time[i], vdd[i]))
            else:
                before = signal[previous] - vdd[previous] / 2
                fraction = before / (before - margin)
                at_time = time[previous] + fraction * (time[i] - time[previous])
                at_vdd = vdd[previous] + fraction * (vdd[i] - vdd[previous])
                events.append((high, at_time, at_vdd))
        previous = i
    return events


def largest_lag(vdd, x):
    settled = vdd[-1]
    end = len(vdd)
    for i, value in enumerate(vdd):
        if value >= SETTLED_FRACTION * settled:
            end = i
            break
    if end == 0:
        return None
    return max(vdd[i] - x[i] for i in range(end))


def is_low_voltage(name):
    return name.startswith(LOW_VOLTAGE_INNER)


def node_extremes(columns):
    """Lowest inner node voltage, and the largest excess of an inner node over VDD."""
    vdd = columns["v(vdd)"]
    inner = [name for name in columns if name.startswith(INNER) and not is_low_voltage(name)]
    low = min((min(columns[name]), name) for name in inner)
    high = max((max(value - supply for value, supply in zip(columns[name], vdd)), name) for name in inner)
    log(f"lowest node {low[1]} at {low[0]:.6g} V, highest {high[1]} at VDD {high[0]:+.6g} V")
    return [("node_low", low[0]), ("node_high", high[0])]


def low_voltage_extremes(columns):
    """Lowest node of the low-voltage domain, and its largest excess over VDD_LV."""
    supply = columns["v(vdd_lv)"]
    names = [name for name in columns if is_low_voltage(name)]
    low = min((min(columns[name]), name) for name in names)
    high = max((max(value - level for value, level in zip(columns[name], supply)), name) for name in names)
    log(f"lowest low-voltage node {low[1]} at {low[0]:.6g} V, highest {high[1]} at VDD_LV {high[0]:+.6g} V")
    return [("lv_node_low", low[0]), ("lv_node_high", high[0])]


def supply_at(time, vdd, at):
    at = min(max(at, time[0]), time[-1])
    i = bisect.bisect_left(time, at)
    if time[i] == at:
        return vdd[i]
    fraction = (at - time[i - 1]) / (time[i] - time[i - 1])
    return vdd[i - 1] + fraction * (vdd[i] - vdd[i - 1])


def supply_falling(time, vdd, at):
    # Judge the slope over 5 us either side, not from the two samples at the crossing: the RST edge
    # draws its load current through the source resistance and dents VDD between those samples.
    before = supply_at(time, vdd, at - SLOPE_WINDOW)
    after = supply_at(time, vdd, at + SLOPE_WINDOW)
    return before - after > SUPPLY_TOLERANCE


def falling_through(time, vdd, level, after):
    """First time after the given one at which VDD falls through level."""
    for i in range(max(bisect.bisect_right(time, after), 1), len(time)):
        if vdd[i - 1] >= level > vdd[i]:
            fraction = (vdd[i - 1] - level) / (vdd[i - 1] - vdd[i])
            return time[i - 1] + fraction * (time[i] - time[i - 1])
    return None


def delay_to_pulse(time, vdd, starts, since, name, after):
    """Delay in us from since to the next reset pulse, or None when none starts, or it starts on a rising supply."""
    following = [event for event in starts if event[1] >= since]
    if not following:
        log(f"no pulse starts after {after}, no {name}")
        return None
    _, start_time, start_vdd = following[0]
    lowest = min([start_vdd] + [vdd[i] for i in range(len(time)) if since <= time[i] <= start_time])
    if start_vdd > lowest + SUPPLY_TOLERANCE:
        log(f"next pulse starts on a rising supply at {start_time * 1e6:.6g} us, no {name}")
        return None
    log(f"pulse starts at {start_time * 1e6:.6g} us, VDD {start_vdd:.6g} V")
    return (start_time - since) * 1e6


def brownout(time, vdd, starts, release):
    _, release_time, vrel = release
    figures = []

    # Brown-out level
    for _, start_time, start_vdd in starts:
        if start_time > release_time and supply_falling(time, vdd, start_time):
            figures.append(("vbod", start_vdd))
            figures.append(("hyst", vrel - start_vdd))
            log(f"brown-out pulse starts at {start_time * 1e6:.6g} us, VDD {start_vdd:.6g} V")
            break
    else:
        log("no pulse starts on a falling supply after the first release, no vbod")

    # Brown-out delay
    fall_time = falling_through(time, vdd, vrel, release_time)
    if fall_time is None:
        log("VDD never falls through vrel after the first release, no bod_delay")
        return figures
    log(f"VDD falls through vrel at {fall_time * 1e6:.6g} us")
    delay = delay_to_pulse(time, vdd, starts, fall_time, "bod_delay", "VDD falls through vrel")
    if delay is not None:
        figures.append(("bod_delay", delay))
    return figures


def detector_delay(time, vdd, x, starts, release):
    """Brown-out delay from X rising through VDD/2 on a falling supply to the next reset pulse."""
    _, release_time, _ = release

    # Trip of the detector
    trips = [event for event in half_crossings(time, vdd, x)
             if event[0] and event[1] > release_time and supply_falling(time, vdd, event[1])]
    if not trips:
        log("X never rises on a falling supply after the first release, no bod_delay_x")
        return []
    _, trip_time, trip_vdd = trips[0]
    log(f"X rises at {trip_time * 1e6:.6g} us, VDD {trip_vdd:.6g} V")

    delay = delay_to_pulse(time, vdd, starts, trip_time, "bod_delay_x", "X rises")
    return [] if delay is None else [("bod_delay_x", delay)]


def brownout_figures(columns, starts, release, bod, bod_x):
    time = columns["time"]
    vdd = columns["v(vdd)"]
    figures = []
    if bod:
        figures += brownout(time, vdd, starts, release)
    if bod_x:
        figures += detector_delay(time, vdd, columns[DETECTOR], starts, release)
    return figures


def measure(columns, x_lag, floor=VDD_READ, bod=False, bod_x=False):
    time = columns["time"]
    vdd = columns["v(vdd)"]
    rst = columns["v(rst)"]

    # Reset pulses
    events = half_crossings(time, vdd, rst, floor)
    starts = [event for event in events if event[0]]
    releases = [event for event in events if not event[0]]
    if events and events[-1][0]:
        if (bod or bod_x) and releases:
            log(f"run ends inside pulse {len(starts)}, brown-out figures only")
            return [("vrel", releases[0][2])] + brownout_figures(columns, starts, releases[0], bod, bod_x), False
        log(f"run ends inside pulse {len(starts)}, no figures")
        return [], False

    figures = [("pulses", len(starts))]
    if releases:
        _, start_time, _ = starts[0]
        _, release_time, release_vdd = releases[0]
        figures.append(("vrel", release_vdd))
        figures.append(("width", (release_time - start_time) * 1e9))
        log(f"first release at {release_time * 1e6:.6g} us, VDD {release_vdd:.6g} V")

        # Hold before release
        ratios = [
            rst[i] / vdd[i]
            for i in range(len(time))
            if vdd[i] >= VDD_READ and time[i] <= release_time - HOLD_GUARD
        ]
        if ratios:
            figures.append(("hold", min(ratios)))
        else:
            log("no sample 1 us before release, no hold")

        figures += brownout_figures(columns, starts, releases[0], bod, bod_x)
    else:
        log("no reset pulse")

    # Detector node
    if x_lag:
        x = columns[DETECTOR]
        lag = largest_lag(vdd, x)
        if lag is None:
            log("VDD settled at the first sample, no x_lag")
        else:
            figures.append(("x_lag", lag))
        falls = [event for event in half_crossings(time, vdd, x) if not event[0]]
        if falls and releases:
            figures.append(("delay", (releases[0][1] - falls[0][1]) * 1e9))
        else:
            log("X never falls or RST never releases, no delay")
    return figures, True


def measure_low_voltage(columns):
    """Pulses on RST_LV at VDD_LV/2, its hold before release, and its release after that of RST;
    with no pulse, its highest level against VDD_LV."""
    time = columns["time"]
    supply = columns["v(vdd_lv)"]
    output = columns["v(rst_lv)"]

    # Pulses on the low-voltage output
    events = half_crossings(time, supply, output)
    starts = [event for event in events if event[0]]
    releases = [event for event in events if not event[0]]
    if events and events[-1][0]:
        log(f"run ends inside RST_LV pulse {len(starts)}, no figures")
        return []
    figures = [("pulses", len(starts))]
    if not starts:
        # Highest level instead, for a supply that rises after the release
        ratios = [output[i] / supply[i] for i in range(len(time)) if supply[i] >= VDD_READ]
        if ratios:
            figures.append(("peak_lv", max(ratios)))
        else:
            log("VDD_LV never reaches 1.0 V, no peak_lv")
        return figures

    # Hold before release
    end = releases[0][1] - HOLD_GUARD if releases else time[-1]
    ratios = [output[i] / supply[i] for i in range(len(time)) if supply[i] >= VDD_READ and time[i] <= end]
    if ratios:
        figures.append(("hold_lv", min(ratios)))
    else:
        log("no sample with VDD_LV at 1.0 V or more before release, no hold_lv")

    # Release after that of RST
    main_releases = [event for event in half_crossings(time, columns["v(vdd)"], columns["v(rst)"]) if not event[0]]
    if releases and main_releases:
        figures.append(("delay_lv", (releases[0][1] - main_releases[0][1]) * 1e9))
        log(f"RST released at {main_releases[0][1] * 1e6:.6g} us, RST_LV at {releases[0][1] * 1e6:.6g} us")
    else:
        log("RST or RST_LV never releases, no delay_lv")
    return figures


def count_low_voltage(columns):
    """Pulses on RST_LV at VDD_LV/2, beside the figures of RST."""
    events = half_crossings(columns["time"], columns["v(vdd_lv)"], columns["v(rst_lv)"])
    starts = sum(1 for event in events if event[0])
    if events and events[-1][0]:
        log(f"run ends inside RST_LV pulse {starts}, no pulses_lv")
        return []
    log(f"pulses on RST_LV: {starts}")
    return [("pulses_lv", starts)]


def measure_low_voltage_loss(columns):
    """Least RST_LV/VDD_LV while VDD is absent, from 1 us after it is lost following the first release of RST_LV."""
    time = columns["time"]
    vdd = columns["v(vdd)"]
    supply = columns["v(vdd_lv)"]
    output = columns["v(rst_lv)"]

    releases = [event for event in half_crossings(time, supply, output) if not event[0]]
    if not releases:
        log("RST_LV never releases, no hold_lv_absent")
        return []
    lost = next((time[i] for i in range(len(time)) if time[i] > releases[0][1] and vdd[i] <= VDD_ABSENT), None)
    if lost is None:
        log(f"VDD never falls to {VDD_ABSENT} V after the release of RST_LV, no hold_lv_absent")
        return []

    # Judge from 1 us after the loss, the time that the default pull is given to act
    ratios = [output[i] / supply[i] for i in range(len(time))
              if time[i] >= lost + HOLD_GUARD and vdd[i] <= VDD_ABSENT and supply[i] >= VDD_READ]
    if not ratios:
        log(f"no sample 1 us after VDD fell to {VDD_ABSENT} V, no hold_lv_absent")
        return []
    log(f"VDD below {VDD_ABSENT} V from {lost * 1e6:.6g} us")
    return [("hold_lv_absent", min(ratios))]


def main():
    parser = argparse.ArgumentParser(description="Reset pulse measurement")
    # the post runs in the project root, the deck in its run folder
    default_file = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wave.dat")
    parser.add_argument("--file", default=default_file, help="wrdata output (default wave.dat in $SIGNOFF_DIR)")
    parser.add_argument("--x-lag", action="store_true", help="also measure the detector node X")
    parser.add_argument("--nodes", action="store_true",
                        help="also give the extremes of every inner node v(xdut.*)")
    parser.add_argument("--floor", type=float, default=VDD_READ,
                        help="least VDD at which pulses are counted (default 1.0 V)")
    parser.add_argument("--bod", action="store_true",
                        help="also give the brown-out level, its hysteresis and the brown-out delay")
    parser.add_argument("--bod-x", action="store_true",
                        help="also give the brown-out delay from X rising through VDD/2 on a falling supply, as bod_delay_x")
    parser.add_argument("--lv", action="store_true",
                        help="count pulses on RST_LV at VDD_LV/2 instead, with hold_lv and delay_lv")
    parser.add_argument("--lv-absent", action="store_true",
                        help="give the least RST_LV/VDD_LV while VDD is below 0.1 V, from 1 us after it falls there, instead")
    parser.add_argument("--lv-pulses", action="store_true",
                        help="also count pulses on RST_LV at VDD_LV/2, as pulses_lv")
    parser.add_argument("--lv-nodes", action="store_true",
                        help="also give the extremes of the low-voltage nodes against VDD_LV")
    arguments = parser.parse_args()

    try:
        columns = read_wave(arguments.file)
        if arguments.x_lag and DETECTOR not in columns:
            raise WaveError(f"{arguments.file}: --x-lag needs column {DETECTOR}")
        if arguments.bod_x and DETECTOR not in columns:
            raise WaveError(f"{arguments.file}: --bod-x needs column {DETECTOR}")
        if arguments.nodes and not any(name.startswith(INNER) and not is_low_voltage(name) for name in columns):
            raise WaveError(f"{arguments.file}: --nodes needs columns {INNER}...)")
        if arguments.lv or arguments.lv_nodes or arguments.lv_absent or arguments.lv_pulses:
            for name in LOW_VOLTAGE:
                if name not in columns:
                    raise WaveError(f"{arguments.file}: --lv, --lv-absent, --lv-nodes and --lv-pulses need column {name}")
        if arguments.lv_nodes and not any(name.startswith(LOW_VOLTAGE_INNER[:2]) for name in columns):
            raise WaveError(f"{arguments.file}: --lv-nodes needs columns {LOW_VOLTAGE_INNER[0]}... or {LOW_VOLTAGE_INNER[1]}...)")
    except WaveError as error:
        print(f"pulses: {error}", file=sys.stderr)
        return 1
    log(f"read {len(columns['time'])} samples from {arguments.file}")

    if arguments.lv_absent:
        figures = measure_low_voltage_loss(columns)
        complete = bool(figures)
    elif arguments.lv:
        figures = measure_low_voltage(columns)
        complete = bool(figures)
    else:
        figures, complete = measure(columns, arguments.x_lag, arguments.floor, arguments.bod, arguments.bod_x)
    if arguments.nodes and complete:
        figures += node_extremes(columns)
    if arguments.lv_nodes and complete:
        figures += low_voltage_extremes(columns)
    if arguments.lv_pulses:
        figures += count_low_voltage(columns)
    for name, value in figures:
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
