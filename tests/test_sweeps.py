"""Sweep driver tests"""

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "sweeps"))
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402
import sweep  # noqa: E402

ROW = "threshold_10vms_samples"
LEVELS = tuple(round(step * 0.05, 2) for step in range(25))
CORNERS = ("tt", "ss_cold", "ff_hot")
EXTRACTED = "por, extracted by Magic"
TRAILER = "Not a sign-off. Configured netlists; runs in x"


def printed(case):
    return (CASES / f"{case}.txt").read_text().splitlines()


def run(case, code):
    return sweep.Run("signoff sim", code, printed(case), [], 1.0)


def counts(rearming_up_to, levels=LEVELS, above=1):
    return {dip: 2 if dip <= rearming_up_to else above for dip in levels}


def drive(monkeypatch, arguments, answer):
    """Run the driver with signoff sim answered by answer(arguments); the exit code and the calls made."""
    calls = []

    def counted(call):
        calls.append(call)
        return answer(call)

    monkeypatch.setattr(sweep, "signoff_sim", counted)
    monkeypatch.setattr(sweep, "deck_cells", lambda folder: EXTRACTED)
    return sweep.main(arguments), calls


def setting(call, name):
    return call[call.index(name) + 1]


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
    assert sweep.spread(values) == (lowest, highest)


def test_spread_of_one_value():
    assert sweep.spread({7: 2.0}) == ((7, 2.0), (7, 2.0))


@pytest.mark.parametrize("values", [{}, {1: 2.0, 2: math.nan}, {1: 2.0, 2: math.inf}, {1: "2.0"}])
def test_spread_of_bad_values_fails(values):
    with pytest.raises(sweep.SweepError):
        sweep.spread(values)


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
    found, nearer = sweep.window_margin(lowest, highest, 1.4, 2.7)
    assert found == pytest.approx(margin, abs=1e-12)
    assert nearer == edge


def test_margin_outside_both_edges_takes_the_worse():
    assert sweep.window_margin(1.3, 3.0, 1.4, 2.7) == (pytest.approx(-0.3), 2.7)


@pytest.mark.parametrize(
    "lowest, highest, bottom, top",
    [(2.5, 1.9, 1.4, 2.7), (1.9, 2.5, 2.7, 1.4), (math.nan, 2.5, 1.4, 2.7), (1.9, None, 1.4, 2.7)],
)
def test_bad_margin_input_fails(lowest, highest, bottom, top):
    with pytest.raises(sweep.SweepError):
        sweep.window_margin(lowest, highest, bottom, top)


# Sample values from values.csv
def test_read_samples_of_one_corner():
    assert sweep.read_samples(CASES / "sweeps_values.csv", ROW, "ss_cold", 4) == {
        1: 2.4303, 2: 2.4711, 3: 2.3952, 4: 2.4408,
    }
    assert sweep.read_samples(CASES / "sweeps_values.csv", ROW, "ff_hot", 4) == {
        1: 1.5122, 2: 1.4870, 3: 1.5561, 4: 1.5340,
    }


def test_read_samples_then_pick():
    values = sweep.read_samples(CASES / "sweeps_values.csv", ROW, "ff_hot", 4)
    (low_sample, lowest), (high_sample, highest) = sweep.spread(values)
    assert (low_sample, high_sample) == (2, 3)
    margin, edge = sweep.window_margin(lowest, highest, 1.4, 2.7)
    assert (margin, edge) == (pytest.approx(0.087), 1.4)


@pytest.mark.parametrize("count", [5, 6])
def test_read_samples_with_too_few_fails(count):
    with pytest.raises(sweep.SweepError, match="lacks samples"):
        sweep.read_samples(CASES / "sweeps_values.csv", ROW, "ss_cold", count)


@pytest.mark.parametrize(
    "case",
    ["missing_sample", "not_a_number", "wrong_count", "no_value_column", "twice", "empty"],
)
def test_bad_values_file_fails(case):
    with pytest.raises(sweep.SweepError):
        sweep.read_samples(CASES / f"sweeps_values_{case}.csv", ROW, "ss_cold", 4)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="no such file"):
        sweep.read_samples(tmp_path / "values.csv", ROW, "ss_cold", 4)


def test_row_absent_from_values_file_fails():
    with pytest.raises(sweep.SweepError, match="no value of row"):
        sweep.read_samples(CASES / "sweeps_values.csv", "threshold_0p25vms_samples", "ff_hot", 4)


def test_sigma_row_is_not_a_sample_list():
    with pytest.raises(sweep.SweepError, match="not a sample"):
        sweep.read_samples(CASES / "sweeps_values.csv", "threshold_sigma", "ss_cold", 4)


# Re-arm level
def test_rearm_level_known_answer():
    assert sweep.rearm_level(counts(0.4)) == sweep.Rearm(0.4, 0.4, 0.45, True)


def test_rearm_level_ignores_the_order_given():
    outcomes = dict(reversed(list(counts(0.4).items())))
    assert sweep.rearm_level(outcomes) == sweep.Rearm(0.4, 0.4, 0.45, True)


def test_run_without_figures_is_no_rearm():
    assert sweep.rearm_level(counts(0.4, above=None)) == sweep.Rearm(0.4, 0.4, 0.45, True)


def test_third_pulse_is_no_rearm():
    outcomes = counts(0.4)
    outcomes[0.2] = 3
    assert sweep.rearm_level(outcomes) == sweep.Rearm(0.4, 0.15, 0.2, False)


def test_non_monotonic_rearm():
    outcomes = counts(0.3)
    outcomes[0.5] = 2
    assert sweep.rearm_level(outcomes) == sweep.Rearm(0.5, 0.3, 0.35, False)


def test_rearm_only_above_a_miss():
    assert sweep.rearm_level({0.0: 1, 0.05: 2, 0.1: 1}) == sweep.Rearm(0.05, None, 0.0, False)


def test_every_level_rearms():
    assert sweep.rearm_level(counts(1.2)) == sweep.Rearm(1.2, 1.2, None, True)


def test_no_level_rearms():
    assert sweep.rearm_level(counts(-1.0)) == sweep.Rearm(None, None, 0.0, True)


@pytest.mark.parametrize(
    "outcomes",
    [{}, {0.0: 2, 0.05: 2.5}, {0.0: 2, 0.05: "2"}, {0.0: True}, {math.nan: 2}, {0.0: -1}],
)
def test_bad_rearm_input_fails(outcomes):
    with pytest.raises(sweep.SweepError):
        sweep.rearm_level(outcomes)


# Pulse counts from signoff's lines
REARM_ASKED = (0.0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3)


def test_pulse_outcomes_from_printed_lines():
    outcomes, failures = sweep.pulse_outcomes(run("sweeps_rearm", 1), "rearm_level", "tt", {"dwell": "100u"},
                                              REARM_ASKED)
    assert outcomes == {0.0: 2, 0.05: 2, 0.1: 1, 0.15: None}
    assert sorted(failures) == [0.2, 0.25, 0.3]
    assert "Timestep too small" in failures[0.2]
    assert failures[0.25] == "no run line"
    assert "no whole pulse count" in failures[0.3]


def test_pulse_outcomes_keep_the_dwells_apart():
    found = sweep.pulse_outcomes(run("sweeps_rearm", 1), "rearm_level", "tt", {"dwell": "1m"}, (0.0,))
    assert found == ({0.0: 2}, {})


def test_pulse_outcomes_with_an_unasked_level_fail():
    outcomes, failures = sweep.pulse_outcomes(run("sweeps_rearm", 1), "rearm_level", "tt", {"dwell": "100u"},
                                              (0.0, 0.05))
    assert outcomes == {}
    assert sorted(failures) == [0.0, 0.05]
    assert all("not asked for" in reason for reason in failures.values())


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
    assert sweep.completed(run(case, code), bench, expected)[0] is finished


def test_signoff_that_cannot_start_is_unfinished():
    missing = sweep.Run("signoff sim", None, [], ["cannot start signoff: no such file"], 0.0)
    assert sweep.completed(missing, "power_up", 1) == (False, "cannot start signoff: no such file")


def test_unparsed_run_line_is_unfinished():
    broken = sweep.Run("signoff sim", 0, ["power_up ss_hot phase: pulses=1"], [], 1.0)
    assert sweep.completed(broken, "power_up", 1) == (
        False, "setting without a value in 'power_up ss_hot phase: pulses=1'")


def test_run_lines_kinds():
    lines = sweep.run_lines(printed("sweeps_rearm"), "rearm_level")
    assert [line.kind for line in lines] == [
        "figures", "figures", "figures", "no figures", "failed", "figures", "figures",
    ]
    assert lines[1].settings == {"dip": "0.05", "dwell": "100u"}


def test_netlist_words():
    runs = [run("sweeps_run_met", 0), run("sweeps_run_missed", 1)]
    assert sweep.netlist(runs) == "on the schematic (as signoff printed it)"
    assert sweep.netlist([run("sweeps_rearm", 0)]) == "Schematic of por (as signoff printed it)"
    assert sweep.netlist([sweep.Run("signoff sim", None, [], [], 0.0)]) == "not stated by signoff"


# Release figures from signoff's lines
PLAIN = [(corner, None) for corner in CORNERS]
TEMPERATURES = (-40, 0, 27, 85, 125)


def points(case, code, bench, wanted=PLAIN, rate=1e9):
    return sweep.release_points(bench, rate, run(case, code), EXTRACTED, wanted)


def figures_of(found):
    return [(point.status, point.pulses, point.vrel, point.width, point.reason) for point in found]


def test_releases_of_three_corners():
    assert figures_of(points("sweeps_ramp_corners", 0, "ramp_1vns")) == [
        ("measured", 1, 3.2998, 756.2, ""),
        ("measured", 1, 2.9997, 1312.7, ""),
        ("measured", 1, 3.5998, 661.3, ""),
    ]


def test_releases_follow_the_order_asked():
    found = points("sweeps_ramp_corners", 0, "ramp_1vns", list(reversed(PLAIN)))
    assert [(point.vrel, point.width) for point in found] == [(3.5998, 661.3), (2.9997, 1312.7), (3.2998, 756.2)]


def test_releases_keep_the_row_sweep_apart():
    found = points("sweeps_ramp_corners", 0, "ramp_1vns", [("ff_hot", -40), ("tt", -40.0)])
    assert [(point.vrel, point.width) for point in found] == [(3.5997, 515.1), (3.2997, 574.8)]


def test_releases_of_failed_runs():
    found = points("sweeps_ramp_failed", 1, "ramp_0p1vms", rate=100.0)
    assert figures_of(found)[0] == ("measured", 1, 2.1202, 2.1202e7, "")
    assert [point.status for point in found[1:]] == ["failed", "no figures"]
    assert "Timestep too small" in found[1].reason
    assert found[2].reason == "no line 'name = number' was printed"
    assert all((point.pulses, point.vrel, point.width) == (None, None, None) for point in found[1:])


def test_missing_figure_is_failed():
    found = points("sweeps_ramp_missing_figure", 1, "ramp_slow", rate=250.0)
    assert [point.status for point in found] == ["failed"] * 3
    assert found[0].pulses == 0
    assert "no vrel printed" in found[0].reason
    assert "no vrel printed" in found[1].reason
    assert "no width printed" in found[2].reason
    assert all(point.vrel is None and point.width is None for point in found)


