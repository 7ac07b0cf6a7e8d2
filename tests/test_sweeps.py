"""Sweep measurement tests"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "sweeps"))

import brownout_dip  # noqa: E402
import measure  # noqa: E402
import rearm_level  # noqa: E402
import record  # noqa: E402
import supply_dip  # noqa: E402
import sweep_ramp  # noqa: E402
import sweep_temp  # noqa: E402

ROW = "threshold_10vms_samples"
LEVELS = tuple(round(step * 0.05, 2) for step in range(25))


def printed(case):
    return (CASES / f"{case}.txt").read_text().splitlines()


def run(case, code):
    return record.Run("signoff sim", code, printed(case), [], 1.0)


def counts(rearming_up_to, levels=LEVELS, above=1):
    return {dip: 2 if dip <= rearming_up_to else above for dip in levels}


# Lowest and highest
@pytest.mark.parametrize(
    "values, lowest, highest",
    [
        ({1: 2.1, 2: 2.6}, (1, 2.1), (2, 2.6)),
        ({1: 2.6, 2: 2.1}, (2, 2.1), (1, 2.6)),
        ({1: 2.3, 2: 1.9, 3: 2.8, 4: 2.2}, (2, 1.9), (3, 2.8)),
        ({1: 2.3, 2: 2.8, 3: 1.9, 4: 2.2}, (3, 1.9), (2, 2.8)),
    ],
)
def test_spread_picks_both_extremes(values, lowest, highest):
    assert measure.spread(values) == (lowest, highest)


def test_spread_of_one_value():
    assert measure.spread({7: 2.0}) == ((7, 2.0), (7, 2.0))


@pytest.mark.parametrize("values", [{}, {1: 2.0, 2: math.nan}, {1: 2.0, 2: math.inf}, {1: "2.0"}])
def test_spread_of_bad_values_fails(values):
    with pytest.raises(measure.SweepError):
        measure.spread(values)


# Margin to the window
@pytest.mark.parametrize(
    "lowest, highest, margin, edge",
    [
        (1.9, 2.5, 0.2, 2.7),
        (1.5, 2.2, 0.1, 1.4),
        (1.3, 2.2, -0.1, 1.4),
        (1.9, 2.9, -0.2, 2.7),
        (1.4, 2.0, 0.0, 1.4),
    ],
)
def test_window_margin(lowest, highest, margin, edge):
    found, nearer = measure.window_margin(lowest, highest, 1.4, 2.7)
    assert found == pytest.approx(margin, abs=1e-12)
    assert nearer == edge


def test_margin_outside_both_edges_takes_the_worse():
    assert measure.window_margin(1.3, 3.0, 1.4, 2.7) == (pytest.approx(-0.3), 2.7)


@pytest.mark.parametrize(
    "lowest, highest, bottom, top",
    [(2.5, 1.9, 1.4, 2.7), (1.9, 2.5, 2.7, 1.4), (math.nan, 2.5, 1.4, 2.7), (1.9, None, 1.4, 2.7)],
)
def test_bad_margin_input_fails(lowest, highest, bottom, top):
    with pytest.raises(measure.SweepError):
        measure.window_margin(lowest, highest, bottom, top)


# Sample values from values.csv
def test_read_samples_of_one_corner():
    assert measure.read_samples(CASES / "sweeps_values.csv", ROW, "ss_cold", 4) == {
        1: 2.4303, 2: 2.4711, 3: 2.3952, 4: 2.4408,
    }
    assert measure.read_samples(CASES / "sweeps_values.csv", ROW, "ff_hot", 4) == {
        1: 1.5122, 2: 1.4870, 3: 1.5561, 4: 1.5340,
    }


def test_read_samples_then_pick():
    values = measure.read_samples(CASES / "sweeps_values.csv", ROW, "ff_hot", 4)
    (low_sample, lowest), (high_sample, highest) = measure.spread(values)
    assert (low_sample, high_sample) == (2, 3)
    margin, edge = measure.window_margin(lowest, highest, 1.4, 2.7)
    assert (margin, edge) == (pytest.approx(0.087), 1.4)


@pytest.mark.parametrize("count", [5, 6])
def test_read_samples_with_too_few_fails(count):
    with pytest.raises(measure.SweepError, match="lacks samples"):
        measure.read_samples(CASES / "sweeps_values.csv", ROW, "ss_cold", count)


@pytest.mark.parametrize(
    "case",
    ["missing_sample", "not_a_number", "wrong_count", "no_value_column", "twice", "empty"],
)
def test_bad_values_file_fails(case):
    with pytest.raises(measure.SweepError):
        measure.read_samples(CASES / f"sweeps_values_{case}.csv", ROW, "ss_cold", 4)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(measure.SweepError, match="no such file"):
        measure.read_samples(tmp_path / "values.csv", ROW, "ss_cold", 4)


def test_row_absent_from_values_file_fails():
    with pytest.raises(measure.SweepError, match="no value of row"):
        measure.read_samples(CASES / "sweeps_values.csv", "threshold_0p25vms_samples", "ff_hot", 4)


def test_sigma_row_is_not_a_sample_list():
    with pytest.raises(measure.SweepError, match="not a sample"):
        measure.read_samples(CASES / "sweeps_values.csv", "threshold_sigma", "ss_cold", 4)


# Re-arm level
def test_rearm_level_known_answer():
    result = measure.rearm_level(counts(0.4))
    assert result == measure.Rearm(0.4, 0.4, 0.45, True)


def test_rearm_level_ignores_the_order_given():
    outcomes = dict(reversed(list(counts(0.4).items())))
    assert measure.rearm_level(outcomes) == measure.Rearm(0.4, 0.4, 0.45, True)


def test_run_without_figures_is_no_rearm():
    outcomes = counts(0.4, above=None)
    assert measure.rearm_level(outcomes) == measure.Rearm(0.4, 0.4, 0.45, True)


def test_third_pulse_is_no_rearm():
    outcomes = counts(0.4)
    outcomes[0.2] = 3
    assert measure.rearm_level(outcomes) == measure.Rearm(0.4, 0.15, 0.2, False)


def test_non_monotonic_rearm():
    outcomes = counts(0.3)
    outcomes[0.5] = 2
    assert measure.rearm_level(outcomes) == measure.Rearm(0.5, 0.3, 0.35, False)


def test_rearm_only_above_a_miss():
    outcomes = {0.0: 1, 0.05: 2, 0.1: 1}
    assert measure.rearm_level(outcomes) == measure.Rearm(0.05, None, 0.0, False)


def test_every_level_rearms():
    assert measure.rearm_level(counts(1.2)) == measure.Rearm(1.2, 1.2, None, True)


def test_no_level_rearms():
    assert measure.rearm_level(counts(-1.0)) == measure.Rearm(None, None, 0.0, True)


@pytest.mark.parametrize(
    "outcomes",
    [{}, {0.0: 2, 0.05: 2.5}, {0.0: 2, 0.05: "2"}, {0.0: True}, {math.nan: 2}, {0.0: -1}],
)
def test_bad_rearm_input_fails(outcomes):
    with pytest.raises(measure.SweepError):
        measure.rearm_level(outcomes)


# Pulse counts from signoff's lines
def test_sweep_outcomes_from_printed_lines():
    lines = record.run_lines(printed("sweeps_rearm"), "rearm_level")
    outcomes, failures = rearm_level.sweep_outcomes(lines, "tt", "100u", (0.0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3))
    assert outcomes == {0.0: 2, 0.05: 2, 0.1: 1, 0.15: None}
    assert sorted(failures) == [0.2, 0.25, 0.3]
    assert "Timestep too small" in failures[0.2]
    assert failures[0.25] == "no run line"
    assert "no whole pulse count" in failures[0.3]


def test_sweep_outcomes_keep_the_dwells_apart():
    lines = record.run_lines(printed("sweeps_rearm"), "rearm_level")
    outcomes, failures = rearm_level.sweep_outcomes(lines, "tt", "1m", (0.0,))
    assert (outcomes, failures) == ({0.0: 2}, {})


def test_sweep_outcomes_with_an_unasked_level_fails():
    lines = record.run_lines(printed("sweeps_rearm"), "rearm_level")
    with pytest.raises(measure.SweepError, match="not asked for"):
        rearm_level.sweep_outcomes(lines, "tt", "100u", (0.0, 0.05))


# Finished runs
@pytest.mark.parametrize(
    "case, code, expected, finished",
    [
        ("sweeps_run_met", 0, 1, True),
        ("sweeps_run_missed", 1, 1, True),
        ("sweeps_run_no_figures", 1, 1, True),
        ("sweeps_run_phases", 1, 3, True),
        ("sweeps_run_phases", 1, 1, True),
        ("sweeps_run_failed", 1, 1, False),
        ("sweeps_run_phases", 1, 4, False),
        ("sweeps_run_met", 1, 1, False),
        ("sweeps_run_met", 2, 1, False),
    ],
)
def test_completed(case, code, expected, finished):
    bench = printed(case)[0].split()[0]
    assert record.completed(run(case, code), bench, expected)[0] is finished


def test_signoff_that_cannot_start_is_unfinished():
    missing = record.Run("signoff sim", None, [], ["cannot start signoff: no such file"], 0.0)
    assert record.completed(missing, "power_up", 1) == (False, "cannot start signoff: no such file")


def test_unparsed_run_line_is_unfinished():
    broken = record.Run("signoff sim", 0, ["power_up ss_hot phase: pulses=1"], [], 1.0)
    assert record.completed(broken, "power_up", 1)[0] is False


def test_run_lines_kinds():
    lines = record.run_lines(printed("sweeps_rearm"), "rearm_level")
    assert [line.kind for line in lines] == [
        "figures", "figures", "figures", "no figures", "failed", "figures", "figures",
    ]
    assert lines[1].settings == {"dip": "0.05", "dwell": "100u"}


def test_netlist_words():
    runs = [run("sweeps_run_met", 0), run("sweeps_run_missed", 1)]
    assert record.netlist(runs) == "on the schematic (as signoff printed it)"
    assert record.netlist([run("sweeps_rearm", 0)]) == "Schematic of por (as signoff printed it)"
    assert record.netlist([record.Run("signoff sim", None, [], [], 0.0)]) == "not stated by signoff"


# Release figures from signoff's lines
CORNERS = ("tt", "ss_cold", "ff_hot")
PLAIN = [(corner, {}) for corner in CORNERS]
TEMPERATURES = (-40, 0, 27, 85, 125)
EXTRACTED = "por, extracted by Magic"


def test_releases_of_three_corners():
    assert record.releases(run("sweeps_ramp_corners", 0), "ramp_1vns", PLAIN) == [
        record.Release("measured", 1, 3.2998, 756.2, ""),
        record.Release("measured", 1, 2.9997, 1312.7, ""),
        record.Release("measured", 1, 3.5998, 661.3, ""),
    ]


def test_releases_follow_the_order_asked():
    found = record.releases(run("sweeps_ramp_corners", 0), "ramp_1vns", list(reversed(PLAIN)))
    assert [(outcome.vrel, outcome.width) for outcome in found] == [(3.5998, 661.3), (2.9997, 1312.7), (3.2998, 756.2)]


def test_releases_keep_the_row_sweep_apart():
    wanted = [("ff_hot", {"temp": -40}), ("tt", {"temp": -40.0})]
    found = record.releases(run("sweeps_ramp_corners", 0), "ramp_1vns", wanted)
    assert [(outcome.vrel, outcome.width) for outcome in found] == [(3.5997, 515.1), (3.2997, 574.8)]


def test_releases_of_failed_runs():
    found = record.releases(run("sweeps_ramp_failed", 1), "ramp_0p1vms", PLAIN)
    assert found[0] == record.Release("measured", 1, 2.1202, 2.1202e7, "")
    assert [outcome.status for outcome in found[1:]] == ["failed", "no figures"]
    assert "Timestep too small" in found[1].reason
    assert found[2].reason == "no line 'name = number' was printed"
    assert all(outcome[1:4] == (None, None, None) for outcome in found[1:])


def test_missing_figure_is_failed():
    found = record.releases(run("sweeps_ramp_missing_figure", 1), "ramp_slow", PLAIN)
    assert [outcome.status for outcome in found] == ["failed"] * 3
    assert found[0].pulses == 0
    assert "no vrel printed" in found[0].reason
    assert "no vrel printed" in found[1].reason
    assert "no width printed" in found[2].reason
    assert all(outcome.vrel is None and outcome.width is None for outcome in found)


def test_garbled_lines_are_failed():
    found = record.releases(run("sweeps_ramp_garbled", 0), "ramp_10vms", PLAIN)
    assert [outcome.status for outcome in found] == ["failed"] * 3
    assert "vrel is not a number: '2.15.41'" in found[0].reason
    assert "no whole pulse count" in found[1].reason
    assert "no whole pulse count" in found[2].reason


@pytest.mark.parametrize("text", ["nan", "inf", "-inf", "", "2.1 V"])
def test_figure_that_is_no_finite_number_is_failed(text):
    lines = [f"ramp_10vms tt: pulses=1, vrel={text}, width=1.1538e+05"]
    found = record.releases(record.Run("signoff sim", 0, lines, [], 1.0), "ramp_10vms", PLAIN[:1])
    assert found[0].status == "failed"
    assert found[0].vrel is None


def test_temperatures_by_value():
    wanted = [("tt", {"temp": temp}) for temp in TEMPERATURES]
    found = record.releases(run("sweeps_temp_tt", 0), "ramp_10vms", wanted)
    assert [outcome.vrel for outcome in found] == [2.3124, 2.2203, 2.1541, None, 1.8862]
    assert found[3] == record.Release("failed", None, None, None, "no run line")


def test_temperature_line_is_not_a_plain_run():
    found = record.releases(run("sweeps_temp_tt", 0), "ramp_10vms", PLAIN[:1])
    assert found == [record.Release("failed", None, None, None, "no run line")]


def test_run_line_given_twice_is_failed():
    lines = ["ramp_10vms tt: pulses=1, vrel=2.1541, width=1.1538e+05"] * 2
    found = record.releases(record.Run("signoff sim", 0, lines, [], 1.0), "ramp_10vms", PLAIN[:1])
    assert found[0].status == "failed"
    assert "2 run lines" in found[0].reason


@pytest.mark.parametrize(
    "code, stderr, reason",
    [
        (None, ["cannot start signoff: no such file"], "cannot start signoff: no such file"),
        (2, [], "exit code 2"),
        (1, [], "exit code 1 with every row met"),
    ],
)
def test_broken_call_fails_every_corner(code, stderr, reason):
    lines = printed("sweeps_ramp_corners") if code is not None else []
    broken = record.Run("signoff sim", code, lines, stderr, 1.0)
    assert record.releases(broken, "ramp_1vns", PLAIN) == [record.Release("failed", None, None, None, reason)] * 3


# Ramp rates of the benches
@pytest.mark.parametrize(
    "bench, rate, label",
    [
        ("ramp_1vns", 1e9, "1 V/ns"),
        ("ramp_1vus", 1e6, "1 V/us"),
        ("ramp_500vms", 5e5, "500 V/ms"),
        ("ramp_200vms", 2e5, "200 V/ms"),
        ("ramp_100vms", 1e5, "100 V/ms"),
        ("ramp_50vms", 5e4, "50 V/ms"),
        ("ramp_20vms", 2e4, "20 V/ms"),
        ("ramp_10vms", 1e4, "10 V/ms"),
        ("power_up", 1e3, "1 V/ms"),
        ("ramp_slow", 250, "0.25 V/ms"),
        ("ramp_0p1vms", 100, "0.1 V/ms"),
    ],
)
def test_ramp_rate_of_each_deck(bench, rate, label):
    assert record.ramp_rate(bench) == rate
    assert record.rate_label(rate) == label


def test_ramp_rate_of_an_unknown_bench_fails():
    with pytest.raises(RuntimeError, match="0 benches"):
        record.ramp_rate("no_such_bench")


def test_ramp_rate_of_a_bench_without_deck_fails():
    with pytest.raises(RuntimeError, match="has no deck"):
        record.ramp_rate("model")


def test_ramp_sweep_runs_every_rate_fastest_first():
    rates = [record.ramp_rate(bench) for bench in sweep_ramp.BENCHES]
    assert rates == sorted(rates, reverse=True)
    assert len(set(rates)) == len(rates)
    assert {2e4, 5e4, 1e5, 2e5, 5e5} < set(rates)


@pytest.mark.parametrize(
    "value, digits, text",
    [(2.1541, 4, "2.154"), (3.2998, 4, "3.300"), (21202.0, 4, "21202"), (0.7562, 4, "0.7562"), (-0.0068833, 3, "-0.00688")],
)
def test_significant(value, digits, text):
    assert record.significant(value, digits) == text


# Tables of the records
def ramp_points():
    points = sweep_ramp.bench_points("ramp_1vns", 1e9, run("sweeps_ramp_corners", 0), EXTRACTED, CORNERS)
    points += sweep_ramp.bench_points("ramp_0p1vms", 100.0, run("sweeps_ramp_failed", 1), EXTRACTED, CORNERS)
    return points


def test_ramp_points_carry_the_corner():
    points = ramp_points()
    assert [(point.corner, point.temp, point.vdd) for point in points[:3]] == [
        ("tt", 27.0, 3.3), ("ss_cold", -40.0, 3.0), ("ff_hot", 125.0, 3.6),
    ]
    assert [point.exit for point in points] == [0, 0, 0, 1, 1, 1]


def test_ramp_tables_known_answer():
    lines = sweep_ramp.tables(ramp_points(), ("ramp_1vns", "ramp_0p1vms"), CORNERS)
    heading = "| Ramp | tt (3.3 V, 27 C) | ss_cold (3 V, -40 C) | ff_hot (3.6 V, 125 C) |"
    assert lines == [
        "", "## Release threshold (V)", "", heading, "|---|---|---|---|",
        "| ramp_1vns, 1 V/ns | 3.300 | 3.000 | 3.600 |",
        "| ramp_0p1vms, 0.1 V/ms | 2.120 | failed | no figures |",
        "", "## Pulse width (us)", "", heading, "|---|---|---|---|",
        "| ramp_1vns, 1 V/ns | 0.7562 | 1.313 | 0.6613 |",
        "| ramp_0p1vms, 0.1 V/ms | 21202 | failed | no figures |",
        "", "## Reset pulses", "", heading, "|---|---|---|---|",
        "| ramp_1vns, 1 V/ns | 1 | 1 | 1 |",
        "| ramp_0p1vms, 0.1 V/ms | 1 | failed | no figures |",
    ]


def test_ramp_failures_table():
    lines = sweep_ramp.failures(ramp_points())
    assert lines[:5] == ["", "## Runs without figures", "", "| Bench | Corner | Outcome | Reason |", "|---|---|---|---|"]
    assert lines[5].startswith("| ramp_0p1vms | ss_cold | failed | ngspice: doAnalyses")
    assert lines[6] == "| ramp_0p1vms | ff_hot | no figures | no line 'name = number' was printed |"
    assert len(lines) == 7
    assert sweep_ramp.failures(ramp_points()[:3]) == []


def test_temp_tables_known_answer():
    points = sweep_temp.bench_points("ramp_10vms", 1e4, run("sweeps_temp_tt", 0), EXTRACTED, TEMPERATURES)
    assert [point.temp for point in points] == [-40.0, 0.0, 27.0, 85.0, 125.0]
    assert sweep_temp.tables(points, ("ramp_10vms",), TEMPERATURES)[:10] == [
        "", "## Release threshold (V)", "",
        "| Temperature (C) | ramp_10vms, 10 V/ms |", "|---|---|",
        "| -40 | 2.312 |", "| 0 | 2.220 |", "| 27 | 2.154 |", "| 85 | failed |", "| 125 | 1.886 |",
    ]
    assert sweep_temp.failures(points)[5:] == ["| ramp_10vms | 85 | failed | no run line |"]


# Sweep tables as CSV
def test_points_survive_the_csv(tmp_path):
    points = ramp_points()
    measure.write_points(tmp_path / "sweep.csv", points)
    assert measure.read_points(tmp_path / "sweep.csv") == points


def test_read_points_known_answer():
    points = measure.read_points(CASES / "sweeps_ramp_table.csv")
    assert points[0] == measure.SweepPoint(
        "ramp_10vms", 1e4, "tt", 27.0, 3.3, "measured", 1, 2.1541, 115380.0, 0, "", EXTRACTED,
    )
    assert [(point.corner, point.vrel) for point in points[:2]] == [("tt", 2.1541), ("ss_cold", 2.5604)]
    assert [(point.status, point.vrel, point.width) for point in points[2:]] == [
        ("failed", None, None), ("no figures", None, None),
    ]


@pytest.mark.parametrize(
    "case",
    [
        "not_a_number", "failed_with_number", "measured_without_width", "unknown_status", "wrong_count",
        "no_vrel_column", "twice", "header_only", "failed_exit", "empty",
    ],
)
def test_bad_sweep_table_fails(case):
    with pytest.raises(measure.SweepError):
        measure.read_points(CASES / f"sweeps_ramp_table_{case}.csv")


def test_missing_sweep_table_fails(tmp_path):
    with pytest.raises(measure.SweepError, match="no such file"):
        measure.read_points(tmp_path / "sweep_ramp.csv")


# Netlist named by the decks
def write_deck_cells(folder, corner, name):
    path = folder / "spec" / "ramp_10vms" / corner / "cells.spice"
    path.parent.mkdir(parents=True)
    path.write_text(f"* The cells of bench ramp_10vms\n* {name}\n.subckt por vdd vss rst\n.ends\n")


def test_deck_cells_of_extracted_runs(tmp_path):
    write_deck_cells(tmp_path, "tt", EXTRACTED)
    write_deck_cells(tmp_path, "ff_hot", EXTRACTED)
    assert record.deck_cells(tmp_path) == EXTRACTED


def test_deck_cells_tell_a_mixed_folder(tmp_path):
    write_deck_cells(tmp_path, "tt", EXTRACTED)
    write_deck_cells(tmp_path, "ff_hot", "por")
    assert record.deck_cells(tmp_path) == f"por; {EXTRACTED}"


def test_deck_cells_of_an_empty_folder(tmp_path):
    assert record.deck_cells(tmp_path) == ""


# Supply dip sweep
DIP_LEVELS = tuple(round(step * 0.2, 1) for step in range(14))


def dip_run(case, code=0):
    return record.Run("signoff sim", code, printed(f"sweeps_dip_{case}"), [], 1.0)


@pytest.mark.parametrize(
    "text, wanted, same",
    [
        ("1000000000.0", "1e9", True),
        ("1000000.0", "1e6", True),
        ("1000000.0", "1e9", False),
        ("1000000000.0", "1e6", False),
        ("100u", "100u", True),
        ("1m", "100u", False),
        (None, "1e9", False),
    ],
)
def test_same_setting(text, wanted, same):
    assert rearm_level.same_setting(text, wanted) is same


def test_dip_outcomes_known_answer():
    outcomes, failures = supply_dip.case_outcomes(dip_run("tt"), "tt", "1e9", DIP_LEVELS)
    assert failures == {}
    assert outcomes == {dip: 2 if dip <= 1.4 else 1 for dip in DIP_LEVELS}
    assert measure.rearm_level(outcomes) == measure.Rearm(1.4, 1.4, 1.6, True)


def test_dip_outcomes_ignore_the_order_printed():
    run = dip_run("tt")
    backwards = run._replace(stdout=list(reversed(run.stdout)))
    outcomes, _ = supply_dip.case_outcomes(backwards, "tt", "1e9", tuple(reversed(DIP_LEVELS)))
    assert list(outcomes) == list(reversed(DIP_LEVELS))
    assert measure.rearm_level(outcomes) == measure.Rearm(1.4, 1.4, 1.6, True)


def test_dip_outcomes_with_a_gap():
    outcomes, failures = supply_dip.case_outcomes(dip_run("gap"), "ff_hot", "1e9", DIP_LEVELS)
    assert failures == {}
    assert (outcomes[0.8], outcomes[1.0], outcomes[1.2], outcomes[1.6]) == (2, 1, 2, 1)
    assert measure.rearm_level(outcomes) == measure.Rearm(1.4, 0.8, 1.0, False)


@pytest.mark.parametrize(
    "outcomes, expected",
    [
        ({1.2: 2, 1.4: 1}, measure.Rearm(1.2, 1.2, 1.4, True)),
        ({1.2: 1, 1.4: 2}, measure.Rearm(1.4, None, 1.2, False)),
        ({1.4: 1, 1.2: 2}, measure.Rearm(1.2, 1.2, 1.4, True)),
        ({1.4: 2, 1.2: 1}, measure.Rearm(1.4, None, 1.2, False)),
    ],
)
def test_highest_dip_level_in_both_orders(outcomes, expected):
    assert measure.rearm_level(outcomes) == expected


def test_dip_outcomes_keep_the_edges_and_corners_apart():
    run = dip_run("edges")
    assert supply_dip.case_outcomes(run, "tt", "1e9", (1.2,)) == ({1.2: 2}, {})
    assert supply_dip.case_outcomes(run, "tt", "1e6", (1.2,)) == ({1.2: 1}, {})
    assert supply_dip.case_outcomes(run, "ss_cold", "1e9", (1.2,)) == ({1.2: 1}, {})
    assert supply_dip.case_outcomes(run, "ss_cold", "1e6", (1.2,))[1] == {1.2: "no run line"}


def test_dip_outcomes_of_failed_runs():
    outcomes, failures = supply_dip.case_outcomes(dip_run("failed", 1), "ss_cold", "1e9", DIP_LEVELS[:6])
    assert outcomes == {0.0: 2, 0.2: 2, 0.6: None, 1.0: 2}
    assert sorted(failures) == [0.4, 0.8]
    assert "Timestep too small" in failures[0.4]
    assert failures[0.8] == "no run line"


def test_dip_outcomes_of_garbled_counts():
    outcomes, failures = supply_dip.case_outcomes(dip_run("garbled"), "tt", "1e6", DIP_LEVELS[:4])
    assert outcomes == {0.6: 1}
    assert sorted(failures) == [0.0, 0.2, 0.4]
    assert all("no whole pulse count" in reason for reason in failures.values())


@pytest.mark.parametrize(
    "case, edge, reason",
    [("unparsed", "1e6", "setting without a value"), ("twice", "1e9", "given twice")],
)
def test_unreadable_dip_print_fails_every_level(case, edge, reason):
    outcomes, failures = supply_dip.case_outcomes(dip_run(case), "tt", edge, (0.0, 0.2, 1.2))
    assert outcomes == {}
    assert sorted(failures) == [0.0, 0.2, 1.2]
    assert all(reason in text for text in failures.values())


@pytest.mark.parametrize(
    "code, stderr, reason",
    [
        (None, ["cannot start signoff: no such file"], "cannot start signoff: no such file"),
        (None, [], "signoff did not start"),
        (2, [], "exit code 2"),
        (1, [], "exit code 1, yet every run gave figures"),
    ],
)
def test_broken_dip_call_fails_every_level(code, stderr, reason):
    lines = printed("sweeps_dip_tt") if code is not None else []
    broken = record.Run("signoff sim", code, lines, stderr, 1.0)
    assert supply_dip.case_outcomes(broken, "tt", "1e9", DIP_LEVELS) == ({}, {dip: reason for dip in DIP_LEVELS})


@pytest.mark.parametrize(
    "vdd, count, top",
    [(3.3, 14, 2.6), (3.0, 14, 2.6), (2.7, 14, 2.6), (2.6, 13, 2.4), (2.5, 13, 2.4), (1.0, 5, 0.8)],
)
def test_dip_levels_below_the_supply(vdd, count, top):
    levels = supply_dip.dip_levels(vdd)
    assert (len(levels), max(levels)) == (count, top)
    assert supply_dip.dip_levels(vdd, tuple(reversed(supply_dip.LEVELS))) == tuple(reversed(levels))


def test_dip_csv_rows():
    outcomes, failures = supply_dip.case_outcomes(dip_run("failed", 1), "ss_cold", "1e9", DIP_LEVELS[:6])
    rows = supply_dip.csv_rows("ss_cold", "1e9", "2u", DIP_LEVELS[:6], outcomes, failures)
    assert [row[3:6] for row in rows] == [
        ["0", "2", "measured"], ["0.2", "2", "measured"], ["0.4", "", "failed"],
        ["0.6", "", "no figures"], ["0.8", "", "failed"], ["1", "2", "measured"],
    ]
    assert rows[0] == ["ss_cold", "1e9", "2u", "0", "2", "measured", ""]
    assert rows[4][6] == "no run line"
    assert "Timestep too small" in rows[2][6]
    assert len(rows[0]) == len(supply_dip.COLUMNS)


def test_deck_parameters_of_the_supply_dip_bench():
    assert supply_dip.deck_parameter(supply_dip.DECK, "dwell") == supply_dip.DWELL
    assert supply_dip.deck_parameter(supply_dip.DECK, "edge") == "1e9"


@pytest.mark.parametrize("case", ["no_dwell", "twice"])
def test_bad_deck_parameter_fails(case):
    with pytest.raises(measure.SweepError, match="defaults of dwell"):
        supply_dip.deck_parameter(CASES / f"sweeps_dip_deck_{case}.sp", "dwell")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(measure.SweepError, match="cannot read"):
        supply_dip.deck_parameter(tmp_path / "supply_dip.sp", "dwell")


# Brown-out dip sweep
DWELLS = brownout_dip.DWELLS
EXTRACTED_DIP = "por, extracted by Magic"


def dip_at(floor, dwell, pulses, status="measured", reason="", corner="tt"):
    return brownout_dip.DipPoint(corner, 3.3, 27.0, floor, dwell, status, pulses, 0, reason, EXTRACTED_DIP)


def search(outcome, floor=1.6):
    """Run one floor's search against a synthetic outcome of the dwell, as (pulses, status, reason)."""
    points = []
    while (dwell := brownout_dip.next_dwell(points)) is not None:
        assert len(points) < 40, "the search does not end"
        pulses, status, reason = outcome(dwell)
        points.append(dip_at(floor, dwell, pulses, status, reason))
    return points


