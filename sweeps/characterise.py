#!/usr/bin/env python3
"""Datasheet characterisation"""

import argparse
import csv
import io
import re
import sys
from pathlib import Path

import record

PROGRAM = "characterise"
OUTPUT = record.ROOT / "runs" / "characteristics.txt"
TABLE = record.ROOT / "runs" / "characteristics.csv"
GDS = record.ROOT / "build" / "gds" / "por.gds"
CORNERS = "tt,ss_cold,ff_hot"
SIGMA_ROW = "threshold_sigma"
SIGMA_SAMPLES = 40

# Bench, corners and the figures that the datasheet reads
CASES = (
    ("model", CORNERS, ("vth", "t_rel_ns", "v_hold", "v_rearm", "t_rearm_us", "v_bod", "t_bod_us",
                        "release_transistors", "release_model", "error")),
    ("glitch", CORNERS, ("pulses",)),
    ("rearm", CORNERS, ("pulses", "vrel")),
    ("power_cycle", CORNERS, ("pulses",)),
    ("brownout", CORNERS, ("pulses", "bod_delay")),
    ("brownout_slow", CORNERS, ("vrel", "vbod", "hyst")),
    ("idle", "tt", ("idd",)),
)
ROW_VALUE = re.compile(r"row (\S+), (?:met|missed)(?: on [^:]+)?: (\S+) ")
COLUMNS = ("bench", "corner", "figure", "value", "source")


class CharacterisationError(Exception):
    pass


def case_figures(run, bench, corners, names):
    """Rows of (bench, corner, figure, value) from one signoff sim, or the reason it gives none."""
    try:
        lines = record.run_lines(run.stdout, bench)
    except ValueError as error:
        raise CharacterisationError(str(error))
    wanted = corners.split(",")
    found = {}
    for line in lines:
        if line.settings:
            raise CharacterisationError(f"{bench}: unexpected settings in {line}")
        if line.corner in found:
            raise CharacterisationError(f"{bench}: corner {line.corner} given twice")
        if line.kind != "figures":
            raise CharacterisationError(f"{bench} at {line.corner}: {line.text}")
        try:
            found[line.corner] = record.figures(line.text)
        except ValueError as error:
            raise CharacterisationError(f"{bench} at {line.corner}: {error}")
    rows = []
    for corner in wanted:
        if corner not in found:
            raise CharacterisationError(f"{bench}: no run line at {corner}")
        for name in names:
            text = found[corner].get(name)
            if text is None:
                raise CharacterisationError(f"{bench} at {corner}: no figure {name}")
            try:
                value = float(text)
            except ValueError:
                raise CharacterisationError(f"{bench} at {corner}: {name}={text} is not a number")
            rows.append((bench, corner, name, value))
    return rows


def sigma_figure(run):
    """The threshold sigma that signoff judged, from its row line."""
    values = [match[2] for match in map(ROW_VALUE.match, run.stdout) if match and match[1] == SIGMA_ROW]
    if len(values) != 1:
        raise CharacterisationError(f"{len(values)} lines of row {SIGMA_ROW}, one expected")
    try:
        return float(values[0])
    except ValueError:
        raise CharacterisationError(f"row {SIGMA_ROW}: {values[0]} is not a number")


def drawn_area():
    """Width, height and area of the drawn macro's bounding box, in um."""
    try:
        import klayout.db as db
    except ImportError:
        raise CharacterisationError("the klayout module is missing")
    if not GDS.is_file():
        raise CharacterisationError(f"{GDS} is missing; run make gds first")
    layout = db.Layout()
    layout.read(str(GDS))
    cell = layout.cell("por")
    if cell is None:
        raise CharacterisationError(f"{GDS} has no cell por")
    box = cell.dbbox()
    return box.width(), box.height(), box.width() * box.height()


def table_text(rows):
    handle = io.StringIO()
    writer = csv.writer(handle, lineterminator="\n")
    writer.writerow(COLUMNS)
    for bench, corner, name, value in rows:
        writer.writerow((bench, corner, name, f"{value:.7g}", "extracted layout" if bench != "layout" else "drawn layout"))
    return handle.getvalue()


def main():
    parser = argparse.ArgumentParser(description="Run the datasheet's figures and record them")
    parser.add_argument("--jobs", type=int, default=3, help="simulations at a time (default 3)")
    parser.add_argument("--output", default=str(OUTPUT), help="record file (default runs/characteristics.txt)")
    parser.add_argument("--table", default=str(TABLE), help="figures as CSV (default runs/characteristics.csv)")
    options = parser.parse_args()
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")

    start = record.begin()
    runs = []
    rows = []
    failures = []

    # Run the benches
    for bench, corners, names in CASES:
        record.log(PROGRAM, f"running {bench} at {corners}")
        run = record.signoff_sim([record.CONFIG, bench, "--corner", corners, "--samples", "0", "-j", str(options.jobs),
                                  "--out", f"build/sweeps/characterise/{bench}"])
        runs.append(run)
        try:
            rows += case_figures(run, bench, corners, names)
        except CharacterisationError as error:
            failures.append(str(error))
            record.log(PROGRAM, f"failed: {error}")

    # Run the mismatch samples
    record.log(PROGRAM, f"running ramp_10vms with {SIGMA_SAMPLES} mismatch samples at tt")
    run = record.signoff_sim([record.CONFIG, "ramp_10vms", "--corner", "tt", "--samples", str(SIGMA_SAMPLES),
                              "-j", str(options.jobs), "--out", "build/sweeps/characterise/sigma"])
    runs.append(run)
    try:
        rows.append(("ramp_10vms", "tt", "vrel_sigma", sigma_figure(run)))
    except CharacterisationError as error:
        failures.append(str(error))
        record.log(PROGRAM, f"failed: {error}")

    # Measure the drawn area
    try:
        width, height, area = drawn_area()
        rows += [("layout", "none", "width_um", width), ("layout", "none", "height_um", height),
                 ("layout", "none", "area_um2", area)]
    except CharacterisationError as error:
        failures.append(str(error))

    # Write the record
    command = f"make characterise, which runs python3 sweeps/characterise.py --jobs {options.jobs}"
    notes = [
        "## Scope",
        "",
        "Each bench runs once a corner with --samples 0, except the threshold sigma, which is signoff's row "
        f"{SIGMA_ROW} over {SIGMA_SAMPLES} mismatch samples at tt. The area is the bounding box of the drawn cell "
        "in build/gds/por.gds. runs/characteristics.csv holds the figures for doc/datasheet.py.",
        "",
        "## Failures",
        "",
        *([f"- {failure}" for failure in failures] or ["None."]),
        "",
        "## Runs",
        "",
    ]
    lines = record.header("# Datasheet characterisation of the power-on reset", command, start, runs, notes)
    for run in runs:
        lines += record.transcript(run) + [""]
    record.write(Path(options.output), lines)
    Path(options.table).write_text(table_text(rows), encoding="utf-8")
    record.log(PROGRAM, f"wrote {options.output} and {options.table}")
    if failures:
        record.log(PROGRAM, f"{len(failures)} failures")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
