Power-on reset macro por
========================

The macro ``por`` holds its active-high output RST at the supply while VDD rises, and
releases it once, at a supply level between 1.4 V and 2.7 V. It serves a 3.3 V supply of a
power-management chip on IHP SG13G2 that settles between 3.0 V and 3.6 V, for ramps from
1 V/ns to 0.25 V/ms and from -40 C to 125 C. It needs no capacitor, no bias and no clock,
and it has no trim. After the release it keeps watching the supply, and it asserts RST
again once VDD has stayed below a lower brown-out level V_bod for the brown-out delay t_bod.

A three-device stack (P1, P2 and M6) across the supply sets the trip point. M5 mirrors the
stack current into the rhigh load R3, so that the detector node X falls once VDD exceeds
about three device drops. A starved chain of 24 PMOS devices then charges the slow node
before the output stage releases RST, which sets the pulse width on a fast ramp.

Once RST is released, the stack is not cut off but stays on a small foot bias, and M5 then
needs only a fraction of the stack current of the trip to hold X low. X therefore rises
again only at V_bod, which the same three device drops set at a smaller current, so V_bod
follows the release threshold V_rel over process and temperature with a hysteresis
V_rel - V_bod. A rising X starts a slow assert path on the slow node, so RST is asserted
only if VDD stays below V_bod for t_bod. The buffer stage after the slow node has
hysteresis: once released, it flips back only where the assert path has taken the slow
node below a level that does not follow the supply. Troughs of supply noise and short dips
give no second pulse, and after a brown-out RST is released at V_rel on the next rise, as
on power-up.

.. image:: por_layout.png
   :width: 45%

Ports
-----

==========  =========  ==========================================  ===================================================================
Port        Direction  Level                                       Notes
==========  =========  ==========================================  ===================================================================
``vdd``     supply     0 V to 3.6 V, settled at 3.0 V to 3.6 V     the supply that is watched and that powers the macro
``vss``     ground     0 V                                         ties the substrate; shared by both outputs
``rst``     output     VDD during reset, 0 V after release         active high, drives 1 pF
``vdd_lv``  supply     1.2 V core supply, 1.08 V to 1.32 V         powers RST_LV only; not watched, must be up before RST is released
``rst_lv``  output     VDD_LV during reset, 0 V after release      active high, drives 1 pF, asserted while VDD is absent
==========  =========  ==========================================  ===================================================================

RST is driven from the supply itself, so while VDD is still low RST can be no higher than
VDD. Every figure below counts a reset pulse where RST crosses VDD/2 with VDD at 1.0 V or
more. Keep the logic that RST resets on the same supply. For logic on the 1.2 V core supply,
use RST_LV, which the macro level-shifts for you (see Low-voltage output).

Operating conditions
--------------------

===========================  ===================  ======================================
Condition                    Range                Notes
===========================  ===================  ======================================
Settled supply               3.0 V to 3.6 V       every device is a 3.3 V sg13_hv device
Supply ramp, 0 V to settled  1 V/ns to 0.25 V/ms  characterised down to 0.1 V/ms
Core supply VDD_LV           1.08 V to 1.32 V     up before RST is released
Junction temperature         -40 C to 125 C
Load on RST and on RST_LV    0 pF to 1 pF         one pulse at 1 V/ns with no load as well
===========================  ===================  ======================================

Electrical characteristics
--------------------------

The figures come from ngspice on the netlist extracted from the drawn layout, at the
corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, rhigh at its lowest sheet resistance) and
ff_hot (3.6 V, 125 C, rhigh at its highest), without mismatch unless the row says so.
The minimum and maximum are taken over those three corners and, for the two rows that the
temperature sweep covers, over -40 C to 125 C at tt as well. The limit column gives the
specification's limit, or the design's own target where it is marked own. The last column
names the record under runs/ that holds the run.

@characteristics@

@temperature_slope@ The three device drops of the stack fall as the devices warm
up. The corners ss_cold and ff_hot pair that temperature shift with the opposite sheet
resistance of R3, so they bound the window.
The untrimmed spread of a single die adds the mismatch sigma on top.

Release threshold against ramp rate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On a slow ramp RST is released at the trip level plus the ramp rate times the buffer delay,
so the release threshold barely moves from 0.1 V/ms to 10 V/ms. At 1 V/us and faster, the
supply has settled before the starved chain lets go, and RST is released at the settled
supply after the pulse width.

@threshold_ramp@

.. image:: threshold_ramp.png
   :width: 70%

