Design notes
============

Each entry is a failure met while the macro was designed, with its cause and the fix.
Figures come from schematic runs with estimated wire loads.

Trip point too high in the first cut
------------------------------------

With P1, P2, M6 and M5 all 2 um by 2 um, the reset released at 2.32 V at 1 V/ms and tt,
0.2 V above the 2.10 V target. The stack carries about 0.3 uA at the trip, so each of the
three drops sits near threshold. Widening every device of the trip path to 4 um by 1 um
(with M5 two units of M6) overshot to 1.88 V. With 4 um by 1.5 um and a 1:1 mirror the trip was 2.10 V at
10 V/ms and tt, but only 1.47 V at ff_hot (0.25 V/ms) against 2.50 V at ss_cold, so the
low end kept 70 mV of the window. The fix is 4 um by 1.75 um for P1, P2, M6 and M5, which
moves the three corners up by about 35 mV (2.13 V at tt, 2.54 V at ss_cold and 1.51 V at
ff_hot) and keeps 7 um2 of gate in each device for matching. The spread between ss_cold
and ff_hot is 1.03 V, so the ff_hot target of 1.55 V is missed by 40 mV while the ss_cold
target of 2.55 V is met.

Long release switch drove its drain below ground
------------------------------------------------

The first starved pull-up was a series chain of 0.3 um by 10 um PMOS devices whose top
device was switched by X. When X fell, the channel charge of that long switch was drawn
from its drain, a small internal node, which went to -6.5 V in the quasi-static model.
The switch is now a short 0.3 um by 0.4 um device, and the long devices below it are
always on.

Transient stalls at the trip
----------------------------

With twelve or more long chain devices in one n-well on vdd, ngspice stopped at the trip
with "timestep too small" (trouble with node vdd). Eleven of 40 mismatch samples at
10 V/ms failed, and the failing point moved with every change of the solver options, so
options were no fix. A chain of eight devices passed at typical but not in mismatch. With
each chain device in an n-well tied to its own source, none of the 40 samples failed,
with sixteen devices too. The chain is now twelve devices in pairs, each pair in an
n-well tied to its top source, which removes most of the reverse body bias and halves the
number of wells.

Release delay too short
-----------------------

With the wells off vdd the chain carries more current, and eight devices into 88 fF gave
a release delay of 0.39 us at tt against the 1 us target. Twelve devices into 50 um2 of
NMOS gate (about 0.2 pF once inverted) give 1.17 us at tt, 1.0 us at ss_cold and 1.44 us
at ff_hot.

X lagged VDD at 1 V/ns
----------------------

A 4 um by 4 um PMOS from X to vdd gave an x_lag of 0.66 V at tt, above the 0.4 V target.
A PMOS with its gate on X and its channel and well on vdd sits at zero bias while X
follows VDD, where its capacitance is only about 40% of the oxide capacitance
(1.9 fF/um2). The coupling device is now 8 um by 7 um, and the gates on X that load it to
vss (the cut device and the pull-down of the slow node) were made smaller.

Two reset pulses without the keeper
-----------------------------------

With the keeper of the slow node left out, the glitch bench at ff_hot gives two reset
pulses at two of twelve sine phases. The detector trips near 1.5 V on a sine peak, the
slow node crosses the threshold of the second stage in the following trough, and the
next peak raises that threshold above the slow node again. The keeper, a weak PMOS from
vdd to the slow node gated by the second stage, makes the first crossing regenerate. The
glitch bench now runs at twelve phases, and a planted fault removes the keeper.

Trough count read an undriven output
------------------------------------

The glitch phase bench was first counted down to VDD = 0.6 V, so that a release inside a
sine trough is not missed. At ss_cold the output stage does not drive RST below about
0.65 V, and the count read three pulses in the early ramp at every phase. The count now
starts at VDD = 0.8 V, where RST is driven at every corner.

Post script ran in the project root
-----------------------------------

