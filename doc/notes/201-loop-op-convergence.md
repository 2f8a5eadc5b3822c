# 201: the whole-circuit operating point for .ac and .noise (loop, psrr, noise)

**Seen.** With the amplifier closing the core (DC loop gain ~100 dB), `op` of the whole
circuit failed at tt in most runs: dynamic and true gmin stepping and source stepping failed,
with "singular matrix" warnings at internal nodes of rppd bodies (r3_cmc) and at the Rz/Cc
node of the amplifier, and ngspice fell back to its transient op (default 10 us), which left
the output filter unsettled (vref 0.518 V instead of 0.599 V in loop, phase 1) or failed
outright. Three more traps were met on the way:
- a second operating point in the same run (op, then ac) diverged to nan at every node even
  when the first one had converged;
- a `.nodeset` value written as `{vdd}` stopped the operating point altogether (ngspice does
  not evaluate parameter expressions in .nodeset);
- with the stand-in core (no start-up circuit) source stepping settled on the dead core.
See also 302 (the same failure seen from the start-up bench).

**Cause.** Newton from the default guess in a loop of ~100 dB gain with two stable states
(dead and conducting); the r3_cmc internal nodes have no DC path but the resistor, so a
near-zero conductance during gmin stepping leaves them singular. The nan of the second
operating point was not traced further (it follows the kit's OSDI devices; `reset` avoids it).

**Fix (benches).** Each whole-circuit deck (loop, psrr, noise) sets
- a full `.nodeset` of the conducting state, numbers only, taken from a power-up transient
  at tt (core nodes, the amplifier's inner nodes, the start-up's detector, the bias lines);
- `.options rshunt=1e14` (10 fA a node at 1 V: no figure moves) and `itl1=1000`;
- `optran 1 1 1 100n 100u 0`: if Newton fails, the transient op runs 100 us (11 filter time
  constants) instead of 10 us;
- `reset` before every further analysis that needs its own operating point.
With these, loop, psrr and noise converge at tt in both static phases (phase 1 of loop by
the 100 us transient op). Corners other than tt still need their own hints (see the report).

**Later (chop and trim).** The hint moved into `benches/fixture.sp`, which chop, psrr, noise
and the trim tester share. Timed on chop at tt: dynamic and true gmin stepping failed every
time and took about 40 s an operating point; source stepping or the transient op then found
it. `optran 1 0 1 100n 100u 0` (gmin stepping skipped) brought the two static phases of chop
from about 120 s to 35 s, with the same static outputs (0.599003 V, 0.599029 V).

**Then at the corners (chop).** At slow_cold and fast_hot, Newton from the hint failed,
source stepping failed, and the transient op that followed stopped with "timestep too small"
(trouble with Q1; singular-matrix warnings at inner nodes of the dummy HBTs, which went away
neither with rshunt = 1e12 nor with the dummies removed). A transient op with 100 ns steps
failed the same way. What worked at all three corners: `optran 0 0 0 10n 100u 0`, ngspice's
transient op alone (no Newton, gmin or source stepping before it), 100 µs from the hint in
10 ns steps: slow_cold vref 0.600737 V, fast_hot 0.595854 V, tt 0.599013 V (within 10 µV of
the Newton solution), 20–125 s an operating point depending on the machine's load. A Newton
attempt first (itl1 = 1000) cost 45 s when it failed and left the transient op after it
stalled, so it is skipped. The whole-circuit decks (chop, psrr, noise, loop) and the trim
tester use this recipe.