def test_garbled_lines_are_failed():
    found = points("sweeps_ramp_garbled", 0, "ramp_10vms")
    assert [point.status for point in found] == ["failed"] * 3
    assert "vrel is not a number: '2.15.41'" in found[0].reason
    assert "no whole pulse count" in found[1].reason
    assert "no whole pulse count" in found[2].reason


@pytest.mark.parametrize("text", ["nan", "inf", "-inf", "", "2.1 V"])
def test_figure_that_is_no_finite_number_is_failed(text):
    lines = [f"ramp_10vms tt: pulses=1, vrel={text}, width=1.1538e+05"]
    found = sweep.release_points("ramp_10vms", 1e4, sweep.Run("signoff sim", 0, lines, [], 1.0), "", PLAIN[:1])
    assert (found[0].status, found[0].vrel) == ("failed", None)


def test_temperatures_by_value():
    found = points("sweeps_temp_tt", 0, "ramp_10vms", [("tt", temp) for temp in TEMPERATURES], rate=1e4)
    assert [point.vrel for point in found] == [2.3124, 2.2203, 2.1541, None, 1.8862]
    assert [point.temp for point in found] == [-40.0, 0.0, 27.0, 85.0, 125.0]
    assert figures_of(found)[3] == ("failed", None, None, None, "no run line")


def test_temperature_line_is_not_a_plain_run():
    found = points("sweeps_temp_tt", 0, "ramp_10vms", PLAIN[:1], rate=1e4)
    assert figures_of(found) == [("failed", None, None, None, "no run line")]


def test_run_line_given_twice_is_failed():
    lines = ["ramp_10vms tt: pulses=1, vrel=2.1541, width=1.1538e+05"] * 2
    found = sweep.release_points("ramp_10vms", 1e4, sweep.Run("signoff sim", 0, lines, [], 1.0), "", PLAIN[:1])
    assert found[0].status == "failed"
    assert "given twice" in found[0].reason


@pytest.mark.parametrize(
    "code, stderr, reason",
    [
        (None, ["cannot start signoff: no such file"], "cannot start signoff: no such file"),
        (2, [], "exit code 2"),
        (1, [], "exit code 1, yet every row met and every run gave figures"),
    ],
)
def test_broken_call_fails_every_corner(code, stderr, reason):
    lines = printed("sweeps_ramp_corners") if code is not None else []
    broken = sweep.Run("signoff sim", code, lines, stderr, 1.0)
    found = sweep.release_points("ramp_1vns", 1e9, broken, "", PLAIN)
    assert figures_of(found) == [("failed", None, None, None, reason)] * 3
    assert [point.exit for point in found] == [code] * 3


def test_points_carry_the_corner():
    found = points("sweeps_ramp_corners", 0, "ramp_1vns")
    assert [(point.corner, point.temp, point.vdd) for point in found] == [
        ("tt", 27.0, 3.3), ("ss_cold", -40.0, 3.0), ("ff_hot", 125.0, 3.6),
    ]
    found += points("sweeps_ramp_failed", 1, "ramp_0p1vms", rate=100.0)
    assert [point.exit for point in found] == [0, 0, 0, 1, 1, 1]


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
    assert sweep.ramp_rate(bench) == rate
    assert sweep.rate_label(rate) == label


def test_ramp_rate_of_an_unknown_bench_fails():
    with pytest.raises(sweep.SweepError, match="0 benches"):
        sweep.ramp_rate("no_such_bench")


def test_ramp_rate_of_a_bench_without_deck_fails():
    with pytest.raises(sweep.SweepError, match="has no deck"):
        sweep.ramp_rate("model")


def test_ramp_sweep_runs_every_rate_fastest_first():
    rates = [sweep.ramp_rate(bench) for bench in sweep.RAMP_BENCHES]
    assert rates == sorted(rates, reverse=True)
    assert len(set(rates)) == len(rates)
    assert {2e4, 5e4, 1e5, 2e5, 5e5} < set(rates)


@pytest.mark.parametrize("rate", ["20", "50", "100", "200", "500"])
def test_sweep_ramp_decks_drive_the_low_voltage_output(rate):
    lines = (ROOT / "sweeps" / f"ramp_{rate}vms.sp").read_text().splitlines()
    for line in ["vlv lvsrc 0 {vdd_lv}", "rlv lvsrc vdd_lv 1", "xdut vdd vss rst vdd_lv rst_lv por",
                 "cload rst vss 1p", "cloadlv rst_lv vss 1p"]:
        assert line in lines


@pytest.mark.parametrize(
    "value, digits, text",
    [(2.1541, 4, "2.154"), (3.2998, 4, "3.300"), (21202.0, 4, "21202"), (0.7562, 4, "0.7562"),
     (-0.0068833, 3, "-0.00688")],
)
def test_significant(value, digits, text):
    assert sweep.significant(value, digits) == text


# Ramp and temperature records through the driver
def ramp_signoff(call):
    case, code = {"ramp_1vns": ("sweeps_ramp_corners", 0), "ramp_0p1vms": ("sweeps_ramp_failed", 1),
                  "ramp_10vms": ("sweeps_temp_tt", 0)}[call[1]]
    return sweep.Run(" ".join(call), code, printed(case), [], 1.0)


@pytest.fixture
def ramp_record(tmp_path, monkeypatch):
    arguments = ["sweep-ramp", "--bench", "ramp_1vns,ramp_0p1vms", "--output", str(tmp_path / "sweep_ramp.txt"),
                 "--table", str(tmp_path / "sweep_ramp.csv")]
    code, calls = drive(monkeypatch, arguments, ramp_signoff)
    return code, calls, (tmp_path / "sweep_ramp.txt").read_text().splitlines(), tmp_path / "sweep_ramp.csv"


def test_ramp_record_calls(ramp_record):
    code, calls, _, _ = ramp_record
    assert code == 1
    assert [call[1] for call in calls] == ["ramp_1vns", "ramp_0p1vms"]
    assert all(setting(call, "--corner") == "tt,ss_cold,ff_hot" for call in calls)
    assert [setting(call, "--out") for call in calls] == ["build/sweeps/sweep_ramp/ramp_1vns",
                                                           "build/sweeps/sweep_ramp/ramp_0p1vms"]


