# 105: the trim bench stopped at its first operating point (20 °C)

**Seen.** `signoff sim signoff/bgr.toml trim --corner tt --samples 0` stopped after 70 s, at
the first measurement (20 °C, mid codes, phase 0): Newton, source stepping and the 100 µs
transient op all failed ("Transient op failed, timestep too small", nan at every node). Hand
runs of the same deck at tt, one fresh operating point each (`optran 1 0 1 100n 100u 0`):

| temperature (°C) | 19 | 19.99 | 20 | 20.01 | 21 | 23 | 25 | 27 | 60 | 105 |
|---|---|---|---|---|---|---|---|---|---|---|
| converged | no | no | no | no | transient op | no | Newton | Newton | source stepping | source stepping |

`itl4 = 50`, a 20 µs supply ramp in the transient op, tighter `abstol`/`vntol`, a looser
`reltol` and an `.ic` of the 28 hint nodes did not help at 20 °C. Each attempt took 15-130 s.

**Cause.** Not found: the nan appears within the first Newton iterations whatever the hint,
and at some temperatures only; each block alone converges at 20 °C. A fresh operating point
of the whole circuit is unreliable away from the temperature the hint was taken at.

**Fix (trim/spice.py).** No fresh operating point away from a known solution:
- seeds: one power-up transient per static phase at the corner's temperature (dead supply,
  `uic`, supply and enable ramped in 10 µs, 100 µs, 16-20 s each). Its last point, checked,
  is held by `.ic` on every node of the deck that the phase's sweeps use. A full `.nodeset`
  of the same point did not help (Newton still failed at fast_hot); the transient op of
  ngspice does start from the `.ic` and converged at fast_hot in 100 ns steps, where Newton
  and source stepping had failed;
- static figures come from `dc temp` sweeps that start at the corner's temperature and walk
  in 1 K steps; a step converges from the last in a few Newton iterations (tt: 79 points in
  13 s, the first operating point included). One sweep per chopper phase and direction
  measures one code at every temperature (a sweep that alternated the phases at each
  temperature, `dc vclk ... temp ...`, lost the predictor and fell back to a fresh operating
  point at every step). The first point's recipe is tried in turn (SpiceTester.starts):
  transient op from the seed in 100 ns steps; Newton, source stepping, that transient op;
  transient op in 10 ns steps; then the same a few kelvin away;
- each static point is checked: V(d) - V(qb) >= 20 mV (Q2 conducting) and the start-up's `kb`
  above vdd/2 (injector released); a source-stepping solution at 0.617 V was seen once;
- a chopped transient at temperature T starts from the sweep's phase-0 solution at T, every
  node held by `.ic` (vref at the static mean) and solved by Newton: it converged in 2 s at
  20 °C, where every fresh method had failed. `itl4 = 50`, `abstol = 10 pA` (as in
  benches/startup.sp) for these transients only: without them the transient at fast_hot,
  -40 °C stopped at 1.75 µs; in the whole deck they stopped the power-up seed at 0.1 ns;
- the sample's mismatch draw is set by the header's seed and is the same in every deck
  sourced (checked on a divider and an npn13G2 with the mismatch libraries: equal to 7
  digits in one process and in a fresh one).

A fresh operating point also reads about 24 µV above the same point reached by continuation
(60 °C: 0.598941 V against 0.598918 V); each sweep's first point carries this, which at
slow_cold and fast_hot is an end of the box (≤ 0.3 ppm/°C).

**Open.** The power-up seed itself (`uic`, all nodes at 0) stopped now and then at 0.1 ns
('timestep too small', node vdd) at slow_cold and fast_hot; the tester then tries it once
more without `uic` (an operating point with the supply at 0), which has not been run yet.
At tt, seed, sweeps and transients ran to the end (build/h3/mm, nominal and sample 1).
