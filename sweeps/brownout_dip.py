#!/usr/bin/env python3
"""Brown-out dip immunity sweep"""

import argparse
import math
import re
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import measure
import record

PROGRAM = "brownout-dip"
OUTPUT = record.ROOT / "runs" / "brownout_dip.txt"
TABLE = record.ROOT / "runs" / "brownout_dip.csv"
BENCH = "brownout_dip"
FOLDER = "build/sweeps/brownout_dip"
CORNERS = ("tt", "ss_cold", "ff_hot")
FLOORS = (0.5, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0, 2.2, 2.4)
FINE_STEP = 0.1
E12 = ("1.0", "1.2", "1.5", "1.8", "2.2", "2.7", "3.3", "3.9", "4.7", "5.6", "6.8", "8.2")
DWELLS = tuple(
    value for value in (float(f"{mantissa}e{exponent}") for exponent in (-6, -5, -4) for mantissa in E12)
    if value < 4e-4
)
RUN_BUDGET = 250
RESET_PULSES = 2
EDGE = "1 V/us"

FOUND = "found"
BELOW = "below the grid"
NONE = "none"
FAILED = "failed"

COLUMNS = ("corner", "vdd", "temp", "floor", "dwell_us", "pulses", "status", "exit", "reason", "netlist")
LEVEL_HEADING = "## Brown-out level"
LEVEL_HEADER = "| Corner | VDD | V_bod | How it was found |"
LEVEL_CELL = re.compile(r"(\d+(?:\.\d+)?) to (\d+(?:\.\d+)?) V")
NOT_BRACKETED = "not bracketed"

DipPoint = namedtuple("DipPoint", "corner vdd temp floor dwell status pulses exit reason netlist")
Threshold = namedtuple("Threshold", "outcome shortest longest_without runs reason")


def microseconds(dwell):
    return f"{dwell * 1e6:g} us"


def dwell_index(dwell, dwells=DWELLS):
    for index, value in enumerate(dwells):
        if math.isclose(dwell, value, rel_tol=1e-6):
            return index
    raise measure.SweepError(f"dwell {dwell:g} s is not on the grid of {len(dwells)} dwells")


def resets(point):
    """Whether a run gave a second reset pulse."""
    return point.status == "measured" and point.pulses >= RESET_PULSES


def bracket(points, dwells=DWELLS):
    """Index of the longest dwell without a second pulse (-1 below the grid) and of the shortest with one (None)."""
    low, high = -1, None
    for point in points:
        index = dwell_index(point.dwell, dwells)
        if point.status != "measured":
            continue
        if resets(point):
            high = index if high is None else min(high, index)
        else:
            low = max(low, index)
    return low, high


