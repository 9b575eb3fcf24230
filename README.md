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

The figures below come from one whole CI run, `bash .ci/run` in a clean clone of commit 94e20bc
with an empty HOME on the 8-core machine of 2026-12-20 (`signoff run` of each configuration in
`signoff/`). All four configurations ended with `SIGNOFF PASS`. The readout core is simulated as
drawn and extracted, and the rest as schematics with estimated wire loads, which signoff labels
"schematic" for the mixed netlist. Rows marked model come from the Python model with its
parameters from block runs at the same corner. A pm row prints one margin per operating point and
every one is judged, so the table gives the worst of them. The datasheet's electrical tables are
generated from the same run.

| Row | Limit | typical | slow_cold | fast_hot | Bench | From |
|---|---|---|---|---|---|---|
| ipk_trimmed (mA) | 9.5 to 10.5 | 10.00 | 10.08 | 10.00 | excite | transistors |
| ipk_trimmed_temperature (mA, typical die at 0 and 70 C) | 9.5 to 10.5 | 0 C: 10.08, 70 C: 9.86 | | | excite | transistors |
| delay_mismatch (ns) | 5 or less | 0.074 | 0.185 | 0.036 | readout | transistors, readout core extracted |
| delay_mismatch_mc (ns, 8 samples at 0 and 70 C, 3.0 and 3.6 V) | 5 or less | worst 1.25 of 32 runs | | | readout | transistors, readout core extracted |
| first_code (us) | 30 or less | 23.53 | 23.53 | 23.53 | convert | transistors with the RTL |
| idle_current (uA) | 5 or less | | | 3.50 | idle | transistors, logic as the flow's routed netlist |
| active_current (mA) | 13 or less | 5.84 | | | convert | transistors |
| span_typical (codes) | 190 to 210 | 201 | | | convert | transistors with the RTL |
| code_plus50 (codes) | 92 to 108 | 102 | 100 | 103 | convert | transistors with the RTL |
| model_span (%) | 3 or less | 1.49 (model 204, transistors 201) | | | convert | model against transistors |
| nonlinearity (%FS) | 0.5 or less | 0.017 | 0.019 | 0.018 | model | model |
| code_noise (LSB rms, stretch) | 1 or less | 0.088 | 0.079 | 0.097 | model | model, estimate from .noise |
| pm_integrator (deg) | 45 or more | 66.9 | 61.4 | 63.2 | loop_int | transistors |
| pm_vtoi (deg, codes 0, 32 and 63 at 0.5, 5 and 10.5 mA) | 45 or more | 63.7 | 67.9 | 58.7 | loop_vtoi | transistors |
| pm_buffers (deg, both VCM buffers) | 45 or more | 72.3 | 74.0 | 70.2 | loop_buffers | transistors |
| logic_bench (failures) | 0 | 0 of 337 checks in 25 cases | | | logic | RTL in Icarus |
| logic_reset (unknown outputs) | 0 | 0 | | | logic | RTL in Icarus |
| route_violations | 0 | 0 | | | flow | routed flow |
| slack_slow (ns, 5% derate) | 0 or more | 0.275 (hold; setup 4.30) | | | flow | routed flow, slow Liberty |
| slack_fast (ns, 5% derate) | 0 or more | 0.118 (hold; setup 4.71) | | | flow | routed flow, fast Liberty |
| rv_preamp, rv_comparator, rv_lvldown: delay_mismatch (ns), each alone | 5 or less | see below | | | pulse | extracted |

The project's own rows, from the same run:

| Row | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| ipk_untrimmed (mA, first ramp at gain code 32) | 6.4 to 15.9 | 10.65 | 8.08 | 14.34 | first_ramp |
| offset_integrator (mV, 8 samples) | within 1.5 | worst -0.94 | | | offset_int |
| vcm_ramp (mV, VCM along the ramps) | 1 or less | 0.36 | 0.31 | 0.44 | excite |
| en_clear_hold (bits of CODE and OVR neither old nor new) | 0 | 0 | 0 | 0 | en_hold |

