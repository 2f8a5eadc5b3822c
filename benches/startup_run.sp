* start-up record of the whole bgr
.include ../circuits/amp.sp
.include ../circuits/bgr_core.sp
.include ../circuits/bgr.sp
.include fixture.sp
xdut vdd 0 en clk lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 slp3 slp2 slp1 slp0 vref bgr

* ramp time, clock start and longest record, for the control block
* A record runs at most 80 us past the ramp or the clock's start: the slowest settling seen is
* 49.9 us (slow_cold, 10 us ramp), and a start-up that is not inside its band for the record's
* last 2 us reads 1 ms (failed), not a time.
.csparam tramp={tr}
.csparam tclkabs={tclkd > 0 ? tr + tclkd : 0}
.csparam tend={tr + tclkd + 80u}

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

* ramp the supply from zero, en riding it; clk runs throughout or starts tclkd after the ramp
alterparam ph = 0
alterparam vs0 = 0
alterparam hint = 0
alterparam tsup = $&tramp
alterparam chop = 1
alterparam tclk = $&tclkabs
reset
save vref xdut.xcore.xsu.k

* halt first 15 us after the ramp or the clock's start
let tfirst = tramp + 15u
if ( tclkabs > tramp )
  let tfirst = tclkabs + 15u
end
stop when time > $&tfirst
* Keep the fixture's reltol of 1e-4 here, because with 1e-3 the record stopped at xq1 in 6 of
* 12 runs and moved vend in 3 others (doc/notes/316).
tran 2n $&tend 0 10n uic
let fail = $fails
let vfin = ($vstat0 + $vstat1)/2
let vst0 = $vstat0
let tref = tramp
if ( tclkabs > tramp )
  let tref = tclkabs
end

* resume in 2 us pieces until the start-up is decided
* The record ends once vref has stayed within 0.25 % of the final level, with the detector
* released, for the last 15 us. A level that a pole of up to 29 us (the filter's is about 10 us)
* was still heading for could not have kept vref in that band so long unless it lay inside the
* 1 % band, and a core falling back raises k and pulls vref out at once (doc/notes/325). A
* record that does not qualify runs to tend as before.
let hold = 15u
let tcheck = tref + hold
let ended = 0
while ended eq 0
  let tlast = time[length(time)-1]
  let far = abs(v(vref) - vfin) gt 0.0025*vfin
  let tfar = vecmax(time*far)
  if ( tfar < tref )
    let tfar = tref
  end
  let trel = vecmax(time*(v(xdut.xcore.xsu.k) gt 1.0))
  if ( tlast - tfar >= hold & tlast - trel >= hold )
    let ended = 1
  end
  if ( tlast < tcheck | tlast > tend - 1n )
    let ended = 1
  end
  if ( ended eq 0 )
    let tcheck = tcheck + 2u
    delete all
    stop when time > $&tcheck
    resume
  end
end

* fail a record that stopped short of both its check and tend
let tstop = time[length(time)-1]
if ( tstop < tcheck & tstop < tend - 1n )
  let fail = 1
end

* find the last sample outside the 1 % bands
* vector arithmetic, since a meas that finds no crossing would void the run; the result is
* late by at most one step (10 ns)
let vr = v(vref)
let held = (time ge tramp) & (time lt tref)
let clocked = time ge tref
let out0 = abs(vr - vst0) gt 0.01*vst0
let outf = abs(vr - vfin) gt 0.01*vfin
let tout0 = vecmax(time*out0*held)
let toutf = vecmax(time*outf*clocked)
let tset_held = tout0 - tramp
let tset = toutf - tref
if ( tset_held < 0 )
  let tset_held = 0
end
if ( tset < 0 )
  let tset = 0
end

* require the held output inside its band when clk starts (no clk hold: not judged)
if ( tclkabs > tramp )
  meas tran vheld find v(vref) at=$&tclkabs
  if ( abs(vheld - vst0) > 0.01*vst0 )
    let tset_held = 1m
  end
end

* require the record to end inside the band
let tw = tstop - 2u
meas tran vend avg v(vref) from=$&tw to=$&tstop
if ( abs(vend - vfin) > 0.01*vfin | fail > 0 )
  let tset = 1m
  let tset_held = 1m
end

* note the detector's last release
let kon = v(xdut.xcore.xsu.k) gt 1.0
let trel = vecmax(time*kon)
let tsettle_us = tset*1e6
let tsettle_held_us = tset_held*1e6
let release_us = (trel - tramp)*1e6
echo "tsettle_us = $&tsettle_us"
echo "tsettle_held_us = $&tsettle_held_us"
echo "vend_v = $&vend"
echo "release_us = $&release_us"
.endc
