// Power-on reset model
`timescale 1ns / 1ps

module por_model #(
    // Defaults: the model bench on the extracted layout at tt, runs/characteristics.txt
    parameter real vth = 2.146,       // supply level at which the detector trips, V
    parameter real t_rel = 738e-9,    // buffer delay from trip to release, s
    parameter real v_hold = 0.0,      // a released latch is lost below this supply, V
    parameter real v_rearm = 0.975,   // a supply below this level for t_rearm re-arms, V
    parameter real t_rearm = 100e-6,  // time below v_rearm that re-arms, s
    parameter real v_drive = 0.5,     // below this supply the output does not drive and reads low, V
    parameter real v_bod = 1.995,     // after release, a supply below this level for t_bod re-asserts rst, V
    parameter real t_bod = 75e-6,     // time below v_bod that re-asserts rst, s
    parameter real t_lv = 5e-9,       // delay from rst to rst_lv, both edges, s
    parameter real v_drive_lv = 0.5   // below this core supply rst_lv does not drive and reads low, V
) (
    input  real  vdd,
    output logic rst,
    input  real  vdd_lv,
    output logic rst_lv
);

  localparam real NS = 1e9;

  bit released;
  bit pending;
  bit above_rearm;
  bit driven;
  bit above_bod;
  real vdd_last;
  int unsigned trips;
  int unsigned dips;
  int unsigned sags;
  bit deasserted;
  bit deasserted_lv;
  int unsigned shifts;

  // Release t_rel after the trip
  // A release whose trip was cancelled, or that a newer trip has replaced,
  // carries an old count and is dropped.
  task automatic release_after(input int unsigned trip);
    #(t_rel * NS);
    if (pending && trip == trips) begin
      released = 1'b1;
      pending = 1'b0;
      rst = 1'b0;
    end
  endtask

  // Re-arm after t_rearm below v_rearm
  // The count moves at every crossing of v_rearm, so a timer that still
  // matches it means the supply has stayed below the whole time.
  task automatic rearm_after(input int unsigned dip);
    #(t_rearm * NS);
    if (dip == dips && !above_rearm) begin
      released = 1'b0;
      pending = 1'b0;
      rst = driven;
    end
  endtask

  // Re-assert after t_bod below v_bod
  // As for the re-arm, the count moves at every crossing of v_bod.
  task automatic brown_out_after(input int unsigned sag);
    #(t_bod * NS);
    if (sag == sags && !above_bod) begin
      released = 1'b0;
      rst = driven;
    end
  endtask

  // Shift the release t_lv later
  // As for the other timers, a newer change drops an older shift, so a state shorter
  // than t_lv never reaches rst_lv.
  task automatic shift_after(input int unsigned shift);
    #(t_lv * NS);
    if (shift == shifts) deasserted_lv = deasserted;
  endtask

  // Follow the supply
  // Keep the state two-valued and read vdd before the first wait, so that rst is
  // driven from time zero and a supply that is already up then still trips.
  // A timer forked here copies its count when it starts, before vdd can move again.
  always begin
    // Lose the latch below v_hold
    if (vdd < v_hold) begin
      released = 1'b0;
      pending = 1'b0;
    end

    // Time each stay below v_rearm
    if ((vdd >= v_rearm) != above_rearm) begin
      above_rearm = vdd >= v_rearm;
      dips = dips + 1;
      if (!above_rearm)
        fork
          rearm_after(dips);
        join_none
    end

    // Time each stay below v_bod
    if ((vdd >= v_bod) != above_bod) begin
      above_bod = vdd >= v_bod;
      sags = sags + 1;
      if (!above_bod)
        fork
          brown_out_after(sags);
        join_none
    end

    // Trip on the rising crossing of vth
    if (!released && !pending && vdd_last < vth && vdd >= vth) begin
      pending = 1'b1;
      trips = trips + 1;
      fork
        release_after(trips);
      join_none
    end

    // Drive rst while the latch is clear
    vdd_last = vdd;
    driven = vdd > v_drive;
    rst = driven && !released;
    @(vdd);
  end

  // Follow rst on the core supply
  //   deasserted(t) = released(t) && vdd(t) > v_drive
  //   rst_lv(t)     = vdd_lv(t) > v_drive_lv && !deasserted(t - t_lv)
  // The default pull on the vdd_lv side holds rst_lv asserted until the release, and
  // again whenever VDD cannot drive. The macro does not watch vdd_lv, so a rise of
  // vdd_lv after the release leaves rst_lv low.
  always begin
    if ((released && driven) != deasserted) begin
      deasserted = released && driven;
      shifts = shifts + 1;
      fork
        shift_after(shifts);
      join_none
    end
    rst_lv = vdd_lv > v_drive_lv && !deasserted_lv;
    @(released, driven, vdd_lv, deasserted_lv);
  end

endmodule
