#!/usr/bin/env python3
"""Supply dip sweep"""

import argparse
import csv
import re
import sys
from pathlib import Path

import measure
import rearm_level
import record

PROGRAM = "supply-dip"
OUTPUT = record.ROOT / "runs" / "supply_dip.txt"
TABLE = record.ROOT / "runs" / "supply_dip.csv"
BENCH = "supply_dip"
DECK = record.ROOT / "benches" / "supply_dip.sp"
CORNERS = ("tt", "ss_cold", "ff_hot")
EDGES = ("1e9", "1e6")
DWELL = "2u"
LEVELS = tuple(round(step * 0.2, 1) for step in range(14))
COLUMNS = ("corner", "edge_v_per_s", "dwell", "dip", "pulses", "status", "reason")
PARAMETER = re.compile(r"(\w+)=(\S+)")


def deck_parameter(path, name):
    """Default value of a parameter in the .param lines of a deck, as written there."""
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise measure.SweepError(f"{path}: cannot read: {error}")
    values = []
    for line in lines:
        words = line.split()
        if not words or words[0].lower() != ".param":
            continue
        values += [value for key, value in PARAMETER.findall(line) if key == name]
    if len(values) != 1:
        raise measure.SweepError(f"{path}: {len(values)} defaults of {name}, one expected")
    return values[0]


def dip_levels(vdd, levels=LEVELS):
    """The levels that make a dip below a corner's supply."""
    return tuple(level for level in levels if level < vdd - 1e-9)


def case_outcomes(run, corner, edge, levels):
    """Pulse count of each level of one signoff sim call, and the levels whose run failed."""
    if run.code is None:
        reason = run.stderr[0] if run.stderr else "signoff did not start"
        return {}, {level: reason for level in levels}
    if run.code not in (0, 1):
        return {}, {level: f"exit code {run.code}" for level in levels}
    try:
        lines = record.run_lines(run.stdout, BENCH)
        outcomes, failures = rearm_level.sweep_outcomes(lines, corner, edge, levels, setting="edge")
    except (ValueError, measure.SweepError) as error:
        return {}, {level: str(error) for level in levels}

    # Exit code 1 needs a run without figures to account for it
    if run.code == 1 and not failures and None not in outcomes.values():
        return {}, {level: "exit code 1, yet every run gave figures" for level in levels}
    return outcomes, failures


def csv_rows(corner, edge, dwell, levels, outcomes, failures):
    """One row per run of a case, with no pulse count where the run gave none."""
    rows = []
    for level in levels:
        if level in failures:
            rows.append([corner, edge, dwell, f"{level:g}", "", "failed", failures[level]])
        elif outcomes[level] is None:
            rows.append([corner, edge, dwell, f"{level:g}", "", "no figures", record.NO_FIGURES])
        else:
            rows.append([corner, edge, dwell, f"{level:g}", str(outcomes[level]), "measured", ""])
    return rows


def pulse_cell(level, levels, outcomes, failures):
    if level not in levels:
        return "no dip"
    if level in failures:
        return "failed"
    if outcomes[level] is None:
        return "no figures"
    return str(outcomes[level])


def volts(level):
    return "none" if level is None else f"{level:.1f} V"


