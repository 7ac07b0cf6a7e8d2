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
import sweep  # noqa: E402


# Committed datasheet
def test_committed_datasheet_matches_records():
    text = datasheet.render(datasheet.TEMPLATE.read_text(encoding="utf-8"))
    assert datasheet.OUTPUT.read_text(encoding="utf-8") == text


def test_unknown_placeholder_fails(tmp_path, monkeypatch):
    synthetic_runs(tmp_path, monkeypatch)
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
    return sweep.SweepPoint("ramp_10vms", 1e4, "tt", temp, 3.3, "measured", 1, vrel, 1e5, 0, "", "por")


def test_temperature_slope_known_answer():
    # 2.3 V at -40 C to 1.8 V at 125 C is -0.5 V over 165 K, -3.03 mV/K
    sweep = {("ramp_10vms", "tt", -40.0): point(-40.0, 2.3), ("ramp_10vms", "tt", 125.0): point(125.0, 1.8)}
    assert "-3.03 mV/K" in datasheet.temperature_slope(sweep, [-40.0, 125.0])


def test_temperature_slope_sign_follows_the_data():
    sweep = {("ramp_10vms", "tt", -40.0): point(-40.0, 1.8), ("ramp_10vms", "tt", 125.0): point(125.0, 2.3)}
    assert "+3.03 mV/K" in datasheet.temperature_slope(sweep, [-40.0, 125.0])


def test_failed_run_is_not_a_figure():
    failed = sweep.SweepPoint("ramp_10vms", 1e4, "tt", 27.0, 3.3, "failed", None, None, None, 1, "stalled", "por")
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


def test_dip_table_names_extra_pulses():
    text = datasheet.dip_table(datasheet.read_dips(CASES / "datasheet_dips_extra_pulse.csv"))
    row = next(line for line in text.splitlines() if line.startswith("ff_hot"))
    assert "0.800, 3 pulses at 0.4 V" in row
    assert "3 pulses" not in next(line for line in text.splitlines() if line.startswith("tt"))


def test_dip_table_not_monotonic_fails():
    with pytest.raises(datasheet.DatasheetError, match="not monotonic"):
        datasheet.dip_table(datasheet.read_dips(CASES / "datasheet_dips_not_monotonic.csv"))


# Rows of the configuration
def test_limits_tell_locked_rows_from_own_ones():
    specs = datasheet.limits()
    assert specs["bod_function"].own is False
    assert (specs["bod_function"].spec["min"], specs["bod_function"].spec["max"]) == (2, 2)
    assert all(specs[row].own for row in ("bod_level", "bod_hysteresis", "bod_delay", "power_cycle_pulses"))
    assert specs["threshold_10vms"].own is False


def test_limit_cell_marks_own_rows():
    specs = {"locked": datasheet.Limit({"min": 2, "max": 2}, False),
             "own": datasheet.Limit({"min": 1.25, "max": 2.5}, True),
             "sigma": datasheet.Limit({"max": 0.060}, False)}
    assert datasheet.limit_cell(specs, "locked", "") == "exactly 2"
    assert datasheet.limit_cell(specs, "own", "V") == "1.25 to 2.5 V (own)"
    assert datasheet.limit_cell(specs, "sigma", "mV", 1e3) == "at most 60 mV"


def test_limit_cell_of_an_unknown_row_fails():
    with pytest.raises(datasheet.DatasheetError, match="no row bod_nothing"):
        datasheet.limit_cell(datasheet.limits(), "bod_nothing", "V")


# Brown-out figures
def brown_out_values():
    return datasheet.read_characteristics(CASES / "datasheet_characteristics.csv")


def cells(row):
    return row[:7]


def test_brown_out_rows_known_answer():
    rows = datasheet.brown_out_rows(brown_out_values(), datasheet.limits())
    assert [cells(row) for row in rows] == [
        ["Reset pulses", "300 us dip to 1.1 V, 1 V/us edges", "2", "2", "2", "", "exactly 2"],
        ["Brown-out level", "falling at 0.25 V/ms", "1.422 (ff_hot)", "1.972", "2.331 (ss_cold)", "V",
         "1.25 to 2.5 V (own)"],
        ["Brown-out hysteresis", "V_rel at 10 V/ms less V_bod", "0.147 (ff_hot)", "0.182", "0.229 (ss_cold)", "V",
         "0.1 to 0.3 V (own)"],
        ["Brown-out delay", "1 V/us dip to 1.1 V, from V_rel", "31.6 (ff_hot)", "55.3", "55.3 (tt)", "us",
         "12 to 150 us (own)"],
    ]
    assert all(row[7:] == ["extracted", "runs/characteristics.txt"] for row in rows)


