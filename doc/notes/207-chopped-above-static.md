# 207: the chopped output sits about 0.4–0.6 mV above the mean of the static phases

**Seen.** With mid codes, the chopped output settles above the mean of the two static phases:
chop at 27 °C, tt: 0.5995 V against 0.599003 / 0.599029 V (first cut), 0.599396 V against
0.59904 V after the replica rppd was shortened (note 204); the trim bench at the final codes
(chopped level at -40 and 105 °C against the static mean): tt 0.622 mV, fast_hot 0.439 mV,
tt seed 1 0.775 mV (rows dc_agreement, 0.3 mV). The amplifier's differential input averaged
over whole periods is under 1 µV at tt, so the shift is not an input offset that the loop
leaves: at the gain of 4.5 to the output, 0.36 mV would need 80 µV.

**Looked at.** A chop run at tt with the averaged current through the replica rppd into
node A (-1.9 nA: charge pumped into A by the input chopper) and the drop across the slope
tree into the sense input (15 µV, ≈ 1.3 nA): charge pumped into A acts as a mirror mismatch
of I/8 µA and moves the output by about 0.09 V × (I / 8 µA), i.e. 0.02 mV for 2 nA, and of the
wrong sign. Input-only and output-only chopping cannot be simulated in the closed loop (each
inverts the loop's sign every half period).

**Cause.** Not found yet. Left to look at: the make-before-break overlap (10.7 ns a edge, 2 %
of the time with c1 shorted to c2, note 204), which moves VG in a spike at every edge, and
how the mirror's A, B and output branches and the core's diodes average those spikes; the
clock's feedthrough into VG and the tap.

**Meanwhile.** The trim procedure trims the static mean, as the specification allows for
drift only; the accuracy rows read the chopped output (doc/design_review.rst, case R2-4), so
this shift is spent out of the ±1 mV: seed 1 at tt reads +1.018 mV at 20 °C. dc_agreement and
the affected accuracy rows stand in signoff/pending.