def needs(least):
    """A second pulse once the dwell reaches least."""
    return lambda dwell: (2 if dwell >= least - 1e-12 else 1, "measured", "")


@pytest.mark.parametrize(
    "least, shortest, longest",
    [(50e-6, 56e-6, 47e-6), (47e-6, 47e-6, 39e-6), (12e-6, 12e-6, 10e-6), (150e-6, 150e-6, 120e-6), (1.1e-6, 1.2e-6, 1e-6)],
)
def test_search_finds_a_known_dwell(least, shortest, longest):
    points = search(needs(least))
    found = brownout_dip.threshold(points)
    assert found.outcome == brownout_dip.FOUND
    assert (found.shortest, found.longest_without) == (pytest.approx(shortest), pytest.approx(longest))
    assert found.longest_without < least <= found.shortest * (1 + 1e-9)
    assert found.shortest / found.longest_without < 1.3
    assert len(points) <= brownout_dip.most_runs(len(DWELLS))


def test_search_first_runs_the_longest_dwell():
    points = search(needs(50e-6))
    assert points[0].dwell == DWELLS[-1]
    assert [point.dwell * 1e6 for point in points] == pytest.approx([390, 18, 82, 39, 56, 47])


@pytest.mark.parametrize("index", range(len(DWELLS)))
def test_search_at_every_dwell_of_the_grid(index):
    points = search(needs(DWELLS[index]))
    found = brownout_dip.threshold(points)
    assert found.shortest == DWELLS[index]
    assert found.outcome == (brownout_dip.BELOW if index == 0 else brownout_dip.FOUND)
    if index:
        assert found.longest_without == DWELLS[index - 1]
    assert len(points) <= brownout_dip.most_runs(len(DWELLS))


