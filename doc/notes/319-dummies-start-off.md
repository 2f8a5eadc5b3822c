# 319: the dummy HBTs start off

**Seen.** Note 317 traced Newton's failures in whole-circuit operating points to the 16 dummy
HBTs at zero base-emitter bias: from ngspice's junction start (base-emitter at Vcrit) the
kit's npn13G2 reaches a NaN, while gmin stepping from near zero solves it. A single dummy with
the VBIC instance flag `off = 1` set by `alter` converged by Newton at once. In hand ngspice
runs of the trim tester's static deck at fast_hot (drawn parts extracted), Newton from the hint with the 16
dummies off converged at 60 °C (vref 0.596714 V, 1.1 s) and at 105 °C (0.595893 V, 1.0 s),
where before it failed and the transient op took 13 s to land at 0.596718 V. At 20 and
-40 °C it still failed from the 105 °C hint; the tester reaches those by continuation. Gmin
stepping of the whole circuit (`optran 1 1 0`) failed at 20, 60 and 105 °C and left a NaN.

**Cause.** `off` makes a device start its junctions at zero in the first Newton iterations,
which is the dummies' exact solution. It changes no equation, only where Newton begins.

**Fix.** `benches/fixture.sp` lists the dummies' device names; every whole-circuit deck and
the trim tester set them off after each `reset`, before the operating point. The extraction
names them xd01 to xd16 as the schematic does (the Makefile's layout rule renames Magic's
X-numbers of the devices whose four terminals are all on vss, and checks that there are 16).
A name that is not found fails the run ("no such device"). With the drawn parts extracted,
`signoff sim signoff/bgr.toml psrr --corner tt` went from 30 s to 5 s of wall time with the
same figure (67.51 dB), `chop --corner tt --samples 0` printed the same vos (4.41 µV) and
input-referred error (7.33 µV) as the CI run of 81e43b6, and `trim --corner fast_hot
--samples 0` ran to its end (drift 14.3 ppm/°C).

**Trim bench.** With the dummies off the trim bench ran to its end at tt, slow_cold and
fast_hot and at 17 of their 18 seeds (`signoff sim signoff/bgr.toml trim`, drawn parts
extracted, about 230 s of CPU a run): drift 7.5 to 20.2 ppm/°C, trimmed error -0.37 to
+0.64 mV at 20 °C and -0.39 to +0.50 mV at 60 °C. At five of the six fast_hot seeds Newton
from the hint still failed at 60 °C; the tester then takes the transient op's end state as a
.nodeset and solves by Newton again, which converged each time, so every static sweep still
starts from a Newton solution (note 314).

**tt seed 2.** The chopped record at 105 °C found no first point, from the static solution's
nodes held by .ic or given as .nodeset, by Newton or by the transient op alone (a NaN, then a
singular matrix at a core_res unit's inner node). The record presets vref to the mean of the
two static phases (DR9), and at this seed the phases lie 29 mV apart (vref 0.5843 V in phase 0,
mean 0.5989 V), so vref started 15 mV off its static value. The tester's last start is now the
phase-0 solution as it is, with every HBT of the array off (doc/notes/320).

**chop_at, slope code 0.** Newton from the mid codes' hint failed at slow_cold, and with the
dummies off at tt and at fast_hot as well: its NaN leaves the transient op after it no way out.
The hint now carries the end slope codes too (doc/notes/320).
