# Capacitor-free power-on reset for IHP SG13G2

This is a power-on reset hard macro for power-management chips on IHP SG13G2. It holds its active-high output RST at the supply while VDD rises and releases it once, at a supply level between 1.4 V and 2.7 V, for ramps from 1 V/ns to 0.25 V/ms. It uses no capacitor. Every device is a 3.3 V sg13_hv device, and the macro runs from -40 C to 125 C on a supply that settles between 3.0 V and 3.6 V.

Two diode-connected PMOS devices over a diode-connected NMOS (M6) hold node A low until VDD exceeds three device drops. M5 mirrors the stack current into the rhigh resistor R3, and once X has fallen about one PMOS threshold below VDD the boost PMOS M7 pulls A to the rail and the cut device stops the stack current. The first buffer stage releases RST only after a starved PMOS chain has charged about 0.2 pF of MOS gate, which sets the pulse width on fast ramps. A keeper on that slow node and the feedback device M8 hold the released state against supply noise.

```
            +--------------+    A    +-----------------+    X    +---------------+
  VDD --+-->|  por_clamp   |-------->|   por_detect    |-------->|  por_buffer   |--> RST (1 pF)
        |   | P1, P2, M6,  |<--------| R3, M5 mirror,  |<--------| starved chain,|
        |   | cut device   |  boost  | M7 boost, M8    |   FB    | keeper, FB    |
        |   +--------------+         +-----------------+         +---------------+
  VSS --+-----------------------------------------------------------------------------
```

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdd | supply | 0 to 3.6 V, settles at 3.0 to 3.6 V | ramps from 1 V/ns to 0.1 V/ms |
| vss | ground | 0 V | substrate ground |
| rst | output | VDD while in reset, 0 V after release | drives 1 pF, active high |

## Results

The figures below come from the schematic with estimated wire loads, not from a layout. They are the worst case over the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, rhigh bcs) and ff_hot (3.6 V, 125 C, rhigh wcs), copied from spec/table.md of the run `signoff run signoff/por.toml` of 2026-12-25.

| Row | Limit | Worst | Unit | Where | Range over corners |
|---|---|---|---|---|---|
| Reset pulses at a 1 V/ms ramp | exactly 1 | 1 | | every corner | 1 |
| Release threshold, 10 V/ms ramp | 1.4 to 2.7 | 1.544 | V | ff_hot | 1.544 to 2.535 |
| Release threshold, 0.25 V/ms ramp | 1.4 to 2.7 | 1.508 | V | ff_hot | 1.508 to 2.518 |
| Lowest RST/VDD from VDD = 1.0 V up to release, 0.25 V/ms | at least 0.9 | 0.99999 | V/V | tt | 0.99999 to 1 |
| Reset pulses at a 1 V/ns ramp | exactly 1 | 1 | | every corner | 1 |
| Reset pulse width at a 1 V/ns ramp | at least 200 | 1045 | ns | ss_cold | 1045 to 1461 |
| Reset pulses at a 1 V/us ramp | exactly 1 | 1 | | every corner | 1 |
| Supply at release, 1 V/us ramp | at least 1.4 | 3.00 | V | ss_cold | 3.00 to 3.60 |
| Reset pulses with an 800 mVpp, 100 kHz sine on a 10 V/ms ramp | exactly 1 | 1 | | every corner | 1 |
| Reset pulses with the sine at 36 phases, counted from VDD = 0.8 V | exactly 1 | 1 | | every corner and phase | 1 |
| Standing supply current after release, 3.3 V, 27 C | at most 20 | 3.77 | uA | tt | |
| Release-threshold sigma, 40 mismatch samples | at most 0.060 | 0.0147 | V | tt | |
| Model against transistors, 1 V/ms | at most 0.1 | | V | | not measured, the model is not written yet |
| Re-arm after 50 us at 0 V (stretch) | exactly 2 | 2 | | every corner | 2 |
| Release threshold, 0.1 V/ms (stretch) | 1.4 to 2.7 | 1.507 | V | ff_hot | 1.507 to 2.518 |
| Area (stretch, reported) | | | um2 | | not measured, the macro is not drawn yet |

Items not met or not built yet are listed in signoff/pending with their reasons. The layout, the real-number model, the datasheet and the off-corner crossing runs are among them.

## Use

You need the signoff command, which is the project's sign-off and is installed on the machine with ngspice and the IHP SG13G2 kit under $PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | Runs the power-up bench at the typical corner and prints its figures. |
| `make test` | Runs the unit tests, then `signoff run` on every configuration in signoff/, then prints signoff/pending. |
| `make bench B=ramp_1vns C=ff_hot` | Runs one bench at one corner. |

The unit tests need Python 3 with pytest. CI runs `.ci/run`, which installs pytest and calls `make test`.

## Files

| Path | Contents |
|---|---|
| cells/ | the macro `por` and its blocks, one SPICE subcircuit a file, and the estimated wire loads |
| benches/ | one ngspice deck a bench, and pulses.py, which measures the reset pulses from each deck's waveform |
| signoff/ | the configuration por.toml, the locked rows por.limits.toml, and the pending list |
| tests/ | the measurement tests, their input waveforms in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | design notes (each failure met, with its cause and fix) and the design review table |
