chop: whole bgr, chopped 1 MHz clock, mid codes, 2 pF on vref
* Static solutions of both chopper phases first; the chopped transient then starts with the
* output node preset (.ic) to their mean (DR9), waits 20 us for the loop and the filter, and
* averages 20 whole clock periods. Figures: vref (V), vos_uv (the amplifier's differential
* input V(sense) - V(a), averaged over whole periods), ripple_mv (vref peak to peak over the
* window), idd_ua (supply current over whole periods, clocks included), and the static
* figures vstat0_v, vstat1_v and vdc_mv (V(d) - V(qb): Q2 conducting, DR5).
.include ../circuits/amp.sp
.include ../circuits/bgr.sp
.include fixture.sp
.param vpre=0.6
.ic v(vref)={vpre}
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
let vmean = ($vstat0 + $vstat1)/2
alterparam vpre = $&vmean
alterparam ph=0
alterparam chop=1
reset
optran 0 0 0 10n 100u 0
save vref xdut.sense xdut.a vsup#branch
tran 2n 40u 0 10n
let dvin = v(xdut.sense) - v(xdut.a)
meas tran vref_avg avg v(vref) from=20u to=40u
meas tran vos_avg avg dvin from=20u to=40u
meas tran vref_pp pp v(vref) from=20u to=40u
meas tran isup_avg avg vsup#branch from=20u to=40u
let vos_uv = vos_avg*1e6
let ripple_mv = vref_pp*1000
let idd_ua = -isup_avg*1e6
echo "vref = $&vref_avg"
echo "vos_uv = $&vos_uv"
echo "ripple_mv = $&ripple_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
