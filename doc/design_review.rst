Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification
and the plan. Each finding below was worked out as a concrete case, and the plan was changed before
design. The table keeps the failing case, its severity, the fix and the test or run that covers it
today. Where the covering part is not built yet, the table says so and the part stands in
``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 10 30 28 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - blocker
     - With CLK running in power-down, the EN synchroniser and a flop-based clock gate burn 5 to 8 uA
       of VDDD at fast_hot, over the 5 uA limit, and decap fill adds gate leakage.
     - CLK reaches the flops only through the kit's latch-based clock gate enabled by the raw EN, and
       EN resets every flop but CODE and OVR asynchronously. Fill uses plain filler cells.
     - ``idle`` (``idle_current``) with CLK running and the flow's routed netlist as kit-cell
       transistors, plain fillers included (``flow`` places no decap).
   * - 2
     - major
     - The host drops EN and stops CLK in the same cycle, and EN_A stays high.
     - EN clears the synchroniser asynchronously, so EN_A falls without a clock edge.
     - ``tests/test_ctrl.py`` (EN low with CLK stopped), ``idle`` prints the EN_A fall time, and the
       ``logic`` bench drops EN while CLK is stopped.
   * - 3
     - major
     - A host drops EN at a positive peak with 10 mA in the 2 uH coil, the bridge opens and the coil
       node swings past the rails.
     - The bridge's power-down state turns both PMOS switches on before the NMOS devices open, so the
       current freewheels through VDDA.
     - ``idle`` drops EN at the first positive peak and ``convert`` after the first code; both print
       the coil node extremes.
   * - 4
     - minor
     - At -700 uT the core never switches and the preset comparator reads full scale positive.
     - A window with fewer than four CMP transitions sets OVR.
     - ``tests/test_ctrl.py`` (CMP stuck high and stuck low); the ``logic`` bench's over-range cases.
   * - 5
     - minor
     - In power-down the reference pins drive 3.2 uA through the integrator's resistors.
     - Every resistor path from VREFP, VREFN, IBIAS or VDDA opens when EN is low.
     - ``idle`` prints the VREFP, VREFN and IBIAS currents.
   * - 6
     - major
     - Window and excitation share the clock, so single-edge sampling moves the code in steps of 4
       and a span one step off fails ``model_span``.
     - CMP is sampled on both clock edges, so codes move in steps of 2.
     - ``tests/test_model.py`` (steps of 2), ``tests/test_ctrl.py`` (half-clock steps), ``convert``
       (``span_typical``, ``model_span``). The whole circuit's first codes are odd (103 and -101 at
       typical in the sign-off run), because the window's first period still settles after enable,
       so the two periods of that window quantize differently.
   * - 7
     - major
     - Amplifier offsets and a V-to-I cut off at the valley put a pedestal and a dead time under the
       ramp, moving the code's gain by 2 to 4%.
     - The fitted ramp must cross zero within 25 ns of the valley, the V-to-I never cuts off, and the
       down ramp is one clock shorter than the up ramp.
     - ``excite`` prints the ramp intercept of both halves; ``span_typical`` and ``code_plus50``.
   * - 8
     - major
     - CI time was undercounted.
     - The model's agreement is computed inside ``convert``, faults aim at short benches, and the
       measured cost of one whole-circuit run is recorded.
     - The README records the CI wall time and the CPU time of one whole-circuit run.
   * - 9
     - major
     - A trim that read the mismatch at one code with a fixed ns per code left 1.1 to 1.7 ns.
     - Each die is measured at two offset codes, so it gets its own ns per code.
     - ``readout`` (``delay_mismatch``, ``delay_mismatch_mc``) and ``tests/test_trim.py``.
   * - 10
     - minor
     - A linear 6-bit gain ladder has 2.8% steps at its low end.
     - The ladder is geometric, 1.6% per code.
     - ``tests/test_trim.py`` (geometric step law) and ``excite``.

   * - 11
     - serious
     - Binary-bypass gain strings leave each bypass switch's on-resistance in the string, and at the
       big carries several switch sides at once, so with 10 um switches the 31 to 32 step is 3.1%.
     - Each segment's length absorbs its switch's on-resistance, and the switches stay near 10 um.
     - ``tests/test_vtoi_law.py`` runs ``benches/vtoi_law.sp`` at tt, ss and ff and checks every step
       of the law; ``excite``.
   * - 12
     - serious
     - Wide bypass switches load the taps and pull the ladder's corner into the V-to-I loop's
       crossover.
     - Switches near 10 um and refitted feedforward capacitors.
     - ``loop_vtoi`` (``pm_vtoi``) at gain codes 0, 32 and 63, with the real integrator.
   * - 13
     - serious
     - A copy of the V-to-I's VCM buffer driving the pickup's bias network sees 4.6 pF half a kohm
       away and has 43 to 45 degrees of margin.
     - The preamp's pickup-bias buffer drives 2 kohm into a MIM capacitor before the bias resistors.
     - ``loop_buffers`` (``pm_buffers``).
   * - 14
     - serious
     - With the trim networks cut, a whole CI run still needs 151 to 209 CPU-minutes, two thirds of
       it in the readout runs re-trimming the whole die.
     - The readout bench is the readout chain alone on the sensor, its coil driven through the bridge
       by the bench, with the offset trim in one run at two codes. That rig was later retired for
       the whole macro (R18), and the cost stands in ``signoff/pending`` (P15).
     - The CPU time that ``.ci/run`` prints, and the cost table in the README.