def next_dwell(points, dwells=DWELLS):
    """The next dwell to run at one floor, or None once the search is done.

    The longest dwell runs first, and a floor without a second pulse there is done. Otherwise the search halves
    the grid between the longest dwell without a pulse and the shortest with one. A failed run ends it.
    """
    if any(point.status != "measured" for point in points):
        return None
    if not points:
        return dwells[-1]
    low, high = bracket(points, dwells)
    if high is None or high - low <= 1:
        return None
    return dwells[(low + high) // 2]


def most_runs(count):
    """Most runs of one floor's search over a grid of so many dwells."""
    return 1 + math.ceil(math.log2(count))


def threshold(points, dwells=DWELLS):
    """Shortest dwell with a second pulse at one floor, from the runs of a finished search."""
    if not points:
        raise measure.SweepError("no runs at this floor")
    if next_dwell(points, dwells) is not None:
        raise measure.SweepError(f"search not finished after {len(points)} runs")
    low, high = bracket(points, dwells)
    shortest = None if high is None else dwells[high]
    longest = None if low < 0 else dwells[low]
    failed = [point for point in points if point.status != "measured"]
    if failed:
        return Threshold(FAILED, shortest, longest, len(points), f"{failed[0].status}: {failed[0].reason}")
    if high is None:
        return Threshold(NONE, None, longest, len(points), "")
    if low >= high:
        reason = f"not monotonic: a second pulse at {microseconds(shortest)}, none at {microseconds(longest)}"
        return Threshold(FAILED, shortest, longest, len(points), reason)
    if low < 0:
        return Threshold(BELOW, shortest, None, len(points), "")
    return Threshold(FOUND, shortest, longest, len(points), "")


def thresholds(points, dwells=DWELLS):
    """Threshold of each (corner, floor) of a list of runs."""
    cases = {}
    for point in points:
        cases.setdefault((point.corner, point.floor), []).append(point)
    found = {}
    for (corner, floor), chosen in cases.items():
        try:
            found[corner, floor] = threshold(chosen, dwells)
        except measure.SweepError as error:
            raise measure.SweepError(f"{corner}, floor {floor:g} V: {error}")
    return found


def brown_out_level(by_floor):
    """V_bod as (highest floor with a second pulse, next floor run), or None, with the reason when None."""
    floors = sorted(by_floor)
    resetting = [floor for floor in floors if by_floor[floor].outcome in (FOUND, BELOW)]
    if not resetting:
        return None, "no floor gives a second pulse"
    top = max(resetting)
    above = [floor for floor in floors if floor > top]
    if not above:
        return None, f"the highest floor, {top:.1f} V, gives a second pulse"
    unknown = [floor for floor in above if by_floor[floor].outcome != NONE]
    if unknown:
        return None, f"the search failed at {', '.join(f'{floor:.1f}' for floor in unknown)} V, above {top:.1f} V"
    return (top, above[0]), ""


def finer_floor(level):
    """The floor halfway between the two floors that bracket V_bod, when it is a new one."""
    low, high = level
    middle = round((low + high) / 2, 1)
    if low + FINE_STEP / 2 < middle < high - FINE_STEP / 2:
        return middle
    return None


def dip_point(run, corner, floor, dwell, conditions, netlist):
    """Outcome of one signoff sim call at one floor and dwell."""
    vdd, temp = conditions

    def point(status, pulses, reason):
        return DipPoint(corner, vdd, temp, floor, dwell, status, pulses, run.code, reason, netlist)

    if run.code is None:
        return point(FAILED, None, run.stderr[0] if run.stderr else "signoff did not start")
    if run.code not in (0, 1):
        return point(FAILED, None, f"exit code {run.code}")
    try:
        line = record.find_line(record.run_lines(run.stdout, BENCH), corner, {"vfloor": floor, "dwell": dwell})
    except ValueError as error:
        return point(FAILED, None, str(error))
    found = record.release(line)
    if found.status != "measured":
        return point(found.status, None, found.reason)
    if run.code == 1:
        return point(FAILED, None, "exit code 1, yet the run gave figures")
    if found.pulses == 0:
        return point(FAILED, None, "no power-up pulse")
    return point("measured", found.pulses, "")


def simulate(corner, floor, dwell, conditions):
    """Run one floor and dwell in its own folder."""
    folder = f"{FOLDER}/{corner}/{floor:g}V_{dwell * 1e6:g}us"
    arguments = [
        record.CONFIG, BENCH,
        "--corner", corner,
        "--samples", "0",
        "-j", "1",
        "--at", f"vfloor={floor:g}",
        "--at", f"dwell={dwell:g}",
        "--out", folder,
    ]
    run = record.signoff_sim(arguments)
    netlist = record.deck_cells(folder) if run.code is not None else ""
    return run, dip_point(run, corner, floor, dwell, conditions, netlist)


# Table of the runs
def write_points(path, points):
    measure.write_table(path, COLUMNS, (
        [point.corner, f"{point.vdd:g}", f"{point.temp:g}", f"{point.floor:g}", f"{point.dwell * 1e6:g}",
         measure.blank_or(point.pulses, "d"), point.status, measure.exit_text(point.exit), point.reason,
         point.netlist]
        for point in points
    ))


def read_points(path):
    """The runs of a brown-out dip table, checked, as DipPoint."""
    table, column = measure.read_table(path, COLUMNS)
    header = table[0]
    points = []
    seen = set()
    for line, fields in enumerate(table[1:], start=2):
        where = f"{path}:{line}"
        if len(fields) != len(header):
            raise measure.SweepError(f"{where}: {len(fields)} fields, header has {len(header)}")
        text = {name: fields[column[name]].strip() for name in COLUMNS}
        if not text["corner"]:
            raise measure.SweepError(f"{where}: no corner")

        # Read the conditions of the run
        vdd = measure.number(text["vdd"], where, "vdd")
        temp = measure.number(text["temp"], where, "temp")
        floor = measure.number(text["floor"], where, "floor")
        dwell = measure.number(text["dwell_us"], where, "dwell_us") * 1e-6
        if not 0 < floor < vdd:
            raise measure.SweepError(f"{where}: floor {floor:g} V is not between 0 and VDD {vdd:g} V")
        if dwell <= 0:
            raise measure.SweepError(f"{where}: dwell {text['dwell_us']} us is not positive")
        key = (text["corner"], round(floor, 6), round(dwell * 1e6, 6))
        if key in seen:
            raise measure.SweepError(f"{where}: {text['corner']}, {floor:g} V, {microseconds(dwell)} given twice")
        seen.add(key)

        # Read the outcome
        status = text["status"]
        if status not in measure.STATUSES:
            raise measure.SweepError(f"{where}: status {status!r} is none of {', '.join(measure.STATUSES)}")
        if text["exit"] == "none":
            code = None
        elif re.fullmatch(r"-?\d+", text["exit"]):
            code = int(text["exit"])
        else:
            raise measure.SweepError(f"{where}: exit code is not a whole number: {text['exit']!r}")
        if status == "measured":
            if not re.fullmatch(r"\d+", text["pulses"]) or int(text["pulses"]) == 0:
                raise measure.SweepError(f"{where}: measured without a pulse count of 1 or more: {text['pulses']!r}")
            if code not in (0, 1):
                raise measure.SweepError(f"{where}: measured, yet signoff exited with {text['exit']}")
            pulses = int(text["pulses"])
        else:
            if text["pulses"]:
                raise measure.SweepError(f"{where}: a run with status {status} holds a pulse count")
            if not text["reason"]:
                raise measure.SweepError(f"{where}: {status} without a reason")
            pulses = None
        points.append(DipPoint(
            text["corner"], vdd, temp, floor, dwell, status, pulses, code, text["reason"], text["netlist"],
        ))

    if not points:
        raise measure.SweepError(f"{path}: no runs")
    return points


# V_bod in the record
def level_cell(level):
    return NOT_BRACKETED if level is None else f"{level[0]:.1f} to {level[1]:.1f} V"


def level_lines(levels, supplies):
    """The record's V_bod table, one line a corner, from {corner: (level, reason)}."""
    lines = [LEVEL_HEADING, "", LEVEL_HEADER, "|---|---|---|---|"]
    for corner, (level, reason) in levels.items():
        how = "between the highest floor with a second pulse and the next floor run" if level else reason
        lines.append(f"| {corner} | {supplies[corner]:g} V | {level_cell(level)} | {how} |")
    return lines


def read_brown_out(path):
    """V_bod of each corner from a record, (low, high) or None where not bracketed; None without the table."""
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise measure.SweepError(f"{path}: no such file")
    except (OSError, UnicodeDecodeError) as error:
        raise measure.SweepError(f"{path}: cannot read: {error}")
    if LEVEL_HEADING not in lines:
        return None
    start = lines.index(LEVEL_HEADING)

    # Check the table's head
    head = lines[start + 1:start + 4]
    if head != ["", LEVEL_HEADER, "|---|---|---|---|"]:
        raise measure.SweepError(f"{path}:{start + 2}: the V_bod table does not start with {LEVEL_HEADER}")

    # Read one line a corner
    levels = {}
    for number, line in enumerate(lines[start + 4:], start=start + 5):
        if not line.strip():
            break
        cells = [cell.strip() for cell in line.strip().split("|")]
        if len(cells) != 6 or cells[0] or cells[-1] or not cells[1]:
            raise measure.SweepError(f"{path}:{number}: not a line of the V_bod table: {line!r}")
        corner, level = cells[1], cells[3]
        if corner in levels:
            raise measure.SweepError(f"{path}:{number}: {corner} given twice")
        match = LEVEL_CELL.fullmatch(level)
        if match:
            low, high = float(match[1]), float(match[2])
            if not low < high:
                raise measure.SweepError(f"{path}:{number}: V_bod bracket {level} is empty")
            levels[corner] = (low, high)
        elif level == NOT_BRACKETED:
            levels[corner] = None
        else:
            raise measure.SweepError(f"{path}:{number}: V_bod is neither 'A to B V' nor {NOT_BRACKETED!r}: {level!r}")
    if not levels:
        raise measure.SweepError(f"{path}: the V_bod table has no lines")
    return levels


# Record text
def dwell_cell(found):
    if found.outcome == FOUND:
        return f"{microseconds(found.shortest)} (none at {microseconds(found.longest_without)})"
    if found.outcome == BELOW:
        return f"{microseconds(found.shortest)} or less"
    if found.outcome == NONE:
        return f"none up to {microseconds(found.longest_without)}"
    return FAILED


def threshold_lines(found, corners, supplies, temps):
    """Shortest dip of each floor and corner, floors down and corners across."""
    floors = sorted({floor for _, floor in found})
    columns = ["Floor (V)", *[f"{corner} ({supplies[corner]:g} V, {temps[corner]:g} C)" for corner in corners]]
    rows = []
    for floor in floors:
        cells = [dwell_cell(found[corner, floor]) if (corner, floor) in found else "not run" for corner in corners]
        rows.append((f"{floor:.1f}", cells))
    return record.figure_table(columns, rows)


def point_lines(points):
    """Every run with its pulse count, in the order of corner, floor and dwell."""
    rows = []
    for point in sorted(points, key=lambda point: (CORNERS.index(point.corner), point.floor, point.dwell)):
        pulses = "" if point.pulses is None else str(point.pulses)
        rows.append((point.corner, [f"{point.floor:.1f}", f"{point.dwell * 1e6:g}", pulses, point.status,
                                    point.reason.replace("|", "/")]))
    return record.figure_table(["Corner", "Floor (V)", "Dwell (us)", "Pulses", "Outcome", "Reason"], rows)


def notes_of(found, levels, points):
    """Sentences on failed searches, floors out of order and runs with more than two pulses."""
    notes = []
    for (corner, floor), result in sorted(found.items(), key=lambda item: (CORNERS.index(item[0][0]), item[0][1])):
        if result.outcome == FAILED:
            notes.append(f"At {corner} the search at {floor:.1f} V stopped after {result.runs} runs: {result.reason}.")
    for corner, (level, _) in levels.items():
        if level is None:
            continue
        quiet = [floor for (where, floor), result in found.items()
                 if where == corner and floor < level[0] and result.outcome == NONE]
        if quiet:
            notes.append(
                f"At {corner} the floors {', '.join(f'{floor:.1f}' for floor in sorted(quiet))} V give no second "
                f"pulse, yet {level[0]:.1f} V above them does, so the second pulse is not monotonic in the floor."
            )
    extra = [point for point in points if point.status == "measured" and point.pulses > RESET_PULSES]
    if extra:
        runs = "; ".join(f"{point.corner} {point.floor:.1f} V {microseconds(point.dwell)}: {point.pulses}"
                         for point in extra)
        notes.append(f"These runs gave more than two pulses and count as a second pulse: {runs}.")
    return notes


def run_searches(cases, points, runs, conditions, jobs):
    """Run the dwell searches of some (corner, floor) cases at once, a round of runs at a time."""
    for case in cases:
        points.setdefault(case, [])
    round_number = 0
    while True:
        wanted = [(corner, floor, next_dwell(points[corner, floor])) for corner, floor in cases]
        wanted = [item for item in wanted if item[2] is not None]
        if not wanted:
            return
        round_number += 1
        record.log(PROGRAM, f"round {round_number}: {len(wanted)} runs, {len(runs)} so far")
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {
                pool.submit(simulate, corner, floor, dwell, conditions[corner]): (corner, floor, dwell)
                for corner, floor, dwell in wanted
            }
            for future in as_completed(futures):
                corner, floor, dwell = futures[future]
                run, point = future.result()
                runs[corner, floor, dwell] = run
                points[corner, floor].append(point)
                outcome = f"pulses {point.pulses}" if point.status == "measured" else f"{point.status}, {point.reason}"
                record.log(PROGRAM, f"[{len(runs)}] {corner}, {floor:g} V, {microseconds(dwell)}: {outcome}, "
                                    f"{run.seconds:.0f} s")


def main():
    parser = argparse.ArgumentParser(description="Find the shortest brown-out dip that gives a second reset pulse")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time (default 2)")
    parser.add_argument("--output", default=str(OUTPUT), help="record file (default runs/brownout_dip.txt)")
    parser.add_argument("--table", default=str(TABLE), help="runs as CSV (default runs/brownout_dip.csv)")
    options = parser.parse_args()
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")

    # Check the run count and the floors
    worst = (len(FLOORS) + 1) * len(CORNERS) * most_runs(len(DWELLS))
    if worst > RUN_BUDGET:
        parser.error(f"the searches may take {worst} runs, more than {RUN_BUDGET}")
    conditions = {corner: record.corner_conditions(corner) for corner in CORNERS}
    supplies = {corner: conditions[corner][0] for corner in CORNERS}
    temps = {corner: conditions[corner][1] for corner in CORNERS}
    for corner in CORNERS:
        if max(FLOORS) >= supplies[corner]:
            parser.error(f"floor {max(FLOORS):g} V is not below VDD {supplies[corner]:g} V at {corner}")

    start = record.begin()
    record.log(PROGRAM, f"{len(FLOORS)} floors at {', '.join(CORNERS)}, at most {worst} runs")

    # Search the coarse floors
    points = {}
    runs = {}
    run_searches([(corner, floor) for corner in CORNERS for floor in FLOORS], points, runs, conditions, options.jobs)

    # Search the floor halfway inside each bracket of V_bod
    found = thresholds([point for chosen in points.values() for point in chosen])
    finer = []
    for corner in CORNERS:
        level, _ = brown_out_level({floor: found[where, floor] for where, floor in found if where == corner})
        middle = finer_floor(level) if level else None
        if middle is not None:
            finer.append((corner, middle))
            record.log(PROGRAM, f"{corner}: V_bod lies between {level[0]:g} and {level[1]:g} V, adding {middle:g} V")
    if finer:
        run_searches(finer, points, runs, conditions, options.jobs)

    # Find the shortest dips and V_bod
    order = sorted(points, key=lambda case: (CORNERS.index(case[0]), case[1]))
    everything = [point for case in order for point in sorted(points[case], key=lambda point: point.dwell)]
    found = thresholds(everything)
    levels = {}
    for corner in CORNERS:
        levels[corner] = brown_out_level({floor: found[where, floor] for where, floor in found if where == corner})
    notes = notes_of(found, levels, everything)
    cells = sorted({point.netlist for point in everything if point.netlist})
    failed = [point for point in everything if point.status != "measured"]

    # Write the record
    summary = [
        "## Scope",
        "",
        f"The deck rises at 10 V/ms, holds 100 us, falls at {EDGE} to the floor, holds it for the dwell, rises "
        f"at {EDGE} and holds 50 us. Each run is one signoff sim call with --samples 0 at one corner, floor and "
        f"dwell, in its own folder under {FOLDER}/. The decks include the macro as their cells.spice names it: "
        f"{', '.join(cells) or 'no deck was written'}.",
        "",
        f"benches/pulses.py counts reset pulses from VDD = 1.0 V up, and a run with {RESET_PULSES} or more pulses "
        f"has a second reset pulse. At each floor the search runs the longest dwell, {microseconds(DWELLS[-1])}, "
        f"first. Without a second pulse there the floor gives none. Otherwise it halves the grid of "
        f"{len(DWELLS)} dwells from {microseconds(DWELLS[0])} to {microseconds(DWELLS[-1])} (the E12 series) "
        "until the shortest dwell with a second pulse and the next shorter one without are found, in at most "
        f"{most_runs(len(DWELLS))} runs. A run that fails or ends inside a pulse stops the search at its floor.",
        "",
        f"The floors are {', '.join(f'{floor:.1f}' for floor in FLOORS)} V. Where two of them bracket V_bod, the "
        "floor halfway between runs as well. V_bod lies between the highest floor with a second pulse and the "
        "next floor run. It is given only where every floor above that one gives no second pulse.",
        "",
        "## Shortest dip with a second reset pulse",
        "",
        "Each cell gives the time at the floor of the shortest dwell with a second pulse, and the longest run "
        "without one.",
        "",
        *threshold_lines(found, CORNERS, supplies, temps),
        "",
        *level_lines(levels, supplies),
        "",
    ]
    if notes:
        summary += [*notes, ""]
    summary += ["## Every run", "", *point_lines(everything)]
    command = f"make brownout-dip, which runs python3 {' '.join(sys.argv)}"
    lines = record.header(
        "# Shortest brown-out dip that gives a second reset pulse", command, start, runs.values(), summary,
        generator="sweeps/brownout_dip.py",
    )
    lines += ["## Runs", ""]
    for point in everything:
        title = f"{point.corner}, floor {point.floor:g} V, dwell {microseconds(point.dwell)}"
        lines += [f"### {title}", "", *record.transcript(runs[point.corner, point.floor, point.dwell]), ""]
    record.write(Path(options.output), lines)
    write_points(Path(options.table), everything)
    record.log(PROGRAM, f"wrote {options.output} and {options.table}, {len(everything)} runs")

    if failed:
        record.log(PROGRAM, f"{len(failed)} of {len(everything)} runs gave no pulse count")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
