# 306: the start-up bench took over 15 minutes a run

**Seen.** benches/startup.sp at tt, 10 us ramp: one run was still going after 15 minutes; CI
runs it at 3 corners x 2 ramps, and with mismatch seeds.

**Cause.** The static solution was a 150 us transient with steps of at most 100 ns, and the
figure a 300 us record after the ramp with steps of at most 10 ns and the clock running. The
clocked record costs ~400 time points a microsecond (every clock edge is a breakpoint and the
chopper and clock generator switch on each one), ~11 ms each. The operating-point recipe of
benches/chop.sp failed at tt in phase 1 (note 305), and steps longer than 10 ns stop the
record at xq1 (note 305), so the step could not be relaxed.

**Fix.** Static solutions: two power-up transients (supply up in 10 us, clk held low, then
high), 120 us each with steps of up to 1 us (nothing switches): under a minute for both;
final = their mean. Record: ramp + 130 us (was + 300 us), only vref and the detector's k
saved; the 1% band is read with vector arithmetic, not meas (a meas that finds no crossing
voids the run).

**Still too slow.** Measured on one thread, with 6-10 other simulations on the 8 cores:
startup with the 10 us ramp 643 s at tt and 689 s at fast_hot; enable (170 us record) 668 s
at tt and 728 s at fast_hot, and at slow_cold over 30 minutes (stopped by the runner's
limit). The clocked record costs several times more at slow_cold, and the 200 us ramp
(330 us of record) was not run to its end. Steps cannot be relaxed (note 305).
