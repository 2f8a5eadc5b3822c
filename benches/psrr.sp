psrr: supply rejection of bgr at 10 kHz, .ac on vdd, static chopper phase {phase}
.include ../circuits/amp.sp
.include ../circuits/bgr_core.sp
.include ../circuits/bgr.sp
.include fixture.sp
xdut vdd 0 en clk lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 slp3 slp2 slp1 slp0 vref bgr
.param ph={phase}
.csparam phase={phase}

.control
* solve the static phase from the hint and check it
optran $&newton 0 0 50n 100u 0
* dummy HBTs start off (doc/notes/319)
foreach dummy $dummies1 $dummies2 $dummies3 $dummies4 $dummies5 $dummies6
  alter $dummy off = 1
end
op
let reached = v(xdut.xcore.p2) gt v(vdd)/2
let vvref = v(vref)
let vdc = (v(xdut.xcore.d) - v(xdut.xcore.qb))*1000
echo "phase = $&reached"
echo "vref_op = $&vvref"
echo "vdc_mv = $&vdc"
set bad = 0
if ( reached ne phase | vdc < 20 )
  echo "error: static phase $&phase not reached or core dead"
  set bad = 1
end

* sweep the supply's AC from a fresh operating point
* A second operating point after the first one diverges to nan with the kit's OSDI devices;
* reset avoids it.
reset
optran $&newton 0 0 50n 100u 0
foreach dummy $dummies1 $dummies2 $dummies3 $dummies4 $dummies5 $dummies6
  alter $dummy off = 1
end
alter vsup acmag=1
ac dec 10 10 10meg
let rej = -db(v(vref)/v(vdd))
meas ac psrr_db find rej at=10k
meas ac psrr100_db find rej at=100
meas ac psrr100k_db find rej at=100k
if ( $bad > 0 )
  let psrr_db = -1
end
echo "psrr_db = $&psrr_db"
echo "psrr_lf_db = $&psrr100_db"
echo "psrr_100k_db = $&psrr100k_db"
.endc
.end
