# 310: drawn input chopper pumped 0.35 nA

**Seen.** The first drawing of `amp_front` failed its own row in `signoff/core.toml`
(`pump`, |pump_na| at most 0.27 nA): the extracted netlist pumped +0.33 to +0.38 nA from ip
to in at the three corners, against 0.000 nA on the schematic.

**Cause.** The g1 gate bus ran nearer the p1 phase bus than g2 did, so p1 coupled 0.25 fF
onto g1 and 0.11 fF onto g2. Each p1 edge then moved a different charge into the two pair
gates, and the input chopper passed the difference on to its inputs as a current. A
schematic run at tt put the sensitivity at about 0.28 nA for every 0.1 fF of difference
between the couplings of one phase onto g1 and onto g2.

**Fix.** A Metal2 shield on vss between the gate buses and the phase buses. The extracted
pump is now −0.001 nA at every corner, the phases' couplings onto g1 and g2 agree within
0.7 aF, and ip and in carry 6185 and 6184 aF of wiring.
