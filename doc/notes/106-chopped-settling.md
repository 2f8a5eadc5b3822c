# 106: the chopped transient settles slower than the filter alone says

**Seen.** The trim bench's chopped transient at -40 °C, tt, final codes (level 34, slope 8),
started from the static phase-0 solution with vref preset to the static mean (0.599395 V) and
run for 40 µs (build/h3/hand, tmax 10 ns). Means over whole 1 µs clock periods:

| window (µs) | mean vref (mV) | mean tap (mV) |
|---|---|---|
| 0-1 | 599.395 | 599.496 |
| 5-6 | 599.614 | 599.920 |
| 12-17 | 599.860 | 599.976 |
| 20-25 | 599.947 | 599.994 |
| 35-40 | 599.990 | 600.000 |

The chopped level is 0.6 mV above the static mean (at 27 °C the chop bench gives 0.5995 V against
static phases of 0.599003 / 0.599029 V: the same +0.5 mV). A window of 20-25 µs still read
57 µV low, and the first cut (settle 20 µs, window 5 µs) spent 2 min a transient.

**Cause.** Two slow parts, not one: the filter (τ ≈ 8.6 µs at tt with R_th ≈ 167 kΩ), which
has to carry the whole 0.6 mV from the preset, and a tail of the loop itself (≈ 0.1 mV,
τ ≈ 6.5 µs) as the chopped level sets in. tmax 50 ns instead of 10 ns saved 7 % of the time and
moved the period means by up to 5 µV: the clock edges set the step, not tmax.

**Fix (trim/spice.py, SpiceTester.chopped).** The filter's lag is taken out instead of waited
for: vref's only DC path is the filter, so R_f·C·dvref/dt = tap − vref, and the level that vref
heads for is mean(vref) + (1 + R_th/R_f)·(mean(tap) − mean(vref)), with R_th/R_f = 0.225 from
trim.design (ends included; the tree's 18 kΩ is an estimate worth ±0.5 µV here). That needs
only the tap to settle: from the table's record the estimate is 7 µV low from the window
5-8 µs, 6 µV low from 8-11 µs, +1 µV from 12-17 µs and +3 µV from 20-25 µs, against the level
at 35-40 µs; the bench uses 8 µs + a 4 µs window (12 µs of transient instead of 25). Each run prints the correction
(filter_lag_mv). The +0.5 mV chopped-versus-static difference itself is a finding for the
amplifier and clock blocks (dc_agreement, limit 0.3 mV), not for the trim.