Cases of the second review
--------------------------

A second reading of the plan brought three more cases. Each was checked against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The two trim runs changed both codes at once. Pulse slope follows the square of the current,
       so the ns per code differed between the runs and the offset secant crossed zero at +1.9 mV,
       some 15 ns of mismatch at 10 mA. On a slow die the low-current run lost its pulses.
     - Run 1 reads the peak at the middle code and sets TRIM_IPK from the geometric step. Run 2
       holds that code and reads the mismatch at TRIM_VOS 24 and 40 on two successive periods, so
       only the offset code changes between the two readings.
     - ``tests/test_trim.py``, and ``readout`` (``delay_mismatch``, ``delay_mismatch_mc``).
   * - 2
     - A linear secant on the geometric gain ladder landed two codes low on a typical die, 9.62 mA
       at 27 C and 9.47 mA at 70 C, and no row ran a typical die hot.
     - The trim interpolates the logarithm of the peak current against the code. The project's own
       row ``ipk_trimmed_temperature`` runs ``excite`` on a typical die at 0 and 70 C.
     - ``tests/test_trim.py`` (the two-code case), ``excite`` (``ipk_trimmed_temperature``).
   * - 3
     - A host that drops EN a few hundred ps after the clock edge that loads CODE lets a runt clock
       pulse through an AND gate, and CODE can hold a value that was never measured.
     - The clock reaches the flops through the kit's latch-based gate (``sg13g2_lgcp_1``) enabled
       by the raw EN, so a pulse that has started always completes.
     - ``en_hold`` (``en_clear_hold``): EN falls across the CODE-loading edge on the routed netlist
       as transistors at the three corners, to a 5 ps bracket.

Findings of the first-circuit review
------------------------------------

