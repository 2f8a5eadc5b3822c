loop: loop gain of the bgr amplifier loop, .ac in static chopper phase {phase}, broken at VG
.include ../circuits/amp.sp
.include ../circuits/bgr_core.sp
.include fixture.sp
xdut vdd 0 en clk lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 slp3 slp2 slp1 slp0 vref bgr_open
.param ph={phase}
.csparam phase={phase}

* bgr with the loop broken at VG by series voltage injection
* At DC the 0 V source is a wire, so the operating point is the closed loop's; T = -v(vga)/v(vg)
* holds while the mirror gates (about 1 pF) are far above the amplifier's output impedance.
.subckt bgr_open vdd vss en clk lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 slp3 slp2 slp1 slp0 vref
vinj vg vga dc 0 ac 1
xcore vdd vss en clk lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 slp3 slp2 slp1 slp0 vref vga vg bgr_core
.ends bgr_open

.control
* solve the static phase from the hint and check it
optran $&newton 0 0 50n 100u 0
* dummy HBTs start off (doc/notes/319)
foreach dummy $dummies1 $dummies2 $dummies3 $dummies4 $dummies5 $dummies6
  alter $dummy off = 1
end
op
let reached = v(xdut.xcore.p2) gt v(vdd)/2
let vvg = v(xdut.vg)
let vvref = v(vref)
let vdc = (v(xdut.xcore.d) - v(xdut.xcore.qb))*1000
echo "phase = $&reached"
echo "vg_op = $&vvg"
echo "vref_op = $&vvref"
echo "vdc_mv = $&vdc"
set bad = 0
if ( reached ne phase | vdc < 20 )
  echo "error: static phase $&phase not reached or core dead"
  set bad = 1
end

* sweep the loop gain from a fresh operating point
reset
optran $&newton 0 0 50n 100u 0
foreach dummy $dummies1 $dummies2 $dummies3 $dummies4 $dummies5 $dummies6
  alter $dummy off = 1
end
ac dec 20 1 100meg
let t = -v(xdut.vga)/v(xdut.vg)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac gain_db find tdb at=1
meas ac ugf when tdb=0
meas ac phu find tph when tdb=0
let ugf_khz = ugf/1000
let pm_deg = 180 + phu
if ( $bad > 0 )
  let pm_deg = -1
end
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
echo "gain_db = $&gain_db"
.endc
.end