def test_ramp_tables_known_answer(ramp_record):
    _, _, lines, _ = ramp_record
    heading = "| Ramp | tt (3.3 V, 27 C) | ss_cold (3 V, -40 C) | ff_hot (3.6 V, 125 C) |"
    start = lines.index("## Release threshold (V)")
    assert lines[start - 1:start + 20] == [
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


def test_ramp_failures_table(ramp_record):
    _, _, lines, _ = ramp_record
    start = lines.index("## Runs without figures")
    assert lines[start + 1:start + 3] == ["", "| Bench | Corner | Outcome | Reason |"]
    assert lines[start + 4].startswith("| ramp_0p1vms | ss_cold | failed | ngspice: doAnalyses")
    assert lines[start + 5] == "| ramp_0p1vms | ff_hot | no figures | no line 'name = number' was printed |"
    assert lines[start + 6] == ""


def test_ramp_record_header_and_runs(ramp_record):
    _, _, lines, _ = ramp_record
    assert lines[0] == "# Release threshold and pulse width against ramp rate"
    assert any(line.startswith("| Command | python3 sweeps/sweep.py sweep-ramp --bench ") for line in lines)
    assert "| Configuration | sweeps/sweeps.toml |" in lines
    assert "| Netlist | Configured netlists (as signoff printed it) |" in lines
    assert [line for line in lines if line.startswith("### ")] == ["### ramp_1vns", "### ramp_0p1vms"]
    assert sum(line.startswith("exit code ") for line in lines) == 2


def test_ramp_table_reads_back(ramp_record):
    _, _, _, table = ramp_record
    expected = points("sweeps_ramp_corners", 0, "ramp_1vns") + points("sweeps_ramp_failed", 1, "ramp_0p1vms",
                                                                     rate=100.0)
    assert sweep.read_points(table) == expected


def test_temp_record_known_answer(tmp_path, monkeypatch):
    arguments = ["sweep-temp", "--bench", "ramp_10vms", "--output", str(tmp_path / "sweep_temp.txt"),
                 "--table", str(tmp_path / "sweep_temp.csv")]
    code, calls = drive(monkeypatch, arguments, ramp_signoff)
    assert code == 1
    assert setting(calls[0], "--at") == "temp=-40,0,27,85,125"
    lines = (tmp_path / "sweep_temp.txt").read_text().splitlines()
    start = lines.index("## Release threshold (V)")
    assert lines[start:start + 9] == [
        "## Release threshold (V)", "",
        "| Temperature (C) | ramp_10vms, 10 V/ms |", "|---|---|",
        "| -40 | 2.312 |", "| 0 | 2.220 |", "| 27 | 2.154 |", "| 85 | failed |", "| 125 | 1.886 |",
    ]
    assert "| ramp_10vms | 85 | failed | no run line |" in lines
    assert [point.temp for point in sweep.read_points(tmp_path / "sweep_temp.csv")] == [-40.0, 0.0, 27.0, 85.0, 125.0]


# Sweep tables as CSV
def test_points_survive_the_csv(tmp_path):
    found = points("sweeps_ramp_corners", 0, "ramp_1vns") + points("sweeps_ramp_failed", 1, "ramp_0p1vms", rate=100.0)
    sweep.write_table(tmp_path / "sweep.csv", sweep.SWEEP_COLUMNS, sweep.point_rows(found))
    assert sweep.read_points(tmp_path / "sweep.csv") == found


def test_read_points_known_answer():
    found = sweep.read_points(CASES / "sweeps_ramp_table.csv")
    assert found[0] == sweep.SweepPoint(
        "ramp_10vms", 1e4, "tt", 27.0, 3.3, "measured", 1, 2.1541, 115380.0, 0, "", EXTRACTED,
    )
    assert [(point.corner, point.vrel) for point in found[:2]] == [("tt", 2.1541), ("ss_cold", 2.5604)]
    assert [(point.status, point.vrel, point.width) for point in found[2:]] == [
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
    with pytest.raises(sweep.SweepError):
        sweep.read_points(CASES / f"sweeps_ramp_table_{case}.csv")


def test_missing_sweep_table_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="no such file"):
        sweep.read_points(tmp_path / "sweep_ramp.csv")


# Netlist named by the decks
def write_deck_cells(folder, corner, name):
    path = folder / "spec" / "ramp_10vms" / corner / "cells.spice"
    path.parent.mkdir(parents=True)
    path.write_text(f"* The cells of bench ramp_10vms\n* {name}\n.subckt por vdd vss rst vdd_lv rst_lv\n.ends\n")


def test_deck_cells_of_extracted_runs(tmp_path):
    write_deck_cells(tmp_path, "tt", EXTRACTED)
    write_deck_cells(tmp_path, "ff_hot", EXTRACTED)
    assert sweep.deck_cells(tmp_path) == EXTRACTED


def test_deck_cells_tell_a_mixed_folder(tmp_path):
    write_deck_cells(tmp_path, "tt", EXTRACTED)
    write_deck_cells(tmp_path, "ff_hot", "por")
    assert sweep.deck_cells(tmp_path) == f"por; {EXTRACTED}"


def test_deck_cells_of_an_empty_folder(tmp_path):
    assert sweep.deck_cells(tmp_path) == ""


# Supply dip sweep
DIP_LEVELS = tuple(round(step * 0.2, 1) for step in range(14))


def dip_run(case, code=0):
    return sweep.Run("signoff sim", code, printed(f"sweeps_dip_{case}"), [], 1.0)


def dip_outcomes(found, corner, edge, levels):
    return sweep.pulse_outcomes(found, "supply_dip", corner, {"edge": edge}, levels)


@pytest.mark.parametrize(
    "text, wanted, same",
    [
        ("1000000000.0", "1e9", True),
        ("1000000.0", "1e6", True),
        ("1000000.0", "1e9", False),
        ("1000000000.0", "1e6", False),
        ("100u", "100u", True),
        ("1m", "100u", False),
        ("-40.0", -40, True),
        (None, "1e9", False),
    ],
)
def test_same_setting(text, wanted, same):
    assert sweep.same_setting(text, wanted) is same


def test_dip_outcomes_known_answer():
    outcomes, failures = dip_outcomes(dip_run("tt"), "tt", "1e9", DIP_LEVELS)
    assert failures == {}
    assert outcomes == {dip: 2 if dip <= 1.4 else 1 for dip in DIP_LEVELS}
    assert sweep.rearm_level(outcomes) == sweep.Rearm(1.4, 1.4, 1.6, True)


def test_dip_outcomes_ignore_the_order_printed():
    backwards = dip_run("tt")._replace(stdout=list(reversed(dip_run("tt").stdout)))
    outcomes, _ = dip_outcomes(backwards, "tt", "1e9", tuple(reversed(DIP_LEVELS)))
    assert list(outcomes) == list(reversed(DIP_LEVELS))
    assert sweep.rearm_level(outcomes) == sweep.Rearm(1.4, 1.4, 1.6, True)


def test_dip_outcomes_with_a_gap():
    outcomes, failures = dip_outcomes(dip_run("gap"), "ff_hot", "1e9", DIP_LEVELS)
    assert failures == {}
    assert (outcomes[0.8], outcomes[1.0], outcomes[1.2], outcomes[1.6]) == (2, 1, 2, 1)
    assert sweep.rearm_level(outcomes) == sweep.Rearm(1.4, 0.8, 1.0, False)


@pytest.mark.parametrize(
    "outcomes, expected",
    [
        ({1.2: 2, 1.4: 1}, sweep.Rearm(1.2, 1.2, 1.4, True)),
        ({1.2: 1, 1.4: 2}, sweep.Rearm(1.4, None, 1.2, False)),
        ({1.4: 1, 1.2: 2}, sweep.Rearm(1.2, 1.2, 1.4, True)),
        ({1.4: 2, 1.2: 1}, sweep.Rearm(1.4, None, 1.2, False)),
    ],
)
def test_highest_dip_level_in_both_orders(outcomes, expected):
    assert sweep.rearm_level(outcomes) == expected


def test_dip_outcomes_keep_the_edges_and_corners_apart():
    found = dip_run("edges")
    assert dip_outcomes(found, "tt", "1e9", (1.2,)) == ({1.2: 2}, {})
    assert dip_outcomes(found, "tt", "1e6", (1.2,)) == ({1.2: 1}, {})
    assert dip_outcomes(found, "ss_cold", "1e9", (1.2,)) == ({1.2: 1}, {})
    assert dip_outcomes(found, "ss_cold", "1e6", (1.2,))[1] == {1.2: "no run line"}


def test_dip_outcomes_of_failed_runs():
    outcomes, failures = dip_outcomes(dip_run("failed", 1), "ss_cold", "1e9", DIP_LEVELS[:6])
    assert outcomes == {0.0: 2, 0.2: 2, 0.6: None, 1.0: 2}
    assert sorted(failures) == [0.4, 0.8]
    assert "Timestep too small" in failures[0.4]
    assert failures[0.8] == "no run line"


def test_dip_outcomes_of_garbled_counts():
    outcomes, failures = dip_outcomes(dip_run("garbled"), "tt", "1e6", DIP_LEVELS[:4])
    assert outcomes == {0.6: 1}
    assert sorted(failures) == [0.0, 0.2, 0.4]
    assert all("no whole pulse count" in reason for reason in failures.values())


@pytest.mark.parametrize(
    "case, edge, reason",
    [("unparsed", "1e6", "setting without a value"), ("twice", "1e9", "given twice")],
)
def test_unreadable_dip_print_fails_every_level(case, edge, reason):
    outcomes, failures = dip_outcomes(dip_run(case), "tt", edge, (0.0, 0.2, 1.2))
    assert outcomes == {}
    assert sorted(failures) == [0.0, 0.2, 1.2]
    assert all(reason in text for text in failures.values())


@pytest.mark.parametrize(
    "code, stderr, reason",
    [
        (None, ["cannot start signoff: no such file"], "cannot start signoff: no such file"),
        (None, [], "signoff did not start"),
        (2, [], "exit code 2"),
        (1, [], "exit code 1, yet every row met and every run gave figures"),
    ],
)
def test_broken_dip_call_fails_every_level(code, stderr, reason):
    lines = printed("sweeps_dip_tt") if code is not None else []
    broken = sweep.Run("signoff sim", code, lines, stderr, 1.0)
    assert dip_outcomes(broken, "tt", "1e9", DIP_LEVELS) == ({}, {dip: reason for dip in DIP_LEVELS})


@pytest.mark.parametrize(
    "vdd, count, top",
    [(3.3, 14, 2.6), (3.0, 14, 2.6), (2.7, 14, 2.6), (2.6, 13, 2.4), (2.5, 13, 2.4), (1.0, 5, 0.8)],
)
def test_dip_levels_below_the_supply(vdd, count, top):
    levels = sweep.dip_levels(vdd)
    assert (len(levels), max(levels)) == (count, top)
    assert sweep.dip_levels(vdd, tuple(reversed(sweep.DIP_LEVELS))) == tuple(reversed(levels))


def test_supply_dip_record_and_table(tmp_path, monkeypatch):
    arguments = ["supply-dip", "--corner", "ss_cold", "--at", "edge=1e9", "--at", "dip=0,0.2,0.4,0.6,0.8,1.0",
                 "--output", str(tmp_path / "supply_dip.txt"), "--table", str(tmp_path / "supply_dip.csv")]
    code, calls = drive(monkeypatch, arguments, lambda call: dip_run("failed", 1))
    assert code == 1
    assert len(calls) == 1
    assert [calls[0][index + 1] for index, word in enumerate(calls[0]) if word == "--at"] == [
        "dip=0,0.2,0.4,0.6,0.8,1", "edge=1e9"]

    # Check one CSV line per level run
    rows = [line.split(",", 6) for line in (tmp_path / "supply_dip.csv").read_text().splitlines()]
    assert tuple(rows[0]) == sweep.DIP_COLUMNS
    assert [row[3:6] for row in rows[1:]] == [
        ["0", "2", "measured"], ["0.2", "2", "measured"], ["0.4", "", "failed"],
        ["0.6", "", "no figures"], ["0.8", "", "failed"], ["1", "2", "measured"],
    ]
    assert rows[1] == ["ss_cold", "1e9", "2u", "0", "2", "measured", ""]
    assert rows[5][6] == "no run line"
    assert "Timestep too small" in rows[3][6]

    # Check the summary and the pulse table
    lines = (tmp_path / "supply_dip.txt").read_text().splitlines()
    assert "| ss_cold | 3 V | 1 V/ns | 1.0 V | no | 0.6 V | 6 | 2 |" in lines
    assert ("At ss_cold with 1 V/ns edges the second pulse is not monotonic in the dip level. The first level "
            "without one is 0.6 V, and levels up to 1.0 V give one again.") in lines
    assert "At ss_cold with 1 V/ns edges 2 runs failed, so the level found is uncertain." in lines
    assert ["| 0.4 | failed |", "| 0.6 | no figures |", "| 0.8 | failed |", "| 1.0 | 2 |", "| 1.2 | no dip |"] == [
        line for line in lines if line[:7] in ("| 0.4 |", "| 0.6 |", "| 0.8 |", "| 1.0 |", "| 1.2 |")]


def test_deck_parameters_of_the_supply_dip_bench():
    deck = ROOT / "benches" / "supply_dip.sp"
    assert sweep.deck_parameter(deck, "dwell") == sweep.DIP_DWELL
    assert sweep.deck_parameter(deck, "edge") == "1e9"


@pytest.mark.parametrize("case", ["no_dwell", "twice"])
def test_bad_deck_parameter_fails(case):
    with pytest.raises(sweep.SweepError, match="defaults of dwell"):
        sweep.deck_parameter(CASES / f"sweeps_dip_deck_{case}.sp", "dwell")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="cannot read"):
        sweep.deck_parameter(tmp_path / "supply_dip.sp", "dwell")


# Re-arm and crossing records through the driver
def test_rearm_record_known_answer(tmp_path, monkeypatch):
    arguments = ["rearm-level", "--corner", "tt", "--at", "dwell=100u", "--at", "dip=0,0.05,0.1,0.15,0.2,0.25,0.3",
                 "--output", str(tmp_path / "rearm_level.txt")]
    code, calls = drive(monkeypatch, arguments, lambda call: run("sweeps_rearm", 1))
    assert code == 1
    assert setting(calls[0], "--out") == "build/sweeps/rearm_level/tt.100u"
    lines = (tmp_path / "rearm_level.txt").read_text().splitlines()
    assert "| tt | 100u | 0.05 V | yes | 0.05 V | 0.10 V | 3 |" in lines
    assert "At tt with a 100u dwell 3 levels did not run, so the level found is uncertain." in lines
    assert "| 0.15 | no figures |" in lines
    assert "| 0.25 | failed |" in lines


def test_crossing_record_known_answer(tmp_path, monkeypatch):
    arguments = ["crossings", "--corner", "tt_hot", "--bench", "ramp_1vus", "--output", str(tmp_path / "crossings.txt")]
    code, calls = drive(monkeypatch, arguments, lambda call: run("sweeps_run_met", 0))
    assert code == 0
    assert setting(calls[0], "-j") == "1"
    lines = (tmp_path / "crossings.txt").read_text().splitlines()
    assert "| tt_hot | ramp_1vus | 0 | 1 | yes |" in lines
    assert "| Netlist | on the schematic (as signoff printed it) |" in lines
    assert "### ramp_1vus at tt_hot" in lines


def test_unfinished_crossing_fails(tmp_path, monkeypatch):
    arguments = ["crossings", "--corner", "ss_cold_rhigh_wcs", "--bench", "power_up",
                 "--output", str(tmp_path / "crossings.txt")]
    code, _ = drive(monkeypatch, arguments, lambda call: run("sweeps_run_failed", 1))
    assert code == 1
    assert "| ss_cold_rhigh_wcs | power_up | 1 | 1 | no, 1 of 1 runs failed |" in (
        tmp_path / "crossings.txt").read_text().splitlines()


