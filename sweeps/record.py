"""Sweep run records"""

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
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "sweeps/sweeps.toml"
LIMITS = ROOT / "signoff" / "por.limits.toml"
OWN_ROWS = ROOT / "signoff" / "por.toml"
ROW_WORDS = re.compile(r"row (\S+), (met|missed|not measured)(?: (on [^:]+))?:")
SUMMARY = re.compile(r"Not a sign-off\. ([^;]+);")
FIGURE = re.compile(r"[A-Za-z_]\w*=")
NO_FIGURES = "no line 'name = number' was printed"
SIMULATED = ("cells", "benches", "signoff", "sweeps")

Run = namedtuple("Run", "command code stdout stderr seconds")
Start = namedtuple("Start", "commit digest date")
RunLine = namedtuple("RunLine", "corner settings text kind")


def log(program, message):
    print(f"{program}: {message}", file=sys.stderr, flush=True)


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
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
    """The tree and the clock as the runs start."""
    commit, digest = tree_state()
    return Start(commit, digest, datetime.datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z"))


def window(row):
    """Least and greatest value of a row, locked or the project's own."""
    for path in (LIMITS, OWN_ROWS):
        with open(path, "rb") as handle:
            rows = tomllib.load(handle)
        for spec in rows.get("spec", []):
            if spec.get("name") == row:
                if "min" not in spec or "max" not in spec:
                    raise RuntimeError(f"{path}: row {row} is not a window")
                return float(spec["min"]), float(spec["max"])
    raise RuntimeError(f"{LIMITS} and {OWN_ROWS}: no row {row}")


def signoff_sim(arguments):
    """Run signoff sim from the project root and keep all that it printed."""
    command = ["signoff", "sim", *arguments]
    started = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        return Run(shlex.join(command), None, [], [f"cannot start signoff: {error}"], 0.0)
    return Run(
        shlex.join(command),
        result.returncode,
        result.stdout.splitlines(),
        result.stderr.splitlines(),
        time.monotonic() - started,
    )


def run_lines(lines, bench):
    """The per-run lines of one bench, without the mismatch summary."""
    found = []
    for line in lines:
        if not line.startswith(bench + " "):
            continue
        head, separator, text = line.partition(": ")
        words = head.split()
        if not separator or len(words) < 2 or words[0] != bench:
            continue
        if words[2:] == ["mismatch"]:
            continue
        settings = {}
        for word in words[2:]:
            name, equals, value = word.partition("=")
            if not equals:
                raise ValueError(f"setting without a value in {line!r}")
            settings[name] = value
        if FIGURE.match(text):
            kind = "figures"
        elif text.startswith(NO_FIGURES):
            kind = "no figures"
        else:
            kind = "failed"
        found.append(RunLine(words[1], settings, text, kind))
    return found


def figures(text):
    """Figures of a run line as {name: text}."""
    values = {}
    for item in text.split(", "):
        name, equals, value = item.partition("=")
        if not equals or not re.fullmatch(r"[A-Za-z_]\w*", name):
            raise ValueError(f"not a figure: {item!r}")
        values[name] = value
    return values


def row_words(lines):
    """signoff's verdict of each row line, as {row: word}."""
    return {match[1]: match[2] for match in map(ROW_WORDS.match, lines) if match}


def completed(run, bench, expected):
    """Whether every run of a case finished, with the reason when not.

    A row's own sweep (at = ...) adds runs to a case, so more run lines than expected are fine.
    """
    if run.code is None:
        return False, run.stderr[0]
    try:
        lines = run_lines(run.stdout, bench)
    except ValueError as error:
        return False, str(error)
    failed = [line for line in lines if line.kind == "failed"]
    if failed:
        return False, f"{len(failed)} of {len(lines)} runs failed"
    if len(lines) < expected:
        return False, f"{len(lines)} run lines, at least {expected} expected"
    if run.code == 1 and all(word == "met" for word in row_words(run.stdout).values()):
        return False, "exit code 1 with every row met"
    if run.code not in (0, 1):
        return False, f"exit code {run.code}"
    return True, ""


def netlist(runs):
    """What signoff says it simulated, from its row lines, else from its last line."""
    words = set()
    for run in runs:
        for match in map(ROW_WORDS.match, run.stdout):
            if match and match[3]:
                words.add(match[3])
    if not words:
        for run in runs:
            for match in map(SUMMARY.match, run.stdout):
                if match:
                    words.add(match[1])
    if not words:
        return "not stated by signoff"
    return ", ".join(sorted(words)) + " (as signoff printed it)"


def transcript(run):
    """A run's command, all that it printed, and its exit code."""
    lines = [f"$ {run.command}"]
    lines += [f"    {line}" for line in run.stdout]
    lines += [f"    stderr: {line}" for line in run.stderr]
    code = "none (not started)" if run.code is None else str(run.code)
    lines.append(f"exit code {code}, {run.seconds:.0f} s")
    return lines


def header(title, command, start, runs, notes=(), generator=None):
    commit = start.commit
    if tree_state()[1] != start.digest:
        commit += ", and the cells, benches or configurations changed while the runs went on"
    lines = [
        title,
        "",
        "| Item | Value |",
        "|---|---|",
        *([f"| Generator | {generator} |"] if generator else []),
        f"| Commit | {commit} |",
        f"| Started | {start.date} |",
        f"| Netlist | {netlist(runs)} |",
        f"| Command | {command} |",
        f"| Configuration | {CONFIG} |",
        "",
    ]
    if notes:
        lines += [*notes, ""]
    return lines


def write(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")


def finish_sweep(program, lines, transcripts, points, output, table):
    """Write a sweep's record with its transcripts and its CSV table; 1 if a run gave no figures."""
    lines = [*lines, "## Runs", ""]
    for title, run in transcripts.items():
        lines += [f"### {title}", "", *transcript(run), ""]
    write(output, lines)
    measure.write_points(table, points)
    log(program, f"wrote {output} and {table}")

    # Fail for every run without figures
    missing = [point for point in points if point.status != "measured"]
    if missing:
        log(program, f"{len(missing)} of {len(points)} runs gave no figures")
        return 1
    return 0


# Release figures of the ramp and temperature sweeps
RELEASE = ("pulses", "vrel", "width")
WHOLE = re.compile(r"\d+")
RAMP = re.compile(r"pwl\(0 0 \{vdd\*(\d+(?:\.\d+)?)([munp]?)\} \{vdd\}\)")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
RATE_UNITS = (("V/ns", 1e9), ("V/us", 1e6), ("V/ms", 1e3))

Release = namedtuple("Release", "status pulses vrel width reason")


def corner_conditions(name):
    """Supply and temperature of a locked corner."""
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    for entry in limits.get("corner", []):
        if entry.get("name") == name:
            return float(entry["vdd"]), float(entry["temp"])
    raise RuntimeError(f"{LIMITS}: no corner {name}")


def bench_decks(config=CONFIG):
    """Each bench's deck as (name, deck), from a configuration and the files it includes."""
    decks = []
    read = set()
    while config:
        if config in read:
            raise RuntimeError(f"{config} includes itself")
        read.add(config)
        with open(ROOT / config, "rb") as handle:
            configuration = tomllib.load(handle)
        decks += [(entry.get("name"), entry.get("deck")) for entry in configuration.get("bench", [])]
        config = configuration.get("include")
    return decks


def ramp_rate(bench):
    """Supply ramp of a bench in V/s, from the source line of its deck."""
    decks = [deck for name, deck in bench_decks() if name == bench]
    if len(decks) != 1:
        raise RuntimeError(f"{CONFIG}: {len(decks)} benches named {bench}, one expected")
    if not decks[0]:
        raise RuntimeError(f"{CONFIG}: bench {bench} has no deck")
    text = (ROOT / decks[0]).read_text(encoding="utf-8")
    ramps = RAMP.findall(text)
    if len(ramps) != 1:
        raise RuntimeError(f"{decks[0]}: {len(ramps)} lines pwl(0 0 {{vdd*T}} {{vdd}}), one expected")
    number, prefix = ramps[0]
    return float(f"{1 / (float(number) * SCALE[prefix]):.6g}")


def rate_label(rate):
    for unit, scale in RATE_UNITS:
        if rate >= scale:
            break
    return f"{rate / scale:g} {unit}"


def run_problem(run, bench):
    """Why no line of a run can be taken, or an empty string."""
    if run.code is None:
        return run.stderr[0] if run.stderr else "signoff did not start"
    if run.code not in (0, 1):
        return f"exit code {run.code}"
    try:
        run_lines(run.stdout, bench)
    except ValueError as error:
        return str(error)
    if run.code == 1 and all(word == "met" for word in row_words(run.stdout).values()):
        return "exit code 1 with every row met"
    return ""


def find_line(lines, corner, settings):
    """The run line of a corner whose settings equal {name: number}, None when there is none."""
    found = []
    for line in lines:
        if line.corner != corner or line.settings.keys() != settings.keys():
            continue
        try:
            if all(abs(float(line.settings[name]) - value) < 1e-9 for name, value in settings.items()):
                found.append(line)
        except ValueError:
            raise ValueError(f"setting is not a number: {line.settings}")
    if len(found) > 1:
        raise ValueError(f"{len(found)} run lines at {corner} {settings}")
    return found[0] if found else None


def release(line):
    """Pulse count, release threshold and pulse width of one run line, or why it has none."""
    if line is None:
        return Release("failed", None, None, None, "no run line")
    if line.kind != "figures":
        return Release(line.kind, None, None, None, line.text)
    try:
        values = figures(line.text)
    except ValueError as error:
        return Release("failed", None, None, None, str(error))

    # Read the pulse count, then the two figures of the first release
    pulses = values.get("pulses")
    if pulses is None or not WHOLE.fullmatch(pulses):
        return Release("failed", None, None, None, f"no whole pulse count in: {line.text}")
    numbers = {}
    for name in RELEASE[1:]:
        if name not in values:
            return Release("failed", int(pulses), None, None, f"no {name} printed: {line.text}")
        try:
            numbers[name] = float(values[name])
        except ValueError:
            numbers[name] = math.nan
        if not math.isfinite(numbers[name]):
            return Release("failed", int(pulses), None, None, f"{name} is not a number: {values[name]!r}")
    return Release("measured", int(pulses), numbers["vrel"], numbers["width"], "")


def releases(run, bench, wanted):
    """Release of each wanted (corner, settings) of one signoff sim call, as a list in that order."""
    problem = run_problem(run, bench)
    if problem:
        return [Release("failed", None, None, None, problem) for _ in wanted]
    lines = run_lines(run.stdout, bench)
    found = []
    for corner, settings in wanted:
        try:
            found.append(release(find_line(lines, corner, settings)))
        except ValueError as error:
            found.append(Release("failed", None, None, None, str(error)))
    return found


def deck_cells(folder):
    """How each deck of a run folder names the cells it includes, from the head of its cells.spice."""
    names = set()
    for path in sorted((ROOT / folder).glob("spec/*/*/cells.spice")):
        lines = path.read_text(encoding="utf-8").splitlines()
        if len(lines) > 1 and lines[1].startswith("* "):
            names.add(lines[1][2:].strip())
    return "; ".join(sorted(names))


def significant(value, digits):
    """A number to so many significant digits, without an exponent."""
    if value == 0:
        return f"{value:.{digits - 1}f}"
    decimals = max(digits - 1 - math.floor(math.log10(abs(value))), 0)
    return f"{round(value, decimals):.{decimals}f}"


def figure_cell(point, figure):
    """A table cell of one figure: its value where measured, else the outcome."""
    if point.status != "measured":
        return point.status
    if figure == "pulses":
        return str(point.pulses)
    if figure == "vrel":
        return significant(point.vrel, 4)
    return significant(point.width * 1e-3, 4)


def figure_table(columns, rows):
    """Markdown table under a heading of columns, one line per (label, [cells])."""
    lines = ["| " + " | ".join(columns) + " |", "|---" * len(columns) + "|"]
    lines += ["| " + " | ".join([label, *values]) + " |" for label, values in rows]
    return lines