The first whole circuit was reviewed against its own runs. Each finding below was found in a run
or by planting the slip in a copy, and is closed by the change named or listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - major
     - 5 of the 32 mismatch runs and the typical die at 0 C stopped on too-small steps while the
       comparator regenerated.
     - The comparator's latch nodes had no linear capacitance in the schematic. Benches simulate the
       drawn and extracted comparator, whose wiring gives them about 80 fF, the up level shifter's
       latch nodes carry 2 fF of estimated wiring, and a pacing source holds 5 ns steps across every
       decision window.
     - ``benches/hysteresis.sp`` (trip points at three corners), ``readout``
       (``delay_mismatch_mc``, 32 runs), ``excite`` (``ipk_trimmed_temperature`` at 0 C).
   * - R2
     - major
     - Each run spent 55 s of CPU in the first 0.45 us, and the V-to-I sent a coil current spike
       at start.
     - A hold node keeps the V-to-I's first stage off until the bridge has lifted SINK, and runs
       without the logic start from their operating point. 1.2 mA for 4 ns is left as the steering
       closes onto SINK.
     - A start run of the excitation path (bias, level shifters, integrator, V-to-I and bridge into
       the coil) at three corners, outside CI, whose figures are in the design notes; the
       conversions with the logic start from EN; ``vtoi_startup`` in ``signoff/pending``.
   * - R3
     - major
     - The 64-tap gain trim held 374 of the V-to-I's 443 devices and 40% of every Newton iteration.
     - Complementary binary-bypass rppd strings.
     - ``tests/test_vtoi_law.py``, ``loop_vtoi``, ``ipk_untrimmed``.
   * - R4
     - major
     - The planted fault reran the trimmed ``excite`` at every corner, past its time limit.
     - The fault aims at the project row ``ipk_untrimmed``, a 4 us run of the untrimmed first ramp,
       held inside what the gain trim can take back.
     - ``first_ramp`` (``ipk_untrimmed``) and the fault entry in ``signoff/redvane.toml``.
   * - R5
     - major
     - ``convert`` ran its conversions one after the other and could pass its time limit.
     - Conversions run side by side in child processes, and the other corners than typical convert at
       +50 uT alone, because the span rows stand at typical.
     - ``convert``'s wall time in the sign-off run.
   * - R6
     - major
     - The 35 readout runs re-trimmed the whole die and were two thirds of all CPU.
     - The readout bench is the chain alone on the sensor; trim runs stop after the last reading.
       The rig was later retired for the whole macro (R18).
     - ``readout``, and the CPU time that ``.ci/run`` prints.
   * - R7
     - major
     - The pickup's bias hung on the integrator's VCM divider, so VCM stepped by 35 mV at every peak.
     - The preamp biases the pickup from its own buffer.
     - ``excite`` prints ``vcm_pp_mv``; ``loop_buffers``.
   * - R8
     - major
     - The V-to-I's VCM buffer had no loop bench, ``loop_vtoi`` ran at code 32 only, and an ideal
       amplifier stood between two blocks there.
     - ``loop_buffers`` covers every buffer; ``loop_vtoi`` runs codes 0, 32 and 63 from the real
       integrator.
     - ``pm_buffers``, ``pm_vtoi``.
   * - R9
     - minor
     - No load on VREFP, VREFN and IBIAS, and no supply strap resistance.
     - Estimated pin wiring, separate straps for the excitation current and the readout, and the
       host's decoupling in the benches.
     - ``spice/rv_wires.spice``; every whole-circuit bench.
   * - R10
     - minor
     - Own rows offset_budget, coil_freewheel and vtoi_startup were open.
     - The integrator's pair and mirror were resized; the freewheel decay is set by the coil's L/R.
     - ``offset_integrator`` (8 samples); ``idle`` prints the decay; ``signoff/pending``.
   * - R11
     - minor
     - The corners were never crossed.
     - Each block's shortest bench ran once at ss/70 C/3.0 V, ff/0 C/3.0 V and typical transistors
       with res and cap at wcs/bcs and bcs/wcs.
     - The table in ``doc/design_notes.rst``; not part of CI.
   * - R12
     - major
     - With EN held high through power-up and reset, RST_N left the sequencer unknown.
     - RST_N clears the reset synchroniser as EN low does, so every flop starts known.
     - ``tests/test_ctrl.py`` (``enable_through_reset``, RTL and gates).
   * - R13
     - major
     - ngspice's answer to ``alterparam`` was never read, so a wrong name ran the old value.
     - Every command's output is checked, and an error fails the run.
     - ``tests/test_ngspice.py``.
   * - R14
     - minor
     - Tests let slips through in ``pulse_peak``, ``edge_delay``, the model's delays, the
       nonlinearity, the turn of the excitation, the fingerprint, ``ramp_intercept``, ``read_code``
       and the loop decks' phase margin.
     - Known answers tight enough to catch each slip, tried by planting it in a copy.
     - ``tests/test_measure.py``, ``tests/test_model.py``, ``tests/test_bench.py``,
       ``tests/test_loops.py``.
   * - R15
     - minor
     - Documents claimed an EN_A fall time nobody printed, named no run for the plots, and called the
       500-clock REFSEL period the excitation period.
     - ``idle`` prints ``en_a_fall_ns``, the datasheet names the folder of every plot, and the RTL and
       datasheet were corrected. ``en_clear_hold`` covers EN falling just before and just after the
       clock edge.
     - ``idle``; ``en_hold`` (``en_clear_hold``).
   * - R16
     - minor
     - The leaf schematics held islands of net labels, so matched pairs could not be seen.
     - Every leaf schematic was redrawn with its matched groups wired, and the netlists compared
       before and after.
     - ``make netlist``.
   * - R17
     - major
     - ``model_span`` of 0% showed only that the logic's count agrees with the model's quantizer,
       because the model took the coil current and the delays from a whole-macro run at 0 uT, so
       the analog error of any block moved both sides alike.
     - The model takes the coil current from the excitation path alone, the delays and pulse slopes
       from the readout chain alone on sensor pulses, and the noise from ``.noise`` of the chain,
       each at the corner and trimmed as in production. The whole circuit is compared with that.
       The block runs held ideal parts in place of blocks, so R18 returned the model to a record
       of the whole trimmed macro, from its operating point at zero field with the bench's own
       waveforms. The conversions still differ from it in field, start, logic and quantization,
       and the planted ``vcm_divider_length`` fault shows ``model_span`` catching an error that
       only the start from EN shows.
     - ``model`` (``nonlinearity``, ``code_noise``) at every corner; ``convert`` (``model_span``) at
       typical; ``tests/test_model.py``; the ``vcm_divider_length`` fault.

