# 320: starts for the end slope codes, a seed's chopped record, and a NaN at a clk edge

**Seen.** The fresh-clone CI run of 8caef83 (dummy HBTs off, doc/notes/319) ran every bench to
its end except three kinds of run. chop_at at slope code 0 found no operating point at tt,
slow_cold and fast_hot: Newton from the mid codes' hint ended in a NaN, and the transient op
after it started from that NaN (before the dummies were off, Newton failed at once and the
transient op landed at tt and fast_hot). chop_at at fast_hot, slope code 15, stopped at
20 ps of its record. chop at tt seed 9 stopped at a clk edge (5.75 µs, "timestep too small",
the name of the HBT that ngspice recorded last); before, its operating point came from the
transient op and the record ran. The trim bench at tt seed 2 found no first point for its
chopped record at 105 °C (doc/notes/319). The run's CPU time was 272 minutes (2389 s wall).

**Cause.** Newton needs a start near the solution: slope code 0 moves vref by about 45 mV
and the core's nodes with it. The record's NaN at the clk edge follows small numerical changes
(doc/notes/312); in hand ngspice runs of that run's seed 9 deck (drawn parts extracted), abstol 1e-13, trtol 1 or steps of at most
5 ns each ran to the end with the same figures (vos 14.12 to 14.18 µV, input-referred error
26.0 to 26.2 µV), at 97, 152 and 109 s of CPU against about 100 s. At tt seed 2 the record's
preset put vref 15 mV off its static value (the seed's phases lie 29 mV apart).

**Fix.** `benches/hint.py` also powers up the end slope codes at each corner and phase, and
writes, after the mid codes' hint, the nodes that differ from it by more than 1 mV under
`.if` on the slope code (a later .nodeset of a node replaces an earlier one). The chopped
record takes abstol 1e-13 (`benches/chop_run.sp`), the cheapest of the three. The trim tester's
chopped record, where both starts fail with the preset, starts last from the phase-0 solution
as it is, with every HBT of the array set off as well: from that solution with Q1 and Q2 at
their junction start Newton still failed at tt seed 2, and with them off it converged (the
devices start at zero bias and are let go once the held nodes have converged). The lag
correction takes out the filter's part of the start (doc/notes/106). tt seed 2 then ran:
drift 14.7 ppm/°C, trimmed error +0.19 / -0.23 mV, chopped - static 0.136 mV (`signoff sim
signoff/bgr.toml trim --corner tt`, drawn parts extracted). The fresh-clone CI run of
e3ffa1e gave the same figures. With these, `signoff sim
signoff/bgr.toml chop chop_at` (drawn parts extracted) ran all 19 runs: chop_at met at every corner and both end codes
(input-referred -1.7 to +14.1 µV, offset -5.9 to +11.9 µV), chop's ten seeds ran
(offset -29.7 to +62.8 µV, ripple at most 0.069 mV).
