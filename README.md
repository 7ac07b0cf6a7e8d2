# Capacitor-free power-on reset for IHP SG13G2

This is a power-on reset hard macro for power-management chips on IHP SG13G2. It holds its active-high output RST at the supply while VDD rises and releases it once, at a supply level between 1.4 V and 2.7 V, for ramps from 1 V/ns to 0.25 V/ms. After the release a brown-out detector keeps watching the supply, and RST is asserted again once VDD has stayed below a lower brown-out level V_bod for the brown-out delay t_bod. A second output, RST_LV, gives the same reset on the 1.2 V supply VDD_LV of the chip's core. The macro uses no capacitor. Every device on VDD is a 3.3 V sg13_hv device, the output stage of RST_LV uses 1.2 V sg13_lv devices, and the macro runs from -40 C to 125 C on a supply that settles between 3.0 V and 3.6 V.

Two diode-connected PMOS devices over a diode-connected NMOS (M6) hold node A low until VDD exceeds three device drops. M5 mirrors the stack current into the rhigh resistor R3, and once X has fallen about one PMOS threshold below VDD the boost PMOS M7 pulls A to the rail and the cut device stops the full stack current. The first buffer stage releases RST only after a starved chain of 24 short PMOS devices, each in its own n-well, has charged about 0.5 pF of MOS gate, which sets the pulse width on fast ramps. A weak keeper at the foot of the chain completes a release that falls on a supply crest; since the second stage has hysteresis, no row needs it any more (signoff/pending).

por_lvshift turns FB and N2 into RST_LV. Two thick-gate inputs set a cross-coupled latch on VDD_LV, whose output inverter drives RST_LV, and a weak thick-gate pull on the VDD_LV side sets the latch to the asserted state whenever FB is low, including while VDD is absent. No sg13_lv device sees more than VDD_LV, and FB and N2 drive only sg13_hv gates. The macro does not watch VDD_LV: bring VDD_LV up before RST is released, because if VDD_LV rises later, RST_LV stays low.

Once RST is released, FB switches the stack onto a small foot bias (MF1) instead of cutting it off, so M5 keeps X low while VDD stays above V_bod. V_bod comes from the same three drops at a smaller stack current, so it follows the release threshold with a hysteresis below it. When VDD falls below V_bod, X rises, a second foot device (MF2) makes that edge regenerate, and a slow assert path discharges the slow node. Its gate G holds the level that A had when X rose, so the assert current does not follow the supply. RST is asserted once VDD has stayed below V_bod for t_bod, and it is released again on the next rise, as on power-up. A shorter dip, such as a trough of the supply sine, gives no second pulse: the second buffer stage has hysteresis, with strong pull-ups while in reset and, once released, a pull-up mirrored from the current that G sets, so it flips back only where the assert path has taken the slow node below a level that does not follow the supply.

```
            +---------------+    A    +------------------+  X, XB, XR, G  +-----------------+
  VDD --+-->|   por_clamp   |-------->|    por_detect    |--------------->|   por_buffer    |--> RST (1 pF)
        |   | P1, P2, M6,   |<--------| R3, M5 mirror,   |                | starved chain,  |
        |   | cut device,   |  boost  | M7 boost, X      |                | keeper, assert  |
        |   | foot bias     |<--------| inverters, G     |                | path, FB and N2 |
        |   | MF1, MF2      |  X, XR  | holds A          |                | stages          |
        |   +---------------+         +------------------+                +-----------------+
        |           ^                          ^           FB, N2             |        |
        |           +--------------------------+------------------------------+        | FB, N2
        |                                                                              v
        |                                                                     +-----------------+
  VDD_LV -------------------------------------------------------------------->|   por_lvshift   |--> RST_LV (1 pF)
        |                                                                     | default pull,   |
        |                                                                     | latch, output   |
        |                                                                     +-----------------+
  VSS --+---------------------------------------------------------------------------------------
```
The datasheet for chip integrators is doc/datasheet.rst. It gives the ports, the operating conditions, the electrical characteristics against ramp rate, corner and temperature, the brown-out level, hysteresis, delay and dip immunity, and the parameters of the real-number model model/por_model.sv for each corner.

