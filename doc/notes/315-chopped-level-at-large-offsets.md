# 315: open: the chopped level off the static mean at the seeds; no op at slope 0

**Seen.** In the fresh-clone CI run, chop at ten tt seeds: the chopped level lies above the
mean of the two static phases by up to +0.55 mV (input-referred -34.0 to +121.4 µV against
the project row's ±35 µV; 5 of 10 outside). In that run (schematic) the excess grew with the raw offset's
size and kept its sign whichever way the offset pointed (seed 1, -2.4 mV raw: +0.17 mV; seed 4, +5.3
mV: +0.43 mV; seed 7, +4.5 mV: +0.55 mV). The trim bench shows the same at slow_cold seed 4
(chopped - static 0.91 mV, locked row 0.3 mV). Separately, chop_at at slow_cold, slope code 0,
finds no operating point: Newton from the mid-code hint ends in a NaN, and the transient op
after it, or alone, or with 10 ns or 200 µs settings, stops with "timestep too small".

**Cause.** Not a settling error and not a rectification. A record of tt seed 7 (drawn parts
extracted) run 64 µs instead of 24 µs gives the same filter-corrected level in the windows
8–24, 24–40 and 40–56 µs (0.599148, 0.599149, 0.599150 V), so the level is settled. Across the
ten tt seeds of the fresh-clone CI run of 89646db, the input-referred error follows the
measured residual offset at the amplifier's input, the average of V(sense) - V(A):

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| vos_uv | 26.1 | -1.7 | -35.3 | -19.5 | 36.3 | 56.3 | 58.5 | 7.6 | 13.3 | -9.5 |
| err_in_uv | 47.1 | 24.2 | -29.2 | -3.6 | 43.3 | 57.4 | 71.3 | 13.1 | 22.6 | 23.6 |

The error is the chopper's residual offset (the switches' charge injection does not cancel
once the seed mismatches them) plus a positive excess of 1 to 33 µV, the current pumped from
the sense tap (part 2 of the reservoirs' design). Both scale with the chopping frequency.

**Fix.** None yet; both stay on `signoff/pending`. The divide-by-two of `clkgen` (500 kHz
chopping, `clk_duty` in `signoff/pending`) halves both terms; dummy half-size switches on the
input chopper would cancel the injected charge further.
