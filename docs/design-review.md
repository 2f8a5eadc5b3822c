# Design review table of bgr

The findings DR1–DR11 of the plan's design review (the review itself is part of the
specification's material; each finding is summarised here in the project's words), each with
the test or run that answers it and where it stands. Figures are from the schematic (kind
`models`: nothing is drawn yet), from the runs named beside them; "pending" rows stand in
`signoff/pending` with their reason. Cases from a later reading of the plan are in
`doc/design_review.rst`.

| # | finding, in short | answered by | stands |
|---|---|---|---|
| DR1 | core sized with silicon figures; the kit's npn13G2 wants R2/R1 ≈ 6.3 | `benches/vbe.sp` (V_BE(T) of one npn13G2 at the core's current), then `core_res` sized from it (R2 129.5 kΩ, R1(8) 21.66 kΩ) | VBE_STATUS |
| DR2 | an input and one output chopper leave loads and sinks unchopped | `circuits/amp_front.sp`: output chopper between folding nodes and NMOS cascode sources, load chopper between PMOS load drains and cascode sources; `benches/amp_ol.sp` (chopped residual of the amplifier alone); chop with 10 mismatch seeds (`offset_mismatch`) | DR2_STATUS |
| DR3 | non-overlap gaps open the current-carrying choppers | `circuits/clkgen.sp`: p1m/p2m make-before-break for output and load choppers, non-overlap only on the input chopper; `benches/clkgen.sp` prints `gap_ns` and `overlap_ns` | DR3_STATUS |
| DR4 | chopper inputs see unequal sources | `circuits/amp.sp`: always-on replica of the 4-switch tree and a 16.7 kΩ rppd in the A input; chop, dc_agreement rows | DR4_STATUS |
| DR5 | start-up released on total current can leave a dead core at −40 °C | `circuits/startup.sp`: ratioed PMOS detector on V(d) − V(qb), hysteresis; `benches/startup.sp` (both ramps, every corner; fails unless the record ends within 1 % of the conducting static solution), project row `startup_mismatch`, `benches/enable.sp` (en toggle); every static bench prints `vdc_mv` = V(d) − V(qb) | DR5_STATUS |
| DR6 | the filter's τ left out R_tap and the tree | `circuits/out_filter.sp`: R_f 750 kΩ, C_f 7.5 pF, τ counted with R_tap, tree and 2 pF (≈ 8.6 µs tt, ≈ 10.3 µs slow_cold by hand); startup at slow_cold with the 10 µs ramp | DR6_STATUS |
| DR7 | a vref pull-down leaks at fast_hot | no pull-down in `circuits/out_filter.sp`; `benches/enable.sp` prints vref 40 µs after en falls | DR7_STATUS |
| DR8 | rppd end terms make short units and stubs inexact | one rppd width (1 µm) everywhere; unit 5.4 µm; sub-unit steps as shunted strings of identical units (`core_res`, `level_dac`); `trim/design.py` carries the end terms; `tests/test_design.py` checks them against ngspice; `benches/slope_tree.sp` | DR8_STATUS |
| DR9 | CI time of the transients | chopped transients start from the static solution with the filter preset; the trim bench measures by `dc temp` continuation and corrects the filter's lag (docs/notes/105, 106); `.ci/run` prints its wall time | DR9_STATUS |
| DR10 | Cc of 75 pF | mirror source degeneration (50 kΩ rppd a unit); Cc = 15 pF of cap_cmim (100 µm × 100 µm); loop row | DR10_STATUS |
| DR11 | mid codes alone cannot split the slope | `trim/procedure.py` measures mid codes and one other slope code at 20 and 60 °C; `tests/test_trim.py` | DR11_STATUS |