def test_search_below_the_grid():
    found = brownout_dip.threshold(search(needs(0.3e-6)))
    assert (found.outcome, found.shortest, found.longest_without) == (brownout_dip.BELOW, 1e-6, None)


@pytest.mark.parametrize("least", [math.inf, 400e-6, 391e-6])
def test_floor_without_a_second_pulse_at_any_dwell(least):
    points = search(needs(least))
    found = brownout_dip.threshold(points)
    assert (found.outcome, found.shortest, found.longest_without) == (brownout_dip.NONE, None, DWELLS[-1])
    assert len(points) == 1
    assert brownout_dip.dwell_cell(found) == "none up to 390 us"


def test_search_of_the_longest_dwell_alone():
    found = brownout_dip.threshold(search(needs(DWELLS[-1])))
    assert (found.outcome, found.shortest, found.longest_without) == (brownout_dip.FOUND, DWELLS[-1], DWELLS[-2])


def test_third_pulse_counts_as_a_second():
    found = brownout_dip.threshold(search(lambda dwell: (3 if dwell >= 20e-6 else 1, "measured", "")))
    assert (found.shortest, found.longest_without) == (pytest.approx(22e-6), pytest.approx(18e-6))


@pytest.mark.parametrize("status", ["failed", "no figures"])
def test_failed_run_stops_the_search(status):
    def outcome(dwell):
        if dwell < 100e-6:
            return None, status, "Timestep too small"
        return 2, "measured", ""

    points = search(outcome)
    assert len(points) == 2
    found = brownout_dip.threshold(points)
    assert found.outcome == brownout_dip.FAILED
    assert found.reason == f"{status}: Timestep too small"
    assert found.shortest == DWELLS[-1]
    assert brownout_dip.dwell_cell(found) == "failed"


