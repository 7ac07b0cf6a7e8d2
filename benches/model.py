#!/usr/bin/env python3
"""Model characterisation"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pulses  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "por_model.sv"
RAMP_BENCH = ROOT / "model" / "tb" / "por_model_ramp.sv"

SLEW_TRIP = 1e4           # 10 V/ms, for vth
SLEW_DELAY = 1e9          # 1 V/ns, for t_rel
SLEW_COMPARE = 1e3        # 1 V/ms, model against transistors
SLEW_DIP = 1e6            # 1 V/us, each fall, and the rise after a dip without dwell
T_REARM = 100e-6          # dwell of the re-arm dips
DIP_TOP = 1.2
DIP_STEP = 0.05
DIP_SETTLE = 30e-6        # high time after each dip, long enough for a release
SETTLE = 100e-6           # settled time after the power-up, before the first fall
SLEW_BOD = 1e3            # 1 V/ms, the slow fall for v_bod
BOD_SLOW_FLOOR = 0.9
BOD_SLOW_HOLD = 100e-6
BOD_DIP_FLOOR = 1.1
BOD_DIP_DWELL = 300e-6
V_DRIVE = 0.5             # not characterised, below the 1.0 V floor of the counting

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
FAILED = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|interrupted due to error|simulation\(s\) aborted|"
                    r"unable to find definition|unknown subckt|no such vector", re.I | re.M)


class CharacterisationError(Exception):
    pass


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def dip_levels():
    count = round(DIP_TOP / DIP_STEP)
    return [round(DIP_TOP - k * DIP_STEP, 6) for k in range(count + 1)]


def dip_schedule(vdd, dwell, rise, levels):
    """Supply corners of a power-up at 10 V/ms and a train of dips, and each dip's (level, fall, rise, end) times."""
    points = [(0.0, 0.0), (vdd / SLEW_TRIP, vdd)]
    time = vdd / SLEW_TRIP + SETTLE
    points.append((time, vdd))
    dips = []
    for level in levels:
        fall_start = time
        time += (vdd - level) / SLEW_DIP
        points.append((time, level))
        time += dwell
        if dwell > 0:
            points.append((time, level))
        rise_start = time
        time += (vdd - level) / rise
        points.append((time, vdd))
        time += DIP_SETTLE
        points.append((time, vdd))
        dips.append((level, fall_start, rise_start, time))
    return points, dips


def brown_out_schedule(vdd, floor, fall, dwell, rise=None):
    """Supply corners of a power-up at 10 V/ms, a fall to floor, a dwell there and a return at rise if given, with the fall's and the return's start times."""
    fall_start = vdd / SLEW_TRIP + SETTLE
    points = [(0.0, 0.0), (vdd / SLEW_TRIP, vdd), (fall_start, vdd)]
    time = fall_start + (vdd - floor) / fall
    points.append((time, floor))
    time += dwell
    points.append((time, floor))
    if rise is None:
        return points, fall_start, None
    rise_start = time
    time += (vdd - floor) / rise
    points.append((time, vdd))
    points.append((time + DIP_SETTLE, vdd))
    return points, fall_start, rise_start


def ramp_points(vdd, slew):
    return [(0.0, 0.0), (vdd / slew, vdd)]


def deck(title, header, netlist, vdd_lv, points, stop, step, cap=None):
    # cap is the longest step; longer steps landed on the detector's regenerative edges, where ngspice stalled
    pwl = "\n".join(f"+ {time:.12g} {volts:.6g}" for time, volts in points)
    return f"""{title}
.include "{header}"
.include "{netlist}"

* supply and load
vsrc src 0 pwl(
{pwl} )
rsrc src vdd 1
cvdd vdd vss 10p
vgnd vss 0 0
* low-voltage supply and load
vlv lvsrc 0 {vdd_lv:.6g}
rlv lvsrc vdd_lv 1
xdut vdd vss rst vdd_lv rst_lv por
cload rst vss 1p
cloadlv rst_lv vss 1p

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(rst)
tran {step:.6g} {stop:.12g}{'' if cap is None else f' 0 {cap:.6g}'}
wrdata wave.dat v(vdd) v(rst)
.endc
.end
"""


STALL = re.compile(r"timestep too small", re.I)
RETRY_OPTION = ".option reltol=1e-5"


