det: the start-up detector alone -- release and re-arm thresholds of V(d) - V(qb)
* hold qb at the running core's level of the supply (whole-circuit static solutions), d at
* qb + vdif, and a and vg through 10 kOhm at their running levels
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
* sweep up from the dead state for the release, then down for the re-arm (k through 1.5 V)
* A part starts only with rearm_mv above zero and releases only with release_mv below the
* running V(d) - V(qb) (54 mV at slow_cold), each with a margin for the detector's offset.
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