def test_failed_longest_dwell_is_no_floor_without_pulse():
    found = brownout_dip.threshold(search(lambda dwell: (None, "failed", "exit code 2")))
    assert (found.outcome, found.shortest, found.longest_without, found.runs) == (brownout_dip.FAILED, None, None, 1)


def test_dwells_out_of_order_are_failed():
    points = [dip_at(1.6, DWELLS[20], 2), dip_at(1.6, DWELLS[21], 1)]
    found = brownout_dip.threshold(points)
    assert found.outcome == brownout_dip.FAILED
    assert "not monotonic" in found.reason


@pytest.mark.parametrize("points", [[], [dip_at(1.6, DWELLS[-1], 2)], [dip_at(1.6, DWELLS[-1], 2), dip_at(1.6, DWELLS[5], 1)]])
def test_unfinished_search_fails(points):
    with pytest.raises(measure.SweepError):
        brownout_dip.threshold(points)


def test_dwell_off_the_grid_fails():
    with pytest.raises(measure.SweepError, match="not on the grid"):
        brownout_dip.threshold([dip_at(1.6, 50e-6, 1)])


def test_grid_and_run_budget():
    assert len(DWELLS) == 32
    assert (DWELLS[0], DWELLS[-1]) == (1e-6, 390e-6)
    assert all(later / earlier < 1.26 for earlier, later in zip(DWELLS, DWELLS[1:]))
    most = brownout_dip.most_runs(len(DWELLS))
    assert most == 6
    worst = max(len(search(needs(least))) for least in [*DWELLS, 0.5e-6, math.inf])
    assert worst == most
    runs = (len(brownout_dip.FLOORS) + 1) * len(brownout_dip.CORNERS) * most
    assert runs <= brownout_dip.RUN_BUDGET


