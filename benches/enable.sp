enable: whole bgr at full supply, en rising and falling, clk running
* Mid codes (lvl = 32, slp = 8) through 1 kOhm; clk 1 MHz through 1 kOhm, 5 ns edges; en from
* a CMOS driver through 1 kOhm with 5 ns edges; vref loaded with 2 pF.
* 1. Static solution, en high, clk held low (a DC transient, as in benches/startup.sp: the
*    whole-circuit op does not converge, docs/notes/302-whole-circuit-op.md): vfinal_v.
* 2. Supply up in 10 us with en LOW, power-down current over 25..40 us; en rises at 40 us;
*    ten_us = time from the en edge until vref last enters and stays within 1% of vfinal_v
*    (the record length if vref is not within 1% just before en falls); en falls at 190 us;
*    power-down current again over 215..230 us, and vref 40 us after en falls (no pull-down,
*    DR7: it decays through R_f and R_tap). ipd_na is the larger of the two windows, from the
*    transient (not an op: a failed op becomes a transient and leaves latches metastable).
.include ../circuits/amp.sp
.include ../circuits/bgr.sp

* stat = 1: static solution (en with the supply, clk held low); stat = 0: the en sequence
.param stat=1
vsup vsups 0 pwl(0 0 10u {vdd})
rsup vsups vdd 1
* en: 0/1 pattern times the supply (a CMOS driver on the same supply), 1 kOhm
ven enp 0 pwl(0 {stat} 40u {stat} 40.005u 1 190u 1 190.005u {stat})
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
* clock: 0/1 pattern times the supply, 5 ns edges, 1 kOhm; held low for the static solution
vpat pat 0 pulse(0 {1-stat} 0.25u 5n 5n 495n 1u)
bclk clks 0 v = v(pat)*v(vdd)
rclk clks clk 1k
* the load: 2 pF of MIM (1.5 fF/um^2)
xcload vref 0 cap_cmim w=36.5u l=36.5u
xdut vdd 0 en clk lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 slp3 slp2 slp1 slp0 vref bgr

.options method=gear reltol=1e-4 itl4=50
.control
* ---- 1. the static solution, en high, clk held low
save vref xdut.d xdut.qb
tran 10n 150u 0 100n
meas tran vfin avg v(vref) from=149u to=150u
meas tran vfin0 avg v(vref) from=139u to=140u
meas tran vd avg v(xdut.d) from=149u to=150u
meas tran vqb avg v(xdut.qb) from=149u to=150u
let vdc = (vd - vqb)*1000
let drift = (vfin - vfin0)*1e6
let tl = time[length(time)-1]
echo "vfinal_v = $&vfin"
echo "vstatic_drift_uv = $&drift"
echo "vdc_mv = $&vdc"
set vfs = "$&vfin"
set vdcs = "$&vdc"
set tls = "$&tl"
* ---- 2. the en sequence, clock running
alterparam stat = 0
reset
save vref vsup#branch
tran 2n 230u 0 10n
let vfin = $vfs
let vdc = $vdcs
let tlast = time[length(time)-1]
let ten0 = 40u
let vhi = 1.01*vfin
let vlo = 0.99*vfin
let thi = 0
let tlo = 0
meas tran thi when v(vref)=$&vhi cross=last from=40u to=190u
meas tran tlo when v(vref)=$&vlo cross=last from=40u to=190u
meas tran von avg v(vref) from=185u to=190u
meas tran ipd1 avg vsup#branch from=25u to=40u
meas tran ipd2 avg vsup#branch from=215u to=230u
meas tran voff avg v(vref) from=229u to=230u
let tset = tlo
if ( thi > tlo )
  let tset = thi
end
let ten = tset - ten0
if ( ten < 0 )
  let ten = 0
end
* fail the figure: not within 1% before en falls, never entered, static solution not
* conducting, or a run that stopped early
if ( abs(von - vfin) > 0.01*vfin | tlo <= 0 | vdc < 20 | tlast < 229u | $tls < 149u )
  let ten = 150u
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
echo "ipd_before_na = $&ipd1n"
echo "vref_off_mv = $&voff_mv"
.endc
.end
