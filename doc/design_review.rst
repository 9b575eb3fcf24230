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
     - ``idle`` (``idle_current``) with CLK running and the logic as kit cells. The flow's fill cells
       are not built yet.
   * - 2
     - major
     - The host drops EN and stops CLK in the same cycle, and EN_A stays high.
     - EN clears the synchroniser asynchronously, so EN_A falls without a clock edge.
     - ``tests/test_ctrl.py`` (EN low with CLK stopped), ``idle`` prints the EN_A fall time. The
       logic bench of the specification is not built yet.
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
     - ``tests/test_ctrl.py`` (CMP stuck high and stuck low). The logic bench is not built yet.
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
     - Not simulated at transistor level yet. The hold of CODE's flops against EN's asynchronous
       clear at that edge is open and stands in ``signoff/pending``.