def test_floors_of_the_sweep():
    floors = brownout_dip.FLOORS
    assert (floors[0], floors[-1]) == (0.5, 2.4)
    assert all(0.1 - 1e-9 <= later - earlier <= 0.2 + 1e-9 for earlier, later in zip(floors, floors[1:]))


# Outcome of one brown-out run from signoff's lines
def bod_run(code=0):
    return record.Run("signoff sim", code, printed("sweeps_bod_tt"), [], 1.0)


def bod_point(floor, dwell, run=None, corner="tt"):
    return brownout_dip.dip_point(run or bod_run(), corner, floor, dwell, (3.3, 27.0), EXTRACTED_DIP)


def test_dip_point_known_answers():
    assert bod_point(1.6, 390e-6) == brownout_dip.DipPoint(
        "tt", 3.3, 27.0, 1.6, 390e-6, "measured", 2, 0, "", EXTRACTED_DIP,
    )
    assert bod_point(1.6, 18e-6)[5:7] == ("measured", 1)
    assert bod_point(1.6, 47e-6)[5:7] == ("measured", 3)
    assert bod_point(2.2, 390e-6)[5:7] == ("measured", 1)


def test_dip_point_keeps_corners_floors_and_dwells_apart():
    assert bod_point(1.6, 390e-6, corner="ss_cold")[5:7] == ("measured", 1)
    assert bod_point(1.6, 39e-6).reason == "no run line"
    assert bod_point(1.8, 390e-6).reason == "no run line"


@pytest.mark.parametrize(
    "floor, status, reason",
    [
        (1.0, "failed", "Timestep too small"),
        (0.8, "no figures", "no line 'name = number' was printed"),
        (1.2, "failed", "no whole pulse count"),
        (1.4, "failed", "no vrel printed"),
        (0.6, "failed", "vrel is not a number"),
    ],
)
def test_dip_point_of_failed_and_garbled_runs(floor, status, reason):
    point = bod_point(floor, 390e-6)
    assert (point.status, point.pulses) == (status, None)
    assert reason in point.reason


@pytest.mark.parametrize(
    "code, stderr, reason",
    [
        (None, ["cannot start signoff: no such file"], "cannot start signoff: no such file"),
        (None, [], "signoff did not start"),
        (2, [], "exit code 2"),
        (1, [], "exit code 1, yet the run gave figures"),
    ],
)
def test_broken_brownout_call_is_failed(code, stderr, reason):
    run = record.Run("signoff sim", code, printed("sweeps_bod_tt") if code is not None else [], stderr, 1.0)
    point = bod_point(1.6, 390e-6, run)
    assert (point.status, point.pulses, point.reason, point.exit) == ("failed", None, reason, code)


def test_dip_point_with_a_line_given_twice_is_failed():
    line = "brownout_dip tt dwell=0.00039 vfloor=1.6: pulses=2, vrel=2.1541, width=1.1538e+05"
    point = bod_point(1.6, 390e-6, record.Run("signoff sim", 0, [line, line], [], 1.0))
    assert point.status == "failed"
    assert "2 run lines" in point.reason


def test_zero_pulses_with_figures_is_failed():
    line = "brownout_dip tt dwell=0.00039 vfloor=1.6: pulses=0, vrel=2.1541, width=1.1538e+05"
    point = bod_point(1.6, 390e-6, record.Run("signoff sim", 0, [line], [], 1.0))
    assert (point.status, point.reason) == ("failed", "no power-up pulse")


# V_bod from the floors
def by_floor(**outcomes):
    made = {"found": brownout_dip.Threshold(brownout_dip.FOUND, 56e-6, 47e-6, 6, ""),
            "below": brownout_dip.Threshold(brownout_dip.BELOW, 1e-6, None, 6, ""),
            "none": brownout_dip.Threshold(brownout_dip.NONE, None, 390e-6, 1, ""),
            "failed": brownout_dip.Threshold(brownout_dip.FAILED, None, None, 1, "failed: exit code 2")}
    return {float(name[1:].replace("_", ".")): made[kind] for name, kind in outcomes.items()}


