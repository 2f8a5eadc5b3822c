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

**Later: Newton from the hint mostly fails, and neither start alone serves.** In chop, chop_at
and the tester's chopped records every operating point printed "Transient op started": Newton
from the hint had failed (an op-only deck at tt: 28.6 s with `optran 1 0 0 50n 100u 0`, 8.3 s
with itl1 = 100, 4.1 s with Newton skipped and a 20 µs transient op, so about 21 s of 1000
failed iterations in every op). Skipping Newton (`optran 0 0 0`) was tried and undone: psrr,
loop and noise then failed their operating point at slow_cold (both phases) and at tt or
fast_hot, which all ran with Newton first (`signoff sim ... psrr loop noise`, 9 of 18 runs
failed). After a failed Newton the transient op starts from Newton's last iterate; where that
is a NaN it meets a singular matrix at xdut.xcore.xf.rf2, which is how the tester's chopped
record at 105 °C (tt) failed, while at -40 °C only Newton ran. The decks keep Newton first;
the trim tester tries Newton first and, on a failure, reloads and takes the transient op alone
(`benches/tester.py`, `_first_point`). Not yet found: why Newton fails from a hint that holds
every node within 0.1 mV.
