# 311: transient op lost the divider's phase 1

**Seen.** With the divide-by-two in `clkgen`, every static solution of phase 1 (psrr,
noise, chop, startup, enable at tt) came out in phase 0, and the benches failed on their
own phase check. Phase 0 solved as before.

**Cause.** The operating point was ngspice's transient op alone (`optran 0 0 0`). It does
not start from the `.nodeset` hint, so the divider powers up with the core dead, the start-up
detector holds it in phase 0, and nothing toggles it afterwards. Before the divider the phase
was set by clk's level, which the transient op keeps.

**Fix.** The generated hint in `benches/fixture.sp` now holds every node, the divider's
included, both as `.nodeset` and as `.ic`, and every whole-circuit deck takes Newton first
(`optran 1 0 0 50n 100u 0`), which keeps the hinted latch state. The transient op remains the
fallback, and the phase check fails a run that lands in the wrong phase. Records from a
dead supply set `hint = 0`, which drops both.

The divider itself is held back for now (doc/notes/312); the recipe stands with the clock
generator of the previous revision, whose phase follows clk's level.