def test_brown_out_rows_pick_the_extremes_in_both_orders():
    values = brown_out_values()
    swapped = dict(values)
    for bench, figure in (("brownout_slow", "vrel"), ("brownout_slow", "vbod"), ("brownout_slow", "hyst"),
                          ("brownout", "bod_delay")):
        swapped[bench, "ss_cold", figure] = values[bench, "ff_hot", figure]
        swapped[bench, "ff_hot", figure] = values[bench, "ss_cold", figure]
    rows = datasheet.brown_out_rows(swapped, datasheet.limits())
    assert rows[1][2:5] == ["1.422 (ss_cold)", "1.972", "2.331 (ff_hot)"]
    assert rows[2][2:5] == ["0.147 (ss_cold)", "0.182", "0.229 (ff_hot)"]
    assert rows[3][2:5] == ["31.6 (ss_cold)", "55.3", "55.3 (tt)"]


def test_brown_out_table_known_answer():
    lines = [line.split("  ") for line in datasheet.brown_out_table(brown_out_values()).splitlines()]
    lines = [[cell.strip() for cell in line if cell.strip()] for line in lines]
    assert ["tt", "2.154", "1.972", "182", "55.3", "2"] in lines
    assert ["ss_cold", "2.560", "2.331", "229", "48.9", "2"] in lines
    assert ["ff_hot", "1.569", "1.422", "147", "31.6", "2"] in lines


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_swapped_brown_out_levels_fail(corner):
    values = brown_out_values()
    values["brownout_slow", corner, "vrel"], values["brownout_slow", corner, "vbod"] = (
        values["brownout_slow", corner, "vbod"], values["brownout_slow", corner, "vrel"])
    with pytest.raises(datasheet.DatasheetError, match=f"brownout_slow at {corner}: hyst .* is not vrel"):
        datasheet.brown_out_table(values)
    with pytest.raises(datasheet.DatasheetError, match="is not vrel"):
        datasheet.brown_out_rows(values, datasheet.limits())


def test_model_table_and_instance_carry_the_brown_out_parameters():
    values = brown_out_values()
    lines = [" ".join(line.split()) for line in datasheet.model_table(values).splitlines()]
    assert "v_bod (V) 1.986 2.345 1.431" in lines
    assert "t_bod (us) 52.4 46.1 29.8" in lines
    filled = datasheet.model_values(values, "ff_hot")
    assert (filled["ff_hot_v_bod"], filled["ff_hot_t_bod"]) == ("1.431", "2.983e-05")


# Brown-out dip sweep
def dip_rows(name):
    text = datasheet.brown_out_dip_table(datasheet.read_brown_out_dips(CASES / name))
    return [" ".join(line.split()) for line in text.splitlines()]


def test_brown_out_dip_table_known_answer():
    rows = dip_rows("datasheet_bod_dips.csv")
    assert rows[1] == "Floor (V) tt (us) ss_cold (us) ff_hot (us)"
    assert rows[3:9] == [
        "0.5 1 or less 1.2 1 or less",
        "1.0 56 82 12",
        "1.6 150 100 none up to 390",
        "1.7 none up to 390 not run not run",
        "1.8 none up to 390 270 none up to 390",
        "2.4 none up to 390 none up to 390 none up to 390",
    ]
    assert "on the E12 series from 1 us to 390 us." in rows[-1]


