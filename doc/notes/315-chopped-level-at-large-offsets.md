# 315: open: the chopped level above the static mean at large offsets; no op at slope 0

**Seen.** In the fresh-clone CI run, chop at ten tt seeds: the chopped level lies above the
mean of the two static phases by up to +0.55 mV (input-referred -34.0 to +121.4 µV against
the project row's ±35 µV; 5 of 10 outside). The excess grows with the raw offset's size and
keeps its sign whichever way the offset points (seed 1, -2.4 mV raw: +0.17 mV; seed 4, +5.3
mV: +0.43 mV; seed 7, +4.5 mV: +0.55 mV). The trim bench shows the same at slow_cold seed 4
(chopped - static 0.91 mV, locked row 0.3 mV). Separately, chop_at at slow_cold, slope code 0,
finds no operating point: Newton from the mid-code hint ends in a NaN, and the transient op
after it, or alone, or with 10 ns or 200 µs settings, stops with "timestep too small".

**Cause.** Not found. A bias that keeps its sign and scales with |V_os| points to a
rectification of the ±G·V_os square wave somewhere in the loop (the mirror's gate or the
core), not to a charge pump, whose sign would not follow |V_os|.

**Fix.** None yet; both stay on `signoff/pending`. Next: a chop record at seed 7 with the
amplifier's output and the mirror current saved, to see where the average departs from the
static mean.
