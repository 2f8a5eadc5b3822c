enable: whole bgr at full supply, en rising and falling, clk running
.include ../circuits/amp.sp
.include ../circuits/bgr_core.sp
.include ../circuits/bgr.sp
.include fixture.sp
xdut vdd 0 en clk lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 slp3 slp2 slp1 slp0 vref bgr

* en falling and record end, for the control block
* en falls 88 us after it rises (was 103 us). The start-up records' end test (vref within 0.25 %
* of its final level for 15 us) is met 81 us after en rises at slow_cold, the slowest corner, so
* the core has settled before en falls. The power-down window stays 11 to 15 us after the fall.
.csparam tdown=100u
.csparam tend=115u

.control
let fail = 0

* solve both static phases from the hint, clk held at the phase's level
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
  let vstat = v(vref)
  let vdc = (v(xdut.xcore.d) - v(xdut.xcore.qb))*1000
  echo "vstat$phase = $&vstat"
  echo "vdc$phase = $&vdc"
  if ( reached ne $phase | vdc < 20 )
    echo "error: static phase $phase not reached or core dead"
    let fail = 1
  end
  set vstat$phase = "$&vstat"
  set fails = "$&fail"
end

* raise the supply with en low, raise en at 12 us and drop it at tdown, clk running
alterparam ph = 0
alterparam vs0 = 0
alterparam hint = 0
alterparam tsup = 10u
alterparam en0 = 0
alterparam ton = 12u
alterparam toff = $&tdown
alterparam chop = 1
reset
save vref vsup#branch
* Keep the fixture's reltol of 1e-4 here, because with 1e-3 the record stopped at xq1 at tt,
* moved ten_us at fast_hot and moved ipd_na by 5 to 7 % (doc/notes/316).
tran 2n $&tend 0 10n uic
let fail = $fails
let vfin = ($vstat0 + $vstat1)/2
let tlast = time[length(time)-1]
if ( tlast < tend - 1n )
  let fail = 1
end
let ton2 = tdown - 2u
let toff11 = tdown + 11u
let toff14 = tdown + 14u
meas tran von avg v(vref) from=$&ton2 to=$&tdown
meas tran ipd1 avg vsup#branch from=10u to=12u
meas tran ipd2 avg vsup#branch from=$&toff11 to=$&tend
meas tran voff avg v(vref) from=$&toff14 to=$&tend

* find the last sample outside the 1 % band while en is high
* vector arithmetic, since a meas that finds no crossing would void the run
let vr = v(vref)
let outb = abs(vr - vfin) gt 0.01*vfin
let win = (time ge 12u) & (time le tdown)
let tout = vecmax(time*outb*win)
let ten = tout - 12u
if ( ten < 0 )
  let ten = 0
end
if ( abs(von - vfin) > 0.01*vfin | fail > 0 )
  let ten = 1m
end

* report the larger power-down current of the two windows
let ten_us = ten*1e6
let ipd = -ipd1*1e9
if ( -ipd2*1e9 > ipd )
  let ipd = -ipd2*1e9
end
if ( fail > 0 )
  let ipd = 1e6
end
let ipd1n = -ipd1*1e9
let ipd2n = -ipd2*1e9
let voff_mv = voff*1000
echo "ten_us = $&ten_us"
echo "ipd_na = $&ipd"
echo "ipd_before_na = $&ipd1n"
echo "ipd_after_na = $&ipd2n"
echo "vref_off_mv = $&voff_mv"
.endc
.end
