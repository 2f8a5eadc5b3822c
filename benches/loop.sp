loop: loop gain of the bgr amplifier loop, .ac in static chopper phase {phase}, broken at VG
* The whole circuit in one static chopper phase (clk held low = phase 0, high = phase 1,
* through 1 kOhm), mid codes (lvl = 32, slp = 8), 2 pF (cap_cmim, bench load) on vref.
* The loop is broken at VG, where both paths of the Banba core are inside it: the positive
* one through node A and the negative one through the tap of R1 (B side). Series voltage
* injection (Middlebrook): a 0 V source with 1 V of AC sits between the amplifier's output
* (vga) and the mirror and start-up gates (vg); at DC it is a wire, so the operating point is
* the closed loop's. T = -v(vga)/v(vg) holds while the gates' impedance (~1 pF: 1.6 MOhm at
* 100 kHz) is far above the amplifier's output impedance (~1/gm of the second stage,
* ~15 kOhm, once Cc closes its local loop): an error of ~1 % near crossover.
* Figures: gain_db (|T| at 1 Hz), ugf_khz (|T| = 1), pm_deg (180 deg + phase of T at ugf),
* and the operating point (vg_op, vref_op, vdc_mv = V(d) - V(qb): Q2 conducting, DR5).
.include ../circuits/amp.sp
.param ph={phase}
* supply: a regulator's output, 1 ohm
vsup vsups 0 {vdd}
rsup vsups vdd 1
* enable, clock and codes through 1 kOhm (static)
ven ens 0 {vdd}
ren ens en 1k
vclk clks 0 {ph*vdd}
rclk clks clk 1k
vl5 l5s 0 {vdd}
rl5 l5s lvl5 1k
rl4 0 lvl4 1k
rl3 0 lvl3 1k
rl2 0 lvl2 1k
rl1 0 lvl1 1k
rl0 0 lvl0 1k
vs3 s3s 0 {vdd}
rs3 s3s slp3 1k
rs2 0 slp2 1k
rs1 0 slp1 1k
rs0 0 slp0 1k
* bench load on vref: 2 pF of MIM
xcload vref 0 cap_cmim w=36.5u l=36.5u
* the break: series voltage injection
vinj vg vga dc 0 ac 1
xdut vdd 0 en clk lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 slp3 slp2 slp1 slp0 vref vga vg bgr_vgbrk

* circuits/bgr.sp with VG broken: the same instance list, but the amplifier drives vga and
* the mirror and start-up gates are vg (bench only)
.subckt bgr_vgbrk vdd vss en clk lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 slp3 slp2 slp1 slp0 vref vga vg
xclk clk en p1 p1b p2 p2b p1m p1mb p2m p2mb vdd vss clkgen
xbias en pbias pcas vcp nbias ncas vdd vss bias
xmir vg vcp a d out en vdd mirror
xq a qb vss hbt_array
xr a d qb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss core_res
xslp t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 slp3 slp2 slp1 slp0 sense vdd vss slope_sel
xamp sense a vga en p1 p1b p2 p2b p1m p1mb p2m p2mb pbias pcas nbias ncas vdd vss amp
xsu en a d qb vg vdd vss startup
xdac out lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 tap vdd vss level_dac
xf tap vref vss out_filter
xcw_vg vg vss cparasitic c=20f
xcw_a a vss cparasitic c=15f
xcw_d d vss cparasitic c=15f
xcw_qb qb vss cparasitic c=10f
xcw_sense sense vss cparasitic c=10f
xcw_out out vss cparasitic c=15f
xcw_tap tap vss cparasitic c=10f
.ends bgr_vgbrk

