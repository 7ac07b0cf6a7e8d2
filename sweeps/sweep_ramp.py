#!/usr/bin/env python3
"""Release against ramp rate"""

import argparse
import sys
from pathlib import Path

import measure
import record

PROGRAM = "sweep-ramp"
OUTPUT = record.ROOT / "runs" / "sweep_ramp.txt"
TABLE = record.ROOT / "runs" / "sweep_ramp.csv"
CORNERS = ("tt", "ss_cold", "ff_hot")
BENCHES = (
    "ramp_1vns", "ramp_1vus", "ramp_500vms", "ramp_200vms", "ramp_100vms", "ramp_50vms", "ramp_20vms", "ramp_10vms",
    "power_up", "ramp_slow", "ramp_0p1vms",
)
FIGURES = (("vrel", "Release threshold (V)"), ("width", "Pulse width (us)"), ("pulses", "Reset pulses"))


def folder(bench):
    return f"build/sweeps/sweep_ramp/{bench}"


def bench_points(bench, rate, run, cells, corners):
    """One point per corner of a bench's call, with its supply and temperature."""
    found = record.releases(run, bench, [(corner, {}) for corner in corners])
    points = []
    for corner, outcome in zip(corners, found):
        vdd, temp = record.corner_conditions(corner)
        points.append(measure.SweepPoint(
            bench, rate, corner, temp, vdd, outcome.status, outcome.pulses, outcome.vrel, outcome.width,
            run.code, outcome.reason, cells,
        ))
    return points


def tables(points, benches, corners):
    """A table per figure, ramps down and corners across."""
    by_case = {(point.ramp, point.corner): point for point in points}
    heading = ["Ramp"]
    for corner in corners:
        point = by_case[benches[0], corner]
        heading.append(f"{corner} ({point.vdd:g} V, {point.temp:g} C)")
    lines = []
    for figure, title in FIGURES:
        rows = []
        for bench in benches:
            label = f"{bench}, {record.rate_label(by_case[bench, corners[0]].slew)}"
            rows.append((label, [record.figure_cell(by_case[bench, corner], figure) for corner in corners]))
        lines += ["", f"## {title}", "", *record.figure_table(heading, rows)]
    return lines


def failures(points):
    """The runs without figures, with signoff's reason."""
    missing = [point for point in points if point.status != "measured"]
    if not missing:
        return []
    rows = [(point.ramp, [point.corner, point.status, point.reason.replace("|", "/")]) for point in missing]
    return ["", "## Runs without figures", "", *record.figure_table(["Bench", "Corner", "Outcome", "Reason"], rows)]


def main():
    parser = argparse.ArgumentParser(description="Run the ramp benches at tt, ss_cold and ff_hot")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time (default 2)")
    parser.add_argument("--output", default=str(OUTPUT), help="record file (default runs/sweep_ramp.txt)")
    parser.add_argument("--table", default=str(TABLE), help="figures as CSV (default runs/sweep_ramp.csv)")
    options = parser.parse_args()
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")

    start = record.begin()
    rates = {bench: record.ramp_rate(bench) for bench in BENCHES}

    # Run each bench at the three corners
    runs = {}
    for number, bench in enumerate(BENCHES, start=1):
        arguments = [
            record.CONFIG, bench,
            "--corner", ",".join(CORNERS),
            "--samples", "0",
            "-j", str(options.jobs),
            "--out", folder(bench),
        ]
        record.log(PROGRAM, f"[{number}/{len(BENCHES)}] {bench}, {record.rate_label(rates[bench])}, at {', '.join(CORNERS)}")
        runs[bench] = record.signoff_sim(arguments)
        run = runs[bench]
        record.log(PROGRAM, f"[{number}/{len(BENCHES)}] exit code {run.code}, {run.seconds:.0f} s")

    # Read the releases
    points = []
    for bench in BENCHES:
        cells = record.deck_cells(folder(bench)) if runs[bench].code is not None else ""
        points += bench_points(bench, rates[bench], runs[bench], cells, CORNERS)
    for point in points:
        if point.status != "measured":
            record.log(PROGRAM, f"{point.ramp} at {point.corner}: {point.status}, {point.reason}")
    cells = sorted({point.netlist for point in points if point.netlist})

    # Write the record and the table
    notes = [
        "## Scope",
        "",
        f"Each bench runs once at {', '.join(CORNERS[:-1])} and {CORNERS[-1]} with --samples 0, in one "
        "signoff sim call per bench. The decks include the macro as their cells.spice names it: "
        f"{', '.join(cells) or 'no deck was written'}. vrel is VDD at the first release of RST, and the width "
        "runs from the start of the reset pulse to that release, both as benches/pulses.py measures them from "
        "VDD = 1.0 V up. A run that failed or printed no figures is written as such and carries no number.",
        "",
        "At 1 V/ns the supply settles long before the starved chain releases RST, and at 1 V/us it has nearly "
        "settled, so vrel at these two ramps follows the pulse width and not the trip point. ramp_1vns also "
        "runs at -40 C at each corner for its row width_1vns_ff_cold. Those runs stand in the transcripts and "
        f"are left out of the tables and of {Path(options.table).name}.",
        "",
        "The ramps from 500 V/ms down to 20 V/ms fill the change between these two and the slow ramps. They are "
        "benches of sweeps/sweeps.toml alone, with their decks in sweeps/, and no sign-off row judges them.",
        *tables(points, BENCHES, CORNERS),
        *failures(points),
    ]
    command = f"make sweep-ramp, which runs python3 {' '.join(sys.argv)}"
    lines = record.header("# Release threshold and pulse width against ramp rate", command, start, runs.values(), notes)
    transcripts = {bench: runs[bench] for bench in BENCHES}
    return record.finish_sweep(PROGRAM, lines, transcripts, points, Path(options.output), Path(options.table))


if __name__ == "__main__":
    sys.exit(main())
