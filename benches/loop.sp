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
* the hint is chosen by the supply: 3.0 V = slow_cold, 3.6 V = fast_hot, else tt, and the clock
* generator's nodes by the static phase {ph}: its latch has no unique Newton start without them
* (docs/notes/205-corner-operating-point.md). Values from converged operating points of the whole
* circuit at each corner and phase; numbers only (.nodeset does not evaluate parameters)
.if (vdd < 3.15)
.nodeset v(en)=3.0000 v(lvl0)=0.0000 v(lvl1)=0.0000 v(lvl2)=0.0000 v(lvl3)=0.0000
+ v(lvl4)=0.0000 v(lvl5)=3.0000 v(slp0)=0.0000 v(slp1)=0.0000 v(slp2)=0.0000 v(slp3)=3.0000
+ v(vdd)=3.0000 v(vg)=1.6030 v(vga)=1.6030 v(vref)=0.6009 v(xdut.a)=0.7763 v(xdut.d)=0.7875
+ v(xdut.nbias)=0.8457 v(xdut.ncas)=1.2995 v(xdut.out)=0.6170 v(xdut.pbias)=1.9366
+ v(xdut.pcas)=1.5032 v(xdut.qb)=0.7330 v(xdut.sense)=0.7763 v(xdut.t0)=0.7846
+ v(xdut.t1)=0.7835 v(xdut.t10)=0.7743 v(xdut.t11)=0.7734 v(xdut.t12)=0.7724 v(xdut.t13)=0.7714
+ v(xdut.t14)=0.7704 v(xdut.t15)=0.7695 v(xdut.t2)=0.7824 v(xdut.t3)=0.7813 v(xdut.t4)=0.7803
+ v(xdut.t5)=0.7792 v(xdut.t6)=0.7782 v(xdut.t7)=0.7772 v(xdut.t8)=0.7763 v(xdut.t9)=0.7753
+ v(xdut.tap)=0.6009 v(xdut.vcp)=0.8722 v(xdut.xamp.c1)=0.4232 v(xdut.xamp.c2)=0.4233
+ v(xdut.xamp.f1)=0.4216 v(xdut.xamp.f2)=0.4217 v(xdut.xamp.k1)=2.5777 v(xdut.xamp.k2)=2.5777
+ v(xdut.xamp.l1)=2.5818 v(xdut.xamp.l2)=2.5818 v(xdut.xamp.s)=1.6827 v(xdut.xamp.x)=1.9549
+ v(xdut.xamp.xz)=1.9549 v(xdut.xamp.y)=1.8663 v(xdut.xmir.ma1)=2.1362 v(xdut.xmir.ma2)=2.1362
+ v(xdut.xmir.mb1)=2.1363 v(xdut.xmir.mb2)=2.1363 v(xdut.xmir.mo1)=2.1361
+ v(xdut.xmir.sa1)=2.8004 v(xdut.xmir.sa2)=2.8004 v(xdut.xmir.sb1)=2.8004
+ v(xdut.xmir.sb2)=2.8004 v(xdut.xmir.so1)=2.8004 v(xdut.xsu.k)=0.0014 v(xdut.xsu.kb)=3.0000
+ v(xdut.xsu.n1)=0.9305 v(xdut.xsu.o)=1.9645 v(xdut.xsu.s)=1.9816
.if (ph > 0.5)
.nodeset v(clk)=3.0000 v(xdut.p1)=0.0000 v(xdut.p1b)=3.0000 v(xdut.p1m)=0.0000
+ v(xdut.p1mb)=3.0000 v(xdut.p2)=3.0000 v(xdut.p2b)=0.0000 v(xdut.p2m)=3.0000
+ v(xdut.p2mb)=0.0000 v(xdut.xclk.c)=3.0000 v(xdut.xclk.cn)=0.0000 v(xdut.xclk.da1)=3.0000
+ v(xdut.xclk.da2)=0.0000 v(xdut.xclk.da3)=3.0000 v(xdut.xclk.db1)=0.0000
+ v(xdut.xclk.db2)=3.0000 v(xdut.xclk.db3)=0.0000 v(xdut.xclk.n1)=0.0000 v(xdut.xclk.n2)=3.0000
+ v(xdut.xclk.na1)=0.2510 v(xdut.xclk.nb1)=3.0000 v(xdut.xclk.ni)=0.0000
.else
.nodeset v(clk)=0.0000 v(xdut.p1)=3.0000 v(xdut.p1b)=0.0000 v(xdut.p1m)=3.0000
+ v(xdut.p1mb)=0.0000 v(xdut.p2)=0.0000 v(xdut.p2b)=3.0000 v(xdut.p2m)=0.0000
+ v(xdut.p2mb)=3.0000 v(xdut.xclk.c)=0.0000 v(xdut.xclk.cn)=3.0000 v(xdut.xclk.da1)=0.0000
+ v(xdut.xclk.da2)=3.0000 v(xdut.xclk.da3)=0.0000 v(xdut.xclk.db1)=3.0000
+ v(xdut.xclk.db2)=0.0000 v(xdut.xclk.db3)=3.0000 v(xdut.xclk.n1)=3.0000 v(xdut.xclk.n2)=0.0000
+ v(xdut.xclk.na1)=3.0000 v(xdut.xclk.nb1)=0.2510 v(xdut.xclk.ni)=0.0000
.endif
.elseif (vdd > 3.45)
.nodeset v(en)=3.6000 v(lvl0)=0.0000 v(lvl1)=0.0000 v(lvl2)=0.0000 v(lvl3)=0.0000
+ v(lvl4)=0.0000 v(lvl5)=3.6000 v(slp0)=0.0000 v(slp1)=0.0000 v(slp2)=0.0000 v(slp3)=3.6000
+ v(vdd)=3.6000 v(vg)=2.3509 v(vga)=2.3509 v(vref)=0.5959 v(xdut.a)=0.5895 v(xdut.d)=0.6081
+ v(xdut.nbias)=0.7325 v(xdut.ncas)=1.4402 v(xdut.out)=0.6119 v(xdut.pbias)=2.5941
+ v(xdut.pcas)=1.8333 v(xdut.qb)=0.5178 v(xdut.sense)=0.5895 v(xdut.t0)=0.6033
+ v(xdut.t1)=0.6015 v(xdut.t10)=0.5862 v(xdut.t11)=0.5846 v(xdut.t12)=0.5830 v(xdut.t13)=0.5814
+ v(xdut.t14)=0.5798 v(xdut.t15)=0.5782 v(xdut.t2)=0.5997 v(xdut.t3)=0.5979 v(xdut.t4)=0.5961
+ v(xdut.t5)=0.5943 v(xdut.t6)=0.5927 v(xdut.t7)=0.5910 v(xdut.t8)=0.5894 v(xdut.t9)=0.5878
+ v(xdut.tap)=0.5959 v(xdut.vcp)=1.5775 v(xdut.xamp.c1)=0.6564 v(xdut.xamp.c2)=0.6566
+ v(xdut.xamp.f1)=0.6525 v(xdut.xamp.f2)=0.6526 v(xdut.xamp.k1)=2.8568 v(xdut.xamp.k2)=2.8572
+ v(xdut.xamp.l1)=2.8631 v(xdut.xamp.l2)=2.8635 v(xdut.xamp.s)=1.3283 v(xdut.xamp.x)=2.6206
+ v(xdut.xamp.xz)=2.6206 v(xdut.xamp.y)=2.4774 v(xdut.xmir.ma1)=2.6549 v(xdut.xmir.ma2)=2.6549
+ v(xdut.xmir.mb1)=2.6549 v(xdut.xmir.mb2)=2.6549 v(xdut.xmir.mo1)=2.6549
+ v(xdut.xmir.sa1)=3.4021 v(xdut.xmir.sa2)=3.4021 v(xdut.xmir.sb1)=3.4021
+ v(xdut.xmir.sb2)=3.4021 v(xdut.xmir.so1)=3.4021 v(xdut.xsu.k)=0.0029 v(xdut.xsu.kb)=3.5999
+ v(xdut.xsu.n1)=0.7748 v(xdut.xsu.o)=1.7657 v(xdut.xsu.s)=1.7882
.if (ph > 0.5)
.nodeset v(clk)=3.6000 v(xdut.p1)=0.0000 v(xdut.p1b)=3.5999 v(xdut.p1m)=0.0001
+ v(xdut.p1mb)=3.5999 v(xdut.p2)=3.5999 v(xdut.p2b)=0.0000 v(xdut.p2m)=3.5999
+ v(xdut.p2mb)=0.0000 v(xdut.xclk.c)=3.5999 v(xdut.xclk.cn)=0.0000 v(xdut.xclk.da1)=3.6000
+ v(xdut.xclk.da2)=0.0000 v(xdut.xclk.da3)=3.5999 v(xdut.xclk.db1)=0.0000
+ v(xdut.xclk.db2)=3.5999 v(xdut.xclk.db3)=0.0000 v(xdut.xclk.n1)=0.0000 v(xdut.xclk.n2)=3.5999
+ v(xdut.xclk.na1)=3.5678 v(xdut.xclk.nb1)=3.5999 v(xdut.xclk.ni)=0.0000
.else
.nodeset v(clk)=0.0000 v(xdut.p1)=3.5999 v(xdut.p1b)=0.0000 v(xdut.p1m)=3.5999
+ v(xdut.p1mb)=0.0000 v(xdut.p2)=0.0000 v(xdut.p2b)=3.5999 v(xdut.p2m)=0.0001
+ v(xdut.p2mb)=3.5999 v(xdut.xclk.c)=0.0000 v(xdut.xclk.cn)=3.6000 v(xdut.xclk.da1)=0.0000
+ v(xdut.xclk.da2)=3.5999 v(xdut.xclk.da3)=0.0000 v(xdut.xclk.db1)=3.6000
+ v(xdut.xclk.db2)=0.0000 v(xdut.xclk.db3)=3.5999 v(xdut.xclk.n1)=3.5999 v(xdut.xclk.n2)=0.0000
+ v(xdut.xclk.na1)=3.5999 v(xdut.xclk.nb1)=3.5678 v(xdut.xclk.ni)=0.0000
.endif
.else
.nodeset v(en)=3.3000 v(lvl0)=0.0000 v(lvl1)=0.0000 v(lvl2)=0.0000 v(lvl3)=0.0000
+ v(lvl4)=0.0000 v(lvl5)=3.3000 v(slp0)=0.0000 v(slp1)=0.0000 v(slp2)=0.0000 v(slp3)=3.3000
+ v(vdd)=3.2999 v(vg)=1.9717 v(vga)=1.9717 v(vref)=0.5991 v(xdut.a)=0.6918 v(xdut.d)=0.7065
+ v(xdut.nbias)=0.7868 v(xdut.ncas)=1.3337 v(xdut.out)=0.6152 v(xdut.pbias)=2.2743
+ v(xdut.pcas)=1.7095 v(xdut.qb)=0.6355 v(xdut.sense)=0.6918 v(xdut.t0)=0.7027
+ v(xdut.t1)=0.7013 v(xdut.t10)=0.6893 v(xdut.t11)=0.6880 v(xdut.t12)=0.6868 v(xdut.t13)=0.6855
+ v(xdut.t14)=0.6842 v(xdut.t15)=0.6830 v(xdut.t2)=0.6999 v(xdut.t3)=0.6984 v(xdut.t4)=0.6970
+ v(xdut.t5)=0.6956 v(xdut.t6)=0.6943 v(xdut.t7)=0.6931 v(xdut.t8)=0.6918 v(xdut.t9)=0.6906
+ v(xdut.tap)=0.5991 v(xdut.vcp)=1.2427 v(xdut.xamp.c1)=0.5097 v(xdut.xamp.c2)=0.5098
+ v(xdut.xamp.f1)=0.5072 v(xdut.xamp.f2)=0.5073 v(xdut.xamp.k1)=2.7485 v(xdut.xamp.k2)=2.7486
+ v(xdut.xamp.l1)=2.7537 v(xdut.xamp.l2)=2.7538 v(xdut.xamp.s)=1.5160 v(xdut.xamp.x)=2.2964
+ v(xdut.xamp.xz)=2.2964 v(xdut.xamp.y)=2.1858 v(xdut.xmir.ma1)=2.4140 v(xdut.xmir.ma2)=2.4140
+ v(xdut.xmir.mb1)=2.4141 v(xdut.xmir.mb2)=2.4141 v(xdut.xmir.mo1)=2.4140
+ v(xdut.xmir.sa1)=3.1010 v(xdut.xmir.sa2)=3.1010 v(xdut.xmir.sb1)=3.1010
+ v(xdut.xmir.sb2)=3.1010 v(xdut.xmir.so1)=3.1010 v(xdut.xsu.k)=0.0020 v(xdut.xsu.kb)=3.2999
+ v(xdut.xsu.n1)=0.8619 v(xdut.xsu.o)=1.8845 v(xdut.xsu.s)=1.9044
.if (ph > 0.5)
.nodeset v(clk)=3.3000 v(xdut.p1)=0.0000 v(xdut.p1b)=3.3000 v(xdut.p1m)=0.0000
+ v(xdut.p1mb)=3.3000 v(xdut.p2)=3.2999 v(xdut.p2b)=0.0000 v(xdut.p2m)=3.3000
+ v(xdut.p2mb)=0.0001 v(xdut.xclk.c)=3.2999 v(xdut.xclk.cn)=0.0000 v(xdut.xclk.da1)=3.2999
+ v(xdut.xclk.da2)=0.0000 v(xdut.xclk.da3)=3.2999 v(xdut.xclk.db1)=0.0000
+ v(xdut.xclk.db2)=3.2999 v(xdut.xclk.db3)=0.0000 v(xdut.xclk.n1)=0.0000 v(xdut.xclk.n2)=3.2999
+ v(xdut.xclk.na1)=0.0562 v(xdut.xclk.nb1)=3.2999 v(xdut.xclk.ni)=0.0000
.else
.nodeset v(clk)=0.0000 v(xdut.p1)=3.2999 v(xdut.p1b)=0.0000 v(xdut.p1m)=3.3000
+ v(xdut.p1mb)=0.0001 v(xdut.p2)=0.0000 v(xdut.p2b)=3.3000 v(xdut.p2m)=0.0000
+ v(xdut.p2mb)=3.3000 v(xdut.xclk.c)=0.0000 v(xdut.xclk.cn)=3.2999 v(xdut.xclk.da1)=0.0000
+ v(xdut.xclk.da2)=3.2999 v(xdut.xclk.da3)=0.0000 v(xdut.xclk.db1)=3.2999
+ v(xdut.xclk.db2)=0.0000 v(xdut.xclk.db3)=3.2999 v(xdut.xclk.n1)=3.2999 v(xdut.xclk.n2)=0.0000
+ v(xdut.xclk.na1)=3.2999 v(xdut.xclk.nb1)=0.0562 v(xdut.xclk.ni)=0.0000
.endif
.endif
.control
* operating point: Newton from the nodeset (it converges at slow_cold), then ngspice's transient
* op, 100 us from the nodeset in 10 ns steps (ten filter time constants; tt and fast_hot); gmin
* and source stepping are skipped: at slow_cold and fast_hot they failed, and the transient op
* after them stalled (docs/notes/201, 205)
optran 1 0 0 10n 100u 0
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
optran 1 0 0 10n 100u 0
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