Pulse width against ramp rate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pulse width is counted from VDD = 1.0 V, where RST is first read, up to the release.
On a fast ramp it is the buffer delay, for which the specification asks at least 200 ns.

@width_ramp@

.. image:: width_ramp.png
   :width: 70%

Temperature
~~~~~~~~~~~

@temperature@

.. image:: threshold_temp.png
   :width: 70%

Brown-out detection
-------------------

After the release the detector keeps watching the supply. Once VDD has stayed below V_bod
for t_bod, RST is asserted, and it is released again on the next rise through V_rel, as on
power-up. A dip that returns above V_bod sooner gives no pulse.

The table gives, at each corner, V_rel on a 10 V/ms ramp and V_bod on a fall at 0.25 V/ms
to 0.9 V (bench brownout_slow), and their difference. t_bod comes from a 300 us dip to
1.1 V with 1 V/us edges (bench brownout) and is counted from VDD falling through V_rel to
RST rising through VDD/2. The last column gives the pulse count of that dip.

@brown_out@

The standing supply current after release is @standing_current@ uA at 3.3 V, 27 C and tt
(bench idle on the extracted layout, runs/characteristics.txt). It includes the foot bias
of the stack, which flows for as long as RST is released.

Dip immunity
~~~~~~~~~~~~

A dip asserts RST only if it is both deep and long enough. Each point of the plot is the
shortest time at that floor that gives a second reset pulse, for a dip from the settled
supply with 1 V/us edges, and the next shorter time on the grid gives none.

.. image:: brownout_dip.png
   :width: 70%

@brown_out_dips@

A floor without a second pulse at the longest time lies above V_bod at that corner, except
the floor of 0.5 V at ss_cold. A cell reads not run where the sweep added a floor between
two others at another corner only. Down to a floor of 0.5 V a dip needs 22 us or more to
assert RST, and at 0.8 V or more it needs 39 us or more. At ss_cold the deepest floors hold
the released state longest: a dip to 0.6 V asserts RST only after 330 us, and a dip to
0.5 V gives no second pulse up to 390 us, because in the cold nothing discharges the slow
node at that supply. A collapse to 0 V re-arms the macro (see below), so treat a supply that
stays near 0.5 V for longer than that as a power cycle that needs to reach 0 V.

Supply noise, collapse and re-arm
---------------------------------

Once released, RST stays low through supply noise as long as VDD does not stay below V_bod
for t_bod. Each trough of the 800 mVpp, 100 kHz sine stays below V_bod for less than the
10 us period of the sine, which is shorter than t_bod, so the sine gives one pulse. A
collapse to 0 V and a slow power cycle give a new pulse on the next power-up. A deep dip
can give a second pulse sooner than t_bod. The real-number model describes this with one
level: once VDD has stayed below v_rearm for t_rearm, it gives a second pulse on the next
rise. v_hold is 0 V at every corner, because a dip to 0 V with 1 V/us edges and no time at
the floor leaves the macro released. The table gives the pulse count under the sine on a
10 V/ms ramp, after 50 us at 0 V, and through a slow power cycle, with v_hold and v_rearm
at each corner.

@supply_events@

A short dip with fast edges can also give a second pulse. The table gives, for a 2 us dip
from the settled supply after power-up, the highest dip level that still gives a second
pulse, with both edges at 1 V/ns and at 1 V/us. Shallower dips give none.

@supply_dips@

Low-voltage output
------------------

RST_LV carries the reset into the 1.2 V core domain. It swings between 0 V and VDD_LV, is
active high like RST and drives 1 pF from an sg13_lv output stage. A latch on VDD_LV holds
its state, and the detector sets and clears it through thick-gate inputs, so RST_LV is
released a few nanoseconds after RST. RST_LV is asserted whenever the feedback node FB of
the detector is low, as it is during reset. A weak thick-gate pull on the VDD_LV side
keeps it so while VDD is absent, when neither input can drive.

Every figure below counts a reset pulse where RST_LV crosses VDD_LV/2, with VDD_LV at 1.0 V
or more. The levels are given as RST_LV/VDD_LV: 1 means RST_LV sits at VDD_LV, 0 at 0 V.

@low_voltage@

The two current rows are budgeted at tt alone. The node extremes cover the two latch nodes and RST_LV, below 0 V and above VDD_LV, while VDD
rises at 1 V/ns with VDD_LV already up.

Supply order
~~~~~~~~~~~~

