# 206: chop's ripple_mv read the filter settling from the phase-0 state, not the ripple

**Seen.** chop at tt, mismatch seeds (larger cascodes, note 204): ripple_mv 0.51, 1.48, 0.31,
0.22, 0.28, 1.15, 0.34, 0.70, 0.85 (row ripple_mismatch ≤ 1 mV), largest where the two static
phases differ most (seed 2: 0.6081 / 0.5809 V). A hand rerun of seed 2 (trapezoidal, vref
written out) started the chopped transient at vref = 0.608075 V, the phase-0 static value, not
at the preset mean 0.5945 V, and the per-period means fell 608.03 (0-1 µs), 600.10 (10-11),
596.87 (20-21), 595.51 mV (38-39), τ ≈ 8.8 µs; the peak-to-peak within one period fell from
0.96 mV (2-3 µs) to 0.058 mV (38-39 µs), and that last figure still holds ~0.03 mV of the slope.

**Cause.** With `optran 0 0 0 10n 100u 0` the operating point is a 100 µs transient from the
hint: `.ic v(vref)={vpre}` is only its starting value, and vref relaxes to the phase-0 static
solution before the chopped transient begins (a 1 kΩ / 1 µF test deck: .ic 0.6 V read 0.638 V
at t = 0 with that optran, 0.600 V with `optran 1 0 1 100n 100u 0` or none). The window
20-40 µs then holds 10 % of the phase-0 offset's step (G·V_os ≈ 4.5 × 3 mV): the bench's
ripple is a settling tail, and its vref reads up to ~0.2 mV away from the settled level at
such seeds. The true 1 MHz ripple at 2 pF is ≤ 0.06 mV at the seeds looked at.

**Fix (for benches/chop.sp).** Not made here (not this block's file). Either preset vref after
the operating point (e.g. a first transient with the filter capacitor's node forced, or the
filter-lag correction of doc/notes/106 for the level), or measure the ripple as the largest
peak-to-peak within single periods at the end of the window, with the level from the tap.

**Fix made (benches/chop_run.sp).** The level has the filter-lag correction (doc/notes/106);
the ripple is now read in each 2 µs window less the straight line through its two neighbours'
means, which leaves under 1 % of the settling slope. Ten seeds at tt, schematic
(`signoff sim signoff/bgr.toml chop --corner tt --samples 10`): the raw peak-to-peak of
0.158 to 1.057 mV became 0.018 to 0.125 mV; the bench also prints `ripple_raw_mv`. A start
from the static-phase mean (.ic on vref, vg and the Miller node) did not help: the transient op
relaxes every .ic before t = 0, as above, and at one seed it failed outright.
