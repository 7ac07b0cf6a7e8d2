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
VDD_LV = 1.2
LOW_VOLTAGE_LINES = ("* low-voltage supply and load\n"
                     "vlv lvsrc 0 {}\n"
                     "rlv lvsrc vdd_lv 1\n"
                     "xdut vdd vss rst vdd_lv rst_lv por\n"
                     "cload rst vss 1p\n"
                     "cloadlv rst_lv vss 1p\n")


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


# Brown-out level and delay
CASES = ROOT / "tests" / "cases"


def slow_fall_wave(v_bod, t_bod, reasserted=True):
    """The 1 V/ms fall, with RST back up t_bod after VDD passes v_bod."""
    points, fall_start, _ = model.brown_out_schedule(VDD, model.BOD_SLOW_FLOOR, model.SLEW_BOD,
                                                     model.BOD_SLOW_HOLD)
    pulses = [(0.0, 250e-6)]
    if reasserted:
        pulses.append((fall_start + (VDD - v_bod) / model.SLEW_BOD + t_bod, 1.0))
    return wave(points, pulses, 1e-6), fall_start


def dip_wave(v_bod, t_bod, brown_out=None):
    """The 1 V/us dip to 1.1 V, with RST up t_bod after VDD passes v_bod, or over the given (start, end)."""
    points, fall_start, rise_start = model.brown_out_schedule(VDD, model.BOD_DIP_FLOOR, model.SLEW_DIP,
                                                              model.BOD_DIP_DWELL, model.SLEW_DIP)
    if brown_out is None:
        brown_out = (fall_start + (VDD - v_bod) / model.SLEW_DIP + t_bod, rise_start + 2e-6)
    pulses = [(0.0, 250e-6)]
    if brown_out:
        pulses.append(brown_out)
    return wave(points, pulses, 0.1e-6), fall_start, rise_start


def test_brown_out_schedule_known_answer():
    points, fall_start, rise_start = model.brown_out_schedule(VDD, 0.9, 1e3, 100e-6)
    assert fall_start == pytest.approx(430e-6)
    assert rise_start is None
    assert points[-2] == pytest.approx((2830e-6, 0.9))
    assert points[-1] == pytest.approx((2930e-6, 0.9))
    points, fall_start, rise_start = model.brown_out_schedule(VDD, 1.1, 1e6, 300e-6, 1e6)
    assert fall_start == pytest.approx(430e-6)
    assert rise_start == pytest.approx(732.2e-6)
    assert points[-2] == pytest.approx((734.4e-6, VDD))
    assert points[-1] == pytest.approx((734.4e-6 + model.DIP_SETTLE, VDD))


def test_fall_time_known_answer():
    # a rise through 1.5 V at 1 s, then a fall through it at 3.5 s
    time, vdd = [0.0, 2.0, 4.0], [0.0, 3.0, 1.0]
    assert model.fall_time(time, vdd, 1.5, 0.0) == pytest.approx(3.5)


def test_fall_time_never_falls_fails():
    with pytest.raises(model.CharacterisationError, match="never falls through"):
        model.fall_time([0.0, 1.0, 2.0], [0.0, 3.0, 2.0], 1.5, 0.0)


@pytest.mark.parametrize("v_bod, t_bod", [(1.9, 50e-6), (2.0, 120e-6)])
def test_brown_out_known_answer(v_bod, t_bod):
    # RST comes up on the 1 V/ms fall at v_bod less 1 V/ms times t_bod, 1.85 V or 1.88 V
    slow, slow_fall = slow_fall_wave(v_bod, t_bod)
    dip, dip_fall, dip_rise = dip_wave(v_bod, t_bod)
    found_level, found_delay, slow_level = model.brown_out(slow, slow_fall, dip, dip_fall, dip_rise)
    assert slow_level == pytest.approx(v_bod - 1e3 * t_bod, abs=1e-3)
    assert found_level == pytest.approx(v_bod, abs=2e-3)
    assert found_delay == pytest.approx(t_bod, abs=0.2e-6)


def test_brown_out_without_reassertion_on_the_slow_fall_fails():
    slow, slow_fall = slow_fall_wave(1.9, 50e-6, reasserted=False)
    dip, dip_fall, dip_rise = dip_wave(1.9, 50e-6)
    with pytest.raises(model.CharacterisationError, match="brownout_1vms: RST does not rise again"):
        model.brown_out(slow, slow_fall, dip, dip_fall, dip_rise)


