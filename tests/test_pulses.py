"""Reset pulse measurement tests"""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "pulses.py"
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"([a-z_]+) = (\S+)")
TOLERANCE = 1e-5


def run(*arguments, cwd=None, run_folder=None):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if run_folder is not None:
        environment["SIGNOFF_DIR"] = str(run_folder)
    return subprocess.run(
        [sys.executable, str(SCRIPT), *arguments],
        capture_output=True,
        text=True,
        cwd=cwd,
        env=environment,
    )


def parse(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.fullmatch(line)
        assert match, f"not a figure line: {line!r}"
        values[match[1]] = float(match[2])
    return values


def figures(case, *options):
    return parse(run("--file", str(CASES / f"{case}.dat"), *options))


def crossing(times, vdd, signal):
    """Time (us) and VDD where signal passes VDD/2 between two samples."""
    before = signal[0] - vdd[0] / 2
    after = signal[1] - vdd[1] / 2
    fraction = before / (before - after)
    return (
        times[0] + fraction * (times[1] - times[0]),
        vdd[0] + fraction * (vdd[1] - vdd[0]),
    )


def falls_through(times, vdd, level):
    """Time (us) at which VDD falls through level between two samples."""
    fraction = (vdd[0] - level) / (vdd[0] - vdd[1])
    return times[0] + fraction * (times[1] - times[0])


def expected(pulses, start, release, hold):
    release_time, vrel = release
    return pytest.approx(
        {"pulses": pulses, "vrel": vrel, "width": (release_time - start) * 1e3, "hold": hold},
        rel=TOLERANCE,
    )


# Release edges shared by several cases
RELEASE_AT_2P0 = crossing((2.0, 2.1), (2.5, 2.625), (2.5, 0.0))
RELEASE_AT_2P3 = crossing((2.3, 2.4), (2.875, 3.0), (2.875, 0.0))


# Single pulses
def test_clean_pulse():
    start, _ = crossing((1.2, 1.3), (1.5, 1.625), (0.0, 1.625))
    release = crossing((2.2, 2.3), (2.75, 2.875), (2.75, 0.0))
    assert figures("clean_pulse") == expected(1, start, release, 0.0)


def test_pulse_count_is_an_integer():
    result = run("--file", str(CASES / "clean_pulse.dat"))
    assert result.stdout.splitlines()[0] == "pulses = 1"


def test_default_file_in_current_folder(tmp_path):
    shutil.copy(CASES / "clean_pulse.dat", tmp_path / "wave.dat")
    assert parse(run(cwd=tmp_path)) == figures("clean_pulse")


def test_default_file_in_run_folder(tmp_path):
    shutil.copy(CASES / "clean_pulse.dat", tmp_path / "wave.dat")
    assert parse(run(cwd=ROOT, run_folder=tmp_path)) == figures("clean_pulse")


def test_release_on_slope():
    release = crossing((2.2, 2.3), (2.75, 2.875), (1.5, 1.0))
    assert figures("slope_release") == expected(1, 0.8, release, 1.0)


def test_sag_before_release():
    assert figures("sag") == expected(1, 0.8, RELEASE_AT_2P3, 0.8)


@pytest.mark.parametrize("case", ["sags_deeper_first", "sags_deeper_second"])
def test_deeper_sag_sets_hold(case):
    assert figures(case) == expected(1, 0.8, RELEASE_AT_2P3, 0.7)


def test_first_read_sample_high():
    release = crossing((2.0, 2.1), (2.55, 2.675), (2.55, 0.0))
    assert figures("first_high") == expected(1, 0.8, release, 1.0)


@pytest.mark.parametrize("case", ["never_releases", "second_pulse_stuck"])
def test_no_release_prints_nothing(case):
    result = run("--file", str(CASES / f"{case}.dat"))
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""


def test_no_pulse():
    assert figures("no_pulse") == {"pulses": 0}


# Several pulses
def test_two_pulses():
    assert figures("two_pulses") == expected(2, 0.8, RELEASE_AT_2P0, 1.0)


def test_rearm_during_supply_dip():
    assert figures("dip_two_pulses") == expected(2, 0.8, RELEASE_AT_2P0, 1.0)


def test_pulse_hidden_in_supply_dip():
    assert figures("dip_one_pulse") == expected(1, 0.8, RELEASE_AT_2P0, 1.0)


def test_floor_below_dip_counts_its_pulse():
    # the ramp reaches 0.4 V at the sample at 0.4 us, where the first pulse now begins
    assert figures("dip_one_pulse", "--floor", "0.4") == expected(2, 0.4, RELEASE_AT_2P0, 1.0)


def test_floor_above_dip_skips_it():
    assert figures("dip_one_pulse", "--floor", "0.6") == expected(1, 0.5, RELEASE_AT_2P0, 1.0)


def test_garbled_floor_fails():
    result = run("--file", str(CASES / "dip_one_pulse.dat"), "--floor", "low")
    assert result.returncode != 0
    assert result.stdout == ""


def test_supply_dip_inside_pulse():
    release = crossing((2.4, 2.5), (3.0, 3.125), (3.0, 0.0))
    assert figures("dip_inside_pulse") == expected(1, 0.8, release, 1.0)


def test_pulse_begins_after_supply_dip():
    release = crossing((2.4, 2.5), (3.0, 3.125), (3.0, 0.0))
    assert figures("dip_before_pulse") == expected(1, 1.7, release, 0.0)


# Detector node
@pytest.mark.parametrize(
    "case, lag",
    [
        ("x_lag_first_larger", 0.4),
        ("x_lag_second_larger", 0.4),
        ("x_lag_after_settle", 0.2),
    ],
)
def test_x_lag(case, lag):
    values = figures(case, "--x-lag")
    assert values.pop("x_lag") == pytest.approx(lag, rel=TOLERANCE)
    assert values == expected(1, 0.8, RELEASE_AT_2P0, 1.0)


def test_delay():
    fall_time, _ = crossing((1.6, 1.7), (2.0, 2.125), (2.0, 0.2))
    values = figures("x_delay", "--x-lag")
    assert values.pop("x_lag") == pytest.approx(3.25 - 0.2, rel=TOLERANCE)
    assert values.pop("delay") == pytest.approx((RELEASE_AT_2P0[0] - fall_time) * 1e3, rel=TOLERANCE)
    assert values == expected(1, 0.8, RELEASE_AT_2P0, 1.0)


def test_x_lag_without_pulse():
    assert figures("no_pulse", "--x-lag") == pytest.approx({"pulses": 0, "x_lag": 0.0})


# Inner node extremes
@pytest.mark.parametrize("case", ["nodes_first_extreme", "nodes_second_extreme"])
def test_node_extremes(case):
    values = figures(case, "--nodes")
    assert values.pop("node_low") == pytest.approx(-0.5, rel=TOLERANCE)
    assert values.pop("node_high") == pytest.approx(0.2, rel=TOLERANCE)
    assert values == expected(1, 0.8, RELEASE_AT_2P0, 1.0)


def test_node_extremes_without_release():
    assert figures("nodes_never_release", "--nodes") == {}


# Brown-out
BROWNOUT = ("vbod", "hyst", "bod_delay")
BOD_RELEASE = crossing((21, 22), (2.1, 2.2), (2.1, 0.44))
VREL = BOD_RELEASE[1]
BOD_FALL = falls_through((82, 83), (2.2, 2.15), VREL)
HIGHER_START = crossing((89, 90), (1.85, 1.8), (0.555, 1.44))
LOWER_START = crossing((93, 94), (1.65, 1.6), (0.495, 1.28))


def first_pulse(pulses):
    return expected(pulses, 10.0, BOD_RELEASE, 1.0)


def brownout(start):
    start_time, vbod = start
    return pytest.approx({"vbod": vbod, "hyst": VREL - vbod, "bod_delay": start_time - BOD_FALL}, rel=TOLERANCE)


def split(values):
    return {name: values.pop(name) for name in BROWNOUT if name in values}


def test_brownout_on_falling_supply():
    values = figures("bod_falling", "--bod")
    assert split(values) == brownout(HIGHER_START)
    assert values == first_pulse(2)


def test_brownout_figures_need_the_option():
    assert figures("bod_falling") == first_pulse(2)


@pytest.mark.parametrize(
    "case, start",
    [
        ("bod_flat", crossing((75, 76), (1.1, 1.1), (0.33, 0.88))),
        ("bod_flat_dented", crossing((75, 76), (1.1, 1.098), (0.33, 0.8784))),
    ],
)
def test_brownout_on_flat_floor(case, start):
    fall = falls_through((61, 62), (2.2, 1.1), VREL)
    values = figures(case, "--bod")
    assert values.pop("bod_delay") == pytest.approx(start[0] - fall, rel=TOLERANCE)
    assert values == first_pulse(2)


def test_reassertion_on_rising_supply():
    assert figures("bod_rising", "--bod") == first_pulse(2)


def test_brownout_level_above_release():
    start_time, vbod = crossing((70, 71), (2.8, 2.75), (0.84, 2.2))
    values = figures("bod_above_vrel", "--bod")
    assert values.pop("hyst") == pytest.approx(VREL - vbod, rel=TOLERANCE)
    assert values.pop("vbod") == pytest.approx(vbod, rel=TOLERANCE)
    assert values == first_pulse(2)


def test_negative_hysteresis_printed_signed():
    result = run("--file", str(CASES / "bod_above_vrel.dat"), "--bod")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1].startswith("hyst = -0.618")