# One-case mode
def test_build_option_moves_the_run_folders(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "BUILD", sweep.BUILD)
    arguments = ["sweep-ramp", "--bench", "ramp_1vns", "--corner", "tt", "--build", str(tmp_path / "runs"),
                 "--output", str(tmp_path / "sweep_ramp.txt"), "--table", str(tmp_path / "sweep_ramp.csv")]
    code, calls = drive(monkeypatch, arguments, ramp_signoff)
    assert code == 0
    assert setting(calls[0], "--out") == f"{tmp_path}/runs/sweep_ramp/ramp_1vns"
    assert setting(calls[0], "--corner") == "tt"
    assert "Each bench runs once at  and tt with" not in (tmp_path / "sweep_ramp.txt").read_text()


def test_pick_keeps_the_values_named():
    options = SimpleNamespace(only={"dip": ["0.05", "1.2"], "dwell": ["100u"]})
    assert sweep.pick(options, "dip", LEVELS) == (0.05, 1.2)
    assert sweep.pick(options, "dwell", ("100u", "1m")) == ("100u",)
    assert sweep.pick(options, "corner", CORNERS) == CORNERS


def test_pick_of_no_known_value_fails():
    with pytest.raises(sweep.SweepError, match="is none of"):
        sweep.pick(SimpleNamespace(only={"corner": ["no_such_corner"]}), "corner", CORNERS)


def test_unknown_corner_runs_nothing(tmp_path, monkeypatch):
    arguments = ["sweep-ramp", "--corner", "no_such_corner", "--output", str(tmp_path / "sweep_ramp.txt")]
    code, calls = drive(monkeypatch, arguments, ramp_signoff)
    assert (code, calls) == (2, [])
    assert not (tmp_path / "sweep_ramp.txt").exists()


@pytest.mark.parametrize("arguments", [["sweep-ramp", "--at", "dwell=1m"], ["sweep-ramp", "--at", "temp"],
                                       ["no-such-sweep"], ["sweep-ramp", "--jobs", "0"]])
def test_bad_command_line_runs_nothing(arguments, monkeypatch):
    with pytest.raises(SystemExit) as stop:
        drive(monkeypatch, arguments, ramp_signoff)
    assert stop.value.code == 2


# Brown-out dip sweep
DWELLS = sweep.DWELLS


def dip_at(floor, dwell, pulses, status="measured", reason="", corner="tt"):
    return sweep.DipPoint(corner, 3.3, 27.0, floor, dwell, status, pulses, 0, reason, EXTRACTED)


def search(outcome, floor=1.6):
    """Run one floor's search against a synthetic outcome of the dwell, as (pulses, status, reason)."""
    found = []
    while (dwell := sweep.next_dwell(found)) is not None:
        assert len(found) < 40, "the search does not end"
        pulses, status, reason = outcome(dwell)
        found.append(dip_at(floor, dwell, pulses, status, reason))
    return found


def needs(least):
    """A second pulse once the dwell reaches least."""
    return lambda dwell: (2 if dwell >= least - 1e-12 else 1, "measured", "")


@pytest.mark.parametrize(
    "least, shortest, longest",
    [(50e-6, 56e-6, 47e-6), (47e-6, 47e-6, 39e-6), (12e-6, 12e-6, 10e-6), (150e-6, 150e-6, 120e-6),
     (1.1e-6, 1.2e-6, 1e-6)],
)
def test_search_finds_a_known_dwell(least, shortest, longest):
    found = search(needs(least))
    result = sweep.threshold(found)
    assert result.outcome == sweep.FOUND
    assert (result.shortest, result.longest_without) == (pytest.approx(shortest), pytest.approx(longest))
    assert result.longest_without < least <= result.shortest * (1 + 1e-9)
    assert result.shortest / result.longest_without < 1.3
    assert len(found) <= sweep.most_runs(len(DWELLS))


def test_search_first_runs_the_longest_dwell():
    found = search(needs(50e-6))
    assert found[0].dwell == DWELLS[-1]
    assert [point.dwell * 1e6 for point in found] == pytest.approx([390, 18, 82, 39, 56, 47])


@pytest.mark.parametrize("index", range(len(DWELLS)))
def test_search_at_every_dwell_of_the_grid(index):
    found = search(needs(DWELLS[index]))
    result = sweep.threshold(found)
    assert result.shortest == DWELLS[index]
    assert result.outcome == (sweep.BELOW if index == 0 else sweep.FOUND)
    if index:
        assert result.longest_without == DWELLS[index - 1]
    assert len(found) <= sweep.most_runs(len(DWELLS))


def test_search_below_the_grid():
    result = sweep.threshold(search(needs(0.3e-6)))
    assert (result.outcome, result.shortest, result.longest_without) == (sweep.BELOW, 1e-6, None)


@pytest.mark.parametrize("least", [math.inf, 400e-6, 391e-6])
def test_floor_without_a_second_pulse_at_any_dwell(least):
    found = search(needs(least))
    result = sweep.threshold(found)
    assert (result.outcome, result.shortest, result.longest_without) == (sweep.NONE, None, DWELLS[-1])
    assert len(found) == 1
    assert sweep.dwell_cell(result) == "none up to 390 us"


def test_search_of_the_longest_dwell_alone():
    result = sweep.threshold(search(needs(DWELLS[-1])))
    assert (result.outcome, result.shortest, result.longest_without) == (sweep.FOUND, DWELLS[-1], DWELLS[-2])


def test_third_pulse_counts_as_a_second():
    result = sweep.threshold(search(lambda dwell: (3 if dwell >= 20e-6 else 1, "measured", "")))
    assert (result.shortest, result.longest_without) == (pytest.approx(22e-6), pytest.approx(18e-6))


@pytest.mark.parametrize("status", ["failed", "no figures"])
def test_failed_run_stops_the_search(status):
    def outcome(dwell):
        if dwell < 100e-6:
            return None, status, "Timestep too small"
        return 2, "measured", ""

    found = search(outcome)
    assert len(found) == 2
    result = sweep.threshold(found)
    assert result.outcome == sweep.FAILED
    assert result.reason == f"{status}: Timestep too small"
    assert result.shortest == DWELLS[-1]
    assert sweep.dwell_cell(result) == "failed"


def test_failed_longest_dwell_is_no_floor_without_pulse():
    result = sweep.threshold(search(lambda dwell: (None, "failed", "exit code 2")))
    assert (result.outcome, result.shortest, result.longest_without, result.runs) == (sweep.FAILED, None, None, 1)


def test_dwells_out_of_order_are_failed():
    result = sweep.threshold([dip_at(1.6, DWELLS[20], 2), dip_at(1.6, DWELLS[21], 1)])
    assert result.outcome == sweep.FAILED
    assert "not monotonic" in result.reason


@pytest.mark.parametrize("found", [[], [dip_at(1.6, DWELLS[-1], 2)],
                                   [dip_at(1.6, DWELLS[-1], 2), dip_at(1.6, DWELLS[5], 1)]])
def test_unfinished_search_fails(found):
    with pytest.raises(sweep.SweepError):
        sweep.threshold(found)


def test_dwell_off_the_grid_fails():
    with pytest.raises(sweep.SweepError, match="not on the grid"):
        sweep.threshold([dip_at(1.6, 50e-6, 1)])


def test_grid_and_run_budget():
    assert len(DWELLS) == 32
    assert (DWELLS[0], DWELLS[-1]) == (1e-6, 390e-6)
    assert all(later / earlier < 1.26 for earlier, later in zip(DWELLS, DWELLS[1:]))
    most = sweep.most_runs(len(DWELLS))
    assert most == 6
    assert max(len(search(needs(least))) for least in [*DWELLS, 0.5e-6, math.inf]) == most
    assert (len(sweep.BOD_FLOORS) + 1) * len(CORNERS) * most <= sweep.RUN_BUDGET


def test_floors_of_the_sweep():
    floors = sweep.BOD_FLOORS
    assert (floors[0], floors[-1]) == (0.5, 2.4)
    assert all(0.1 - 1e-9 <= later - earlier <= 0.2 + 1e-9 for earlier, later in zip(floors, floors[1:]))


# Outcome of one brown-out run from signoff's lines
def bod_point(floor, dwell, found=None, corner="tt"):
    return sweep.dip_point(found or run("sweeps_bod_tt", 0), corner, floor, dwell, EXTRACTED)


def test_dip_point_known_answers():
    assert bod_point(1.6, 390e-6) == sweep.DipPoint("tt", 3.3, 27.0, 1.6, 390e-6, "measured", 2, 0, "", EXTRACTED)
    assert bod_point(1.6, 18e-6)[5:7] == ("measured", 1)
    assert bod_point(1.6, 47e-6)[5:7] == ("measured", 3)
    assert bod_point(2.2, 390e-6)[5:7] == ("measured", 1)


def test_dip_point_keeps_corners_floors_and_dwells_apart():
    assert bod_point(1.6, 390e-6, corner="ss_cold")[:7] == ("ss_cold", 3.0, -40.0, 1.6, 390e-6, "measured", 1)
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
    found = sweep.Run("signoff sim", code, printed("sweeps_bod_tt") if code is not None else [], stderr, 1.0)
    point = bod_point(1.6, 390e-6, found)
    assert (point.status, point.pulses, point.reason, point.exit) == ("failed", None, reason, code)


def test_single_brownout_run_with_exit_code_1_is_failed():
    line = "brownout_dip tt dwell=0.00039 vfloor=1.6: pulses=2, vrel=2.1541, width=1.1538e+05"
    point = bod_point(1.6, 390e-6, sweep.Run("signoff sim", 1, [line, TRAILER], [], 1.0))
    assert (point.status, point.pulses) == ("failed", None)
    assert point.reason.startswith("exit code 1, yet")


def test_dip_point_with_a_line_given_twice_is_failed():
    line = "brownout_dip tt dwell=0.00039 vfloor=1.6: pulses=2, vrel=2.1541, width=1.1538e+05"
    point = bod_point(1.6, 390e-6, sweep.Run("signoff sim", 0, [line, line], [], 1.0))
    assert point.status == "failed"
    assert "given twice" in point.reason


def test_zero_pulses_with_figures_is_failed():
    line = "brownout_dip tt dwell=0.00039 vfloor=1.6: pulses=0, vrel=2.1541, width=1.1538e+05"
    point = bod_point(1.6, 390e-6, sweep.Run("signoff sim", 0, [line], [], 1.0))
    assert (point.status, point.reason) == ("failed", "no power-up pulse")


# V_bod from the floors
def by_floor(**outcomes):
    made = {"found": sweep.Threshold(sweep.FOUND, 56e-6, 47e-6, 6, ""),
            "below": sweep.Threshold(sweep.BELOW, 1e-6, None, 6, ""),
            "none": sweep.Threshold(sweep.NONE, None, 390e-6, 1, ""),
            "failed": sweep.Threshold(sweep.FAILED, None, None, 1, "failed: exit code 2")}
    return {float(name[1:].replace("_", ".")): made[kind] for name, kind in outcomes.items()}


def test_brown_out_level_known_answer():
    floors = by_floor(f0_5="below", f1_0="found", f1_6="found", f1_8="none", f2_0="none")
    assert sweep.brown_out_level(floors) == ((1.6, 1.8), "")
    assert sweep.brown_out_level(dict(reversed(list(floors.items())))) == ((1.6, 1.8), "")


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
    assert sweep.brown_out_level(floors) == (None, reason)


