#!/usr/bin/env python3
"""Sweeps outside CI"""

import argparse
import csv
import datetime
import hashlib
import math
import re
import shlex
import subprocess
import sys
import time
import tomllib
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "runs"
CONFIG = "sweeps/sweeps.toml"
BUILD = "build/sweeps"
LIMITS = ROOT / "signoff" / "por.limits.toml"
OWN_ROWS = ROOT / "signoff" / "por.toml"
SIMULATED = ("cells", "benches", "signoff", "sweeps")
THREE = ("tt", "ss_cold", "ff_hot")
LOAD_SETTINGS = {"cload"}            # the output load, which the no-load rows set
ROW_WORDS = re.compile(r"row (\S+), (met|missed|not measured)(?: (on [^:]+))?:")
ROW_VALUE = re.compile(r"row (\S+), (?:met|missed)(?: on [^:]+)?: (\S+) ")
SUMMARY = re.compile(r"Not a sign-off\. ([^;]+);")
FIGURE = re.compile(r"[A-Za-z_]\w*=")
WHOLE = re.compile(r"\d+")
NO_FIGURES = "no line 'name = number' was printed"
STATUSES = ("measured", "failed", "no figures")

Run = namedtuple("Run", "command code stdout stderr seconds")
Start = namedtuple("Start", "commit digest date")
RunLine = namedtuple("RunLine", "corner settings text kind")
Release = namedtuple("Release", "status pulses vrel width reason")
Record = namedtuple("Record", "title notes runs table problems generator configuration",
                    defaults=(None, (), None, CONFIG))
Sweep = namedtuple("Sweep", "run record table jobs axes")


class SweepError(Exception):
    pass


def log(message):
    print(f"sweep: {message}", file=sys.stderr, flush=True)


# Numbers
def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SweepError(f"{what}: not a finite number: {value!r}")
    return float(value)


def number(text, where, name):
    try:
        return finite(float(text), f"{where}: {name}")
    except ValueError:
        raise SweepError(f"{where}: {name} is not a number: {text!r}")


def significant(value, digits):
    """A number to so many significant digits, without an exponent."""
    if value == 0:
        return f"{value:.{digits - 1}f}"
    decimals = max(digits - 1 - math.floor(math.log10(abs(value))), 0)
    return f"{round(value, decimals):.{decimals}f}"


# Configuration
def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def window(row):
    for path in (LIMITS, OWN_ROWS):
        for spec in load(path).get("spec", []):
            if spec.get("name") == row:
                if "min" not in spec or "max" not in spec:
                    raise SweepError(f"{path}: row {row} is not a window")
                return float(spec["min"]), float(spec["max"])
    raise SweepError(f"{LIMITS} and {OWN_ROWS}: no row {row}")


def corner_conditions(name):
    for entry in load(LIMITS).get("corner", []):
        if entry.get("name") == name:
            return float(entry["vdd"]), float(entry["temp"])
    raise SweepError(f"{LIMITS}: no corner {name}")


RAMP = re.compile(r"pwl\(0 0 \{vdd\*(\d+(?:\.\d+)?)([munp]?)\} \{vdd\}\)")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
RATE_UNITS = (("V/ns", 1e9), ("V/us", 1e6), ("V/ms", 1e3))
PARAMETER = re.compile(r"(\w+)=(\S+)")


def ramp_rate(bench):
    """Supply ramp of a bench in V/s, from the source line of its deck."""
    configurations = [load(ROOT / CONFIG), load(ROOT / load(ROOT / CONFIG)["include"])]
    decks = [entry.get("deck") for configuration in configurations for entry in configuration.get("bench", [])
             if entry.get("name") == bench]
    if len(decks) != 1:
        raise SweepError(f"{CONFIG}: {len(decks)} benches named {bench}, one expected")
    if not decks[0]:
        raise SweepError(f"{CONFIG}: bench {bench} has no deck")
    ramps = RAMP.findall((ROOT / decks[0]).read_text(encoding="utf-8"))
    if len(ramps) != 1:
        raise SweepError(f"{decks[0]}: {len(ramps)} lines pwl(0 0 {{vdd*T}} {{vdd}}), one expected")
    count, prefix = ramps[0]
    return float(f"{1 / (float(count) * SCALE[prefix]):.6g}")


def rate_label(rate):
    for unit, scale in RATE_UNITS:
        if rate >= scale:
            break
    return f"{rate / scale:g} {unit}"


def deck_parameter(path, name):
    """Default value of a parameter in the .param lines of a deck, as written there."""
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{path}: cannot read: {error}")
    values = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".param":
            values += [value for key, value in PARAMETER.findall(line) if key == name]
    if len(values) != 1:
        raise SweepError(f"{path}: {len(values)} defaults of {name}, one expected")
    return values[0]


# Tree state
def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SweepError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def tree_state():
    """Short commit with a note of uncommitted changes outside runs/, and a digest of what the runs read."""
    commit = git("rev-parse", "--short", "HEAD")
    changes = git("status", "--porcelain", "--", ".", ":(exclude)runs")
    inputs = ["--", *SIMULATED]
    digest = hashlib.sha256(git("rev-parse", "HEAD").encode())
    digest.update(git("diff", "HEAD", *inputs).encode())
    for name in git("ls-files", "--others", "--exclude-standard", *inputs).splitlines():
        digest.update(name.encode())
        digest.update((ROOT / name).read_bytes())
    return commit + (" + uncommitted changes" if changes else ""), digest.hexdigest()