The first benches failed with "wave.dat: no such file", because signoff starts a post
script in the project root, not in the run folder. The measurement now reads wave.dat
from $SIGNOFF_DIR by default.

Glitch bench started above 0 V
------------------------------

At a sine phase other than 0, the supply of the glitch bench started at up to 0.4 V, and
signoff noted that the operating point was found by the transient fallback. The sine now
starts from zero after a delay that sets its phase, so every run starts at VDD = 0 V.

Chain node far below ground at 1 V/ns
-------------------------------------

Shortening the release switch did not cure the negative excursion. It moved it one node
down: at 1 V/ns and tt, s2 of the twelve-device chain fell to -7.0 V about 16 ns in, when
the detector tripped and s1 rose by 2.4 V in 5 ns. The entry above had called this
fixed. The quasi-static model hands part of the channel charge of the 10 um device below
s1 to its drain at once, and s2 holds well under 1 fF. Two checks on modified copies of
the schematic at tt, with a 0.1 ns step, showed that the excursion is an artefact of that
model. With the kit's non-quasi-static mode (rfmode = 1) on the chain, s2 fell only to
-1.4 V. With every 10 um device split into ten 1 um devices in series, no chain node went
below 0 V and the release delay changed by 3% (1.15 us against 1.18 us). A real long
channel fills from its source, so its inner potential stays between its terminals. The
same split into 5 um devices still reached -3.1 V, 3 um devices -0.77 V at ff_hot, and
2 um devices stayed within 11 mV of the rails at every corner. The timing of the pulse
rests on this node, so the fix is in the circuit: the chain is now built of 2 um devices.
The rows nodes_low_1vns and nodes_high_1vns hold every inner node of the macro within
0.3 V of the rails at 1 V/ns at every corner. In the final chain (next entries) the
lowest inner node is -0.12 V at ff_hot, a chain node during the supply ramp.

Solver stall on a slow power cycle
----------------------------------

Up at 10 V/ms, down at 0.25 V/ms, 100 us at 0 V and up at 0.25 V/ms, ngspice stopped with
"timestep too small" (trouble with node vdd) at a regenerative edge. With the first
chain this was the second trip at tt. With the 2 um chain and a 2 us step it was the
first trip (VDD 2.09 V) when the chain's devices shared one n-well on vdd or on the chain
top, or had one well a pair, and the release of the latch on the way down (VDD 0.60 V)
with the switch moved to the foot of the chain and one well on vdd. A 1 Gohm resistor
or 10 fF capacitor added to any one of A, X, foot, n1 or slow only moved the failing
point, so no single node without a DC path or capacitance was the cause. Every failing
case had many chain devices whose bulk sat up to VDD away from source and drain. With
each chain device in an n-well on its own source, the cycle passed at tt, ss_cold and
ff_hot, and so did 40 mismatch samples at 10 V/ms; the first chain's notes had found the
same. Which part of the device model fails to converge was not found. The chain now has
each device in its own well, and the switch sits at its foot, so that every chain node
has a DC path to vdd and sits at vdd until release. The bench power_cycle keeps the case
with the row power_cycle_pulses (two pulses) at every corner.

One case still stalled, the nominal run at tt and 125 C on the extracted layout, at
11.49 ms with VDD falling through 0.51 V. There the detector latch lets go: X rises as the
stack current fades, M7 turns off and A falls with it. Twenty mismatch samples of the same
case did not stall, and looser reltol, another integration method, a smaller abstol or
chgtol, or a shunt on every node each removed the stall in a copy of the deck, so the
failure sits at one point of the solver's path rather than in the circuit. The
power_cycle deck now shunts every node with 1 Tohm (``.option rshunt=1e12``). With it
the cycle gives two pulses at all ten corners and crossings and in 20 mismatch samples at
tt and 125 C (signoff sim on a copy of the project with a sweep-only samples row). The
other decks keep the project's solver options.

Own wells cost area and current
-------------------------------