The macro has no clocked logic and no trim, so it has no logic configuration and goes through no OpenROAD flow. signoff's logic check prints N/A for that reason, and the model_error row judges the model instead.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdd | supply | 0 to 3.6 V, settles at 3.0 to 3.6 V | ramps from 1 V/ns to 0.1 V/ms |
| vss | ground | 0 V | substrate ground |
| rst | output | VDD while in reset, 0 V after release | drives 1 pF, active high |
| vdd_lv | supply | 1.08 to 1.32 V | the core supply; up before RST is released |
| rst_lv | output | VDD_LV while in reset, 0 V after release | drives 1 pF, active high, sg13_lv output stage |

Every pin reaches the bottom edge of the cell: vdd and vss on Metal3, rst, vdd_lv and rst_lv on Metal2.

## Views

Besides the GDS (build/gds/por.gds, from `make gds`), the SPICE netlist cells/por.spice and the model model/por_model.sv, the macro comes with two views for use in a chip. `make lef` writes the LEF abstract build/lef/por.lef from the GDS with Magic, with each pin on its metal, its direction and use, and an obstruction over the rest, then reads it back in OpenROAD with the kit's technology LEF and checks its size and its five pins against the GDS. The LEF is generated, so it is not committed. xschem/por.sym is the macro's symbol, with its pins in the order of the subcircuit, and xschem/por_top.sch instantiates it. Start xschem in the xschem/ folder, or pass `--rcfile xschem/xschemrc`, to load the kit's setup and the symbol. `make views` runs the tests of both views, which need Magic, OpenROAD and xschem.

## Results

The macro is drawn (doc/por_layout.png, 46.6 um by 42.7 um) and every row is judged on the netlist extracted from its layout, at the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, rhigh bcs) and ff_hot (3.6 V, 125 C, rhigh wcs). The figures below are those of `signoff run signoff/por.toml`, run by `.ci/run` in a clean clone at commit 8495da0 (SIGNOFF OPEN for the macro, with only the keeper fault open, and SIGNOFF PASS for the drawn cell, in 18.5 minutes on 8 cores); `signoff sim` on the same circuit at 82be1ef and `make characterise` (runs/characteristics.txt) gave the same values. The brown-out figures at each corner come from that `signoff sim` run. Where a row has two ends, both are given.

| Row | Limit | Extracted | Where | Unit |
|---|---|---|---|---|
| Reset pulses at a 1 V/ms ramp | exactly 1 | 1 | every corner | |
| Release threshold, 10 V/ms ramp | 1.4 to 2.7 | 1.605 to 2.543 | ff_hot, ss_cold | V |
| Release threshold, 0.25 V/ms ramp | 1.4 to 2.7 | 1.573 to 2.528 | ff_hot, ss_cold | V |
| Lowest RST/VDD from VDD = 1.0 V up to release, 0.25 V/ms | at least 0.9 | 1.0 | every corner | V/V |
| Reset pulses at a 1 V/ns ramp | exactly 1 | 1 | every corner | |
| Reset pulse width at a 1 V/ns ramp | at least 200 | 647 | ss_cold | ns |
| Reset pulses at a 1 V/us ramp | exactly 1 | 1 | every corner | |
| Supply at release, 1 V/us ramp | at least 1.4 | 3.00 | ss_cold | V |
| Reset pulses with an 800 mVpp, 100 kHz sine on a 10 V/ms ramp | exactly 1 | 1 | every corner | |
| Reset pulses for a power-up, a 300 us dip to 1.1 V and recovery | exactly 2 | 2 | every corner | |
| Standing supply current after release, 3.3 V, 27 C | at most 20 | 8.30 | tt | uA |
| Release-threshold sigma, 40 mismatch samples | at most 0.060 | 0.0170 | tt | V |
| Model against transistors, 1 V/ms | at most 0.1 | 0.0112 | tt | V |
| Model against transistors, 1 V/ms, ss_cold and ff_hot (stretch, own) | at most 0.1 | 0.0207 | ff_hot | V |
| Pulses on RST_LV at a 1 V/ms ramp, VDD_LV up first | exactly 1 | 1 | every corner | |
| Re-arm after 50 us at 0 V (stretch) | exactly 2 | 2 | every corner | |
| Release threshold, 0.1 V/ms (stretch) | 1.4 to 2.7 | 1.572 to 2.527 | ff_hot, ss_cold | V |
| Area (stretch, reported) | | 1990 | 46.6 um by 42.7 um | um2 |

