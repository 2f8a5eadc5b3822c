chop: whole bgr, chopped 1 MHz clock, mid codes, 2 pF on vref
* Static solutions of both chopper phases first (vstat0_v, vstat1_v, and vdc_mv = V(d) - V(qb):
* Q2 conducting, DR5). The chopped transient then starts from the phase-0 static solution (the
* transient op does not hold an .ic preset of the filter: docs/notes/206), runs 40 us, and
* averages 20 whole clock periods (20-40 us). Figures: vref (V): the level vref settles to,
* from the window's means of vref and of the filter's input (the filter's lag taken out, below);
* vos_uv (the amplifier's differential input V(sense) - V(a), averaged over whole periods);
* ripple_mv (the largest peak-to-peak of vref within one clock period, last five periods);
* idd_ua (supply current over whole periods, clocks included); and vref_window_v (the plain
* mean of vref over the window) and filter_lag_mv (the correction).
.include ../circuits/amp.sp
.include ../circuits/bgr.sp
.include fixture.sp
* trapezoidal integration: with gear the transient stopped at a clock edge with "timestep too
* small" at Q1 (seen at tt at 34.75 us); trap ran through with the same figures (note 305)
.options method=trap reltol=1e-4
* operating point: ngspice's transient op alone, 100 us from the fixture's nodeset in 10 ns
* steps (a static solution, ten filter time constants); Newton, gmin and source stepping are
* skipped: at slow_cold and fast_hot they failed, and the transient op after them stalled
* (docs/notes/201)
.control
alterparam chop=0
alterparam ph=0
reset
optran 0 0 0 10n 100u 0
op
* shell variables outlive the plot of each analysis
let vdc0 = (v(xdut.d) - v(xdut.qb))*1000
set vstat0 = "$&v(vref)"
echo "vstat0_v = $vstat0"
echo "vdc_mv = $&vdc0"
alterparam ph=1
reset
optran 0 0 0 10n 100u 0
op
set vstat1 = "$&v(vref)"
echo "vstat1_v = $vstat1"
alterparam ph=0
alterparam chop=1
reset
optran 0 0 0 10n 100u 0
save vref xdut.tap xdut.sense xdut.a vsup#branch
tran 2n 40u 0 10n
let dvin = v(xdut.sense) - v(xdut.a)
meas tran vref_avg avg v(vref) from=20u to=40u
meas tran tap_avg avg v(xdut.tap) from=20u to=40u
meas tran vos_avg avg dvin from=20u to=40u
meas tran isup_avg avg vsup#branch from=20u to=40u
* the level vref heads for: vref's only DC path is the filter, R_f C dvref/dt = tap - vref,
* and the tap's source resistance is R_th = R_tap(32) + tree = 0.225 R_f (trim/design.py,
* ends included; the same ratio at every corner and temperature within 0.1 %), so
* vref_settled = mean(vref) + (1 + R_th/R_f) (mean(tap) - mean(vref)) (docs/notes/106)
let vlevel = vref_avg + 1.225*(tap_avg - vref_avg)
let lag_mv = (vlevel - vref_avg)*1000
* ripple: the largest peak-to-peak within one whole clock period, over the last five periods
* (it still holds the filter's settling slope, <= 0.03 mV a period: docs/notes/206)
meas tran pp1 pp v(vref) from=35u to=36u
meas tran pp2 pp v(vref) from=36u to=37u
meas tran pp3 pp v(vref) from=37u to=38u
meas tran pp4 pp v(vref) from=38u to=39u
meas tran pp5 pp v(vref) from=39u to=40u
let ppmax = max(max(max(pp1, pp2), max(pp3, pp4)), pp5)
let vos_uv = vos_avg*1e6
let ripple_mv = ppmax*1000
let idd_ua = -isup_avg*1e6
echo "vref = $&vlevel"
echo "vref_window_v = $&vref_avg"
echo "filter_lag_mv = $&lag_mv"
echo "vos_uv = $&vos_uv"
echo "ripple_mv = $&ripple_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
