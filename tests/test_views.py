"""LEF and schematic symbol tests"""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GDS = ROOT / "build" / "gds" / "por.gds"
LEF_SCRIPT = ROOT / "layout" / "lef.py"
SUBCIRCUIT = ROOT / "cells" / "por.spice"
XSCHEM = ROOT / "xschem"
TIMEOUT = 600

# Pins of the small macro: name, drawing layer, label layer, box in um. The LEF cases in tests/cases are
# written for this macro at the origin.
SMALL_PINS = [
    ("vdd", (8, 0), (8, 25), (1, 0, 3, 1)),
    ("vss", (10, 0), (10, 25), (5, 0, 7, 1)),
    ("rst", (10, 0), (10, 25), (9, 0, 10, 1)),
    ("vdd_lv", (30, 0), (30, 25), (12, 0, 14, 1)),
    ("rst_lv", (30, 0), (30, 25), (16, 0, 17, 1)),
]


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lef_check = load(ROOT / "layout" / "lef_check.py")


def subcircuit_ports(text, name="por"):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise ValueError(f"no .subckt {name}")


PORTS = subcircuit_ports(SUBCIRCUIT.read_text())


def write_small_macro(path, offset=(0.0, 0.0), drop=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("por")
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 2, 20, 12))
    top.shapes(layout.layer(10, 0)).insert(db.DBox(2, 3, 18, 11))
    for name, metal, text, (left, bottom, right, top_edge) in SMALL_PINS:
        top.shapes(layout.layer(*metal)).insert(db.DBox(left, bottom, right, top_edge))
        if name != drop:
            top.shapes(layout.layer(*text)).insert(db.DText(name, (left + right) / 2, (bottom + top_edge) / 2))
    top.transform(db.DTrans(db.DVector(*offset)))
    layout.write(str(path))
    return path


def build_lef(gds, lef, env=None):
    print(f"views: writing {lef} from {gds}")
    return subprocess.run([sys.executable, str(LEF_SCRIPT), "--gds", str(gds), "--lef", str(lef)],
                          capture_output=True, text=True, env=env, timeout=TIMEOUT)


def check_lef(lef, gds):
    print(f"views: reading {lef} back against {gds}")
    return lef_check.problems(lef_check.read_back(lef), lef_check.drawn(gds))


@pytest.fixture(scope="module")
def gds():
    if not GDS.is_file():
        print("views: build/gds/por.gds is missing, running make gds")
        done = subprocess.run(["make", "gds"], cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
        if done.returncode != 0 or not GDS.is_file():
            pytest.fail(f"make gds failed with exit code {done.returncode}:\n{done.stdout}{done.stderr}")
    return GDS


# Pin table

def test_pin_table_follows_subcircuit():
    assert PORTS == ["vdd", "vss", "rst", "vdd_lv", "rst_lv"]
    assert list(lef_check.PINS) == PORTS


def test_subcircuit_ports_need_the_subcircuit():
    with pytest.raises(ValueError):
        subcircuit_ports(".subckt other a b\n.ends other\n")
    assert subcircuit_ports(".subckt por a b\n+ c w=1\n.ends\n") == ["a", "b", "c"]


# LEF of the macro

def test_lef_of_macro_matches_gds(gds, tmp_path):
    lef = tmp_path / "por.lef"
    done = build_lef(gds, lef)
    assert done.returncode == 0, done.stdout + done.stderr
    assert check_lef(lef, gds) == []


@pytest.mark.parametrize("offset", [(0.0, 0.0), (3.0, 2.0)])
def test_lef_of_small_macro_matches_gds(tmp_path, offset):
    gds = write_small_macro(tmp_path / "small.gds", offset)
    lef = tmp_path / "por.lef"
    done = build_lef(gds, lef)
    assert done.returncode == 0, done.stdout + done.stderr
    assert check_lef(lef, gds) == []


def test_lef_stops_on_missing_label(tmp_path):
    gds = write_small_macro(tmp_path / "small.gds", drop="rst_lv")
    lef = tmp_path / "por.lef"
    done = build_lef(gds, lef)
    assert done.returncode != 0
    assert "missing port label: rst_lv" in done.stderr
    assert not lef.exists()


def test_lef_stops_on_missing_gds(tmp_path):
    done = build_lef(tmp_path / "absent.gds", tmp_path / "por.lef")
    assert done.returncode != 0
    assert "absent.gds is missing" in done.stderr


def test_lef_stops_on_garbled_gds(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_text("not a layout\n")
    done = build_lef(gds, tmp_path / "por.lef")
    assert done.returncode != 0
    assert "cannot read" in done.stderr


def test_lef_stops_without_magic(tmp_path):
    gds = write_small_macro(tmp_path / "small.gds")
    empty = tmp_path / "bin"
    empty.mkdir()
    done = build_lef(gds, tmp_path / "por.lef", env={**os.environ, "PATH": str(empty)})
    assert done.returncode != 0
    assert "magic is not on PATH" in done.stderr


@pytest.mark.parametrize("output, message", [("", "did not finish the script"),
                                             ("lef: done", "wrote no complete")])
def test_lef_stops_when_magic_writes_nothing(tmp_path, output, message):
    gds = write_small_macro(tmp_path / "small.gds")
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "magic"
    fake.write_text(f"#!/bin/sh\necho '{output}'\nexit 0\n")
    fake.chmod(0o755)
    lef = tmp_path / "por.lef"
    done = build_lef(gds, lef, env={**os.environ, "PATH": f"{folder}:{os.environ['PATH']}"})
    assert done.returncode != 0
    assert message in done.stderr


# LEF read-back check

@pytest.fixture
def small_gds(tmp_path):
    return write_small_macro(tmp_path / "small.gds")


def test_check_accepts_small_lef(small_gds):
    assert check_lef(CASES / "lef_small.lef", small_gds) == []


@pytest.mark.parametrize("case, expected", [
    ("lef_small_wrong_direction.lef", ["pin rst_lv has direction INOUT, wanted OUTPUT"]),
    ("lef_small_missing_pin.lef", ["pin vdd_lv is missing"]),
    ("lef_small_wide.lef", ["macro width is 40.000 um, the GDS gives 20.000 um"]),
    ("lef_small_wrong_metal.lef", ["pin rst has no Metal2 shape under its label at (9.500, 0.500)"]),
])
def test_check_rejects_wrong_lef(small_gds, case, expected):
    assert check_lef(CASES / case, small_gds) == expected


@pytest.mark.parametrize("case, code", [("lef_small.lef", 0), ("lef_small_wrong_direction.lef", 1)])
def test_check_script_exit_code(small_gds, case, code):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "lef_check.py"), "--gds", str(small_gds),
                           "--lef", str(CASES / case)], capture_output=True, text=True, timeout=TIMEOUT)
    assert done.returncode == code, done.stdout + done.stderr
    assert ("agrees with" in done.stdout) == (code == 0)


