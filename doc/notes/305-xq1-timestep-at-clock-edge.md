# 305: whole-circuit transients stop at xq1 on a clock edge ("timestep too small")

**Seen.** benches/enable.sp at tt stopped at 40.75 us ("Timestep too small ... trouble with
xdut.xq.xq1"), 750 ns after en rose, on a clock edge, with Q1 near its operating point
(V(a) = 0.61 V), not at zero current. The start-up record (tt, 10 us ramp) stopped the same
way at 31.25 us with the core settled and nothing moving: the failing step was the first
one after the clock breakpoint, the step before it 27.5 ns long. Runs of the start-up record
to 33-60 us at tt, each changing one setting:

| integration | reltol | tmax | other | result |
|---|---|---|---|---|
| gear | 1e-4 | 50 ns | itl4 50, abstol 1e-11 | stopped 31.25 us |
| gear | 1e-3 | 50 ns | itl4 50 | stopped 31.25 us |
| gear | 1e-4 | 50 ns | rshunt 1e14 | stopped 31.25 us |
| gear | 1e-4 | 50 ns | (defaults) | stopped 34.25 us |
| trap | 1e-4 | 50 ns | itl4 50 | stopped 39.25 us |
| trap | 1e-3 | 50 ns | itl4 50 | stopped 3.4 us (ramp) |
| gear | 1e-3 | 20 ns | itl4 50 | stopped 12.25 us |
| gear | 1e-3 | 10 ns | rshunt 1e14, itl1 1000 | stopped 31.25 us |
| gear | 1e-4 | 10 ns | rshunt 1e14, itl1 1000 | ran to 60 us |
| gear | 1e-4 | 50 / 100 ns | same, plus a clock breakpoint 20 ns before each edge | ran to 60 us |

With the 10 ns settings the whole benches ran at tt and fast_hot (startup, 10 us ramp) and at
tt (enable), but enable at fast_hot stopped at xq1 at 27.75 us (7.75 us after en rose, a
clock edge); with the extra breakpoint 20 ns before each clock edge as well, it ran through.

A smooth clock without breakpoints (tanh edges) with steps of up to 20 or 50 ns stopped at
xq1 during the supply ramp. The transient op of a static phase (full supply at t = 0 from a
cold start) also stopped at xq1 (tt phase 1; chop at slow_cold and fast_hot).

**Cause.** Numerical, in the kit's VBIC model of npn13G2 as ngspice runs it: Newton fails at
xq1 when a long step meets a sudden short one (a breakpoint) while the choppers switch; the
circuit is at rest there. Not a start-up or zero-current event.

**Fix (benches).** startup and enable: gear, reltol 1e-4, steps of at most 10 ns while the
clock runs, rshunt 1e14 and itl1 1000; enable also puts a breakpoint 20 ns before each clock
edge. Static solutions are power-up transients without a clock, steps of at most 50 ns (with
1 us, xq1 stopped the ramp at slow_cold). Cost: note 306.

**Chop as well.** The chop bench at tt, started from the transient op (note 201), stopped the
same way at 34.75 µs with gear; with trapezoidal integration (reltol 1e-4) it ran to 40 µs with
the same figures (vref 0.599542 V against 0.599535 V over the part gear had run). chop.sp uses
trap.
