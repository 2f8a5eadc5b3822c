# 326: the divider's third attempt

**Seen.** The first cut of the divider (doc/notes/308, 312) made whole-circuit records stop with
a NaN at its toggling edge, so `clkgen` kept each chopper phase as long as clk's high or low
time, and the offset rows held only with a 50.0 % clock (design review R2).

**Design.** The third attempt (commit a479ac1, `circuits/clkgen.sp` and
`benches/clkgen_run.sp` there) had, behind the en-gated input NAND:

- an arm stage that is cleared while `en` is low and set once `run` reads dead, so the stale
  "alive" of the detector's first 250 ns after `en` rises cannot release the divider (R22);
- a two-stage sampler on the falling edges of the gated clock, whose four set-only stages are
  cleared at once by `run` AND arm falling, and whose last stage releases the hold at the second
  falling edge after both are high (R12, R21, R22). The second stage of each pair takes
  `gd = NOT g`, which rises only after `g` has fallen, so no pair passes a set on one edge;
- a master-slave divider of cross-coupled AOI gates that toggles on the rising edge of the gated
  clock, so each chopper phase lasts one whole clk period whatever clk's duty (R2), and that the
  hold forces to phase 0 at once;
- the NOR non-overlap latch with its delay chains as before, and an SR latch per make-before-
  break phase: `p2m` is set as side 2's last delay inverter falls and reset through two
  inverters (l = 1.4 µm) once `p1` is high, so the overlap is set by a few gate delays and not
  by the gap (R25).

Every sampler, divider and latch gate has l = 2 µm (1.4 µm in the reset delay) and a 2 fF wire
estimate on its output, which gives edges of about 1 ns. The block bench starts from a supply
ramp with `en` low and `uic`, as note 308 found necessary.

**What changed on the way.**

1. With a weak `g` inverter, the slave's load on `g` changed with the divider's state and moved
   `g`'s edge by 0.76 ns between the two toggles: phase 1 lasted 2.3 ns longer than phase 0
   (0.115 % of the period). A strong `g` driver (2 µm / 1 µm, l = 0.45 µm) leaves 0.04 ns and
   0.006 % (hand ngspice run of the block bench at tt, schematic). The same figure at the
   output, the residual offset at 40 and 60 % clk duty, moved by under 0.1 µV from its 50 %
   value at ten tt seeds in the CI run of a479ac1.
