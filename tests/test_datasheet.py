"""Datasheet generator tests"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)
sys.path.insert(0, str(ROOT / "sweeps"))
import measure  # noqa: E402


# Committed datasheet
def test_committed_datasheet_matches_records():
    text = datasheet.render(datasheet.TEMPLATE.read_text(encoding="utf-8"))
    assert datasheet.OUTPUT.read_text(encoding="utf-8") == text


def test_unknown_placeholder_fails():
    with pytest.raises(datasheet.DatasheetError, match="unknown placeholder"):
        datasheet.render("Title\n=====\n\n@no_such_table@\n")


# Characterisation table
def test_characteristics_known_values():
    values = datasheet.read_characteristics(CASES / "datasheet_values.csv")
    assert values == {("model", "tt", "vth"): 2.15, ("idle", "tt", "idd"): 3.77}


@pytest.mark.parametrize("name, message", [
    ("datasheet_twice.csv", "given twice"),
    ("datasheet_not_a_number.csv", "not a number"),
    ("datasheet_not_finite.csv", "not finite"),
    ("datasheet_wrong_header.csv", "header"),
    ("datasheet_header_only.csv", "no figures"),
    ("datasheet_short_line.csv", "fields"),
    ("datasheet_missing.csv", "no such file"),
])
def test_characteristics_bad_input_fails(name, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_characteristics(CASES / name)


def test_missing_figure_fails():
    values = datasheet.read_characteristics(CASES / "datasheet_values.csv")
    with pytest.raises(datasheet.DatasheetError, match="no idd of idle at ss_cold"):
        datasheet.figure(values, "idle", "ss_cold", "idd")


# Picking the extremes
def test_extremes_in_both_orders():
    assert datasheet.extremes([(1.5, "ff_hot"), (2.5, "ss_cold")]) == ((1.5, "ff_hot"), (2.5, "ss_cold"))
    assert datasheet.extremes([(2.5, "ss_cold"), (1.5, "ff_hot")]) == ((1.5, "ff_hot"), (2.5, "ss_cold"))


def test_extremes_of_nothing_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.extremes([])


# Temperature slope
def point(temp, vrel):
    return measure.SweepPoint("ramp_10vms", 1e4, "tt", temp, 3.3, "measured", 1, vrel, 1e5, 0, "", "por")


def test_temperature_slope_known_answer():
    # 2.3 V at -40 C to 1.8 V at 125 C is -0.5 V over 165 K, -3.03 mV/K
    sweep = {("ramp_10vms", "tt", -40.0): point(-40.0, 2.3), ("ramp_10vms", "tt", 125.0): point(125.0, 1.8)}
    assert "-3.03 mV/K" in datasheet.temperature_slope(sweep, [-40.0, 125.0])


def test_temperature_slope_sign_follows_the_data():
    sweep = {("ramp_10vms", "tt", -40.0): point(-40.0, 1.8), ("ramp_10vms", "tt", 125.0): point(125.0, 2.3)}
    assert "+3.03 mV/K" in datasheet.temperature_slope(sweep, [-40.0, 125.0])


def test_failed_run_is_not_a_figure():
    failed = measure.SweepPoint("ramp_10vms", 1e4, "tt", 27.0, 3.3, "failed", None, None, None, 1, "stalled", "por")
    with pytest.raises(datasheet.DatasheetError, match="failed: stalled"):
        datasheet.measured({("ramp_10vms", "tt", 27.0): failed}, "ramp_10vms", "tt", 27.0, "vrel", "record")


# Limits
def test_limit_text():
    assert datasheet.limit_text({"min": 1.4, "max": 2.7}, "V") == "1.4 to 2.7 V"
    assert datasheet.limit_text({"min": 1, "max": 1}, "") == "exactly 1"
    assert datasheet.limit_text({"min": 200}, "ns") == "at least 200 ns"
    assert datasheet.limit_text({"max": 20}, "uA") == "at most 20 uA"


# Table cells
def test_span_names_unequal_extremes():
    assert datasheet.span(1.5, "ff_hot", 2.5, "ss_cold", "{:.3f}", 2.1) == ("1.500 (ff_hot)", "2.100", "2.500 (ss_cold)")


def test_span_drops_names_when_all_agree():
    assert datasheet.span(1, "tt", 1, "tt", "{:.0f}", 1) == ("1", "1", "1")


def test_scaled():
    assert datasheet.scaled(11389.4) == "11389"
    assert datasheet.scaled(0.75624) == "0.7562"
    assert datasheet.scaled(115.38) == "115.4"


# Dip sweep
def test_dip_table_known_answer():
    text = datasheet.dip_table(datasheet.read_dips(CASES / "datasheet_dips.csv"))
    lines = [line.split() for line in text.splitlines()]
    assert ["tt", "0.800", "0.400"] in lines
    assert ["ss_cold", "0.400", "none"] in lines
    # levels given from the top down pick the same highest level
    assert ["ff_hot", "0.800", "0.400"] in lines


@pytest.mark.parametrize("name, message", [
    ("datasheet_dips_failed.csv", "failed: ngspice stopped"),
    ("datasheet_dips_garbled.csv", "not a number"),
    ("datasheet_dips_twice.csv", "given twice"),
    ("datasheet_missing.csv", "no such file"),
    ("datasheet_values.csv", "header"),
])
def test_dips_bad_input_fails(name, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_dips(CASES / name)


def test_dip_table_not_monotonic_fails():
    with pytest.raises(datasheet.DatasheetError, match="not monotonic"):
        datasheet.dip_table(datasheet.read_dips(CASES / "datasheet_dips_not_monotonic.csv"))