@pytest.mark.parametrize("name, message", [
    ("datasheet_bod_dips_failed.csv", "ff_hot, floor 1 V: failed: ngspice: doAnalyses"),
    ("datasheet_bod_dips_not_monotonic.csv", "tt, floor 1 V: not monotonic"),
    ("datasheet_bod_dips_unfinished.csv", "ss_cold, floor 1.8 V: search not finished"),
    ("datasheet_bod_dips_no_corner.csv", "no runs at ff_hot"),
    ("datasheet_values.csv", "no column vdd"),
    ("datasheet_missing.csv", "no such file"),
])
def test_brown_out_dip_table_bad_input_fails(name, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.brown_out_dip_table(datasheet.read_brown_out_dips(CASES / name))


# Low-voltage output
def low_voltage_rows(name="datasheet_low_voltage.csv"):
    values, conditions = datasheet.read_low_voltage(CASES / name)
    text = datasheet.low_voltage_table(values, conditions, datasheet.limits())
    return [" ".join(line.split()) for line in text.splitlines()]


def test_low_voltage_known_answer():
    values, conditions = datasheet.read_low_voltage(CASES / "datasheet_low_voltage.csv")
    assert conditions == {"tt": (3.3, 1.2, 27.0), "ss_cold": (3.0, 1.08, -40.0), "ff_hot": (3.6, 1.32, 125.0)}
    assert values["lv_power_up", "ff_hot", "", "delay_lv"] == -2.75
    assert values["ramp_1vns", "ff_hot", "temp=-40", "lv_node_high"] == 0.0172
    assert len(values) == 36


def test_low_voltage_table_known_answer():
    rows = low_voltage_rows()
    assert rows[1] == ("Parameter Condition tt (3.3 V, 1.2 V, 27 C) ss_cold (3 V, 1.08 V, -40 C) "
                       "ff_hot (3.6 V, 1.32 V, 125 C) Unit Limit")
    for line in [
        "Reset pulses on RST_LV VDD_LV up first, VDD at 1 V/ms 1 1 1 exactly 1",
        "RST_LV/VDD_LV during reset VDD_LV at 1.0 V or more, up to 1 us before release 0.9988 0.9986 0.9991 V/V "
        "at least 0.9 V/V (own)",
        "Release of RST_LV after RST VDD at 1 V/ms 4.4 5.4 -2.8 ns at most 100 ns (own)",
        "Current from VDD_LV, asserted VDD at 0 V 0.173 0.0021 21.3 nA at most 50 nA (own), at tt",
        "Current from VDD_LV, released after release 0.183 0.0031 24.7 nA at most 50 nA (own), at tt",
        "RST_LV/VDD_LV with VDD lost VDD lost at 1 V/us, from 1 us after VDD < 0.1 V 1.0000 0.9999 0.9987 V/V "
        "at least 0.9 V/V (own)",
        "Reset pulses on RST_LV VDD_LV up at 1 V/us after release 0 0 0 exactly 0 (own)",
        "Highest RST_LV/VDD_LV VDD_LV up at 1 V/us after release 1.5e-06 2e-07 0.00042 V/V at most 0.1 V/V (own)",
        "Lowest low-voltage node VDD at 1 V/ns -0.012 -0.030 -0.009 V at least -0.3 V (own)",
        "Lowest low-voltage node VDD at 1 V/ns, -40 C -0.014 -0.030 -0.016 V at least -0.3 V (own)",
        "Highest low-voltage node above VDD_LV VDD at 1 V/ns 0.015 0.009 0.021 V at most 0.3 V (own)",
        "Highest low-voltage node above VDD_LV VDD at 1 V/ns, -40 C 0.013 0.009 0.017 V at most 0.3 V (own)",
    ]:
        assert line in rows, line
    assert "runs/low_voltage.txt" in rows[-1]


def test_low_voltage_cold_runs_need_only_ff_hot():
    rows = low_voltage_rows("datasheet_low_voltage_cold_ff_hot.csv")
    assert "Lowest low-voltage node VDD at 1 V/ns, -40 C not run not run -0.016 V at least -0.3 V (own)" in rows


@pytest.mark.parametrize("name, message", [
    ("datasheet_low_voltage_twice.csv", "lv_power_up ss_cold own pulses given twice"),
    ("datasheet_low_voltage_garbled.csv", "delay_lv is not a number: '5.35.0188'"),
    ("datasheet_low_voltage_conditions.csv", "conditions of ss_cold differ"),
    ("datasheet_characteristics.csv", "header"),
    ("datasheet_header_only.csv", "header"),
    ("datasheet_missing.csv", "no such file"),
])
def test_low_voltage_bad_input_fails(name, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_low_voltage(CASES / name)


@pytest.mark.parametrize("bench, corner, setting, name", [
    ("lv_power_up", "ff_hot", "", "delay_lv"),
    ("lv_power_up", "tt", "", "idd_lv_reset"),
    ("lv_vdd_loss", "ss_cold", "", "hold_lv_absent"),
    ("idle", "tt", "", "idd_lv"),
    ("lv_late", "ff_hot", "", "peak_lv"),
    ("ramp_1vns", "ff_hot", "temp=-40", "lv_node_low"),
])
def test_low_voltage_without_a_figure_fails(bench, corner, setting, name):
    values, conditions = datasheet.read_low_voltage(CASES / "datasheet_low_voltage.csv")
    del values[bench, corner, setting, name]
    where = corner + (f" {setting}" if setting else "")
    with pytest.raises(datasheet.DatasheetError, match=f"no {name} of {bench} at {where}$"):
        datasheet.low_voltage_table(values, conditions, datasheet.limits())


# Whole datasheet from synthetic records
RECORDS = {
    "sweep_ramp.csv": "datasheet_ramp.csv",
    "sweep_temp.csv": "datasheet_temp.csv",
    "supply_dip.csv": "datasheet_dips.csv",
    "brownout_dip.csv": "datasheet_bod_dips.csv",
    "characteristics.csv": "datasheet_characteristics.csv",
    "low_voltage.csv": "datasheet_low_voltage.csv",
}
HEADERS = ("sweep_ramp.txt", "sweep_temp.txt", "supply_dip.txt", "brownout_dip.txt", "characteristics.txt",
           "low_voltage.txt")


def synthetic_runs(folder, monkeypatch, leave_out=()):
    for name, case in RECORDS.items():
        (folder / name).write_text((CASES / case).read_text())
    for name in HEADERS:
        (folder / name).write_text(f"# Synthetic {name}\n\n| Item | Value |\n|---|---|\n| Commit | 0123abc |\n"
                                   "| Started | 2026-12-25 12:00 UTC |\n| Command | synthetic |\n")
    for name in leave_out:
        (folder / name).unlink()
    monkeypatch.setattr(datasheet, "RUNS", folder)


def rendered(folder, monkeypatch, leave_out=()):
    synthetic_runs(folder, monkeypatch, leave_out)
    text = datasheet.render(datasheet.TEMPLATE.read_text(encoding="utf-8"))
    return [" ".join(line.split()) for line in text.splitlines()], text


def test_synthetic_datasheet_has_the_brown_out_rows(tmp_path, monkeypatch):
    lines, text = rendered(tmp_path, monkeypatch)
    assert not datasheet.PLACEHOLDER.search(text)
    for line in [
        "Reset pulses 300 us dip to 1.1 V, 1 V/us edges 2 2 2 exactly 2 extracted runs/characteristics.txt",
        "Brown-out level falling at 0.25 V/ms 1.422 (ff_hot) 1.972 2.331 (ss_cold) V 1.25 to 2.5 V (own) extracted "
        "runs/characteristics.txt",
        "Brown-out delay 1 V/us dip to 1.1 V, from V_rel 31.6 (ff_hot) 55.3 55.3 (tt) us 12 to 150 us (own) extracted "
        "runs/characteristics.txt",
        "Reset pulses down and up at 0.25 V/ms, 100 us at 0 V 2 2 2 exactly 2 (own) extracted runs/characteristics.txt",
        "Release threshold sigma 10 V/ms, 40 mismatch samples 13.0 mV at most 60 mV extracted runs/characteristics.txt",
        "Standing supply current 3.3 V, 27 C, after release 7.81 uA at most 20 uA extracted runs/characteristics.txt",
        "ff_hot 1.569 1.422 147 31.6 2",
        "1.0 56 82 12",
        ".v_bod(1.431), .t_bod(2.983e-05))",
        "u_por (.vdd(vdd), .rst(rst), .vdd_lv(vdd_lv), .rst_lv(rst_lv));",
        "runs/brownout_dip.txt 0123abc 2026-12-25 12:00 UTC synthetic",
    ]:
        assert line in lines, line
    assert "The standing supply current after release is 7.81 uA at 3.3 V, 27 C and tt" in " ".join(lines)
    assert "Release of RST_LV after RST VDD at 1 V/ms 4.4 5.4 -2.8 ns at most 100 ns (own)" in lines
    assert "runs/low_voltage.txt 0123abc 2026-12-25 12:00 UTC synthetic" in lines
    sections = [lines[number - 1] for number, line in enumerate(lines) if line and set(line) == {"-"}]
    assert sections.index("Brown-out detection") == sections.index("Electrical characteristics") + 1
    assert sections.index("Low-voltage output") < sections.index("Real-number model")
    assert sections[-3:] == ["Layout", "Views", "Records"]


@pytest.mark.parametrize("bench, corner, name", [
    ("brownout", "ff_hot", "bod_delay"),
    ("brownout", "tt", "pulses"),
    ("brownout_slow", "ss_cold", "vbod"),
    ("brownout_slow", "tt", "hyst"),
    ("brownout_slow", "ff_hot", "vrel"),
    ("model", "ff_hot", "v_bod"),
    ("model", "tt", "t_bod_us"),
    ("idle", "tt", "idd"),
])
def test_synthetic_datasheet_without_a_brown_out_figure_fails(tmp_path, monkeypatch, bench, corner, name):
    synthetic_runs(tmp_path, monkeypatch)
    path = tmp_path / "characteristics.csv"
    kept = [line for line in path.read_text().splitlines() if not line.startswith(f"{bench},{corner},{name},")]
    assert len(kept) == len(path.read_text().splitlines()) - 1
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(datasheet.DatasheetError, match=f"no {name} of {bench} at {corner}"):
        datasheet.render(datasheet.TEMPLATE.read_text(encoding="utf-8"))


@pytest.mark.parametrize("name", ["brownout_dip.csv", "brownout_dip.txt", "characteristics.csv", "low_voltage.csv",
                                  "low_voltage.txt"])
def test_synthetic_datasheet_without_a_record_fails(tmp_path, monkeypatch, name):
    with pytest.raises(datasheet.DatasheetError, match=f"{name}: no such file"):
        rendered(tmp_path, monkeypatch, leave_out=[name])
