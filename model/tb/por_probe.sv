// Model probe
`timescale 1ns / 1ps

module por_probe #(
    parameter NAME = "case",
    parameter real vth = 2.15,
    parameter real t_rel = 740e-9,
    parameter real v_hold = 0.3,
    parameter real v_rearm = 0.6,
    parameter real t_rearm = 100e-6,
    parameter real v_drive = 0.5,
    parameter real v_bod = vth - 0.2,
    parameter real t_bod = 50e-6,
    parameter real t_lv = 5e-9,
    parameter real v_drive_lv = 0.5
);

  localparam real NS = 1e9;
  localparam real PI = 3.141592653589793;
  localparam real VDD_READ = 1.0;
  localparam real STEP_V = 1e-3;
  localparam real STEP_T = 100e-9;
  localparam real DELAY_TOLERANCE = 2e-12;
  localparam int MOST = 8;

  real vdd;
  logic rst;
  real vdd_lv;
  logic rst_lv;

  bit started;
  bit high;
  bit unknown;
  int trips;
  int pulses;
  int releases;
  int failures;
  real vdd_previous;
  real origin;
  real first_trip;
  real last_trip;
  real pulse_time[MOST];
  real release_time[MOST];
  real release_vdd[MOST];
  real release_delay[MOST];
  bit high_lv;
  bit up_lv;
  bit undriven_lv;
  int rises_lv;
  int pulses_lv;
  int releases_lv;
  real first_rise_lv;
  real pulse_time_lv[MOST];
  real release_time_lv[MOST];

  por_model #(
      .vth(vth),
      .t_rel(t_rel),
      .v_hold(v_hold),
      .v_rearm(v_rearm),
      .t_rearm(t_rearm),
      .v_drive(v_drive),
      .v_bod(v_bod),
      .t_bod(t_bod),
      .t_lv(t_lv),
      .v_drive_lv(v_drive_lv)
  ) dut (
      .vdd(vdd),
      .rst(rst),
      .vdd_lv(vdd_lv),
      .rst_lv(rst_lv)
  );

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real now();
    return $realtime / NS - origin;
  endfunction

  // Count time from the start of the case
  task automatic start();
    if (!started) origin = $realtime / NS;
    started = 1'b1;
  endtask

  function automatic real sine_supply(input real at, input real slew, input real v_final,
                                      input real amplitude, input real frequency);
    real level;
    level = slew * at < v_final ? slew * at : v_final;
    level = level + amplitude * $sin(2.0 * PI * frequency * at);
    return level > 0.0 ? level : 0.0;
  endfunction

  task automatic wait_until(input real at);
    if (at > $realtime) #(at - $realtime);
  endtask

  task automatic fail(input string message);
    $display("  %0s: FAIL %0s", NAME, message);
    failures = failures + 1;
  endtask

  // Check rst and rst_lv from time zero
  // Wait for the inactive region, so that the model has driven both in its first pass.
  initial begin
    #0;
    if ($isunknown(rst) || $isunknown(rst_lv)) unknown = 1'b1;
    if (rst_lv === 1'b1 && vdd_lv <= v_drive_lv) undriven_lv = 1'b1;
  end

  // Count pulses at VDD/2
  // rst stands for a voltage of VDD when high and 0 V when low, as in the
  // transistor benches, and the pulse state carries over while VDD is below
  // the counting floor.
  always @(vdd, rst) begin
    if ($isunknown(rst)) unknown = 1'b1;

    if (vdd_previous < vth && vdd >= vth) begin
      if (trips == 0) first_trip = now();
      last_trip = now();
      trips = trips + 1;
    end
    vdd_previous = vdd;

    if (vdd >= VDD_READ && !$isunknown(rst)) begin
      if (!high && rst) begin
        high = 1'b1;
        if (pulses < MOST) pulse_time[pulses] = now();
        pulses = pulses + 1;
      end else if (high && !rst) begin
        high = 1'b0;
        if (releases < MOST) begin
          release_time[releases] = now();
          release_vdd[releases] = vdd;
          release_delay[releases] = now() - last_trip;
        end
        releases = releases + 1;
      end
    end
  end

  // Count pulses on rst_lv at VDD_LV/2
  // As for rst, rst_lv stands for VDD_LV when high and pulses are counted from the
  // same floor. Rises are counted from any vdd_lv.
  always @(vdd_lv, rst_lv) begin
    if ($isunknown(rst_lv)) unknown = 1'b1;

    if (rst_lv === 1'b1 && !up_lv) begin
      if (rises_lv == 0) first_rise_lv = now();
      rises_lv = rises_lv + 1;
    end
    up_lv = rst_lv === 1'b1;

    if (vdd_lv >= VDD_READ && !$isunknown(rst_lv)) begin
      if (!high_lv && rst_lv) begin
        high_lv = 1'b1;
        if (pulses_lv < MOST) pulse_time_lv[pulses_lv] = now();
        pulses_lv = pulses_lv + 1;
      end else if (high_lv && !rst_lv) begin
        high_lv = 1'b0;
        if (releases_lv < MOST) release_time_lv[releases_lv] = now();
        releases_lv = releases_lv + 1;
      end
    end
  end

  // Flag rst_lv high without its supply
  // Wait for the inactive region, so that the model has followed the latest vdd_lv.
  always @(vdd_lv, rst_lv) begin
    #0;
    if (rst_lv === 1'b1 && vdd_lv <= v_drive_lv) undriven_lv = 1'b1;
  end

  // Ramp VDD, or vdd_lv with core set, linearly to a level
  task automatic ramp_supply(input bit core, input real v_end, input real slew);
    real v_start, t_start, duration, step, level;
    int steps;
    start();
    v_start = core ? vdd_lv : vdd;
    t_start = $realtime;
    duration = magnitude(v_end - v_start) / slew;
    step = STEP_V / slew < STEP_T ? STEP_V / slew : STEP_T;
    steps = int'($ceil(duration / step));
    if (steps < 1) steps = 1;
    for (int k = 1; k <= steps; k++) begin
      wait_until(t_start + duration * NS * k / steps);
      level = v_start + (v_end - v_start) * k / steps;
      if (core) vdd_lv = level;
      else vdd = level;
    end
  endtask

  task automatic ramp(input real v_end, input real slew);
    ramp_supply(1'b0, v_end, slew);
  endtask

  task automatic ramp_lv(input real v_end, input real slew);
    ramp_supply(1'b1, v_end, slew);
  endtask

  // Ramp with a sine on top
  task automatic sine_ramp(input real slew, input real v_final, input real amplitude,
                           input real frequency, input real duration, input real step);
    real t_start;
    int steps;
    start();
    t_start = $realtime;
    steps = int'($ceil(duration / step));
    for (int k = 1; k <= steps; k++) begin
      wait_until(t_start + step * NS * k);
      vdd = sine_supply(step * k, slew, v_final, amplitude, frequency);
    end
  endtask

  task automatic hold(input real duration);
    start();
    #(duration * NS);
  endtask

  // Check the pulse count
  task automatic expect_pulses(input int count);
    if (high) fail($sformatf("run ends inside pulse %0d", pulses));
    if (pulses != count) fail($sformatf("%0d pulses, expected %0d", pulses, count));
    if (releases != pulses) fail($sformatf("%0d releases for %0d pulses", releases, pulses));
  endtask

  // Check one release
  // The release must fall t_rel after the last upward crossing of vth, and at
  // the time and supply that the case works out from its waveform.
  task automatic expect_release(input int index, input real at_time, input real at_vdd,
                                input real time_tolerance, input real vdd_tolerance);
    if (index >= releases || index >= MOST) begin
      fail($sformatf("no release %0d", index + 1));
    end else begin
      if (magnitude(release_time[index] - at_time) > time_tolerance)
        fail($sformatf("release %0d at %.6g us, expected %.6g us", index + 1,
                       release_time[index] * 1e6, at_time * 1e6));
      if (magnitude(release_vdd[index] - at_vdd) > vdd_tolerance)
        fail($sformatf("release %0d at VDD %.6g V, expected %.6g V", index + 1,
                       release_vdd[index], at_vdd));
      if (magnitude(release_delay[index] - t_rel) > DELAY_TOLERANCE)
        fail($sformatf("release %0d %.6g ns after the trip, expected %.6g ns", index + 1,
                       release_delay[index] * 1e9, t_rel * 1e9));
    end
  endtask

  // Check the start of one pulse
  task automatic expect_pulse_start(input int index, input real at_time, input real time_tolerance);
    if (index >= pulses || index >= MOST) begin
      fail($sformatf("no pulse %0d", index + 1));
    end else if (magnitude(pulse_time[index] - at_time) > time_tolerance) begin
      fail($sformatf("pulse %0d starts at %.6g us, expected %.6g us", index + 1,
                     pulse_time[index] * 1e6, at_time * 1e6));
    end
  endtask

  // Check a release on a ramp from a start level
  task automatic expect_ramp_release(input int index, input real t_start, input real v_start,
                                     input real slew, input real v_final);
    real step, at_vdd;
    step = STEP_V / slew < STEP_T ? STEP_V / slew : STEP_T;
    at_vdd = vth + slew * t_rel < v_final ? vth + slew * t_rel : v_final;
    expect_release(index, t_start + (vth - v_start) / slew + t_rel, at_vdd,
                   2.0 * step + DELAY_TOLERANCE, 2.0 * slew * step);
  endtask

  // Check the release on the sine
  // The detector is armed until the supply first reaches vth, so the release
  // falls t_rel after that first crossing. A step of 10 ns moves the supply
  // by 2.6 mV at most.
  task automatic expect_sine_release(input real slew, input real v_final, input real amplitude,
                                     input real frequency);
    expect_release(0, first_trip + t_rel,
                   sine_supply(first_trip + t_rel, slew, v_final, amplitude, frequency), 1e-9,
                   5e-3);
  endtask

  // Check the pulse count on rst_lv
  task automatic expect_pulses_lv(input int count);
    if (high_lv) fail($sformatf("run ends inside rst_lv pulse %0d", pulses_lv));
    if (pulses_lv != count) fail($sformatf("%0d rst_lv pulses, expected %0d", pulses_lv, count));
    if (releases_lv != pulses_lv)
      fail($sformatf("%0d rst_lv releases for %0d pulses", releases_lv, pulses_lv));
  endtask

  // Check that rst_lv never rose
  task automatic expect_quiet_lv();
    if (rises_lv != 0)
      fail($sformatf("rst_lv rose %0d times, first at %.6g us", rises_lv, first_rise_lv * 1e6));
  endtask

  // Check the first rise of rst_lv, from any vdd_lv
  task automatic expect_first_rise_lv(input real at_time, input real time_tolerance);
    if (rises_lv == 0) fail("rst_lv never rose");
    else if (magnitude(first_rise_lv - at_time) > time_tolerance)
      fail($sformatf("rst_lv first rose at %.6g us, expected %.6g us", first_rise_lv * 1e6,
                     at_time * 1e6));
  endtask

  // Check the start of one pulse on rst_lv
  task automatic expect_pulse_start_lv(input int index, input real at_time,
                                       input real time_tolerance);
    if (index >= pulses_lv || index >= MOST) begin
      fail($sformatf("no rst_lv pulse %0d", index + 1));
    end else if (magnitude(pulse_time_lv[index] - at_time) > time_tolerance) begin
      fail($sformatf("rst_lv pulse %0d starts at %.6g us, expected %.6g us", index + 1,
                     pulse_time_lv[index] * 1e6, at_time * 1e6));
    end
  endtask

  // Check that one release of rst_lv follows that of rst by t_lv
  task automatic expect_release_lv(input int index);
    if (index >= releases_lv || index >= releases || index >= MOST) begin
      fail($sformatf("no rst_lv release %0d after an rst release", index + 1));
    end else if (magnitude(release_time_lv[index] - release_time[index] - t_lv) > DELAY_TOLERANCE) begin
      fail($sformatf("rst_lv release %0d %.6g ns after that of rst, expected %.6g ns", index + 1,
                     (release_time_lv[index] - release_time[index]) * 1e9, t_lv * 1e9));
    end
  endtask

  // Report the case
  task automatic report();
    string line;
    if (unknown || $isunknown(rst) || $isunknown(rst_lv)) fail("rst or rst_lv was X or Z");
    if (undriven_lv || (rst_lv === 1'b1 && vdd_lv <= v_drive_lv)) fail($sformatf("rst_lv high with vdd_lv at or below %.3g V", v_drive_lv));
    line = $sformatf("%-13s pulses %0d", NAME, pulses);
    for (int index = 0; index < releases && index < MOST; index++)
      line = {line, $sformatf(", release at %.3f us and %.4f V", release_time[index] * 1e6,
                              release_vdd[index])};
    if (rises_lv != 0) begin
      line = {line, $sformatf("; rst_lv pulses %0d", pulses_lv)};
      for (int index = 0; index < releases_lv && index < MOST; index++)
        line = {line, $sformatf(", release at %.3f us", release_time_lv[index] * 1e6)};
    end
    $display("%0s, %0s", line, failures == 0 ? "pass" : "FAIL");
  endtask

endmodule
