# 317: Newton stops at the dummy HBTs

**Seen.** Hand ngspice decks in the trim tester's form (whole bgr, fixture hint, `optran 1 0 0`,
op only; schematic of every block at b42c9ee; the decks were not kept in the repository). At fast_hot, Newton failed at 60 and 105 °C even from an exact seed (every
node of the transient op's solution as `.nodeset`), with reltol 1e-3, abstol 1e-9 and vntol
1e-5, or gmin 1e-10; where it fails its last iterate is a NaN (vdd reads nan) and the
transient op that follows is what solves. Replacing blocks by sources at their solved pin
levels left the failure with `hbt_array` alone. A single npn13G2 of the kit with base and
emitter at the same voltage fails Newton at tt 27 °C and at fast_hot 105 °C, whatever the
collector and substrate hold; the same device with its base-emitter junction biased either
way converges, and ngspice's gmin stepping solves the zero-bias one. In a private copy of the
model card, `ver = 0` (no reverse Early effect) made the zero-bias device converge; no other
single parameter tried did (avc1, ikp, iben, ibcn, qco, wbe, wsp, isp, ibcip, hrcf, gamm, vef,
ikf, rbp, tf, rth, Rsub, Rt).

The 16 dummies of `hbt_array` have every terminal on vss. Newton from the hint, with and
without them (a copy of the netlist without the dummies, for the trial only):

| corner, temperature | with dummies | without |
|---|---|---|
| tt 20 °C, slow_cold 20 °C | converges, 3 s | converges, 3 s |
| tt 60 °C, slow_cold 60 °C | fails, 36–37 s | converges, 2–3 s |
| fast_hot 60 °C, 105 °C | fails, 34–39 s | converges, 1–3 s |
| fast_hot 20 °C | fails | fails |

Tying the dummies' emitters to qb (base-emitter reverse biased) instead solved fast_hot
105 °C and slow_cold 60 °C but ended in a NaN at tt 20 and 60 °C and at fast_hot 60 °C.

**Cause.** ngspice's VBIC with the kit's npn13G2 card does not converge by Newton at zero
base-emitter bias: from its junction start (base-emitter at Vcrit) the iterates reach a NaN,
and the reverse Early term takes part. The dummies sit at exactly that bias. This is the
model's behaviour in this simulator, not a fault of the circuit: the dummies carry no current
and are needed for the array's matching, so they stay as drawn and as in the schematic.

**Fix.** None in the circuit. The fixture drops `itl1 = 1000` for ngspice's default of 100:
where Newton converges it takes far fewer iterations, and where the dummies stop it the
transient op starts after 12–17 s instead of 36–39 s, with the same solutions (vref within
1 µV at the six cases above). The trim bench still needs a Newton start for its static sweeps
(doc/notes/314), so it gives no value where the dummies stop Newton (fast_hot and most seeds).

**Also, extracted.** Magic's netlist of `hbt_array` carries no instance parameters, so its
npn13G2 take the kit's default self-heating. With the three drawn parts extracted, every
whole-circuit operating point at tt ended in a NaN ("The temperature limiting function
received NaN", then "timestep too small"); with `selft = 0` put back on the dummies alone it
converged. `make layout` therefore writes `build/layout/hbt_array.spice`, the extraction with
the schematic's `selft = 0` on every device, and `signoff/bgr.toml` simulates that netlist.
In a hand deck at tt (extracted, dummies at selft = 0) self-heating of Q1 and Q2 moved vref by
-0.11 mV, which the level trim absorbs.
