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

RESULTS_TABLE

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