The project holds its own rows in the same run:

| Own row | Limit | Extracted | Where | Unit |
|---|---|---|---|---|
| Pulses with the sine at 36 phases, counted from VDD = 0.8 V | exactly 1 | 1 | every corner and phase | |
| Pulses with the sine at phases 221.5, 222 and 222.5 degrees | exactly 1 | 1 | every corner and phase | |
| Pulses with the sine 1e-5 to 1e-2 degree past the jump of the release at each corner (runs/glitch_jump.txt) | exactly 1 | 1 | every corner and phase | |
| Pulses through a slow power cycle (up, down at 0.25 V/ms, 100 us at 0 V, up) | exactly 2 | 2 | every corner | |
| Width at 1 V/ns, ff, 3.6 V, -40 C | at least 400 | 503 | ff_hot at -40 C | ns |
| Pulses at 1 V/ns with no load on RST and RST_LV | exactly 1 | 1 | every corner | |
| Width at 1 V/ns with no load on RST and RST_LV | at least 200 | 648 | ss_cold | ns |
| Lowest inner node at 1 V/ns | at least -0.3 | -0.101 | ss_cold | V |
| Largest inner node above VDD at 1 V/ns | at most 0.3 | 0.178 | tt | V |
| Brown-out level V_bod, falling at 0.25 V/ms | 1.25 to 2.5 | 1.372 to 2.345 | ff_hot, ss_cold | V |
| Hysteresis V_rel - V_bod, 10 V/ms up and 0.25 V/ms down | 0.1 to 0.3 | 0.198 to 0.234 | ss_cold, ff_hot | V |
| Brown-out delay t_bod, 1 V/us dip to 1.1 V, from V_rel | 12 to 150 | 58.0 to 75.1 | ff_hot, tt | us |
| Brown-out delay, 0.05 V/us fall to 1.1 V, from X rising through VDD/2 | 12 to 150 | 28.5 to 40.4 | ff_hot, ss_cold | us |
| Pulses for a 10 us dip to 0.7 V with 1 V/us edges | exactly 1 | 1 | every corner | |
| Highest RST in a 10 us dip to 1.1 V after a release in that dip | at most 0.55 | 1.2e-6 | ff_hot | V |
| Pulses for a trip on a 1 V/ns spike, a release in that dip and a rise at 1 V/us | exactly 1 | 1 | every corner | |
| Pulses for a 2 ms droop toward 1.1 V, plain deck | exactly 2 | 2 | every corner | |
| Pulses on RST_LV for a power-up, a 300 us dip to 1.1 V and recovery | exactly 2 | 2 | every corner | |
| Lowest RST_LV/VDD_LV from VDD_LV = 1.0 V up to 1 us before release | at least 0.9 | 0.9987 | ss_cold | V/V |
| Release of RST_LV after that of RST | at most 100 | 4.67 | ss_cold | ns |
| Current from VDD_LV after release, tt | at most 0.05 | 0.00020 | tt | uA |
| Current from VDD_LV while asserted, VDD at 0 V, tt | at most 0.05 | 0.00017 | tt | uA |
| Pulses on RST_LV when VDD_LV rises at 1 V/us after the release | exactly 0 | 0 | every corner | |
| Highest RST_LV/VDD_LV when VDD_LV rises after the release | at most 0.1 | 2.3e-5 | ff_hot | V/V |
| Lowest RST_LV/VDD_LV with VDD lost at 1 V/us, from 1 us after VDD < 0.1 V | at least 0.9 | 1.0 | every corner | V/V |
| Lowest sg13_lv node at 1 V/ns, VDD_LV up | at least -0.3 | -0.017 | ss_cold | V |
| Largest sg13_lv node above VDD_LV at 1 V/ns | at most 0.3 | 0.016 | tt | V |

