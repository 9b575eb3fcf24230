Design notes
============

Each entry is a failure met while the first circuit was built, with its cause and the fix that went
in. Figures are from schematic simulations at the corner named.

Excitation path
---------------

Clamp left VINT low at the valley
   The clamp switch carried the 2 uA input current, so VINT sat 2 mV below VCM at each valley and
   the V-to-I cut off. Both reference switches now open while CLAMP is high.

VINT kicked at clamp release
   VINT dropped 20 to 28 mV for about 30 ns because the integrator's output stage had too little gm
   at high frequency. A 20 uA input stage, a 60 uA output stage and Cc = 0.6 pF took the unity-gain
   frequency from 8.7 to 26 MHz. The kick is now 11 to 21 mV for about 10 ns.

V-to-I lagged the ramp by 35 ns
   Its loop crossed over at 2 to 5 MHz. Cc went from 2 to 0.8 pF, and 0.2 pF from VINT and from the
   sense node to the ladder taps cancel the ladder's pole. It now crosses at 5 to 10 MHz with 64 to
   75 degrees of margin.

Ramp intercept moved with the trim code
   A resistor at the grounded end of the VINT ladder gave a fixed offset in the sense voltage, so
   the intercept was -26 ns at code 0. Lengthening the VCM end of the feedback ladder by 460 ohm
   makes the offset scale with the gain.

V-to-I stuck at its low rail after enable
   It railed while VCM rose and took microseconds to recover, because the output device was off and
   the amplifier had 2.3 mV of drive. A gate-floor detector (a 1/40 replica of the output device with
   a 1 uA load) now pulls the first stage down near the rail.

Coil spike at start
   The V-to-I was enabled about 0.25 us before the bridge's steering conducted. With no drain
   voltage on its output device its loop was open, so the gate climbed to 0.6 to 1.6 V, and when
   the bridge lifted SINK by 2.4 V the gate was kicked up through the channel capacitance, giving 8
   to 12 mA for about 40 ns. A hold node (2 pF charged to VDDA while disabled, discharged through
   150 kohm only once EN and SINK are both high) now holds the first stage's output high through a
   source follower until the bridge has lifted SINK, then lets it down with 0.3 us. Holding the gate
   itself still spiked, because the first stage and the floor detector then drove its output to
   the rail and the gate slewed at full current on release (7 mA), so the floor detector's replica
   went from L = 2 to 8 um. What is left is about 1.2 mA for 4 ns as the steering closes onto SINK.
   A start run of the excitation path alone (EN at 0.22 us, the first ramp at 1.22 us, schematic,
   not part of CI) gave:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt, before
        - tt
        - ss, 3.0 V, 0 C
        - ff, 3.6 V, 70 C
      * - largest coil current in the start (mA)
        - 12.4
        - 1.20
        - 1.09
        - 1.32
      * - largest after the bridge closes (mA)
        - 3.86
        - 1.06
        - 0.95
        - 1.04
      * - VINT, VCM, VCMB, SINK settled by (us)
        - 0.64, 0.63, 0.65, 0.70
        - 0.64, 0.64, 0.67, 0.81
        - 0.73, 0.71, 0.72, 0.86
        - 0.56, 0.55, 0.66, 0.79

Binary-bypass steps at the carries
   With the first switch sizing the carries came out 8 to 14% of a step low at tt and ff. Each
   bypass switch now scales with its segment (16 to 0.5 um), so a change of on-resistance with
   corner, supply or temperature changes every step alike, and the segment lengths are fitted so
   that what is left, from switches at different voltages along the string, is centred between ss
   and ff. Steps are 1.52 to 1.81% over the three corners (``tests/test_vtoi_law.py``).

V-to-I margin lowest at code 0
   The feedback factor is 0.61 at code 0 against 0.36 at code 63, so the loop crosses over higher
   there, at 13 MHz. With 0.2 pF feedforward capacitors code 0 had 52.8 degrees at fast_hot; with
   0.43 pF it has 58.7 (``loop_vtoi``).

Integrator offset of 2.9 mV
   With the clamp closed the integrator's offset had a sigma of 2.0 mV over 8 samples, 1.8 mV of it
   from the 2u/2u NMOS mirror and 1.0 mV from the 40u/1u input pair. The pair went to 300u/2u at
   30 uA a side and the mirror to 24u/8u at the output device's current density, which gives a
   sigma of 0.43 mV over 32 samples (``benches/offset_int.sp``, schematic). A 2.2 pF Miller
   capacitor holds the unity-gain frequency at 19 to 32 MHz, and a zero resistor of about 2.5/gm
   recovers the margin lost to the slower mirror (61 to 67 degrees). The larger gate adds about
   1.6 pF to VCM, which now settles to 0.5 mV some 500 ns after EN, inside the 1 us start phase.

Freewheel decay slower than the plan's 100 ns
   When EN falls at a peak the coil current freewheels through both PMOS switches, so it decays
   with the coil's L/R. The coil alone gives 2 uH / 20 ohm = 100 ns, so no shorted freewheel can
   bring 12.6 mA below 0.1 mA in under 4.8 time constants; with the switches' 5 ohm each it takes
   about 320 ns (``idle``, fast_hot). A faster decay needs a clamp voltage across the coil, which
   would lift a coil node a diode above VDDA, the case that the bridge's power-down state was drawn
   to avoid. The decay does no harm: the power-down current is read 4 us after EN falls, and a new
   enable starts with 1 us of clamp. The coil node's 41 mV above VDDA forward-biases no junction to
   speak of. The plan's figure was wrong, and the row was closed.

VCM still settling at the first ramp
   The V-to-I's larger VCM buffer pair (600u/3u) put about 4 pF more on VCM, whose divider had a
   50 kohm Thevenin resistance, so at the end of the start VCM still stood 12 mV low (typical,
   ``start`` bench) and settled to 0.5 mV only 0.8 us into the first ramp, and a conversion's
   clamped integrator offset read 0.5 mV away from the trim's. The divider went from 100 to
   50 kohm a side. It now draws 6 uA from each reference, and VCM settles 130, 272 and 407 ns before
   the first ramp at slow_cold, typical and fast_hot.

Passive VCM moved with the V-to-I's input current
   VCM moved by 5 to 15 mV as the current of the V-to-I input network changed along the ramp. The
   V-to-I now buffers VCM for its own network.