def test_brown_out_level_known_answer():
    floors = by_floor(f0_5="below", f1_0="found", f1_6="found", f1_8="none", f2_0="none")
    assert brownout_dip.brown_out_level(floors) == ((1.6, 1.8), "")
    backwards = dict(reversed(list(floors.items())))
    assert brownout_dip.brown_out_level(backwards) == ((1.6, 1.8), "")


@pytest.mark.parametrize(
    "floors, reason",
    [
        (by_floor(f1_6="found", f1_8="found"), "the highest floor, 1.8 V, gives a second pulse"),
        (by_floor(f1_8="found", f1_6="found"), "the highest floor, 1.8 V, gives a second pulse"),
        (by_floor(f1_6="none", f1_8="none"), "no floor gives a second pulse"),
        (by_floor(f1_6="found", f1_8="none", f2_0="failed"), "the search failed at 2.0 V, above 1.6 V"),
    ],
)
def test_floors_that_do_not_bracket_the_level(floors, reason):
    assert brownout_dip.brown_out_level(floors) == (None, reason)


def test_level_above_a_floor_without_pulse():
    floors = by_floor(f0_5="found", f1_0="none", f1_6="found", f1_8="none")
    assert brownout_dip.brown_out_level(floors) == ((1.6, 1.8), "")


@pytest.mark.parametrize("level, finer", [((1.6, 1.8), 1.7), ((0.5, 0.6), None), ((2.2, 2.4), 2.3), ((0.6, 0.8), 0.7)])
def test_finer_floor(level, finer):
    assert brownout_dip.finer_floor(level) == finer


# Table and record of the brown-out sweep
def test_read_dip_table_known_answer():
    points = brownout_dip.read_points(CASES / "sweeps_bod_table.csv")
    assert len(points) == 8
    assert points[0] == brownout_dip.DipPoint("tt", 3.3, 27.0, 1.6, pytest.approx(390e-6), "measured", 2, 0, "",
                                              EXTRACTED_DIP)
    assert (points[-1].status, points[-1].pulses, points[-1].exit) == ("failed", None, 1)
    found = brownout_dip.thresholds(points)
    assert (found["tt", 1.6].shortest, found["tt", 1.6].longest_without) == (pytest.approx(56e-6), pytest.approx(47e-6))
    assert found["tt", 2.2].outcome == brownout_dip.NONE
    assert found["ss_cold", 1.6].outcome == brownout_dip.FAILED


def test_dip_table_survives_the_csv(tmp_path):
    points = search(needs(50e-6)) + search(needs(math.inf), floor=2.2)
    points.append(dip_at(1.0, DWELLS[-1], None, "failed", "exit code 2", corner="ff_hot"))
    brownout_dip.write_points(tmp_path / "brownout_dip.csv", points)
    again = brownout_dip.read_points(tmp_path / "brownout_dip.csv")
    assert [point._replace(dwell=round(point.dwell, 12)) for point in again] == points


@pytest.mark.parametrize(
    "case",
    [
        "garbled", "not_a_number", "measured_without_pulses", "failed_with_pulses", "failed_without_reason",
        "twice", "unknown_status", "floor_above_vdd", "no_pulse", "header_only",
    ],
)
def test_bad_dip_table_fails(case):
    with pytest.raises(measure.SweepError):
        brownout_dip.read_points(CASES / f"sweeps_bod_table_{case}.csv")


def test_missing_dip_table_fails(tmp_path):
    with pytest.raises(measure.SweepError, match="no such file"):
        brownout_dip.read_points(tmp_path / "brownout_dip.csv")


def test_read_brown_out_known_answer():
    levels = brownout_dip.read_brown_out(CASES / "sweeps_bod_record.txt")
    assert levels == {"tt": (1.7, 1.8), "ss_cold": None, "ff_hot": (1.2, 1.4)}


def test_record_without_level_table():
    assert brownout_dip.read_brown_out(CASES / "sweeps_bod_record_no_level.txt") is None


@pytest.mark.parametrize(
    "case, reason",
    [
        ("garbled", "neither"),
        ("short_line", "not a line of the V_bod table"),
        ("empty_bracket", "is empty"),
        ("twice", "given twice"),
        ("wrong_header", "does not start with"),
    ],
)
def test_bad_brown_out_record_fails(case, reason):
    with pytest.raises(measure.SweepError, match=reason):
        brownout_dip.read_brown_out(CASES / f"sweeps_bod_record_{case}.txt")


def test_missing_brown_out_record_fails(tmp_path):
    with pytest.raises(measure.SweepError, match="no such file"):
        brownout_dip.read_brown_out(tmp_path / "brownout_dip.txt")


def test_level_lines_read_back(tmp_path):
    levels = {"tt": ((1.7, 1.8), ""), "ss_cold": (None, "the highest floor, 2.4 V, gives a second pulse")}
    lines = brownout_dip.level_lines(levels, {"tt": 3.3, "ss_cold": 3.0})
    (tmp_path / "record.txt").write_text("\n".join(["# Record", "", *lines, ""]))
    assert brownout_dip.read_brown_out(tmp_path / "record.txt") == {"tt": (1.7, 1.8), "ss_cold": None}


# Whole brown-out sweep against a synthetic macro
BROWN_OUT = {"tt": (1.75, 50e-6), "ss_cold": (2.5, 150e-6), "ff_hot": (1.35, 12e-6)}


def synthetic_signoff(arguments):
    """signoff sim of a macro with V_bod and t_bod per corner, which re-arms below 0.55 V and fails at ff_hot, 0.8 V."""
    corner = arguments[arguments.index("--corner") + 1]
    settings = dict(arguments[index + 1].split("=") for index, word in enumerate(arguments) if word == "--at")
    floor, dwell = float(settings["vfloor"]), float(settings["dwell"])
    level, delay = BROWN_OUT[corner]
    head = f"brownout_dip {corner} dwell={dwell!r} vfloor={floor!r}"
    if corner == "ff_hot" and floor == 0.8 and dwell < 100e-6:
        lines = [f"{head}: ngspice: doAnalyses: TRAN:  Timestep too small"]
        return record.Run(" ".join(arguments), 1, [*lines, "Not a sign-off. Configured netlists; runs in x"], [], 0.0)
    below = dwell + 2 * (level - floor) * 1e-6 if floor < level else 0.0
    pulses = 2 if floor < 0.55 or below >= delay else 1
    lines = [f"{head}: pulses={pulses}, vrel=2.1541, width=1.1538e+05, hold=0.99999"]
    return record.Run(" ".join(arguments), 0, [*lines, "Not a sign-off. Configured netlists; runs in x"], [], 0.0)


@pytest.fixture(scope="module")
def synthetic_sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("brownout")
    patch = pytest.MonkeyPatch()
    calls = []

    def counted(arguments):
        calls.append(arguments)
        return synthetic_signoff(arguments)

    patch.setattr(record, "signoff_sim", counted)
    patch.setattr(sys, "argv", ["sweeps/brownout_dip.py", "--jobs", "2", "--output", str(folder / "brownout_dip.txt"),
                                "--table", str(folder / "brownout_dip.csv")])
    code = brownout_dip.main()
    patch.undo()
    return code, calls, folder


def test_synthetic_sweep_fails_for_its_failed_run(synthetic_sweep):
    code, calls, _ = synthetic_sweep
    assert code == 1
    assert len(calls) <= 216
    assert all(call[call.index("-j") + 1] == "1" for call in calls)
    assert len({call[call.index("--out") + 1] for call in calls}) == len(calls)


def test_synthetic_sweep_finds_each_brown_out_level(synthetic_sweep):
    _, _, folder = synthetic_sweep
    levels = brownout_dip.read_brown_out(folder / "brownout_dip.txt")
    assert levels == {"tt": (1.7, 1.8), "ss_cold": None, "ff_hot": (1.3, 1.4)}