def test_level_above_a_floor_without_pulse():
    floors = by_floor(f0_5="found", f1_0="none", f1_6="found", f1_8="none")
    assert sweep.brown_out_level(floors) == ((1.6, 1.8), "")


@pytest.mark.parametrize("level, finer", [((1.6, 1.8), 1.7), ((0.5, 0.6), None), ((2.2, 2.4), 2.3), ((0.6, 0.8), 0.7)])
def test_finer_floor(level, finer):
    assert sweep.finer_floor(level) == finer


# Table and record of the brown-out sweep
def test_read_dip_table_known_answer():
    found = sweep.read_dip_points(CASES / "sweeps_bod_table.csv")
    assert len(found) == 8
    assert found[0] == sweep.DipPoint("tt", 3.3, 27.0, 1.6, pytest.approx(390e-6), "measured", 2, 0, "", EXTRACTED)
    assert (found[-1].status, found[-1].pulses, found[-1].exit) == ("failed", None, 1)
    results = sweep.thresholds(found)
    assert (results["tt", 1.6].shortest, results["tt", 1.6].longest_without) == (
        pytest.approx(56e-6), pytest.approx(47e-6))
    assert results["tt", 2.2].outcome == sweep.NONE
    assert results["ss_cold", 1.6].outcome == sweep.FAILED


def test_dip_table_survives_the_csv(tmp_path):
    found = search(needs(50e-6)) + search(needs(math.inf), floor=2.2)
    found.append(dip_at(1.0, DWELLS[-1], None, "failed", "exit code 2", corner="ff_hot"))
    sweep.write_table(tmp_path / "brownout_dip.csv", sweep.BOD_COLUMNS, sweep.dip_rows(found))
    again = sweep.read_dip_points(tmp_path / "brownout_dip.csv")
    assert [point._replace(dwell=round(point.dwell, 12)) for point in again] == found


@pytest.mark.parametrize(
    "case",
    [
        "garbled", "not_a_number", "measured_without_pulses", "failed_with_pulses", "failed_without_reason",
        "twice", "unknown_status", "floor_above_vdd", "no_pulse", "header_only",
    ],
)
def test_bad_dip_table_fails(case):
    with pytest.raises(sweep.SweepError):
        sweep.read_dip_points(CASES / f"sweeps_bod_table_{case}.csv")


def test_missing_dip_table_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="no such file"):
        sweep.read_dip_points(tmp_path / "brownout_dip.csv")


def test_read_brown_out_known_answer():
    levels = sweep.read_brown_out(CASES / "sweeps_bod_record.txt")
    assert levels == {"tt": (1.7, 1.8), "ss_cold": None, "ff_hot": (1.2, 1.4)}


def test_record_without_level_table():
    assert sweep.read_brown_out(CASES / "sweeps_bod_record_no_level.txt") is None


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
    with pytest.raises(sweep.SweepError, match=reason):
        sweep.read_brown_out(CASES / f"sweeps_bod_record_{case}.txt")


def test_missing_brown_out_record_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="no such file"):
        sweep.read_brown_out(tmp_path / "brownout_dip.txt")


def test_level_lines_read_back(tmp_path):
    levels = {"tt": ((1.7, 1.8), ""), "ss_cold": (None, "the highest floor, 2.4 V, gives a second pulse")}
    lines = sweep.level_lines(levels, {"tt": 3.3, "ss_cold": 3.0})
    (tmp_path / "record.txt").write_text("\n".join(["# Record", "", *lines, ""]))
    assert sweep.read_brown_out(tmp_path / "record.txt") == {"tt": (1.7, 1.8), "ss_cold": None}


# Whole brown-out sweep against a synthetic macro
BROWN_OUT = {"tt": (1.75, 50e-6), "ss_cold": (2.5, 150e-6), "ff_hot": (1.35, 12e-6)}


def synthetic_signoff(arguments):
    """signoff sim of a macro with V_bod and t_bod per corner, which re-arms below 0.55 V and fails at ff_hot, 0.8 V."""
    corner = setting(arguments, "--corner")
    settings = dict(arguments[index + 1].split("=") for index, word in enumerate(arguments) if word == "--at")
    floor, dwell = float(settings["vfloor"]), float(settings["dwell"])
    level, delay = BROWN_OUT[corner]
    head = f"brownout_dip {corner} dwell={dwell!r} vfloor={floor!r}"
    if corner == "ff_hot" and floor == 0.8 and dwell < 100e-6:
        lines = [f"{head}: ngspice: doAnalyses: TRAN:  Timestep too small"]
        return sweep.Run(" ".join(arguments), 1, [*lines, TRAILER], [], 0.0)
    below = dwell + 2 * (level - floor) * 1e-6 if floor < level else 0.0
    pulses = 2 if floor < 0.55 or below >= delay else 1
    lines = [f"{head}: pulses={pulses}, vrel=2.1541, width=1.1538e+05, hold=0.99999"]
    return sweep.Run(" ".join(arguments), 0, [*lines, TRAILER], [], 0.0)


@pytest.fixture(scope="module")
def synthetic_sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("brownout")
    patch = pytest.MonkeyPatch()
    arguments = ["brownout-dip", "--jobs", "2", "--output", str(folder / "brownout_dip.txt"),
                 "--table", str(folder / "brownout_dip.csv")]
    code, calls = drive(patch, arguments, synthetic_signoff)
    patch.undo()
    return code, calls, folder


def test_synthetic_sweep_fails_for_its_failed_run(synthetic_sweep):
    code, calls, _ = synthetic_sweep
    assert code == 1
    assert len(calls) <= 216
    assert all(setting(call, "-j") == "1" for call in calls)
    assert len({setting(call, "--out") for call in calls}) == len(calls)


def test_synthetic_sweep_finds_each_brown_out_level(synthetic_sweep):
    _, _, folder = synthetic_sweep
    levels = sweep.read_brown_out(folder / "brownout_dip.txt")
    assert levels == {"tt": (1.7, 1.8), "ss_cold": None, "ff_hot": (1.3, 1.4)}


def test_synthetic_sweep_finds_each_shortest_dip(synthetic_sweep):
    _, calls, folder = synthetic_sweep
    found = sweep.read_dip_points(folder / "brownout_dip.csv")
    assert len(found) == len(calls)
    results = sweep.thresholds(found)
    assert (results["tt", 1.0].shortest, results["tt", 1.0].longest_without) == (
        pytest.approx(56e-6), pytest.approx(47e-6))
    assert (results["ss_cold", 2.4].shortest, results["ss_cold", 2.4].longest_without) == (
        pytest.approx(150e-6), pytest.approx(120e-6))
    assert (results["ff_hot", 1.2].shortest, results["ff_hot", 1.2].longest_without) == (
        pytest.approx(12e-6), pytest.approx(10e-6))
    assert results["tt", 0.5].outcome == sweep.BELOW
    assert results["tt", 1.8].outcome == sweep.NONE
    assert results["tt", 1.7].outcome == sweep.FOUND
    assert ("ss_cold", 1.7) not in results
    assert results["ff_hot", 0.8].outcome == sweep.FAILED


def test_synthetic_sweep_record(synthetic_sweep):
    _, calls, folder = synthetic_sweep
    text = (folder / "brownout_dip.txt").read_text()
    assert "| Generator | sweeps/sweep.py brownout-dip |" in text
    assert "| Command | make brownout-dip, which runs python3 sweeps/sweep.py brownout-dip --jobs 2 --output " in text
    assert "| 1.0 | 56 us (none at 47 us) | 150 us (none at 120 us) | 12 us (none at 10 us) |" in text
    assert "| 0.5 | 1 us or less | 1 us or less | 1 us or less |" in text
    assert "| 2.4 | none up to 390 us | 150 us (none at 120 us) | none up to 390 us |" in text
    assert "| 0.8 | 56 us (none at 47 us) | 150 us (none at 120 us) | failed |" in text
    assert "At ff_hot the search at 0.8 V stopped after 2 runs: failed: ngspice: doAnalyses" in text
    assert text.count("\n$ sweeps/sweeps.toml brownout_dip --corner ") == len(calls)
    assert text.count("\nexit code ") == len(calls)


# Brown-out plot
def test_brownout_plot_marks_each_level(synthetic_sweep, tmp_path, monkeypatch):
    _, _, folder = synthetic_sweep
    monkeypatch.setattr(plots, "DOC", tmp_path)
    monkeypatch.setattr(plots, "ROOT", tmp_path)
    found = sweep.read_dip_points(folder / "brownout_dip.csv")
    labels = plots.brownout(found, sweep.read_brown_out(folder / "brownout_dip.txt"), "synthetic")
    assert labels[:6] == [
        "tt", "tt: V_bod 1.7 to 1.8 V", "ss_cold", "ss_cold: V_bod not in the record",
        "ff_hot", "ff_hot: V_bod 1.3 to 1.4 V",
    ]
    assert (tmp_path / "brownout_dip.png").stat().st_size > 1000


def test_brownout_plot_without_levels(synthetic_sweep, tmp_path, monkeypatch):
    _, _, folder = synthetic_sweep
    monkeypatch.setattr(plots, "DOC", tmp_path)
    monkeypatch.setattr(plots, "ROOT", tmp_path)
    labels = plots.brownout(sweep.read_dip_points(folder / "brownout_dip.csv"), None, "synthetic")
    assert [label for label in labels if "V_bod" in label] == [
        f"{corner}: V_bod not in the record" for corner in CORNERS
    ]


def test_brownout_plot_of_a_missing_corner_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "DOC", tmp_path)
    monkeypatch.setattr(plots, "ROOT", tmp_path)
    found = sweep.read_dip_points(CASES / "sweeps_bod_table.csv")
    with pytest.raises(plots.PlotError, match="no run at ff_hot"):
        plots.brownout(found, None, "synthetic")


