Design review: cases on the plan that held
==========================================

Cases from a second reading of the plan and the specification (no simulation was run by that
reading). Each case below held for the plan as it stood; this file says what the project did
about it. The project's own review table, findings DR1 to DR11, is ``doc/design-review-plan.md``.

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