def retry_text(text):
    """The deck with a tighter reltol after its includes, for a run that stalled."""
    lines = text.splitlines()
    last_include = max((i for i, line in enumerate(lines) if line.lower().startswith(".include")), default=None)
    if last_include is None:
        raise CharacterisationError("deck has no .include line to follow")
    return "\n".join(lines[:last_include + 1] + [RETRY_OPTION] + lines[last_include + 1:]) + "\n"


def run_deck(work, deck_name):
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=work, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def simulate(folder, name, text):
    """Run one deck in its own subfolder and return its wave columns."""
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text(text)
    log(f"running {name}")
    code, output = run_deck(work, "run.sp")
    (work / "run.log").write_text(output)

    # Run once more with a tighter reltol after a stall
    # The detector's regenerative edges stop ngspice with "timestep too small" in a few
    # runs in a few hundred, at points that move with every solver setting.
    if code != 0 and STALL.search(output):
        log(f"{name}: ngspice stalled, running it again with {RETRY_OPTION}")
        (work / "retry.sp").write_text(retry_text(text))
        code, output = run_deck(work, "retry.sp")
        (work / "retry.log").write_text(output)

    if code != 0:
        raise CharacterisationError(f"{name}: ngspice exited with {code}")
    problem = FAILED.search(output)
    if problem:
        raise CharacterisationError(f"{name}: ngspice reported '{problem.group(0).strip()}'")
    return read_columns(work / "wave.dat", name)


def read_columns(path, name):
    try:
        return pulses.read_wave(path)
    except pulses.WaveError as error:
        raise CharacterisationError(f"{name}: {error}")


def crossing_time(time, vdd, level):
    """First time VDD rises through level."""
    for i in range(1, len(time)):
        if vdd[i - 1] < level <= vdd[i]:
            fraction = (level - vdd[i - 1]) / (vdd[i] - vdd[i - 1])
            return time[i - 1] + fraction * (time[i] - time[i - 1])
    raise CharacterisationError(f"VDD never reaches {level:.4g} V")


def fall_time(time, vdd, level, after):
    """First time from after on that VDD falls through level."""
    for i in range(1, len(time)):
        if time[i] > after and vdd[i - 1] > level >= vdd[i]:
            fraction = (vdd[i - 1] - level) / (vdd[i - 1] - vdd[i])
            return time[i - 1] + fraction * (time[i] - time[i - 1])
    raise CharacterisationError(f"VDD never falls through {level:.4g} V")


def releases(columns):
    events = pulses.half_crossings(columns["time"], columns["v(vdd)"], columns["v(rst)"])
    if events and events[-1][0]:
        raise CharacterisationError("run ends inside a reset pulse")
    return [event for event in events if event[0]], [event for event in events if not event[0]]


def single_release(columns, name):
    starts, ends = releases(columns)
    if len(starts) != 1 or len(ends) != 1:
        raise CharacterisationError(f"{name}: {len(starts)} pulses, one expected")
    return ends[0]


def trip_and_delay(ramp_10vms, ramp_1vns):
    """vth and t_rel: the 10 V/ms release less the buffer delay, and the 1 V/ns release less the trip time."""
    _, _, release_10vms = single_release(ramp_10vms, "ramp_10vms")
    _, release_time, _ = single_release(ramp_1vns, "ramp_1vns")
    vth = release_10vms
    for _ in range(3):
        t_rel = release_time - crossing_time(ramp_1vns["time"], ramp_1vns["v(vdd)"], vth)
        if t_rel <= 0:
            raise CharacterisationError(f"1 V/ns release comes before VDD reaches {vth:.4g} V")
        vth = release_10vms - SLEW_TRIP * t_rel
    return vth, t_rel, release_10vms


def rearm_level(columns, dips, name):
    """Midway between the lowest dip that held and the highest one that re-armed, or 0 V if none re-armed."""
    starts, ends = releases(columns)
    first_dip = dips[0][1]
    if len([start for start in starts if start[1] < first_dip]) != 1 or not ends or ends[0][1] > first_dip:
        raise CharacterisationError(f"{name}: not exactly one released pulse before the first dip")
    held = None
    for level, _, rise_start, end in dips:
        again = [start for start in starts[1:] if rise_start <= start[1] <= end]
        if again:
            if held is None:
                raise CharacterisationError(f"{name}: the first dip, to {level:g} V, re-armed already")
            return (level + held) / 2, level
        held = level
    return 0.0, None


