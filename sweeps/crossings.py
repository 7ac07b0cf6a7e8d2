#!/usr/bin/env python3
"""Crossing corner runs"""

import argparse
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import record

PROGRAM = "crossings"
OUTPUT = record.ROOT / "runs" / "crossings.txt"
CORNERS = ("ss_hot", "ff_cold_3v0", "ff_cold_3v6", "ff_hot_rhigh_bcs", "ss_cold_rhigh_wcs", "tt_cold", "tt_hot")
BENCHES = (
    "power_up", "ramp_1vns", "ramp_1vus", "ramp_10vms", "ramp_slow", "ramp_0p1vms",
    "glitch", "rearm", "power_cycle", "brownout", "brownout_slow",
)
TROUGHS = "glitch_troughs"
TROUGH_ROW = "glitch_phases"


def trough_phases():
    with open(record.ROOT / "signoff" / "por.toml", "rb") as handle:
        configuration = tomllib.load(handle)
    for spec in configuration.get("spec", []):
        if spec.get("name") == TROUGH_ROW:
            return len(spec["at"]["phase"])
    raise RuntimeError(f"signoff/por.toml: no row {TROUGH_ROW}")


def arguments(bench, corner, jobs):
    return [
        record.CONFIG, bench,
        "--corner", corner,
        "--samples", "0",
        "-j", str(jobs),
        "--out", f"build/sweeps/crossings/{corner}.{bench}",
    ]


def main():
    parser = argparse.ArgumentParser(description="Run the benches at the crossing corners")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time (default 2)")
    parser.add_argument("--output", default=str(OUTPUT), help="record file (default runs/crossings.txt)")
    options = parser.parse_args()
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")

    start = record.begin()
    phases = trough_phases()
    cases = [(corner, bench) for corner in CORNERS for bench in (*BENCHES, TROUGHS)]
    runs = {}
    total = len(cases)

    def run_case(case, jobs):
        corner, bench = case
        runs[case] = record.signoff_sim(arguments(bench, corner, jobs))
        run = runs[case]
        record.log(PROGRAM, f"[{len(runs)}/{total}] {bench} at {corner}: exit code {run.code}, {run.seconds:.0f} s")

    # Run the single-run cases side by side, each in its own folder
    record.log(PROGRAM, f"{total} cases, {options.jobs} simulations at a time, from {start.commit}")
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = [pool.submit(run_case, case, 1) for case in cases if case[1] != TROUGHS]
        for future in futures:
            future.result()

    # Run the trough phases one case at a time, the phases side by side
    for case in cases:
        if case[1] == TROUGHS:
            run_case(case, options.jobs)

    # Judge which runs finished
    status = {}
    for corner, bench in cases:
        expected = phases if bench == TROUGHS else 1
        status[corner, bench] = record.completed(runs[corner, bench], bench, expected)

    # Write the record
    notes = [
        "## Scope",
        "",
        f"Each bench runs once at each crossing corner with --samples 0. Rows are judged by signoff at "
        f"the corner named, in place of each row's own corners, and a row with a sweep of its own adds "
        f"its runs to the case. {TROUGHS} runs at all {phases} phases "
        f"of its row {TROUGH_ROW}, because a release inside a trough can hide at any one phase. Its "
        f"runs go two at a time, so each corner's {phases} phases take about as long as {phases // 2} single runs, "
        "which a run outside CI affords.",
        "",
        "The bench idle is left out. Its one row, the standing current, holds at 3.3 V, 27 C and typical "
        "process alone, so no crossing corner bears on it. ramp_0p1vms is kept, although its row is a "
        "stretch row, since its release can leave the window as the others can.",
        "",
        "## Cases",
        "",
        "| Corner | Bench | Exit code | Time (s) | Runs finished |",
        "|---|---|---|---|---|",
    ]
    for corner, bench in cases:
        run = runs[corner, bench]
        done, reason = status[corner, bench]
        notes.append(f"| {corner} | {bench} | {run.code} | {run.seconds:.0f} | {'yes' if done else 'no, ' + reason} |")
    command = f"make crossings, which runs python3 {' '.join(sys.argv)}"
    lines = record.header("# Crossing corners of the power-on reset", command, start, runs.values(), notes)
    lines += ["## Runs", ""]
    for corner, bench in cases:
        lines += [f"### {bench} at {corner}", "", *record.transcript(runs[corner, bench]), ""]
    record.write(Path(options.output), lines)
    record.log(PROGRAM, f"wrote {options.output}")

    # Fail only for runs that did not finish
    unfinished = [f"{bench} at {corner}" for (corner, bench), (done, _) in status.items() if not done]
    if unfinished:
        record.log(PROGRAM, f"{len(unfinished)} cases did not finish: {', '.join(unfinished)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
