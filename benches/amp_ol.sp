amp_ol: the bgr amplifier alone -- open-loop gain, unity-gain frequency, chopped residual offset
.include ../circuits/amp.sp
.include ../circuits/amp_front.sp
.include ../circuits/bias.sp
.include ../circuits/mirror.sp
.include ../circuits/clkgen.sp
.param vcm=0.69 chop=0 tper=1u tedge=5n
vsup vsups 0 {vdd}
rsup vsups vdd 1
ven ens 0 {vdd}
ren ens en 1k
* clk: held low (static phase 0) or, with chop=1, 1 MHz with 5 ns edges
vclk clks 0 PULSE(0 {chop*vdd} {tper/4} {tedge} {tedge} {tper/2-tedge} {tper})
rclk clks clk 1k
xclk clk en p1 p1b p2 p2b p1m p1mb p2m p2mb vdd 0 clkgen
xbias en pbias pcas vcp nbias ncas vdd 0 bias
xa inp inn vg en p1 p1b p2 p2b p1m p1mb p2m p2mb pbias pcas nbias ncas vdd 0 amp
* load: the mirror's gates; its drains at their operating voltages
xm vg vcp a d out en vdd mirror
va a 0 0.69
vd d 0 0.71
vo out 0 0.62
xcw_vg vg 0 cparasitic c=20f
* inp source: tap Thevenin 25.7 kOhm (rppd w=1u l=98.6u) and the 4-switch slope path
vinp inps 0 dc {vcm} ac 1
xrsp inps sp0 0 rppd w=1u l=98.6u b=0
xsp1 sp0 vdd sp1 0 sg13_hv_nmos w=1u l=0.45u ng=1
xsp2 sp1 vdd sp2 0 sg13_hv_nmos w=1u l=0.45u ng=1
xsp3 sp2 vdd sp3 0 sg13_hv_nmos w=1u l=0.45u ng=1
xsp4 sp3 vdd inp 0 sg13_hv_nmos w=1u l=0.45u ng=1
xcw_inp inp 0 cparasitic c=10f
* inn source: node A's Thevenin 8.9 kOhm (rppd w=1u l=34u), driven by the servo; the amplifier
* adds its own replica tree and rppd behind inn
xrsn inns inn 0 rppd w=1u l=34u b=0
xcw_inn inn 0 cparasitic c=15f
* hold the operating point with a servo: inn = vcm + 0.3 (vg - 2.0 V)
* The servo closes a loop of gain ~0.3 A(s), crossover ~140 kHz. servo_lp = 1 feeds it vg through
* a 0.16 nHz low-pass for the AC figures, so it is open at 1 Hz; servo_lp = 0 feeds vg itself.
.param servo_lp=1
rlp vg vglp 1e9
clp vglp 0 1
einn inns 0 vol='vcm + 0.3*((servo_lp > 0.5 ? v(vglp) : v(vg)) - 2.0)'
.options rshunt=1e14 itl1=1000 method=gear reltol=1e-4
.nodeset v(vg)=2.0 v(vglp)=2.0 v(xa.x)=2.37 v(xa.y)=2.19 v(xa.s)=1.52
.control
optran 1 1 1 100n 100u 0
* ---- open-loop gain and unity-gain frequency, static phase 0
ac dec 20 1 100meg
let av = v(vg)/(v(inp) - v(inn))
let avdb = db(av)
let avph = 180/pi*cph(av)
meas ac gain_db find avdb at=1
meas ac ugf when avdb=0
meas ac phu find avph when avdb=0
let ugf_khz = ugf/1000
let pm_amp_deg = 180 + phu
echo "gain_db = $&gain_db"
echo "ugf_khz = $&ugf_khz"
echo "pm_amp_deg = $&pm_amp_deg"
* ---- chopped residual offset (DR2): 1 MHz clock, servo direct, 30 us, average 20-30 us
alterparam chop=1
alterparam servo_lp=0
reset
optran 1 1 1 100n 100u 0
save inp inn
tran 5n 30u 0 5n
let dv = v(inp) - v(inn)
meas tran r0 avg dv from=20u to=30u
let resid0_uv = r0*1e6
echo "resid0_uv = $&resid0_uv"
.endc
.end
