// Power-on reset model bench
`timescale 1ns / 1ps

module por_model_tb;

  localparam int CASES = 18;
  localparam real V_BOD = 1.9;
  localparam real T_BOD = 40e-6;
  localparam real V_FINAL = 3.3;
  localparam real V_DRIVE = 0.5;
  localparam real V_LV = 1.2;
  localparam real T_LV = 5e-9;
  localparam real T_LV_LONG = 60e-9;

  int finished;
  int passed;
  real t_start;
  real t_fall;
  real t_rise;

  por_probe #(.NAME("ramp_1vns")) ramp_1vns ();
  por_probe #(.NAME("ramp_1vus")) ramp_1vus ();
  por_probe #(.NAME("ramp_10vms")) ramp_10vms ();
  por_probe #(.NAME("ramp_0p25vms")) ramp_0p25vms ();
  por_probe #(.NAME("sine")) sine ();
  por_probe #(.NAME("collapse")) collapse ();
  por_probe #(.NAME("by_hand"), .vth(2.0), .t_rel(1e-6)) by_hand ();
  por_probe #(.NAME("cancel")) cancel ();
  // Switch the brown-out detector off in the re-arm cases, with v_bod at 0 V, because
  // each of their dips stays below the default v_bod for longer than t_bod.
  por_probe #(.NAME("dip_short"), .v_bod(0.0)) dip_short ();
  por_probe #(.NAME("dip_long"), .v_bod(0.0)) dip_long ();
  por_probe #(.NAME("dip_shallow"), .v_bod(0.0)) dip_shallow ();
  por_probe #(.NAME("bod_dip"), .v_bod(V_BOD), .t_bod(T_BOD)) bod_dip ();
  por_probe #(.NAME("bod_short"), .v_bod(V_BOD), .t_bod(T_BOD)) bod_short ();
  por_probe #(.NAME("bod_chatter"), .v_bod(V_BOD), .t_bod(T_BOD)) bod_chatter ();
  por_probe #(.NAME("lv_first")) lv_first ();
  por_probe #(.NAME("lv_late")) lv_late ();
  por_probe #(.NAME("lv_vdd_off")) lv_vdd_off ();
  por_probe #(.NAME("lv_bod"), .v_bod(V_BOD), .t_bod(T_BOD), .t_lv(T_LV_LONG)) lv_bod ();

  task automatic finish_case(input int case_failures);
    finished = finished + 1;
    if (case_failures == 0) passed = passed + 1;
  endtask

  initial begin
    // Power up at each ramp rate
    ramp_1vns.ramp(V_FINAL, 1e9);
    ramp_1vns.hold(2e-6);
    ramp_1vns.expect_pulses(1);
    ramp_1vns.expect_ramp_release(0, 0.0, 0.0, 1e9, V_FINAL);
    ramp_1vns.report();
    finish_case(ramp_1vns.failures);

    ramp_1vus.ramp(V_FINAL, 1e6);
    ramp_1vus.hold(5e-6);
    ramp_1vus.expect_pulses(1);
    ramp_1vus.expect_ramp_release(0, 0.0, 0.0, 1e6, V_FINAL);
    ramp_1vus.report();
    finish_case(ramp_1vus.failures);

    ramp_10vms.ramp(V_FINAL, 1e4);
    ramp_10vms.hold(50e-6);
    ramp_10vms.expect_pulses(1);
    ramp_10vms.expect_ramp_release(0, 0.0, 0.0, 1e4, V_FINAL);
    ramp_10vms.report();
    finish_case(ramp_10vms.failures);

    ramp_0p25vms.ramp(V_FINAL, 250.0);
    ramp_0p25vms.hold(50e-6);
    ramp_0p25vms.expect_pulses(1);
    ramp_0p25vms.expect_ramp_release(0, 0.0, 0.0, 250.0, V_FINAL);
    ramp_0p25vms.report();
    finish_case(ramp_0p25vms.failures);

    // Ride an 800 mVpp, 100 kHz sine on a 10 V/ms ramp
    sine.sine_ramp(1e4, V_FINAL, 0.4, 100e3, 630e-6, 10e-9);
    sine.expect_pulses(1);
    sine.expect_sine_release(1e4, V_FINAL, 0.4, 100e3);
    sine.report();
    finish_case(sine.failures);

    // Collapse and power up again
    collapse.ramp(V_FINAL, 1e4);
    collapse.hold(100e-6);
    collapse.ramp(0.0, 1e6);
    collapse.hold(50e-6);
    collapse.expect_ramp_release(0, 0.0, 0.0, 1e4, V_FINAL);
    t_start = collapse.now();
    collapse.ramp(V_FINAL, 1e4);
    collapse.hold(50e-6);
    collapse.expect_pulses(2);
    collapse.expect_ramp_release(1, t_start, 0.0, 1e4, V_FINAL);
    collapse.report();
    finish_case(collapse.failures);

    // Check a release worked out by hand
    // vth = 2.0 V and t_rel = 1 us on a 1 V/us ramp from 0 V: the detector
    // trips at 2.0 us and rst falls at 3.0 us, at VDD = 3.0 V. Twice or half
    // t_rel moves the release by 0.5 us or more, and the rising edge lies at
    // 1.0 us, all far outside 5 ns and 10 mV.
    by_hand.ramp(V_FINAL, 1e6);
    by_hand.hold(5e-6);
    by_hand.expect_pulses(1);
    by_hand.expect_release(0, 3.0e-6, 3.0, 5e-9, 10e-3);
    by_hand.report();
    finish_case(by_hand.failures);

    // Drop below v_hold before the release
    // The first trip is cancelled, so the one pulse ends t_rel after the second trip.
    cancel.ramp(V_FINAL, 1e9);
    cancel.hold(100e-9);
    cancel.ramp(0.0, 1e9);
    cancel.hold(400e-9);
    t_start = cancel.now();
    cancel.ramp(V_FINAL, 1e9);
    cancel.hold(2e-6);
    cancel.expect_pulses(1);
    cancel.expect_ramp_release(0, t_start, 0.0, 1e9, V_FINAL);
    cancel.report();
    finish_case(cancel.failures);

    // Dip to 0.45 V for less than t_rearm
    dip_short.ramp(V_FINAL, 1e4);
    dip_short.hold(50e-6);
    dip_short.ramp(0.45, 1e6);
    dip_short.hold(50e-6);
    dip_short.ramp(V_FINAL, 1e4);
    dip_short.hold(50e-6);
    dip_short.expect_pulses(1);
    dip_short.expect_ramp_release(0, 0.0, 0.0, 1e4, V_FINAL);
    dip_short.report();
    finish_case(dip_short.failures);

    // Dip to 0.45 V for more than t_rearm
    dip_long.ramp(V_FINAL, 1e4);
    dip_long.hold(50e-6);
    dip_long.ramp(0.45, 1e6);
    dip_long.hold(150e-6);
    t_start = dip_long.now();
    dip_long.ramp(V_FINAL, 1e4);
    dip_long.hold(50e-6);
    dip_long.expect_pulses(2);
    dip_long.expect_ramp_release(0, 0.0, 0.0, 1e4, V_FINAL);
    dip_long.expect_ramp_release(1, t_start, 0.45, 1e4, V_FINAL);
    dip_long.report();
    finish_case(dip_long.failures);

    // Dip to 0.8 V, above v_rearm, for twice t_rearm
    dip_shallow.ramp(V_FINAL, 1e4);
    dip_shallow.hold(50e-6);
    dip_shallow.ramp(0.8, 1e6);
    dip_shallow.hold(200e-6);
    dip_shallow.ramp(V_FINAL, 1e4);
    dip_shallow.hold(50e-6);
    dip_shallow.expect_pulses(1);
    dip_shallow.expect_ramp_release(0, 0.0, 0.0, 1e4, V_FINAL);
    dip_shallow.report();
    finish_case(dip_shallow.failures);

    // Brown out to 1.5 V for longer than t_bod
    // VDD falls at 1 V/us from 380 us and passes 1.9 V at 381.4 us, so rst rises again
    // at 421.4 us. Twice or half t_bod moves that by 20 us, far outside 5 ns.
    bod_dip.ramp(V_FINAL, 1e4);
    bod_dip.hold(50e-6);
    bod_dip.ramp(1.5, 1e6);
    bod_dip.hold(100e-6);
    t_start = bod_dip.now();
    bod_dip.ramp(V_FINAL, 1e4);
    bod_dip.hold(50e-6);
    bod_dip.expect_pulses(2);
    bod_dip.expect_ramp_release(0, 0.0, 0.0, 1e4, V_FINAL);
    bod_dip.expect_pulse_start(1, 421.4e-6, 5e-9);
    bod_dip.expect_ramp_release(1, t_start, 1.5, 1e4, V_FINAL);
    bod_dip.report();
    finish_case(bod_dip.failures);

    // Brown out to 1.5 V for 38.8 us, just short of t_bod
    bod_short.ramp(V_FINAL, 1e4);
    bod_short.hold(50e-6);
    bod_short.ramp(1.5, 1e6);
    bod_short.hold(38e-6);
    bod_short.ramp(V_FINAL, 1e6);
    bod_short.hold(50e-6);
    bod_short.expect_pulses(1);
    bod_short.expect_ramp_release(0, 0.0, 0.0, 1e4, V_FINAL);
    bod_short.report();
    finish_case(bod_short.failures);

    // Cross v_bod five times, each time for 25.55 us
    // The supply comes back only to 2.05 V, below vth, for 3.3 us between stays, so the
    // timer of the first stay runs out inside the second one.
    bod_chatter.ramp(V_FINAL, 1e4);
    bod_chatter.hold(50e-6);
    repeat (5) begin
      bod_chatter.ramp(1.5, 1e6);
      bod_chatter.hold(25e-6);
      bod_chatter.ramp(2.05, 1e6);
      bod_chatter.hold(3e-6);
    end
    bod_chatter.ramp(V_FINAL, 1e4);
    bod_chatter.hold(50e-6);
    bod_chatter.expect_pulses(1);
    bod_chatter.expect_ramp_release(0, 0.0, 0.0, 1e4, V_FINAL);
    bod_chatter.report();
    finish_case(bod_chatter.failures);

    // Bring vdd_lv up first, then VDD
    // rst_lv rises as vdd_lv passes v_drive_lv at 0.5 us, is counted from 1.0 V at
    // 1.0 us, and holds while VDD rises until t_lv after the release of rst.
    lv_first.ramp_lv(V_LV, 1e6);
    lv_first.hold(1e-6);
    t_start = lv_first.now();
    lv_first.ramp(V_FINAL, 1e6);
    lv_first.hold(5e-6);
    lv_first.expect_pulses(1);
    lv_first.expect_ramp_release(0, t_start, 0.0, 1e6, V_FINAL);
    lv_first.expect_pulses_lv(1);
    lv_first.expect_first_rise_lv(0.5e-6, 2e-9);
    lv_first.expect_pulse_start_lv(0, 1.0e-6, 2e-9);
    lv_first.expect_release_lv(0);
    lv_first.report();
    finish_case(lv_first.failures);

    // Bring VDD up and release it, then vdd_lv
    // The macro does not watch vdd_lv, so rst_lv never rises.
    lv_late.ramp(V_FINAL, 1e4);
    lv_late.hold(50e-6);
    lv_late.ramp_lv(V_LV, 1e6);
    lv_late.hold(10e-6);
    lv_late.expect_pulses(1);
    lv_late.expect_ramp_release(0, 0.0, 0.0, 1e4, V_FINAL);
    lv_late.expect_pulses_lv(0);
    lv_late.expect_quiet_lv();
    lv_late.report();
    finish_case(lv_late.failures);

    // Switch VDD off and on again under vdd_lv
    // VDD falls at 1 V/us and passes v_drive 2.8 us after the fall starts, so rst_lv
    // rises t_lv later, and falls t_lv after the second release of rst.
    lv_vdd_off.ramp_lv(V_LV, 1e6);
    lv_vdd_off.hold(1e-6);
    t_start = lv_vdd_off.now();
    lv_vdd_off.ramp(V_FINAL, 1e4);
    lv_vdd_off.hold(50e-6);
    t_fall = lv_vdd_off.now();
    lv_vdd_off.ramp(0.0, 1e6);
    lv_vdd_off.hold(50e-6);
    t_rise = lv_vdd_off.now();
    lv_vdd_off.ramp(V_FINAL, 1e4);
    lv_vdd_off.hold(50e-6);
    lv_vdd_off.expect_pulses(2);
    lv_vdd_off.expect_ramp_release(0, t_start, 0.0, 1e4, V_FINAL);
    lv_vdd_off.expect_ramp_release(1, t_rise, 0.0, 1e4, V_FINAL);
    lv_vdd_off.expect_pulses_lv(2);
    lv_vdd_off.expect_pulse_start_lv(1, t_fall + (V_FINAL - V_DRIVE) / 1e6 + T_LV, 2e-9);
    lv_vdd_off.expect_release_lv(0);
    lv_vdd_off.expect_release_lv(1);
    lv_vdd_off.report();
    finish_case(lv_vdd_off.failures);

    // Brown out to 1.5 V under vdd_lv, with t_lv at 60 ns
    // As in bod_dip, rst rises again 1.4 us plus t_bod after the fall starts, and rst_lv
    // follows 60 ns later. The default t_lv of 5 ns would be 55 ns early.
    lv_bod.ramp_lv(V_LV, 1e6);
    lv_bod.hold(1e-6);
    t_start = lv_bod.now();
    lv_bod.ramp(V_FINAL, 1e4);
    lv_bod.hold(50e-6);
    t_fall = lv_bod.now();
    lv_bod.ramp(1.5, 1e6);
    lv_bod.hold(100e-6);
    t_rise = lv_bod.now();
    lv_bod.ramp(V_FINAL, 1e4);
    lv_bod.hold(50e-6);
    lv_bod.expect_pulses(2);
    lv_bod.expect_ramp_release(0, t_start, 0.0, 1e4, V_FINAL);
    lv_bod.expect_pulse_start(1, t_fall + (V_FINAL - V_BOD) / 1e6 + T_BOD, 5e-9);
    lv_bod.expect_ramp_release(1, t_rise, 1.5, 1e4, V_FINAL);
    lv_bod.expect_pulses_lv(2);
    lv_bod.expect_pulse_start_lv(1, t_fall + (V_FINAL - V_BOD) / 1e6 + T_BOD + T_LV_LONG, 5e-9);
    lv_bod.expect_release_lv(0);
    lv_bod.expect_release_lv(1);
    lv_bod.report();
    finish_case(lv_bod.failures);

    // Count the cases
    if (finished != CASES) $display("por_model_tb: FAIL %0d of %0d cases finished", finished, CASES);
    $display("model: %0d passed, %0d failed", passed, CASES - passed);
    if (passed != CASES) $fatal(1, "por_model_tb: FAIL");
    $display("por_model_tb: PASS");
    $finish;
  end

endmodule
