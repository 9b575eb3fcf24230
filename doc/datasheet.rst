Redvane datasheet
=================

Redvane turns one axis of a ring-core micro-fluxgate into a signed 12-bit code. It drives the
excitation coil with a 100 kHz bipolar triangle of 10 mA peak, and measures how long the core sits
in its positive state against its negative state. The difference is proportional to the external
field along the axis, and the logic counts it at 100 MHz on both clock edges over two excitation
periods, so +100 uT reads as +200. The first code is ready 23.53 us after EN rises, and a new one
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

Operation
---------

After EN rises, a two-flop synchroniser releases the logic on the second clock edge. For 100
clocks the integrator is clamped to VCM, the bridge points positive and the comparator is preset
high, so the biases settle. The integrator then ramps for 250 clocks to the first positive peak of
the coil current, where the comparator is released and the first window of 2000 clocks starts. At
its end CODE and OVR are loaded and VALID is high for one clock. Windows follow back to back.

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

The first ramp reads the same peak as the period after it within 0.1% (9.995 against 10.002 mA in
the ``excite`` bench at typical, whole CI run of f55a169, readout core extracted and the rest
schematic), so the trim needs no settled period. Step 3 rides on step 2's run where both codes are trimmed together.

Results
-------

The table of results, with the run that made each figure, is in the README. In short, from the
whole CI run of 2026-12-20 (commit f55a169) at the typical corner after trim, with the readout core
extracted and the rest schematic: peak coil current 10.00 mA, delay mismatch 0.074 ns (1.25 ns at
worst over 32 mismatch runs at 0 and 70 C, 3.0 and 3.6 V), first code 23.53 us after EN, 5.84 mA
from VDDA while converting, a span of 201 codes from -50 to +50 uT against 204 from the model, and
3.05 uA in power-down at fast_hot with CLK running.

Curves
------

Both plots are drawn by ``make plots`` (``redvane/plots.py``) from the run folder of ``make sweep``,
``build/signoff/redvane.sim.convert/spec/convert/typical``: the ``convert`` bench at the typical
corner with the fields -100, -50, 0, +50 and +100 uT. The readout core is extracted there and the
rest is schematic. The first is the block run that feeds the model: one excitation period after
trim, with the pickup pulses and CMP.

.. image:: excitation_period.png

The second is the model's code across the field range, from that block run's coil current and
detection delays, with the whole circuit's first codes at the five fields.

.. image:: code_against_field.png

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