def test_brown_out_without_reassertion_in_the_dip_fails():
    slow, slow_fall = slow_fall_wave(1.9, 50e-6)
    dip, dip_fall, dip_rise = dip_wave(1.9, 50e-6, brown_out=())
    with pytest.raises(model.CharacterisationError, match="brownout_dip: RST does not rise again after"):
        model.brown_out(slow, slow_fall, dip, dip_fall, dip_rise)


def test_brown_out_pulse_on_the_return_only_fails():
    slow, slow_fall = slow_fall_wave(1.9, 50e-6)
    dip, dip_fall, dip_rise = dip_wave(1.9, 50e-6, brown_out=(740e-6, 745e-6))
    with pytest.raises(model.CharacterisationError, match="before the supply returns"):
        model.brown_out(slow, slow_fall, dip, dip_fall, dip_rise)


def test_brown_out_dip_never_released_fails():
    slow, slow_fall = slow_fall_wave(1.9, 50e-6)
    dip, dip_fall, dip_rise = dip_wave(1.9, 50e-6, brown_out=(481.4e-6, 1.0))
    with pytest.raises(model.CharacterisationError, match="ends inside the brown-out pulse"):
        model.brown_out(slow, slow_fall, dip, dip_fall, dip_rise)


def test_brown_out_released_in_the_dip_fails():
    slow, slow_fall = slow_fall_wave(1.9, 50e-6)
    dip, dip_fall, dip_rise = dip_wave(1.9, 50e-6, brown_out=(481.4e-6, 600e-6))
    with pytest.raises(model.CharacterisationError, match="falls again before the supply returns"):
        model.brown_out(slow, slow_fall, dip, dip_fall, dip_rise)


def test_brown_out_before_the_level_fails():
    # RST up at 431.0 us, while VDD is still 2.3 V, above the 1.85 V of the slow fall
    slow, slow_fall = slow_fall_wave(1.9, 50e-6)
    dip, dip_fall, dip_rise = dip_wave(1.9, 50e-6, brown_out=(431.0e-6, 740e-6))
    with pytest.raises(model.CharacterisationError, match="before VDD falls through"):
        model.brown_out(slow, slow_fall, dip, dip_fall, dip_rise)


def test_brown_out_without_power_up_release_fails():
    points, slow_fall, _ = model.brown_out_schedule(VDD, model.BOD_SLOW_FLOOR, model.SLEW_BOD,
                                                    model.BOD_SLOW_HOLD)
    slow = wave(points, [(0.0, 1.0)], 1e-6)
    dip, dip_fall, dip_rise = dip_wave(1.9, 50e-6)
    with pytest.raises(model.CharacterisationError, match="not exactly one released pulse"):
        model.brown_out(slow, slow_fall, dip, dip_fall, dip_rise)


def test_brown_out_two_pulses_on_the_slow_fall_fails():
    points, slow_fall, _ = model.brown_out_schedule(VDD, model.BOD_SLOW_FLOOR, model.SLEW_BOD,
                                                    model.BOD_SLOW_HOLD)
    slow = wave(points, [(0.0, 250e-6), (1.0e-3, 1.2e-3), (1.88e-3, 1.0)], 1e-6)
    dip, dip_fall, dip_rise = dip_wave(1.9, 50e-6)
    with pytest.raises(model.CharacterisationError, match="3 RST edges on the fall"):
        model.brown_out(slow, slow_fall, dip, dip_fall, dip_rise)


# Wave files
@pytest.mark.parametrize("name, message", [("model_truncated.dat", "2 fields, header has 3"),
                                           ("garbled.dat", "not a number"),
                                           ("missing_column.dat", "no column v\\(rst\\)"),
                                           ("no_such_file.dat", "no such file")])
def test_read_columns_bad_input_fails(name, message):
    with pytest.raises(model.CharacterisationError, match=f"brownout_dip: .*{message}"):
        model.read_columns(CASES / name, "brownout_dip")


# Model run
def test_model_release_takes_the_brown_out_parameters(tmp_path):
    # vth = 2.0 V and t_rel = 1 us at 1 V/ms release at 2.001 V; Icarus refuses an unknown parameter
    parameters = {"vth": 2.0, "t_rel": 1e-6, "v_hold": 0.3, "v_rearm": 0.6, "t_rearm": 100e-6,
                  "v_drive": 0.5, "v_bod": 1.85, "t_bod": 60e-6}
    assert model.model_release(tmp_path, parameters, VDD) == pytest.approx(2.001, abs=2e-4)
    assert "-Ppor_model_ramp.v_bod=1.85" in (tmp_path / "model_build.log").read_text()
    assert "-Ppor_model_ramp.t_bod=6e-05" in (tmp_path / "model_build.log").read_text()


