# Capacitor-free power-on reset for IHP SG13G2

This is a power-on reset hard macro for power-management chips on IHP SG13G2. It holds its active-high output RST at the supply while VDD rises and releases it once, at a supply level between 1.4 V and 2.7 V, for ramps from 1 V/ns to 0.25 V/ms. After the release a brown-out detector keeps watching the supply, and RST is asserted again once VDD has stayed below a lower brown-out level V_bod for the brown-out delay t_bod. It uses no capacitor. Every device is a 3.3 V sg13_hv device, and the macro runs from -40 C to 125 C on a supply that settles between 3.0 V and 3.6 V.

Two diode-connected PMOS devices over a diode-connected NMOS (M6) hold node A low until VDD exceeds three device drops. M5 mirrors the stack current into the rhigh resistor R3, and once X has fallen about one PMOS threshold below VDD the boost PMOS M7 pulls A to the rail and the cut device stops the full stack current. The first buffer stage releases RST only after a starved chain of 24 short PMOS devices, each in its own n-well, has charged about 0.23 pF of MOS gate, which sets the pulse width on fast ramps. A weak keeper at the foot of the chain completes a release that falls on a supply crest.

Once RST is released, FB switches the stack onto a small foot bias (MF1) instead of cutting it off, so M5 keeps X low while VDD stays above V_bod. V_bod comes from the same three drops at a smaller stack current, so it follows the release threshold with a hysteresis below it. When VDD falls below V_bod, X rises, a second foot device (MF2) makes that edge regenerate, and a slow assert path discharges the slow node. Its gate G holds the level that A had when X rose, so the assert current does not follow the supply. RST is asserted once VDD has stayed below V_bod for t_bod, and it is released again on the next rise, as on power-up. A shorter dip, such as a trough of the supply sine, gives no second pulse.