# Datasheet characterisation
BROWN_OUT_FIGURES = {
    "brownout": {
        "tt": "pulses=2, vrel=2.1541, width=1.1538e+05, hold=0.99999, vbod=1.0712, hyst=1.0829, bod_delay=55.3",
        "ss_cold": "pulses=2, vrel=2.5604, width=1.5601e+05, hold=0.99998, vbod=1.1034, hyst=1.457, bod_delay=48.9",
        "ff_hot": "pulses=2, vrel=1.5691, width=56883, hold=0.99993, vbod=1.1187, hyst=0.4504, bod_delay=31.6",
    },
    "brownout_slow": {
        "tt": "vrel=2.1541, vbod=1.97234567, hyst=0.1818",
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
    return sweep.Run("signoff sim", code, [*lines, TRAILER], [], 1.0)


def test_characterise_runs_the_brown_out_figures():
    cases = {bench: (corners, names) for bench, corners, names in sweep.CHARACTERISE}
    assert cases["brownout"] == (CORNERS, ("pulses", "bod_delay"))
    assert cases["brownout_slow"] == (CORNERS, ("vrel", "vbod", "hyst"))
    assert cases["model"][0] == CORNERS
    model_figures = {"vth", "t_rel_ns", "v_hold", "v_rearm", "t_rearm_us", "v_bod", "t_bod_us", "error"}
    assert model_figures <= set(cases["model"][1])
    assert cases["idle"] == (("tt",), ("idd",))


def test_case_figures_known_answer():
    found = printed_run("brownout", BROWN_OUT_FIGURES["brownout"])
    assert sweep.case_figures(found, "brownout", CORNERS, ("pulses", "bod_delay")) == [
        ("brownout", "tt", "pulses", 2.0), ("brownout", "tt", "bod_delay", 55.3),
        ("brownout", "ss_cold", "pulses", 2.0), ("brownout", "ss_cold", "bod_delay", 48.9),
        ("brownout", "ff_hot", "pulses", 2.0), ("brownout", "ff_hot", "bod_delay", 31.6),
    ]


def test_case_figures_follow_the_corners_asked_not_printed():
    found = printed_run("brownout_slow", BROWN_OUT_FIGURES["brownout_slow"], corners=("ff_hot", "tt", "ss_cold"))
    rows = sweep.case_figures(found, "brownout_slow", ("ss_cold", "ff_hot", "tt"), ("vbod", "hyst"))
    assert rows == [
        ("brownout_slow", "ss_cold", "vbod", 2.3311), ("brownout_slow", "ss_cold", "hyst", 0.2293),
        ("brownout_slow", "ff_hot", "vbod", 1.4218), ("brownout_slow", "ff_hot", "hyst", 0.1473),
        ("brownout_slow", "tt", "vbod", 1.97234567), ("brownout_slow", "tt", "hyst", 0.1818),
    ]


def test_case_figures_keep_the_benches_apart():
    both = printed_run("brownout", BROWN_OUT_FIGURES["brownout"])
    both.stdout[:0] = printed_run("brownout_slow", BROWN_OUT_FIGURES["brownout_slow"]).stdout[:3]
    assert sweep.case_figures(both, "brownout", ("tt",), ("vbod",)) == [("brownout", "tt", "vbod", 1.0712)]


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
    with pytest.raises(sweep.SweepError, match=reason):
        sweep.case_figures(sweep.Run("signoff sim", 1, lines, [], 1.0), "brownout", CORNERS, ("pulses", "bod_delay"))


def test_sigma_figure_known_answer():
    found = sweep.Run("signoff sim", 0, ["ramp_10vms tt mismatch: pulses=1", SIGMA_LINE], [], 1.0)
    assert sweep.sigma_figure(found) == pytest.approx(0.0129778)


@pytest.mark.parametrize(
    "lines, reason",
    [
        ([], "0 lines of row threshold_sigma"),
        ([SIGMA_LINE, SIGMA_LINE], "2 lines of row threshold_sigma"),
        (["row threshold_sigma, met: 0.01x V (at most 0.06) at tt"], "is not a number"),
    ],
)
def test_bad_sigma_line_fails(lines, reason):
    with pytest.raises(sweep.SweepError, match=reason):
        sweep.sigma_figure(sweep.Run("signoff sim", 0, lines, [], 1.0))


def characterisation_signoff(figures):
    """signoff sim of the characterisation benches, printing the given figures."""
    def simulate(arguments):
        if setting(arguments, "--samples") == "40":
            return sweep.Run(" ".join(arguments), 0, [SIGMA_LINE], [], 0.0)
        return printed_run(arguments[1], figures[arguments[1]], setting(arguments, "--corner").split(","))
    return simulate


def run_characterise(tmp_path, monkeypatch, figures):
    monkeypatch.setattr(sweep, "drawn_area", lambda: (38.123456789, 44.5, 1622.03))
    arguments = ["characterise", "--jobs", "2", "--output", str(tmp_path / "characteristics.txt"),
                 "--table", str(tmp_path / "characteristics.csv")]
    code, calls = drive(monkeypatch, arguments, characterisation_signoff(figures))
    table = (tmp_path / "characteristics.csv").read_text().splitlines()
    return code, calls, table, (tmp_path / "characteristics.txt").read_text()


def test_characterise_records_the_brown_out_figures(tmp_path, monkeypatch):
    code, calls, table, text = run_characterise(tmp_path, monkeypatch, CHARACTERISATION)
    assert code == 0
    assert [call[1] for call in calls] == [bench for bench, _, _ in sweep.CHARACTERISE] + ["ramp_10vms"]
    assert all(setting(call, "-j") == "2" for call in calls)
    assert calls[[call[1] for call in calls].index("idle")][3] == "tt"
    assert table[0] == "bench,corner,figure,value,source"
    for line in [
        "brownout,tt,pulses,2,extracted layout", "brownout,ss_cold,bod_delay,48.9,extracted layout",
        "brownout,ff_hot,bod_delay,31.6,extracted layout", "brownout_slow,tt,vrel,2.1541,extracted layout",
        "brownout_slow,tt,vbod,1.972346,extracted layout", "brownout_slow,ss_cold,vbod,2.3311,extracted layout",
        "brownout_slow,ff_hot,hyst,0.1473,extracted layout",
        "model,tt,v_bod,1.9861,extracted layout", "model,ff_hot,t_bod_us,29.8,extracted layout",
        "idle,tt,idd,7.8123,extracted layout", "ramp_10vms,tt,vrel_sigma,0.0129778,extracted layout",
        "layout,none,width_um,38.12346,drawn layout", "layout,none,area_um2,1622.03,drawn layout",
    ]:
        assert line in table
    figures = sum(len(corners) * len(names) for _, corners, names in sweep.CHARACTERISE)
    assert figures == 3 * 10 + 3 + 3 * 2 + 3 + 3 * 2 + 3 * 3 + 1
    assert len(table) == 1 + figures + 1 + 3
    assert "## Failures\n\nNone." in text
    assert "| Command | make characterise, which runs python3 sweeps/sweep.py characterise --jobs 2 " in text


def test_characterise_fails_for_a_missing_brown_out_figure(tmp_path, monkeypatch):
    figures = {**CHARACTERISATION, "brownout_slow": dict(BROWN_OUT_FIGURES["brownout_slow"])}
    figures["brownout_slow"]["ff_hot"] = "vrel=1.5691"
    code, _, table, text = run_characterise(tmp_path, monkeypatch, figures)
    assert code == 1
    assert "- brownout_slow at ff_hot: no figure vbod" in text
    assert not any(line.startswith("brownout_slow,") for line in table)
    assert "brownout,ff_hot,bod_delay,31.6,extracted layout" in table


def test_sigma_known_answer():
    assert sweep.sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2))
    assert sweep.sigma([2.0, 2.0, 2.0]) == 0.0
    assert sweep.sigma([0.0, 0.0, 0.0, 4.0]) == pytest.approx(2.0)


def test_sigma_needs_two_finite_values():
    with pytest.raises(sweep.SweepError):
        sweep.sigma([1.0])
    with pytest.raises(sweep.SweepError):
        sweep.sigma([1.0, float("nan")])


def test_window_reads_locked_and_own_rows():
    assert sweep.window("threshold_10vms") == (1.4, 2.7)
    assert sweep.window("bod_level") == (1.25, 2.5)
    with pytest.raises(sweep.SweepError):
        sweep.window("nokit_row")


# Low-voltage output
LOW_VOLTAGE_FIGURES = {
    "lv_power_up": {
        "tt": "pulses=1, hold_lv=0.99987, delay_lv=14.2, idd_lv_reset=2.31e-05",
        "ss_cold": "pulses=1, hold_lv=0.99962, delay_lv=-3.5, idd_lv_reset=1.2e-07",
        "ff_hot": "pulses=1, hold_lv=0.99991, delay_lv=8.75, idd_lv_reset=0.0031",
    },
    "lv_late": {corner: f"pulses=0, peak_lv={peak}" for corner, peak in zip(CORNERS, ("1.5e-06", "2e-07", "0.00042"))},
    "lv_vdd_loss": {corner: "hold_lv_absent=1" for corner in CORNERS},
    "idle": {corner: f"idd={idd}, idd_lv={idd_lv}" for corner, idd, idd_lv in zip(
        CORNERS, ("7.81", "5.2", "14.9"), ("4.5e-05", "2.2e-07", "0.0071"))},
    "ramp_1vns": {
        **{corner: f"pulses=1, vrel=3.3, width=771.5, lv_node_low={low}, lv_node_high={high}"
           for corner, low, high in zip(CORNERS, ("-0.0122", "-0.0301", "-0.0085"), ("0.0151", "0.0092", "0.0213"))},
        **{(corner, "-40"): f"pulses=1, vrel=3.3, width=585.4, lv_node_low=-0.0144, lv_node_high={high}"
           for corner, high in zip(CORNERS, ("0.0125", "0.0092", "0.0172"))},
    },
}
LOW_VOLTAGE_ROWS = {
    "lv_power_up": ["row lv_function, met: 1 (at least 1, at most 1) at tt; 3 values from 1 to 1",
                    "row lv_delay, met: 14.2 ns (at most 100) at tt; 3 values from -3.5 to 14.2"],
    "ramp_1vns": ["row lv_nodes_high_1vns, missed: 0.0213 V (at most 0.01) at ff_hot"],
}


def low_voltage_run(bench, figures, corners=CORNERS, code=0):
    lines = [f"{bench} {corner}: {text}" for corner, text in figures.items() if isinstance(corner, str)
             and corner in corners]
    lines += [f"{bench} {corner[0]} temp={corner[1]}: {text}" for corner, text in figures.items()
              if not isinstance(corner, str) and corner[0] in corners]
    return sweep.Run("signoff sim", code, [*lines, *LOW_VOLTAGE_ROWS.get(bench, []), TRAILER], [], 1.0)


def low_voltage_signoff(figures, code=0):
    """signoff sim of the low-voltage benches, printing the given figures."""
    def simulate(arguments):
        return low_voltage_run(arguments[1], figures[arguments[1]], setting(arguments, "--corner").split(","),
                               1 if arguments[1] == "ramp_1vns" else code)
    return simulate


def run_low_voltage(tmp_path, monkeypatch, figures, cells=EXTRACTED):
    layout = tmp_path / "por.gds"
    layout.write_bytes(b"layout")
    monkeypatch.setattr(sweep, "GDS", layout)
    arguments = ["low-voltage", "--jobs", "2", "--output", str(tmp_path / "low_voltage.txt"),
                 "--table", str(tmp_path / "low_voltage.csv")]
    code, calls = drive(monkeypatch, arguments, low_voltage_signoff(figures))
    monkeypatch.setattr(sweep, "deck_cells", lambda folder: cells)
    table = (tmp_path / "low_voltage.csv").read_text().splitlines()
    return code, calls, table, (tmp_path / "low_voltage.txt").read_text()


def test_low_voltage_benches_and_figures():
    cases = {bench: [name for name, _ in names] for bench, names in sweep.LOW_VOLTAGE}
    assert cases == {
        "lv_power_up": ["pulses", "hold_lv", "delay_lv", "idd_lv_reset"],
        "lv_late": ["pulses", "peak_lv"],
        "lv_vdd_loss": ["hold_lv_absent"],
        "idle": ["idd_lv"],
        "ramp_1vns": ["lv_node_low", "lv_node_high"],
    }


def test_low_voltage_supply_of_each_corner():
    assert [sweep.low_voltage_supply(corner) for corner in CORNERS] == [1.2, 1.08, 1.32]
    with pytest.raises(sweep.SweepError, match="no corner no_such_corner"):
        sweep.low_voltage_supply("no_such_corner")


