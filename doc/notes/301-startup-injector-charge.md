# 301: start-up injector dumped a pre-charged node into the core (slow_cold aborts)

**Seen.** benches/startup.sp at slow_cold, 10 us supply ramp: ngspice stopped with
"Timestep too small ... trouble with xdut.xq.xq1 (npn13G2)" at 8.97 us, the moment the start-up
detector armed (node k rising) with V(a) at 28 mV and Q1 at practically zero current, -40 C.

**Cause.** The first injector was a long PMOS current source in series with a PMOS switch. While
the switch was off, the node between them floated up to vdd; when the switch closed, that
junction charge went into node a in a fraction of a nanosecond. The VG pull-down had the same
structure (switch over a long NMOS). The kit's HBT at -40 C and near-zero current cannot follow
such a step (see also the tool note on HBT stalls at zero current or cold).

**Fix.** Each injector is now one long device switched at its gate (xmj: PMOS w=0.3u l=15u,
gate kb, ~2 uA into a; xmv: NMOS w=0.3u l=40u, gate k, ~2 uA from vg), so no inner node is
pre-charged, and the kb inverter has l=2u to soften its edge. The static start-up at
slow_cold then runs to the conducting state (V(d) - V(qb) = 54.5 mV). Leak of the off
injector into a: < 0.05 nA at fast_hot (build/dev detector bench).