```
            +---------------+    A    +------------------+  X, XB, XR, G  +-----------------+
  VDD --+-->|   por_clamp   |-------->|    por_detect    |--------------->|   por_buffer    |--> RST (1 pF)
        |   | P1, P2, M6,   |<--------| R3, M5 mirror,   |                | starved chain,  |
        |   | cut device,   |  boost  | M7 boost, X      |                | keeper, assert  |
        |   | foot bias     |<--------| inverters, G     |                | path, FB and N2 |
        |   | MF1, MF2      |  X, XR  | holds A          |                | stages          |
        |   +---------------+         +------------------+                +-----------------+
        |           ^                          ^           FB, N2                  |
        |           +--------------------------+-----------------------------------+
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

## Results

The macro is drawn (doc/por_layout.png) and every row is judged on the netlist extracted from its layout. The extracted figures are the worst case over the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, rhigh bcs) and ff_hot (3.6 V, 125 C, rhigh wcs), copied from spec/table.md of `signoff run signoff/por.toml`, run by `.ci/run` in a clean clone at commit b09e3f4. The schematic figures beside them come from the same command at commit 0d9924d, on the schematic with estimated wire loads, before the layout existed. The model row, which came later, is the model bench of `make characterise` at commit 1b14ac8 (runs/characteristics.txt), where the error is 4.1 mV at ss_cold and 19.5 mV at ff_hot.

| Row | Limit | Extracted | Where | Schematic | Unit |
|---|---|---|---|---|---|
| Reset pulses at a 1 V/ms ramp | exactly 1 | 1 | every corner | 1 | |
| Release threshold, 10 V/ms ramp | 1.4 to 2.7 | 2.560 | ss_cold | 2.564 | V |
| Release threshold, 0.25 V/ms ramp | 1.4 to 2.7 | 1.539 | ff_hot | 1.540 | V |
| Lowest RST/VDD from VDD = 1.0 V up to release, 0.25 V/ms | at least 0.9 | 0.99994 | ff_hot | 0.99999 | V/V |
| Reset pulses at a 1 V/ns ramp | exactly 1 | 1 | every corner | 1 | |
| Reset pulse width at a 1 V/ns ramp | at least 200 | 667 | ss_cold | 626 | ns |
| Reset pulses at a 1 V/us ramp | exactly 1 | 1 | every corner | 1 | |
| Supply at release, 1 V/us ramp | at least 1.4 | 3.00 | ss_cold | 3.00 | V |
| Reset pulses with an 800 mVpp, 100 kHz sine on a 10 V/ms ramp | exactly 1 | 1 | every corner | 1 | |
| Reset pulses for a power-up, a 300 us dip to 1.1 V and recovery | exactly 2 | | | | |
| Standing supply current after release, 3.3 V, 27 C | at most 20 | 3.77 | tt | 3.77 | uA |
| Release-threshold sigma, 40 mismatch samples | at most 0.060 | 0.0130 | tt | 0.0138 | V |
| Model against transistors, 1 V/ms | at most 0.1 | 0.0085 | tt | | V |
| Re-arm after 50 us at 0 V (stretch) | exactly 2 | 2 | every corner | 2 | |
| Release threshold, 0.1 V/ms (stretch) | 1.4 to 2.7 | 1.538 | ff_hot | 1.539 | V |
| Area (stretch, reported) | | 1622 | 38.0 um by 42.7 um | | um2 |

The project holds its own rows in the same run:

| Own row | Limit | Extracted | Where | Schematic | Unit |
|---|---|---|---|---|---|
| Pulses with the sine at 36 phases, counted from VDD = 0.8 V | exactly 1 | 1 | every corner and phase | 1 | |
| Pulses through a slow power cycle (up, down at 0.25 V/ms, 100 us at 0 V, up) | exactly 2 | 2 | every corner | 2 | |
| Width at 1 V/ns, ff, 3.6 V, -40 C | at least 400 | 515 | ff_hot at -40 C | 489 | ns |
| Lowest inner node at 1 V/ns | at least -0.3 | -0.008 | ff_hot | -0.113 | V |
| Largest inner node above VDD at 1 V/ns | at most 0.3 | 0.003 | ff_hot | 0.001 | V |
| Brown-out level V_bod, falling at 0.25 V/ms | 1.25 to 2.5 | | | | V |
| Hysteresis V_rel - V_bod, 10 V/ms up and 0.25 V/ms down | 0.1 to 0.3 | | | | V |
| Brown-out delay t_bod, 1 V/us dip to 1.1 V, from V_rel | 12 to 150 | | | | us |

The drawn cell is checked by `signoff run signoff/por_drawn.toml`: DRC has no marker, LVS matches, function_drawn gives one pulse at every corner, and the project's own rule script (layout/rules.py) finds every N+ area within 12.96 um of a substrate tie and no wide-metal spacing below the rule. The schematic width at -40 C comes from `signoff sim signoff/por.toml ramp_1vns --corner ff_hot --at temp=-40` on the schematic.

Items not met are listed in signoff/pending with their reasons. Four stand there. The planted fault that leaves out the keeper is not caught by any row, the kit's DRC deck does not flag wide-metal spacing, which layout/rules.py measures instead, and the main-function rows of the two additions, bod_function and lv_function, are open. signoff/por.toml lists four planted faults for `signoff run`: M6 with its gate on X (caught by function_tt), R3 drawn with stripes a tenth of their length (caught by threshold_10vms; the model's vth at tt rises from 2.149 V to 2.771 V in `signoff sim signoff/por.toml model --corner tt` on a copy of the project at commit 27fc38f with the patch applied, run once outside CI), the keeper left out (aimed at glitch_pulses), and the foot bias with its gate on vss (aimed at bod_function). The crossings, the mismatch samples at ss_cold and ff_hot, the re-arm level, the ramp, temperature and supply-dip sweeps and the datasheet's other figures are recorded under runs/, and doc/design_notes.rst and doc/design_review.rst give the reasons for the design choices.

## Use

You need the signoff command, which is the project's sign-off and is installed on the machine with ngspice and the IHP SG13G2 kit under $PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | Runs the power-up bench at the typical corner and prints its figures. |
| `make test` | Builds the chain netlist and the GDS, runs the unit tests, then `signoff run` on every configuration in signoff/, then prints signoff/pending. |
| `make bench B=ramp_1vns C=ff_hot` | Runs one bench at one corner. |
| `make gds` | Draws the macro into build/gds/por.gds. |
| `make layout-png` | Renders the layout to doc/por_layout.png. |
| `make crossings` | Runs the benches at the crossing corners and writes runs/crossings.txt. |
| `make mismatch` | Runs 40 mismatch samples at ss_cold and ff_hot and writes runs/mismatch.txt. |
| `make rearm-level` | Finds the highest supply dip that still re-arms the reset and writes runs/rearm_level.txt. |
| `make model-test` | Runs the model's self-checking testbench in Icarus and Verilator. |
| `make sweep-ramp` | Runs the release threshold and pulse width against ramp rate at tt, ss_cold and ff_hot, and writes runs/sweep_ramp.txt and .csv. Besides the six ramps of the datasheet, from 1 V/ns to 0.1 V/ms, the record covers 20, 50, 100, 200 and 500 V/ms. |
| `make sweep-temp` | Runs the same at tt from -40 C to 125 C and writes runs/sweep_temp.txt and .csv. |
| `make supply-dip` | Runs single 2 us supply dips with 1 V/ns and 1 V/us edges at tt, ss_cold and ff_hot and writes runs/supply_dip.txt and .csv. |
| `make brownout-dip` | Finds, at tt, ss_cold and ff_hot and for dip floors from 0.5 V to 2.4 V, the shortest dip with 1 V/us edges that gives a second reset pulse, brackets V_bod between two floors, and writes runs/brownout_dip.txt and .csv. |
| `make characterise` | Runs the model bench, the glitch, collapse, power-cycle, brown-out and idle benches and the mismatch sigma for the datasheet, and writes runs/characteristics.txt and .csv. |
| `make plots` | Plots the recorded sweeps into doc/*.png. |
| `make datasheet` | Writes doc/datasheet.rst from doc/datasheet.in.rst and the records under runs/. |

The unit tests and the layout scripts need Python 3 with pytest and the klayout module, the model needs Icarus Verilog and Verilator 5, and the plots need matplotlib. CI runs `.ci/run`, which installs what is missing and calls `make test`.

## Files

| Path | Contents |
|---|---|
| cells/ | the macro `por` and its blocks, one SPICE subcircuit a file; make_chain.py writes the starved chain por_chain.spice |
| layout/ | por.py, which draws the macro with the kit's PCells; rules.py, which measures LU.b and the wide-metal spacing rules; render.py, which plots the layout |
| benches/ | one ngspice deck a bench, pulses.py, which measures the reset pulses from each deck's waveform, and model.py, which takes the model's parameters from the transistors and compares the two |
| model/ | the real-number model por_model.sv and its testbench in tb/ |
| signoff/ | the configurations por.toml (every row, on the extracted layout) and por_drawn.toml (DRC, LVS and the rule script), their locked rows, and the pending list |
| sweeps/ | the crossing corners (sweeps.toml) and the scripts of the longer runs outside CI |
| runs/ | the records of those runs, each naming its commit and command |
| tests/ | the tests of the project's own measurements, their inputs and generators in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet with its template, generator and plots, the design notes (each failure met, with its cause and fix) and the design review table |