def test_rows_of_the_low_voltage_figures():
    assert [spec["name"] for spec in sweep.figure_rows("lv_power_up", "delay_lv")] == ["lv_delay"]
    assert [spec["name"] for spec in sweep.figure_rows("lv_power_up", "pulses")] == ["lv_function"]
    assert sweep.figure_rows("lv_power_up", "no_such_figure") == []
    assert sweep.limit_words({"max": 100}, "ns") == "at most 100 ns"
    assert sweep.limit_words({"min": 0, "max": 0}, "") == "exactly 0"
    assert sweep.limit_words({"min": -0.3}, "V") == "at least -0.3 V"


def test_added_temperatures_of_the_fast_ramp():
    assert sweep.added_temperatures("ramp_1vns", CORNERS) == [("ff_hot", -40.0)]
    assert sweep.added_temperatures("ramp_1vns", ("tt",)) == []
    assert sweep.added_temperatures("lv_power_up", CORNERS) == []


def test_low_voltage_figures_known_answer():
    found = low_voltage_run("lv_power_up", LOW_VOLTAGE_FIGURES["lv_power_up"])
    rows = sweep.low_voltage_figures(found, "lv_power_up", CORNERS, ("delay_lv", "idd_lv_reset"))
    assert rows == [
        sweep.LowVoltage("lv_power_up", "tt", None, "delay_lv", 14.2),
        sweep.LowVoltage("lv_power_up", "tt", None, "idd_lv_reset", 2.31e-05),
        sweep.LowVoltage("lv_power_up", "ss_cold", None, "delay_lv", -3.5),
        sweep.LowVoltage("lv_power_up", "ss_cold", None, "idd_lv_reset", 1.2e-07),
        sweep.LowVoltage("lv_power_up", "ff_hot", None, "delay_lv", 8.75),
        sweep.LowVoltage("lv_power_up", "ff_hot", None, "idd_lv_reset", 0.0031),
    ]


def test_low_voltage_figures_keep_the_temperatures_apart():
    found = low_voltage_run("ramp_1vns", LOW_VOLTAGE_FIGURES["ramp_1vns"], code=1)
    rows = sweep.low_voltage_figures(found, "ramp_1vns", CORNERS, ("lv_node_high",), [("ff_hot", -40.0)])
    assert [(row.corner, row.temp, row.value) for row in rows] == [
        ("tt", None, 0.0151), ("ss_cold", None, 0.0092), ("ff_hot", None, 0.0213),
        ("tt", -40.0, 0.0125), ("ss_cold", -40.0, 0.0092), ("ff_hot", -40.0, 0.0172),
    ]


@pytest.mark.parametrize(
    "lines, reason",
    [
        (["lv_power_up tt: pulses=1, hold_lv=0.9999", "lv_power_up ss_cold: pulses=1, delay_lv=2",
          "lv_power_up ff_hot: pulses=1, delay_lv=3"], "lv_power_up at tt: no figure delay_lv"),
        (["lv_power_up tt: delay_lv=14.2", "lv_power_up ss_cold: delay_lv=1.4.2",
          "lv_power_up ff_hot: delay_lv=3"], "at ss_cold: delay_lv=1.4.2 is not a number"),
        (["lv_power_up tt: delay_lv=nan", "lv_power_up ss_cold: delay_lv=2", "lv_power_up ff_hot: delay_lv=3"],
         "at tt: delay_lv=nan is not a number"),
        (["lv_power_up tt: delay_lv=14.2", "lv_power_up ss_cold: delay_lv=2"], "no run line at ff_hot"),
        (["lv_power_up tt: delay_lv=14.2", "lv_power_up ss_cold: delay_lv=2",
          "lv_power_up ff_hot: ngspice: doAnalyses: TRAN:  Timestep too small"], "at ff_hot: ngspice: doAnalyses"),
        (["lv_power_up tt: delay_lv=14.2", "lv_power_up tt: delay_lv=14.2"], "run at tt given twice"),
        (["lv_power_up tt dip=0.5: delay_lv=14.2"], "unexpected settings"),
        (["lv_power_up ss_hot: delay_lv=14.2"], "run at ss_hot was not asked for"),
        (["lv_power_up tt: delay_lv=14.2, idd lv reset 2"], "not a figure"),
        ([], "no run line at tt"),
    ],
)
def test_garbled_or_missing_low_voltage_figure_fails(lines, reason):
    with pytest.raises(sweep.SweepError, match=reason):
        sweep.low_voltage_figures(sweep.Run("signoff sim", 0, lines, [], 1.0), "lv_power_up", CORNERS,
                                  ("delay_lv",))


def test_missing_run_at_an_added_temperature_fails():
    figures = {corner: text for corner, text in LOW_VOLTAGE_FIGURES["ramp_1vns"].items() if isinstance(corner, str)}
    with pytest.raises(sweep.SweepError, match="ramp_1vns: no run line at ff_hot, -40 C"):
        sweep.low_voltage_figures(low_voltage_run("ramp_1vns", figures), "ramp_1vns", CORNERS, ("lv_node_low",),
                                  [("ff_hot", -40.0)])


@pytest.mark.parametrize("code, stderr, reason", [
    (None, ["cannot start signoff: no such file"], "idle: cannot start signoff"),
    (2, [], "idle: exit code 2"),
    (1, [], "idle: exit code 1, yet every row met"),
])
def test_broken_low_voltage_call_fails(code, stderr, reason):
    found = sweep.Run("signoff sim", code, low_voltage_run("idle", LOW_VOLTAGE_FIGURES["idle"]).stdout, stderr, 1.0)
    with pytest.raises(sweep.SweepError, match=reason):
        sweep.low_voltage_figures(found, "idle", CORNERS, ("idd_lv",))


def test_low_voltage_record_known_answer(tmp_path, monkeypatch):
    code, calls, table, text = run_low_voltage(tmp_path, monkeypatch, LOW_VOLTAGE_FIGURES)
    assert code == 0
    assert [call[1] for call in calls] == [bench for bench, _ in sweep.LOW_VOLTAGE]
    assert all(call[0] == "signoff/por.toml" and "--schematic" not in call for call in calls)
    assert all(setting(call, "--corner") == "tt,ss_cold,ff_hot" and setting(call, "-j") == "2" for call in calls)
    assert table[0] == "bench,corner,setting,vdd,vdd_lv,temp,figure,value,unit,source"
    for line in [
        "lv_power_up,tt,,3.3,1.2,27,pulses,1,,extracted layout",
        "lv_power_up,ss_cold,,3,1.08,-40,delay_lv,-3.5,ns,extracted layout",
        "lv_power_up,ff_hot,,3.6,1.32,125,idd_lv_reset,0.0031,uA,extracted layout",
        "lv_late,ss_cold,,3,1.08,-40,peak_lv,2e-07,V/V,extracted layout",
        "lv_vdd_loss,ff_hot,,3.6,1.32,125,hold_lv_absent,1,V/V,extracted layout",
        "idle,tt,,3.3,1.2,27,idd_lv,4.5e-05,uA,extracted layout",
        "ramp_1vns,ff_hot,,3.6,1.32,125,lv_node_high,0.0213,V,extracted layout",
        "ramp_1vns,ff_hot,temp=-40,3.6,1.32,-40,lv_node_high,0.0172,V,extracted layout",
    ]:
        assert line in table, line
    assert len(table) == 1 + 3 * (4 + 2 + 1 + 1) + 6 * 2
    lines = text.splitlines()
    assert lines[0] == "# Low-voltage output of the power-on reset"
    assert "| Configuration | signoff/por.toml |" in lines
    assert "| Command | make low-voltage, which runs python3 sweeps/sweep.py low-voltage --jobs 2 " \
           f"--output {tmp_path}/low_voltage.txt --table {tmp_path}/low_voltage.csv |" in lines
    assert "| Bench | Figure | Unit | tt (3.3 V, 1.2 V, 27 C) | ss_cold (3 V, 1.08 V, -40 C) | " \
           "ff_hot (3.6 V, 1.32 V, 125 C) | tt (3.3 V, 1.2 V, -40 C) | ss_cold (3 V, 1.08 V, -40 C) | " \
           "ff_hot (3.6 V, 1.32 V, -40 C) | Row | Limit | Verdict |" in lines
    assert "| lv_power_up | delay_lv | ns | 14.2 | -3.5 | 8.75 | not run | not run | not run | lv_delay | " \
           "at most 100 ns | met |" in lines
    assert "| lv_power_up | idd_lv_reset | uA | 2.31e-05 | 1.2e-07 | 0.0031 | not run | not run | not run | " \
           "lv_reset_current | at most 0.05 uA | not printed |" in lines
    assert "| ramp_1vns | lv_node_high | V | 0.0151 | 0.0092 | 0.0213 | 0.0125 | 0.0092 | 0.0172 | " \
           "lv_nodes_high_1vns | at most 0.3 V | missed |" in lines
    assert "## Failures\n\nNone." in text
    assert "- ramp_1vns: row lv_nodes_high_1vns missed" in lines
    assert f"The layout is {tmp_path}/por.gds, sha256 " in text
    assert sum(line.startswith("exit code ") for line in lines) == 5


def test_low_voltage_record_without_a_figure_fails(tmp_path, monkeypatch):
    figures = {**LOW_VOLTAGE_FIGURES, "lv_late": dict(LOW_VOLTAGE_FIGURES["lv_late"])}
    figures["lv_late"]["ss_cold"] = "pulses=0"
    code, _, table, text = run_low_voltage(tmp_path, monkeypatch, figures)
    assert code == 1
    assert "- lv_late at ss_cold: no figure peak_lv" in text
    assert not any(line.startswith("lv_late,") for line in table)
    assert "| lv_late | peak_lv | V/V | failed | failed | failed |" in text
    assert "lv_power_up,tt,,3.3,1.2,27,delay_lv,14.2,ns,extracted layout" in table


def test_low_voltage_record_with_a_garbled_figure_fails(tmp_path, monkeypatch):
    figures = {**LOW_VOLTAGE_FIGURES, "idle": dict(LOW_VOLTAGE_FIGURES["idle"])}
    figures["idle"]["ff_hot"] = "idd=14.9, idd_lv=7.1e-0.3"
    code, _, table, text = run_low_voltage(tmp_path, monkeypatch, figures)
    assert code == 1
    assert "- idle at ff_hot: idd_lv=7.1e-0.3 is not a number" in text
    assert not any(line.startswith("idle,") for line in table)


def test_low_voltage_on_the_schematic_fails(tmp_path, monkeypatch):
    layout = tmp_path / "por.gds"
    layout.write_bytes(b"layout")
    monkeypatch.setattr(sweep, "GDS", layout)
    calls = []
    monkeypatch.setattr(sweep, "signoff_sim", lambda call: calls.append(call) or low_voltage_signoff(
        LOW_VOLTAGE_FIGURES)(call))
    monkeypatch.setattr(sweep, "deck_cells", lambda folder: "por, schematic")
    code = sweep.main(["low-voltage", "--bench", "idle", "--output", str(tmp_path / "low_voltage.txt"),
                       "--table", str(tmp_path / "low_voltage.csv")])
    assert code == 1
    assert "- idle: the decks include por, schematic, not the extracted layout" in (
        tmp_path / "low_voltage.txt").read_text()
    assert (tmp_path / "low_voltage.csv").read_text().splitlines() == [",".join(sweep.LOW_VOLTAGE_COLUMNS)]


