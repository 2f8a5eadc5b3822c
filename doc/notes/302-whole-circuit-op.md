# 302: ngspice finds no operating point of the whole circuit

**Seen.** An `op` of the whole bgr at full supply (clk held low, mid codes) fails at tt:
dynamic and true gmin stepping, source stepping and the transient op all fail, with
"singular matrix" warnings at internal nodes of the HBT dummies (all terminals at vss), of
rppd bodies, and of the amplifier's Rz/Cc node; a `.nodeset` of the core nodes (a, d, qb, vg,
out, tap, vref, pbias, nbias, sense), `rshunt=1e12`, and an `optran` with a 20 us supply
ramp did not help, and neither did removing the HBT dummies. The same circuit powers up
cleanly in a transient from a zero supply.

**Cause.** Not found in the time available. The loop has two stable states (dead and
conducting) and high gain; Newton from a cold start, and the built-in transient op (which
starts every node at 0 with the supply at full value), both fail, while a ramp from zero
works.

**Fix (work-around in the benches).** benches/startup.sp and benches/enable.sp take the
static solution from a DC transient instead of an op: supply up in 10 us, en high, clk held
low, run 150 us (15 filter time constants), and check it: settled (vstatic_drift_uv, the
change over the last 10 us) and conducting (vdc_mv = V(d) - V(qb) >= 20 mV, or the row
fails). Whole-circuit benches that need a true op (.ac, .noise) still need a fix; a full
`.nodeset` written from this static run is the next thing to try.