def brown_out_pulse(columns, fall_start, rise_start, name):
    """The rise of RST through VDD/2 that a brown-out gives after the power-up release, as (rising, time, vdd).

    Without rise_start the run ends on the fall with RST up. With it, RST must rise
    before the supply returns and fall after that.
    """
    events = pulses.half_crossings(columns["time"], columns["v(vdd)"], columns["v(rst)"])
    before = [event[0] for event in events if event[1] < fall_start]
    after = [event for event in events if event[1] >= fall_start]
    if before != [True, False]:
        raise CharacterisationError(f"{name}: not exactly one released pulse before the supply falls")
    if not after:
        raise CharacterisationError(f"{name}: RST does not rise again after the supply falls")
    if rise_start is None:
        if len(after) != 1:
            raise CharacterisationError(f"{name}: {len(after)} RST edges on the fall, one rise expected")
        return after[0]
    if after[0][1] >= rise_start:
        raise CharacterisationError(f"{name}: RST does not rise again before the supply returns")
    if len(after) == 1:
        raise CharacterisationError(f"{name}: run ends inside the brown-out pulse")
    if after[1][1] < rise_start:
        raise CharacterisationError(f"{name}: RST falls again before the supply returns")
    if len(after) != 2:
        raise CharacterisationError(f"{name}: {len(after)} RST edges after the supply falls, two expected")
    return after[0]


def brown_out(slow, slow_fall, dip, dip_fall, dip_rise):
    """v_bod and t_bod, from the re-assertion on the slow fall and the delay from VDD falling through v_bod to the re-assertion in the dip."""
    _, _, slow_level = brown_out_pulse(slow, slow_fall, None, "brownout_1vms")
    _, reassert_time, _ = brown_out_pulse(dip, dip_fall, dip_rise, "brownout_dip")

    # Correct the slow fall by its slew times t_bod
    # The supply goes on falling for t_bod after it passes v_bod, so RST rises that much
    # lower on the slow fall. A shift of v_bod moves the dip's crossing by 1 us/V only,
    # so three passes settle both.
    v_bod = slow_level
    for _ in range(3):
        t_bod = reassert_time - fall_time(dip["time"], dip["v(vdd)"], v_bod, dip_fall)
        if t_bod <= 0:
            raise CharacterisationError(f"brownout_dip: RST rises again before VDD falls through {v_bod:.4g} V")
        v_bod = slow_level + SLEW_BOD * t_bod
    return v_bod, t_bod, slow_level