The brown-out figures at each corner are these:

| Corner | V_rel at 10 V/ms (V) | V_bod (V) | Hysteresis (V) | t_bod (us) |
|---|---|---|---|---|
| tt | 2.154 | 1.944 | 0.209 | 75.1 |
| ss_cold | 2.543 | 2.345 | 0.198 | 68.0 |
| ff_hot | 1.605 | 1.372 | 0.234 | 58.0 |

The standing current is 8.30 uA: the stack carries its diode current after release, and the reference of the released pull-up adds to it (doc/design_notes.rst). The schematic was simulated during design with ngspice on copies of the netlist with estimated wire loads; those runs are summarised in the design notes and are not kept.

The drawn cell is checked by `signoff run signoff/por_drawn.toml`: DRC has no marker, LVS matches all 80 devices, function_drawn gives one pulse at every corner, signoff's LEF check passes on build/lef/por.lef, and the project's own rule script (layout/rules.py) measures LU.b and the wide-metal spacing rules.

Items not met are listed in signoff/pending with their reasons. Every row of signoff/por.toml holds at every corner; one planted fault is not caught, the keeper of the released state left out, which no row needs since the released pull-up became a mirror. The kit's DRC deck does not flag wide-metal spacing, so layout/rules.py measures it instead. Outside CI, the list holds what earlier records found and this revision has not run again (a brown-out delay above the plan's 150 us at the cold fast crossings and solver stalls in runs of the crossings), dips with 1 V/us edges at ss_cold to 0.6 V, which asserts RST only after 330 us, and to 0.5 V, which asserts none up to 390 us (runs/brownout_dip.txt), and the parts of the brown-out work not built yet: an assert current from a held level of defined current, a limiter of the stack current, defined states for the nodes that float once released, and the records that follow them. signoff/por.toml lists nine planted faults for `signoff run`: M6 with its gate on X (caught by function_tt), R3 drawn with stripes a tenth of their length (caught by threshold_10vms), the keeper of the released state left out (aimed at glitch_phase_window, not caught), the foot bias with its gate on vss (caught by bod_function), the default pull of the low-voltage output left out (caught by lv_absent_hold), the sample of A taken straight from A (caught by dip_release_hold, RST at 1.1 V in the dip at tt and ss_cold), the pMOS of the fbn switch left out (caught by deep_dip_pulses, two pulses at every corner), a via from the mirror's gate line to vss (caught by dip_release_pulses, two pulses at tt and ss_cold) and the load of FB left out (caught by pulses_1vns_no_load, two pulses at tt and ss_cold). The default-pull fault passes lv_hold and lv_function, because the latch settles asserted on its own at power-up, so it is aimed at the bench that loses VDD with VDD_LV up. The crossings, the mismatch samples, the brown-out dip immunity, the ramp, temperature and supply-dip sweeps, the jump of the release under the sine and the datasheet's other figures are recorded under runs/, and doc/design_notes.rst and doc/design_review.rst give the reasons for the design choices.

## Use

