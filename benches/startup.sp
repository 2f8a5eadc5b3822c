startup: whole bgr, supply ramp 0 -> {vdd} in {tramp}, en riding the supply, clk running
* Mid codes (lvl = 32: lvl5 = 1; slp = 8: slp3 = 1), code and enable pins tied to the ramping
* supply through 1 kOhm; clk 1 MHz 0/supply through 1 kOhm, 5 ns edges; vref loaded with 2 pF.
* 1. Static solution at full supply, clk held low (phase 0): vfinal_v. ngspice's op does not
*    converge on the whole circuit (docs/notes/302-whole-circuit-op.md), so the static
*    solution is a DC transient: supply stepped up in 10 us, clk held low, run to 150 us
*    (15 filter time constants) and checked settled (vstatic_drift_uv over the last 10 us)
*    and conducting: vdc_mv = V(d) - V(qb) (Q2 conducting, DR5; fails the row below 20 mV).
* 2. Transient from a dead supply, clock running: tsettle_us = time from the end of the ramp
*    until vref last enters and stays within 1% of vfinal_v. If the record does not end within
*    1% of it (a core stuck in a wrong state) tsettle_us is the record length after the ramp,
*    so the row fails. Record: 300 us after the ramp.
.include ../circuits/amp.sp
.include ../circuits/bgr.sp

* ts = ramp time of the supply (10 us for the static solution, {tramp} for the figure);
* ck = 1 runs the clock
.param ts=10u ck=0
vsup vsups 0 pwl(0 0 {ts} {vdd})
* the ramp time as a node, for the control block
vtr trv 0 {tramp}
rsup vsups vdd 1
* en rides the supply (a CMOS driver on the same supply), 1 kOhm
ren vdd en 1k
* codes: ones from the supply, zeros to ground, 1 kOhm each
rl5 vdd lvl5 1k
rl4 0 lvl4 1k
rl3 0 lvl3 1k
rl2 0 lvl2 1k
rl1 0 lvl1 1k
rl0 0 lvl0 1k
rs3 vdd slp3 1k
rs2 0 slp2 1k
rs1 0 slp1 1k
rs0 0 slp0 1k
* clock: a CMOS driver on the same supply, 0/1 pattern times the supply, 5 ns edges, 1 kOhm
vpat pat 0 pulse(0 {ck} 0.25u 5n 5n 495n 1u)
bclk clks 0 v = v(pat)*v(vdd)
rclk clks clk 1k
* the load: 2 pF of MIM (1.5 fF/um^2)
xcload vref 0 cap_cmim w=36.5u l=36.5u
xdut vdd 0 en clk lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 slp3 slp2 slp1 slp0 vref bgr

.options method=gear reltol=1e-4 itl4=50
.control
* ---- 1. the static solution at full supply, clk held low
save vref xdut.d xdut.qb xdut.a trv
tran 10n 150u 0 100n
meas tran vfin avg v(vref) from=149u to=150u
meas tran vfin0 avg v(vref) from=139u to=140u
meas tran vd avg v(xdut.d) from=149u to=150u
meas tran vqb avg v(xdut.qb) from=149u to=150u
meas tran va avg v(xdut.a) from=149u to=150u
let vdc = (vd - vqb)*1000
let drift = (vfin - vfin0)*1e6
echo "vfinal_v = $&vfin"
echo "vstatic_drift_uv = $&drift"
echo "vdc_mv = $&vdc"
echo "va_v = $&va"
* keep the figures across the plots that follow
set vfs = "$&vfin"
set vdcs = "$&vdc"
let tr = v(trv)[0]
set trs = "$&tr"
* ---- 2. the ramp from a dead supply, clock running
alterparam ts = $trs
alterparam ck = 1
reset
save vref xdut.xsu.k
let tend = $trs + 300u
tran 2n $&tend 0 10n
let tr = $trs
let vfin = $vfs
let vdc = $vdcs
let tend = $trs + 300u
let tw = tend - 2u
let vhi = 1.01*vfin
let vlo = 0.99*vfin
* last crossings of each band edge (a band edge never crossed keeps 0)
let thi = 0
let tlo = 0
meas tran thi when v(vref)=$&vhi cross=last
meas tran tlo when v(vref)=$&vlo cross=last
meas tran vend avg v(vref) from=$&tw to=$&tend
let tlast = time[length(time)-1]
let trel = 0
meas tran trel when v(xdut.xsu.k)=1.0 fall=last
let tcross = tlo
if ( thi > tlo )
  let tcross = thi
end
let tset = tcross - tr
if ( tset < 0 )
  let tset = 0
end
* the record must END within 1% of the static value, the lower edge must have been crossed,
* and the static solution must be the conducting one
if ( abs(vend - vfin) > 0.01*vfin | tlo <= 0 | vdc < 20 | tlast < tend - 1n )
  let tset = tend - tr
end
let tset_us = tset*1e6
let trel_us = (trel - tr)*1e6
echo "tsettle_us = $&tset_us"
echo "vend_v = $&vend"
echo "release_us = $&trel_us"
.endc
.end