Coil node at 4.1 V at power-down
   A strong gate pull-down stopped the sink before the bridge's PMOS switches closed. The pull-down
   is now weak (0.5 um / 2 um).

Steering NMOS saw 3.7 V
   The steering devices opened about 10 ns after EN fell while the output device still conducted,
   which dragged SINK to -0.2 V at fast_hot. Long-L inverters and 1 pF delay the steering by about
   80 ns, so the output device is off first and SINK stays above 1.5 V.

Integrator loop bench railed
   The DC inductor of the loop break made VREFN equal VCM, which the divider pushed towards 1.4 V.
   Both references are 1.1 V in that bench.

VCM buffer margin
   The VCM buffer had 48 degrees at fast_hot. Its output stage went from 30 to 60 uA, with
   Cc = 1.5 pF and Rz = 2 k, giving 71 to 75 degrees.

V-to-I offsets of 2 to 3 mV
   The VCM buffer (a 20u/1u pair on a 2u/2u mirror) and the main amplifier (40u/1u on 4u/2u) had
   offsets of 2.6 and 2.3 mV sigma, and the main one counts about twice at the sense node. Over 48
   mismatch samples the static zero crossing of the ramp spread from -85 to +54 ns, and 22 samples
   sat on the floor detector at the valley. We resized them as the integrator's: both pairs are
   600u/3u, and the mirrors are long at the current density of their output devices (20u/10u in the
   main amplifier, 16u/16u in the buffer). The end resistors of both strings went from 2 to 4 um
   wide at the same resistance, because their rppd mismatch alone gave 0.7 mV at the sense node. The
   pairs load the taps with about 4.5 pF of gate each, so CFP and CFN went from 0.43 to 0.86 pF, the
   main amplifier's zero resistor from 1.4 to 15.6 k, and the buffer's Miller capacitor and zero
   resistor from 1.5 pF and 2 k to 3.7 pF and 15.6 k. The larger gates cost the integrator 7 to 9
   degrees through VINT.

   .. list-table::
      :header-rows: 1

      * - Figure (typical, gain code 32, 48 samples)
        - Before
        - After
      * - buffer offset, sigma and worst (mV)
        - 2.56, -7.03
        - 0.23, -0.60
      * - main amplifier offset, sigma and worst (mV)
        - 2.27, -7.61
        - 0.32, -0.87
      * - static zero crossing (ns)
        - -85 to +54
        - -24.1 to -2.8
      * - pedestal (mA)
        - 0.075 to 0.338
        - 0.011 to 0.093
      * - ``pm_vtoi``, typical, slow_cold, fast_hot (deg)
        - 63.7, 67.9, 58.7
        - 64.5, 76.4, 51.7
      * - ``pm_buffers`` (deg)
        - 72.3, 74.0, 70.2
        - 81.7, 74.6, 77.6
      * - ``pm_integrator`` (deg)
        - 66.9, 61.4, 63.2
        - 58.6, 55.4, 54.5

   The offsets come from ``offset_vtoi`` on the schematic with ``--samples 48``, and the margins
   from the loop benches at each corner without mismatch. ``first_ramp`` reads 10.65, 8.09 and
   14.33 mA at the three corners.

Valley pedestal on the floor detector
   The floor detector was meant to trip at 40 uA in the output device, 40 times its 1 uA load. It
   tripped near 0.1 mA, which we put down to the output device's drain voltage, about 1.4 V above
   its replica's, and the nominal pedestal of 0.10 mA sat on its knee (FLOOR at 0.43 V). A pedestal
   above 0.1 mA also puts the static zero crossing more than 25 ns before the valley, so we moved
   the detector instead. Its load is now 50 nA (1u/40u), which trips at 5.5 uA at typical (FLOOR at
   0.5 V), and the upper end of the N string is long by 0.3% of the string, which gives a nominal
   pedestal of 0.054 mA and a static zero crossing of -14.4 ns. The window between the detector and
   -25 ns is narrow against the spread that is left, about 21 uA sigma, most of it from the main
   amplifier and the strings' rppd mismatch. The detector's node now charges 20 times more slowly,
   and the start from EN (``convert``, ``idle``) has not been run with it.

Operating points of the loop benches at slow_cold
   With the large pairs the fresh operating point of ``loop_vtoi`` at gain code 0 and 10.5 mA,
   and of ``loop_buffers``, diverged to NaN at slow_cold and ran on as a transient operating point
   that failed. A 1 Tohm shunt on every node (``rshunt = 1e12``) in both decks cures it at every
   point and corner.

Loop benches read the margins high
   The V-to-I's loop deck read T = v(tapn) / (v(tapp) - v(tapn)) with a current into VINT. That is
   the loop gain only while the input pair's gates draw no current, and the 600u/3u pair's gate
   capacitance loads the difference network near the 4 MHz crossover. The deck read 52.4 degrees at
   fast_hot, code 0 and 0.5 mA, where double injection at XMX's gate reads 36.7. The integrator's
   deck never closed the clamp. Both loops are now broken inside their cell at a net that every
   path of the loop crosses, the V-to-I at XMX's gate and the integrator at its amplifier's output
   with CI and the clamp switch beyond the break, and read by Middlebrook's double injection on the
   excitation path as the top wires it (``loop_vtoi``, ``loop_int``, ``redvane/loops.py``). The old
   decks held VINT from a source, which fought the integrator's output and set its output stage at
   another current than on the ramp. VINT now follows VCM + delta through the integrator's own DC
   loop, and the integrator's ramping margin at fast_hot fell from about 52 to 44.8 degrees at code
   0 and 10.6 mA. From scratch, about one operating point in five failed at typical, at deltas that
   converged 2 mV away, so every converged point anchors the deck with a ``.nodeset`` and a failed
   one is nudged by a fraction of a millivolt or reached in smaller steps.