The macro does not watch VDD_LV. Bring VDD_LV up before RST is released: on a slow ramp
before VDD reaches the release threshold, on a fast one within the pulse width. RST_LV is
then asserted until RST is released. If VDD_LV comes up after RST has
been released, RST_LV stays low: the core logic then gets no reset pulse from the macro,
and you must reset it by other means. The row with VDD_LV up at 1 V/us after the release
shows this case, with no pulse and RST_LV near 0 V.

Loss of VDD
~~~~~~~~~~~

If VDD is lost while VDD_LV stays up, the default pull asserts RST_LV, and RST_LV stays
asserted for as long as VDD is absent, so the core logic is held in reset. The row with
VDD lost gives the lowest RST_LV/VDD_LV from 1 us after VDD has fallen below 0.1 V, the
time the default pull is given to act. When VDD returns, the macro starts as in the
power-up rows above, with VDD_LV already up.

Simulating the macro
--------------------

The figures of this datasheet come from ngspice with the kit's corner libraries and its
compiled PSP models, with ``method=gear reltol=1e-4 trtol=1``. The benches drive the
supply from a source through 1 ohm and put 10 pF from vdd to vss, which stands for the
supply net of the chip around the macro. Most of them cap the time step, at 20 ns to 1 us,
the brown-out, dip and re-arm decks tighten reltol to 1e-5, and the slow power cycle
shunts every node with 1 Tohm. These settings are there because the regenerative edges of
the detector are fast and several inner nodes float between two devices that are off once
RST is released, and without them ngspice stopped with 'timestep too small' in a few runs
of each kind. Use the same settings, or at least the supply capacitance and a step cap,
when you simulate the macro in a chip netlist.

A plain deck, with the supply from a source through 1 ohm, no capacitance on vdd, no step
cap and no option beyond the ones above (bench ``droop``: a droop toward 1.1 V with a 0.5
ms time constant), runs through at tt, ss_cold and ff_hot on the extracted netlist and
gives its two reset pulses. A droop toward 1.0 V in such a deck stopped with 'timestep too
small' at tt on the extracted netlist in the design review (BL4) and has not been run
again.

Real-number model
-----------------

``model/por_model.sv`` is a timed real-number model of the macro for chip simulations. It
reads both supplies, ``vdd`` and ``vdd_lv``, as ``real`` and drives ``rst`` and ``rst_lv``
as ``logic``, which is never X or Z.

==============  ======  =====================================================================
Parameter       Unit    Meaning
==============  ======  =====================================================================
``vth``         V       supply level at which the detector trips
``t_rel``       s       delay from the trip to the release
``v_hold``      V       the released state is lost below this supply
``v_rearm``     V       a supply below this level for t_rearm re-arms the next power-up
``t_rearm``     s       see v_rearm
``v_bod``       V       after the release, a supply below this level for t_bod asserts RST again
``t_bod``       s       see v_bod
``v_drive``     V       below this supply the output does not drive and reads low
``t_lv``        s       delay from RST to RST_LV, on both edges
``v_drive_lv``  V       below this core supply RST_LV does not drive and reads low
==============  ======  =====================================================================

The model follows these rules. RST follows VDD (reads 1) while VDD is above v_drive and
the macro is not released. The detector trips when VDD rises through vth, and RST is
released t_rel later, so a slow ramp releases at vth plus the ramp rate times t_rel and a
fast one gives a pulse of about t_rel. A fall below v_hold before the release cancels it.
Once released, RST stays low until VDD stays below v_bod for t_bod, falls below v_hold, or
stays below v_rearm for t_rearm. RST then follows VDD again, and the next rise through vth
releases it as on power-up. RST_LV reads 1 while VDD_LV is above v_drive_lv, except once
RST has been released with VDD above v_drive: it then reads 0 from t_lv after the release,
and reads 1 again t_lv after RST is asserted or VDD falls below v_drive. A state of RST
shorter than t_lv does not reach RST_LV. The model does not watch VDD_LV, so a rise of
VDD_LV after the release leaves RST_LV at 0, as in the transistors.

