#!/usr/bin/env python3
"""Datasheet plots of the sweeps"""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sweeps"))

import sweep  # noqa: E402

RAMP_TABLE = ROOT / "runs" / "sweep_ramp.csv"
TEMP_TABLE = ROOT / "runs" / "sweep_temp.csv"
DIP_TABLE = ROOT / "runs" / "brownout_dip.csv"
DIP_RECORD = ROOT / "runs" / "brownout_dip.txt"
DOC = ROOT / "doc"
CORNERS = (("tt", "tab:blue"), ("ss_cold", "tab:purple"), ("ff_hot", "tab:red"))
TEMP_CORNER = "tt"
THRESHOLD_BENCH = "ramp_10vms"
WIDTH_BENCH = "ramp_1vns"
WINDOW = (1.4, 2.7)
LEAST_WIDTH_NS = 200
SIZE = (6, 4)
DPI = 100


class PlotError(Exception):
    pass


def log(message):
    print(f"plots: {message}", file=sys.stderr, flush=True)


def caption(points, table):
    """The netlist and the record behind a table, which must be one extracted netlist."""
    netlists = {point.netlist for point in points if point.status == "measured"}
    if len(netlists) != 1:
        raise PlotError(f"{table}: measured on {len(netlists)} netlists: {sorted(netlists)}")
    netlist = netlists.pop()
    if "extracted" not in netlist:
        raise PlotError(f"{table}: not measured on the extracted layout but on {netlist!r}")
    record = table.with_suffix(".txt").relative_to(ROOT)
    return f"Extracted layout ({netlist}), no mismatch. Record: {record}"


def series(points, what, x, y):
    """Measured (x, y) pairs in order of x, telling which runs are left out."""
    for point in points:
        if point.status != "measured":
            log(f"{what}: {point.ramp} at {point.corner}, {point.temp:g} C has {point.status}, left out")
    pairs = sorted((x(point), y(point)) for point in points if point.status == "measured")
    if not pairs:
        raise PlotError(f"{what}: no measured run")
    return [pair[0] for pair in pairs], [pair[1] for pair in pairs]


def draw_window(axes):
    bottom, top = WINDOW
    low, high = axes.get_ylim()
    axes.set_ylim(min(low, bottom - 0.1), max(high, top + 0.15))
    axes.axhspan(bottom, top, color="tab:green", alpha=0.08, linewidth=0)
    for edge in WINDOW:
        axes.axhline(edge, color="tab:green", linestyle="--", linewidth=1)
    axes.text(0.99, top, f"specified window {bottom:g} V to {top:g} V", transform=axes.get_yaxis_transform(),
              ha="right", va="bottom", fontsize=7, color="tab:green")


def save(figure, text, name):
    figure.text(0.01, 0.01, text, fontsize=7, color="dimgray")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path = DOC / name
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    pyplot.close(figure)
    log(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)")


def threshold_ramp(points, text):
    figure, axes = pyplot.subplots(figsize=SIZE)
    for corner, colour in CORNERS:
        chosen = [point for point in points if point.corner == corner]
        rates, volts = series(chosen, f"threshold at {corner}", lambda point: point.slew, lambda point: point.vrel)
        axes.plot(rates, volts, marker="o", color=colour, label=corner)
    draw_window(axes)
    axes.set_xscale("log")
    axes.set_xlabel("Ramp rate (V/s)")
    axes.set_ylabel("VDD at release (V)")
    axes.set_title("Release threshold against ramp rate")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    save(figure, text, "threshold_ramp.png")


def width_ramp(points, text):
    figure, axes = pyplot.subplots(figsize=SIZE)
    for corner, colour in CORNERS:
        chosen = [point for point in points if point.corner == corner]
        rates, widths = series(chosen, f"width at {corner}", lambda point: point.slew, lambda point: point.width * 1e-3)
        axes.plot(rates, widths, marker="o", color=colour, label=corner)
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("Ramp rate (V/s)")
    axes.set_ylabel("Reset pulse width (us)")
    axes.set_title("Reset pulse width against ramp rate")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, text, "width_ramp.png")


