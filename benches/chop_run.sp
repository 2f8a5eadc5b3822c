* chopped record of the whole bgr
.include ../circuits/amp.sp
.include ../circuits/bgr_core.sp
.include ../circuits/bgr.sp
.include fixture.sp
xdut vdd 0 en clk lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 slp3 slp2 slp1 slp0 vref bgr

* tighter abstol for the chopped record
* With the default 1e-12 the record at tt seed 9 stopped with a NaN at a clk edge (5.75 us); with
* 1e-13 it ran in the same CPU time (doc/notes/320).
.options abstol=1e-13


* codes and clk duty of this run
.param cduty={clkduty}
.param l5={floor(lcode/32)} l4={floor(lcode/16)-2*floor(lcode/32)} l3={floor(lcode/8)-2*floor(lcode/16)}
+ l2={floor(lcode/4)-2*floor(lcode/8)} l1={floor(lcode/2)-2*floor(lcode/4)} l0={lcode-2*floor(lcode/2)}
.param s3={floor(scode/8)} s2={floor(scode/4)-2*floor(scode/8)} s1={floor(scode/2)-2*floor(scode/4)}
+ s0={scode-2*floor(scode/2)}

.control
let fail = 0

* solve static phase 0, then phase 1, from the hint, clk held at the phase's level
foreach phase 0 1
  alterparam ph = $phase
  reset
  optran $&newton 0 0 50n 100u 0
  * dummy HBTs start off (doc/notes/319)
  foreach dummy $dummies1 $dummies2 $dummies3 $dummies4 $dummies5 $dummies6
    alter $dummy off = 1
  end
  op
  let reached = v(xdut.xcore.p2) gt v(vdd)/2
  if ( reached ne $phase )
    echo "error: static phase $phase not reached"
    let fail = 1
  end
  let vstat = v(vref)
  let vin = v(xdut.xcore.sense) - v(xdut.xcore.a)
  let vdc = (v(xdut.xcore.d) - v(xdut.xcore.qb))*1000
  echo "phase$phase = $&reached"
  echo "vstat$phase = $&vstat"
  echo "vin$phase = $&vin"
  echo "vdc$phase = $&vdc"
  set vstat$phase = "$&vstat"
  set vin$phase = "$&vin"
  set vdc$phase = "$&vdc"
  if ( vdc < 20 )
    let fail = 1
  end

  * keep the phase's analog nodes
  set analog = ( )
  foreach node $meannodes
    let volts = v($node)
    set analog = ( $analog $&volts )
  end
  set analog$phase = ( $analog )
  set fails = "$&fail"
end

* start the analog nodes at the mean of the two static phases
* A seed's phases lie up to 50 mV apart at the output; from phase 0 the filter was still
* settling in the window, and the lag correction's own error reached 0.3 mV (doc/notes/321).
* The clock generator's nodes stay at phase 0.
let k = 0
foreach node $meannodes
  let k = k + 1
  let mean = ($analog0[$&k] + $analog1[$&k])/2
  let param = k - 1
  alterparam m$&param = $&mean
end
alterparam icmean = 1

* run chopped from there: 8 us to settle, then sixteen whole clk periods
alterparam ph = 0
alterparam chop = 1
reset
optran $&newton 0 0 50n 100u 0
foreach dummy $dummies1 $dummies2 $dummies3 $dummies4 $dummies5 $dummies6
  alter $dummy off = 1
end
save vref xdut.xcore.tap xdut.xcore.sense xdut.xcore.a vsup#branch
tran 2n 24u 0 10n
let fail = $fails
let tlast = time[length(time)-1]
if ( tlast < 24u - 1n )
  let fail = 1
end
let dvin = v(xdut.xcore.sense) - v(xdut.xcore.a)
meas tran vref_avg avg v(vref) from=8u to=24u
meas tran tap_avg avg v(xdut.xcore.tap) from=8u to=24u
meas tran vos_avg avg dvin from=8u to=24u
meas tran isup_avg avg vsup#branch from=8u to=24u

* take out the filter's lag
* vref's only DC path is the filter, so R_f C dvref/dt = tap - vref, and the tap's source
* resistance is R_th = 0.254 R_f at code 32 (trim/design.py, ends included, within 0.2 %
* from -40 to 105 C): the settled level is mean(vref) + (1 + R_th/R_f) (mean(tap) - mean(vref))
let vlevel = vref_avg + 1.254*(tap_avg - vref_avg)
let lag_mv = (vlevel - vref_avg)*1000
echo "lag_mv = $&lag_mv"

* read the ripple over whole 2 us windows, less the filter's settling
* vref may still settle towards its chopped level (tau about 9 us), which a raw peak-to-peak
* would read as ripple (1.06 mV at a seed started from phase 0); each window loses the straight
* line through its neighbours' means, which leaves the exponential's curvature, under 1 % of
* the drift.
meas tran m1 avg v(vref) from=14u to=16u
meas tran m2 avg v(vref) from=16u to=18u
meas tran m3 avg v(vref) from=18u to=20u
meas tran m4 avg v(vref) from=20u to=22u
meas tran m5 avg v(vref) from=22u to=24u
let vd2 = v(vref) - (m3 - m1)/4u*time
let vd3 = v(vref) - (m4 - m2)/4u*time
let vd4 = v(vref) - (m5 - m3)/4u*time
meas tran pp2 pp vd2 from=16u to=18u
meas tran pp3 pp vd3 from=18u to=20u
meas tran pp4 pp vd4 from=20u to=22u
meas tran raw4 pp v(vref) from=20u to=22u
let ppmax = max(max(pp2, pp3), pp4)
let ripple_raw_mv = raw4*1000
echo "ripple_raw_mv = $&ripple_raw_mv"

* refer the chopped output's error to the amplifier input
* G = 4.5 is the core's offset-to-output gain from the architecture's hand estimate; the static
* phases of two seeds give 4.8 (51 mV for 10.6 mV); a pumped current shows here and not in vos
let vmean = ($vstat0 + $vstat1)/2
let err_in_uv = (vlevel - vmean)/4.5*1e6
let chopdc_mv = (vlevel - vmean)*1000
let vos_uv = vos_avg*1e6
let ripple_mv = ppmax*1000
let idd_ua = -isup_avg*1e6
if ( fail > 0 )
  let vlevel = -1
  let vos_uv = 1e6
  let err_in_uv = 1e6
  let ripple_mv = 1e6
  let idd_ua = 1e6
end
echo "vref = $&vlevel"
echo "vref_window_v = $&vref_avg"
echo "vos_uv = $&vos_uv"
echo "err_in_uv = $&err_in_uv"
echo "chopdc_mv = $&chopdc_mv"
echo "ripple_mv = $&ripple_mv"
echo "idd_ua = $&idd_ua"
.endc
