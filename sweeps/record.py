"""Sweep run records"""

import datetime
import hashlib
import re
import shlex
import subprocess
import sys
import time
import tomllib
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "sweeps/sweeps.toml"
LIMITS = ROOT / "signoff" / "por.limits.toml"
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
    """Least and greatest value of a locked row."""
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    for spec in limits.get("spec", []):
        if spec.get("name") == row:
            if "min" not in spec or "max" not in spec:
                raise RuntimeError(f"{LIMITS}: row {row} is not a window")
            return float(spec["min"]), float(spec["max"])
    raise RuntimeError(f"{LIMITS}: no row {row}")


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


def header(title, command, start, runs, notes=()):
    commit = start.commit
    if tree_state()[1] != start.digest:
        commit += ", and the cells, benches or configurations changed while the runs went on"
    lines = [
        title,
        "",
        "| Item | Value |",
        "|---|---|",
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