The bench ``model`` of signoff/por.toml takes the parameters from the extracted transistors
at each corner. vth is the release on a 10 V/ms ramp less 10 V/ms times t_rel, and t_rel is
the delay from VDD crossing vth to the release on a 1 V/ns ramp. v_hold and v_rearm lie
midway between the lowest dip level that left RST released and the highest one that
re-armed it, in steps of 50 mV, or at 0 V when no dip down to 0 V re-armed it. For v_hold
the supply falls and returns at 1 V/us with no dwell. For v_rearm it falls at 1 V/us, stays
100 us and returns at 10 V/ms, as in the re-arm bench, because at ss_cold a faster return
re-arms the macro from a higher dip. v_bod is the supply at which RST rises on a fall at
1 V/ms to 0.9 V, raised by 1 V/ms times t_bod, because the supply goes on falling while the
delay runs. t_bod is the delay from VDD falling through v_bod to the rise of RST in a
300 us dip to 1.1 V with 1 V/us edges. v_bod therefore need not equal the V_bod of the
brown-out table, which is the supply at which RST rises on the 0.25 V/ms fall.
The bench then runs the model in Icarus and the transistors on the same 1 V/ms
ramp, and compares the two releases. The specification holds that error to 0.1 V at tt.
v_drive is not characterised, because no pulse is counted below VDD = 1.0 V. Nor are t_lv and
v_drive_lv, which the bench does not measure. The default of t_lv, 5 ns, is rounded from the
release of RST_LV after RST at tt in the low-voltage table (2 ns to 5 ns over the corners).
v_drive_lv keeps its default of 0.5 V, because no pulse on RST_LV is counted below
VDD_LV = 1.0 V.

@model@

The model does not reproduce the longer delay at 1 V/us, where the transistors release
later than t_rel after the trip (see the pulse width table). Nor does it follow dips with
edges faster than 1 V/us, because v_hold comes from dips with 1 V/us edges, so it gives no
second pulse for the fast dips of the dip table. Nor does it re-arm after a collapse to 0 V
that keeps VDD below v_rearm for less than t_rearm, such as 50 us at 0 V with 1 V/us edges,
while the transistors re-arm after a 2 us dip to 0 V with 1 V/us edges (see the table of
2 us dips). It also asserts RST after the same t_bod below v_bod at any floor, and re-arms
below v_rearm after t_rearm at any floor, while in the transistors the shortest dip that
asserts RST depends on the floor, and at ss_cold a dip to 0.5 V asserts none up to 390 us
(see the dip immunity table). Use the transistors for those cases.

Using the model
~~~~~~~~~~~~~~~

Instantiate ``por_model`` with the parameters of the corner that you simulate, drive
``vdd`` and ``vdd_lv`` from ``real`` supplies in your testbench, and connect ``rst`` and
``rst_lv`` to the resets of your logic. The model uses ``timescale 1ns / 1ps``. With Icarus Verilog:

.. code-block:: sh

   iverilog -g2012 -o build/tb.vvp model/por_model.sv your_tb.sv
   vvp -n build/tb.vvp

With Verilator 5:

.. code-block:: sh

   verilator --binary --timing --top-module your_tb model/por_model.sv your_tb.sv
   obj_dir/Vyour_tb

An instance at ff_hot, for example, is

.. code-block:: systemverilog

   por_model #(.vth(@ff_hot_vth@), .t_rel(@ff_hot_t_rel@), .v_hold(@ff_hot_v_hold@),
               .v_rearm(@ff_hot_v_rearm@), .t_rearm(@ff_hot_t_rearm@),
               .v_bod(@ff_hot_v_bod@), .t_bod(@ff_hot_t_bod@))
       u_por (.vdd(vdd), .rst(rst), .vdd_lv(vdd_lv), .rst_lv(rst_lv));

``make model-test`` runs the model's own testbench (model/tb/) in both simulators: the four
ramps of the specification, the supply sine, a collapse and second power-up, dips above and
below the re-arm level, brown-outs longer and shorter than t_bod, a supply that crosses
v_bod five times, and a release worked out by hand.

Layout
------

@layout@

The macro is drawn with the kit's PCells only and has its own substrate ties, so it can be
placed in any free space of the 3.3 V domain. Every pin reaches the bottom edge of the
cell: vdd and vss on Metal3, and rst, vdd_lv and rst_lv on Metal2, each with its label in
the top cell. Route VDD_LV and RST_LV to the core domain from there.

Views
-----

=================  =====================  ====================================================
View               File                   Notes
=================  =====================  ====================================================
Layout             build/gds/por.gds      built by ``make gds``; top cell ``por``
SPICE netlist      cells/por.spice        ``.subckt por vdd vss rst vdd_lv rst_lv``, with the
                                          cells it includes from cells/
Real-number model  model/por_model.sv     see Real-number model
Abstract           build/lef/por.lef      built from the GDS with Magic by ``make lef``
Symbol             xschem/por.sym         for xschem; xschem/por_top.sch instantiates it
=================  =====================  ====================================================

Records
-------

Each table above names the record under runs/ that holds its runs. The records were made
as follows.

@records@
