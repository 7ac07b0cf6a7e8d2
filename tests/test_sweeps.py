"""Sweep measurement tests"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "sweeps"))

import measure  # noqa: E402
import rearm_level  # noqa: E402
import record  # noqa: E402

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