def test_synthetic_sweep_finds_each_shortest_dip(synthetic_sweep):
    _, calls, folder = synthetic_sweep
    points = brownout_dip.read_points(folder / "brownout_dip.csv")
    assert len(points) == len(calls)
    found = brownout_dip.thresholds(points)
    assert (found["tt", 1.0].shortest, found["tt", 1.0].longest_without) == (pytest.approx(56e-6), pytest.approx(47e-6))
    assert (found["ss_cold", 2.4].shortest, found["ss_cold", 2.4].longest_without) == (
        pytest.approx(150e-6), pytest.approx(120e-6))
    assert (found["ff_hot", 1.2].shortest, found["ff_hot", 1.2].longest_without) == (
        pytest.approx(12e-6), pytest.approx(10e-6))
    assert found["tt", 0.5].outcome == brownout_dip.BELOW
    assert found["tt", 1.8].outcome == brownout_dip.NONE
    assert found["tt", 1.7].outcome == brownout_dip.FOUND
    assert ("ss_cold", 1.7) not in found
    assert found["ff_hot", 0.8].outcome == brownout_dip.FAILED


def test_synthetic_sweep_record(synthetic_sweep):
    _, calls, folder = synthetic_sweep
    text = (folder / "brownout_dip.txt").read_text()
    assert "| Generator | sweeps/brownout_dip.py |" in text
    assert "| 1.0 | 56 us (none at 47 us) | 150 us (none at 120 us) | 12 us (none at 10 us) |" in text
    assert "| 0.5 | 1 us or less | 1 us or less | 1 us or less |" in text
    assert "| 2.4 | none up to 390 us | 150 us (none at 120 us) | none up to 390 us |" in text
    assert "| 0.8 | 56 us (none at 47 us) | 150 us (none at 120 us) | failed |" in text
    assert "At ff_hot the search at 0.8 V stopped after 2 runs: failed: ngspice: doAnalyses" in text
    assert text.count("\n$ sweeps/sweeps.toml brownout_dip --corner ") == len(calls)
    assert text.count("\nexit code ") == len(calls)


# Brown-out plot
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402


def test_brownout_plot_marks_each_level(synthetic_sweep, tmp_path, monkeypatch):
    _, _, folder = synthetic_sweep
    monkeypatch.setattr(plots, "DOC", tmp_path)
    monkeypatch.setattr(plots, "ROOT", tmp_path)
    points = brownout_dip.read_points(folder / "brownout_dip.csv")
    labels = plots.brownout(points, brownout_dip.read_brown_out(folder / "brownout_dip.txt"), "synthetic")
    assert labels[:6] == [
        "tt", "tt: V_bod 1.7 to 1.8 V", "ss_cold", "ss_cold: V_bod not in the record",
        "ff_hot", "ff_hot: V_bod 1.3 to 1.4 V",
    ]
    assert (tmp_path / "brownout_dip.png").stat().st_size > 1000


def test_brownout_plot_without_levels(synthetic_sweep, tmp_path, monkeypatch):
    _, _, folder = synthetic_sweep
    monkeypatch.setattr(plots, "DOC", tmp_path)
    monkeypatch.setattr(plots, "ROOT", tmp_path)
    points = brownout_dip.read_points(folder / "brownout_dip.csv")
    labels = plots.brownout(points, None, "synthetic")
    assert [label for label in labels if "V_bod" in label] == [
        f"{corner}: V_bod not in the record" for corner in ("tt", "ss_cold", "ff_hot")
    ]


def test_brownout_plot_of_a_missing_corner_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "DOC", tmp_path)
    monkeypatch.setattr(plots, "ROOT", tmp_path)
    points = brownout_dip.read_points(CASES / "sweeps_bod_table.csv")
    with pytest.raises(plots.PlotError, match="no run at ff_hot"):
        plots.brownout(points, None, "synthetic")


# Datasheet characterisation
import characterise  # noqa: E402

BROWN_OUT_FIGURES = {
    "brownout": {
        "tt": "pulses=2, vrel=2.1541, width=1.1538e+05, hold=0.99999, vbod=1.0712, hyst=1.0829, bod_delay=55.3",
        "ss_cold": "pulses=2, vrel=2.5604, width=1.5601e+05, hold=0.99998, vbod=1.1034, hyst=1.457, bod_delay=48.9",
        "ff_hot": "pulses=2, vrel=1.5691, width=56883, hold=0.99993, vbod=1.1187, hyst=0.4504, bod_delay=31.6",
    },
    "brownout_slow": {
        "tt": "vrel=2.1541, vbod=1.9723, hyst=0.1818",
        "ss_cold": "vrel=2.5604, vbod=2.3311, hyst=0.2293",
        "ff_hot": "vrel=1.5691, vbod=1.4218, hyst=0.1473",
    },
}
CHARACTERISATION = {
    **BROWN_OUT_FIGURES,
    "model": {
        corner: f"vth={vth}, t_rel_ns=757.92, v_hold=0.175, v_rearm=0.625, t_rearm_us=100, v_bod={v_bod}, "
                f"t_bod_us={t_bod}, release_10vms=2.1569, release_transistors=2.1415, release_model=2.15, error=0.0085"
        for corner, vth, v_bod, t_bod in (("tt", 2.1493, 1.9861, 52.4), ("ss_cold", 2.5537, 2.3452, 46.1),
                                          ("ff_hot", 1.5596, 1.4309, 29.8))
    },
    "glitch": {corner: "pulses=1, vrel=2.2236, width=1.2062e+05, hold=0.99966" for corner in CORNERS},
    "rearm": {corner: "pulses=2, vrel=2.1541, width=1.1538e+05, hold=0.99999" for corner in CORNERS},
    "power_cycle": {corner: "pulses=2, vrel=2.1412, width=1.1278e+05, hold=0.99999" for corner in CORNERS},
    "idle": {"tt": "isupply=-7.8123e-06, idd=7.8123"},
}
SIGMA_LINE = "row threshold_sigma, met: 0.0129778 V (at most 0.06) at tt, sigma of 40 samples"


def printed_run(bench, figures, corners=CORNERS, code=0):
    lines = [f"{bench} {corner}: {figures[corner]}" for corner in corners if corner in figures]
    return record.Run("signoff sim", code, [*lines, "Not a sign-off. Configured netlists; runs in x"], [], 1.0)


def test_characterise_runs_the_brown_out_figures():
    cases = {bench: (corners, names) for bench, corners, names in characterise.CASES}
    assert cases["brownout"] == ("tt,ss_cold,ff_hot", ("pulses", "bod_delay"))
    assert cases["brownout_slow"] == ("tt,ss_cold,ff_hot", ("vrel", "vbod", "hyst"))
    assert cases["model"][0] == "tt,ss_cold,ff_hot"
    model_figures = {"vth", "t_rel_ns", "v_hold", "v_rearm", "t_rearm_us", "v_bod", "t_bod_us", "error"}
    assert model_figures <= set(cases["model"][1])
    assert cases["idle"] == ("tt", ("idd",))


def test_case_figures_known_answer():
    run = printed_run("brownout", BROWN_OUT_FIGURES["brownout"])
    assert characterise.case_figures(run, "brownout", "tt,ss_cold,ff_hot", ("pulses", "bod_delay")) == [
        ("brownout", "tt", "pulses", 2.0), ("brownout", "tt", "bod_delay", 55.3),
        ("brownout", "ss_cold", "pulses", 2.0), ("brownout", "ss_cold", "bod_delay", 48.9),
        ("brownout", "ff_hot", "pulses", 2.0), ("brownout", "ff_hot", "bod_delay", 31.6),
    ]