def test_low_voltage_without_a_layout_runs_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "GDS", tmp_path / "por.gds")

    def make_fails():
        raise sweep.SweepError("make gds failed with exit code 2: no rule")

    monkeypatch.setattr(sweep, "make_gds", make_fails)
    code, calls = drive(monkeypatch, ["low-voltage", "--output", str(tmp_path / "low_voltage.txt")],
                        low_voltage_signoff(LOW_VOLTAGE_FIGURES))
    assert (code, calls) == (2, [])
    assert not (tmp_path / "low_voltage.txt").exists()


def test_low_voltage_builds_a_missing_layout(tmp_path, monkeypatch):
    layout = tmp_path / "por.gds"
    monkeypatch.setattr(sweep, "GDS", layout)
    monkeypatch.setattr(sweep, "make_gds", lambda: layout.write_bytes(b"layout"))
    code, calls = drive(monkeypatch, ["low-voltage", "--bench", "lv_vdd_loss", "--output",
                                      str(tmp_path / "low_voltage.txt"), "--table", str(tmp_path / "low_voltage.csv")],
                        low_voltage_signoff(LOW_VOLTAGE_FIGURES))
    assert code == 0
    assert [call[1] for call in calls] == ["lv_vdd_loss"]
    assert layout.read_bytes() == b"layout"


# Jump of the release under the sine
def turn(jump_after, drop=7500.0):
    """(first pulse width, supply at release) over a turn of 10 degree steps, 0 to 360: the release follows the
    sine's delay, which adds up to the drop over the turn, and moves a crest earlier, to a lower supply, after a
    phase."""
    return {phase: (70000.0 + drop * phase / 360 - (drop if phase > jump_after else 0.0),
                    2.2 - (0.3 if phase > jump_after else 0.0)) for phase in range(0, 370, 10)}


def test_jump_bracket_known_answer():
    assert sweep.jump_brackets(turn(220)) == [(220, 230)]


def test_jump_bracket_ignores_the_order_given():
    widths = dict(reversed(list(turn(220).items())))
    assert sweep.jump_brackets(widths) == [(220, 230)]


def across_the_end(phases):
    """A release that moves a crest earlier only from phase 350 to phase 360, which repeats phase 0."""
    return {phase: (70000.0 + 7500.0 * (phase % 360) / 360, 2.2 - 0.0008 * (phase % 360)) for phase in phases}


def test_jump_bracket_across_the_end_of_the_turn():
    assert sweep.jump_brackets(across_the_end(range(0, 370, 10))) == [(350, 360)]


def test_scan_short_of_the_turn_does_not_wrap():
    with pytest.raises(sweep.SweepError):
        sweep.jump_brackets(across_the_end(range(0, 360, 10)))


def test_part_of_a_turn():
    scan = {phase: value for phase, value in turn(220).items() if 200 <= phase <= 250}
    assert sweep.jump_brackets(scan) == [(220, 230)]


def test_jump_bracket_sees_a_jump_either_way():
    scan = {phase: (70000.0 - 7500.0 * phase / 360 + (7500.0 if phase > 100 else 0.0),
                    2.2 + (0.2 if phase > 100 else 0.0)) for phase in range(0, 370, 10)}
    assert sweep.jump_brackets(scan) == [(100, 110)]


@pytest.mark.parametrize("scan", [{}, {0: (1.0, 2.0)}, {0: (70000.0, 2.0), 10: (math.nan, 2.0)},
                                  {0: (70000.0, 2.0), 10: ("62500", 2.0)}, {0: (70000.0, 2.0), 10: 62500.0},
                                  {0: (70000.0, 2.0), 10: (62500.0, None)},
                                  {phase: (70000.0, 2.0) for phase in range(0, 360, 10)}])
def test_bad_or_jumpless_scan_fails(scan):
    with pytest.raises(sweep.SweepError):
        sweep.jump_brackets(scan)


def test_two_release_jumps_in_a_turn():
    scan = {phase: (140800.0, 2.24) if phase < 70 or phase >= 270 else (131700.0, 2.0) for phase in range(0, 370, 10)}
    assert sweep.jump_brackets(scan) == [(60, 70), (260, 270)]


def test_jump_of_the_count_start_is_not_searched():
    scan = {phase: (140800.0 if phase < 70 or phase >= 270 else 131700.0,
                    2.0 + (0.24 if phase < 70 else 0.0) + 0.001 * phase) for phase in range(0, 370, 10)}
    assert sweep.jump_brackets(scan) == [(60, 70)]


def test_jump_side_both_orders():
    assert sweep.jump_side(69000.0, 70000.0, 62500.0) == "low"
    assert sweep.jump_side(63000.0, 70000.0, 62500.0) == "high"
    assert sweep.jump_side(69000.0, 62500.0, 70000.0) == "high"
    assert sweep.jump_side(63000.0, 62500.0, 70000.0) == "low"


@pytest.mark.parametrize("arguments", [(66250.0, 70000.0, 62500.0), (63000.0, 63000.0, 62000.0),
                                       (math.nan, 70000.0, 62500.0), (None, 70000.0, 62500.0)])
def test_jump_side_refuses(arguments):
    with pytest.raises(sweep.SweepError):
        sweep.jump_side(*arguments)


def test_late_end_both_orders():
    assert sweep.late_end((221.66, 1.9), (221.67, 0.97)) == (221.67, 1)
    assert sweep.late_end((221.66, 0.97), (221.67, 1.9)) == (221.66, -1)


@pytest.mark.parametrize("ends", [((221.66, 1.0), (221.67, 1.0)), ((221.66, math.nan), (221.67, 1.0)),
                                  ((None, 1.0), (221.67, 0.9))])
def test_late_end_refuses(ends):
    with pytest.raises(sweep.SweepError):
        sweep.late_end(*ends)


def fake_glitch(jump, stalls=()):
    """glitch_run answered as if the release moved to the falling side of the earlier crest above a phase."""
    calls = []

    def answer(corner, phase, folder):
        calls.append(phase)
        if any(abs(phase - stall) < 1e-12 for stall in stalls):
            return None, sweep.Release("failed", None, None, None, "timestep too small")
        if phase > jump:
            return None, sweep.Release("measured", 2, 0.95, 62500.0 + phase, "")
        return None, sweep.Release("measured", 1, 1.9, 70000.0 + phase, "")
    return answer, calls


def ends(low, high, answer):
    return (low, high), (answer("tt", low, "")[1], answer("tt", high, "")[1])


def test_search_jump_known_answer(monkeypatch):
    answer, calls = fake_glitch(221.6617930)
    monkeypatch.setattr(sweep, "glitch_run", answer)
    steps, (low, low_end), (high, high_end) = sweep.search_jump("tt", *ends(220.0, 230.0, answer))
    assert high - low <= sweep.JUMP_STEP
    assert low <= 221.6617930 < high
    assert low_end.pulses == 1 and high_end.pulses == 2
    assert len(steps) == 20


def test_search_jump_steps_round_a_stalled_run(monkeypatch):
    answer, calls = fake_glitch(221.6617930, stalls=(225.0,))
    monkeypatch.setattr(sweep, "glitch_run", answer)
    steps, (low, _), (high, _) = sweep.search_jump("tt", *ends(220.0, 230.0, answer))
    assert steps[0][3] is None and steps[1][0] == 223.75
    assert low <= 221.6617930 < high


def test_search_jump_gives_up_after_three_stalls(monkeypatch):
    answer, _ = fake_glitch(221.6617930, stalls=(225.0, 223.75, 226.25))
    monkeypatch.setattr(sweep, "glitch_run", answer)
    with pytest.raises(sweep.SweepError):
        sweep.search_jump("tt", *ends(220.0, 230.0, answer))


def test_load_rows_add_no_temperatures(tmp_path, monkeypatch):
    own = tmp_path / "own.toml"
    own.write_text('[[spec]]\nname = "a"\nfigure = "ramp_1vns.pulses"\nat = {cload = [0]}\n'
                   '[[spec]]\nname = "b"\nfigure = "ramp_1vns.width"\nat = {temp = [-40]}\ncorners = ["ff_hot"]\n')
    monkeypatch.setattr(sweep, "OWN_ROWS", own)
    monkeypatch.setattr(sweep, "LIMITS", tmp_path / "none.toml")
    (tmp_path / "none.toml").write_text("")
    assert sweep.added_temperatures("ramp_1vns", CORNERS) == [("ff_hot", -40.0)]


def test_row_mixing_load_and_temperature_fails(tmp_path, monkeypatch):
    own = tmp_path / "own.toml"
    own.write_text('[[spec]]\nname = "a"\nfigure = "ramp_1vns.pulses"\nat = {cload = [0], temp = [-40]}\n')
    monkeypatch.setattr(sweep, "OWN_ROWS", own)
    monkeypatch.setattr(sweep, "LIMITS", tmp_path / "none.toml")
    (tmp_path / "none.toml").write_text("")
    with pytest.raises(sweep.SweepError):
        sweep.added_temperatures("ramp_1vns", CORNERS)


def test_low_voltage_figures_leave_out_the_load_runs():
    found = low_voltage_run("lv_power_up", LOW_VOLTAGE_FIGURES["lv_power_up"])
    extra = [f"lv_power_up {corner} cload=0: delay_lv=99" for corner in CORNERS]
    found = found._replace(stdout=[*extra, *found.stdout])
    plain = sweep.low_voltage_figures(low_voltage_run("lv_power_up", LOW_VOLTAGE_FIGURES["lv_power_up"]),
                                      "lv_power_up", CORNERS, ("delay_lv",))
    assert sweep.low_voltage_figures(found, "lv_power_up", CORNERS, ("delay_lv",)) == plain


def test_low_voltage_figures_refuse_a_load_run_mixed_with_another_setting():
    found = low_voltage_run("lv_power_up", LOW_VOLTAGE_FIGURES["lv_power_up"])
    found = found._replace(stdout=["lv_power_up tt cload=0 dip=0.5: delay_lv=99", *found.stdout])
    with pytest.raises(sweep.SweepError, match="unexpected settings"):
        sweep.low_voltage_figures(found, "lv_power_up", CORNERS, ("delay_lv",))


def test_phase_releases_of_a_broken_call_fail_every_phase():
    run = sweep.Run("signoff sim", 2, [], [], 1.0)
    results = sweep.phase_releases(run, "tt", (10.0, 20.0))
    assert [result.status for result in results.values()] == ["failed", "failed"]
    assert all("exit code 2" in result.reason for result in results.values())


def test_phase_releases_known_answer():
    run = sweep.Run("signoff sim", 0, ["glitch_troughs tt phase=10: pulses=1, vrel=2.2, width=140800, hold=1",
                                       "glitch_troughs tt phase=20: pulses=2, vrel=0.93, width=74836, hold=1",
                                       TRAILER], [], 1.0)
    results = sweep.phase_releases(run, "tt", (10.0, 20.0))
    assert [(r.pulses, r.vrel, r.width) for r in results.values()] == [(1, 2.2, 140800.0), (2, 0.93, 74836.0)]