def begin():
    commit, digest = tree_state()
    return Start(commit, digest, datetime.datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z"))


# Signoff calls
def signoff_sim(arguments):
    command = ["signoff", "sim", *arguments]
    started = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        return Run(shlex.join(command), None, [], [f"cannot start signoff: {error}"], 0.0)
    return Run(shlex.join(command), result.returncode, result.stdout.splitlines(), result.stderr.splitlines(),
               time.monotonic() - started)


def simulate(bench, corners, folder, jobs=1, samples=0, at=(), config=CONFIG):
    """One signoff sim call, run in its own folder under BUILD."""
    arguments = [config, bench, "--corner", corners, "--samples", str(samples), "-j", str(jobs)]
    for setting in at:
        arguments += ["--at", setting]
    return signoff_sim([*arguments, "--out", f"{BUILD}/{folder}"])


def run_all(calls, at_once=1):
    """Run {key: (label, simulate keywords)} so many at a time; the runs come back in the order given."""
    runs = {}

    def one(key):
        label, keywords = calls[key]
        runs[key] = run = simulate(**keywords)
        log(f"[{len(runs)}/{len(calls)}] {label}: exit code {run.code}, {run.seconds:.0f} s")

    with ThreadPoolExecutor(max_workers=at_once) as pool:
        for future in [pool.submit(one, key) for key in calls]:
            future.result()
    return {key: runs[key] for key in calls}


def run_lines(lines, bench):
    found = []
    for line in lines:
        head, separator, text = line.partition(": ")
        words = head.split()
        if not separator or len(words) < 2 or words[0] != bench or words[2:] == ["mismatch"]:
            continue
        settings = {}
        for word in words[2:]:
            name, equals, value = word.partition("=")
            if not equals:
                raise SweepError(f"setting without a value in {line!r}")
            settings[name] = value
        kind = "figures" if FIGURE.match(text) else "no figures" if text.startswith(NO_FIGURES) else "failed"
        found.append(RunLine(words[1], settings, text, kind))
    return found


def figures(text):
    values = {}
    for item in text.split(", "):
        name, equals, value = item.partition("=")
        if not equals or not re.fullmatch(r"[A-Za-z_]\w*", name):
            raise SweepError(f"not a figure: {item!r}")
        values[name] = value
    return values


def row_words(lines):
    return {match[1]: match[2] for match in map(ROW_WORDS.match, lines) if match}


def problem(run, bench):
    """Why no line of a signoff call can be taken, or an empty string.

    Exit code 1 needs a row that was not met, or a run without figures, to account for it.
    """
    if run.code is None:
        return run.stderr[0] if run.stderr else "signoff did not start"
    if run.code not in (0, 1):
        return f"exit code {run.code}"
    try:
        lines = run_lines(run.stdout, bench)
    except SweepError as error:
        return str(error)
    met = all(word == "met" for word in row_words(run.stdout).values())
    if run.code == 1 and met and all(line.kind == "figures" for line in lines):
        return "exit code 1, yet every row met and every run gave figures"
    return ""


def completed(run, bench, expected):
    """Whether every run of a call finished, with the reason when not; a row's own sweep may add runs."""
    reason = problem(run, bench)
    if reason:
        return False, reason
    lines = run_lines(run.stdout, bench)
    failed = [line for line in lines if line.kind == "failed"]
    if failed:
        return False, f"{len(failed)} of {len(lines)} runs failed"
    if len(lines) < expected:
        return False, f"{len(lines)} run lines, at least {expected} expected"
    return True, ""


def same_setting(text, wanted):
    """Whether a setting as signoff printed it is the one asked for, by number where both are numbers."""
    if text is None:
        return False
    if text == str(wanted):
        return True
    try:
        return math.isclose(float(text), float(wanted), rel_tol=1e-9, abs_tol=1e-12)
    except ValueError:
        return False


def lines_at(lines, corner, fixed, axis=None, values=(None,)):
    """{value: run line or None} over the values of an axis, at one corner with fixed settings."""
    names = {*fixed, axis} - {None}
    found = {}
    for line in lines:
        if line.corner != corner or line.settings.keys() != names:
            continue
        if not all(same_setting(line.settings[name], value) for name, value in fixed.items()):
            continue
        value = None
        if axis:
            matches = [asked for asked in values if same_setting(line.settings[axis], asked)]
            if not matches:
                raise SweepError(f"{axis} {line.settings[axis]} at {corner} was not asked for")
            value = matches[0]
        if value in found:
            raise SweepError(f"run at {corner} {line.settings} given twice")
        found[value] = line
    return {value: found.get(value) for value in values}


def release(line, names=("vrel", "width")):
    """Pulse count and the named figures of one run line, or why it has none."""
    if line is None:
        return Release("failed", None, None, None, "no run line")
    if line.kind != "figures":
        return Release(line.kind, None, None, None, line.text)
    try:
        values = figures(line.text)
    except SweepError as error:
        return Release("failed", None, None, None, str(error))

    # Read the pulse count, then the figures of the first release
    pulses = values.get("pulses")
    if pulses is None or not WHOLE.fullmatch(pulses):
        return Release("failed", None, None, None, f"no whole pulse count in: {line.text}")
    numbers = {}
    for name in names:
        if name not in values:
            return Release("failed", int(pulses), None, None, f"no {name} printed: {line.text}")
        try:
            numbers[name] = float(values[name])
        except ValueError:
            numbers[name] = math.nan
        if not math.isfinite(numbers[name]):
            return Release("failed", int(pulses), None, None, f"{name} is not a number: {values[name]!r}")
    return Release("measured", int(pulses), numbers.get("vrel"), numbers.get("width"), "")


def netlist(runs):
    """What signoff says it simulated, from its row lines, else from its last line."""
    words = {match[3] for run in runs for match in map(ROW_WORDS.match, run.stdout) if match and match[3]}
    if not words:
        words = {match[1] for run in runs for match in map(SUMMARY.match, run.stdout) if match}
    if not words:
        return "not stated by signoff"
    return ", ".join(sorted(words)) + " (as signoff printed it)"


def deck_cells(folder):
    """How each deck of a run folder names the cells it includes, from the head of its cells.spice."""
    names = set()
    for path in sorted((ROOT / folder).glob("spec/*/*/cells.spice")):
        lines = path.read_text(encoding="utf-8").splitlines()
        if len(lines) > 1 and lines[1].startswith("* "):
            names.add(lines[1][2:].strip())
    return "; ".join(sorted(names))


# Records
def transcript(run):
    code = "none (not started)" if run.code is None else str(run.code)
    return [f"$ {run.command}", *[f"    {line}" for line in run.stdout],
            *[f"    stderr: {line}" for line in run.stderr], f"exit code {code}, {run.seconds:.0f} s"]


def record_lines(record, command, start):
    """The record's text: its header, notes and the transcript of every run."""
    runs = [run for _, run, _ in record.runs]
    commit = start.commit
    if tree_state()[1] != start.digest:
        commit += ", and the cells, benches or configurations changed while the runs went on"
    lines = [
        record.title, "", "| Item | Value |", "|---|---|",
        *([f"| Generator | {record.generator} |"] if record.generator else []),
        f"| Commit | {commit} |",
        f"| Started | {start.date} |",
        f"| Netlist | {netlist(runs)} |",
        f"| Command | {command} |",
        f"| Configuration | {record.configuration} |",
        "",
    ]
    if record.notes:
        lines += [*record.notes, ""]
    lines += ["## Runs", ""]
    for title, run, extra in record.runs:
        lines += [*([f"### {title}", ""] if title else []), *transcript(run), *extra, ""]
    return lines


def figure_table(columns, rows):
    """Markdown table under a heading of columns, one line per (label, [cells])."""
    lines = ["| " + " | ".join(columns) + " |", "|---" * len(columns) + "|"]
    return lines + ["| " + " | ".join([label, *values]) + " |" for label, values in rows]


def write_table(path, columns, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="", encoding="utf-8") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


def read_table(path, columns):
    """A CSV file's lines and the index of each named column, which must all be there."""
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            table = list(csv.reader(handle))
    except FileNotFoundError:
        raise SweepError(f"{path}: no such file")
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise SweepError(f"{path}: cannot read: {error}")
    if not table:
        raise SweepError(f"{path}: empty file")
    missing = [name for name in columns if name not in table[0]]
    if missing:
        raise SweepError(f"{path}: no column {', '.join(missing)} in header {','.join(table[0])}")
    return table, {name: table[0].index(name) for name in columns}


def read_rows(path, columns, what="runs"):
    """Each line of a CSV table as (place, {column: text})."""
    table, column = read_table(path, columns)
    rows = []
    for line, fields in enumerate(table[1:], start=2):
        if len(fields) != len(table[0]):
            raise SweepError(f"{path}:{line}: {len(fields)} fields, header has {len(table[0])}")
        rows.append((f"{path}:{line}", {name: fields[column[name]].strip() for name in columns}))
    if not rows:
        raise SweepError(f"{path}: no {what}")
    return rows


def outcome(where, text, figures_of_a_run):
    """Status and exit code of one table line, whose figures stand only where it was measured."""
    status = text["status"]
    if status not in STATUSES:
        raise SweepError(f"{where}: status {status!r} is none of {', '.join(STATUSES)}")
    if text["exit"] != "none" and not re.fullmatch(r"-?\d+", text["exit"]):
        raise SweepError(f"{where}: exit code is not a whole number: {text['exit']!r}")
    code = None if text["exit"] == "none" else int(text["exit"])
    if text["pulses"] and not WHOLE.fullmatch(text["pulses"]):
        raise SweepError(f"{where}: pulse count is not a whole number: {text['pulses']!r}")
    if status == "measured":
        if not text["pulses"]:
            raise SweepError(f"{where}: measured without a pulse count")
        if code not in (0, 1):
            raise SweepError(f"{where}: measured, yet signoff exited with {text['exit']}")
    elif any(text[name] for name in figures_of_a_run):
        raise SweepError(f"{where}: a run with status {status} holds figures")
    elif not text["reason"]:
        raise SweepError(f"{where}: {status} without a reason")
    return status, code


def blank_or(value, form):
    return "" if value is None else format(value, form)


def exit_text(code):
    return "none" if code is None else str(code)


def pick(options, kind, values):
    """The values that the one-case options keep, all of them without such an option."""
    wanted = options.only.get(kind)
    if wanted is None:
        return tuple(values)
    kept = tuple(value for value in values if any(same_setting(str(value), text) for text in wanted))
    if not kept:
        raise SweepError(f"{kind} {','.join(wanted)} is none of {', '.join(map(str, values))}")
    return kept


# Statistics
def spread(values):
    """Lowest and highest of {name: value}, each as (name, value); ties go to the first."""
    if not values:
        raise SweepError("no values to pick from")
    for name, value in values.items():
        finite(value, f"value of {name}")
    return min(values.items(), key=lambda item: item[1]), max(values.items(), key=lambda item: item[1])


def sigma(values):
    if len(values) < 2:
        raise SweepError(f"{len(values)} values, a sigma needs two or more")
    values = [finite(value, "sample value") for value in values]
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def window_margin(lowest, highest, bottom, top):
    """Distance of the extremes to the nearer window edge, negative outside, with that edge."""
    lowest, highest = finite(lowest, "lowest value"), finite(highest, "highest value")
    bottom, top = finite(bottom, "window bottom"), finite(top, "window top")
    if bottom >= top:
        raise SweepError(f"window {bottom:g} to {top:g} is empty")
    if lowest > highest:
        raise SweepError(f"lowest {lowest:g} lies above highest {highest:g}")
    below, above = lowest - bottom, top - highest
    return (below, bottom) if below <= above else (above, top)


# Crossing corners
CROSSING_CORNERS = (
    "ss_hot", "ff_cold_3v0", "ff_cold_3v6", "ff_hot_rhigh_bcs", "ss_cold_rhigh_wcs", "tt_cold", "tt_hot",
)
CROSSING_BENCHES = (
    "power_up", "ramp_1vns", "ramp_1vus", "ramp_10vms", "ramp_slow", "ramp_0p1vms",
    "glitch", "rearm", "power_cycle", "brownout", "brownout_slow",
)
TROUGHS = "glitch_troughs"
TROUGH_ROW = "glitch_phases"


def trough_phases():
    for spec in load(OWN_ROWS).get("spec", []):
        if spec.get("name") == TROUGH_ROW:
            return len(spec["at"]["phase"])
    raise SweepError(f"signoff/por.toml: no row {TROUGH_ROW}")


def crossings(options):
    phases = trough_phases()
    cases = [(corner, bench) for corner in pick(options, "corner", CROSSING_CORNERS)
             for bench in pick(options, "bench", (*CROSSING_BENCHES, TROUGHS))]

    # Run the single-run cases side by side, then the trough phases side by side
    def calls(troughs):
        return {(corner, bench): (f"{bench} at {corner}", dict(
            bench=bench, corners=corner, folder=f"crossings/{corner}.{bench}", jobs=options.jobs if troughs else 1))
            for corner, bench in cases if (bench == TROUGHS) == troughs}

    runs = {**run_all(calls(False), options.jobs), **run_all(calls(True))}
    runs = {case: runs[case] for case in cases}
    status = {(corner, bench): completed(runs[corner, bench], bench, phases if bench == TROUGHS else 1)
              for corner, bench in cases}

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
        *[f"| {corner} | {bench} | {run.code} | {run.seconds:.0f} | "
          f"{'yes' if status[corner, bench][0] else 'no, ' + status[corner, bench][1]} |"
          for (corner, bench), run in runs.items()],
    ]
    return Record(
        "# Crossing corners of the power-on reset", notes,
        [(f"{bench} at {corner}", run, []) for (corner, bench), run in runs.items()],
        problems=[f"{bench} at {corner} did not finish: {reason}" for (corner, bench), (done, reason) in status.items()
                  if not done],
    )


# Mismatch samples
SAMPLES = 40
SAMPLE_WHERE = re.compile(r"(\S+) sample (\d+)")
VALUE_COLUMNS = ("row", "where", "value")

# bench, the row of its window, the sweep row that holds each sample, its figure and corners
MISMATCH = (
    ("ramp_10vms", "threshold_10vms", "threshold_10vms_samples", "vrel", ("ss_cold", "ff_hot")),
    ("ramp_slow", "threshold_0p25vms", "threshold_0p25vms_samples", "vrel", ("ss_cold", "ff_hot")),
    ("brownout_slow", "bod_level", "bod_level_samples", "vbod", THREE),
)


def read_samples(path, row, corner, count):
    """Each sample's value of one row at one corner from signoff's values.csv, by sample number."""
    values = {}
    for where, text in read_rows(path, VALUE_COLUMNS, "values"):
        if text["row"] != row:
            continue
        match = SAMPLE_WHERE.fullmatch(text["where"])
        if not match:
            raise SweepError(f"{where}: row {row} is not a sample: {text['where']!r}")
        if match[1] != corner:
            continue
        if int(match[2]) in values:
            raise SweepError(f"{where}: sample {match[2]} given twice")
        values[int(match[2])] = number(text["value"], where, "value")

    # Check that every sample is there
    if not values:
        raise SweepError(f"{path}: no value of row {row} at {corner}")
    absent = [sample for sample in range(1, count + 1) if sample not in values]
    extra = [sample for sample in values if not 1 <= sample <= count]
    if absent:
        raise SweepError(f"{path}: row {row} at {corner} lacks samples {', '.join(map(str, absent))}")
    if extra:
        raise SweepError(f"{path}: row {row} at {corner} has samples beyond {count}: {extra}")
    return dict(sorted(values.items()))


