# 314: the trim tester's static sweeps need a Newton start

**Seen.** The trim bench stopped at tt in its first chopped record (CI), at slow_cold in its
first sweep, and an earlier run at tt read slope code 8 as 0.602029 V at 20 °C and 0.597298 V
at 60 °C (-118 µV/K) while codes 9 to 12 rose with temperature, so the procedure chose slope
11 and ran out of level range (+1.8 mV at level 0). A hand deck at slow_cold whose operating
point at 60 °C came from the transient op (Newton had failed) then swept down in 5 K steps and
read vref 0.6025, 0.6933, 0.5270, 0.7278, 0.5337 V ... alternating to -40 °C; the same deck
with Newton converged at 20 °C read a smooth 0.60216 to 0.60085 V. The sweep up from a
Newton solution at -40 °C failed at -35 °C, both with Newton and with the transient op.

**Cause.** A dc sweep whose first point is a transient op's end state does not give
solutions at its later points, and its values pass the tester's check (the core conducts, the
detector has released, the phase holds). The tester had let ngspice fall back to the transient
op inside its sweeps, and had started them from the fixture's hint at a temperature other
than the hint's.

**Fix.** `benches/tester.py`: every sweep's first point must come from Newton, and a
transient op in its place fails the sweep. The start is the trim temperature nearest the
corner's (20 °C at tt and slow_cold, 60 °C at fast_hot), where Newton from the hint solves both
phases (60 °C, 20 °C and the corner's own temperature all failed where the first did);
each later sweep starts from the last solution at its first temperature and phase (another
code's, as .nodeset), or from this code's own operating point there. Re-measured at tt with the
sweeps so started: slope code 8, level 32 reads 0.599039 V at 20 °C and 0.598953 V at 60 °C,
and the procedure picks slope 8, level 34. The chopped records keep the decks' recipe
(Newton, else the transient op alone, note 311): a transient follows, so the op is only its
start.

**Also.** The tester's seeds first held every node of a solution, the fixture's source nodes
included (vsups, enp, patc, the code drivers); a .nodeset there fights the source, and Newton
from an exact seed failed. Without them (`DRIVEN`, shared with `benches/hint.py`) Newton from
the exact seed converged in 1.6 s at slow_cold, 20 °C.

**Open.** At fast_hot Newton converged at no temperature (60, 20, 105 °C), neither from the
hint nor from the transient op's end state, with KLU or Sparse, reltol 1e-3, abstol 1e-10 or
gmin 1e-15 (hand decks from the tester's `static.sp`); the transient op itself lands
(vref 0.5959 V at 105 °C), but a dc sweep after it reads 0.5959, 0.6034, 0.6005, 0.6012 V at
105, 100, 95, 90 °C. The trim bench therefore gives no figure at fast_hot (`signoff/pending`).
