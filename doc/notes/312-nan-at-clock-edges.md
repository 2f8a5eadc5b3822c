# 312: NaN at clock edges, and the divider held back

**Seen.** With the one recipe of `benches/fixture.sp` (KLU, trapezoidal, steps of at most
10 ns while clk runs), whole-circuit records stopped with "timestep too small ... trouble with
xdut.xcore.xq.xq1"; with `set ngdebug` ngspice reports "node vdd is nan". A 22 us start-up
deck at tt (supply ramp of 10 us, clk running) stopped at 17.25 us, a rising clk edge, every
time it was run. The same deck ran to its end with any one of: Sparse instead of KLU, gear
instead of trapezoidal, the HBTs' self-heating on (selft=1), or the clock generator without
the divide-by-two. At slow_cold and fast_hot every combination of KLU or Sparse with trap or
gear stopped somewhere with the divider in; with the clock generator of the previous
revision the slow_cold and fast_hot decks ran to their end with KLU and trap.

**Cause.** Not found. The NaN follows small numerical changes rather than a circuit state, so
the device name in the message says nothing. The first cut of the divider (C2MOS
master-slave toggle, en sampled while clk is low, held in phase 0 while the detector reads
the core dead) makes it far more frequent.

**Fix for now.** The divider is not in this revision (`clk_duty` in `signoff/pending`);
`clkgen` is the previous one, and the static phases follow clk's level again. The trim
bench's chopped record ends in a singular matrix at the filter with KLU (listed). Next:
bisect the divider's first cut against the 22 us deck, device by device.