def model_release(folder, parameters, vdd):
    """Release VDD of the model in Icarus on a 1 V/ms ramp."""
    for tool in ("iverilog", "vvp"):
        if subprocess.run(["which", tool], capture_output=True).returncode != 0:
            raise CharacterisationError(f"missing tool: {tool}")
    binary = folder / "por_model_ramp.vvp"
    overrides = [f"-Ppor_model_ramp.{name}={value:.9g}" for name, value in parameters.items()]
    overrides += [f"-Ppor_model_ramp.slew={SLEW_COMPARE:g}", f"-Ppor_model_ramp.v_final={vdd:g}"]
    command = ["iverilog", "-g2012", "-s", "por_model_ramp", *overrides, "-o", str(binary), str(MODEL), str(RAMP_BENCH)]
    log("compiling the model in Icarus")
    built = subprocess.run(command, capture_output=True, text=True)
    (folder / "model_build.log").write_text(" ".join(command) + "\n" + built.stdout + built.stderr)
    if built.returncode != 0 or built.stderr.strip():
        raise CharacterisationError(f"iverilog failed: {(built.stderr or built.stdout).strip()[:300]}")
    log("running the model on a 1 V/ms ramp")
    run = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    (folder / "model_run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise CharacterisationError(f"vvp exited with {run.returncode}: {(run.stdout + run.stderr).strip()[-300:]}")
    return release_line(run.stdout)


def release_line(text):
    """The one release_vdd figure that the ramp bench prints."""
    found = re.findall(rf"^release_vdd = ({NUMBER})\s*$", text, re.M)
    if len(found) != 1:
        raise CharacterisationError(f"model printed {len(found)} release_vdd lines, one expected")
    return float(found[0])


def characterise(folder, header, netlist, vdd, vdd_lv):
    levels = dip_levels()

    # Trip level and delay
    ramp_10vms = simulate(folder, "ramp_10vms", deck("Power-up at 10 V per ms", header, netlist, vdd_lv,
                                                       ramp_points(vdd, SLEW_TRIP), vdd / SLEW_TRIP + 230e-6, 0.1e-6, 50e-9))
    ramp_1vns = simulate(folder, "ramp_1vns", deck("Power-up at 1 V per ns", header, netlist, vdd_lv,
                                                     ramp_points(vdd, SLEW_DELAY), 20e-6, 1e-9))
    vth, t_rel, release_10vms = trip_and_delay(ramp_10vms, ramp_1vns)
    log(f"vth {vth:.4f} V, t_rel {t_rel * 1e9:.1f} ns")

    # Hold and re-arm levels
    # The re-arm dips come back at 10 V/ms as the re-arm bench does, because at ss_cold a
    # faster return re-arms from a higher dip.
    points, dips = dip_schedule(vdd, 0.0, SLEW_DIP, levels)
    fast = simulate(folder, "dips_fast", deck("Power-up and dips at 1 V per us", header, netlist, vdd_lv,
                                              points, points[-1][0], 0.1e-6, 50e-9))
    v_hold, hold_dip = rearm_level(fast, dips, "dips_fast")
    points, dips = dip_schedule(vdd, T_REARM, SLEW_TRIP, levels)
    long = simulate(folder, "dips_long", deck("Power-up and dips held 100 us", header, netlist, vdd_lv,
                                              points, points[-1][0], 0.1e-6, 50e-9))
    v_rearm, rearm_dip = rearm_level(long, dips, "dips_long")
    log(f"v_hold {v_hold:.3f} V (dip {hold_dip}), v_rearm {v_rearm:.3f} V (dip {rearm_dip})")

    # Brown-out level and delay
    points, slow_fall, _ = brown_out_schedule(vdd, BOD_SLOW_FLOOR, SLEW_BOD, BOD_SLOW_HOLD)
    # Steps of 0.5 us at most, as in the slow-fall decks
    slow = simulate(folder, "brownout_1vms", deck("Brown-out at 1 V per ms to 0.9 V", header, netlist, vdd_lv,
                                                  points, points[-1][0], 0.5e-6, 0.5e-6))
    points, dip_fall, dip_rise = brown_out_schedule(vdd, BOD_DIP_FLOOR, SLEW_DIP, BOD_DIP_DWELL, SLEW_DIP)
    dip = simulate(folder, "brownout_dip", deck("Brown-out at 1 V per us to 1.1 V and back", header, netlist, vdd_lv,
                                                points, points[-1][0], 0.1e-6, 50e-9))
    v_bod, t_bod, slow_level = brown_out(slow, slow_fall, dip, dip_fall, dip_rise)
    log(f"v_bod {v_bod:.3f} V (RST up at {slow_level:.3f} V on the 1 V/ms fall), t_bod {t_bod * 1e6:.2f} us")

    # Model against transistors at 1 V/ms
    parameters = {"vth": vth, "t_rel": t_rel, "v_hold": v_hold, "v_rearm": v_rearm,
                  "t_rearm": T_REARM, "v_drive": V_DRIVE, "v_bod": v_bod, "t_bod": t_bod}
    (folder / "por_model.params").write_text(
        "".join(f"{name} = {value:.9g}\n" for name, value in parameters.items()))
    ramp_1vms = simulate(folder, "ramp_1vms", deck("Power-up at 1 V per ms", header, netlist, vdd_lv,
                                                     ramp_points(vdd, SLEW_COMPARE), vdd / SLEW_COMPARE + 1e-3, 1e-6, 0.2e-6))
    _, _, release_transistors = single_release(ramp_1vms, "ramp_1vms")
    release_model = model_release(folder, parameters, vdd)

    return [
        ("vth", vth), ("t_rel_ns", t_rel * 1e9), ("v_hold", v_hold), ("v_rearm", v_rearm),
        ("t_rearm_us", T_REARM * 1e6), ("v_bod", v_bod), ("t_bod_us", t_bod * 1e6),
        ("release_10vms", release_10vms),
        ("release_transistors", release_transistors), ("release_model", release_model),
        ("error", abs(release_model - release_transistors)),
    ]


def main():
    parser = argparse.ArgumentParser(description="Characterise the real-number model against the transistors")
    parser.parse_args()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        vdd_lv = float(os.environ["SIGNOFF_VDD_LV"])
    except (KeyError, ValueError) as error:
        print(f"model: needs SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_VDD_LV: {error}",
              file=sys.stderr)
        return 2

    try:
        figures = characterise(folder, header, netlist, vdd, vdd_lv)
    except CharacterisationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
