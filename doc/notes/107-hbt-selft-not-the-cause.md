# 107: turning self-heating back on made the HBT stops worse

**Seen.** Whole-circuit transients stop now and then with "timestep too small ... trouble with
xdut.xq.xq1" on the first step after a clock edge (note 305): chop at tt (gear) at 34.75 µs;
chop of mismatch sample 4 at tt (trapezoidal) at 35.75 µs and, with a 45 % clock, at 4.7 µs;
trim sweeps at slow_cold. All of these had `selft = 0` (note 101), and three hand decks with the
kit's default (`selft = 1`) on Q1 and Q2 ran through (sample 4 at 50 % and 45 % duty, chop at
slow_cold).

**Tried.** `selft = 1` on Q1 and Q2 in a whole CI run (`.ci/run` on a clean clone, stopped after
40 minutes): 5 of the 13 chop runs stopped ("trouble with xdut.xq.xq2h", tt nominal at
0.75 µs), every one of the 21 trim runs stopped in an operating point or a chopped transient,
and startup at tt stopped at 124 µs (xq1).

**Cause.** Not found. The stop follows the HBTs whatever their self-heating; every HBT of the
core is diode-connected (collector on base), so its internal base-collector junction sits at
zero bias, where the kit's VBIC quasi-saturation terms are least smooth; that is a guess, not
a finding.

**Fix.** Back to `selft = 0` on every HBT (the state in which chop, loop, psrr, noise, clkgen
and the trim bench at tt and fast_hot ran). The stops stay an open item: runs that stop are
listed in signoff/pending with this note.