Each drawn cell has its own configuration, in which DRC, LVS and its share of the delay mismatch
are judged on the extracted netlist:

| Cell | typical | slow_cold | fast_hot | Size (um) |
|---|---|---|---|---|
| rv_preamp (ns) | 0.194 | 0.235 | 0.149 | 161 x 238 |
| rv_comparator (ns) | 0.182 | 0.092 | 0.190 | 108 x 61 |
| rv_lvldown (ns) | 0.017 | 0.025 | 0.011 | 19 x 22 |

Four planted faults are caught in that run, each a patch in `tests/faults/` that signoff applies to
a copy: the V-to-I's sense resistor at twice its width (`ipk_untrimmed`), one preamp load resistor
drawn 21.72 um long in place of 21.27 um in schematic and layout alike, which moves the detection
delays that the model takes (`rv_preamp` `delay_mismatch`, 13.5 to 13.8 ns), the comparator's input
pair gates swapped in the layout (LVS), and a window of 2001 clocks in the RTL (`logic_bench`).

Other figures of the same run, for the review's cases:

| Figure | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|
| trim codes TRIM_IPK (excite, convert, model) / TRIM_VOS (readout and model, convert) | 28 / 32, 34 | 46 / 32, 34 | 9 / 32, 34 | excite, readout, convert, model |
| model parameters: trimmed peak (mA), rise and fall delays from the pulse's peak (ns) | 10.02, -31.90, -31.98 | 10.09, -35.71, -35.90 | 9.86, -25.66, -25.63 | model |
| ramp intercept, two halves (ns from the valley) | -4.1, -5.0 | -0.4, -1.9 | -4.5, -4.5 | excite |
| VCM peak-to-peak over the whole period, with the switches' kicks (mV) | 10.2 | 7.8 | 12.6 | excite |
| coil nodes within 0.5 us of EN falling after the first code (V) | 3.03 to 3.34 | 2.71 to 3.05 | 3.34 to 3.63 | convert |
| coil current when EN falls at the first peak, untrimmed (mA) | | | 14.2 | idle |
| coil nodes within 1 us of that (V), and the decay to 0.1 mA (ns) | | | 3.18 to 3.64, 326 | idle |
| EN_A falling after EN (ns) | | | 2.1 | idle |
| VREFP, VREFN, IBIAS in power-down (nA) | | | 0.090, 0.070, 0.027 | idle |
| VDDA, VDDD in power-down (uA) | | | 0.008, 3.49 | idle |
| EN fall against the CLK edge where CODE turns from old to new, at the pins (ps) | -107 | -179 | -69 | en_hold |

The main job, `make sweep`, converted at five fields at the typical corner on 2026-12-20, on the
tree that was then committed as 94e20bc (folder `build/signoff/redvane.sim.convert/spec/convert/typical`;
18 minutes on 8 cores, 68 CPU-minutes). It ends with this table; the model's codes use the
parameters of the excitation-path and readout-chain block runs at the same corner:

| Field (uT) | -100 | -50 | 0 | +50 | +100 |
|---|---|---|---|---|---|
| CODE, whole circuit with the logic (readout core extracted) | -202 | -99 | +2 | +102 | +202 |
| CODE, model | -204 | -102 | 0 | +102 | +204 |

The whole circuit reads +2 at 0 uT, one step of the dual-edge count, and its span from -50 to
+50 uT is 201 codes against the model's 204.

### Long records on the model

`make records` runs the model bench at the typical corner at 0, 27 and 70 C and then the model at
1 uT steps over +-100 uT, at each temperature, and out to +-760 uT at 27 C. From its run on
2026-12-20 on the tree committed as 94e20bc (model, parameters from block runs with the readout
core extracted and the rest schematic):

| Temperature (C) | Nonlinearity (%FS, 201 fields) | Codes per uT | Largest code error from the fitted line | Span, -50 to +50 uT | Code noise (LSB rms, from .noise) |
|---|---|---|---|---|---|
| 0 | 0.016 | 2.022 | 1.43 | 200 | 0.082 |
| 27 | 0.018 | 2.038 | 1.48 | 204 | 0.088 |
| 70 | 0.022 | 2.065 | 1.62 | 208 | 0.097 |