def test_check_rejects_shifted_gds(tmp_path):
    gds = write_small_macro(tmp_path / "shifted.gds", (3.0, 2.0))
    found = check_lef(CASES / "lef_small.lef", gds)
    assert "macro left edge is 0.000 um, the GDS gives 3.000 um" in found
    assert "macro bottom edge is 0.000 um, the GDS gives 2.000 um" in found


def test_check_rejects_garbled_lef(small_gds):
    with pytest.raises(lef_check.CheckError, match="exit code"):
        lef_check.read_back(CASES / "lef_garbled.lef")


def test_check_rejects_missing_lef(tmp_path):
    with pytest.raises(lef_check.CheckError, match="missing"):
        lef_check.read_back(tmp_path / "absent.lef")


def test_check_needs_openroad(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(lef_check.CheckError, match="openroad is not on PATH"):
        lef_check.read_back(CASES / "lef_small.lef")


# Schematic symbol

def netlist(folder, schematic):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    home = folder / "home"
    home.mkdir(parents=True, exist_ok=True)
    output = folder / "netlist"
    print(f"views: netlisting {schematic} into {output}")
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(schematic.parent / "xschemrc"),
                           "--netlist_path", str(output), str(schematic)], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "HOME": str(home)}, stdin=subprocess.DEVNULL, timeout=TIMEOUT)
    spice = output / f"{schematic.stem}.spice"
    if done.returncode != 0 or not spice.is_file():
        raise RuntimeError(f"xschem stopped with exit code {done.returncode}:\n{done.stdout}{done.stderr}")
    return spice.read_text()


def instance_problems(text, ports, name="por"):
    instances = [line.split() for line in text.splitlines() if line[:1].lower() == "x" and line.split()[-1] == name]
    if len(instances) != 1:
        return [f"{len(instances)} instances of {name} in the netlist, wanted 1"]
    nodes = instances[0][1:-1]
    if nodes != ports:
        return [f"instance {instances[0][0]} connects {' '.join(nodes)}, the subcircuit has {' '.join(ports)}"]
    return []


def symbol_pins(text):
    return re.findall(r"^B 5 .*\{name=(\S+) dir=(\w+)", text, re.MULTILINE)


def test_symbol_pins_follow_subcircuit():
    text = (XSCHEM / "por.sym").read_text()
    assert "type=subcircuit" in text
    assert 'format="@name @pinlist @symname"' in text
    assert symbol_pins(text) == [("vdd", "inout"), ("vss", "inout"), ("rst", "out"), ("vdd_lv", "inout"),
                                 ("rst_lv", "out")]


def test_schematic_netlists_in_port_order(tmp_path):
    text = netlist(tmp_path, XSCHEM / "por_top.sch")
    assert instance_problems(text, PORTS) == []
    assert "x1 vdd vss rst vdd_lv rst_lv por" in text.splitlines()
    assert ".subckt por " not in text


def test_swapped_symbol_pins_are_caught(tmp_path):
    copy = tmp_path / "xschem"
    shutil.copytree(XSCHEM, copy)
    symbol = copy / "por.sym"
    lines = symbol.read_text().splitlines(keepends=True)
    vdd = next(k for k, line in enumerate(lines) if "{name=vdd " in line)
    vss = next(k for k, line in enumerate(lines) if "{name=vss " in line)
    lines[vdd], lines[vss] = lines[vss], lines[vdd]
    symbol.write_text("".join(lines))
    text = netlist(tmp_path, copy / "por_top.sch")
    assert instance_problems(text, PORTS) == [
        "instance x1 connects vss vdd rst vdd_lv rst_lv, the subcircuit has vdd vss rst vdd_lv rst_lv"]


def test_missing_symbol_is_caught(tmp_path):
    copy = tmp_path / "xschem"
    copy.mkdir()
    for name in ("por_top.sch", "xschemrc"):
        shutil.copy(XSCHEM / name, copy / name)
    with pytest.raises(RuntimeError, match="exit code"):
        netlist(tmp_path, copy / "por_top.sch")


def test_broken_kit_setup_is_caught(tmp_path):
    copy = tmp_path / "xschem"
    shutil.copytree(XSCHEM, copy)
    setup = copy / "xschemrc"
    setup.write_text(setup.read_text().replace("/ihp-sg13g2/libs.tech/", "/nokit/libs.tech/"))
    with pytest.raises(RuntimeError, match="exit code 1"):
        netlist(tmp_path, copy / "por_top.sch")


def test_netlist_without_instance_is_caught():
    assert instance_problems("** empty\n.end\n", PORTS) == ["0 instances of por in the netlist, wanted 1"]
