startup: whole bgr, supply ramp 0 -> {vdd} in {tramp}, en riding the supply, clk running
* Mid codes (lvl = 32: lvl5 = 1; slp = 8: slp3 = 1), code and enable pins tied to the supply
* through 1 kOhm; clk 1 MHz 0/supply through 1 kOhm, 5 ns edges; vref loaded with 2 pF.
* 1. Static solutions at full supply in both chopper phases (clk held low, then high): the
*    supply ramps up in 10 us and the run lasts 120 us, over ten filter time constants, with
*    steps of at most 50 ns (with 1 us, xq1 stopped the ramp at slow_cold). An op from a cold
*    start fails on this circuit (its transient op stops at xq1, docs/notes/302, 305); a
*    power-up converges. vfinal_v is the mean of the two phases (the chopped output's level,
*    also under mismatch, where the phases differ by 2 G Vos); vdc_mv = V(d) - V(qb), the
*    lesser of the two (Q2 conducting, DR5: below 20 mV the static solution is a dead core
*    and the row fails); vstatic_drift_uv, the larger change of a phase over its last 10 us.
* 2. Transient from a dead supply (its operating point is all zeros), clock running:
*    tsettle_us = time from the end of the ramp until vref last enters and stays within 1%
*    of vfinal_v. If the record does not end within 1% of it (a core stuck in a wrong state),
*    or vref never came within 1%, tsettle_us is the record length after the ramp (130 us),
*    so the row fails. Steps of at most 10 ns (see the options below); only vref and the
*    detector's k are saved. release_us: the time from the ramp's end to the detector's last
*    release (the last sample with k above 1 V); minus the ramp time when k never rose above
*    1 V (the detector released before the supply could lift k that far).
.include ../circuits/amp.sp
.include ../circuits/bgr.sp

* ts = supply ramp time; ck = 1 runs the clock; ph = the static phase while ck = 0 (clk held
* low = 0, high = 1)
.param ts=10u ck=0 ph=0
vsup vsups 0 pwl(0 0 {ts} {vdd})
rsup vsups vdd 1
* the ramp time as a node, for the control block
vtr trv 0 {tramp}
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
vpat pat 0 pulse({ph} {ck + (1-ck)*ph} 0.25u 5n 5n 495n 1u)
bclk clks 0 v = v(pat)*v(vdd)
rclk clks clk 1k
* the load: 2 pF of MIM (1.5 fF/um^2)
xcload vref 0 cap_cmim w=36.5u l=36.5u
xdut vdd 0 en clk lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 slp3 slp2 slp1 slp0 vref bgr

* Integration settings (docs/notes/305): gear, reltol 1e-4, steps of at most 10 ns while the
* clock runs, rshunt 1e14 (10 fA a node at 1 V) and itl1 as in benches/fixture.sp. With steps
* of up to 50 ns, or reltol 1e-3, or trapezoidal integration, Newton failed at xq1 ("timestep
* too small") on the first step after a clock edge (the kit's VBIC; the core at rest).
.options method=gear reltol=1e-4 rshunt=1e14 itl1=1000
.control
* ---- 1. static solutions at full supply, phase 0 then phase 1
save vref xdut.d xdut.qb trv
tran 100n 120u 0 50n
meas tran vs0 avg v(vref) from=119u to=120u
meas tran vs0b avg v(vref) from=109u to=110u
meas tran vd0 avg v(xdut.d) from=119u to=120u
meas tran vq0 avg v(xdut.qb) from=119u to=120u
let tr = v(trv)[0]
set trs = "$&tr"
let vdc0 = (vd0 - vq0)*1000
let dr0 = abs(vs0 - vs0b)*1e6
set vs0s = "$&vs0"
set vdc0s = "$&vdc0"
set dr0s = "$&dr0"
alterparam ph=1
reset
save vref xdut.d xdut.qb
tran 100n 120u 0 50n
meas tran vs1 avg v(vref) from=119u to=120u
meas tran vs1b avg v(vref) from=109u to=110u
meas tran vd1 avg v(xdut.d) from=119u to=120u
meas tran vq1 avg v(xdut.qb) from=119u to=120u
let vdc1 = (vd1 - vq1)*1000
let dr1 = abs(vs1 - vs1b)*1e6
let vfin = ($vs0s + vs1)/2
let vdc = $vdc0s
if ( vdc1 < vdc )
  let vdc = vdc1
end
let drift = $dr0s
if ( dr1 > drift )
  let drift = dr1
end
echo "vstat0_v = $vs0s"
echo "vstat1_v = $&vs1"
echo "vfinal_v = $&vfin"
echo "vdc_mv = $&vdc"
echo "vstatic_drift_uv = $&drift"
* keep the figures across the plots that follow
set vfs = "$&vfin"
set vdcs = "$&vdc"
* ---- 2. the ramp from a dead supply, clock running
alterparam ts = $trs
alterparam ph = 0
alterparam ck = 1
reset
save vref xdut.xsu.k
let tend = $trs + 130u
tran 2n $&tend 0 10n
let tr = $trs
let vfin = $vfs
let vdc = $vdcs
let tend = $trs + 130u
let tw = tend - 2u
* the last sample outside the 1% band (vector arithmetic: a meas that finds no crossing
* would void the run); conservative by at most one step (10 ns)
let vr = v(vref)
let outb = abs(vr - vfin) gt 0.01*vfin
let tout = vecmax(time*outb)
meas tran vend avg v(vref) from=$&tw to=$&tend
let tlast = time[length(time)-1]
let kon = v(xdut.xsu.k) gt 1.0
let trel = vecmax(time*kon)
let tset = tout - tr
if ( tset < 0 )
  let tset = 0
end
* the record must END within 1% of the static value, and the static solution must be the
* conducting one
if ( abs(vend - vfin) > 0.01*vfin | vdc < 20 | tlast < tend - 1n )
  let tset = tend - tr
end
let tset_us = tset*1e6
let trel_us = (trel - tr)*1e6
echo "tsettle_us = $&tset_us"
echo "vend_v = $&vend"
echo "release_us = $&trel_us"
.endc
.end