Without body effect the 2 um chain carries more current, and 48 devices into 50 um2 of
gate gave a release delay of 0.81 us at tt but only 0.55 us at ff, -40 C and 3.6 V. Each
device in its own well takes about 25 um2, so the chain was halved to 24 devices and the
load of slow doubled to 120 um2 of gate. The release delay is then 0.70 us at tt,
0.59 us at ss_cold and 0.89 us at ff_hot (ramp_1vns), below the plan's 0.8 us at tt,
which is no limit. The width at 1 V/ns is 626 ns at ss_cold, its lowest corner.

Release window centred
----------------------

With the trip path at 4 um by 1.75 um, the lowest release (ff_hot, 0.25 V/ms, 1.508 V)
lay 108 mV above the 1.4 V floor and the highest (ss_cold, 10 V/ms, 2.530 V) 170 mV below
the 2.7 V ceiling. A longer gate raises each of the three drops by about the same amount,
so P1, P2, M6 and M5 are now 4 um by 2 um. The lowest release is then 1.540 V (margin
140 mV) and the highest 2.564 V (margin 136 mV), from `signoff sim signoff/por.toml
ramp_slow` and `ramp_10vms` at the three corners on the schematic.

The remaining spread between ss_cold and ff_hot at 10 V/ms is 0.997 V. At 27 C the two
process and resistor corners release at 2.411 V and 1.930 V (0.48 V apart, at 3.0 V and
3.6 V), and tt moves from 2.327 V at -40 C to 1.823 V at 125 C (3.1 mV/K). Temperature
adds 0.15 V at the slow, cold end and 0.36 V at the fast, hot end, so it sets about half
of the spread, and process with the rhigh corner the other half. Each of the three drops
falls by about 1 mV/K, and the rhigh temperature coefficient (about -2300 ppm/K) raises
the trip current at heat, which offsets only a little of it.

Bent detector load failed LVS
-----------------------------

R3 is drawn as the kit's rhigh cell with 30 bends, 31 stripes of 8.055 um, which the
kit's model counts as the 270 um of the straight resistor. The schematic still gave
l = 270 um, and LVS compared it with the drawn centre line of 285.1 um and failed. A
drawn centre line of 270 um would have simulated about 5.6% low. The schematic now gives
R3 as the layout does (l = 8.055 um, b = 30), and LVS matches.

Layout rule failures while drawing
----------------------------------

Each of these was found by the kit's DRC deck and mended in layout/por.py. Shapes off the
5 nm grid were snapped. The ntap of every chain well draws nBuLay, so each well is held
3.2 um from the next tie (NBL.c) and 2.2 um from another net's well (NBL.d); the ties
alternate sides of the column at a pitch of 3.6 um. The pSD of neighbouring PMOS cells
ended 0.18 um past their Activ and violated pSD.b, so one pSD covers the PMOS row. A tie
too close to the gate of the output NMOS (pSD.j1) moved the device down. Via pads on the
0.16 um source and drain strips were below the Metal1 minimum area (M1.d) and were
lengthened. Separate gate heads of M8 and the output NMOS were too close (Gat.b, Cnt.b)
and became one poly plate. The X lane on Metal2 was moved 0.65 um from the RST lane
(M2.b), and the well of P2 was placed from the load of slow after it came 0.51 um from
it (NW.d1).

Area over the goal
------------------

The first drawn macro was 38.0 um by 42.7 um (1,622 um2), 8% over the 1,500 um2 goal of
that time. The chain takes about 660 um2, because each of its 24 wells is 5.9 um by
3.6 um once NBL.c and NBL.d are kept. A chain with fewer, longer devices or with shared
wells would be smaller, but the entries above show why neither is used. With the
brown-out detector the macro is 46.6 um by 42.6 um (1,985 um2), inside the 2,000 um2 that
the plan allows for both additions.

Re-arm level
------------

