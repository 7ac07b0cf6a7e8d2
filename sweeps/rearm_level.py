#!/usr/bin/env python3
"""Re-arm level sweep"""

import argparse
import math
import re
import sys
from pathlib import Path

import measure
import record

PROGRAM = "rearm-level"
OUTPUT = record.ROOT / "runs" / "rearm_level.txt"
BENCH = "rearm_level"
CORNERS = ("tt", "ss_cold", "ff_hot")
DWELLS = ("100u", "1m")
LEVELS = tuple(round(step * 0.05, 2) for step in range(25))
WHOLE = re.compile(r"\d+")


def same_setting(text, wanted):
    """Whether a setting as signoff printed it is the one asked for, by number where both are numbers."""
    if text is None:
        return False
    if text == wanted:
        return True
    try:
        printed, asked = float(text), float(wanted)
    except ValueError:
        return False
    return math.isclose(printed, asked, rel_tol=1e-9, abs_tol=1e-12)


def sweep_outcomes(lines, corner, value, levels, setting="dwell"):
    """Pulse count of each dip level (None without figures), and the levels whose run failed."""
    outcomes = {}
    failures = {}
    found = {}
    for line in lines:
        if line.corner != corner or not same_setting(line.settings.get(setting), value):
            continue
        try:
            dip = float(line.settings["dip"])
        except (KeyError, ValueError):
            raise measure.SweepError(f"run line without a dip level: {line}")
        matches = [level for level in levels if abs(level - dip) < 1e-9]
        if not matches:
            raise measure.SweepError(f"dip {dip:g} V was not asked for")
        if matches[0] in found:
            raise measure.SweepError(f"dip {dip:g} V at {corner}, {value} given twice")
        found[matches[0]] = line

    for level in levels:
        line = found.get(level)
        if line is None:
            failures[level] = "no run line"
        elif line.kind == "no figures":
            outcomes[level] = None
        elif line.kind == "failed":
            failures[level] = line.text
        else:
            try:
                pulses = record.figures(line.text).get("pulses")
            except ValueError:
                pulses = None
            if pulses is None or not WHOLE.fullmatch(pulses):
                failures[level] = f"no whole pulse count in: {line.text}"
            else:
                outcomes[level] = int(pulses)
    return outcomes, failures


def volts(level):
    return "none" if level is None else f"{level:.2f} V"


def main():
    parser = argparse.ArgumentParser(description="Sweep the dip level of a second power-up")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time (default 2)")
    parser.add_argument("--output", default=str(OUTPUT), help="record file (default runs/rearm_level.txt)")
    options = parser.parse_args()
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")

    start = record.begin()
    cases = [(corner, dwell) for corner in CORNERS for dwell in DWELLS]
    levels = ",".join(f"{level:g}" for level in LEVELS)

    # Run the dip levels
    runs = {}
    for number, (corner, dwell) in enumerate(cases, start=1):
        arguments = [
            record.CONFIG, BENCH,
            "--corner", corner,
            "--samples", "0",
            "-j", str(options.jobs),
            "--at", f"dip={levels}",
            "--at", f"dwell={dwell}",
            "--out", f"build/sweeps/rearm_level/{corner}.{dwell}",
        ]
        record.log(PROGRAM, f"[{number}/{len(cases)}] {corner}, dwell {dwell}, {len(LEVELS)} dip levels")
        runs[corner, dwell] = record.signoff_sim(arguments)
        run = runs[corner, dwell]
        record.log(PROGRAM, f"[{number}/{len(cases)}] exit code {run.code}, {run.seconds:.0f} s")

    # Read the pulse counts
    outcomes = {}
    failures = {}
    for corner, dwell in cases:
        try:
            lines = record.run_lines(runs[corner, dwell].stdout, BENCH)
            outcomes[corner, dwell], failures[corner, dwell] = sweep_outcomes(lines, corner, dwell, LEVELS)
        except (ValueError, measure.SweepError) as error:
            outcomes[corner, dwell] = {}
            failures[corner, dwell] = {level: str(error) for level in LEVELS}
        for level, reason in failures[corner, dwell].items():
            record.log(PROGRAM, f"{corner}, dwell {dwell}, dip {level:g} V: {reason}")

    # Find the re-arm levels
    summary = [
        "## Re-arm level",
        "",
        "The deck rises at 10 V/ms, holds 200 us, falls at 1 V/us to the dip level, holds it for the dwell, "
        "rises again at 10 V/ms and holds 300 us. The re-arm level is the highest dip level whose run gives "
        "pulses = 2. A run that ends inside a pulse gives no figures and is no re-arm.",
        "",
        "| Corner | Dwell | Re-arm level | Monotonic | Highest re-arm below the first miss | First miss | Levels not run |",
        "|---|---|---|---|---|---|---|",
    ]
    notes = []
    for corner, dwell in cases:
        unknown = len(failures[corner, dwell])
        if not outcomes[corner, dwell]:
            summary.append(f"| {corner} | {dwell} | not found | | | | {unknown} |")
            continue
        result = measure.rearm_level(outcomes[corner, dwell])
        summary.append(
            f"| {corner} | {dwell} | {volts(result.level)} | {'yes' if result.monotonic else 'no'} | "
            f"{volts(result.below_first_miss)} | {volts(result.first_miss)} | {unknown} |"
        )
        if not result.monotonic:
            notes.append(
                f"At {corner} with a {dwell} dwell the re-arm is not monotonic in the dip level. It misses "
                f"at {volts(result.first_miss)} and re-arms again up to {volts(result.level)}."
            )
        if result.first_miss is None and result.level is not None:
            notes.append(f"At {corner} with a {dwell} dwell every level re-arms, so the re-arm level is the top of the sweep or above.")
        if unknown:
            notes.append(f"At {corner} with a {dwell} dwell {unknown} levels did not run, so the level found is uncertain.")
    if notes:
        summary += ["", *notes]

    # Tabulate the pulse counts
    summary += [
        "",
        "## Pulses by dip level",
        "",
        "| Dip (V) | " + " | ".join(f"{corner} {dwell}" for corner, dwell in cases) + " |",
        "|---" * (len(cases) + 1) + "|",
    ]
    for level in LEVELS:
        cells = []
        for case in cases:
            if level in failures[case]:
                cells.append("failed")
            elif outcomes[case][level] is None:
                cells.append("no figures")
            else:
                cells.append(str(outcomes[case][level]))
        summary.append(f"| {level:.2f} | " + " | ".join(cells) + " |")

    # Write the record
    command = f"make rearm-level, which runs python3 {' '.join(sys.argv)}"
    lines = record.header("# Re-arm level of the power-on reset", command, start, runs.values(), summary)
    lines += ["## Runs", ""]
    for corner, dwell in cases:
        lines += [f"### {corner}, dwell {dwell}", "", *record.transcript(runs[corner, dwell]), ""]
    record.write(Path(options.output), lines)
    record.log(PROGRAM, f"wrote {options.output}")

    unfinished = sum(len(reasons) for reasons in failures.values())
    if unfinished:
        record.log(PROGRAM, f"{unfinished} runs did not finish")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
