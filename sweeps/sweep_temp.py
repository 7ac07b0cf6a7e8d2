#!/usr/bin/env python3
"""Release against temperature"""

import argparse
import sys
from pathlib import Path

import measure
import record

PROGRAM = "sweep-temp"
OUTPUT = record.ROOT / "runs" / "sweep_temp.txt"
TABLE = record.ROOT / "runs" / "sweep_temp.csv"
CORNER = "tt"
BENCHES = ("ramp_10vms", "ramp_1vns")
TEMPERATURES = (-40, 0, 27, 85, 125)
FIGURES = (("vrel", "Release threshold (V)"), ("width", "Pulse width (us)"), ("pulses", "Reset pulses"))


def folder(bench):
    return f"build/sweeps/sweep_temp/{CORNER}.{bench}"


def bench_points(bench, rate, run, cells, temperatures):
    """One point per temperature of a bench's call at the corner."""
    found = record.releases(run, bench, [(CORNER, {"temp": temp}) for temp in temperatures])
    vdd, _ = record.corner_conditions(CORNER)
    points = []
    for temp, outcome in zip(temperatures, found):
        points.append(measure.SweepPoint(
            bench, rate, CORNER, float(temp), vdd, outcome.status, outcome.pulses, outcome.vrel, outcome.width,
            run.code, outcome.reason, cells,
        ))
    return points


def tables(points, benches, temperatures):
    """A table per figure, temperatures down and benches across."""
    by_case = {(point.ramp, point.temp): point for point in points}
    heading = ["Temperature (C)"]
    for bench in benches:
        heading.append(f"{bench}, {record.rate_label(by_case[bench, temperatures[0]].slew)}")
    lines = []
    for figure, title in FIGURES:
        rows = []
        for temp in temperatures:
            rows.append((f"{temp:g}", [record.figure_cell(by_case[bench, temp], figure) for bench in benches]))
        lines += ["", f"## {title}", "", *record.figure_table(heading, rows)]
    return lines


def failures(points):
    """The runs without figures, with signoff's reason."""
    missing = [point for point in points if point.status != "measured"]
    if not missing:
        return []
    rows = [(point.ramp, [f"{point.temp:g}", point.status, point.reason.replace("|", "/")]) for point in missing]
    return ["", "## Runs without figures", "", *record.figure_table(["Bench", "Temperature (C)", "Outcome", "Reason"], rows)]


def main():
    parser = argparse.ArgumentParser(description="Run ramp_10vms and ramp_1vns at tt from -40 C to 125 C")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time (default 2)")
    parser.add_argument("--output", default=str(OUTPUT), help="record file (default runs/sweep_temp.txt)")
    parser.add_argument("--table", default=str(TABLE), help="figures as CSV (default runs/sweep_temp.csv)")
    options = parser.parse_args()
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")

    start = record.begin()
    rates = {bench: record.ramp_rate(bench) for bench in BENCHES}
    temperatures = ",".join(f"{temp:g}" for temp in TEMPERATURES)

    # Run each bench at the five temperatures
    runs = {}
    for number, bench in enumerate(BENCHES, start=1):
        arguments = [
            record.CONFIG, bench,
            "--corner", CORNER,
            "--samples", "0",
            "-j", str(options.jobs),
            "--at", f"temp={temperatures}",
            "--out", folder(bench),
        ]
        record.log(PROGRAM, f"[{number}/{len(BENCHES)}] {bench} at {CORNER}, {temperatures} C")
        runs[bench] = record.signoff_sim(arguments)
        run = runs[bench]
        record.log(PROGRAM, f"[{number}/{len(BENCHES)}] exit code {run.code}, {run.seconds:.0f} s")

    # Read the releases
    points = []
    for bench in BENCHES:
        cells = record.deck_cells(folder(bench)) if runs[bench].code is not None else ""
        points += bench_points(bench, rates[bench], runs[bench], cells, TEMPERATURES)
    for point in points:
        if point.status != "measured":
            record.log(PROGRAM, f"{point.ramp} at {point.temp:g} C: {point.status}, {point.reason}")
    cells = sorted({point.netlist for point in points if point.netlist})
    vdd, temp = record.corner_conditions(CORNER)

    # Write the record and the table
    notes = [
        "## Scope",
        "",
        f"Each bench runs at {CORNER} ({vdd:g} V, typical devices and rhigh) with --samples 0 and "
        f"--at temp={temperatures}, in one signoff sim call per bench. The --at sweep replaces the corner's "
        f"{temp:g} C in every run, and signoff names each run line by its temperature. It also stands in for "
        "the -40 C of the row width_1vns_ff_cold, so ramp_1vns runs five times. "
        f"The decks include the macro as their cells.spice names it: {', '.join(cells) or 'no deck was written'}.",
        "",
        "vrel is VDD at the first release of RST, and the width runs from the start of the reset pulse to that "
        "release, both as benches/pulses.py measures them from VDD = 1.0 V up. At 1 V/ns the supply settles "
        "long before the release, so vrel there is the settled supply. A run that failed or printed no figures "
        "is written as such and carries no number.",
        *tables(points, BENCHES, TEMPERATURES),
        *failures(points),
    ]
    command = f"make sweep-temp, which runs python3 {' '.join(sys.argv)}"
    lines = record.header("# Release threshold and pulse width against temperature", command, start, runs.values(), notes)
    transcripts = {f"{bench} at {CORNER}": runs[bench] for bench in BENCHES}
    return record.finish_sweep(PROGRAM, lines, transcripts, points, Path(options.output), Path(options.table))


if __name__ == "__main__":
    sys.exit(main())