def test_case_figures_follow_the_corners_asked_not_printed():
    run = printed_run("brownout_slow", BROWN_OUT_FIGURES["brownout_slow"], corners=("ff_hot", "tt", "ss_cold"))
    rows = characterise.case_figures(run, "brownout_slow", "ss_cold,ff_hot,tt", ("vbod", "hyst"))
    assert rows == [
        ("brownout_slow", "ss_cold", "vbod", 2.3311), ("brownout_slow", "ss_cold", "hyst", 0.2293),
        ("brownout_slow", "ff_hot", "vbod", 1.4218), ("brownout_slow", "ff_hot", "hyst", 0.1473),
        ("brownout_slow", "tt", "vbod", 1.9723), ("brownout_slow", "tt", "hyst", 0.1818),
    ]


def test_case_figures_keep_the_benches_apart():
    both = printed_run("brownout", BROWN_OUT_FIGURES["brownout"])
    both.stdout[:0] = printed_run("brownout_slow", BROWN_OUT_FIGURES["brownout_slow"]).stdout[:3]
    rows = characterise.case_figures(both, "brownout", "tt", ("vbod",))
    assert rows == [("brownout", "tt", "vbod", 1.0712)]


@pytest.mark.parametrize(
    "lines, reason",
    [
        (["brownout tt: pulses=2", "brownout ss_cold: pulses=2", "brownout ff_hot: pulses=2"],
         "brownout at tt: no figure bod_delay"),
        (["brownout tt: pulses=2, bod_delay=55.3", "brownout ss_cold: pulses=2, bod_delay=48.9"],
         "brownout: no run line at ff_hot"),
        (["brownout tt: pulses=2, bod_delay=55.3", "brownout ss_cold: pulses=2, bod_delay=48.9",
          "brownout ff_hot: ngspice: doAnalyses: TRAN:  Timestep too small"],
         "brownout at ff_hot: ngspice: doAnalyses"),
        (["brownout tt: pulses=2, bod_delay=55.3", "brownout ss_cold: pulses=2, bod_delay=4.8.9",
          "brownout ff_hot: pulses=2, bod_delay=31.6"],
         "brownout at ss_cold: bod_delay=4.8.9 is not a number"),
        (["brownout tt: pulses=2, bod_delay=55.3", "brownout tt: pulses=2, bod_delay=55.3"],
         "corner tt given twice"),
        (["brownout tt dip=1.1: pulses=2, bod_delay=55.3"], "unexpected settings"),
        (["brownout tt: pulses=2, bod delay 55.3"], "not a figure"),
        (["brownout tt dip: pulses=2"], "setting without a value"),
        ([], "no run line at tt"),
    ],
)
def test_case_figures_of_missing_and_garbled_lines_fail(lines, reason):
    run = record.Run("signoff sim", 1, lines, [], 1.0)
    with pytest.raises(characterise.CharacterisationError, match=reason):
        characterise.case_figures(run, "brownout", "tt,ss_cold,ff_hot", ("pulses", "bod_delay"))


def test_sigma_figure_known_answer():
    run = record.Run("signoff sim", 0, ["ramp_10vms tt mismatch: pulses=1", SIGMA_LINE], [], 1.0)
    assert characterise.sigma_figure(run) == pytest.approx(0.0129778)


@pytest.mark.parametrize(
    "lines, reason",
    [
        ([], "0 lines of row threshold_sigma"),
        ([SIGMA_LINE, SIGMA_LINE], "2 lines of row threshold_sigma"),
        (["row threshold_sigma, met: 0.01x V (at most 0.06) at tt"], "is not a number"),
    ],
)
def test_bad_sigma_line_fails(lines, reason):
    with pytest.raises(characterise.CharacterisationError, match=reason):
        characterise.sigma_figure(record.Run("signoff sim", 0, lines, [], 1.0))


def test_table_text_names_each_source():
    rows = [("brownout_slow", "tt", "vbod", 1.97234567), ("layout", "none", "area_um2", 1622.03)]
    assert characterise.table_text(rows) == (
        "bench,corner,figure,value,source\n"
        "brownout_slow,tt,vbod,1.972346,extracted layout\n"
        "layout,none,area_um2,1622.03,drawn layout\n"
    )


def characterisation_signoff(figures):
    """signoff sim of the characterisation benches, printing the given figures."""
    def simulate(arguments):
        bench = arguments[1]
        corners = arguments[arguments.index("--corner") + 1].split(",")
        if arguments[arguments.index("--samples") + 1] == "40":
            return record.Run(" ".join(arguments), 0, [SIGMA_LINE], [], 0.0)
        return printed_run(bench, figures[bench], corners)
    return simulate


def run_characterise(tmp_path, monkeypatch, figures):
    calls = []

    def counted(arguments):
        calls.append(arguments)
        return characterisation_signoff(figures)(arguments)

    monkeypatch.setattr(record, "signoff_sim", counted)
    monkeypatch.setattr(characterise, "drawn_area", lambda: (38.0, 44.5, 1691.0))
    monkeypatch.setattr(sys, "argv", ["sweeps/characterise.py", "--jobs", "2", "--output",
                                      str(tmp_path / "characteristics.txt"), "--table",
                                      str(tmp_path / "characteristics.csv")])
    code = characterise.main()
    table = (tmp_path / "characteristics.csv").read_text().splitlines()
    return code, calls, table, (tmp_path / "characteristics.txt").read_text()


def test_characterise_records_the_brown_out_figures(tmp_path, monkeypatch):
    code, calls, table, text = run_characterise(tmp_path, monkeypatch, CHARACTERISATION)
    assert code == 0
    assert [call[1] for call in calls] == [bench for bench, _, _ in characterise.CASES] + ["ramp_10vms"]
    assert all(call[call.index("-j") + 1] == "2" for call in calls)
    assert calls[[call[1] for call in calls].index("idle")][3] == "tt"
    for line in [
        "brownout,tt,pulses,2,extracted layout", "brownout,ss_cold,bod_delay,48.9,extracted layout",
        "brownout,ff_hot,bod_delay,31.6,extracted layout", "brownout_slow,tt,vrel,2.1541,extracted layout",
        "brownout_slow,ss_cold,vbod,2.3311,extracted layout", "brownout_slow,ff_hot,hyst,0.1473,extracted layout",
        "model,tt,v_bod,1.9861,extracted layout", "model,ff_hot,t_bod_us,29.8,extracted layout",
        "idle,tt,idd,7.8123,extracted layout", "ramp_10vms,tt,vrel_sigma,0.0129778,extracted layout",
        "layout,none,area_um2,1691,drawn layout",
    ]:
        assert line in table
    figures = sum(len(corners.split(",")) * len(names) for _, corners, names in characterise.CASES)
    assert figures == 3 * 10 + 3 + 3 * 2 + 3 + 3 * 2 + 3 * 3 + 1
    assert len(table) == 1 + figures + 1 + 3
    assert "## Failures\n\nNone." in text


def test_characterise_fails_for_a_missing_brown_out_figure(tmp_path, monkeypatch):
    figures = {**CHARACTERISATION, "brownout_slow": dict(BROWN_OUT_FIGURES["brownout_slow"])}
    figures["brownout_slow"]["ff_hot"] = "vrel=1.5691"
    code, _, table, text = run_characterise(tmp_path, monkeypatch, figures)
    assert code == 1
    assert "- brownout_slow at ff_hot: no figure vbod" in text
    assert not any(line.startswith("brownout_slow,") for line in table)
    assert "brownout,ff_hot,bod_delay,31.6,extracted layout" in table


def test_sigma_known_answer():
    assert measure.sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2))
    assert measure.sigma([2.0, 2.0, 2.0]) == 0.0
    assert measure.sigma([0.0, 0.0, 0.0, 4.0]) == pytest.approx(2.0)


def test_sigma_needs_two_finite_values():
    with pytest.raises(measure.SweepError):
        measure.sigma([1.0])
    with pytest.raises(measure.SweepError):
        measure.sigma([1.0, float("nan")])


def test_window_reads_locked_and_own_rows():
    assert record.window("threshold_10vms") == (1.4, 2.7)
    assert record.window("bod_level") == (1.25, 2.5)
    with pytest.raises(RuntimeError):
        record.window("nokit_row")
