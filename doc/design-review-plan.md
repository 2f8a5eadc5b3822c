# Design review table of bgr

The findings DR1–DR11 of the plan's design review (the review itself is part of the
specification's material; each finding is summarised here in the project's words), each with
the test or run that answers it and where it stands. Figures are from the schematic (kind
`models`: nothing is drawn yet), from the runs named beside them; "pending" rows stand in
`signoff/pending` with their reason. Cases from a later reading of the plan are in
`doc/design_review.rst`.

| # | finding, in short | answered by | stands |
|---|---|---|---|
| DR1 | core sized with silicon figures; the kit's npn13G2 wants R2/R1 ≈ 6.3 | `benches/vbe.sp` (V_BE(T) of one npn13G2 at the core's current), then `core_res` sized from it (R2 129.5 kΩ, R1(8) 21.66 kΩ) | measured at three corners (H vbe, notes 102): zero slope at R2/R1 = 6.37 tt, 6.23 slow_cold, 6.48 fast_hot with a PTAT current; project row `vbe_zero_slope_ratio`; vref_corners met (0.5960–0.6011 V, CI chop) |
| DR2 | an input and one output chopper leave loads and sinks unchopped | `circuits/amp_front.sp`: output chopper between folding nodes and NMOS cascode sources, load chopper between PMOS load drains and cascode sources; `benches/amp_ol.sp` (chopped residual of the amplifier alone); chop with 10 mismatch seeds (`offset_mismatch`) | met at tt: vos 0.09 µV nominal, −36.5…+38.7 µV over the seeds that ran (CI chop); the unchopped cascodes were the cause of ±170 µV at first (note 204); the 3 mV-per-device study is a hand deck (note 204), not a CI bench |
| DR3 | non-overlap gaps open the current-carrying choppers | `circuits/clkgen.sp`: p1m/p2m make-before-break for output and load choppers, non-overlap only on the input chopper; `benches/clkgen.sp` prints `gap_ns` and `overlap_ns` | met: overlap 10.7 / 9.9 / 12.0 ns, gap 10.7 / 9.9 / 12.0 ns (tt / slow_cold / fast_hot, H clkgen); rows `nonoverlap`, `overlap`, `overlap_bar`; dc_agreement at slow_cold not yet measured (pending) |
| DR4 | chopper inputs see unequal sources | `circuits/amp.sp`: always-on replica of the 4-switch tree and a 16.7 kΩ rppd in the A input; chop, dc_agreement rows | measured at mid slope code, tt: replica rppd set to 11 kΩ (l = 42 µm) for a systematic residual of 0.09 µV (note 204); dc_agreement unmet (chopped output 0.4–0.6 mV above the static mean, note 207, pending); codes 0 and 15 not yet run |
| DR5 | start-up released on total current can leave a dead core at −40 °C | `circuits/startup.sp`: ratioed PMOS detector on V(d) − V(qb), hysteresis; `benches/startup.sp` (both ramps, every corner; fails unless the record ends within 1 % of the conducting static solution), project row `startup_mismatch`, `benches/enable.sp` (en toggle); every static bench prints `vdc_mv` = V(d) − V(qb) | detector: release 15.8 / 19.4 / 23.1 mV, re-arm 6.2 / 7.5 / 9.0 mV with σ 0.6 mV over 10 seeds (H det, slow_cold / tt / fast_hot), rows `detector_rearm`, `detector_release`; static figures print vdc_mv (54 / 71 / 91 mV); startup at slow_cold runs past 30 minutes (pending) |
| DR6 | the filter's τ left out R_tap and the tree | `circuits/out_filter.sp`: R_f 750 kΩ, C_f 7.5 pF, τ counted with R_tap, tree and 2 pF (≈ 8.6 µs tt, ≈ 10.3 µs slow_cold by hand); startup at slow_cold with the 10 µs ramp | start-up at tt 40.5 µs and fast_hot 29.5 µs after a 10 µs ramp (H startup); slow_cold pending (run time) |
| DR7 | a vref pull-down leaks at fast_hot | no pull-down in `circuits/out_filter.sp`; `benches/enable.sp` prints vref 40 µs after en falls | no pull-down; vref 68.5 mV (tt) and 43.3 mV (fast_hot) 40 µs after en falls, decaying (H enable); drift at fast_hot 14.7 ppm/°C (H trim) |
| DR8 | rppd end terms make short units and stubs inexact | one rppd width (1 µm) everywhere; unit 5.4 µm; sub-unit steps as shunted strings of identical units (`core_res`, `level_dac`); `trim/design.py` carries the end terms; `tests/test_design.py` checks them against ngspice; `benches/slope_tree.sp` | met in the tests (70 pass, `make test`) and in `slope_tree` (every code on its own tap; level step 0.49987 mV), rows `slope_tree_codes`, `level_tree_codes`; accuracy at every seed pending |
| DR9 | CI time of the transients | chopped transients start from the static solution with the filter preset; the trim bench measures by `dc temp` continuation and corrects the filter's lag (doc/notes/105, 106); `.ci/run` prints its wall time | measured: a chopped transient of 12 µs in the trim bench (note 106), 40 µs in chop; CI wall time printed by `.ci/run` (see the README); the 30-minute aim is not met (5555 s, .ci/run on a fresh clone) |
| DR10 | Cc of 75 pF | mirror source degeneration (50 kΩ rppd a unit); Cc = 15 pF of cap_cmim (100 µm × 100 µm); loop row | met: Cc 15 pF (10 000 µm²), phase margin 85.8–86.7° at crossover 103–124 kHz (H loop, both phases, three corners) |
| DR11 | mid codes alone cannot split the slope | `trim/procedure.py` measures mid codes and one other slope code at 20 and 60 °C; `tests/test_trim.py` | in the procedure and its tests (known answers catch a factor 2 in a step, swapped 20/60 and a slope sign); against the transistors at tt and fast_hot (H trim); slow_cold pending |