def main():
    parser = argparse.ArgumentParser(description="Sweep the level of a short supply dip with fast and slow edges")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time (default 2)")
    parser.add_argument("--output", default=str(OUTPUT), help="record file (default runs/supply_dip.txt)")
    parser.add_argument("--table", default=str(TABLE), help="pulse counts as CSV (default runs/supply_dip.csv)")
    options = parser.parse_args()
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")

    # Check the dwell that the deck holds
    try:
        dwell = deck_parameter(DECK, "dwell")
    except measure.SweepError as error:
        parser.error(str(error))
    if dwell != DWELL:
        parser.error(f"{DECK.name} holds a dwell of {dwell}, the record is written for {DWELL}")

    start = record.begin()
    supplies = {corner: record.corner_conditions(corner)[0] for corner in CORNERS}
    levels = {corner: dip_levels(supplies[corner]) for corner in CORNERS}
    cases = [(corner, edge) for corner in CORNERS for edge in EDGES]

    # Run the dip levels
    runs = {}
    for number, (corner, edge) in enumerate(cases, start=1):
        arguments = [
            record.CONFIG, BENCH,
            "--corner", corner,
            "--samples", "0",
            "-j", str(options.jobs),
            "--at", "dip=" + ",".join(f"{level:g}" for level in levels[corner]),
            "--at", f"edge={edge}",
            "--out", f"build/sweeps/supply_dip/{corner}.{edge}",
        ]
        label = record.rate_label(float(edge))
        record.log(PROGRAM, f"[{number}/{len(cases)}] {corner}, edges {label}, {len(levels[corner])} dip levels")
        runs[corner, edge] = record.signoff_sim(arguments)
        run = runs[corner, edge]
        record.log(PROGRAM, f"[{number}/{len(cases)}] exit code {run.code}, {run.seconds:.0f} s")

    # Read the pulse counts
    outcomes = {}
    failures = {}
    for corner, edge in cases:
        outcomes[corner, edge], failures[corner, edge] = case_outcomes(runs[corner, edge], corner, edge, levels[corner])
        for level, reason in failures[corner, edge].items():
            record.log(PROGRAM, f"{corner}, edges {edge} V/s, dip {level:g} V: {reason}")

    # Say which levels were left out
    left_out = {corner: [level for level in LEVELS if level not in levels[corner]] for corner in CORNERS}
    if any(left_out.values()):
        scope = " ".join(
            f"At {corner} ({supplies[corner]:g} V) the levels {', '.join(f'{level:.1f}' for level in left_out[corner])} V "
            "are left out."
            for corner in CORNERS
            if left_out[corner]
        )
    else:
        scope = (
            f"No level of the sweep reaches the lowest corner supply, {min(supplies.values()):g} V, "
            "so every corner runs every level."
        )

    # Find the highest level with a second pulse
    summary = [
        "## Second pulse after a short dip",
        "",
        f"The deck rises at 10 V/ms, holds 100 us, falls to the dip level at the edge rate, holds it for 2 us, "
        "rises back to VDD at the same rate and holds 30 us. Each corner and edge rate is one signoff sim call "
        f"with --samples 0 over the dip levels {LEVELS[0]:.1f} to {LEVELS[-1]:.1f} V in steps of 0.2 V. "
        f"A level at or above a corner's VDD makes no dip and is left out at that corner. {scope}",
        "",
        "benches/pulses.py counts reset pulses from VDD = 1.0 V up, so pulses = 2 means a second pulse after "
        "the dip. The level given is the highest dip level whose run gives pulses = 2. A run that ends inside "
        "a pulse gives no figures and counts as no second pulse. A failed run is written as failed and carries "
        "no number.",
        "",
        "| Corner | VDD | Edges | Highest level with a second pulse | Monotonic | First level without one | Levels run | Runs failed |",
        "|---|---|---|---|---|---|---|---|",
    ]
    notes = []
    for corner, edge in cases:
        label = record.rate_label(float(edge))
        unknown = len(failures[corner, edge])
        start_cells = f"| {corner} | {supplies[corner]:g} V | {label} |"
        if not outcomes[corner, edge]:
            summary.append(f"{start_cells} not found | | | {len(levels[corner])} | {unknown} |")
            continue
        result = measure.rearm_level(outcomes[corner, edge])
        summary.append(
            f"{start_cells} {volts(result.level)} | {'yes' if result.monotonic else 'no'} | "
            f"{volts(result.first_miss)} | {len(levels[corner])} | {unknown} |"
        )
        if not result.monotonic:
            notes.append(
                f"At {corner} with {label} edges the second pulse is not monotonic in the dip level. The first "
                f"level without one is {volts(result.first_miss)}, and levels up to {volts(result.level)} give one again."
            )
        if result.first_miss is None and result.level is not None:
            notes.append(f"At {corner} with {label} edges every level gives a second pulse.")
        if unknown:
            runs_failed = "1 run" if unknown == 1 else f"{unknown} runs"
            notes.append(f"At {corner} with {label} edges {runs_failed} failed, so the level found is uncertain.")
    if notes:
        summary += ["", *notes]

    # Tabulate the pulse counts
    summary += [
        "",
        "## Pulses by dip level",
        "",
        "| Dip (V) | " + " | ".join(f"{corner} {record.rate_label(float(edge))}" for corner, edge in cases) + " |",
        "|---" * (len(cases) + 1) + "|",
    ]
    for level in LEVELS:
        cells = [pulse_cell(level, levels[corner], outcomes[corner, edge], failures[corner, edge]) for corner, edge in cases]
        summary.append(f"| {level:.1f} | " + " | ".join(cells) + " |")

    # Write the record and the table
    command = f"make supply-dip, which runs python3 {' '.join(sys.argv)}"
    lines = record.header("# Second reset pulse after a short supply dip", command, start, runs.values(), summary)
    lines += ["## Runs", ""]
    for corner, edge in cases:
        lines += [f"### {corner}, edges {record.rate_label(float(edge))}", "", *record.transcript(runs[corner, edge]), ""]
    record.write(Path(options.output), lines)
    table = Path(options.table)
    table.parent.mkdir(parents=True, exist_ok=True)
    with open(table, "w", newline="", encoding="utf-8") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for corner, edge in cases:
            writer.writerows(csv_rows(corner, edge, dwell, levels[corner], outcomes[corner, edge], failures[corner, edge]))
    record.log(PROGRAM, f"wrote {options.output} and {options.table}")

    unfinished = sum(len(reasons) for reasons in failures.values())
    if unfinished:
        record.log(PROGRAM, f"{unfinished} runs did not finish")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
