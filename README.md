# Redvane

Redvane is a one-axis fluxgate compass macro on IHP SG13G2. It drives a ring-core micro-fluxgate
with a 100 kHz triangular current of 10 mA peak and turns the residence times of the core into a
signed 12-bit code, with no ADC. The first code is ready 23.5 us after enable, and a new one every
20 us while enable stays high. In power-down the macro draws a few microamps with the clock still
running.

The readout works on pulse position. The core switches up when the coil field plus the external
field crosses +Hc and down when it crosses -Hc, so an external field moves the two switching
instants in opposite directions. A comparator on the pickup follows the core's state, and the logic
counts, at 100 MHz on both clock edges, how much longer the core sits in its positive state than in
its negative one over exactly two excitation periods. With a peak coil field of 1000 uT, +100 uT
gives a code of +200 (phase delay principle, "A CMOS Analog Front-End Circuit for Micro-Fluxgate
Sensors", section 1.6).

```
 VREFP VREFN  REFSEL CLAMP       TRIM_IPK           DIR
    |    |      |    |              |                 |
 [ rv_integrator ]--VINT, VCM-->[ rv_vtoi ]--SINK-->[ rv_hbridge ]--EXC_P, EXC_N--> sensor
                                                                                     |
 CODE, VALID, OVR <--[ rv_ctrl ]<--CMP--[ rv_lvldown ]<--[ rv_comparator ]<--[ rv_preamp ]<--PICK_P, PICK_N
                       ^ CLK RST_N EN                       PRESET           TRIM_VOS
```

Every logic signal into the 3.3 V domain passes an `rv_lvlup` cell (17 in all), and `rv_bias`
mirrors the host's IBIAS into each block.

## Results

All figures come from the schematic (leaf cells netlisted from xschem, analog top with estimated
wire loads), simulated by `signoff run signoff/redvane.toml` in a clean clone, the run that CI makes.
Nothing is drawn or extracted yet. Rows marked pending stand in `signoff/pending`.

| Row | Limit | typical | slow_cold | fast_hot | Bench | State |
|---|---|---|---|---|---|---|
| ipk_trimmed (mA) | 9.5 to 10.5 | 9.95 | 10.10 | 9.81 | excite | met |
| ipk_trimmed_temperature (mA, typical die at 0 and 70 C) | 9.5 to 10.5 | 0 C: no figure, 70 C: 9.80 | | | excite | pending |
| delay_mismatch (ns) | 5 or less | 0.024 | 0.082 | 0.002 | readout | met on the schematic, extraction pending |
| delay_mismatch_mc (ns, 8 samples at 0 and 70 C, 3.0 and 3.6 V) | 5 or less | worst 1.61 over 27 runs, 5 runs stopped | | | readout | pending |
| first_code (us) | 30 or less | 23.53 | 23.53 | 23.53 | convert | met |
| idle_current (uA) | 5 or less | | | 3.04 | idle | met |
| active_current (mA) | 13 or less | 5.72 | | | convert | met |
| span_typical (codes) | 190 to 210 | 204 | | | convert | met |
| code_plus50 (codes) | 92 to 108 | 103 | 101 | 104 | convert | met |
| model_span (%) | 3 or less | 0 | | | convert | met |
| pm_integrator (deg) | 45 or more | 64.3 | 68.7 | 59.3 | loop_int | met |
| pm_vtoi (deg, worst of 0.5, 5 and 10.5 mA) | 45 or more | 68.8 | 73.0 | 64.4 | loop_vtoi | met |
| nonlinearity, code_noise | 0.5 %FS, 1 LSB | | | | model | not built |
| logic_bench, logic_reset, route_violations, slack_slow, slack_fast | | | | | logic, flow | not built |

Other figures of the same run, for the review's cases:

| Figure | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|
| trim codes TRIM_IPK / TRIM_VOS | 34 / 32 | 53 / 32 | 14 / 32 | excite |
| ramp intercept, two halves (ns from the valley) | -17.3, -18.3 | -17.4, -20.4 | -14.9, -15.3 | excite |
| CODE at -50 uT | -101 | -99 | -104 | convert |
| span, whole circuit and model (codes) | 204, 204 | 200, 200 | 208, 208 | convert |
| coil nodes within 0.5 us of EN falling after the first code (V) | 2.96 to 3.34 | 2.67 to 3.05 | 3.24 to 3.63 | convert |
| coil current when EN falls at the first peak, untrimmed (mA) | | | 12.6 | idle |
| coil nodes within 1 us of that (V) | | | 3.20 to 3.64 | idle |
| VREFP, VREFN, IBIAS in power-down (nA) | | | 0.090, 0.070, 0.027 | idle |
| VDDA, VDDD in power-down (uA) | | | 0.010, 3.03 | idle |

A whole-circuit conversion (26 us, the logic in d_cosim) takes about 10 minutes of CPU, most of it
in the device models: the V-to-I's 64-tap trim holds half of the 900 devices, and every run keeps
reltol at 1e-4. The one whole CI run made here took 72 minutes on 8 cores (52 of them in the
sign-off's spec check), against an aim of 30, and its planted-fault run then timed out at fast_hot,
so the excite bench now allows 45 minutes a run and a whole CI run can take up to about 95.

## Running it

On a fresh machine of this kind (Debian with the kit in `/opt/pdk`, ngspice, xschem, Yosys,
Icarus and `signoff` installed), from a clone of this repository:

| What | Command |
|---|---|
| Conversion sweep at the typical corner (the main job: trim, then the whole circuit with the logic at -100, -50, 0, +50 and +100 uT) | `make sweep` |
| Tests and the whole sign-off, as CI runs them | `bash .ci/run` |

`make bench BENCH=readout CORNER=slow_cold` runs one bench at one corner, and `make test` runs the
tests and the sign-off on a machine that already has the Python packages.

The sign-off tool `signoff` is required. It is installed on the machine, not in this repository,
and the project writes no check that it makes. Its last line decides: only `SIGNOFF PASS` is signed
off. Today it ends with `SIGNOFF OPEN`, because the items in `signoff/pending` are not met or not
built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic and symbol each, netlisted by `make netlist` |
| `spice/` | the analog top `rv_analog.spice` and its estimated wire loads `rv_wires.spice` |
| `rtl/` | the logic, `rv_ctrl.sv` |
| `flow/` | synthesis to kit cells, and the converter that writes the logic as a SPICE netlist |
| `benches/` | the sensor bench model, its check, and the loop-gain decks |
| `redvane/` | the bench rig, the trim procedure, the measurements and the model (Python) |
| `signoff/` | `redvane.toml`, the locked `redvane.limits.toml`, and `pending` |
| `tests/` | pytest cases, test inputs in `cases/`, planted faults in `faults/` |
| `doc/` | datasheet, design review and design notes |
