enable: whole bgr at full supply, en rising and falling, clk running
* Mid codes (lvl = 32, slp = 8) through 1 kOhm; clk 1 MHz through 1 kOhm, 5 ns edges; en from
* a CMOS driver through 1 kOhm with 5 ns edges; vref loaded with 2 pF.
* 1. Static solutions, en high, in both chopper phases (clk held low, then high): supply up
*    in 10 us with en riding it, 120 us, steps of at most 50 ns (no clock edges), as in
*    benches/startup.sp (an op from a cold start fails on this circuit: docs/notes/302, 305).
*    vfinal_v is their mean, vdc_mv = V(d) - V(qb), the lesser of the two (Q2 conducting).
* 2. Supply up in 10 us with en LOW (clock running); power-down current over 12..20 us; en
*    rises at 20 us; ten_us = time from the en edge until vref last enters and stays within
*    1% of vfinal_v (130 us, the record length with en high, if vref is not within 1% just
*    before en falls, never came within 1%, or the static solution is not conducting); en
*    falls at 150 us; power-down current again over 162..170 us, and vref 20 us after en
*    falls (no pull-down, DR7: it decays through R_f and R_tap). Steps of at most 10 ns.
*    ipd_na is the larger of the two windows' supply current (whole clock periods), from the
*    transient: a failed op becomes a transient one and leaves latches metastable. The clock
*    keeps running with en low, so ipd_na includes the clock input's switching charge.
.include ../circuits/amp.sp
.include ../circuits/bgr.sp

* stat = 1: static solutions (en riding the supply, clk held at ph); stat = 0: the en
* sequence, clock running. The supply ramps up in 10 us in both.
.param stat=1 ph=0
vsup vsups 0 pwl(0 0 10u {vdd})
rsup vsups vdd 1
* en: 0/1 pattern times the supply (a CMOS driver on the same supply), 5 ns edges, 1 kOhm
ven enp 0 pwl(0 {stat} 20u {stat} 20.005u 1 150u 1 150.005u {stat})
ben ens 0 v = v(enp)*v(vdd)
ren ens en 1k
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
* clock: 0/1 pattern times the supply, 5 ns edges, 1 kOhm; held at ph for the static solutions.
* The pattern carries an extra breakpoint 20 ns before each edge, so that no long step runs
* into an edge (docs/notes/305: xq1 stopped the record on an edge at fast_hot without it)
vpat pat 0 pwl(0 {stat*ph} 0.23u {stat*ph} 0.25u {stat*ph} 0.255u {stat*ph + 1 - stat}
+ 0.73u {stat*ph + 1 - stat} 0.75u {stat*ph + 1 - stat} 0.755u {stat*ph} 1u {stat*ph}) r=0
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
* ---- 1. static solutions, en high, phase 0 then phase 1
save vref xdut.d xdut.qb
tran 100n 120u 0 50n
meas tran vs0 avg v(vref) from=119u to=120u
meas tran vd0 avg v(xdut.d) from=119u to=120u
meas tran vq0 avg v(xdut.qb) from=119u to=120u
let vdc0 = (vd0 - vq0)*1000
set vs0s = "$&vs0"
set vdc0s = "$&vdc0"
alterparam ph=1
reset
save vref xdut.d xdut.qb
tran 100n 120u 0 50n
meas tran vs1 avg v(vref) from=119u to=120u
meas tran vd1 avg v(xdut.d) from=119u to=120u
meas tran vq1 avg v(xdut.qb) from=119u to=120u
let vdc1 = (vd1 - vq1)*1000
let vfin = ($vs0s + vs1)/2
let vdc = $vdc0s
if ( vdc1 < vdc )
  let vdc = vdc1
end
echo "vstat0_v = $vs0s"
echo "vstat1_v = $&vs1"
echo "vfinal_v = $&vfin"
echo "vdc_mv = $&vdc"
set vfs = "$&vfin"
set vdcs = "$&vdc"
* ---- 2. the en sequence, clock running
alterparam stat = 0
alterparam ph = 0
reset
save vref vsup#branch
tran 2n 170u 0 10n
let vfin = $vfs
let vdc = $vdcs
let tlast = time[length(time)-1]
let ten0 = 20u
meas tran von avg v(vref) from=148u to=150u
meas tran ipd1 avg vsup#branch from=12u to=20u
meas tran ipd2 avg vsup#branch from=162u to=170u
meas tran voff avg v(vref) from=169u to=170u
* the last sample outside the 1% band while en is high (vector arithmetic: a meas that
* finds no crossing would void the run); conservative by at most one step (10 ns)
let vr = v(vref)
let outb = abs(vr - vfin) gt 0.01*vfin
let win = (time ge ten0) & (time le 150u)
let tout = vecmax(time*outb*win)
let ten = tout - ten0
if ( ten < 0 )
  let ten = 0
end
* fail the figure: not within 1% before en falls, static solution not conducting, or a run
* that stopped early
if ( abs(von - vfin) > 0.01*vfin | vdc < 20 | tlast < 170u - 1n )
  let ten = 130u
end
let ten_us = ten*1e6
let ipd = -ipd1*1e9
if ( -ipd2*1e9 > ipd )
  let ipd = -ipd2*1e9
end
let voff_mv = voff*1000
echo "ten_us = $&ten_us"
echo "ipd_na = $&ipd"
let ipd1n = -ipd1*1e9
let ipd2n = -ipd2*1e9
echo "ipd_before_na = $&ipd1n"
echo "ipd_after_na = $&ipd2n"
echo "vref_off_mv = $&voff_mv"
.endc
.end
