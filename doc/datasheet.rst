Redvane datasheet
=================

Redvane turns one axis of a ring-core micro-fluxgate into a signed 12-bit code. It drives the
excitation coil with a 100 kHz bipolar triangle of 10 mA peak, and measures how long the core sits
in its positive state against its negative state. The difference is proportional to the external
field along the axis, and the logic counts it at 100 MHz on both clock edges over two excitation
periods, so +100 uT reads as +200. The first code is ready 23.54 us after EN rises, and a new one
follows every 20 us while EN stays high.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Use
   * - VDDA, VDDD, VSS
     - supply
     - 3.0 to 3.6 V, 1.08 to 1.32 V, 0 V
     - analog supply, logic supply, common ground and substrate
   * - EXC_P, EXC_N
     - output
     - 3.3 V
     - excitation coil, 10 mA peak either way
   * - PICK_P, PICK_N
     - input
     - near 1.1 V
     - pickup coil, biased to VCM by the preamp's own buffer
   * - VREFP, VREFN
     - input
     - 1.40 V, 0.80 V
     - host references, open in power-down
   * - IBIAS
     - input
     - 10 uA
     - host bias current while EN is high
   * - CLK
     - input
     - 1.2 V
     - 100 MHz, may keep running in power-down
   * - RST_N, EN
     - input
     - 1.2 V
     - asynchronous reset of CODE and OVR, enable
   * - TRIM_IPK[5:0], TRIM_VOS[5:0]
     - input
     - 1.2 V
     - peak-current and preamp-offset trim codes, set per die
   * - CODE[11:0], VALID, OVR
     - output
     - 1.2 V
     - two's-complement code, one-clock strobe, over-range

Ratings
-------

The sg13_hv devices are rated at 3.3 V at most across the gate, for L of 0.6 um or more (NMOS) and
0.5 um or more (PMOS) (SG13G2 process specification, sections 2.4 and 2.5). Every gate that swings
the whole domain (the level shifters, the bridge's switches and their drivers, the comparator's
output stage, the enable and trim switches) sees the whole analog supply, which reaches 3.6 V, and
many of these devices are drawn at 0.45 um. The coil pins overshoot VDDA at each valley reversal
and just after enable, so the bridge's NMOS can see more than 3.3 V across the gate even at the
nominal supply. Every table below is characterized to 3.6 V, but the kit's rating does not cover
the device lifetime at these stresses.

Operation
---------

After EN rises, a two-flop synchroniser releases the logic on the second clock edge. For 100
clocks the integrator is clamped to VCM, the bridge points positive and the comparator is preset
high, so the biases settle. The integrator then ramps for 250 clocks to the first positive peak of
the coil current, where the comparator is released and the first window of 2000 clocks starts. At
its end CODE and OVR are loaded, and a clock later VALID is high for one clock. Windows follow back
to back.

The integrator ramps up and down once every 500 clocks (one REFSEL period), and the bridge reverses
the coil at each valley, so the excitation period is 1000 clocks (100 kHz) and the coil current is a
triangle whose slope is continuous through zero. The up and down ramps are 250 and 249 clocks long,
and the integrator is clamped for the last clock of each REFSEL period, so the V-to-I never cuts off
at the valley.

CODE is 2 (T+ - T-) / 10 ns, where T+ and T- are the times the core spends in each state during
one period. It moves in steps of 2. A window that sees fewer than four comparator transitions sets
OVR, because beyond about 700 uT the core no longer switches.

When EN falls, every flop but CODE and OVR is cleared at once, the bridge turns both PMOS switches
on so that the coil current freewheels through VDDA, and every path from VREFP, VREFN, IBIAS and
VDDA opens. CODE and OVR keep their values until RST_N or the next result.

Timing
------

All times count from the rising edge of EN, with CLK at 100 MHz. The logic's figures are exact
clock counts (RTL and ``logic`` bench); the analog ones name their bench.

.. list-table::
   :header-rows: 1

   * - Event
     - Time
     - Note
   * - EN_A rises
     - 2 clocks
     - two-flop synchroniser
   * - clamp released, first ramp starts
     - 102 clocks (1.02 us)
     - biases settle while the integrator is clamped
   * - first positive peak, comparator released
     - 352 clocks (3.52 us)
     - the first window starts
   * - CODE and OVR loaded
     - 2353 clocks (23.53 us)
     - a clock ahead of VALID
   * - first VALID
     - 2354 clocks (23.54 us)
     - one clock high, CODE and OVR valid from its rising edge
   * - later VALIDs
     - every 2000 clocks (20 us)
     - CODE and OVR hold until the clock before the next VALID
   * - EN falls to EN_A low
     - without a clock edge
     - asynchronous clear; ``idle`` prints ``en_a_fall_ns`` at the pins, about 2 ns, which is the
       co-simulation's own 2 ns of bridge and output delay around an RTL that clears in zero time
   * - coil current after EN falls
     - freewheels to 0.1 mA in about 330 ns
     - from 14.2 mA untrimmed at fast_hot, the worst case (``idle`` prints ``coil_decay_ns``)

The host captures CODE and OVR on the rising edge of VALID. Both are loaded a clock earlier and then
hold for 1999 clocks, so the host sees the new result with a whole clock of setup. Static timing of
the flow's routed netlist (``flow`` bench, 5% derate) leaves a worst slack of 0.242 ns (hold) and
4.27 ns (setup) at the slow Liberty corner (1.08 V, 125 C), and 0.103 ns (hold) and 4.71 ns (setup)
at the fast one (1.32 V, -40 C), in the CI run named below. That run prints no pin-to-pin delays of
VALID, CODE and OVR, so none are given here.