def threshold_temp(points, text):
    figure, (left, right) = pyplot.subplots(1, 2, figsize=SIZE)

    # Plot the threshold at 10 V/ms
    chosen = [point for point in points if point.ramp == THRESHOLD_BENCH and point.corner == TEMP_CORNER]
    temps, volts = series(chosen, f"{THRESHOLD_BENCH} threshold", lambda point: point.temp, lambda point: point.vrel)
    left.plot(temps, volts, marker="o", color="tab:blue")
    draw_window(left)
    left.set_xlabel("Temperature (C)")
    left.set_ylabel("VDD at release (V)")
    left.set_title("Release threshold, 10 V/ms", fontsize=10)
    left.grid(True, alpha=0.3)

    # Plot the width at 1 V/ns
    chosen = [point for point in points if point.ramp == WIDTH_BENCH and point.corner == TEMP_CORNER]
    temps, widths = series(chosen, f"{WIDTH_BENCH} width", lambda point: point.temp, lambda point: point.width)
    right.axhline(LEAST_WIDTH_NS, color="tab:green", linestyle="--", linewidth=1)
    right.text(0.99, LEAST_WIDTH_NS, f"least {LEAST_WIDTH_NS} ns", transform=right.get_yaxis_transform(),
               ha="right", va="bottom", fontsize=7, color="tab:green")
    right.plot(temps, widths, marker="o", color="tab:orange")
    right.set_ylim(bottom=0)
    right.set_xlabel("Temperature (C)")
    right.set_ylabel("Reset pulse width (ns)")
    right.set_title("Pulse width, 1 V/ns", fontsize=10)
    right.grid(True, alpha=0.3)

    figure.suptitle(f"Release against temperature at {TEMP_CORNER}", fontsize=11)
    save(figure, text, "threshold_temp.png")


def brownout(points, levels, text):
    """Shortest dip with a second pulse against the floor, with V_bod where the record gives it; the legend's labels."""
    found = sweep.thresholds(points)
    top = sweep.DWELLS[-1] * 1e6
    figure, axes = pyplot.subplots(figsize=(SIZE[0] + 2, SIZE[1]))
    for number, (corner, colour) in enumerate(CORNERS):
        floors = sorted(floor for where, floor in found if where == corner)
        if not floors:
            raise PlotError(f"brown-out dips: no run at {corner}")
        results = {floor: found[corner, floor] for floor in floors}
        for floor in floors:
            if results[floor].outcome == sweep.FAILED:
                log(f"brown-out dip at {corner}, {floor:g} V: {results[floor].reason}, left out")

        # Draw the shortest dips with a gap at each failed floor
        shown = [floor for floor in floors if results[floor].outcome != sweep.NONE]
        dwells = [results[floor].shortest * 1e6 if results[floor].outcome != sweep.FAILED else math.nan
                  for floor in shown]
        axes.plot(shown, dwells, marker="o", color=colour, label=corner)
        below = [floor for floor in shown if results[floor].outcome == sweep.BELOW]
        axes.plot(below, [results[floor].shortest * 1e6 for floor in below], "v", color=colour, markersize=9)

        # Mark the floors without a second pulse above the grid, a row a corner
        quiet = [floor for floor in floors if results[floor].outcome == sweep.NONE]
        axes.plot(quiet, [top * 1.4 ** (number + 1)] * len(quiet), "^", color=colour, markerfacecolor="none")

        # Mark V_bod
        level = levels.get(corner) if levels is not None else None
        if level is None:
            axes.plot([], [], " ", label=f"{corner}: V_bod not in the record")
        else:
            axes.axvline(sum(level) / 2, color=colour, linestyle="--", linewidth=1,
                         label=f"{corner}: V_bod {level[0]:.1f} to {level[1]:.1f} V")

    axes.axhline(top, color="gray", linewidth=0.8)
    axes.plot([], [], "^", color="gray", markerfacecolor="none", label=f"no second pulse up to {top:g} us")
    axes.plot([], [], "v", color="gray", label=f"second pulse at {sweep.DWELLS[0] * 1e6:g} us already")
    axes.set_yscale("log")
    axes.set_ylim(0.5, top * 4)
    axes.set_xlabel("Dip floor (V)")
    axes.set_ylabel("Time at the floor (us)")
    axes.set_title(f"Shortest dip that gives a second reset, {sweep.EDGE} edges")
    axes.grid(True, which="both", alpha=0.3)
    legend = axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1))
    labels = [label.get_text() for label in legend.get_texts()]
    save(figure, text, "brownout_dip.png")
    return labels


def main():
    try:
        ramp = sweep.read_points(RAMP_TABLE)
        temp = sweep.read_points(TEMP_TABLE)
        log(f"read {len(ramp)} runs from {RAMP_TABLE.relative_to(ROOT)} and {len(temp)} from {TEMP_TABLE.relative_to(ROOT)}")
        ramp_text = caption(ramp, RAMP_TABLE)
        temp_text = caption(temp, TEMP_TABLE)
        threshold_ramp(ramp, ramp_text)
        width_ramp(ramp, ramp_text)
        threshold_temp(temp, temp_text)

        # Plot the brown-out dips, whose record may carry V_bod
        dips = sweep.read_dip_points(DIP_TABLE)
        levels = sweep.read_brown_out(DIP_RECORD)
        log(f"read {len(dips)} runs from {DIP_TABLE.relative_to(ROOT)}")
        if levels is None:
            log(f"{DIP_RECORD.relative_to(ROOT)} carries no V_bod table, so V_bod is left out")
        brownout(dips, levels, caption(dips, DIP_TABLE))
    except (sweep.SweepError, PlotError) as error:
        log(str(error))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