V-to-I margin short at fast_hot
   ``loop_vtoi`` read 36.7 degrees at fast_hot (gain code 0, 0.5 mA) and 45.4 at typical. The
   input pair's gates put about 3.2 pF on TAPN behind some 22 kohm of string, a pole near 1.8 MHz,
   and CFN's zero sits near 5 MHz at code 0, so the pair straddles the 3 to 8 MHz crossover and
   costs 30 to 38 degrees at every corner. fast_hot loses about 10 degrees more in the amplifier,
   because the bcs passives and the hot second stage move the Miller zero up. A larger CFN cancels
   the pole but delays VS behind VINT by about R_string (1 - x)^2 CFN, 25 ns for 1.1 pF at code 29,
   and raising CFP with it took 2.5 degrees from the integrator. A larger Miller capacitor held the
   margin but slowed the start, so the coil settled 166 ns before the first ramp at slow_cold
   instead of 238. We kept the low-frequency gain-bandwidth and put the phase lead in the Miller
   network. RZM went from 15.6 to 29.1 k, which puts the zero near 7 MHz, and a 0.34 pF capacitor
   across it (CZB) ends the phase lead near 16 MHz to hold the gain margin near 10 dB. The second
   stage went from 120 to 180 uA with MCM at 18u/1u, whose smaller gate keeps the pole that RZM
   makes at M_x2 above the zero. The V-to-I now leaves the start at its pedestal at typical, where it used to enter the
   first ramp cut off, so ``start`` reads the coil settled later than before. Figures from
   schematic simulations (the step overshoot from a deck at the operating point, not kept):

   .. list-table::
      :header-rows: 1

      * - Figure
        - Before
        - After
      * - ``pm_vtoi``, typical, slow_cold, fast_hot (deg)
        - 45.4, 54.3, 36.7
        - 51.3, 49.6, 48.9
      * - gain margin, typical, slow_cold, fast_hot (dB)
        - 12.4, 10.3, 15.0
        - 10.6, 10.0, 11.5
      * - overshoot of a 10% VINT step, fast_hot, code 0 at 0.5 mA (%)
        - 47.7
        - 33.2
      * - overshoot of a 10% VINT step, typical, code 32 at 5 mA (%)
        - 17.3
        - 7.6
      * - ``model`` nonlinearity, fast_hot (%FS)
        - 0.460
        - 0.035

Integrator margin with the V-to-I load
   With the V-to-I's network on VINT the integrator amplifier had 42.8 to 49.1 degrees clamped and
   44.8 to 54.8 ramping (``loop_int``, schematic), worst at fast_hot. Clamped, it is a follower that
   drives the input pair's gate on SUM through the clamp and the V-to-I's network, about 2.5 pF in
   all, so the output pole sits near 14 MHz, where the Miller zero cancels it. The margin was set at
   the first stage's output A_x2, where 138 fF of drain junction and output-device gate met the
   8.8 kohm zero resistor at fast_hot, and every further 0.1 pF there cost 4 degrees. The input pair
   is now drawn in 4 fingers with shared drains, the output device went from 12u/2u to 6u/1u at the
   mirror's current density, and the zero resistor from 38 to 40 um to stay near 2.5/gm, which
   leaves 55 fF on A_x2. A 2.65 pF Miller capacitor gave as much margin, but the slower integrator
   lowered the V-to-I's margin, so it was not kept. A 5 mV step on the clamped follower now
   overshoots 8% at fast_hot, down from 16%, and VINT's dip at clamp release fell from 25 to
   14 mV (an ``excite`` run at typical). An even finger count takes another branch of the kit's
   MOS subcircuit, which draws other mismatch samples for the same seeds.

   .. list-table::
      :header-rows: 1

      * - Figure (schematic)
        - Before
        - After
      * - ``pm_integrator``, typical, slow_cold, fast_hot (deg)
        - 47.9, 47.5, 42.8
        - 58.0, 57.3, 53.5
      * - ``start`` VCM margin before the first ramp, typical, slow_cold, fast_hot (ns)
        - 272, 146, 408
        - 270, 144, 408

Readout chain
-------------

Pickup coil rang with the preamp input
   With 20 k bias resistors, the 2 uH coil and the input capacitance rang near 300 MHz at about
   8 mV with a Q in the hundreds. The bias resistors are now 1 k to VCM with 2 k across the coil,
   which damp it for 1% of signal.

Preamp gain too low
   An input pair of W = 80 um gave too little gm, and the load needed for a gain of 10 put the output
   common mode at 1.4 V, leaving the PMOS 0.45 V. W = 160 um with an 11.2 k load gives a gain of
   10.0 at an output common mode of 0.9 V.

Offset trim step too small
   The step came out at 0.19 mV per code. The trim arm resistors went from 1.25 k to 1.61 k, which
   gives 0.25 mV per code.

Latch regeneration on slow ramps
   The hysteresis bench stopped with "timestep too small" at slow_cold with a 2 ns maximum step. A
   0.5 ns maximum step cures it.

Too-small steps while the comparator regenerates
   Block runs of the preamp, comparator and level shifter stopped in 3 of 32 mismatch samples (0 C,
   3.0 and 3.6 V, 5 ns maximum step), and transient ramps tripped the schematic comparator at 61 mV
   against its static 89 mV. The latch nodes NA and NB carry no linear capacitance in the schematic,
   and the node that ngspice names in its message is only the first unconverged one in its list. A
   2 fF capacitor on each cured all 32, and so does the drawn layout, which adds about 80 fF of
   wiring to each. Every bench now simulates the extracted comparator, and the hysteresis bench
   takes its trip points from DC sweeps.

Hysteresis follows the finger width
   The trip point moved from 46 to 70 mV (old transient ramp) when the 4 and 8 um fingers of the
   diode and cross-coupled devices became 2 um fingers, because the narrow-width effect shifts their
   ratio. The schematic now has the drawn 2 um fingers, with a static trip point of 89 mV at typical.

VCM moved with the pickup's common mode
   The pickup's bias hung on the integrator's 50 kohm VCM divider, and the coil ends' common mode
   reached it through 4 pF of interwinding capacitance, so VCM stepped by 35 mV at each peak. The
   preamp now biases the pickup from its own unity-gain buffer, through 2 kohm into a MIM capacitor.
   Gate kickback of that buffer still gave 2.2 mV spikes at every ramp peak, where the coil rings,
   so the buffer's input has its own 10 kohm and 1 pF filter. VCM now moves by 0.21 to 0.30 mV over
   a period on the schematic and 0.25 to 0.35 mV extracted.