4. The reset delay's inverters at l = 2 µm put the overlap at 3.18 ns at ss, 3.0 V, 105 °C
   (the reviewer's run, finding C1), over its 3 ns limit, because the overlap is a sum of gate
   delays and follows the corner. At l = 1.4 µm it reads 1.23 to 2.12 ns over the corners and
   crossings. The block bench's operating point then failed at ss_3v6_m40c, so the bench
   starts from a supply ramp with `uic` instead (finding C7).
2. Newton from the hint ended in a NaN on every node at fast_hot, 60 °C, phase 1, and the
   transient op after it and alone failed as well. The hint then held the nodes between series
   transistors of the new gates, which only leakage sets while the stack is off. Without them
   (`STACKED` in that revision's `benches/tester.py`, left out of every hint and chopped start)
   Newton converged from the same hint. Its `make hint` also tried the transient op alone where
   Newton and the transient op after it both failed (slow_cold_60c and ss_3v0_105c took it).
3. The first cut of this divider (NAND latches, 250 MOS devices in `clkgen`) made a chop run at
   tt take 127 s against 70 to 87 s with the old `clkgen` of 42 devices (hand `signoff sim`
   runs on a shared machine, and the CI run of 3e683f9), because every device is evaluated at
   every step. Set-only sampler stages and AOI latches bring the block to 156 devices and the
   whole bgr from 327 to 441. In the CI runs of a479ac1 and 3759187 (drawn parts extracted) a
   chop run took 98 s against 79 s, a startup_held run 173 s against 117 s and an enable run
   341 s against 258 s.

**Whole circuit, by hand.** Three 40 µs power-up records with clk running from the start
(KLU, trapezoidal, steps of at most 10 ns, reltol 1e-4, `uic`) ran to their end at tt, slow_cold
and fast_hot, and the divider toggled every microsecond from the third rising clk edge after
`run` read alive. The 40 power-up transients of `make hint` (phase 1 from three clk pulses
30 µs into the record) and every whole-circuit bench at tt ran to their end, so the fixture's
recipe was kept.

**Block bench.** `clkgen` at 50 % duty and `clkgen_at` at 40 and 60 %:

| point | gap (ns) | overlap, least (ns) | overlap, most (ns) | phase 0 − phase 1 (% of 2 µs) | current (µA) | en low (nA) |
|---|---|---|---|---|---|---|
| tt | 11.51 | 1.32 | 1.46 | 0.0055 | 2.62 | 0.17 |
| slow_cold | 10.59 | 1.42 | 1.58 | 0.0074 | 2.09 | 0.05 |
| fast_hot | 12.86 | 1.27 | 1.38 | 0.0063 | 3.30 | 1.19 |
| ss_3v0_105c | 17.43 | 1.91 | 2.12 | 0.0048 | 2.22 | 0.08 |
| ss_3v6_m40c | 8.71 | 1.23 | 1.37 | 0.0007 | 2.79 | 0.06 |

These are schematic runs of `signoff sim` (the crossings through `benches/crossings.toml`). At
the other three crossings the overlap read 1.31 to 1.63 ns and the gap 10.5 to 15.5 ns
(ff_3v0_105c, ss_bcs, ff_wcs), with `en_ok = 1`.
`en` raised with clk low, with clk high and 20 ns before a rising edge, and dropped in phase 1
at both clk levels, gave the first divider edge at the expected rising edge and no sampler or
divider node between the rails at every point (`en_ok = 1`).

**Chopped records started released.** The phase-0 hint holds the divider, so a chopped record
started from it stayed in phase 0 for 2.25 µs before its first toggle. At ten tt seeds the
filter lag that chop then took out of its window was 0.28 to 0.77 mV (hand `signoff sim` run
with the drawn parts extracted; the correction's own error is 4 to 6 % of that). Chopped records of chop, chop_at and the trim tester therefore took the
clock generator's nodes from static phase 1, whose hold is released, and chop from the first
rising clk edge, and read lags of 0.02 to 0.13 mV at the same seeds in the CI run of
a479ac1. chop and enable also
failed a record in which `p2` did not rise eight or ten times in their windows.

**The trim tester's window.** The tester's chopped records settled 4 µs before their 4 µs window
(8 µs in this revision). One hand `signoff sim` run of each corner (tt, slow_cold, fast_hot,
drawn parts extracted) measured
both windows in the same records: the two read within 0.006 mV of each other at −40, 20, 60 and
105 °C, against the 0.3 mV of `dc_agreement` (largest at slow_cold, 105 °C: +0.084 and
+0.090 mV).

**Cascodes grown fourfold: tried and undone.** In hand `signoff sim` runs with the drawn parts
extracted, ten tt seeds at 500 kHz (started from the held phase 0) read a residual offset of −12.4 to +31.2 µV, 44 µV at 3σ, so the folded cascode's NMOS
and PMOS cascodes were grown fourfold (48u × 12u and 64u × 8u, W/L kept). The residual rose
instead: 11.0 µV at tt without mismatch (was 3.5), seed 3 48.4 µV (was 31.2), seed 4 19.5 (was
15.0), the ripple without mismatch 0.017 mV (was 0.0008). In the trim tester at slow_cold the
tap dipped by 6 mV within 3.3 µs of a chopped record's start, and the record read 0.55 to
0.97 mV below the static mean. The same deck with the earlier cascodes and the same start read
+0.02 mV. Each chopper edge swaps the cascodes' sources, and the charge moved then grows with
their capacitance (four times larger), which outweighs the halved mismatch (doc/notes/204 saw
the per-millivolt effect rise with area). The cascodes went back to 24u × 6u and 32u × 4u.

**The CI run.** The fresh-clone `.ci/run` of a479ac1 (drawn parts extracted) ended in SIGNOFF
FAIL, 38 of 49 spec items, after 246 CPU-minutes. Six of its 72 chopped and start-up records
stopped with "timestep too small" and a NaN, each about 30 ns after a rising clk edge, where the
divider has toggled and the chopper switches move:

| record | stopped at |
|---|---|
| startup, tt, 10 µs ramp | 10.07 µs |
| startup, slow_cold, 10 µs ramp | 24.28 µs |
| startup, slow_cold, 200 µs ramp | 80.44 µs |
| startup, slow_cold, 10 µs ramp, seed 2 | 61.28 µs |
| chop_at, tt, 40 % duty, seed 8 | 18.28 µs |
| chop_at, tt, 60 % duty, seed 3 | 4.28 µs |

The trim bench at fast_hot seed 1 found no static operating point. The records that ran to
their end gave what the divider was built for. The phases differed by 0.005 to 0.008 % of the
period at 40, 50 and 60 % duty and every corner, and the `en` rows were met (clkgen, clkgen_at).
At the ten tt seeds the residual offset read −10.3 to +33.1 µV (−34.3 to +56.6 µV at 1 MHz) and
the input-referred chopped error +0.1 to +41.7 µV, with 2 outside ±35 µV (4 at 1 MHz). At 40 and
60 % duty the same seeds read within 0.1 µV of their 50 % figures. At six seeds each, slow_cold
read −1.1 to +46.9 µV and fast_hot +11.9 to +48.7 µV of input error, and the ripple over whole
2 µs periods was 0.087 to 0.338 mV (row 1 mV).

**Status.** The divider's whole-circuit records still stop after three recorded attempts (doc/notes/308,
312 and this one), so the divider and its rows stay out of this revision, and `clk_duty` stands on
`signoff/pending`. The make-before-break latches came with it and were not run in the whole
circuit on their own, because their edges move the chopper switches at the instant where these
records stopped (`overlap_apart`). The stops follow the divider's switching and not one device,
as in doc/notes/312. A next attempt can bisect them in the deck of the tt start-up record, which
stopped at 10.07 µs in a run of about five minutes.
