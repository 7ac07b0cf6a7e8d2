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
