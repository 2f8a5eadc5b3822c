Design review: cases on the plan that held
==========================================

Cases from a second reading of the plan and the specification (no simulation was run by that
reading). Each case below held for the plan as it stood; this file says what the project did
about it. Findings DR1 to DR11 of the plan's review are answered in ``doc/design-review-plan.md``; the
second round, R1 to R17, follows the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - Case
     - What held
     - What the project did
     - Where it stands
   * - R2-1
     - ``clkgen`` has no divider, so the two chopper phases last as long as the high and low
       times of ``clk``. The residual-offset budget needs them equal within 0.2 % of the
       period (50 ±0.1 % duty); a 45/55 clock turns 6 mV of raw offset into 600 µV at the
       input and about 2.7 mV at the output. The pin table asked only for 1 MHz CMOS levels,
       and every bench drives an exact 50 % clock.
     - The duty-cycle requirement is stated in the pin table of ``doc/datasheet.md`` and in
       the header of ``circuits/clkgen.sp``. A divide-by-two in ``clkgen`` (phases equal
       whatever the duty) halves the chopping frequency, which doubles the chopped triangle
       at VG and halves the filter's attenuation; with the ripple row already unmet at some
       seeds that trade is not yet made.
     - Shown by one run: chop at tt, mismatch sample 4 (static phases 5.1 mV apart at the
       output), 45 % against 50 % duty: vref +0.27 mV, averaged input offset 160 against
       103 µV (hand deck from the chop bench). Still open: listed in ``signoff/pending``
       (``clk_duty``) until ``clkgen`` divides or chop is run with mismatch at both duty
       limits.
   * - R2-2
     - The start-up row limited only the time to come within 1 % of "final", and the plan
       never defined final: a core stuck with Q2 off, vref flat near 0.35 V, would pass.
     - ``benches/startup.sp`` takes final from the conducting static solution at the same
       corner and codes, and sets ``tsettle_us`` to the whole record (failing the row) unless
       the record ends within 1 % of it and that static solution shows Q2 conducting
       (V(d) − V(qb) ≥ 20 mV).
     - Handled in the bench.
   * - R2-3
     - The start-up detector decides on about 20 mV of V(D) − V(C) with a lower re-arm
       threshold, and no offset was budgeted for it; the start-up row had no mismatch seeds,
       and every seeded run starts from a static solution where the core already conducts.
     - ``circuits/startup.sp`` budgets the detector's 3σ offset against its re-arm threshold:
       over 10 seeds a corner the re-arm threshold is 6.2 / 7.5 / 9.0 mV (slow_cold / tt /
       fast_hot) with σ 0.6 mV, worst 5.3 mV, so the detector reads "dead" at V(d) = V(qb).
       Project rows ``detector_rearm`` and ``detector_release`` (bench ``det``, 10 seeds at
       each corner) hold it, and ``startup_mismatch`` runs the whole start-up bench with
       seeds at all three corners, judged against the conducting static solution.
     - Fixed for the detector; the whole-circuit ``startup_mismatch`` row stands in
       ``signoff/pending`` (slow_cold runs past the 30-minute limit of a run).
   * - R2-4
     - The plan verified the trimmed accuracy at 20 and 60 °C on static-phase means, with
       chopped transients only at −40 and 105 °C, so a chopped output outside ±1 mV could pass.
     - ``benches/trim.py`` runs chopped transients at 20 and 60 °C with the final codes and
       prints ``err20_mv`` and ``err60_mv`` from them; ``chopdc_mv`` stays at −40 and 105 °C.
     - Fixed in the bench.