You need the signoff command, which is the project's sign-off and is installed on the machine with ngspice and the IHP SG13G2 kit under $PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | Runs the power-up bench at the typical corner and prints its figures. |
| `make test` | Builds the chain netlist, the GDS and the LEF, runs the model testbench and the unit tests, then `signoff run` on every configuration in signoff/, then prints signoff/pending. |
| `make bench B=ramp_1vns C=ff_hot` | Runs one bench at one corner. |
| `make gds` | Draws the macro into build/gds/por.gds. |
| `make lef` | Writes the LEF view build/lef/por.lef from build/gds/por.gds with Magic and reads it back in OpenROAD. |
| `make views` | Runs the tests of the LEF view and the xschem symbol. |
| `make layout-png` | Renders the layout to doc/por_layout.png. |
| `make crossings` | Runs the benches at the crossing corners and writes runs/crossings.txt. |
| `make mismatch` | Runs 40 mismatch samples at ss_cold and ff_hot and writes runs/mismatch.txt. |
| `make rearm-level` | Finds the highest supply dip that still re-arms the reset and writes runs/rearm_level.txt. |
| `make model-test` | Runs the model's self-checking testbench in Icarus and Verilator. |
| `make sweep-ramp` | Runs the release threshold and pulse width against ramp rate at tt, ss_cold and ff_hot, and writes runs/sweep_ramp.txt and .csv. Besides the six ramps of the datasheet, from 1 V/ns to 0.1 V/ms, the record covers 20, 50, 100, 200 and 500 V/ms. |
| `make sweep-temp` | Runs the same at tt from -40 C to 125 C and writes runs/sweep_temp.txt and .csv. |
| `make supply-dip` | Runs single 2 us supply dips with 1 V/ns and 1 V/us edges at tt, ss_cold and ff_hot and writes runs/supply_dip.txt and .csv. |
| `make brownout-dip` | Finds, at tt, ss_cold and ff_hot and for dip floors from 0.5 V to 2.4 V, the shortest dip with 1 V/us edges that gives a second reset pulse, brackets V_bod between two floors, and writes runs/brownout_dip.txt and .csv. |
| `make glitch-jump` | Scans the sine's phase at tt, ss_cold and ff_hot, halves the interval around the jump of the release from one crest to the next until its sides lie 1e-5 degree apart, runs the late side at 1e-5 to 1e-2 degree from it and writes runs/glitch_jump.txt. |
| `make low-voltage` | Runs the low-voltage benches on the extracted layout at tt, ss_cold and ff_hot and writes runs/low_voltage.txt and .csv. |
| `make characterise` | Runs the model bench, the glitch, collapse, power-cycle, brown-out and idle benches and the mismatch sigma for the datasheet, and writes runs/characteristics.txt and .csv. |
| `make plots` | Plots the recorded sweeps into doc/*.png. |
| `make datasheet` | Writes doc/datasheet.rst from doc/datasheet.in.rst and the records under runs/. |

The unit tests and the layout scripts need Python 3 with pytest and the klayout module, the views need Magic, OpenROAD and xschem, the model needs Icarus Verilog and Verilator 5, and the plots need matplotlib. CI runs `.ci/run`, which installs what is missing and calls `make test`.

## Files

| Path | Contents |
|---|---|
| cells/ | the macro `por` and its blocks, one SPICE subcircuit a file; make_chain.py writes the starved chain por_chain.spice |
| layout/ | por.py, which draws the macro with the kit's PCells; rules.py, which measures LU.b and the wide-metal spacing rules; render.py, which plots the layout; lef.py and lef.tcl, which write the LEF view with Magic; lef_check.py and lef_check.tcl, which read it back in OpenROAD |
| benches/ | one ngspice deck a bench, pulses.py, which measures the reset pulses from each deck's waveform, and model.py, which takes the model's parameters from the transistors and compares the two |
| model/ | the real-number model por_model.sv and its testbench in tb/ |
| signoff/ | the configurations por.toml (every row, on the extracted layout) and por_drawn.toml (DRC, LVS and the rule script), their locked rows, and the pending list |
| sweeps/ | the crossing corners and sweep-only benches (sweeps.toml), the extra ramp decks, and sweep.py, which runs each longer sweep outside CI (`python3 sweeps/sweep.py NAME`, NAME being its make target) and writes its record under runs/ |
| runs/ | the records of those runs, each naming its commit and command |
| tests/ | the tests of the project's own measurements, their inputs and generators in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet with its template, generator and plots, the design notes (each failure met, with its cause and fix) and the design review table |
| xschem/ | the macro's symbol por.sym, an example schematic por_top.sch and the xschemrc that loads the kit's setup |