After a power-up the latch lets go only when the supply dips low enough for long
enough. The highest dip that still gives a second pulse is 0.60 V at tt, 0.40 V at
ff_hot, and at ss_cold 0.35 V for a 100 us dip but 0.70 V for 1 ms, from `make
rearm-level` on the extracted layout (runs/rearm_level.txt). Only at the cold corner
does the level depend on how long the dip lasts; why was not studied. The glitch row needs the
latch to hold through sine troughs near 0.75 V after a 1.5 V trip at ff_hot, so the
level cannot rise much. Dips that stay above it are for the brown-out detector. The
model takes the level as a parameter.

Model timers lost in Verilator
------------------------------

The first real-number model started its release and re-arm timers with delayed
nonblocking assignments (``x <= #d y``). Verilator 5.046 takes the value of such an
assignment when it lands rather than when it is scheduled, and merges overlapping ones,
so a release whose trip had been cancelled by a fall below v_hold still fired. The
cancel case of the model's testbench failed in Verilator alone. Each timer is now an
automatic task started with ``fork ... join_none``, which copies its trip or dip count
when it starts, and both simulators give the same answers.

Second pulse after a fast dip
-----------------------------

A 2 us dip from the settled supply with 1 V/ns edges gives a second reset pulse from a
dip level well above the re-arm level, up to 1.4 V at tt, 1.2 V at ss_cold and 1.6 V at
ff_hot, against 0.2 V, 0.2 V and 0.4 V with 1 V/us edges (`make supply-dip` on the
extracted layout, runs/supply_dip.txt). Near those levels the second pulse is short, down
to a few tens of nanoseconds at ff_hot, from reading the run waveforms. The
model's v_hold comes from dips with 1 V/us edges, so the model does not give these
pulses, and the datasheet says so. One scratch run of the same sweep on a copy with the
keeper of the slow node left out (the planted fault no_keeper) moved the 1 V/ns levels
0.2 V lower at every corner, so in this design the keeper makes fast dips slightly
worse rather than better, and no row shows a benefit from it. It was kept in this
revision, because taking it out changes the drawn macro and every record.

Layout builds at once break each other
--------------------------------------

Two of the three planted faults failed in CI at their layout build, with the fault
never simulated. The kit's PCell library writes each preprocessed PCell module to the
system's temporary folder under a fixed name, runs it and deletes it, so layout builds
that run at once, as the fault copies do, read and delete each other's files. Three
builds at once, ten times over on this machine, broke six builds of thirty. The layout
script now gives the kit a temporary folder of its own and removes it at exit; 45
builds at once then all passed, and a unit test builds three copies at once four
times over.

Brown-out detector
------------------

The entries below were met while the brown-out detector was designed. Unless an entry
says otherwise, the figures come from one-off ngspice runs of the project's benches on
copies of the schematic, with the kit's corner libraries and estimated wire loads (1 to
4 fF on each inner net and 15 fF from vdd to vss); those copies and runs are not kept.

Foot bias from a current source needed millimetres of channel
-------------------------------------------------------------