@pytest.mark.parametrize(
    "case, start",
    [
        ("bod_rising_then_falling", HIGHER_START),
        ("bod_falling_then_rising", HIGHER_START),
        ("bod_higher_first", HIGHER_START),
        ("bod_lower_first", LOWER_START),
    ],
)
def test_first_brownout_candidate(case, start):
    values = figures(case, "--bod")
    assert split(values) == brownout(start)
    assert values == first_pulse(3)


def test_no_reassertion():
    assert figures("bod_none", "--bod") == first_pulse(1)


def test_run_ends_inside_brownout_pulse():
    values = figures("bod_ends_inside", "--bod")
    assert values.pop("vrel") == pytest.approx(VREL, rel=TOLERANCE)
    assert values == brownout(HIGHER_START)


def test_run_ends_inside_brownout_pulse_without_option():
    result = run("--file", str(CASES / "bod_ends_inside.dat"))
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""


def test_run_ends_inside_pulse_on_flat_supply():
    assert figures("second_pulse_stuck", "--bod") == pytest.approx({"vrel": RELEASE_AT_2P0[1]}, rel=TOLERANCE)


def test_first_pulse_never_releases_with_option():
    result = run("--file", str(CASES / "never_releases.dat"), "--bod")
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("case", ["clean_pulse", "two_pulses", "dip_two_pulses", "no_pulse"])
def test_no_brownout_in_older_cases(case):
    assert figures(case, "--bod") == figures(case)