Every figure meets its row. The span grows by 4% from 0 to 70 C because the trimmed peak current
falls from 10.09 to 9.87 mA with the rppd's temperature coefficient. Out of range, OVR sets from
+700 uT and from -705 uT (CODE 2000, CMP held at the preset's level), and CODE reads +1380 and -1381
at +690 and -690 uT.

## Cost

The whole CI run of 94e20bc took 53.2 minutes on 8 cores (3189 s) and 289.7 CPU-minutes, as
`.ci/run` printed. The CPU of the sign-off's simulations, from each run's log (the `s of CPU` lines
of the command benches, and the helpers' own timings for the flow, en_hold and idle):

| Bench | Runs in CI | CPU a run (min) | Where the time goes |
|---|---|---|---|
| readout | 35 | 3.4 (119 in all) | two runs of the chain: 17.4 us at two offset codes, then 7.4 us at the corner |
| convert | 3 | 25 to 30 at typical, 17 elsewhere (63 in all) | trim, then one or two whole-circuit conversions with the logic, 12 to 13 each, and at typical the model's block runs beside them |
| idle | 1 | 19 | 4.7 us with the logic in d_cosim, then 0.2 us of power-down with the flow's routed logic as kit-cell transistors |
| excite | 5 | 3.5 | two 3.9 us trim runs and one 11.3 us period, all from the operating point |
| model | 3 | 5.2 | excitation path: two 3.9 us trim runs and 23.9 us from enable; readout chain: 17.4 and 7.4 us; .noise |
| en_hold | 3 | 5 to 6 | about 20 transistor runs of the routed logic, 6 ns each, started from the RTL's state |
| flow | 1, and once in the build | 4.5 | the stock flow, most of it in detailed routing |
| first_ramp | 3, and 3 under the planted fault | 0.7 | one 3.9 us run |
| loop_int, loop_vtoi, loop_buffers, offset_int, logic | 3, 3, 3, 8, 1 | under 1.5 | operating points and AC; Icarus |

A run's time points follow its events: about 50 a microsecond on the ramps, 200 across each 250 ns
decision window, where a pacing source holds 5 ns steps, and 300 to 800 at each peak and valley,
where the sensor's common mode rings at 84 MHz. A conversion with the logic takes about 750 a
microsecond, because the clock's d_osc puts an analog breakpoint at every edge. The CI target of
25 minutes and 150 CPU-minutes is not met, and `ci_time` stands in `signoff/pending` with these
figures.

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
`signoff/pending` are the project's own budgets (CI time and the V-to-I's start-up), which signoff
does not judge.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic and symbol each, netlisted by `make netlist` |
| `layout/` | Magic scripts that draw the preamp, comparator and down level shifter, and their make rules |
| `spice/` | the analog top `rv_analog.spice`, the readout chain `rv_readout.spice` and the estimated wire loads `rv_wires.spice` |
| `rtl/` | the logic, `rv_ctrl.sv` |
| `flow/` | synthesis to kit cells for d_cosim's tests, the stock OpenROAD flow (`run.sh`, its config, SDC and hooks), its figures, and the converter that writes the logic as a SPICE netlist |
| `benches/` | the sensor bench model and its check, the loop, offset, law, hysteresis and pulse decks, the logic's testbenches (`logic/`) and the EN hold testbench (`en_hold/`) |
| `redvane/` | the bench rig, the trim procedure, the measurements, the model and its long records, the logic bench's vectors, the EN hold bench, and the datasheet's plots and tables (Python) |
| `signoff/` | `redvane.toml` and the cell configurations, the locked limits files, and `pending` |
| `tests/` | pytest cases, test inputs in `cases/`, planted faults in `faults/` |
| `doc/` | datasheet, design review and design notes, plots and layout pictures |