The plan fed the foot bias from FB through a starved device into a diode-connected
NMOS. For 50 to 100 nA from a 3.3 V gate drive an sg13_hv PMOS needs a W/L near 1/1000,
about ten times the channel of the whole release chain, and its current at the
brown-out level would still fall as (VDD - Vt) squared, by a factor of about 12 at
ff_hot. The foot bias is instead mf1, a small NMOS with its gate on node a, switched by
FB. With m6 it forms a source-degenerated diode, so that m5, which sees the whole gate
voltage of a, carries the stack current divided by about the ratio of the two sizes.
The hysteresis is then two PMOS drops taken at two currents in a fixed ratio, and it
scales with absolute temperature like the plan's. The cost is the standing current:
above the brown-out level nothing limits the stack current, so the macro draws 7.8 uA at
3.3 V, 27 C and tt against 3.8 uA before (the plan's target was 5 uA, the
specification's limit is 20 uA).

Second foot device switched the wrong way
-----------------------------------------

A second foot device was first dropped when x rose, meant to regenerate the brown-out
edge. Less degeneration current at the foot raises m5's share of the stack current, so
dropping it pulled x back down: the feedback was negative and x crept up over about
0.3 V of supply, with the slow node fighting the chain for hundreds of microseconds. The
second device mf2 is now added when x rises, which lowers m5's share and makes the edge
regenerate. x then falls again only at a supply a few tens of millivolts higher.

Release on a supply crest lost to the next trough
-------------------------------------------------

At ff_hot the glitch bench releases near 1.55 V on a crest, and the following trough
reaches 0.8 V. The chain had charged the slow node only to about 0.85 V when x rose in
the trough, the assert path took some of that, and as the supply rose again the
threshold of the second stage passed above the slow node: a second pulse. A keeper from
vdd to the foot of the chain, gated by n2, now completes the release through the
release switch, and lets go as soon as x rises because the switch opens. Without it
the glitch bench gives two pulses at ff_hot; the planted fault no_keeper leaves it out.

The old keeper on the slow node defeated the assert path
--------------------------------------------------------

The weak PMOS from vdd to the slow node, gated by n2, that held the released state
before, supplies microamperes at VDD = 1.1 V, against the assert path's tens of
nanoamperes. With it added back to the new circuit, the brownout bench gives one pulse
at tt, ss_cold and ff_hot: the dip to 1.1 V never asserts the reset. It was removed, and
the fault that left it out went with it.

Assert current sampled after a pulls down
-----------------------------------------

The assert device's gate g samples node a while x is low and holds it once x rises. The
first sample was taken by a switch on xb while mf2 was already pulling a down, so g held
about 85 mV less than a at the edge, and the brown-out delay at 1.1 V was 200 to over
300 us. Both inverters on x now have a low threshold: xb cuts the sample off first, and
xr adds mf2 only afterwards.

Narrow assert device did not track temperature
----------------------------------------------

With a 0.3 um wide assert device the brown-out delay for a dip to 1.1 V was 75 us at
ff_hot and over 300 us at ss_cold, because the narrow device's threshold differs from
m5's and the difference counts for more in subthreshold at -40 C. With a 1 um by 12 um device
the spread over the corners was about 2 to 1, and with 0.5 um by 20 um about 1.6 to 1.
The device is now two of 0.5 um by 10 um in series, since the kit's models are fitted up
to 10 um. On the extracted layout the delay is 42.8, 60.3 and 64.5 us at ff_hot,
ss_cold and tt (bod_delay). The crossings still spread it further, shortest at ss, 125 C
and longest at ff, -40 C (runs/crossings.txt).

Long assert device pumped its drain beyond the rails
----------------------------------------------------

At 1 V/ns the gate g jumps when the detector trips, and the long assert device handed
its quasi-static channel charge to its drain while the switch above it was open: am
reached VDD + 5 V. Splitting the device into four in series moved the problem to the
inner nodes. Small clamps to vss, gated by xb, now hold am and the node between the two
assert devices while x is low, and every inner node stays within 0.3 V of the rails at
1 V/ns (nodes_low_1vns and nodes_high_1vns).

Detector tripped again as the reset was asserted
------------------------------------------------

On a slow fall the reset is asserted at a supply only a little below the brown-out
level. x then sits about one PMOS threshold below vdd, and the boost M7, enabled at once
by FB, tripped the detector again: the power_cycle bench gave three to sixteen pulses at
tt and ff_hot. Neither a stronger regeneration of x (the brown-out edge then stayed up
through the next crest of the glitch bench) nor a pull-up of x solved it. The boost's
switch now has its own gate, m7g, pulled up at once on release but pulled down after a
reset only through a long device gated by a, which holds M7 off for microseconds while x
rises. M7 was also made smaller (1 um by 1 um), which raised the release threshold, and
the trip path was shortened from 2 um to 1.7 um to centre it again.

Timestep too small at the regenerative edges
--------------------------------------------

With the brown-out detector, about one run in five stopped with "timestep too small"
(trouble with node vdd) at a regenerative edge: the release, the assertion, or x
toggling in a sine trough. Any change of the circuit moved the failing point, and no
solver option cured it: gear or trap, reltol 1e-3, gmin, abstol and vntol, maxord 2,
itl4 up to 500, KLU and a 1 Tohm shunt each left stalls. On the extracted layout the
glitch bench stopped in 23 of its 108 runs. The runs that stopped had taken steps of
0.3 us or more into an edge that lasts nanoseconds, and the supply node, driven through
1 ohm and loaded by little more than gate capacitance, was the node that failed to
converge. Three changes together removed the stalls from the sign-off run: every deck
caps its step (50 ns on the short benches, 0.2 us to 1 us on the slow ramps), every
bench loads vdd with 10 pF for the supply net of the chip around the macro, and the
solver options add trtol=1, which shortens the steps into fast edges. The whole of
`signoff run signoff/por.toml` then ran with no stall, against 10 and 3 stalled runs
with the caps alone and with the caps and the supply capacitance. One run of the model
bench's fast dips at ss_cold still stalled, and passed with reltol 1e-5, so the model
bench runs a deck that stalls once more with that option.

Deck parameter named floor
--------------------------

The first brown-out decks named the dip level floor. ngspice reads floor as its
built-in function, so the expression failed to parse and no run started. The parameter
is now dip.

Layout rule failures in the brown-out redraw
--------------------------------------------

The first build of the macro with the brown-out detector drawn had three kinds of DRC
markers, each mended in layout/por.py. The gate risers of the two foot bias devices were
contacted on the gate bar of the pair beside the head contacts of M5, and the two rows of
contacts merged into contact bars (CntB.a, CntB.a1, CntB.b2). The risers now run up into
the poly heads of M5, which carry A, and have no contact of their own. A gate poly shared
by a pMOS and the narrower nMOS under it ran past the narrower gate onto its drain
(Gat.d), so such pairs are now placed with their gates overlapping by at least the
0.3 um width of the poly. The pSD of the substrate ties in the vss rail came 0.28 um from
the gate of the lower assert device, where pSD.j1 asks for 0.4 um, and the device moved
up.

LVS then found s1 shorted to vdd. The script drew the first strip of every pMOS in the
row up to the vdd rail, but the release switch has its source, s1, on that side. Only the
strips that carry vdd are now drawn to the rail.

Short deep dips
---------------

The plan asked for a brown-out delay of at least 12 us for any dip with 1 V/us edges and a
floor of 0.7 V or more. Before the second stage had hysteresis, `make brownout-dip` on the
extracted layout gave 1 to 5 us at a floor of 0.8 V: the slow node is stored a few hundred
millivolts above the floor, and the stage, whose threshold sat near VDD/2, flipped as the
supply came back. With the hysteresis the record (runs/brownout_dip.txt) gives 39 to 100 us
from 0.8 V to V_bod and 22 us or more down to 0.5 V. In the cold the deepest floors now hold
the released state too long instead: at ss_cold a dip to 0.6 V asserts RST after 330 us
and one to 0.5 V not within 390 us, because at that supply nothing discharges the slow
node. The plan binds floors of 0.7 V or more; the deeper ones are listed in
signoff/pending for the brown-out work that makes the delay hold over every floor. The
2 us dips of runs/supply_dip.txt with 1 V/us edges give a second pulse only at a floor of
0 V, and with 1 V/ns edges up to 1.0 V (ff_hot), 1.2 V (ss_cold) and 1.4 V (tt).

Crossings not closed
--------------------

`make crossings` on the extracted layout (runs/crossings.txt, made before the second stage
had hysteresis) found two misses. At ff, 125 C and 3.6 V with rhigh at its lowest sheet
resistance, three of the 36 sine phases gave a second pulse: there the release sits lowest
and the troughs reach furthest below V_bod, for the longest. With the hysteresis of the
second stage all 36 phases, the phase window and the phases 221.6618 to 221.6628 give one
pulse at that corner (signoff sim with the corner added to a scratch configuration, not
kept). At ff and -40 C, and at ss_cold with rhigh at its highest, the brown-out delay of
the 1.1 V dip is 200 to 240 us, above the plan's 150 us, because the held gate drives the
assert device in weak inversion, whose current falls steeply in the cold. The dip still
asserts RST within the brownout bench's 300 us. That miss stays listed in signoff/pending;
the crossings have not been run again.

Default-pull fault not caught at power-up
-----------------------------------------

The low-voltage output holds its state in a cross-coupled latch on vdd_lv, and a weak
thick-gate pMOS on FB (xpd) is meant to set it to the asserted state whenever FB is low.
With xpd left out, lv_power_up still gave one pulse and hold_lv = 0.999 at tt on the
schematic. While VDD_LV rises, the release node carries the gates of the output stage and
charges more slowly than the reset node, so the latch settles asserted without help, and
once VDD passes about 1 V, N2 asserts it through the thick-gate input. The default pull
matters when VDD is lost while VDD_LV stays up: without it the latch keeps its released
state and RST_LV stays low with VDD at 0 V. The bench lv_vdd_loss drops VDD at 1 V/us after
the release and reads the least RST_LV/VDD_LV while VDD is below 0.1 V. It gives 1.0 at tt
and ss_cold and 6e-8 with the fault, which is aimed at it.

The first reading of that bench started as soon as VDD fell below 0.1 V and gave -7e-5 at
ss_cold on the extraction, although RST_LV was up 30 ns later: FB falls with VDD to about
0.33 V, and xpd needs that last part of the fall to turn on in the cold. The figure is now
read from 1 us after VDD falls below 0.1 V, as hold is read up to 1 us before release.

Thin-gate devices in the thick-oxide macro
------------------------------------------

The sg13_lv devices sit in a hole cut into the ThickGateOx that covers the lower part of the
macro, 0.27 um or more from its edge, with the thick-gate inputs and the default pull
above the hole. The first drawing had four kinds of DRC markers. The pSD of the output pMOS
and of the first pull-up were 0.12 um apart (pSD.b) and are now joined. The pSD of the
substrate tie between the output nMOS and the latch nMOS came within 0.30 um of both gates
(pSD.j), and the latch row moved up by 0.2 um, which also cleared the poly end caps of the
output pMOS and the latch pMOS (Gat.b). The drain bar of the latch ran 0.19 um under the
wider gate bar over it for more than 1 um (M1.e) and is now 0.03 um shorter. The thin-gate
PCells carry each shape twice, so layout/por.py keeps one copy of each strip and gate.

Hysteresis of the second stage
------------------------------

A short deep dip asserted RST on its rising edge: with 1 V/us edges and 10 us at 0.7 V the
deep_dip bench counted two pulses at every corner on the extraction, because the slow node
is stored a few hundred millivolts above the floor and the second stage, whose threshold
sat near VDD/2, flipped before the release switch opened again. The cure is hysteresis
switched by the stage's own state. The pMOS of the second stage, xp2, takes its source from
a node pull. In reset a strong pull-up feeds pull and the stage releases near VDD/2; once
released only a weak pull-up feeds it, and the stage flips back only at a much lower level
of slow. Earlier versions with a switch in series with the pull-up left pull floating once
released and made ngspice stall at the release; pull is now always fed.

The first version to land had the reset pull-up on FB and a weak pMOS on vss (0.3 um by
2 um) as the released pull-up, with the sample of A for the assert path taken only once
released (a release in a trough while the boost held A at the rail had left that level on
G). It gave one pulse in the 10 us dip, and the runs below found three faults in it.

Late release in a sine trough. Under the specification's sine at ff_hot, a crest that only
just trips X leaves the release late on the falling side, near VDD = 1.0 V, with the slow
node near 0.7 V. In the next trough the assert path drained it to about 0.61 V, and as the
supply rose again the released threshold, set by the weak pull-up against xn2, climbed with
the supply and passed the slow node near 1.6 V, just before X fell. The window was a few
thousandths of a degree wide, at the jump of the release from one crest to the next, so
the 10 degree steps of glitch_phases and the 0.25 degree scans missed it; dip_release showed
the same race at tt and ss_cold. The released pull-up is now a mirror (xpr, xp2m) of the
current that the held gate G sets in a 0.3 um by 10 um nMOS (xnr). That current does not
grow with the supply: in a scratch deck of the second stage alone on the schematic (G held,
slow ramped down; not kept) the level of slow at which it flips back moved by less than
60 mV from 1.6 V to 3.3 V, and lay between 0.34 V and 0.71 V over the corners and G from
0.6 V to 1.0 V, where the weak pull-up on vss gave 0.77 V at 2.0 V, tt, and more above.
make glitch-jump finds the jump again by halving the phase interval (runs/glitch_jump.txt):
at 62.8027, 33.3573 and 221.6681 degrees at tt, ss_cold and ff_hot, where the release falls
at 1.76 V, 2.29 V and 0.93 V 1e-5 degree past the jump, each with one pulse. A second place
in each turn, where the first pulse width jumps by a period with the release unmoved, is
where the count, which starts at VDD = 0.8 V, starts on another crest. The rows
glitch_jump_tt, glitch_jump_ss_cold and glitch_jump_ff_hot run the late side of the jump at
1e-5 to 1e-2 degree.

Second pulse at 1 V/ns with no load. For the first two nanoseconds of a 1 V/ns power-up FB
rides near VDD/2, so the pull-up on FB conducted poorly, pull and N2 lagged VDD, FB passed
the threshold of the output stage, and an RST with little load followed it below VDD/2 for
about 0.4 ns (two pulses at every corner with no load, one with 20 fF or more). The reset
pull-up xp2f now switches on fbn, an inverter of N2 of its own (xpfn, xnfn), whose weak
pMOS holds fbn low until N2 is well down, and FB carries a 6 um2 MOS load to vss (xmcb)
that keeps it low while the stages are below their thresholds. A 20 um2 load coupled RST
itself down to 0.45 of VDD near 1 V; without the load the fbn switch alone still left two
pulses. On the schematic RST/VDD with no load stays at 0.5 or more from VDD = 1.0 V at
1 V/ns, 0.3 V/ns and 0.1 V/ns (scratch decks, not kept).

Start below the device thresholds. With the pull-up on fbn alone, the sine at ss_cold on
the extraction gave two pulses at phases 10 and 20, counted from VDD = 0.8 V: below about
1.07 V the stage's loop is undecided, and fbn sat near VDD/2 while FB, loaded to vss and
pulled by the wide third-stage nMOS, leaned low. The weak pull-up on vss had hidden this.
A second reset pull-up on FB, xp2b (1 um by 0.4 um), drawn where the old pull-up on FB
stood, holds RST/VDD at 0.9995 from 0.8 V under that deck. Tried on the way: weak pull-ups
on slow or on vss beside the mirror restored the start, but their current grows with the
supply, and dip_release gave two pulses at ss_cold again; a start path of three pMOS and
nMOS with gates on xb, G and FB held N2 up at the start and met those cases on the
schematic, but needed long routes and was not drawn.

With the mirror no row that was run without the keeper of the released state needs it:
without it the sine's phase window, the phases 221.6618 to 221.6628, the glitch_jump rows,
glitch_phases, deep_dip and dip_release each give one pulse on the extraction, so its
planted fault is no longer caught and is listed in signoff/pending. The nodes boost, cut and nsm still float once released. The schematic
runs of this work stalled in some glitch, droop and power-cycle runs at the brown-out edge
of x, where those nodes let go; the extraction gave none in its 44 rows.
