"""Layout rule measurement tests"""

import importlib.util
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
CASES = ROOT / "tests" / "cases"
GENERATOR = CASES / "make_gds_cases.py"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
FIGURE = re.compile(r"([a-z_]+) = (\S+)")
LAYER_COUNT = re.compile(r"rules: (\w+): (\d+) wide-metal spacing violations?\b.*")
NAMES = ["tie_distance_um", "tie_violations", "spacing_violations"]
LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]
TOLERANCE = 0.05


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module", autouse=True)
def cases():
    result = subprocess.run([sys.executable, str(GENERATOR)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def run(*arguments, cwd=None):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *arguments],
        capture_output=True,
        text=True,
        cwd=cwd,
    )


def parse(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.fullmatch(line)
        assert match, f"not a figure line: {line!r}"
        values[match[1]] = match[2]
    assert list(values) == NAMES
    for name in NAMES[1:]:
        assert values[name].isdigit(), f"{name} is not a count: {values[name]}"
    return {name: float(value) for name, value in values.items()}


def layer_counts(result):
    counts = {}
    for line in result.stderr.splitlines():
        match = LAYER_COUNT.fullmatch(line)
        if match:
            counts[match[1]] = int(match[2])
    return counts


def measure(case, *options):
    return run("--gds", str(CASES / f"{case}.gds"), *options)


def figures(case):
    return parse(measure(case))


def expected(distance, tie_violations, spacing_violations):
    return {
        "tie_distance_um": pytest.approx(distance, abs=TOLERANCE),
        "tie_violations": tie_violations,
        "spacing_violations": spacing_violations,
    }


# Substrate ties
@pytest.mark.parametrize(
    "case, distance, violations",
    [
        ("tie_at_19", 19.0, 0),
        ("tie_at_21", 21.0, 1),
        ("tie_at_19_left", 19.0, 0),
        ("tie_at_21_left", 21.0, 1),
        ("tie_diagonal", 15.0, 0),
        ("strip_far_end", 31.0, 1),
        ("strip_far_end_left", 31.0, 1),
        ("worst_on_left", 18.0, 0),
        ("worst_on_right", 18.0, 0),
        ("two_over", 25.0, 2),
        ("between_ties", 15.0, 0),
        ("guard_ring", 19.0, 0),
        ("abutted_tie", 8.0, 0),
        ("thick_gate_oxide", 19.0, 0),
    ],
)
def test_tie_distance(case, distance, violations):
    assert figures(case) == expected(distance, violations, 0)


# Wells and implants
@pytest.mark.parametrize(
    "case, distance",
    [
        ("nplus_in_well", 10.0),
        ("strip_half_in_well", 17.0),
        ("pplus_in_well", 12.0),
        ("pwell_block", 10.0),
        ("nsd_block", 10.0),
    ],
)
def test_well_and_implant_layers(case, distance):
    assert figures(case) == expected(distance, 0, 0)


@pytest.mark.parametrize("case", ["well_only", "empty_cell"])
def test_no_nplus_outside_wells(case):
    result = measure(case)
    assert parse(result) == expected(0.0, 0, 0)
    assert "no N+ area outside wells" in result.stderr


# Wide-metal spacing
SPACING_RULES = {
    "metal1_e": "Metal1",
    "metal1_f": "Metal1",
    "metal2_e": "Metal2",
    "metal2_f": "Metal2",
    "metal3_e": "Metal3",
    "metal4_e": "Metal4",
    "metal5_e": "Metal5",
    "metal5_f": "Metal5",
    "topmetal2": "TopMetal2",
}
ORDERS = ["left", "right", "below", "above"]


def check_spacing(case, layer, count):
    result = measure(case)
    assert parse(result) == expected(0.0, 0, count)
    counts = {name: 0 for name in LAYERS}
    if layer is not None:
        counts[layer] = count
    assert layer_counts(result) == counts


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("rule", SPACING_RULES)
def test_spacing_at_rule(rule, order):
    check_spacing(f"{rule}_pass_{order}", SPACING_RULES[rule], 0)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("rule", SPACING_RULES)
def test_spacing_under_rule(rule, order):
    check_spacing(f"{rule}_fail_{order}", SPACING_RULES[rule], 1)


@pytest.mark.parametrize("order", ["left", "right"])
@pytest.mark.parametrize(
    "case, layer, count",
    [
        ("metal1_run_under", "Metal1", 0),
        ("metal1_run_at", "Metal1", 0),
        ("metal1_run_over", "Metal1", 1),
        ("metal1_offset_under", "Metal1", 0),
        ("metal1_offset_over", "Metal1", 1),
        ("metal1_narrow", "Metal1", 0),
        ("metal1_just_wide", "Metal1", 1),
        ("metal2_f_run_at", "Metal2", 0),
        ("topmetal2_run_at", "TopMetal2", 0),
    ],
)
def test_spacing_limits(case, layer, count, order):
    check_spacing(f"{case}_{order}", layer, count)


@pytest.mark.parametrize(
    "case, layer, count",
    [
        ("metal1_both_wide", "Metal1", 1),
        ("metal2_both_rules", "Metal2", 1),
        ("metal1_both_sides", "Metal1", 2),
        ("metal1_notch", "Metal1", 1),
        ("topmetal2_in_inductor", None, 0),
    ],
)
def test_spacing_shapes(case, layer, count):
    check_spacing(case, layer, count)


def test_spacing_on_two_layers():
    result = measure("two_layers")
    assert parse(result) == expected(0.0, 0, 2)
    assert layer_counts(result) == {"Metal1": 1, "Metal2": 0, "Metal3": 0, "Metal4": 0, "Metal5": 0, "TopMetal2": 1}


# Bad input
def check_failure(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip().splitlines()[-1].startswith("rules: ")


@pytest.mark.parametrize("case", ["garbled", "truncated", "no_cell", "no_tie"])
def test_bad_layout(case):
    check_failure(measure(case))


def test_missing_file(tmp_path):
    check_failure(run("--gds", str(tmp_path / "por.gds")))


def test_folder_as_file():
    check_failure(run("--gds", str(CASES)))


def test_missing_cell():
    result = measure("tie_at_19", "--cell", "core")
    check_failure(result)
    assert "no cell core" in result.stderr


def test_netlist_of_the_cell():
    plain = figures("tie_at_19")
    assert parse(measure("tie_at_19", "--netlist", str(CASES / "netlist_por.spice"))) == plain


def test_netlist_of_another_cell():
    result = measure("tie_at_19", "--netlist", str(CASES / "netlist_core.spice"))
    check_failure(result)
    assert "no subcircuit por" in result.stderr


def test_missing_netlist(tmp_path):
    check_failure(measure("tie_at_19", "--netlist", str(tmp_path / "por.spice")))


def test_default_layout_in_project(tmp_path):
    result = run(cwd=tmp_path)
    assert str(ROOT / "build" / "gds" / "por.gds") in result.stderr


# Kit tables
def kit_layers():
    text = (KIT / "sg13g2.lyp").read_text()
    pairs = re.findall(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)", text)
    return {name: (int(layer), int(datatype)) for name, layer, datatype in pairs}


def test_layers_match_kit():
    rules = load(SCRIPT)
    generator = load(GENERATOR)
    kit = kit_layers()
    used = {
        "Activ.drawing": [rules.ACTIV, generator.ACTIV],
        "nSD.block": [rules.NSD_BLOCK, generator.NSD_BLOCK],
        "pSD.drawing": [rules.PSD, generator.PSD],
        "IND.drawing": [rules.IND, generator.IND],
        "NWell.drawing": [rules.NWELL, generator.NWELL],
        "PWell.block": [rules.PWELL_BLOCK, generator.PWELL_BLOCK],
        "ThickGateOx.drawing": [generator.THICK_GATE_OX],
        "Metal1.drawing": [generator.METAL1],
        "Metal2.drawing": [generator.METAL2],
        "Metal3.drawing": [generator.METAL3],
        "Metal4.drawing": [generator.METAL4],
        "Metal5.drawing": [generator.METAL5],
        "TopMetal2.drawing": [generator.TOP_METAL2],
    }
    for metal in rules.METALS:
        used[f"{metal.name}.drawing"].append(metal.layer)
    for name, layers in used.items():
        assert layers == [kit[name]] * len(layers), name


def test_rules_match_kit():
    rules = load(SCRIPT)
    kit = json.loads((KIT / "drc" / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]

    def values(prefix):
        return (kit[f"{prefix}_w"], kit[f"{prefix}_cr"], kit[prefix])

    assert rules.TIE_DISTANCE == kit["LU_b"]
    table = {rule.name: (rule.width, rule.run, rule.space) for metal in rules.METALS for rule in metal.rules}
    assert table.pop("M1.e") == values("M1_e")
    assert table.pop("M1.f") == values("M1_f")
    for level in range(2, 6):
        assert table.pop(f"M{level}.e") == values("Mn_e")
        assert table.pop(f"M{level}.f") == values("Mn_f")
    assert table.pop("TM2.bR") == values("TM2_bR")
    assert table == {}