# Whole bench on synthetic runs
def test_characterise_gives_and_passes_the_brown_out_figures(tmp_path, monkeypatch):
    runs = {
        "ramp_10vms": ramp_wave(1e4, 220e-6, 400e-6, 0.05e-6),
        "ramp_1vns": ramp_wave(1e9, 2.192e-9 + 800e-9, 3e-6, 0.1e-9),
        "dips_fast": dips_wave(0.0, 0.6)[0],
        "dips_long": dips_wave(100e-6, 0.3, rise=1e4)[0],
        "brownout_1vms": slow_fall_wave(1.9, 50e-6)[0],
        "brownout_dip": dip_wave(1.9, 50e-6)[0],
        "ramp_1vms": ramp_wave(1e3, 2.2e-3, 4.3e-3, 1e-6),
    }
    decks = {}
    passed = {}

    def simulate(folder, name, text):
        decks[name] = text
        return runs[name]

    def model_release(folder, parameters, vdd):
        passed.update(parameters)
        return 2.2

    monkeypatch.setattr(model, "simulate", simulate)
    monkeypatch.setattr(model, "model_release", model_release)
    figures = dict(model.characterise(tmp_path, "header.lib", "por.spice", VDD, VDD_LV))

    assert figures["v_bod"] == pytest.approx(1.9, abs=2e-3)
    assert figures["t_bod_us"] == pytest.approx(50.0, abs=0.2)
    assert passed["v_bod"] == pytest.approx(1.9, abs=2e-3)
    assert passed["t_bod"] == pytest.approx(50e-6, abs=0.2e-6)
    written = dict(line.split(" = ") for line in (tmp_path / "por_model.params").read_text().splitlines())
    assert float(written["v_bod"]) == pytest.approx(1.9, abs=2e-3)
    assert float(written["t_bod"]) == pytest.approx(50e-6, abs=0.2e-6)
    assert "+ 0.00283 0.9\n+ 0.00293 0.9 )" in decks["brownout_1vms"]
    assert "+ 0.0004322 1.1\n+ 0.0007322 1.1\n+ 0.0007344 3.3" in decks["brownout_dip"]
    assert sorted(decks) == sorted(runs)
    for name, text in decks.items():
        assert LOW_VOLTAGE_LINES.format("1.2") in text, name


# Decks and corner values
@pytest.mark.parametrize("vdd_lv, printed", [(1.08, "1.08"), (1.2, "1.2"), (1.32, "1.32")])
def test_deck_drives_and_loads_the_low_voltage_output(vdd_lv, printed):
    text = model.deck("Power-up", "header.spice", "cells.spice", vdd_lv, model.ramp_points(VDD, 1e4), 1e-3, 1e-6)
    assert LOW_VOLTAGE_LINES.format(printed) in text
    assert "xdut vdd vss rst por" not in text
    assert text.count("xdut ") == 1


def run_main(monkeypatch, tmp_path, vdd_lv):
    environment = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
                   "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3"}
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    if vdd_lv is None:
        monkeypatch.delenv("SIGNOFF_VDD_LV", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD_LV", vdd_lv)
    passed = []

    def characterise(folder, header, netlist, vdd, vdd_lv):
        passed.append((vdd, vdd_lv))
        return [("error", 0.01)]

    monkeypatch.setattr(model, "characterise", characterise)
    return model.main(), passed


def test_main_passes_the_corner_core_supply(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(sys, "argv", ["model.py"])
    code, passed = run_main(monkeypatch, tmp_path, "1.08")
    assert code == 0
    assert passed == [(3.3, 1.08)]
    assert capsys.readouterr().out == "error = 0.01\n"


@pytest.mark.parametrize("vdd_lv", [None, "", "low"])
def test_main_without_core_supply_fails(monkeypatch, tmp_path, capsys, vdd_lv):
    monkeypatch.setattr(sys, "argv", ["model.py"])
    code, passed = run_main(monkeypatch, tmp_path, vdd_lv)
    assert code == 2
    assert passed == []
    assert "SIGNOFF_VDD_LV" in capsys.readouterr().err


def test_retry_text_puts_the_option_after_the_includes():
    text = "title\n.include \"h.spice\"\n.include \"n.spice\"\nv1 a 0 1\n.end\n"
    lines = model.retry_text(text).splitlines()
    assert lines[3] == model.RETRY_OPTION
    assert lines[2] == '.include "n.spice"'
    assert lines[4] == "v1 a 0 1"


def test_retry_text_needs_an_include():
    with pytest.raises(model.CharacterisationError):
        model.retry_text("title\nv1 a 0 1\n.end\n")
