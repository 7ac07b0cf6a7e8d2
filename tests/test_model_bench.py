"""Model characterisation tests"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)

VDD = 3.3


def wave(points, pulses, step):
    """Columns of a supply from its PWL corners, with RST at VDD inside each (start, end) pulse."""
    time, vdd, rst = [], [], []
    end = points[-1][0]
    count = int(round(end / step))
    for i in range(count + 1):
        at = i * step
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= at <= t1:
                level = v0 if t1 == t0 else v0 + (v1 - v0) * (at - t0) / (t1 - t0)
                break
        else:
            level = points[-1][1]
        inside = any(start <= at < stop for start, stop in pulses)
        time.append(at)
        vdd.append(level)
        rst.append(level if inside else 0.0)
    return {"time": time, "v(vdd)": vdd, "v(rst)": rst}


def ramp_wave(slew, release_time, stop, step):
    return wave([(0.0, 0.0), (VDD / slew, VDD), (stop, VDD)], [(0.0, release_time)], step)


# Trip level and delay
def test_trip_and_delay_known_answer():
    # 10 V/ms release at 2.2 V (220 us); 1 V/ns release 800 ns after VDD reaches vth
    slow = ramp_wave(1e4, 220e-6, 400e-6, 0.05e-6)
    # vth = 2.2 - 1e4 * 800e-9 = 2.192 V, crossed at 2.192 ns
    fast = ramp_wave(1e9, 2.192e-9 + 800e-9, 3e-6, 0.1e-9)
    vth, t_rel, release = model.trip_and_delay(slow, fast)
    assert release == pytest.approx(2.2, abs=1e-3)
    assert t_rel == pytest.approx(800e-9, abs=2e-9)
    assert vth == pytest.approx(2.192, abs=1e-3)


def test_trip_and_delay_follows_twice_the_delay():
    slow = ramp_wave(1e4, 220e-6, 400e-6, 0.05e-6)
    fast = ramp_wave(1e9, 2.184e-9 + 1600e-9, 3e-6, 0.1e-9)
    vth, t_rel, _ = model.trip_and_delay(slow, fast)
    assert t_rel == pytest.approx(1600e-9, abs=2e-9)
    assert vth == pytest.approx(2.184, abs=1e-3)


def test_trip_and_delay_takes_the_falling_edge():
    # a pulse that starts late and ends at 1 us: the release is the end, not the start
    slow = ramp_wave(1e4, 220e-6, 400e-6, 0.05e-6)
    fast = wave([(0.0, 0.0), (VDD * 1e-9, VDD), (3e-6, VDD)], [(0.5e-6, 1.0e-6)], 0.1e-9)
    _, t_rel, _ = model.trip_and_delay(slow, fast)
    assert t_rel == pytest.approx(1.0e-6 - 2.19e-9, abs=5e-9)


def test_trip_and_delay_two_pulses_fail():
    slow = wave([(0.0, 0.0), (VDD / 1e4, VDD), (400e-6, VDD)], [(0.0, 150e-6), (200e-6, 220e-6)], 0.05e-6)
    fast = ramp_wave(1e9, 1e-6, 3e-6, 0.1e-9)
    with pytest.raises(model.CharacterisationError, match="2 pulses"):
        model.trip_and_delay(slow, fast)


def test_trip_and_delay_unreleased_fails():
    slow = wave([(0.0, 0.0), (VDD / 1e4, VDD), (400e-6, VDD)], [(0.0, 1.0)], 0.05e-6)
    fast = ramp_wave(1e9, 1e-6, 3e-6, 0.1e-9)
    with pytest.raises(model.CharacterisationError, match="inside a reset pulse"):
        model.trip_and_delay(slow, fast)


def test_crossing_never_reached_fails():
    with pytest.raises(model.CharacterisationError, match="never reaches"):
        model.crossing_time([0.0, 1.0], [0.0, 1.0], 2.0)


# Hold and re-arm levels
def dips_wave(dwell, rearm_level, rise=1e6):
    """A dip train in which every dip at or below rearm_level gives a new pulse on its rise."""
    levels = model.dip_levels()
    points, dips = model.dip_schedule(VDD, dwell, rise, levels)
    pulses = [(0.0, 250e-6)]
    for level, _, rise_start, end in dips:
        if rearm_level is not None and level <= rearm_level + 1e-9:
            pulses.append((rise_start, end - model.DIP_SETTLE + 5e-6))
    return wave(points, pulses, 0.2e-6), dips


def test_dip_levels():
    levels = model.dip_levels()
    assert levels[0] == pytest.approx(1.2)
    assert levels[-1] == pytest.approx(0.0)
    assert len(levels) == 25
    assert all(a > b for a, b in zip(levels, levels[1:]))


def test_rearm_level_known_answer():
    columns, dips = dips_wave(0.0, 0.6)
    level, dip = model.rearm_level(columns, dips, "dips")
    assert dip == pytest.approx(0.6)
    assert level == pytest.approx(0.625)


def test_rearm_level_with_dwell():
    columns, dips = dips_wave(100e-6, 0.3, rise=1e4)
    level, dip = model.rearm_level(columns, dips, "dips")
    assert dip == pytest.approx(0.3)
    assert level == pytest.approx(0.325)


def test_rearm_level_none_rearmed():
    columns, dips = dips_wave(0.0, None)
    assert model.rearm_level(columns, dips, "dips") == (0.0, None)


def test_rearm_level_first_dip_rearmed_fails():
    columns, dips = dips_wave(0.0, 1.2)
    with pytest.raises(model.CharacterisationError, match="re-armed already"):
        model.rearm_level(columns, dips, "dips")


def test_rearm_level_without_first_release_fails():
    levels = model.dip_levels()
    points, dips = model.dip_schedule(VDD, 0.0, 1e6, levels)
    columns = wave(points, [(0.0, dips[0][1] + 1e-6)], 0.2e-6)
    with pytest.raises(model.CharacterisationError, match="before the first dip"):
        model.rearm_level(columns, dips, "dips")


# Model output
def test_release_line_known_answer():
    assert model.release_line("por_model_ramp: vth 2 V\nrelease_vdd = 2.0352\nrelease_time = 0.002\n") == 2.0352


@pytest.mark.parametrize("text", ["", "release_vdd = abc\n", "release_vdd = 1\nrelease_vdd = 2\n",
                                  "release_time = 0.002\n"])
def test_release_line_garbled_fails(text):
    with pytest.raises(model.CharacterisationError):
        model.release_line(text)
