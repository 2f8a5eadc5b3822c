# 308: clkgen divide-by-two stops transients at clk edges

**Seen.** The divide-by-two of `clkgen` (en synchroniser, master-slave toggle, reset by en
and run) meets its bench at every corner, but its transients stopped now and then with
"timestep too small" within 3 ns of a clk edge, while only the input NOR had started to
switch. Runs of the 24 us bench (build/helper_clk/), reltol 1e-4, rshunt 1e14, itl1 1000,
steps of at most 2, 5 or 10 ns, at tt, slow_cold and fast_hot:

| divider | start | integration | runs | stopped |
|---|---|---|---|---|
| NAND latches, slave at 2x minimum | operating point | gear and trap | 18 | 7 |
| NAND latches, slave near minimum | operating point | gear | 9 | 2 |
| same, 2 fF wire load on each divider net | supply ramp, `uic` | gear | 9 | 0 |
| same, 2 fF wire load on each divider net | supply ramp, `uic` | trap | 9 | 4 |
| previous clkgen, no divider | operating point | gear and trap | 24 | 1 |

A first cut with C2MOS latches and clocked keepers stopped in most runs as well. A shunt of
10 nS on every node did not cure it, so floating stack nodes are not the cause. The
operating point at slow_cold also failed (gmin and source stepping) with the divider in.

**Cause.** Not found. The stops follow the divider: with its master and slave left out of
the circuit they did not occur, and smaller slave gates and wire loads made them rarer.

**Fix.** `clkgen` carries a wire-load estimate of 2 fF (cparasitic) on each divider net until
it is drawn, and the slave latch is near minimum size. The bench ramps the supply with en
low and starts with `uic` (every latch starts from its reset state, no operating point), and
integrates with gear: it then ran at tt, slow_cold and fast_hot. The wire loads and the
`uic` start came in together, so their shares are not known.

**Whole circuit.** You should run the records that include the divider with gear. The 22 us
start-up decks of doc/notes/312, with this `clkgen` and `run` wired, ran to their end with
KLU and gear at tt, slow_cold and fast_hot (one run each, about 85 s of CPU). At tt with KLU
and trapezoidal steps the deck stopped at 10.0 us.

**Status.** This divider is not in the circuit yet: with it, the whole-circuit records under the fixture's KLU and trapezoidal recipe stopped at clk edges (doc/notes/312), so `clkgen` is the previous one until the recipe is settled (`clk_duty` in `signoff/pending`).
