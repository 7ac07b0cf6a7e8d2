// Power-on reset model ramp
`timescale 1ns / 1ps

module por_model_ramp #(
    parameter real vth = 2.15,        // supply level at which the detector trips, V
    parameter real t_rel = 740e-9,    // buffer delay from trip to release, s
    parameter real v_hold = 0.3,      // a released latch is lost below this supply, V
    parameter real v_rearm = 0.6,     // a supply below this level for t_rearm re-arms, V
    parameter real t_rearm = 100e-6,  // time below v_rearm that re-arms, s
    parameter real v_drive = 0.5,     // below this supply the output does not drive and reads low, V
    parameter real v_bod = vth - 0.2, // after release, a supply below this level for t_bod re-asserts rst, V
    parameter real t_bod = 50e-6,     // time below v_bod that re-asserts rst, s
    parameter real t_lv = 5e-9,       // delay from rst to rst_lv, both edges, s
    parameter real v_drive_lv = 0.5,  // below this core supply rst_lv does not drive and reads low, V
    parameter real slew = 1e3,        // supply ramp rate, V/s
    parameter real v_final = 3.3      // supply level after the ramp, V
);

  localparam real NS = 1e9;
  localparam real STEP_V = 1e-3;
  localparam real STEP_T = 100e-9;

  real vdd;
  logic rst;
  // Leave the core supply off; this bench reports rst alone
  real vdd_lv = 0.0;
  logic rst_lv;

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

  // Report the first release
  initial begin
    wait (rst == 1'b1);
    @(negedge rst);
    $display("release_vdd = %.7g", vdd);
    $display("release_time = %.7g", $realtime / NS);
    $finish(0);
  end

  // Ramp from 0 V and hold
  // Steps of 1 mV, or of 100 ns on slow ramps, keep the staircase within 1 mV of the ramp.
  initial begin
    real duration, step, at;
    int steps;
    $display("por_model_ramp: vth %.4g V, t_rel %.4g s, slew %.4g V/s to %.4g V", vth, t_rel, slew,
             v_final);
    if (slew <= 0.0 || v_final <= 0.0) $fatal(1, "por_model_ramp: slew and v_final must be positive");

    duration = v_final / slew;
    step = STEP_V / slew < STEP_T ? STEP_V / slew : STEP_T;
    steps = int'($ceil(duration / step));
    for (int k = 1; k <= steps; k++) begin
      at = duration * NS * k / steps;
      if (at > $realtime) #(at - $realtime);
      vdd = v_final * k / steps;
    end

    #((2.0 * t_rel + 10e-6) * NS);
    $fatal(1, "por_model_ramp: no release by %.6g s, VDD %.4g V", $realtime / NS, vdd);
  end

endmodule