# Cases written by a generator of their own
@pytest.mark.parametrize("generator_name, count", [("make_lv_cases", 16), ("make_bod_cases", 8)])
def test_cases_match_their_generator(tmp_path, generator_name, count):
    spec = importlib.util.spec_from_file_location(generator_name, CASES / f"{generator_name}.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    generator.HERE = tmp_path
    generator.main()
    written = sorted(path.name for path in tmp_path.iterdir())
    assert len(written) == count
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


# Low-voltage output


LV_RST_RELEASE, _ = crossing((6.0, 6.1), (3.3, 3.3), (3.3, 0.0))


def lv_release(at):
    """Time (us) at which RST_LV falls from 1.2 V at the sample at the given time to 0 V at the next."""
    time, _ = crossing((at, at + 0.1), (1.2, 1.2), (1.2, 0.0))
    return time


@pytest.mark.parametrize("case, release, delay", [("lv_release_after", 6.2, 200.0), ("lv_release_before", 5.7, -300.0)])
def test_low_voltage_release_order(case, release, delay):
    assert (lv_release(release) - LV_RST_RELEASE) * 1e3 == pytest.approx(delay)
    assert figures(case, "--lv") == pytest.approx({"pulses": 1, "hold_lv": 0.95, "delay_lv": delay}, rel=TOLERANCE)


def test_low_voltage_release_before_printed_signed():
    result = run("--file", str(CASES / "lv_release_before.dat"), "--lv")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["pulses = 1", "hold_lv = 0.95", "delay_lv = -300"]


def test_low_voltage_output_rises_late():
    values = figures("lv_rises_late", "--lv")
    assert values == pytest.approx({"pulses": 1, "hold_lv": 0.3, "delay_lv": 200.0}, rel=TOLERANCE)
    assert values["hold_lv"] < 0.9


def test_low_voltage_output_never_asserts():
    result = run("--file", str(CASES / "lv_never_asserts.dat"), "--lv")
    assert result.stdout.splitlines()[0] == "pulses = 0"
    assert parse(result) == pytest.approx({"pulses": 0, "peak_lv": 0.08}, rel=TOLERANCE)


def test_low_voltage_supply_below_floor():
    assert figures("lv_supply_low", "--lv") == {"pulses": 0}


def test_low_voltage_run_ends_inside_pulse():
    result = run("--file", str(CASES / "lv_never_releases.dat"), "--lv")
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""


LV_NODES = {"lv_node_low": -0.15, "lv_node_high": 0.25}


@pytest.mark.parametrize("case", ["lv_nodes", "lv_nodes_extracted"])
def test_low_voltage_node_extremes(case):
    values = figures(case, "--nodes", "--lv-nodes")
    assert {name: values.pop(name) for name in LV_NODES} == pytest.approx(LV_NODES, rel=TOLERANCE)
    assert values.pop("node_low") == pytest.approx(-0.5, rel=TOLERANCE)
    assert values.pop("node_high") == pytest.approx(0.2, rel=TOLERANCE)
    assert values == figures(case)


def test_low_voltage_node_extremes_with_low_voltage_figures():
    expected_values = {"pulses": 1, "hold_lv": 1.0, "delay_lv": 200.0, **LV_NODES}
    assert figures("lv_nodes", "--lv", "--lv-nodes") == pytest.approx(expected_values, rel=TOLERANCE)


# Detector delay and RST_LV count through a brown-out


# X rises between 2.0 V and 1.95 V on the falling supply, RST from 0 V to the 1.2 V floor
X_TRIP, _ = crossing((60, 61), (2.0, 1.95), (0.0, 1.95))
RST_BROWN_OUT, _ = crossing((100, 101), (1.2, 1.2), (0.0, 1.2))


def test_detector_delay():
    values = figures("bod_x_trip", "--bod-x")
    assert values.pop("bod_delay_x") == pytest.approx(RST_BROWN_OUT - X_TRIP, rel=TOLERANCE)
    assert RST_BROWN_OUT - X_TRIP == pytest.approx(39.99367, abs=1e-5)
    assert values == figures("bod_x_trip")


def test_detector_delay_beside_brownout_delay():
    values = figures("bod_x_trip", "--bod", "--bod-x")
    vrel = figures("bod_x_trip")["vrel"]
    fall = falls_through((57, 58), (2.15, 2.1), vrel)
    assert values["bod_delay"] == pytest.approx(RST_BROWN_OUT - fall, rel=TOLERANCE)
    assert values["bod_delay_x"] == pytest.approx(RST_BROWN_OUT - X_TRIP, rel=TOLERANCE)


def test_detector_delay_needs_the_option():
    assert "bod_delay_x" not in figures("bod_x_trip", "--bod")


@pytest.mark.parametrize(
    "case, reason",
    [
        ("bod_x_never_rises", "X never rises"),
        ("bod_x_no_reset", "no pulse starts after X rises"),
        ("bod_x_reset_on_rise", "next pulse starts on a rising supply"),
    ],
)
def test_detector_delay_without_brownout(case, reason):
    result = run("--file", str(CASES / f"{case}.dat"), "--bod-x")
    values = parse(result)
    assert "bod_delay_x" not in values
    assert values == figures(case)
    assert reason in result.stderr and "no bod_delay_x" in result.stderr


def test_low_voltage_count():
    result = run("--file", str(CASES / "bod_x_trip.dat"), "--lv-pulses")
    assert result.stdout.splitlines()[-1] == "pulses_lv = 2"
    values = parse(result)
    assert values.pop("pulses_lv") == 2
    assert values == figures("bod_x_trip")


def test_low_voltage_count_keeps_brownout_figures():
    values = figures("bod_x_trip", "--bod", "--lv-pulses")
    assert values.pop("pulses_lv") == 2
    assert values == figures("bod_x_trip", "--bod")


def test_low_voltage_count_one_pulse():
    assert figures("bod_lv_one_pulse", "--lv-pulses")["pulses_lv"] == 1


def test_low_voltage_count_run_ends_inside_pulse():
    result = run("--file", str(CASES / "bod_lv_ends_inside.dat"), "--lv-pulses")
    values = parse(result)
    assert "pulses_lv" not in values
    assert values == figures("bod_lv_ends_inside")
    assert "no pulses_lv" in result.stderr


# Bad input
def check_failure(result):
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize(
    "case",
    [
        "empty",
        "header_only",
        "garbled",
        "wrong_count",
        "not_a_number",
        "infinite",
        "time_decreasing",
        "missing_column",
    ],
)
def test_bad_file(case):
    check_failure(run("--file", str(CASES / f"{case}.dat")))


def test_missing_file(tmp_path):
    check_failure(run("--file", str(tmp_path / "wave.dat")))


@pytest.mark.parametrize("case", ["garbled", "not_a_number", "missing_column", "header_only"])
def test_bad_file_with_brownout(case):
    check_failure(run("--file", str(CASES / f"{case}.dat"), "--bod"))


def test_missing_file_with_brownout(tmp_path):
    check_failure(run("--file", str(tmp_path / "wave.dat"), "--bod"))


@pytest.mark.parametrize(
    "case, option",
    [
        ("lv_garbled", "--lv"),
        ("lv_garbled", "--lv-nodes"),
        ("lv_wrong_count", "--lv"),
        ("lv_not_a_number", "--lv"),
        ("lv_missing_output", "--lv"),
        ("lv_missing_output", "--lv-nodes"),
        ("lv_release_after", "--lv-nodes"),
        ("clean_pulse", "--lv"),
        ("clean_pulse", "--lv-nodes"),
        ("header_only", "--lv"),
        ("empty", "--lv"),
    ],
)
def test_bad_low_voltage_file(case, option):
    check_failure(run("--file", str(CASES / f"{case}.dat"), option))


def test_missing_file_with_low_voltage(tmp_path):
    check_failure(run("--file", str(tmp_path / "wave.dat"), "--lv"))


def test_zero_byte_file(tmp_path):
    (tmp_path / "wave.dat").write_text("")
    check_failure(run(cwd=tmp_path))


def test_nodes_without_inner_columns():
    check_failure(run("--file", str(CASES / "clean_pulse.dat"), "--nodes"))


def test_x_lag_without_x():
    check_failure(run("--file", str(CASES / "clean_pulse.dat"), "--x-lag"))


@pytest.mark.parametrize("case", ["bod_x_missing_x", "bod_x_garbled", "clean_pulse"])
def test_bad_file_with_detector_delay(case):
    check_failure(run("--file", str(CASES / f"{case}.dat"), "--bod-x"))


@pytest.mark.parametrize("case", ["bod_x_garbled", "clean_pulse", "lv_missing_output", "lv_garbled"])
def test_bad_file_with_low_voltage_count(case):
    check_failure(run("--file", str(CASES / f"{case}.dat"), "--bod", "--lv-pulses"))


# RST_LV while VDD is lost
# VDD falls below 0.1 V at sample 60 (6.0 us), so hold_lv_absent is read from 7.0 us.
@pytest.mark.parametrize("case, expected", [("lv_lost_back", 1.0), ("lv_lost_late", 0.0), ("lv_lost_sag", 0.6)])
def test_low_voltage_with_vdd_lost(case, expected):
    assert figures(case, "--lv-absent") == pytest.approx({"hold_lv_absent": expected}, abs=1e-9)


@pytest.mark.parametrize("case", ["lv_not_lost", "lv_never_asserts", "lv_never_releases"])
def test_low_voltage_with_vdd_kept_gives_no_figure(case):
    result = run("--file", str(CASES / f"{case}.dat"), "--lv-absent")
    assert result.returncode == 0
    assert result.stdout == ""


@pytest.mark.parametrize("case", ["lv_garbled", "lv_missing_output", "lv_not_a_number"])
def test_bad_file_with_vdd_lost(case):
    assert run("--file", str(CASES / f"{case}.dat"), "--lv-absent").returncode == 1
