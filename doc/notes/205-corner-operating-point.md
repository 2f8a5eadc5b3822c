# 205: the operating-point hint at the corners needs the clock generator's latch

**Seen.** loop at slow_cold and fast_hot (both phases): Newton from the fixture's hint failed,
source stepping failed, and the transient op after it stopped ("timestep too small", Q1). The
hint's numbers were right: a `dc temp` sweep from 27 to -40 °C (ss, wcs, 3.0 V) ended on the
same node voltages within 5 mV. With the later recipe `optran 0 0 0 10n 100u 0` (transient op
alone, doc/notes/201) loop ran at tt and fast_hot but still failed at slow_cold, phase 1.

**Cause.** Hint subsets tried on the whole circuit at slow_cold (hand decks, build/h2/op): the
34-node hint, or it with the top-level nets, or with the mirror's inner nodes, all failed;
every set that held the clock generator's inner nodes (NOR latch and delay inverters) and the
mirror's inner nodes converged by Newton in 2 s. With the clock held static, the latch's state
is unique, but Newton from an unhinted latch does not find it. The latch's state flips with the
static phase, so its hint has to follow {ph}. A transient op after a failed source stepping
starts from where the stepping left off, not from the hint.

**Fix.** benches/fixture.sp and benches/loop.sp: per corner, a hint of the bgr's top-level nets,
the amplifier's, bias's and start-up's inner nodes, the mirror's inner nodes, the code and
enable pins, and (under `.if (ph > 0.5)`) the clock generator's nodes and phase lines, all
from converged operating points of the whole circuit at each corner and phase. The
whole-circuit benches of the amplifier (loop, psrr, noise) use `optran 1 0 0 10n 100u 0`:
Newton (converges at slow_cold in seconds), then the transient op from the hint (tt,
fast_hot); gmin and source stepping skipped. ngspice only warns about a hint on a node that
no longer exists, so a renamed inner node costs the hint, not the run.
