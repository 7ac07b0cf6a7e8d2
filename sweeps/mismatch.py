#!/usr/bin/env python3
"""Mismatch samples at the extreme corners"""

import argparse
import sys
from pathlib import Path

import measure
import record

PROGRAM = "mismatch"
OUTPUT = record.ROOT / "runs" / "mismatch.txt"
SAMPLES = 40
CORNERS = ("ss_cold", "ff_hot")
BOD_CORNERS = ("tt", "ss_cold", "ff_hot")

# bench, the row of its window, the sweep row that holds each sample, its figure and corners
BENCHES = (
    ("ramp_10vms", "threshold_10vms", "threshold_10vms_samples", "vrel", CORNERS),
    ("ramp_slow", "threshold_0p25vms", "threshold_0p25vms_samples", "vrel", CORNERS),
    ("brownout_slow", "bod_level", "bod_level_samples", "vbod", BOD_CORNERS),
)


def folder(bench, corner):
    return f"build/sweeps/mismatch/{corner}.{bench}"


def main():
    parser = argparse.ArgumentParser(description="Run the mismatch samples at the extreme corners, and of the brown-out level at three corners")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time (default 2)")
    parser.add_argument("--output", default=str(OUTPUT), help="record file (default runs/mismatch.txt)")
    options = parser.parse_args()
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")

    start = record.begin()
    cases = [(bench, corner) for bench, _, _, _, corners in BENCHES for corner in corners]
    windows = {bench: record.window(row) for bench, row, _, _, _ in BENCHES}
    rows = {bench: sample_row for bench, _, sample_row, _, _ in BENCHES}
    figures = {bench: figure for bench, _, _, figure, _ in BENCHES}

    # Run the samples
    runs = {}
    for number, (bench, corner) in enumerate(cases, start=1):
        arguments = [
            record.CONFIG, bench,
            "--corner", corner,
            "--samples", str(SAMPLES),
            "-j", str(options.jobs),
            "--out", folder(bench, corner),
        ]
        record.log(PROGRAM, f"[{number}/{len(cases)}] {bench} at {corner}, {SAMPLES} samples")
        runs[bench, corner] = record.signoff_sim(arguments)
        run = runs[bench, corner]
        record.log(PROGRAM, f"[{number}/{len(cases)}] exit code {run.code}, {run.seconds:.0f} s")

    # Read each sample's release
    values = {}
    problems = {}
    for bench, corner in cases:
        table = record.ROOT / folder(bench, corner) / "spec" / "values.csv"
        try:
            values[bench, corner] = measure.read_samples(table, rows[bench], corner, SAMPLES)
        except measure.SweepError as error:
            problems[bench, corner] = str(error).replace(f"{record.ROOT}/", "")
            record.log(PROGRAM, f"{bench} at {corner}: {error}")

    # Summarise the extremes
    summary = [
        "## Extremes",
        "",
        f"Each case runs the {SAMPLES} mismatch samples (seeds 1 to {SAMPLES}) that the row threshold_sigma "
        "runs at tt. The figure is the release threshold vrel for the ramp benches and the brown-out level "
        "vbod for brownout_slow, whose window is the row bod_level. The margin is the distance from the "
        "nearer extreme to its edge of the window, negative where a sample lies outside.",
        "",
        "| Bench | Figure | Corner | Window (V) | Lowest (V) | Sample | Highest (V) | Sample | Sigma (mV) | Margin (mV) | Nearer edge (V) | Every sample inside |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for bench, corner in cases:
        bottom, top = windows[bench]
        if (bench, corner) in problems:
            summary.append(f"| {bench} | {figures[bench]} | {corner} | {bottom:g} to {top:g} | not read: {problems[bench, corner]} | | | | | | | |")
            continue
        (low_sample, lowest), (high_sample, highest) = measure.spread(values[bench, corner])
        margin, edge = measure.window_margin(lowest, highest, bottom, top)
        inside = "yes" if margin >= 0 else "no"
        sigma = measure.sigma(list(values[bench, corner].values()))
        summary.append(
            f"| {bench} | {figures[bench]} | {corner} | {bottom:g} to {top:g} | {lowest:.6g} | {low_sample} | "
            f"{highest:.6g} | {high_sample} | {sigma * 1e3:.1f} | {margin * 1e3:+.1f} | {edge:g} | {inside} |"
        )

    # Write the record
    command = f"make mismatch, which runs python3 {' '.join(sys.argv)}"
    lines = record.header("# Mismatch samples at the extreme corners", command, start, runs.values(), summary)
    lines += ["## Runs", ""]
    for bench, corner in cases:
        lines += [f"### {bench} at {corner}", "", *record.transcript(runs[bench, corner]), ""]
        if (bench, corner) in values:
            lines += [f"Row {rows[bench]} of {folder(bench, corner)}/spec/values.csv:", ""]
            lines += [f"| Sample | {figures[bench]} (V) |", "|---|---|"]
            lines += [f"| {sample} | {value:.7g} |" for sample, value in values[bench, corner].items()]
            lines.append("")
    record.write(Path(options.output), lines)
    record.log(PROGRAM, f"wrote {options.output}")

    if problems:
        record.log(PROGRAM, f"{len(problems)} cases gave no full set of samples")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