Findings of the sign-off review
-------------------------------

The landed design was reviewed against its own runs and against the plan's later findings 15 and
19. Each case below was run on the whole macro or read from the sign-off run, and is closed by the
change named or stands in ``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R18
     - blocker
     - ``delay_mismatch`` was judged on a rig with an ideal current source for the integrator and
       V-to-I, an ideal VCM divider and the chain on true ground. At equal codes the whole macro
       read 6.2 ns away from it, and its first period read 0.6 ns more than a settled one.
     - The coil's tank rang at every reversal (1.5 ns on the rising decision) and the comparator's
       state-dependent 60 uA on a 6 ohm readout ground moved the rising decision by 4.6 ns. The
       bridge carries a snubber across the coil and the readout ground is a 0.3 ohm strap. Every
       bench that reads the chain runs the whole macro, trimmed by ``trim.py``, with no ideal part
       in place of a block, and reads the first period, which now lies within 0.23 ns of the later
       ones. The model's delays come from the same kind of run.
     - ``readout`` (``delay_mismatch``, ``delay_mismatch_mc``), ``model``, ``convert``; the design
       notes' entries on the coil ring, the readout ground, the rig and the first period.
   * - R19
     - major
     - The preamp fault (one load resistor 2.1% long) was caught only by the preamp's own untrimmed
       bench; after trim it moves no model figure, yet the README said it did.
     - A second circuit fault aimed at a model row, and the README names which fault each check
       catches.
     - The ``[[fault]]`` entries in ``signoff/redvane.toml`` and ``signoff/rv_preamp.toml``.
   * - R20
     - major
     - The V-to-I's buffer and main amplifier had offsets of 2.6 and 2.3 mV sigma, and a floor
       detector that tripped near 0.1 mA, so the ramp's static zero lay at -85 to +54 ns over 48
       samples and the valley sat on the detector in 22 of them.
     - Pairs of 600u/3u with long mirrors, both loops recompensated, string ends 4 um wide, the
       detector tripping at 5.5 uA and the valley bias refitted to a 0.054 mA pedestal. The offsets
       are 0.23 and 0.32 mV sigma and the zero lies at -24.1 to -2.8 ns over 48 samples. The trim
       law's reach at tt fell short of the project's own bound once its ramp figure was corrected,
       and stands in ``signoff/pending`` (``vtoi_trim_reach``).
     - ``offset_vtoi`` (``zero_vtoi``, ``pedestal_vtoi``, 16 samples), ``pm_vtoi``, ``pm_buffers``,
       ``ipk_untrimmed``, ``tests/test_vtoi_law.py``.
   * - R21
     - minor
     - The supply reaches 3.6 V against the sg13_hv gate rating of 3.3 V, and most full-swing
       devices are drawn at 0.45 um.
     - The datasheet states the stress (Ratings). Devices added or redrawn here are at the rated
       lengths; the snubber holds no MOS.
     - ``doc/datasheet.rst``.
   * - R22
     - minor
     - The start was documented as faster and quieter than it is, and its bench was not committed.
     - The ``start`` bench (``make start``) runs the macro from EN_A at each corner and prints the
       bridge's delay, VCM's and the coil's settling and their margins before the first ramp.
     - ``start``; ``vtoi_startup`` in ``signoff/pending`` with its figures.
   * - R23
     - minor
     - VALID was loaded on the same edge as CODE and OVR, so on the routed netlist OVR settled up
       to 183 ps after VALID rose at the slow corner and a host capturing on VALID took the old
       result.
     - VALID comes from a second flop a clock after the load, with 9.88 ns (slow) and 9.95 ns (fast)
       of setup at the pins, and the first code moves to 23.54 us.
     - The ``logic`` bench's check at every VALID and the host model in ``tests/test_ctrl.py``,
       both of which fail on the old RTL; ``slack_slow``, ``slack_fast``; ``en_hold``.
   * - R24
     - minor
     - A saved deck could not be rerun to its figure, because codes, supply and temperature were
       set afterwards by commands that no log kept.
     - Every run of a die leaves ``NAME_runN.sp`` beside its log, the deck with a control block of
       the same commands, which reruns in batch mode.
     - ``tests/test_trim.py``; every run folder of the command benches.
   * - R25
     - minor
     - Figures measured under other conditions than they claimed: ``ipk_untrimmed`` at the corner's
       supply and temperature, ``ipd_ua`` from the power-down operating point, ``en_a_fall_ns``
       with the bridges' 1 ns, and ``en_hold``'s result on a 20 ps grid.
     - ``first_ramp`` reads at the trim's 3.3 V and 27 C. ``ipd_ua`` is the charge into both
       supply pins over ten clock periods from the power-down operating point, where the current
       repeats every period, in place of 2 us from 4 us after EN falls, and the datasheet says so.
       ``en_a_fall_ns`` is stated as the pin-to-pin figure with the co-simulation's 2 ns of bridge
       and output delay around an RTL that clears in zero time. ``en_hold`` brackets the switch
       from old to new to 5 ps and says so.
     - ``first_ramp``, ``idle``, ``en_hold``; the datasheet's timing table and electrical notes.
   * - R26
     - minor
     - Stale text: the trim's docstring, the datasheet's first-ramp figure, ``RAMP_V`` in the law
       test and the bridge's switch comment.
     - Corrected, with the run behind each figure.
     - ``redvane/trim.py``, ``doc/datasheet.rst``, ``tests/test_vtoi_law.py``,
       ``xschem/rv_hbridge.sch``.
   * - R27
     - major
     - The loop decks' ratios ignored gate current and never closed the clamp. By double injection
       the V-to-I read 36.7 and the clamped integrator 42.8 degrees at fast_hot.
     - Double-injection benches, and both amplifiers recompensated.
     - ``loop_vtoi``, ``loop_int``.
   * - R28
     - minor
     - The datasheet implied the 3.3 V gate rating held at the nominal supply, and the results came
       from an older tree.
     - Ratings states the coil pins' overshoot, and every table comes from the final CI run.
     - ``doc/datasheet.rst``, ``README.md``.
   * - P15
     - blocker
     - The readout bench on the whole macro, 35 runs of 28.8 us at 12 s of CPU a microsecond, comes
       to 200 to 250 CPU-minutes against a whole-run budget of 150.
     - The coil's ring is damped in the circuit, which halved the points at every reversal; the
       logic runs keep trtol at 7 where ngspice dropped it to 1 for the XSPICE devices, and their
       clock lives in the co-simulated Verilog; the EN hold and power-down benches simulate less.
       Runs without the pacing source stopped on too-small steps, so it stays. The CPU a
       microsecond and each bench's share are in the README's cost table, and the whole run stays
       over both budgets.
     - The CPU time that ``.ci/run`` prints; ``ci_time`` in ``signoff/pending``.
   * - P19
     - major
     - The 3.6 V stress, 0.45 um full-swing devices, and excitation wires of 5 um of Metal2 that do
       not carry the untrimmed 14.5 mA.
     - The datasheet states the stress; the excitation wires are estimated at 7.25 um.
     - ``doc/datasheet.rst``; ``spice/rv_wires.spice``.