Pickup common mode rang only with the drawn preamp
   Each peak and valley rang the pickup's common mode for about 0.3 us, and the extracted preamp
   doubled the time points of every bench that held it, while the schematic showed no ring. The
   ring is the sensor's own common-mode resonance, about 84 MHz with a Q near 22, and the schematic
   rings alike at a 0.25 ns step; Gear integration at the schematic's coarse steps damped it away,
   while the drawn preamp's wiring kept the steps short. In the layout, OUTP and OUTN ran beside INP
   and INN with 13 to 21 fF, which turned the ring into 0.7 mV of differential signal. The outputs
   are now routed last and the pins beside the quiet nets, which brings the differential ring at the
   valley to 0.19 mV and the time points of 6.7 us of the readout bench from 3081 to 2493.

Excitation coil rang at every reversal
   The ring above is the excitation coil's own tank. While the bridge steers the coil into SINK, one
   coil end sits on the V-to-I's output, a current source, so the coil's 2 uH and the 1.8 pF on that
   end (interwinding capacitance, the bridge's switches and SINK) form a tank that only the coil's
   20 ohm damps. Every reversal and every change of slope rang it at 84 MHz. On the whole macro at
   typical (TRIM_IPK 28, TRIM_VOS 34, first period, 5 ns pacing, schematic with the readout core
   extracted) the coil's current-fed end reached 3.74 V, 0.44 V above VDDA, the pickup's common mode
   swung from 0.87 to 1.28 V, and the ring moved the rising decision by 1.5 ns. The bridge now
   carries a snubber across the coil, 1 kohm of rppd (near the tank's sqrt(L / C) of 1.05 kohm) in
   series with 4.2 pF of MIM (twice the tank's capacitance). It carries nothing at 100 kHz. In the
   same run the coil end now peaks at 3.44 V and the pickup's common mode at 0.96 to 1.16 V. The
   pickup pulses and their delays:

   .. list-table::
      :header-rows: 1

      * - Run (typical, TRIM_IPK 28, TRIM_VOS 34)
        - negative pulse (mV)
        - positive pulse (mV)
        - fall delay (ns)
        - rise delay (ns)
        - mismatch (ns)
      * - without the snubber
        - -19.06
        - 19.38
        - -30.19
        - -27.97
        - 2.21
      * - with the snubber
        - -19.07
        - 19.50
        - -30.24
        - -29.50
        - 0.74

   The 0.25 us after a reversal took 477 time points before and 43 after, and the 7.5 us run went
   from 2529 to 1842 points.

Readout ground moved the rising decision
   The readout chain's ground was a 6 ohm strap of Metal3. The comparator's output stage (MOB, MPD,
   MPO, MOA) draws about 60 uA more with CMP high than with CMP low, so the chain's ground sat at
   2.40 mV in one state and 2.03 mV in the other, and that moved the rising decision alone. With the
   strap at 0.01 ohm, the same run as above (with the snubber) read a rise delay of -34.11 ns
   against -29.50 ns, a fall delay of -30.11 against -30.24 ns, and a mismatch of -4.00 ns against
   0.74 ns. The strap is now 300 um of 20 um TopMetal1, 0.3 ohm, which reads -33.91 and -30.09 ns,
   within 0.2 ns of the ideal ground.

Logic
-----

Resets low at time zero
   A reset that is low from time zero gives Icarus no edge, so flops stay unknown, and d_cosim passes
   an input only when it changes. Benches give EN and RST_N a falling edge before the first clock.

Outputs unknown with a reset held from time zero
   The reset test holds every input from time zero with no edge. The flops' clears were a continuous
   assignment (EN and RST_N) and the RST_N pin itself, whose first values reached the flops before
   they waited on them, so all eight outputs stayed unknown in four of the five variants
   (reset_unknowns = 64, RTL in Icarus; the synthesised netlist gave 0 through the kit's UDPs). The
   clears are now always_comb copies of the pins, which run once after every process has started,
   and the test gives 0.

Two edges for one in the bridge
   An adc_bridge with in_low below in_high sends each edge through X, and Verilog counts 0, X, 1 as
   two rising edges. Both thresholds are VDDD/2.

Logic leakage in power-down
   At fast_hot the logic as kit cells draws about 3 uA from VDDD with EN low and CLK running, 1.6 uA
   of cell leakage and 1.4 uA from the clock inside the latch-based clock gate. The plan allowed
   0.8 uA. The row's total still has room, and the idle bench reports both rails.

VALID loaded with the result
   VALID came from a flop on the same clock edge as CODE and OVR, while the datasheet told the host
   to capture them on VALID's rising edge. In static timing of the old RTL's routed netlist with the
   5% derate, the latest result bit (OVR) settled 183 ps after the earliest VALID rise at the slow
   corner and 72 ps at the fast corner, so a host would take the old result. VALID now comes from a
   second flop behind ``finish`` and rises a clock after the load, which gives 9.88 ns of setup at
   the slow corner and 9.95 ns at the fast corner (``make flow``, slow and fast Liberty). The first
   code moves from 23.53 to 23.54 us. The logic bench checks at every VALID that CODE and OVR last
   moved a whole clock earlier, and ``tests/test_ctrl.py`` has a host that captures on the rising
   edge and takes the old value on a setup miss. Both fail on the old RTL (a setup of 0 ps in
   Icarus). The extra flop did not raise the power-down leakage: the routed logic as transistors at
   fast_hot, with EN and RST_N low and CLK stopped, draws 1.99 uA from VDDD against 2.04 uA before
   (1.92 against 1.98 uA with CLK stopped high), because the flow placed and buffered the design a
   little differently. That was a scratch run of the flow's netlists, not part of CI.

Cost of the EN hold bench
   The bench ran six EN offsets 100 ps apart and then bisected to 20 ps, ten transistor runs of the
   whole routed logic (4530 transistors) at 30 to 38 s of CPU each, which came to 382 s of CPU at
   slow_cold and 426 s at fast_hot (``signoff sim`` of the bench as it was, on the previous RTL). A
   third of the transistors are logic in front of flops other than CODE and OVR, which cannot change
   the outcome within 2 ns of the edge. The bench now simulates 231 of the 462 placed cells: every
   flop, the clock and reset trees, the output drivers and the logic in front of CODE and OVR, while
   every other flop has its D tied to what the RTL loads on that edge and each cell that loads a
   kept net stays, with its other inputs tied low. EN is first placed at both ends of a bracket from
   320 ps ahead of the edge to the edge itself, and the bracket is halved until the last kept and
   first loaded runs are 5 ps apart, which takes eight runs. Each run also starts 1 ns ahead of the
   edge in place of 2 ns. The bench now takes 227 and 246 s of CPU in two runs at slow_cold, 231 s
   at fast_hot and 252 s at typical (``signoff sim``, 2026-12-20), on a machine shared with other
   jobs. The whole netlist with the same search at slow_cold gave the same outcome at all eight
   offsets (switch at -179.6 ps, kept at -182.1 and loaded at -177.1 ps, 356 s of CPU, not part of
   CI), and that run is the check that the cut netlist agrees.

   The old sweep on the new netlist also reported six flops not yet cleared (``uncleared_flops``) at
   slow_cold. Its runs with EN 100 and 200 ps after the edge ended 1.8 ns after EN fell, and six
   flops get their reset through two ``sg13g2_buf_1`` stages that fall 1.16 ns after EN at that
   corner (a scratch run with EN 184 ps after the edge), so they were still on their way down. The
   bracket now ends at the edge, which leaves every run at least 2 ns for the clear.

Sensor model
------------

Loop through the interwinding capacitance
   Taking the core field from the coil's inner current closed a loop through the pickup and the
   2 pF interwinding capacitance that rang at about 60 MHz. The field now follows the terminal
   current.

Pulses eight times too high
   A branch memory that relaxed towards the magnetisation fed back on itself and snapped. The memory
   now flips only where the field is past Hc by three transition widths, where both branches are
   saturated.

Bistable starting state
   The operating point could start in either state. A current that decays as exp(-t / 1 ns) pins
   the memory to the state parameter.

Benches and integration
-----------------------

Level-shifter outputs shorted to their inputs
   The analog top first named the 3.3 V copies of REFSEL, CLAMP and the others with the same letters
   in lower case. ngspice does not tell case apart, so each level shifter's output was its own input
   and the integrator never ramped. The 3.3 V nets now end in _hv.

Cost of a clock in the analog solver
   With the 100 MHz clock as an analog source through a kit buffer into d_cosim, a run took about
   thirty time points an edge, some 150 s of CPU for each microsecond. The clock is now a digital
   source straight into the RTL, which sees only events anyway; the controls still reach the macro
   through kit buffers with real edges. The same 1.6 us start went from 249 s to 40 s.

Too-small steps at start-up with reltol 1e-3
   reltol = 1e-3 halved the time points of the rig's long runs, but at some trim codes a run
   stopped 0.27 us after EN_A rose, with a too-small step at VREFP, while the V-to-I came out of its
   start-up. rshunt and gmin did not cure it reliably. The rig keeps the project's reltol = 1e-4,
   which passed every code tried, at twice the CPU time. The start-up transient itself is still
   open in the V-to-I.

Readout bench re-trimmed the whole die
   Each of the 35 readout runs simulated the whole macro for 40 us, two thirds of it to trim the peak
   current again. The readout bench then became the readout chain alone on the sensor, its coil
   driven through the real bridge by an ideal 10 mA triangle in place of the V-to-I, with VCM from
   two ideal 100 kohm resistors and the chain on true ground. That rig is gone (see the next entry).

Readout rig disagreed with the macro
   At typical, at equal codes (TRIM_IPK 28, TRIM_VOS 34), the whole macro read a mismatch of 2.21 ns
   on its first period where the rig read -3.60 ns, and the rig's own trim code (32) put the macro
   6 ns off. Runs of the whole macro (first period, 5 ns pacing) took the differences apart. The
   coil's ring moved the macro's rising decision by 1.5 ns and the readout ground strap by 4.6 ns
   (both in the readout chain's entries above). The rig had neither, because its sink was an ideal
   source and its chain sat on true ground. With the snubber and the 0.3 ohm strap the macro reads
   -3.82 ns against the rig's -3.63 ns, so the excitation's shape, VCM's impedance and its kicks
   add under 0.2 ns. Both are fixed in the circuit, and every bench that reads the chain (readout,
   model and convert) now runs the whole macro, trimmed by the product's procedure in ``trim.py``,
   so one die picks one pair of codes in all of them. The excite bench trims the gain alone and
   holds TRIM_VOS at 32, because the offset code moves nothing on the excitation side.

First period read apart from the later ones
   Before the snubber and the wide strap, the macro's first period read 0.6 ns more mismatch than its
   later periods (typical, TRIM_VOS 34), and the trim reads first periods. With the snubber and the
   0.3 ohm strap, runs of six halves at each corner's trimmed codes (unpaced,
   typical 28 and 32, slow_cold 46 and 32, fast_hot 8 and 32) give:

   .. list-table::
      :header-rows: 1

      * - Halves
        - typical (ns)
        - slow_cold (ns)
        - fast_hot (ns)
      * - 0 and 1, the first period
        - 0.147
        - 0.123
        - -0.006
      * - 1 and 2
        - 0.175
        - 0.060
        - 0.000
      * - 2 and 3
        - -0.051
        - 0.069
        - 0.016
      * - 3 and 4
        - -0.163
        - 0.052
        - -0.017

   Each delay stays within 0.23 ns of its value in the first period, about the solver's own spread
   (see the pacing entry), so the readout bench reads the first period, and the trim's two periods
   read alike.

Start-up in every trim run
   Each whole-circuit run spent some 2500 of its time points in the start phase, about two minutes
   of CPU, and a die's trim and measuring runs start three times. Runs without the logic now start
   enabled from their operating point, with the integrator clamped, so the start costs a few dozen
   points; the first ramp's peak at typical moved from 10.6153 to 10.6151 mA (``first_ramp``). The
   conversions and the idle bench keep the real start from EN through the logic, so ``first_code``
   and the V-to-I's start stay covered.

Delays moved with the step size
   The pickup pulse's peak, taken from a parabola through three samples, moved by up to 0.7 ns with
   the simulator's step pattern, because its top is flat. A least-squares parabola through the
   samples above 90% of the peak holds it within 0.1 ns from 0.5 to 5 ns steps, and the CMP edges
   were stable to 0.1 ns already.

Coarse steps across decisions
   A 20 ns step ceiling halved the time points, but the edges then moved by nanoseconds, and with
   reltol = 1e-3 as well one decision came 12 ns late. The rigs now keep the 20 ns ceiling on the ramps and put a
   pacing source with a corner every 5 ns across each window where the comparator decides (150 ns
   before to 100 ns after the expected pulse), which gives the delays of a run at 0.5 ns within 0.04 ns with
   an eighth of its points (readout rig, typical). reltol = 1e-3 on top of the pacing stopped on a too-small step at a
   decision and moved a delay by 1.1 ns, so the rigs keep 1e-4.

Runs without pacing
   Each corner of the pacing source is a breakpoint, after which ngspice cuts the step to a tenth of
   the gap, so a corner every 5 ns costs about five points and a window some 250. With the coil's
   ring damped, the macro's delays without pacing (20 ns ceiling) lie within 0.18 ns of those of a
   run paced every 0.5 ns, where the 5 ns pacing lies within 0.28 ns (typical, TRIM_IPK 28, TRIM_VOS
   34, 6 ohm strap):

   .. list-table::
      :header-rows: 1

      * - Pacing
        - time points in 7.5 us
        - rise delay (ns)
        - fall delay (ns)
        - mismatch (ns)
      * - a corner every 0.5 ns
        - 5688
        - -29.50
        - -29.96
        - 0.47
      * - every 1 ns
        - 3519
        - -29.46
        - -30.00
        - 0.54
      * - every 5 ns
        - 1842
        - -29.50
        - -30.24
        - 0.74
      * - every 10 ns
        - 1653
        - -29.71
        - -29.96
        - 0.26
      * - none
        - 1453
        - -29.33
        - -30.14
        - 0.81

   Without pacing, though, 2 of 9 mismatch runs of the readout bench stopped on a too-small step as
   the comparator regenerated (0 C and 3.6 V, 70 C and 3.0 V), a conversion stopped 240 ns after EN
   fell with a 40 ns ceiling, and with gmin at 1e-11 and a 40 ns ceiling on the ramps a fast_hot trim
   run stopped at its second decision. Each stop moved or went away with any change of step, gmin or
   trtol, so no setting could be shown to hold across the 60 or so runs of a sign-off. Running a
   stopped run again with a finer ceiling is no way out either, because signoff voids a run whose
   bench prints an ngspice error. The rigs therefore pace their decision windows again, as before,
   with the 20 ns ceiling on the ramps. A 40 ns ceiling took 10% of the points and moved no delay by
   more than 0.02 ns, but it is not kept for the same reason. A looser trtol (20) cut 23% of the
   points but moved each delay by about 1 ns, trtol = 40 put one decision 16 ns late, and KLU in
   place of ngspice's sparse solver took 55% more CPU for the same points. The start from EN low
   stopped as the bridge's steering closed (typical, 0.48 us) and passes with gmin at 1e-11, ten
   times the default, which every rig run sets.

Trim in fewer simulated microseconds
   The trim's second run reads the offset code on two whole periods (17.42 us). Reading the first
   offset code in the first run instead, at the untrimmed gain, would save 6.5 us a die, but the
   mismatch there scales with the peak current to a power of 1.5 to 1.7, not 1. With the reading
   scaled as one over the peak, the secant's zero moved from that of the two-period trim by 0.6
   codes at slow_cold (8.07 mA untrimmed), 0.7 codes at fast_hot (14.54 mA) and 0.1 at typical
   (TRIM_VOS 24 read at TRIM_IPK 32 in a 7.42 us run at each corner). A fitted power would need a calibration that no die gives, so the trim keeps its two
   periods.

Too-small steps in the sign-off run
   In the sign-off run, 5 of the 32 runs of ``delay_mismatch_mc`` stopped on a too-small step while
   the comparator regenerated on a pickup pulse (sample 6 in its second trim run, sample 8 at 0 C
   and 3.6 V in its measuring run), and the typical die at 0 C of ``ipk_trimmed_temperature``
   stopped 6.9 us into its measuring run with the trouble at VREFP. The rig allows a 5 ns step, and
   the comparator's hysteresis bench needed a 0.5 ns maximum step for the same kind of failure.
   The cause was the latch nodes with no linear capacitance (see the readout chain above); the
   drawn comparator, the level shifter's estimated wiring and the paced steps cure it.

Planted fault timed out at fast_hot
   With the sense resistor drawn twice as wide, the trim runs out of range and the excitation runs
   at 16.5 mA at fast_hot. That run of ``excite`` took over the bench's 20 minutes, so the fault's
   row gave an error rather than a miss and the fault did not count as caught. The fault now aims
   at the project row ``ipk_untrimmed`` of the ``first_ramp`` bench, a 4 us run at gain code 32.

No planted fault moved a model figure after trim
   The preamp's fault (``load_resistor_length``) gives the drawn preamp 13.5 to 13.8 ns of mismatch
   untrimmed, but that is an input offset of 1.8 mV (operating point of the schematic preamp at
   typical, TRIM_VOS 32). The offset trim covers 8 mV each way and takes it out with the rest, so
   the trimmed delays that the model takes do not move. The second circuit fault,
   ``vcm_divider_length``, aims at ``model_span`` instead. It draws the integrator's VCM divider
   (RDP and RDN) 38.6652 um long in place of 386.652 um, about 10 kohm a side. VCM stays centred,
   but the divider draws 27 uA from the references in place of 3 uA, and behind the host's 1 kohm
   and 100 nF each reference sags by 27 mV with a time constant of 100 us. The model's record
   starts from the operating point, where the sag is complete, while a conversion starts from EN
   with the references still near their unloaded values. The whole circuit's first window
   therefore runs at a higher peak current than the record, and its span comes out smaller.
   ``convert`` at typical (``signoff sim``, readout core extracted, the rest schematic):

   .. list-table::
      :header-rows: 1

      * - Tree
        - TRIM_IPK, TRIM_VOS
        - model span (codes)
        - whole circuit, +50 and -50 uT
        - ``span_error_pct``
      * - as built
        - 28, 32
        - 204
        - +102, -102
        - 0
      * - with the fault
        - 33, 32
        - 204
        - +93, -96
        - 7.94

   The fault also takes ``span_typical`` to 189 codes, one below its row. We found it with runs of
   the macro without the logic to 23.92 us at TRIM_IPK 28 and TRIM_VOS 32, one from EN_A low and one
   from the operating point, with ``model.first_code`` on each record. VREFP - VREFN at the
   switching instants read 599.9 to 598.5 mV over the first five halves from EN_A and 594.0 mV from
   the operating point as built, and 599.0 to 588.2 mV against 546.0 mV with the fault, which put
   the spans of the two records 1.5% and 8.8% apart.

Second run of a loaded circuit stopped
   After a trim run of 4.2 us, the next run of the same circuit after alterparam and reset stopped at
   0.49 us with a too-small step at VREFP, while a first run with the same codes passed. rshunt =
   1e12 cured it once and not the next time. Each run now loads the same deck text afresh; with the
   same seed ngspice draws the same mismatch (checked on a lone sg13_hv_nmos, same drain current to
   all digits in three loads), and every bench prints the die's fingerprint from the trim and from
   the measuring run.

First ramp reads low
   The first ramp after enable peaks about 4% below the settled ramps at typical, because the
   references and VCM are still settling. A trim on the first ramp alone would set the wrong code.
   The trim took the die's step from the two first ramps and pulled a settled peak to 10 mA. With
   the V-to-I's clean start and runs that start from their operating point, the first ramp reads
   9.995 mA against 10.002 mA over the period after it (``excite`` at typical, whole CI run of
   f55a169), so the trim reads two first ramps alone.

Time points of the logic runs
   A conversion with the logic in d_cosim took about 750 time points a microsecond, against some
   350 for the same macro without the logic, and we put it down to the d_osc clock. A d_source
   clock read from a file, which schedules its edges as events only, stopped on a too-small step at
   the first enable edge (fast_hot). The clock now runs inside Icarus, in the bench-side wrapper
   ``benches/clock/rv_ctrl_clocked.sv``, with d_osc's phase (high at time zero, first fall at
   5 ns). d_cosim lets Icarus run up to each accepted analog time point. An output that changes on
   the way cuts the analog step back and reaches its bridge 1 ns (d_cosim's delay) after its Icarus
   time, and an input is applied at its own time to within 1 ps. ``tests/test_clock.py`` checks
   both in ngspice, and the wrapper against the bare RTL in Icarus.

   The time points did not move, 17984 with d_osc and 17982 with the clock in Icarus. Clock events
   that reach only d_cosim never cost analog time points. The cost came from ngspice itself, which
   drops trtol from 7 to 1 for the whole circuit as soon as it holds an XSPICE A device (the log
   says "Reducing trtol to 1 for xspice 'A' devices"), so the logic runs were held to a truncation
   error seven times tighter than the trim runs on the same deck. The logic lines now set ``xtrtol=7``, the value of every
   other run. Scratch conversions of the convert rig at fixed trim codes (readout core extracted,
   the rest schematic), two at a time on the shared 8-core machine, not part of CI:

   .. list-table::
      :header-rows: 1

      * - Run
        - d_osc, trtol 1
        - Icarus clock, trtol 1
        - Icarus clock, trtol 7
      * - CODE at +50 and -50 uT, typical (TRIM_IPK 28, TRIM_VOS 34)
        - +102, -99
        - +102, -99
        - +102, -99
      * - OVR
        - 0, 0
        - 0, 0
        - 0, 0
      * - VALID after EN (us)
        - 23.531126
        - 23.531126
        - 23.531126
      * - time points, typical
        - 17984, 17982
        - 17982, 17984
        - 9918, 9917
      * - time points a microsecond
        - 755
        - 755
        - 416
      * - CPU of the run, typical (s)
        - 693, 724
        - 701, 690
        - 437, 434
      * - CODE at +50 uT, fast_hot (TRIM_IPK 9, TRIM_VOS 34)
        - +103
        - not run
        - +103
      * - time points and CPU (s), fast_hot
        - 17810, 682
        - not run
        - 9848, 432

   With trtol 7 the CMP edges moved by 0.2 ns at most, and in every run the logic saw each CMP edge
   within 10 ps of v(cmp) crossing VDDD/2. VALID's bridge fired 1 ns after the same Icarus edge in
   all of them. One more run at slow_cold (TRIM_IPK 46, TRIM_VOS 34), with EN dropped after the first
   code as ``convert`` does, read +100 and coil nodes of 2.71 to 3.05 V after EN fell, the figures
   of the last CI run, in 10384 time points and 441 s with trtol 7.

   The idle bench took 1484 s of CPU in a scratch run at fast_hot. The first run, 4.72 us with the
   logic in d_cosim, took 244 s. The power-down run with the routed logic as kit-cell transistors
   took about 75 s for its operating point and 1145 s for its 301 ns, some 38 s a clock period.
   trtol 7 takes the first run to 3220 time points and 127 s, with the same coil current at EN
   fall (14.19 mA), decay (325 ns) and coil nodes (3.18 to 3.64 V) within 1 mV. Most of the
   power-down run only waited for the host's decoupling (0.2 ohm and 100 nF at each supply pin),
   which the sources still recharged some 100 ns after RST_N let go, so the reading over 101 to 301 ns
   carried 0.004 uA of that recharge. The charge into the pins, the sources' charge less what stayed
   on the decoupling, is 3.4950 uA in every clock period from the one after RST_N on. The bench now
   reads that charge over ten periods from 41 ns and stops at 141 ns. A 0 V meter at the pins was
   tried first and read 3.479 uA, because a trapezoid sum over the pin current's spikes at the clock
   edges comes out 0.5% low.

   .. list-table::
      :header-rows: 1

      * - idle at fast_hot
        - before
        - after
      * - first run, logic in d_cosim (time points, CPU s)
        - 5975, 244
        - 3220, 127
      * - power-down run (simulated ns, time points, CPU s with its operating point)
        - 301, 2179, 1215
        - 141, 1042, 620
      * - ``ipd_ua`` (first half, second half)
        - 3.4987 (3.5023, 3.4951)
        - 3.4949 (3.4948, 3.4950)
      * - whole bench (CPU s)
        - 1484
        - 771

Latch nodes of the up level shifter
   The cross-coupled nodes of ``rv_lvlup`` had no linear capacitance in the schematic, the case that
   stopped the comparator's runs. Each now carries 2 fF of estimated wiring.

Excitation-path bench loaded VCM
   The model's excitation-path bench first ended the pickup on VCM through 1 kohm a side. The
   pickup's common-mode current then moved the integrator's reference, and the untrimmed first ramp
   at code 32 peaked at 10.17 mA against 10.65 mA on the whole rig (typical, excitation path as
   schematic), so the two trimmed to codes 31 and 28. The pickup now ends on a 1.1 V source of its
   own through 1 kohm a side, as the preamp's buffered input bias loads it, and both trim to 28.

Logic as transistors is too slow for a whole active sequence
   The synthesised logic has 327 kit cells, and 600 ns of it active cost 15 to 25 minutes of CPU.
   The idle bench therefore drops EN at the first positive peak with the logic in d_cosim, and takes
   the power-down current in a second run with the logic as kit-cell transistors, EN low and CLK
   running. EN low clears every flop but CODE and OVR without a clock, so the logic's state in
   power-down does not depend on when EN fell.

CI time against its target
   The target is 25 minutes on 8 cores and 150 CPU-minutes for a whole CI run. Three attempts are
   recorded, each measured:

   1. The first circuit: 72 minutes on 8 cores, and some 590 CPU-minutes from a profile, every
      trimmed bench a 40 us run of the whole macro at about 12 s of CPU a microsecond.
   2. The readout bench on the chain alone, the few-device gain trim, 20 ns steps on the ramps with
      paced 5 ns steps across decisions, and conversions side by side: a schematic readout run
      went from about 11 to 2 minutes of CPU, and a first-ramp run from 123 to 60 s once runs
      without the logic started from their operating point.
   3. The same with the readout core extracted and its preamp's outputs moved away from the
      pickup pins, measured by the whole CI run of f55a169 in a clean clone: 40.6 minutes on 8
      cores and 259 CPU-minutes. The drawn preamp's wiring keeps the steps short through the
      sensor's common-mode ring, so an extracted readout run takes about 3.8 minutes of CPU, 132
      for its 35 runs, and each conversion with the logic 12 to 13, because d_osc's clock puts an
      analog breakpoint at every edge (a file-driven clock failed, see above).

   The model's block runs, the logic's testbenches, the stock flow, the EN hold runs and the routed
   logic in the power-down run then took the whole CI run of 94e20bc to 53.2 minutes on 8 cores and
   290 CPU-minutes. Since then the logic's clock runs inside Icarus, and the whole CI run of 7f9976c
   took 29.0 minutes on 8 cores and 165 CPU-minutes, of which the 35 readout runs took 75. A
   conversion with the logic now takes 2.3 to 2.6 minutes of CPU at about 280 time points a
   microsecond. ``ci_time`` stays in ``signoff/pending`` with these figures. What is left to try is a
   look at whether the sensor model's common-mode resonance (Q near 22) is as sharp as a real
   sensor's.

Crossed corners
---------------

Each block's shortest bench ran once, outside CI, at the crossings that the specification's ranges
allow: ss at 70 C and 3.0 V with wcs passives (ss_hot_low), ff at 0 C and 3.0 V with bcs passives
(ff_cold_low), and typical transistors at 3.3 V and 27 C with res and cap at wcs/bcs and at bcs/wcs.
The logic supply was 1.08 V at the 3.0 V crossings. The runs used scratch configurations that add
these four corners to the locked three; the preamp, comparator and level shifter are extracted, the
rest schematic. Nothing failed, so no crossing became a row of its own.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot_low
     - ff_cold_low
     - tt_rwcs_cbcs
     - tt_rbcs_cwcs
   * - preamp ``pulse.mismatch_ns``
     - 5 or less
     - 0.19
     - 0.22
     - 0.24
     - 0.18
   * - comparator ``pulse.mismatch_ns``
     - 5 or less
     - 0.04
     - 0.14
     - 0.19
     - 0.18
   * - level shifter ``pulse.mismatch_ns``
     - 5 or less
     - 0.03
     - 0.02
     - 0.02
     - 0.02
   * - comparator trip points (mV)
     - symmetric
     - +-97.5
     - +-83.4
     - +-89.2
     - +-89.2
   * - ``loop_int.pm_deg`` (integrator before its offset resizing)
     - 45 or more
     - 66.3
     - 61.0
     - 64.8
     - 63.6
   * - ``loop_vtoi.pm_deg``, worst of codes 0, 32, 63
     - 45 or more
     - 66.8
     - 59.6
     - 62.1
     - 64.9
   * - ``loop_buffers.pm_deg``, worst
     - 45 or more
     - 72.6
     - 71.2
     - 73.2
     - 71.2
   * - ``offset_int.offset_mv``, no mismatch
     - within 1.5
     - -0.035
     - -0.039
     - -0.032
     - -0.042
   * - ``first_ramp.ipk_untrimmed_ma``
     - 6.4 to 15.9
     - 7.85
     - 14.51
     - 9.80
     - 11.84
   * - ``excite.ipk_ma`` (trim code)
     - 9.5 to 10.5
     - 9.63 (46)
     - 10.10 (9)
     - 9.97 (33)
     - 10.00 (21)
   * - ``excite`` ramp intercepts (ns)
     - within 25
     - 4.9, 3.7
     - -4.9, -6.2
     - -6.1, -8.2
     - -1.2, -2.2
   * - ``excite.vcm_pp_mv``, the whole period
     - (see below)
     - 8.2
     - 9.9
     - 10.2
     - 10.0

The preamp's pickup-bias loop had 94.9 to 96.0 degrees at the crossings before it joined
``loop_buffers``. ss_hot_low trims to 9.63 mA, 0.13 mA inside the row, and ff_cold_low uses gain
code 9, five codes from the end of the range.

VCM swings by 8 to 10 mV over a whole period at every corner, crossed or not, and almost all of it
is a transient of 50 to 100 ns at each valley and peak: the clamp's charge lifts VCM by 2.5 to
3.5 mV as it closes, and the bridge's reversal pulls it down by 5 to 6 mV as it releases. Along the
ramps VCM moves by 0.36 mV at typical (``excite.vcm_ramp_pp_mv``), which is what sets the ramps'
slope and what the project row ``vcm_ramp`` holds to 1 mV.