Second round, R1 to R17
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - Case
     - Failing case
     - Fix
     - Shown by, and where it stands
   * - R1
     - Chopped output above the static mean (pumped current from the sense tap into A)
     - Equal 0.49 pF cap_cmim reservoirs on both chopper inputs in ``amp_front``; chop prints ``err_in_uv`` = (chopped − static mean)/4.5
     - fresh-clone CI of e3ffa1e, drawn parts extracted: chop 7.3 / 4.3 / −5.3 µV at the input (tt / slow_cold / fast_hot, row ``input_error``); ``pump`` −0.001 nA (``signoff/core.toml``, doc/notes/310). Open: at ten tt seeds −26.6 to +72.0 µV, the chopper's residual offset (``input_error_mismatch``, 4 of 10 outside ±35 µV, doc/notes/315; pending)
   * - R2
     - Phases copy clk's duty
     - Divide-by-two first cut drawn, held back (doc/notes/312)
     - open: ``clk_duty`` in ``signoff/pending``
   * - R3
     - vos near zero was a calibration of the replica
     - ``err_in_uv`` beside vos; chop at slope codes 0 and 15 (``chop_at``)
     - chop_at, fresh-clone CI of e3ffa1e, drawn parts extracted: slope 0 / 15 give 14.1 / 11.2 µV at the input and 11.9 / 6.4 µV offset (tt), 9.2 / 6.8 µV and 8.2 / 4.0 µV (slow_cold), 6.3 / −1.7 µV and 1.2 / −5.9 µV (fast_hot); the end codes start from their own hint (doc/notes/320); the replica is not re-sized
   * - R4
     - Transients stop at xq1; slow_cold too slow
     - One recipe in ``benches/fixture.sp`` (KLU, trap, ≤ 10 ns with clk running, Newton from the hint, then the transient op); the transient op alone was tried and undone (doc/notes/311); the NaN of Newton traced to the zero-bias dummy HBTs, which start off (doc/notes/317, 319)
     - start-up records ran at slow_cold (10 / 200 µs ramps: 49.9 / 0 µs) and fast_hot (30.5 / 0 µs); the NaN is not bisected (doc/notes/312, ``hbt_nan``)
   * - R5
     - Pending reasons quoted hand runs
     - Reasons restated from this revision's runs
     - ``signoff/pending``
   * - R6
     - Start-up shown only with clk running
     - ``benches/startup_held.sp``: clk held low through the ramp, starting 60 µs later
     - rows ``startup_clk_held`` (tt 41.4 µs), ``startup_clk_late`` (tt 0 µs)
   * - R7
     - ``make test`` needs pytest on the machine
     - ``make test`` makes ``build/venv`` (system site packages, pytest)
     - fresh clone with an empty HOME: 126 passed
   * - R8
     - Loop bench copied the top; the hint stood twice
     - ``bgr`` instantiates ``bgr_core`` with vga and vg joined; the loop bench breaks them in a one-line wrapper; one generated hint (``benches/hint.py``)
     - loop at tt: 85.8°, both phases
   * - R9
     - Tap resistance written R_u·L·6/70
     - ``trim/design.py`` R_u·L(70 − L)/70; ``tests/test_design.py`` against a nodal solve
     - R_th/R_f 0.254 in chop and the tester
   * - R10
     - Mirror ratio outside the choppers
     - none needed (static, trimmed)
     - drift rows (pending with the trim bench)
   * - R11
     - Static phases solved as one
     - Each static solution prints its phase and fails on the wrong one; the hint holds every node as .nodeset and .ic (doc/notes/311)
     - psrr, loop at tt report phase 0 and 1
   * - R12
     - Power-up or en with clk high leaves the divider unknown
     - Comes with the divider
     - open with ``clk_duty``
   * - R13
     - reltol 1e-3 for start-up
     - Not adopted: every record runs at 1e-4
     - —
   * - R14
     - Ripple at 500 kHz
     - Cc 18 pF puts the crossover near 98 kHz ahead of the divider; ripple read over 2 µs windows, each less the line through its neighbours' means (the filter's settling from phase 0 read as ripple, doc/notes/206)
     - chop at tt, ten seeds: 0.018 to 0.125 mV (the raw peak-to-peak, 0.16 to 1.06 mV, is settling)
   * - R15
     - Sense reservoir and the detector
     - Comes with the divider's slow_cold records
     - open
   * - R16
     - Tester's chopped records used gear
     - The tester takes the fixture's recipe; a chopped record whose Newton start fails is reloaded and started by the transient op alone (doc/notes/311)
     - fresh-clone CI of e3ffa1e, drawn parts extracted: the chopped records ran at every corner and seed (four a run, about 50 s each); at tt seed 2 the last start, the phase-0 solution with the array's HBTs off (doc/notes/320)
   * - R17
     - Cold static sweeps failed
     - A sweep's first point must come from Newton (a transient op there gave values that alternate from point to point); sweeps start at 20 or 60 °C from an op solved by Newton, later ones from the nearest code solved at that temperature; no node that a source drives is given as .nodeset (doc/notes/314)
     - fresh-clone CI of e3ffa1e, drawn parts extracted: trim runs to its end at all three corners and 18 seeds: drift 7.5 / 17.0 / 14.3 ppm/°C (tt / slow_cold / fast_hot), seeds 7.5 to 20.2 ppm/°C; where Newton from the hint fails at a seed, it starts again from the transient op's end state (doc/notes/319)
