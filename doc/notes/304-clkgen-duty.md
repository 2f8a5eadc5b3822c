# 304: clkgen phase durations differed by 0.17% of the period

**Seen.** First cut of circuits/clkgen.sp at tt: phase 0 (p1 high) 1.7 ns shorter than phase
1 (p2 high) with a 50/50 clk: duty error 0.17%, at the residual-offset budget's 0.2%.

**Cause.** Two asymmetries in the request path: the phase-0 request passed one inverter more
than the phase-1 request, and the input NAND's switching threshold sat ~0.5 V below vdd/2,
so with 5 ns clk edges the internal clk-high time was longer than the pin's.

**Fix.** The NAND output itself is the phase-0 request (no extra inverter), and the NAND's
clk PMOS is w=1.6u (threshold near vdd/2). Duty error now 0.04% at tt, 0.08% at fast_hot,
0.00% at slow_cold. The residual depends on the clk edge time (threshold offset x edge
rate); a slower external edge needs a Schmitt input or a divider (see the report).