def mismatch(options):
    rows = {bench: entry for bench, *entry in MISMATCH}
    benches, corners = pick(options, "bench", rows), pick(options, "corner", THREE)
    cases = [(bench, corner) for bench, *_, cases in MISMATCH if bench in benches for corner in cases
             if corner in corners]
    runs = run_all({(bench, corner): (f"{bench} at {corner}, {SAMPLES} samples", dict(
        bench=bench, corners=corner, folder=f"mismatch/{corner}.{bench}", jobs=options.jobs, samples=SAMPLES))
        for bench, corner in cases})

    # Read each sample's value
    values, problems = {}, {}
    for bench, corner in cases:
        table = ROOT / BUILD / "mismatch" / f"{corner}.{bench}" / "spec" / "values.csv"
        try:
            values[bench, corner] = read_samples(table, rows[bench][1], corner, SAMPLES)
        except SweepError as error:
            problems[bench, corner] = str(error).replace(f"{ROOT}/", "")

    # Summarise the extremes
    notes = [
        "## Extremes",
        "",
        f"Each case runs the {SAMPLES} mismatch samples (seeds 1 to {SAMPLES}) that the row threshold_sigma "
        "runs at tt. The figure is the release threshold vrel for the ramp benches and the brown-out level "
        "vbod for brownout_slow, whose window is the row bod_level. The margin is the distance from the "
        "nearer extreme to its edge of the window, negative where a sample lies outside.",
        "",
        "| Bench | Figure | Corner | Window (V) | Lowest (V) | Sample | Highest (V) | Sample | Sigma (mV) | "
        "Margin (mV) | Nearer edge (V) | Every sample inside |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    transcripts = []
    for bench, corner in cases:
        row, sample_row, name, _ = rows[bench]
        bottom, top = window(row)
        start = f"| {bench} | {name} | {corner} | {bottom:g} to {top:g} |"
        folder = f"{BUILD}/mismatch/{corner}.{bench}"
        if (bench, corner) in problems:
            notes.append(f"{start} not read: {problems[bench, corner]} | | | | | | | |")
            transcripts.append((f"{bench} at {corner}", runs[bench, corner], []))
            continue
        (low_sample, lowest), (high_sample, highest) = spread(values[bench, corner])
        margin, edge = window_margin(lowest, highest, bottom, top)
        spread_sigma = sigma(list(values[bench, corner].values()))
        notes.append(f"{start} {lowest:.6g} | {low_sample} | {highest:.6g} | {high_sample} | "
                     f"{spread_sigma * 1e3:.1f} | {margin * 1e3:+.1f} | {edge:g} | {'yes' if margin >= 0 else 'no'} |")
        transcripts.append((f"{bench} at {corner}", runs[bench, corner], [
            "", f"Row {sample_row} of {folder}/spec/values.csv:", "", f"| Sample | {name} (V) |", "|---|---|",
            *[f"| {sample} | {value:.7g} |" for sample, value in values[bench, corner].items()],
        ]))
    return Record("# Mismatch samples at the extreme corners", notes, transcripts,
                  problems=[f"{bench} at {corner}: {reason}" for (bench, corner), reason in problems.items()])


# Dip levels: re-arm and short supply dips
REARM_PULSES = 2
REARM_DWELLS = ("100u", "1m")
REARM_LEVELS = tuple(round(step * 0.05, 2) for step in range(25))
DIP_EDGES = ("1e9", "1e6")
DIP_DWELL = "2u"
DIP_LEVELS = tuple(round(step * 0.2, 1) for step in range(14))
DIP_COLUMNS = ("corner", "edge_v_per_s", "dwell", "dip", "pulses", "status", "reason")

Rearm = namedtuple("Rearm", "level below_first_miss first_miss monotonic")


def rearm_level(outcomes):
    """Re-arm level from {dip: pulses}, with None for a run that gave no figures."""
    if not outcomes:
        raise SweepError("no dip levels")
    for dip, pulses in outcomes.items():
        finite(dip, "dip level")
        if pulses is not None and (isinstance(pulses, bool) or not isinstance(pulses, int) or pulses < 0):
            raise SweepError(f"dip {dip:g} V: pulse count is not a whole number: {pulses!r}")
    levels = sorted(outcomes)
    rearming = [dip for dip in levels if outcomes[dip] == REARM_PULSES]
    level = max(rearming, default=None)
    first_miss = min((dip for dip in levels if outcomes[dip] != REARM_PULSES), default=None)
    below = level if first_miss is None else max((dip for dip in rearming if dip < first_miss), default=None)
    return Rearm(level, below, first_miss, level is None or first_miss is None or level < first_miss)


def pulse_outcomes(run, bench, corner, fixed, levels):
    """Pulse count of each dip level of one signoff call (None without figures), and the levels whose run failed."""
    reason = problem(run, bench)
    if not reason:
        try:
            found = lines_at(run_lines(run.stdout, bench), corner, fixed, "dip", levels)
        except SweepError as error:
            reason = str(error)
    if reason:
        return {}, {level: reason for level in levels}
    outcomes, failures = {}, {}
    for level, line in found.items():
        result = release(line, ())
        if result.status == "failed":
            failures[level] = result.reason
        else:
            outcomes[level] = result.pulses
    return outcomes, failures


def pulse_table(levels, form, heading, cases):
    """Pulse counts by dip level, from cases of (levels run, outcomes, failures)."""
    def cell(level, ran, outcomes, failures):
        if level not in ran:
            return "no dip"
        if level in failures:
            return "failed"
        return "no figures" if outcomes[level] is None else str(outcomes[level])

    lines = ["", "## Pulses by dip level", "", f"| Dip (V) | {' | '.join(heading)} |", "|---" * (len(cases) + 1) + "|"]
    return lines + [f"| {level:{form}} | " + " | ".join(cell(level, *case) for case in cases) + " |"
                    for level in levels]


def rearm(options):
    levels = pick(options, "dip", REARM_LEVELS)
    cases = [(corner, dwell) for corner in pick(options, "corner", THREE)
             for dwell in pick(options, "dwell", REARM_DWELLS)]
    dips = "dip=" + ",".join(f"{level:g}" for level in levels)
    runs = run_all({(corner, dwell): (f"{corner}, dwell {dwell}, {len(levels)} dip levels", dict(
        bench="rearm_level", corners=corner, folder=f"rearm_level/{corner}.{dwell}", jobs=options.jobs,
        at=(dips, f"dwell={dwell}"))) for corner, dwell in cases})
    found = {case: pulse_outcomes(runs[case], "rearm_level", case[0], {"dwell": case[1]}, levels) for case in cases}

    # Find the re-arm levels
    notes = [
        "## Re-arm level",
        "",
        "The deck rises at 10 V/ms, holds 200 us, falls at 1 V/us to the dip level, holds it for the dwell, "
        "rises again at 10 V/ms and holds 300 us. The re-arm level is the highest dip level whose run gives "
        "pulses = 2. A run that ends inside a pulse gives no figures and is no re-arm.",
        "",
        "| Corner | Dwell | Re-arm level | Monotonic | Highest re-arm below the first miss | First miss | "
        "Levels not run |",
        "|---|---|---|---|---|---|---|",
    ]
    sentences = []
    for (corner, dwell), (outcomes, failures) in found.items():
        where, unknown = f"At {corner} with a {dwell} dwell", len(failures)
        if not outcomes:
            notes.append(f"| {corner} | {dwell} | not found | | | | {unknown} |")
            continue
        result = rearm_level(outcomes)
        notes.append(f"| {corner} | {dwell} | {volts(result.level, 2)} | {'yes' if result.monotonic else 'no'} | "
                     f"{volts(result.below_first_miss, 2)} | {volts(result.first_miss, 2)} | {unknown} |")
        if not result.monotonic:
            sentences.append(f"{where} the re-arm is not monotonic in the dip level. It misses at "
                             f"{volts(result.first_miss, 2)} and re-arms again up to {volts(result.level, 2)}.")
        if result.first_miss is None and result.level is not None:
            sentences.append(f"{where} every level re-arms, so the re-arm level is the top of the sweep or above.")
        if unknown:
            sentences.append(f"{where} {unknown} levels did not run, so the level found is uncertain.")
    notes += ["", *sentences] if sentences else []
    notes += pulse_table(levels, ".2f", [f"{corner} {dwell}" for corner, dwell in cases],
                         [(levels, *found[case]) for case in cases])
    return Record(
        "# Re-arm level of the power-on reset", notes,
        [(f"{corner}, dwell {dwell}", runs[corner, dwell], []) for corner, dwell in cases],
        problems=[f"{corner}, dwell {dwell}, dip {level:g} V: {reason}"
                  for (corner, dwell), (_, failures) in found.items() for level, reason in failures.items()],
    )


def volts(level, decimals):
    return "none" if level is None else f"{level:.{decimals}f} V"


def dip_levels(vdd, levels=DIP_LEVELS):
    return tuple(level for level in levels if level < vdd - 1e-9)


def supply_dip(options):
    dwell = deck_parameter(ROOT / "benches" / "supply_dip.sp", "dwell")
    if dwell != DIP_DWELL:
        raise SweepError(f"supply_dip.sp holds a dwell of {dwell}, the record is written for {DIP_DWELL}")
    corners = pick(options, "corner", THREE)
    supplies = {corner: corner_conditions(corner)[0] for corner in corners}
    levels = {corner: pick(options, "dip", dip_levels(supplies[corner])) for corner in corners}
    cases = [(corner, edge) for corner in corners for edge in pick(options, "edge", DIP_EDGES)]
    runs = run_all({(corner, edge): (f"{corner}, edges {rate_label(float(edge))}", dict(
        bench="supply_dip", corners=corner, folder=f"supply_dip/{corner}.{edge}", jobs=options.jobs,
        at=("dip=" + ",".join(f"{level:g}" for level in levels[corner]), f"edge={edge}"))) for corner, edge in cases})
    found = {(corner, edge): pulse_outcomes(runs[corner, edge], "supply_dip", corner, {"edge": edge}, levels[corner])
             for corner, edge in cases}

    # Say which levels were left out
    left_out = {corner: [level for level in DIP_LEVELS if level not in levels[corner]] for corner in corners}
    scope = " ".join(f"At {corner} ({supplies[corner]:g} V) the levels {', '.join(f'{level:.1f}' for level in left)} V "
                     "are left out." for corner, left in left_out.items() if left)
    if not scope:
        scope = (f"No level of the sweep reaches the lowest corner supply, {min(supplies.values()):g} V, "
                 "so every corner runs every level.")

    # Find the highest level with a second pulse
    notes = [
        "## Second pulse after a short dip",
        "",
        "The deck rises at 10 V/ms, holds 100 us, falls to the dip level at the edge rate, holds it for 2 us, "
        "rises back to VDD at the same rate and holds 30 us. Each corner and edge rate is one signoff sim call "
        f"with --samples 0 over the dip levels {DIP_LEVELS[0]:.1f} to {DIP_LEVELS[-1]:.1f} V in steps of 0.2 V. "
        f"A level at or above a corner's VDD makes no dip and is left out at that corner. {scope}",
        "",
        "benches/pulses.py counts reset pulses from VDD = 1.0 V up, so pulses = 2 means a second pulse after "
        "the dip. The level given is the highest dip level whose run gives pulses = 2. A run that ends inside "
        "a pulse gives no figures and counts as no second pulse. A failed run is written as failed and carries "
        "no number.",
        "",
        "| Corner | VDD | Edges | Highest level with a second pulse | Monotonic | First level without one | "
        "Levels run | Runs failed |",
        "|---|---|---|---|---|---|---|---|",
    ]
    sentences = []
    for (corner, edge), (outcomes, failures) in found.items():
        label, unknown, ran = rate_label(float(edge)), len(failures), len(levels[corner])
        start = f"| {corner} | {supplies[corner]:g} V | {label} |"
        if not outcomes:
            notes.append(f"{start} not found | | | {ran} | {unknown} |")
            continue
        result = rearm_level(outcomes)
        notes.append(f"{start} {volts(result.level, 1)} | {'yes' if result.monotonic else 'no'} | "
                     f"{volts(result.first_miss, 1)} | {ran} | {unknown} |")
        if not result.monotonic:
            sentences.append(
                f"At {corner} with {label} edges the second pulse is not monotonic in the dip level. The first "
                f"level without one is {volts(result.first_miss, 1)}, and levels up to {volts(result.level, 1)} "
                "give one again.")
        if result.first_miss is None and result.level is not None:
            sentences.append(f"At {corner} with {label} edges every level gives a second pulse.")
        if unknown:
            runs_failed = "1 run" if unknown == 1 else f"{unknown} runs"
            sentences.append(f"At {corner} with {label} edges {runs_failed} failed, so the level found is uncertain.")
    notes += ["", *sentences] if sentences else []
    notes += pulse_table(DIP_LEVELS, ".1f", [f"{corner} {rate_label(float(edge))}" for corner, edge in cases],
                         [(levels[case[0]], *found[case]) for case in cases])

    # Tabulate one row per run
    rows = []
    for (corner, edge), (outcomes, failures) in found.items():
        for level in levels[corner]:
            if level in failures:
                rows.append([corner, edge, dwell, f"{level:g}", "", "failed", failures[level]])
            elif outcomes[level] is None:
                rows.append([corner, edge, dwell, f"{level:g}", "", "no figures", NO_FIGURES])
            else:
                rows.append([corner, edge, dwell, f"{level:g}", str(outcomes[level]), "measured", ""])
    return Record(
        "# Second reset pulse after a short supply dip", notes,
        [(f"{corner}, edges {rate_label(float(edge))}", runs[corner, edge], []) for corner, edge in cases],
        (DIP_COLUMNS, rows),
        [f"{corner}, edges {edge} V/s, dip {level:g} V: {reason}"
         for (corner, edge), (_, failures) in found.items() for level, reason in failures.items()],
    )


# Release against ramp rate and temperature
RAMP_BENCHES = (
    "ramp_1vns", "ramp_1vus", "ramp_500vms", "ramp_200vms", "ramp_100vms", "ramp_50vms", "ramp_20vms", "ramp_10vms",
    "power_up", "ramp_slow", "ramp_0p1vms",
)
TEMP_CORNER = "tt"
TEMP_BENCHES = ("ramp_10vms", "ramp_1vns")
TEMPERATURES = (-40, 0, 27, 85, 125)
FIGURES = (("vrel", "Release threshold (V)"), ("width", "Pulse width (us)"), ("pulses", "Reset pulses"))
SWEEP_COLUMNS = (
    "ramp", "slew_v_per_s", "corner", "temp", "vdd", "pulses", "vrel", "width", "status", "exit", "reason", "netlist",
)

SweepPoint = namedtuple("SweepPoint", "ramp slew corner temp vdd status pulses vrel width exit reason netlist")


def release_points(bench, rate, run, cells, wanted):
    """A point per (corner, temperature) of one signoff call; temperature None is the corner's own."""
    reason = problem(run, bench)
    lines = [] if reason else run_lines(run.stdout, bench)
    points = []
    for corner, temp in wanted:
        vdd, own = corner_conditions(corner)
        found = Release("failed", None, None, None, reason)
        if not reason:
            try:
                found = release(lines_at(lines, corner, {} if temp is None else {"temp": temp})[None])
            except SweepError as error:
                found = Release("failed", None, None, None, str(error))
        points.append(SweepPoint(bench, rate, corner, own if temp is None else float(temp), vdd, found.status,
                                 found.pulses, found.vrel, found.width, run.code, found.reason, cells))
    return points


def figure_cell(point, figure):
    if point.status != "measured":
        return point.status
    if figure == "pulses":
        return str(point.pulses)
    return significant(point.vrel if figure == "vrel" else point.width * 1e-3, 4)


def release_tables(heading, rows):
    """A table per figure under one heading, rows as (label, [point, ...])."""
    lines = []
    for figure, title in FIGURES:
        body = [(label, [figure_cell(point, figure) for point in points]) for label, points in rows]
        lines += ["", f"## {title}", "", *figure_table(heading, body)]
    return lines


def failure_lines(points, where, place):
    rows = [(point.ramp, [place(point), point.status, point.reason.replace("|", "/")])
            for point in points if point.status != "measured"]
    if not rows:
        return []
    return ["", "## Runs without figures", "", *figure_table(["Bench", where, "Outcome", "Reason"], rows)]


def point_rows(points):
    return [[point.ramp, f"{point.slew:g}", point.corner, f"{point.temp:g}", f"{point.vdd:g}",
             blank_or(point.pulses, "d"), blank_or(point.vrel, ".7g"), blank_or(point.width, ".7g"),
             point.status, exit_text(point.exit), point.reason, point.netlist] for point in points]


def read_points(path):
    """The lines of a ramp or temperature table, checked, as SweepPoint."""
    points = []
    seen = set()
    for where, text in read_rows(path, SWEEP_COLUMNS):
        if not text["ramp"] or not text["corner"]:
            raise SweepError(f"{where}: no ramp or corner")
        slew, temp, vdd = (number(text[name], where, name) for name in ("slew_v_per_s", "temp", "vdd"))
        if slew <= 0 or vdd <= 0:
            raise SweepError(f"{where}: slew and supply must be positive")
        if (text["ramp"], text["corner"], temp) in seen:
            raise SweepError(f"{where}: {text['ramp']} at {text['corner']}, {temp:g} C given twice")
        seen.add((text["ramp"], text["corner"], temp))
        status, code = outcome(where, text, ("vrel", "width"))
        vrel = width = None
        if status == "measured":
            vrel, width = number(text["vrel"], where, "vrel"), number(text["width"], where, "width")
            if width <= 0:
                raise SweepError(f"{where}: width {width:g} ns is not positive")
        pulses = int(text["pulses"]) if text["pulses"] else None
        points.append(SweepPoint(text["ramp"], slew, text["corner"], temp, vdd, status, pulses, vrel, width, code,
                                 text["reason"], text["netlist"]))
    return points


def release_record(title, cases, scope, tables, where, place):
    """Record of a ramp or temperature sweep from {bench: (label, simulate keywords, rate, wanted)}."""
    runs = run_all({bench: case[:2] for bench, case in cases.items()})
    points = []
    for bench, (_, keywords, rate, wanted) in cases.items():
        cells = deck_cells(f"{BUILD}/{keywords['folder']}") if runs[bench].code is not None else ""
        points += release_points(bench, rate, runs[bench], cells, wanted)
    cells = ", ".join(sorted({point.netlist for point in points if point.netlist})) or "no deck was written"
    return Record(
        title, [*scope(cells), *tables(points), *failure_lines(points, where, place)],
        [(label, runs[bench], []) for bench, (label, *_) in cases.items()],
        (SWEEP_COLUMNS, point_rows(points)),
        [f"{point.ramp} at {place(point)}: {point.status}, {point.reason}" for point in points
         if point.status != "measured"],
    )


def sweep_ramp(options):
    corners = pick(options, "corner", THREE)
    benches = pick(options, "bench", RAMP_BENCHES)
    named = corners[0] if len(corners) == 1 else f"{', '.join(corners[:-1])} and {corners[-1]}"
    rates = {bench: ramp_rate(bench) for bench in benches}
    cases = {bench: (bench, dict(bench=bench, corners=",".join(corners), folder=f"sweep_ramp/{bench}",
                                 jobs=options.jobs), rates[bench], [(corner, None) for corner in corners])
             for bench in benches}

    def scope(cells):
        return [
            "## Scope",
            "",
            f"Each bench runs once at {named} with --samples 0, in one signoff sim call per bench. The "
            f"decks include the macro as their cells.spice names it: {cells}. vrel is VDD at the first release of "
            "RST, and the width runs from the start of the reset pulse to that release, both as benches/pulses.py "
            "measures them from VDD = 1.0 V up. A run that failed or printed no figures is written as such and "
            "carries no number.",
            "",
            "At 1 V/ns the supply settles long before the starved chain releases RST, and at 1 V/us it has nearly "
            "settled, so vrel at these two ramps follows the pulse width and not the trip point. ramp_1vns also "
            "runs at -40 C at each corner for its row width_1vns_ff_cold. Those runs stand in the transcripts and "
            f"are left out of the tables and of {Path(options.table).name}.",
            "",
            "The ramps from 500 V/ms down to 20 V/ms fill the change between these two and the slow ramps. They are "
            "benches of sweeps/sweeps.toml alone, with their decks in sweeps/, and no sign-off row judges them.",
        ]

    def tables(points):
        heading = ["Ramp", *[f"{corner} ({point.vdd:g} V, {point.temp:g} C)" for corner, point
                             in zip(corners, points)]]
        by_bench = [points[index:index + len(corners)] for index in range(0, len(points), len(corners))]
        return release_tables(heading, [(f"{bench}, {rate_label(rates[bench])}", row)
                                        for bench, row in zip(benches, by_bench)])

    return release_record("# Release threshold and pulse width against ramp rate", cases, scope, tables,
                          "Corner", lambda point: point.corner)


def sweep_temp(options):
    benches = pick(options, "bench", TEMP_BENCHES)
    temperatures = pick(options, "temp", TEMPERATURES)
    listed = ",".join(f"{temp:g}" for temp in temperatures)
    rates = {bench: ramp_rate(bench) for bench in benches}
    cases = {bench: (f"{bench} at {TEMP_CORNER}", dict(
        bench=bench, corners=TEMP_CORNER, folder=f"sweep_temp/{TEMP_CORNER}.{bench}", jobs=options.jobs,
        at=(f"temp={listed}",)), rates[bench], [(TEMP_CORNER, temp) for temp in temperatures]) for bench in benches}
    vdd, own = corner_conditions(TEMP_CORNER)

    def scope(cells):
        return [
            "## Scope",
            "",
            f"Each bench runs at {TEMP_CORNER} ({vdd:g} V, typical devices and rhigh) with --samples 0 and "
            f"--at temp={listed}, in one signoff sim call per bench. The --at sweep replaces the corner's "
            f"{own:g} C in every run, and signoff names each run line by its temperature. It also stands in for "
            "the -40 C of the row width_1vns_ff_cold, so ramp_1vns runs five times. "
            f"The decks include the macro as their cells.spice names it: {cells}.",
            "",
            "vrel is VDD at the first release of RST, and the width runs from the start of the reset pulse to that "
            "release, both as benches/pulses.py measures them from VDD = 1.0 V up. At 1 V/ns the supply settles "
            "long before the release, so vrel there is the settled supply. A run that failed or printed no figures "
            "is written as such and carries no number.",
        ]

    def tables(points):
        by_temp = {(point.ramp, point.temp): point for point in points}
        return release_tables(["Temperature (C)", *[f"{bench}, {rate_label(rates[bench])}" for bench in benches]],
                              [(f"{temp:g}", [by_temp[bench, temp] for bench in benches]) for temp in temperatures])

    return release_record("# Release threshold and pulse width against temperature", cases, scope, tables,
                          "Temperature (C)", lambda point: f"{point.temp:g}")


# Brown-out dip immunity
BOD_BENCH = "brownout_dip"
BOD_FLOORS = (0.5, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0, 2.2, 2.4)
FINE_STEP = 0.1
E12 = ("1.0", "1.2", "1.5", "1.8", "2.2", "2.7", "3.3", "3.9", "4.7", "5.6", "6.8", "8.2")
DWELLS = tuple(
    value for value in (float(f"{mantissa}e{exponent}") for exponent in (-6, -5, -4) for mantissa in E12)
    if value < 4e-4
)
RUN_BUDGET = 250
EDGE = "1 V/us"
FOUND, BELOW, NONE, FAILED = "found", "below the grid", "none", "failed"
BOD_COLUMNS = ("corner", "vdd", "temp", "floor", "dwell_us", "pulses", "status", "exit", "reason", "netlist")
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
    raise SweepError(f"dwell {dwell:g} s is not on the grid of {len(dwells)} dwells")


def bracket(points, dwells=DWELLS):
    """Index of the longest dwell without a second pulse (-1 below the grid) and of the shortest with one (None)."""
    low, high = -1, None
    for point in points:
        index = dwell_index(point.dwell, dwells)
        if point.status != "measured":
            continue
        if point.pulses >= REARM_PULSES:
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
        raise SweepError("no runs at this floor")
    if next_dwell(points, dwells) is not None:
        raise SweepError(f"search not finished after {len(points)} runs")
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
    return Threshold(BELOW if low < 0 else FOUND, shortest, longest, len(points), "")


def thresholds(points, dwells=DWELLS):
    """Threshold of each (corner, floor) of a list of runs."""
    cases = {}
    for point in points:
        cases.setdefault((point.corner, point.floor), []).append(point)
    found = {}
    for (corner, floor), chosen in cases.items():
        try:
            found[corner, floor] = threshold(chosen, dwells)
        except SweepError as error:
            raise SweepError(f"{corner}, floor {floor:g} V: {error}")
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
    return middle if low + FINE_STEP / 2 < middle < high - FINE_STEP / 2 else None


def dip_point(run, corner, floor, dwell, cells):
    """Outcome of one signoff sim call at one floor and dwell."""
    reason = problem(run, BOD_BENCH)
    found = Release("failed", None, None, None, reason)
    if not reason:
        try:
            found = release(lines_at(run_lines(run.stdout, BOD_BENCH), corner, {"vfloor": floor, "dwell": dwell})[None])
        except SweepError as error:
            found = Release("failed", None, None, None, str(error))
    if found.status == "measured" and run.code == 1:
        found = Release("failed", None, None, None, "exit code 1, yet the run gave figures")
    elif found.status == "measured" and found.pulses == 0:
        found = Release("failed", None, None, None, "no power-up pulse")
    vdd, temp = corner_conditions(corner)
    pulses = found.pulses if found.status == "measured" else None
    return DipPoint(corner, vdd, temp, floor, dwell, found.status, pulses, run.code, found.reason, cells)


def dip_rows(points):
    return [[point.corner, f"{point.vdd:g}", f"{point.temp:g}", f"{point.floor:g}", f"{point.dwell * 1e6:g}",
             blank_or(point.pulses, "d"), point.status, exit_text(point.exit), point.reason, point.netlist]
            for point in points]


def read_dip_points(path):
    """The runs of a brown-out dip table, checked, as DipPoint."""
    points = []
    seen = set()
    for where, text in read_rows(path, BOD_COLUMNS):
        if not text["corner"]:
            raise SweepError(f"{where}: no corner")
        vdd, temp, floor, dwell = (number(text[name], where, name) for name in ("vdd", "temp", "floor", "dwell_us"))
        if not 0 < floor < vdd:
            raise SweepError(f"{where}: floor {floor:g} V is not between 0 and VDD {vdd:g} V")
        if dwell <= 0:
            raise SweepError(f"{where}: dwell {text['dwell_us']} us is not positive")
        key = (text["corner"], round(floor, 6), round(dwell, 6))
        if key in seen:
            raise SweepError(f"{where}: {text['corner']}, {floor:g} V, {dwell:g} us given twice")
        seen.add(key)
        status, code = outcome(where, text, ("pulses",))
        if status == "measured" and int(text["pulses"]) == 0:
            raise SweepError(f"{where}: measured with a pulse count of 0")
        pulses = int(text["pulses"]) if status == "measured" else None
        points.append(DipPoint(text["corner"], vdd, temp, floor, dwell * 1e-6, status, pulses, code, text["reason"],
                               text["netlist"]))
    return points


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
        raise SweepError(f"{path}: no such file")
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{path}: cannot read: {error}")
    if LEVEL_HEADING not in lines:
        return None
    start = lines.index(LEVEL_HEADING)
    if lines[start + 1:start + 4] != ["", LEVEL_HEADER, "|---|---|---|---|"]:
        raise SweepError(f"{path}:{start + 2}: the V_bod table does not start with {LEVEL_HEADER}")

    # Read one line a corner
    levels = {}
    for line_number, line in enumerate(lines[start + 4:], start=start + 5):
        if not line.strip():
            break
        cells = [cell.strip() for cell in line.strip().split("|")]
        if len(cells) != 6 or cells[0] or cells[-1] or not cells[1]:
            raise SweepError(f"{path}:{line_number}: not a line of the V_bod table: {line!r}")
        corner, level = cells[1], cells[3]
        if corner in levels:
            raise SweepError(f"{path}:{line_number}: {corner} given twice")
        match = LEVEL_CELL.fullmatch(level)
        if match:
            if not float(match[1]) < float(match[2]):
                raise SweepError(f"{path}:{line_number}: V_bod bracket {level} is empty")
            levels[corner] = (float(match[1]), float(match[2]))
        elif level == NOT_BRACKETED:
            levels[corner] = None
        else:
            raise SweepError(f"{path}:{line_number}: V_bod is neither 'A to B V' nor {NOT_BRACKETED!r}: {level!r}")
    if not levels:
        raise SweepError(f"{path}: the V_bod table has no lines")
    return levels


def dwell_cell(found):
    if found.outcome == FOUND:
        return f"{microseconds(found.shortest)} (none at {microseconds(found.longest_without)})"
    if found.outcome == BELOW:
        return f"{microseconds(found.shortest)} or less"
    if found.outcome == NONE:
        return f"none up to {microseconds(found.longest_without)}"
    return FAILED


def run_searches(cases, points, runs, jobs):
    """Run the dwell searches of some (corner, floor) cases at once, a round of runs at a time."""
    for case in cases:
        points.setdefault(case, [])
    while True:
        wanted = [(corner, floor, next_dwell(points[corner, floor])) for corner, floor in cases]
        wanted = [case for case in wanted if case[2] is not None]
        if not wanted:
            return
        log(f"{len(wanted)} runs in this round, {len(runs)} so far")
        folders = {case: f"brownout_dip/{case[0]}/{case[1]:g}V_{case[2] * 1e6:g}us" for case in wanted}
        found = run_all({(corner, floor, dwell): (f"{corner}, {floor:g} V, {microseconds(dwell)}", dict(
            bench=BOD_BENCH, corners=corner, folder=folders[corner, floor, dwell],
            at=(f"vfloor={floor:g}", f"dwell={dwell:g}"))) for corner, floor, dwell in wanted}, jobs)
        for (corner, floor, dwell), run in found.items():
            cells = deck_cells(f"{BUILD}/{folders[corner, floor, dwell]}") if run.code is not None else ""
            points[corner, floor].append(dip_point(run, corner, floor, dwell, cells))
        runs.update(found)


def brownout(options):
    corners = pick(options, "corner", THREE)
    floors = pick(options, "vfloor", BOD_FLOORS)
    worst = (len(floors) + 1) * len(corners) * most_runs(len(DWELLS))
    if worst > RUN_BUDGET:
        raise SweepError(f"the searches may take {worst} runs, more than {RUN_BUDGET}")
    conditions = {corner: corner_conditions(corner) for corner in corners}
    for corner in corners:
        if max(floors) >= conditions[corner][0]:
            raise SweepError(f"floor {max(floors):g} V is not below VDD {conditions[corner][0]:g} V at {corner}")

    # Search the coarse floors, then the floor halfway inside each bracket of V_bod
    points, runs = {}, {}
    run_searches([(corner, floor) for corner in corners for floor in floors], points, runs, options.jobs)
    found = thresholds([point for chosen in points.values() for point in chosen])
    finer = []
    for corner in corners:
        level, _ = brown_out_level({floor: found[where, floor] for where, floor in found if where == corner})
        if level and finer_floor(level) is not None:
            finer.append((corner, finer_floor(level)))
    run_searches(finer, points, runs, options.jobs)

    # Find the shortest dips and V_bod
    order = sorted(points, key=lambda case: (corners.index(case[0]), case[1]))
    everything = [point for case in order for point in sorted(points[case], key=lambda point: point.dwell)]
    found = thresholds(everything)
    levels = {corner: brown_out_level({floor: found[where, floor] for where, floor in found if where == corner})
              for corner in corners}
    cells = ", ".join(sorted({point.netlist for point in everything if point.netlist})) or "no deck was written"

    # Note failed searches, floors out of order and runs with more than two pulses
    stopped = sorted((corners.index(corner), floor) for (corner, floor), result in found.items()
                     if result.outcome == FAILED)
    sentences = [f"At {corners[index]} the search at {floor:.1f} V stopped after {found[corners[index], floor].runs} "
                 f"runs: {found[corners[index], floor].reason}." for index, floor in stopped]
    for corner, (level, _) in levels.items():
        quiet = sorted(floor for (where, floor), result in found.items()
                       if level and where == corner and floor < level[0] and result.outcome == NONE)
        if quiet:
            sentences.append(
                f"At {corner} the floors {', '.join(f'{floor:.1f}' for floor in quiet)} V give no second "
                f"pulse, yet {level[0]:.1f} V above them does, so the second pulse is not monotonic in the floor.")
    extra = [point for point in everything if point.status == "measured" and point.pulses > REARM_PULSES]
    if extra:
        sentences.append("These runs gave more than two pulses and count as a second pulse: " + "; ".join(
            f"{point.corner} {point.floor:.1f} V {microseconds(point.dwell)}: {point.pulses}" for point in extra) + ".")

    # Tabulate the shortest dips and every run
    shown = sorted({floor for _, floor in found})
    shortest = figure_table(
        ["Floor (V)", *[f"{corner} ({conditions[corner][0]:g} V, {conditions[corner][1]:g} C)" for corner in corners]],
        [(f"{floor:.1f}", [dwell_cell(found[corner, floor]) if (corner, floor) in found else "not run"
                           for corner in corners]) for floor in shown])
    every = figure_table(["Corner", "Floor (V)", "Dwell (us)", "Pulses", "Outcome", "Reason"], [
        (point.corner, [f"{point.floor:.1f}", f"{point.dwell * 1e6:g}", blank_or(point.pulses, "d"), point.status,
                        point.reason.replace("|", "/")]) for point in everything])
    notes = [
        "## Scope",
        "",
        f"The deck rises at 10 V/ms, holds 100 us, falls at {EDGE} to the floor, holds it for the dwell, rises "
        f"at {EDGE} and holds 50 us. Each run is one signoff sim call with --samples 0 at one corner, floor and "
        f"dwell, in its own folder under {BUILD}/brownout_dip/. The decks include the macro as their "
        f"cells.spice names it: {cells}.",
        "",
        f"benches/pulses.py counts reset pulses from VDD = 1.0 V up, and a run with {REARM_PULSES} or more pulses "
        f"has a second reset pulse. At each floor the search runs the longest dwell, {microseconds(DWELLS[-1])}, "
        f"first. Without a second pulse there the floor gives none. Otherwise it halves the grid of "
        f"{len(DWELLS)} dwells from {microseconds(DWELLS[0])} to {microseconds(DWELLS[-1])} (the E12 series) "
        "until the shortest dwell with a second pulse and the next shorter one without are found, in at most "
        f"{most_runs(len(DWELLS))} runs. A run that fails or ends inside a pulse stops the search at its floor.",
        "",
        f"The floors are {', '.join(f'{floor:.1f}' for floor in floors)} V. Where two of them bracket V_bod, the "
        "floor halfway between runs as well. V_bod lies between the highest floor with a second pulse and the "
        "next floor run. It is given only where every floor above that one gives no second pulse.",
        "",
        "## Shortest dip with a second reset pulse",
        "",
        "Each cell gives the time at the floor of the shortest dwell with a second pulse, and the longest run "
        "without one.",
        "",
        *shortest,
        "",
        *level_lines(levels, {corner: conditions[corner][0] for corner in corners}),
        "",
        *([*sentences, ""] if sentences else []),
        "## Every run",
        "",
        *every,
    ]
    return Record(
        "# Shortest brown-out dip that gives a second reset pulse", notes,
        [(f"{point.corner}, floor {point.floor:g} V, dwell {microseconds(point.dwell)}",
          runs[point.corner, point.floor, point.dwell], []) for point in everything],
        (BOD_COLUMNS, dip_rows(everything)),
        [f"{point.corner}, {point.floor:g} V, {microseconds(point.dwell)}: {point.status}, {point.reason}"
         for point in everything if point.status != "measured"],
        "sweeps/sweep.py brownout-dip",
    )


# Datasheet characterisation
GDS = ROOT / "build" / "gds" / "por.gds"
SIGMA_ROW = "threshold_sigma"
CHARACTERISTIC_COLUMNS = ("bench", "corner", "figure", "value", "source")

# Bench, corners and the figures that the datasheet reads
CHARACTERISE = (
    ("model", THREE, ("vth", "t_rel_ns", "v_hold", "v_rearm", "t_rearm_us", "v_bod", "t_bod_us",
                      "release_transistors", "release_model", "error")),
    ("glitch", THREE, ("pulses",)),
    ("rearm", THREE, ("pulses", "vrel")),
    ("power_cycle", THREE, ("pulses",)),
    ("brownout", THREE, ("pulses", "bod_delay")),
    ("brownout_slow", THREE, ("vrel", "vbod", "hyst")),
    ("idle", ("tt",), ("idd",)),
)


def case_figures(run, bench, corners, names):
    """Rows of (bench, corner, figure, value) from one signoff sim, or the reason it gives none."""
    found = {}
    for line in run_lines(run.stdout, bench):
        if line.settings:
            raise SweepError(f"{bench}: unexpected settings in {line}")
        if line.corner in found:
            raise SweepError(f"{bench}: corner {line.corner} given twice")
        if line.kind != "figures":
            raise SweepError(f"{bench} at {line.corner}: {line.text}")
        try:
            found[line.corner] = figures(line.text)
        except SweepError as error:
            raise SweepError(f"{bench} at {line.corner}: {error}")
    rows = []
    for corner in corners:
        if corner not in found:
            raise SweepError(f"{bench}: no run line at {corner}")
        for name in names:
            text = found[corner].get(name)
            if text is None:
                raise SweepError(f"{bench} at {corner}: no figure {name}")
            try:
                rows.append((bench, corner, name, float(text)))
            except ValueError:
                raise SweepError(f"{bench} at {corner}: {name}={text} is not a number")
    return rows


def sigma_figure(run):
    values = [match[2] for match in map(ROW_VALUE.match, run.stdout) if match and match[1] == SIGMA_ROW]
    if len(values) != 1:
        raise SweepError(f"{len(values)} lines of row {SIGMA_ROW}, one expected")
    try:
        return float(values[0])
    except ValueError:
        raise SweepError(f"row {SIGMA_ROW}: {values[0]} is not a number")


def drawn_area():
    """Width, height and area of the drawn macro's bounding box, in um."""
    try:
        import klayout.db as db
    except ImportError:
        raise SweepError("the klayout module is missing")
    if not GDS.is_file():
        raise SweepError(f"{GDS} is missing; run make gds first")
    layout = db.Layout()
    layout.read(str(GDS))
    cell = layout.cell("por")
    if cell is None:
        raise SweepError(f"{GDS} has no cell por")
    box = cell.dbbox()
    return box.width(), box.height(), box.width() * box.height()


def characterise(options):
    benches = pick(options, "bench", [bench for bench, _, _ in CHARACTERISE] + ["ramp_10vms"])
    kept = pick(options, "corner", THREE)
    cases = [(bench, tuple(corner for corner in corners if corner in kept), names)
             for bench, corners, names in CHARACTERISE if bench in benches]
    cases = [case for case in cases if case[1]]
    calls = {bench: (f"{bench} at {','.join(corners)}", dict(
        bench=bench, corners=",".join(corners), folder=f"characterise/{bench}", jobs=options.jobs))
        for bench, corners, _ in cases}
    if "ramp_10vms" in benches and "tt" in kept:
        calls["sigma"] = (f"ramp_10vms with {SAMPLES} mismatch samples at tt", dict(
            bench="ramp_10vms", corners="tt", folder="characterise/sigma", jobs=options.jobs, samples=SAMPLES))
    runs = run_all(calls)

    # Read the figures, the sigma and the drawn area
    rows, failures = [], []
    for bench, corners, names in cases:
        try:
            rows += case_figures(runs[bench], bench, corners, names)
        except SweepError as error:
            failures.append(str(error))
    try:
        rows += [("ramp_10vms", "tt", "vrel_sigma", sigma_figure(runs["sigma"]))] if "sigma" in runs else []
    except SweepError as error:
        failures.append(str(error))
    try:
        width, height, area = drawn_area()
        rows += [("layout", "none", "width_um", width), ("layout", "none", "height_um", height),
                 ("layout", "none", "area_um2", area)]
    except SweepError as error:
        failures.append(str(error))

    notes = [
        "## Scope",
        "",
        "Each bench runs once a corner with --samples 0, except the threshold sigma, which is signoff's row "
        f"{SIGMA_ROW} over {SAMPLES} mismatch samples at tt. The area is the bounding box of the drawn cell "
        "in build/gds/por.gds. runs/characteristics.csv holds the figures for doc/datasheet.py.",
        "",
        "## Failures",
        "",
        *([f"- {failure}" for failure in failures] or ["None."]),
    ]
    table = [(bench, corner, name, f"{value:.7g}", "drawn layout" if bench == "layout" else "extracted layout")
             for bench, corner, name, value in rows]
    return Record("# Datasheet characterisation of the power-on reset", notes,
                  [(None, run, []) for run in runs.values()], (CHARACTERISTIC_COLUMNS, table), failures)


# Low-voltage output
LOW_VOLTAGE_CONFIG = "signoff/por.toml"
LOW_VOLTAGE_COLUMNS = (
    "bench", "corner", "setting", "vdd", "vdd_lv", "temp", "figure", "value", "unit", "source",
)

# Bench and the figures of the low-voltage output that it prints, with their units
LOW_VOLTAGE = (
    ("lv_power_up", (("pulses", ""), ("hold_lv", "V/V"), ("delay_lv", "ns"), ("idd_lv_reset", "uA"))),
    ("lv_late", (("pulses", ""), ("peak_lv", "V/V"))),
    ("lv_vdd_loss", (("hold_lv_absent", "V/V"),)),
    ("idle", (("idd_lv", "uA"),)),
    ("ramp_1vns", (("lv_node_low", "V"), ("lv_node_high", "V"))),
)

LowVoltage = namedtuple("LowVoltage", "bench corner temp figure value")


def low_voltage_supply(name):
    for entry in load(LIMITS).get("corner", []):
        if entry.get("name") == name:
            supply = entry.get("params", {}).get("vdd_lv")
            if supply is None:
                raise SweepError(f"{LIMITS}: corner {name} has no parameter vdd_lv")
            return finite(supply, f"vdd_lv of {name}")
    raise SweepError(f"{LIMITS}: no corner {name}")


def figure_rows(bench, name):
    """The rows that judge one figure of a bench, from the locked rows and the project's own."""
    return [spec for path in (LIMITS, OWN_ROWS) for spec in load(path).get("spec", [])
            if spec.get("figure") == f"{bench}.{name}"]


def added_temperatures(bench, corners):
    """(corner, temperature) runs that the rows of a bench add at the corners asked, from their own temp sweeps."""
    added = []
    for path in (LIMITS, OWN_ROWS):
        for spec in load(path).get("spec", []):
            if not spec.get("figure", "").startswith(f"{bench}.") or "at" not in spec:
                continue
            # rows of the output load add runs that this record leaves out, as the notes say
            if set(spec["at"]) <= LOAD_SETTINGS:
                continue
            if set(spec["at"]) != {"temp"}:
                raise SweepError(f"{path}: row {spec['name']} sweeps {', '.join(spec['at'])}, only temp is read")
            for corner in spec.get("corners", corners):
                for temp in spec["at"]["temp"]:
                    if corner in corners and (corner, float(temp)) not in added:
                        added.append((corner, float(temp)))
    return added


def low_voltage_figures(run, bench, corners, names, added=()):
    """Figures of one signoff sim call, one per run and name; temperature None is the corner's own.

    Runs at other temperatures than those named in added are kept as well, since signoff runs a row's temp
    sweep at every corner asked.
    """
    reason = problem(run, bench)
    if reason:
        raise SweepError(f"{bench}: {reason}")
    found = {}
    for line in run_lines(run.stdout, bench):
        if line.settings and line.settings.keys() <= LOAD_SETTINGS:
            continue
        if line.settings.keys() - {"temp"}:
            raise SweepError(f"{bench} at {line.corner}: unexpected settings {line.settings}")
        temp = float(line.settings["temp"]) if "temp" in line.settings else None
        where = line.corner + ("" if temp is None else f", {temp:g} C")
        if line.corner not in corners:
            raise SweepError(f"{bench}: run at {where} was not asked for")
        if (line.corner, temp) in found:
            raise SweepError(f"{bench}: run at {where} given twice")
        if line.kind != "figures":
            raise SweepError(f"{bench} at {where}: {line.text}")
        try:
            found[line.corner, temp] = figures(line.text)
        except SweepError as error:
            raise SweepError(f"{bench} at {where}: {error}")

    # Check the runs asked for, then read each figure
    for corner, temp in [(corner, None) for corner in corners] + list(added):
        if (corner, temp) not in found:
            raise SweepError(f"{bench}: no run line at {corner}" + ("" if temp is None else f", {temp:g} C"))
    order = {corner: index for index, corner in enumerate(corners)}
    rows = []
    for corner, temp in sorted(found, key=lambda run: (run[1] is not None, order[run[0]], run[1] or 0)):
        where = corner + ("" if temp is None else f", {temp:g} C")
        for name in names:
            text = found[corner, temp].get(name)
            if text is None:
                raise SweepError(f"{bench} at {where}: no figure {name}")
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise SweepError(f"{bench} at {where}: {name}={text} is not a number")
            rows.append(LowVoltage(bench, corner, temp, name, value))
    return rows


def layout_name():
    return str(GDS.relative_to(ROOT)) if GDS.is_relative_to(ROOT) else str(GDS)


def gds_digest():
    if not GDS.is_file():
        raise SweepError(f"{layout_name()} is missing")
    return hashlib.sha256(GDS.read_bytes()).hexdigest()


def make_gds():
    log(f"{layout_name()} is missing, running make gds")
    result = subprocess.run(["make", "gds"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        lines = (result.stderr or result.stdout).strip().splitlines()
        raise SweepError(f"make gds failed with exit code {result.returncode}: {lines[-1] if lines else 'no output'}")


def limit_words(spec, unit):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}".rstrip() if low != high else f"exactly {low:g}"
    if low is not None:
        return f"at least {low:g} {unit}".rstrip()
    if high is not None:
        return f"at most {high:g} {unit}".rstrip()
    return "printed only"


def low_voltage(options):
    benches = pick(options, "bench", [bench for bench, _ in LOW_VOLTAGE])
    corners = pick(options, "corner", THREE)
    cases = [(bench, names) for bench, names in LOW_VOLTAGE if bench in benches]
    supplies = {corner: (*corner_conditions(corner), low_voltage_supply(corner)) for corner in corners}
    added = {bench: added_temperatures(bench, corners) for bench, _ in cases}

    # Build the layout where it is missing, since every run is on its extraction
    if not GDS.is_file():
        make_gds()
    digest = gds_digest()

    runs = run_all({bench: (f"{bench} at {','.join(corners)}", dict(
        bench=bench, corners=",".join(corners), folder=f"low_voltage/{bench}", jobs=options.jobs,
        config=LOW_VOLTAGE_CONFIG)) for bench, _ in cases})

    # Read the figures, and what each deck included
    found, failures, cells = {}, [], {}
    for bench, names in cases:
        cells[bench] = deck_cells(f"{BUILD}/low_voltage/{bench}") if runs[bench].code is not None else ""
        try:
            found[bench] = low_voltage_figures(runs[bench], bench, corners, [name for name, _ in names],
                                               added[bench])
        except SweepError as error:
            failures.append(str(error))
            continue
        if "extracted" not in cells[bench]:
            failures.append(f"{bench}: the decks include {cells[bench] or 'no cells'}, not the extracted layout")
            del found[bench]

    # Tabulate one line a figure, one column a run
    columns = [(corner, None) for corner in corners]
    columns += sorted({run for runs_added in added.values() for run in runs_added} |
                      {(row.corner, row.temp) for rows in found.values() for row in rows if row.temp is not None},
                      key=lambda run: (corners.index(run[0]), run[1]))
    heading = ["Bench", "Figure", "Unit"]
    for corner, temp in columns:
        vdd, own, supply = supplies[corner]
        heading.append(f"{corner} ({vdd:g} V, {supply:g} V, {own if temp is None else temp:g} C)")
    heading += ["Row", "Limit", "Verdict"]
    verdicts = {bench: row_words(runs[bench].stdout) for bench, _ in cases}
    body, missed = [], []
    for bench, names in cases:
        values = {(row.corner, row.temp, row.figure): row.value for row in found.get(bench, [])}
        for name, unit in names:
            rows = figure_rows(bench, name)
            missed += [f"{bench}: row {spec['name']} {verdicts[bench][spec['name']]}" for spec in rows
                       if bench in found and verdicts[bench].get(spec["name"], "met") != "met"]
            cells_of_runs = []
            for corner, temp in columns:
                if (corner, temp, name) in values:
                    cells_of_runs.append(f"{values[corner, temp, name]:.4g}")
                else:
                    cells_of_runs.append("failed" if bench not in found else "not run")
            body.append((bench, [name, unit, *cells_of_runs, ", ".join(spec["name"] for spec in rows) or "none",
                                 "; ".join(limit_words(spec, unit) for spec in rows) or "none",
                                 ", ".join(verdicts[bench].get(spec["name"], "not printed") for spec in rows)
                                 or "none"]))

    extra_runs = [f"{bench} at {corner}, {temp:g} C" for bench, runs_added in added.items()
                  for corner, temp in runs_added]
    notes = [
        "## Scope",
        "",
        f"Each bench runs once at {', '.join(corners)} with --samples 0, in one signoff sim call per bench on "
        f"{LOW_VOLTAGE_CONFIG}, without --schematic. The decks include the macro as their cells.spice names it: "
        f"{', '.join(sorted(set(cells.values()) - {''})) or 'no deck was written'}. The layout is "
        f"{layout_name()}, sha256 {digest}.",
        "",
        "A column gives the corner with VDD, VDD_LV and the temperature. Runs that the rows of the output load add "
        "(cload set, with no load on RST and RST_LV) are left out; every figure here is taken with 1 pF. "
        + (f"Rows with a temperature sweep of their own add the runs {', '.join(extra_runs)}, and signoff runs that "
           "sweep at every corner asked, so those runs stand in the table as well. " if extra_runs else "")
        + "Row, limit and verdict are signoff's, for the rows that judge the figure; a row limited to some corners "
        "is judged there alone. A figure of a run that failed or printed none is written as failed and carries no "
        f"number. {Path(options.table).name} holds the figures for doc/datasheet.py, with the setting of a run "
        "that a row's sweep added.",
        "",
        "## Figures",
        "",
        *figure_table(heading, body),
        "",
        "## Failures",
        "",
        *([f"- {failure}" for failure in failures] or ["None."]),
        *(["", "## Rows not met", "", *[f"- {text}" for text in missed]] if missed else []),
    ]
    table = [(row.bench, row.corner, "" if row.temp is None else f"temp={row.temp:g}", f"{supplies[row.corner][0]:g}",
              f"{supplies[row.corner][2]:g}",
              f"{supplies[row.corner][1] if row.temp is None else row.temp:g}", row.figure, f"{row.value:.7g}",
              dict(names)[row.figure], "extracted layout")
             for bench, names in cases for row in found.get(bench, [])]
    return Record("# Low-voltage output of the power-on reset", notes,
                  [(f"{bench} at {', '.join(corners)}", runs[bench], []) for bench, _ in cases],
                  (LOW_VOLTAGE_COLUMNS, table), failures, configuration=LOW_VOLTAGE_CONFIG)


# Jump of the release under the sine
JUMP_SCAN = tuple(range(0, 360, 10))
JUMP_STEP = 1e-5                    # degrees between the two sides when the search stops
JUMP_OFFSETS = (1e-5, 1e-4, 1e-3, 1e-2)
SINE_PERIOD_NS = 10000.0            # the deck's 100 kHz sine
JUMP_VREL = 0.05                    # least change of the release supply at a jump of the release, V


def jump_brackets(scan):
    """The neighbouring scan phases, [(low, high)], between which the release moves to another crest.

    scan maps phases in degrees to (first pulse width in ns, supply at the first release in V); a scan of a whole
    turn ends at its first phase plus 360 degrees, which the deck runs as a phase of its own. The width changes by
    more than half a sine period where the release moves to another crest, and also where the count, which starts
    at VDD = 0.8 V, starts on another crest; only the first changes the supply at the release, by JUMP_VREL or more.
    """
    phases = sorted(scan)
    if len(phases) < 2:
        raise SweepError("fewer than two scan phases")
    for phase in phases:
        finite(phase, "scan phase")
        if not isinstance(scan[phase], tuple) or len(scan[phase]) != 2:
            raise SweepError(f"phase {phase:g}: not a (width, vrel) pair: {scan[phase]!r}")
        finite(scan[phase][0], f"width at phase {phase:g}")
        finite(scan[phase][1], f"vrel at phase {phase:g}")
    jumps = [(low, high) for low, high in zip(phases, phases[1:])
             if abs(scan[high][0] - scan[low][0]) > SINE_PERIOD_NS / 2
             and abs(scan[high][1] - scan[low][1]) >= JUMP_VREL]
    if not jumps:
        raise SweepError("no jump of the release in the scan")
    return jumps


def jump_side(width, low, high):
    """'low' or 'high': the end of a bracket whose release a run shares, from the first pulse widths in ns."""
    for name, value in (("width", width), ("width at the low end", low), ("width at the high end", high)):
        finite(value, name)
    if abs(high - low) <= SINE_PERIOD_NS / 2:
        raise SweepError("the two ends of the bracket release on the same crest")
    near_low, near_high = abs(width - low), abs(width - high)
    if near_low == near_high:
        raise SweepError(f"a width of {width:g} ns lies as near the one end as the other")
    return "low" if near_low < near_high else "high"


def late_end(low, high):
    """Of the two ends (phase, vrel) of a bracket, the one whose release falls at the lower supply, with the sign of
    a step away from the other end."""
    (low_phase, low_vrel), (high_phase, high_vrel) = low, high
    for name, value in (("low phase", low_phase), ("low vrel", low_vrel), ("high phase", high_phase),
                        ("high vrel", high_vrel)):
        finite(value, name)
    if low_vrel == high_vrel:
        raise SweepError("both ends release at the same supply")
    return (low_phase, -1) if low_vrel < high_vrel else (high_phase, +1)


def phase_releases(run, corner, phases):
    """{phase: release} of one glitch_troughs call at one corner; a call that can't be read fails every phase."""
    reason = problem(run, "glitch_troughs")
    if reason:
        return {phase: Release("failed", None, None, None, reason) for phase in phases}
    lines = lines_at(run_lines(run.stdout, "glitch_troughs"), corner, {}, "phase", phases)
    return {phase: release(line) for phase, line in lines.items()}


def glitch_run(corner, phase, folder):
    """One glitch_troughs run at one phase: the call and its release, or why it gave none."""
    run = simulate("glitch_troughs", corner, folder, at=(f"phase={phase!r}",))
    return run, phase_releases(run, corner, (phase,))[phase]


def search_jump(corner, bracket, ends):
    """Halve the bracket at one corner until its ends lie JUMP_STEP apart; the steps and the final ends."""
    (low, high), (low_end, high_end) = bracket, ends
    label = f"{corner}.{low:g}"
    steps = []
    while high - low > JUMP_STEP:
        # a midpoint whose run stalls is replaced by a point a quarter of the way to either end
        for fraction in (0.5, 0.375, 0.625):
            phase = low + fraction * (high - low)
            run, result = glitch_run(corner, phase, f"glitch_jump/{label}.{len(steps)}")
            steps.append((phase, run, result, None))
            if result.status == "measured":
                break
        else:
            raise SweepError(f"{corner}: three runs between {low!r} and {high!r} degrees gave no release")
        side = jump_side(result.width, low_end.width, high_end.width)
        steps[-1] = (phase, run, result, side)
        if side == "low":
            low, low_end = phase, result
        else:
            high, high_end = phase, result
    return steps, (low, low_end), (high, high_end)


def glitch_jump(options):
    corners = pick(options, "corner", THREE)
    scan = pick(options, "phase", JUMP_SCAN + (360,))
    runs = run_all({corner: (f"{corner}, {len(scan)} phases", dict(
        bench="glitch_troughs", corners=corner, folder=f"glitch_jump/{corner}.scan", jobs=options.jobs,
        at=("phase=" + ",".join(f"{phase:g}" for phase in scan),))) for corner in corners})

    # Scan a whole turn and bracket the jump at each corner
    found, brackets, problems = {}, {}, []
    for corner in corners:
        found[corner] = phase_releases(runs[corner], corner, scan)
        failed = {phase: result.reason for phase, result in found[corner].items() if result.status != "measured"}
        if failed:
            raise SweepError(f"{corner} scan: no release at phases {', '.join(f'{phase:g}' for phase in failed)}: "
                             f"{next(iter(failed.values()))}")
        turn = {phase: (result.width, result.vrel) for phase, result in found[corner].items()}
        for low, high in jump_brackets(turn):
            brackets[corner, low] = (low, high), (found[corner][low], found[corner][high])
    cases = list(brackets)

    # Halve each bracket, side by side
    def one(case):
        return search_jump(case[0], *brackets[case])

    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        searches = dict(zip(cases, pool.map(one, cases)))

    # Run the late side at the offsets
    late = {}
    for corner, scan_low in cases:
        _, (low, low_end), (high, high_end) = searches[corner, scan_low]
        start, sign = late_end((low, low_end.vrel), (high, high_end.vrel))
        phases = [round(start + sign * offset, 7) for offset in JUMP_OFFSETS]
        call = simulate("glitch_troughs", corner, f"glitch_jump/{corner}.{scan_low:g}.late", jobs=options.jobs,
                        at=("phase=" + ",".join(repr(phase) for phase in phases),))
        late[corner, scan_low] = (start, sign, phases, call, phase_releases(call, corner, phases))
        for phase, result in late[corner, scan_low][4].items():
            if result.status != "measured":
                problems.append(f"{corner}, phase {phase}: {result.reason}")

    # Tables
    def cells(result):
        if result.status != "measured":
            return ["failed", "", ""]
        return [str(result.pulses), f"{result.vrel:.4f}", f"{result.width:.1f}"]

    notes = [
        "## Jump of the release under the sine",
        "",
        "The deck is benches/glitch.sp (the 800 mV peak-to-peak, 100 kHz sine on a 10 V/ms ramp), run as "
        "glitch_troughs, which counts pulses from VDD = 0.8 V. A scan over a whole turn of the phase brackets each "
        "place where the release moves to another crest: the first pulse width changes by more than half a sine "
        f"period and the supply at the release by {JUMP_VREL:g} V or more. Where the width jumps with the supply at "
        "the release unchanged, the count starts on another crest instead, and that place is not searched. "
        "Each bracket is "
        f"halved, one run at a time, until its ends lie {JUMP_STEP:g} degree apart; each run is put on the side of "
        "the end whose first pulse width it lies nearer to. The late side is the end whose release falls at the lower "
        f"supply, on the falling side of a crest; it is run again at {', '.join(f'{o:g}' for o in JUMP_OFFSETS)} "
        "degree from that end, away from the other.",
        "",
        "| Corner | Bracket of the scan | Low end | High end | Late side from | Step |",
        "|---|---|---|---|---|---|",
    ]
    for case in cases:
        (scan_low, scan_high), _ = brackets[case]
        _, (low, _), (high, _) = searches[case]
        start, sign = late[case][:2]
        notes.append(f"| {case[0]} | {scan_low:g} to {scan_high:g} | {low!r} | {high!r} | {start!r} | "
                     f"{'+' if sign > 0 else '-'} |")
    for case in cases:
        where = f"{case[0]}, jump after {case[1]:g} degrees"
        notes += ["", f"### Late side at {where}", "",
                  *figure_table(["Phase", "Pulses", "vrel (V)", "Width (ns)"],
                                [(repr(phase), cells(result)) for phase, result in late[case][4].items()]),
                  "", f"### Search at {where}", "",
                  *figure_table(["Phase", "Pulses", "vrel (V)", "Width (ns)", "Side"],
                                [(repr(phase), [*cells(result), side or "no run"])
                                 for phase, _, result, side in searches[case][0]])]
    for corner in corners:
        notes += ["", f"### Scan at {corner}", "",
                  *figure_table(["Phase", "Pulses", "vrel (V)", "Width (ns)"],
                                [(f"{phase:g}", cells(result)) for phase, result in found[corner].items()])]
    record_runs = [(f"{corner}, scan", runs[corner], []) for corner in corners]
    record_runs += [(f"{case[0]}, phase {phase!r}", run, []) for case in cases for phase, run, _, _ in searches[case][0]]
    record_runs += [(f"{case[0]}, late side of the jump after {case[1]:g} degrees", late[case][3], []) for case in cases]
    return Record("# Jump of the release under the supply sine", notes, record_runs, problems=problems)


SWEEPS = {
    "crossings": Sweep(crossings, "crossings.txt", None, 2, ("corner", "bench")),
    "mismatch": Sweep(mismatch, "mismatch.txt", None, 2, ("bench", "corner")),
    "rearm-level": Sweep(rearm, "rearm_level.txt", None, 2, ("corner", "dwell", "dip")),
    "supply-dip": Sweep(supply_dip, "supply_dip.txt", "supply_dip.csv", 2, ("corner", "edge", "dip")),
    "sweep-ramp": Sweep(sweep_ramp, "sweep_ramp.txt", "sweep_ramp.csv", 2, ("bench", "corner")),
    "sweep-temp": Sweep(sweep_temp, "sweep_temp.txt", "sweep_temp.csv", 2, ("bench", "temp")),
    "brownout-dip": Sweep(brownout, "brownout_dip.txt", "brownout_dip.csv", 2, ("corner", "vfloor")),
    "characterise": Sweep(characterise, "characteristics.txt", "characteristics.csv", 3, ("bench", "corner")),
    "low-voltage": Sweep(low_voltage, "low_voltage.txt", "low_voltage.csv", 2, ("bench", "corner")),
    "glitch-jump": Sweep(glitch_jump, "glitch_jump.txt", None, 3, ("corner", "phase")),
}


def main(arguments=None):
    global BUILD
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    parser = argparse.ArgumentParser(description="Run one sweep outside CI and write its record")
    parser.add_argument("name", choices=SWEEPS, help="the sweep, named as its make target")
    parser.add_argument("--jobs", type=int, help="simulations at a time (default 2, 3 for characterise)")
    parser.add_argument("--output", help="record file (default under runs/)")
    parser.add_argument("--table", help="CSV table, for the sweeps that write one (default under runs/)")
    parser.add_argument("--build", default="build/sweeps",
                        help="folder of signoff's run folders (default build/sweeps)")
    parser.add_argument("--corner", action="append", default=[], help="one-case mode: run only these corners")
    parser.add_argument("--bench", action="append", default=[], help="one-case mode: run only these benches")
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUES",
                        help="one-case mode: run only these values of a swept setting")
    options = parser.parse_args(arguments)
    BUILD = options.build.rstrip("/")
    sweep = SWEEPS[options.name]
    options.jobs = sweep.jobs if options.jobs is None else options.jobs
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")

    # Gather the one-case filters, which write under build/ so that no partial record lands in runs/
    options.only = {}
    for kind, texts in (("corner", options.corner), ("bench", options.bench)):
        for text in texts:
            options.only.setdefault(kind, []).extend(text.split(","))
    for text in options.at:
        name, equals, values = text.partition("=")
        if not equals or not values:
            parser.error(f"--at {text}: not NAME=VALUES")
        options.only.setdefault(name, []).extend(values.split(","))
    unknown = sorted(set(options.only) - set(sweep.axes))
    if unknown:
        parser.error(f"{options.name} sweeps {', '.join(sweep.axes)}, not {', '.join(unknown)}")
    folder = ROOT / BUILD / "one_case" if options.only else RUNS
    output = Path(options.output or folder / sweep.record)
    options.table = str(options.table or folder / (sweep.table or ""))

    # Run the sweep
    start = begin()
    log(f"{options.name}, {options.jobs} simulations at a time, from {start.commit}")
    try:
        record = sweep.run(options)
    except SweepError as error:
        log(str(error))
        return 2
    problems = list(record.problems) or ([] if record.runs else ["no case was run"])

    # Write the record and its table
    command = shlex.join(["python3", "sweeps/sweep.py", *arguments])
    command = command if options.only else f"make {options.name}, which runs {command}"
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(record_lines(record, command, start)) + "\n", encoding="utf-8")
    log(f"wrote {output}")
    if record.table:
        write_table(Path(options.table), *record.table)
        log(f"wrote {options.table}, {len(record.table[1])} lines")
    for text in problems:
        log(text)
    if problems:
        log(f"{len(problems)} problems")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