* the conducting state of the core and the balanced amplifier (Newton needs the hint: the
* loop gain is ~90 dB; rshunt, 10 fA a node at 1 V, keeps the r3_cmc internal nodes from a
* singular matrix during gmin stepping)
.options rshunt=1e14 itl1=1000
* the hint is chosen by the supply: 3.0 V = slow_cold, 3.6 V = fast_hot, else tt (values from
* power-up transients of the whole circuit at each corner; numbers only: .nodeset does not
* evaluate parameters)
.if (vdd < 3.15)
.nodeset v(xdut.a)=0.776 v(xdut.d)=0.788 v(xdut.qb)=0.733 v(vg)=1.603 v(vga)=1.603
+ v(xdut.sense)=0.776 v(xdut.out)=0.617 v(xdut.tap)=0.601 v(vref)=0.601
+ v(xdut.xamp.x)=1.96 v(xdut.xamp.xz)=1.96 v(xdut.xamp.y)=1.867 v(xdut.xamp.s)=1.683
+ v(xdut.xamp.f1)=0.414 v(xdut.xamp.f2)=0.414 v(xdut.xamp.c1)=0.416 v(xdut.xamp.c2)=0.416
+ v(xdut.xamp.l1)=2.565 v(xdut.xamp.l2)=2.565 v(xdut.xamp.k1)=2.561 v(xdut.xamp.k2)=2.561
+ v(xdut.xsu.k)=0.001 v(xdut.xsu.kb)=3.0 v(xdut.xsu.o)=1.964 v(xdut.xsu.n1)=0.931
+ v(xdut.xsu.s)=1.982 v(xdut.pbias)=1.937 v(xdut.nbias)=0.846 v(xdut.vcp)=0.872
.elseif (vdd > 3.45)
.nodeset v(xdut.a)=0.589 v(xdut.d)=0.608 v(xdut.qb)=0.518 v(vg)=2.351 v(vga)=2.351
+ v(xdut.sense)=0.589 v(xdut.out)=0.612 v(xdut.tap)=0.596 v(vref)=0.596
+ v(xdut.xamp.x)=2.66 v(xdut.xamp.xz)=2.66 v(xdut.xamp.y)=2.478 v(xdut.xamp.s)=1.328
+ v(xdut.xamp.f1)=0.638 v(xdut.xamp.f2)=0.638 v(xdut.xamp.c1)=0.642 v(xdut.xamp.c2)=0.642
+ v(xdut.xamp.l1)=2.844 v(xdut.xamp.l2)=2.844 v(xdut.xamp.k1)=2.838 v(xdut.xamp.k2)=2.838
+ v(xdut.xsu.k)=0.003 v(xdut.xsu.kb)=3.6 v(xdut.xsu.o)=1.766 v(xdut.xsu.n1)=0.775
+ v(xdut.xsu.s)=1.788 v(xdut.pbias)=2.594 v(xdut.nbias)=0.732 v(xdut.vcp)=1.577
.else
.nodeset v(xdut.a)=0.692 v(xdut.d)=0.707 v(xdut.qb)=0.636 v(vg)=1.972 v(vga)=1.972
+ v(xdut.sense)=0.692 v(xdut.out)=0.615 v(xdut.tap)=0.599 v(vref)=0.599
+ v(xdut.xamp.x)=2.33 v(xdut.xamp.xz)=2.33 v(xdut.xamp.y)=2.186 v(xdut.xamp.s)=1.516
+ v(xdut.xamp.f1)=0.496 v(xdut.xamp.f2)=0.496 v(xdut.xamp.c1)=0.498 v(xdut.xamp.c2)=0.498
+ v(xdut.xamp.l1)=2.736 v(xdut.xamp.l2)=2.736 v(xdut.xamp.k1)=2.731 v(xdut.xamp.k2)=2.731
+ v(xdut.xsu.k)=0.002 v(xdut.xsu.kb)=3.3 v(xdut.xsu.o)=1.889 v(xdut.xsu.n1)=0.862
+ v(xdut.xsu.s)=1.912 v(xdut.pbias)=2.274 v(xdut.nbias)=0.787 v(xdut.vcp)=1.243
.endif
.control
* when Newton, gmin and source stepping all fail, ngspice falls back to a transient from the
* nodeset; give it 100 us (the filter's tau is ~9 us) instead of the default 10 us
optran 1 1 1 100n 100u 0
ac dec 20 1 100meg
let t = -v(vga)/v(vg)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac gain_db find tdb at=1
meas ac ugf when tdb=0
meas ac phu find tph when tdb=0
let ugf_khz = ugf/1000
let pm_deg = 180 + phu
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
echo "gain_db = $&gain_db"
* the operating point the loop was taken at (a dead core or a railed amplifier shows here);
* reset: a fresh start (a second operating point after the first one diverges to nan with
* the kit's OSDI devices)
reset
optran 1 1 1 100n 100u 0
op
let vvg = v(vg)
let vvga = v(vga)
let vvref = v(vref)
let vdc = (v(xdut.d) - v(xdut.qb))*1000
echo "vg_op = $&vvg"
echo "vga_op = $&vvga"
echo "vref_op = $&vvref"
echo "vdc_mv = $&vdc"
.endc
.end
