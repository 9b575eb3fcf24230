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
mirrors the host's IBIAS into each block. The readout core (`rv_preamp`, `rv_comparator`,
`rv_lvldown`) is drawn in Magic and every bench simulates it extracted; the other blocks are
schematics with estimated wire loads.

## Results

The figures below come from one whole CI run, `bash .ci/run` in a clean clone of commit 7f9976c
with an empty HOME on the 8-core machine of 2026-12-21 (`signoff run` of each configuration in
`signoff/`). All four configurations ended with `SIGNOFF PASS`. The readout core is simulated as
drawn and extracted, and the rest as schematics with estimated wire loads, which signoff labels
"schematic" for the mixed netlist. Rows marked model come from the Python model with its
parameters from block runs at the same corner. A pm row prints one margin per operating point and
every one is judged, so the table gives the worst of them. The datasheet's electrical tables and
curves are generated from the same run.

| Row | Limit | typical | slow_cold | fast_hot | Bench | From |
|---|---|---|---|---|---|---|
| ipk_trimmed (mA) | 9.5 to 10.5 | 10.07 | 9.98 | 9.92 | excite | transistors |
| ipk_trimmed_temperature (mA, typical die at 0 and 70 C) | 9.5 to 10.5 | 0 C: 10.15, 70 C: 9.92 | | | excite | transistors |
| delay_mismatch (ns) | 5 or less | 0.194 | 0.115 | 0.145 | readout | transistors, readout core extracted |
| delay_mismatch_mc (ns, 8 samples at 0 and 70 C, 3.0 and 3.6 V) | 5 or less | worst 1.56 of 32 runs | | | readout | transistors, readout core extracted |
| first_code (us) | 30 or less | 23.54 | 23.54 | 23.54 | convert | transistors with the RTL |
| idle_current (uA) | 5 or less | | | 3.45 | idle | transistors, logic as the flow's routed netlist |
| active_current (mA) | 13 or less | 5.94 | | | convert | transistors |
| span_typical (codes) | 190 to 210 | 200 | | | convert | transistors with the RTL |
| code_plus50 (codes) | 92 to 108 | 100 | 100 | 102 | convert | transistors with the RTL |
| model_span (%) | 3 or less | 0 (model 200, transistors 200) | | | convert | model against transistors |
| nonlinearity (%FS) | 0.5 or less | 0.021 | 0.014 | 0.034 | model | model |
| code_noise (LSB rms, stretch) | 1 or less | 0.086 | 0.078 | 0.103 | model | model, estimate from .noise |
| pm_integrator (deg, codes 0, 32 and 63, clamped and ramping at 0.5, 5 and 10.5 mA) | 45 or more | 58.0 | 57.3 | 53.5 | loop_int | transistors |
| pm_vtoi (deg, codes 0, 32 and 63 at 0.5, 5 and 10.5 mA, the die's own code at 0.5, 5 and 10 mA) | 45 or more | 51.4 | 49.8 | 48.9 | loop_vtoi | transistors |
| pm_buffers (deg, both VCM buffers) | 45 or more | 81.2 | 74.8 | 77.4 | loop_buffers | transistors |
| logic_bench (failures) | 0 | 0 of 427 checks in 26 cases | | | logic | RTL in Icarus |
| logic_reset (unknown outputs) | 0 | 0 | | | logic | RTL in Icarus |
| route_violations | 0 | 0 | | | flow | routed flow |
| slack_slow (ns, 5% derate) | 0 or more | 0.242 (hold; setup 4.27) | | | flow | routed flow, slow Liberty |
| slack_fast (ns, 5% derate) | 0 or more | 0.103 (hold; setup 4.71) | | | flow | routed flow, fast Liberty |
| rv_preamp, rv_comparator, rv_lvldown: delay_mismatch (ns), each alone | 5 or less | see below | | | pulse | extracted |

Both loop margins are read by double injection at a break inside the cell (`redvane/loops.py`):
the V-to-I at its output device's gate, and the integrator at its amplifier's output with its
capacitor and clamp switch beyond the break.

The project's own rows, from the same run:

| Row | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| ipk_untrimmed (mA, first ramp at gain code 32) | 6.4 to 15.9 | 10.56 | 7.99 | 14.37 | first_ramp |
| offset_integrator (mV, 8 samples) | within 1.5 | -0.70 to 0.65 | | | offset_int |
| zero_vtoi (ns, static ramp zero from the valley, 16 samples) | within 25 | -24.2 to -4.1 | | | offset_vtoi |
| pedestal_vtoi (mA, 16 samples) | 0.008 to 0.1 | 0.014 to 0.093 | | | offset_vtoi |
| vcm_ramp (mV, VCM along the ramps) | 1 or less | 0.15 | 0.16 | 0.14 | excite |
| en_clear_hold (bits of CODE and OVR neither old nor new) | 0 | 0 | 0 | 0 | en_hold |

Each drawn cell has its own configuration, in which DRC, LVS and its share of the delay mismatch
are judged on the extracted netlist:

| Cell | typical | slow_cold | fast_hot | Size (um) |
|---|---|---|---|---|
| rv_preamp (ns) | 0.194 | 0.235 | 0.149 | 161 x 238 |
| rv_comparator (ns) | 0.182 | 0.092 | 0.190 | 108 x 61 |
| rv_lvldown (ns) | 0.017 | 0.025 | 0.011 | 19 x 22 |

Five planted faults are caught in that run, each a patch in `tests/faults/` that signoff applies to
a copy:

| Fault | Caught by | Figure under the fault |
|---|---|---|
| the V-to-I's sense resistor at twice its width | `ipk_untrimmed` | 15.97 to 28.74 mA |
| the integrator's VCM divider drawn a tenth as long | `model_span` | 14.9% |
| one preamp load resistor drawn 21.72 um long in place of 21.27 um, in schematic and layout alike | `rv_preamp` `delay_mismatch` | 13.48 to 13.76 ns |
| the comparator's input pair gates swapped in the layout | LVS of `rv_comparator` | no match |
| a window of 2001 clocks in the RTL | `logic_bench` | 136 failures |

Other figures of the same run, for the review's cases:

| Figure | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|
| trim codes TRIM_IPK / TRIM_VOS (excite, readout, convert, model) | 29 / 32 | 46 / 32 | 9 / 32 | excite, readout, convert, model |
| model parameters: trimmed peak (mA), rise and fall delays from the pulse's peak (ns) | 10.07, -32.14, -31.95 | 9.98, -35.82, -35.91 | 9.92, -25.64, -25.48 | model |
| ramp intercept, two halves (ns from the valley) | -0.2, -0.8 | 9.6, 8.8 | -7.6, -7.5 | excite |
| VCM peak-to-peak over the whole period, with the switches' kicks (mV) | 3.4 | 2.5 | 4.4 | excite |
| coil nodes within 0.5 us of EN falling after the first code (V) | 3.01 to 3.34 | 2.71 to 3.05 | 3.32 to 3.63 | convert |
| coil current when EN falls at the first peak, untrimmed (mA) | | | 14.2 | idle |
| coil nodes within 1 us of that (V), and the decay to 0.1 mA (ns) | | | 3.17 to 3.64, 326 | idle |
| EN_A falling after EN (ns) | | | 2.1 | idle |
| VREFP, VREFN, IBIAS in power-down (nA) | | | 0.090, 0.070, 0.027 | idle |
| VDDA, VDDD in power-down (uA) | | | 0.009, 3.44 | idle |
| EN fall against the CLK edge where CODE turns from old to new, at the pins (ps) | -103 | -180 | -73 | en_hold |

At typical the run converts at +50 and -50 uT, and the model converts at the same fields with the
parameters of the excitation-path and readout-chain block runs at the same corner:

| Field (uT) | -50 | +50 |
|---|---|---|
| CODE, whole circuit with the logic (readout core extracted) | -100 | +100 |
| CODE, model | -100 | +100 |

The main job, `make sweep` (five fields at typical), and the model's long records, `make
records`, were not run on this tree, so no figures of theirs are given here.

## Cost

The whole CI run of 7f9976c took 29.0 minutes on 8 cores (1738 s) and 165.0 CPU-minutes, as
`.ci/run` printed. The CPU of the sign-off's simulations, from each run's log (the `s of CPU` lines
of the command benches, and the wall time of the runs that print none):

| Bench | Runs in CI | CPU a run (min) | Where the time goes |
|---|---|---|---|
| readout | 35 | 2.1 (75 in all) | two runs of the chain: 17.4 us at two offset codes, then 7.4 us at the corner |
| convert | 3 | 8.6 at typical, 4.2 elsewhere (17 in all) | trim, then one or two whole-circuit conversions with the logic of 24.4 us, 2.3 to 2.6 each, and at typical the model's excitation-path run beside them |
| model | 3 | 3.4 | excitation path: two 3.9 us trim runs and 23.9 us from enable; readout chain: 17.4 and 7.4 us; .noise |
| excite | 5 | 1.7 | two 3.9 us trim runs and one 11.3 us period, all from the operating point |
| loop_vtoi | 3 | 2.6 | the gain trim's two 3.9 us runs, then 12 operating points with two AC sweeps each |
| idle | 1 | about 7 | 4.7 us with the logic in d_cosim, then 0.2 us of power-down with the flow's routed logic as kit-cell transistors |
| en_hold | 3 | about 2.3 | about 20 transistor runs of the routed logic, 6 ns each, started from the RTL's state |
| flow | 1, and once in the build | about 3.3 | the stock flow, most of it in detailed routing |
| loop_int | 3 | 1.4 | 12 operating points with two AC sweeps each |
| first_ramp | 3, and 3 under the planted fault | 0.4 | one 3.9 us run |
| loop_buffers, offset_int, offset_vtoi, logic | 3, 8, 16, 1 | under 1 | operating points and AC; Icarus |

A run's time points follow its events: about 230 a microsecond over the trim runs, with 5 ns steps
held by a pacing source across each 250 ns decision window, and about 280 a microsecond over a
conversion with the logic. The CI target of 25 minutes and 150 CPU-minutes is not met, and
`ci_time` stands in `signoff/pending` with these figures.

## Running it

On a fresh machine of this kind (Debian with the kit in `/opt/pdk`, ngspice, xschem, Magic,
Netgen, KLayout, Yosys, Icarus, OpenROAD with its flow scripts and `signoff` installed), from a clone of this repository:

| What | Command |
|---|---|
| Conversion sweep at the typical corner (the main job: trim, then the whole circuit with the logic at -100, -50, 0, +50 and +100 uT side by side, and a table of code against field from the transistors and the model) | `make sweep` |
| Tests and the whole sign-off, as CI runs them | `bash .ci/run` |

`make bench BENCH=readout CORNER=slow_cold` runs one bench at one corner without its mismatch
samples, `make layout` draws the readout core, `make flow` runs the logic through the stock flow,
`make logic` runs the logic's testbenches, `make records` the model's long records, `make plots
RUN_LABEL="..."` draws the datasheet's curves and tables from the last sign-off run, and
`make test` runs the tests and the sign-off on a machine that already has the Python packages.

The sign-off tool `signoff` is required. It is installed on the machine, not in this repository,
and the project writes no check that it makes. Its last line decides: only `SIGNOFF PASS` is signed
off. In the CI run above all four configurations ended with `SIGNOFF PASS`. The items left in
`signoff/pending` are the project's own budgets (CI time, the V-to-I's start-up and the gain
law's reach at tt), which signoff does not judge.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic and symbol each, netlisted by `make netlist` |
| `layout/` | Magic scripts that draw the preamp, comparator and down level shifter, and their make rules |
| `spice/` | the analog top `rv_analog.spice`, the readout chain `rv_readout.spice` and the estimated wire loads `rv_wires.spice` |
| `rtl/` | the logic, `rv_ctrl.sv` |
| `flow/` | synthesis to kit cells for d_cosim's tests, the stock OpenROAD flow (`run.sh`, its config, SDC and hooks), its figures, and the converter that writes the logic as a SPICE netlist |
| `benches/` | the sensor bench model and its check, the buffers' loop deck, the offset, law, hysteresis and pulse decks, the logic's testbenches (`logic/`) and the EN hold testbench (`en_hold/`) |
| `redvane/` | the bench rig, the trim procedure, the V-to-I's and the integrator's loop benches, the measurements, the model and its long records, the logic bench's vectors, the EN hold bench, and the datasheet's plots and tables (Python) |
| `signoff/` | `redvane.toml` and the cell configurations, the locked limits files, and `pending` |
| `tests/` | pytest cases, test inputs in `cases/`, planted faults in `faults/` |
| `doc/` | datasheet, design review and design notes, plots and layout pictures |
