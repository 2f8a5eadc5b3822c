det: the start-up detector alone -- release and re-arm thresholds of V(d) - V(qb)
* circuits/startup.sp on its own: qb held at the running core's level of the corner (0.73 V at
* 3.0 V, else 0.64 / 0.52 V, from the whole-circuit static solutions), d = qb + vdif, a and vg
* through 10 kOhm to their running levels (bench stimulus). DC sweeps up (from the dead,
* injecting state) and down (from released).
* Figures: release_mv, V(d) - V(qb) where k falls through 1.5 V going up (the injector stops);
* rearm_mv, where k rises again going down (the injector restarts). A part starts only if the
* detector reads "dead" at V(d) = V(qb), i.e. rearm_mv > 0 with margin for the detector's
* offset, and releases only once Q2 conducts, i.e. release_mv below the running core's
* V(d) - V(qb) (54 mV at slow_cold) with margin. Run with mismatch seeds (rows detector_*).
.param vqbv = {vdd < 3.15 ? 0.733 : (vdd > 3.45 ? 0.518 : 0.636)}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vqb qb 0 {vqbv}
vdif d qb 0
va as 0 0.7
ra as a 10k
vvg vgs 0 2.0
rvg vgs vg 10k
xdut en a d qb vg run vdd 0 startup
.options reltol=1e-4
.control
save xdut.k
dc vdif -5m 40m 0.05m
let vh = 1.5
meas dc trel when v(xdut.k)=1.5 fall=1
let rel = trel*1000
set rels = "$&rel"
dc vdif 40m -20m -0.05m
meas dc tarm when v(xdut.k)=1.5 rise=1
let arm = tarm*1000
echo "release_mv = $rels"
echo "rearm_mv = $&arm"
.endc
.end