EN may fall at any time. A window that has not ended gives no VALID and leaves CODE and OVR at the
last result. If EN falls within the clock between the load and VALID, CODE and OVR hold the new
result but no VALID comes. If EN falls on the very clock edge that loads CODE, CODE takes either the
old or the new result, and no mix of the two was seen (``en_hold`` bench at typical, slow_cold and
fast_hot in the CI run named below, the flow's routed netlist as transistors cut to the
cells that decide CODE and OVR). The bench closes in on the switch from old to new until the last
run that keeps the old result and the first that loads the new one are 5 ps apart, so a window of EN
timing that mixes the two, if there is one, is narrower than that. The switch comes when EN falls
103 ps (typical), 180 ps (slow_cold) and 73 ps (fast_hot) ahead of the CLK edge at the pins, because
EN passes an input buffer that CLK does not. RST_N clears CODE
and OVR at once and restarts the sequence, and EN may be held high through power-up and reset.

Trim
----

Each die gets two codes from short runs at 3.3 V and 27 C. The peak-current code sets the gain of
the V-to-I's difference network, two complementary strings of binary-bypass rppd segments whose
law is g = (90 + code) / (156.25 - code), 1.65% a code at the middle and 0.59 to 1.68 of nominal
over the 64 codes. The offset code moves the preamp's offset by 0.23 mV a code (plus and minus
7.3 mV), with code 32 in the middle. The procedure is ``redvane/trim.py``:

1. At TRIM_IPK 32, read the peak current of the first ramp, and take the code for 10 mA from the
   logarithm of the reading and the nominal step.
2. At that code, read the first ramp again. The die's own step comes from the two readings, and
   the code for 10 mA follows from the secant of the logarithm of the peak against the code.
3. With the readout running, read the delay mismatch at TRIM_VOS 24 on one excitation period and
   at TRIM_VOS 40 on the next, so that only the offset code changes between the two readings. The
   offset code is where the secant of the mismatch crosses zero.

The first ramp reads the same peak as the second period within 0.03% (10.063 mA in the model
bench's second trim run at typical against 10.066 mA over the second period of its record, in the
CI run named below, readout core extracted and the rest schematic), so the trim needs no settled
period. Step 3 rides on step
2's run, so both codes come from two runs.

Model
-----

The Python model (``redvane/model.py``) follows the same equations. The core switches up when the
coil field plus the external field rises through +Hc and down when it falls through -Hc. CMP
follows each switch after the chain's detection delay, rising or falling, and reaches the counter
two clocks late through the sampling flops. The first window is counted on the coil current from
enable, so the first period's settling is in the code. Its parameters come from the model bench at
each corner, a record of the whole macro trimmed by the procedure above and run from its operating
point with the bench's own control waveforms: the coil current to the end of the first window, the
rise and fall detection delays and the preamp's output slopes on its first two decisions, and the
noise from ``.noise`` of the macro at its operating point. The code noise is an estimate, because
ngspice has no periodic noise analysis: the chain's output noise divided by the pulse's slope at
CMP's edge gives each edge's jitter, and the four edges of a window are taken as independent. The
model is compared with conversions of the whole circuit with the logic, which start from EN and run
at plus and minus 50 uT (``model_span``).

Electrical characteristics
--------------------------

The tables are generated by ``make plots`` (``redvane/tables.py``) from the ``spec/values.csv``
files of one whole sign-off run, today the whole CI run of commit 7f9976c in a clean clone on
2026-12-21, which the generated file names in its first line. The last column says where each
figure comes from: the model, the schematic (the macro's benches simulate the drawn readout core
extracted and every other block as schematic, which signoff labels schematic), the extracted
layout of a cell alone, the RTL or the routed flow.

The power-down current is read with CLK running, from the power-down operating point, as the charge
into both supply pins over ten clock periods, where it repeats every period. A reading over 2 us
from 4 us after EN falls would cost some 40 s of CPU a clock period with the logic as transistors. The coil's freewheel after EN falls (about 330 ns to 0.1 mA from 14.2 mA) is printed by
the same bench.

.. include:: electrical.rst

Curves
------

The plots are drawn by ``make plots`` (``redvane/plots.py``) from the same sign-off run. The code
plot takes the five fields of ``make sweep`` where one has been run, and otherwise the sign-off's
conversions at plus and minus 50 uT, as it does here. Each names its run.

The coil current over the second period after enable, trimmed, at the three corners (the model
bench's records of the macro):

.. image:: coil_period.png

A positive pickup pulse, the preamp's output and CMP at the typical corner (the model bench's
record at typical):

.. image:: pulse_and_cmp.png

The first code against field, from the whole circuit with the logic and from the model with the
record's parameters:

.. image:: code_against_field.png

The delay mismatch after trim at the three corners and over the mismatch samples (the
``readout`` bench, on the whole macro):

.. image:: delay_mismatch.png

Layout
------

The preamp, comparator and down level shifter are drawn by the Magic scripts in ``layout/`` from
the kit's device generators (``make layout``). The pictures are drawn by ``make layout-png``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Matching
   * - ``rv_preamp``
     - 161 x 238
     - input pair as ABBA halves of 8 fingers with dummies, loads interdigitated, offset DAC's upper
       bits split in halves
   * - ``rv_comparator``
     - 108 x 61
     - diode and cross-coupled quad as common-centroid units, output mirror balanced
   * - ``rv_lvldown``
     - 19 x 22
     - rise and fall paths drawn alike

.. image:: rv_preamp_layout.png

.. image:: rv_comparator_layout.png

.. image:: rv_lvldown_layout.png
