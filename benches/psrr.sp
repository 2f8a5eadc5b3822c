psrr: supply rejection of bgr at 10 kHz, .ac on vdd, static chopper phase {phase}
* The whole circuit (fixture.sp: every pin through a source resistance, 2 pF of MIM on vref)
* held in one static chopper phase (clk low = phase 0, high = phase 1), mid codes. The
* supply source gets 1 V of AC; psrr_db = -20 log10 |v(vref)/v(vdd)| at 10 kHz (positive dB
* of rejection). Also printed: the rejection at 100 Hz and 100 kHz, and the operating point.
.include ../circuits/amp.sp
.include ../circuits/bgr.sp
.include fixture.sp
* the static phase (overrides the fixture's ph = 0: the last .param wins)
.param ph={phase}
* loop gain ~90 dB: Newton needs the conducting state as a hint; rshunt (10 fA a node at
* 1 V) keeps the r3_cmc internal nodes from a singular matrix during gmin stepping
.options rshunt=1e14 itl1=1000
* the hint is chosen by the supply: 3.0 V = slow_cold, 3.6 V = fast_hot, else tt (values from
* power-up transients of the whole circuit at each corner; numbers only: .nodeset does not
* evaluate parameters)
.if (vdd < 3.15)
.nodeset v(xdut.a)=0.776 v(xdut.d)=0.788 v(xdut.qb)=0.733 v(xdut.vg)=1.603
+ v(xdut.sense)=0.776 v(xdut.out)=0.617 v(xdut.tap)=0.601 v(vref)=0.601
+ v(xdut.xamp.x)=1.96 v(xdut.xamp.xz)=1.96 v(xdut.xamp.y)=1.867 v(xdut.xamp.s)=1.683
+ v(xdut.xamp.f1)=0.414 v(xdut.xamp.f2)=0.414 v(xdut.xamp.c1)=0.416 v(xdut.xamp.c2)=0.416
+ v(xdut.xamp.l1)=2.565 v(xdut.xamp.l2)=2.565 v(xdut.xamp.k1)=2.561 v(xdut.xamp.k2)=2.561
+ v(xdut.xsu.k)=0.001 v(xdut.xsu.kb)=3.0 v(xdut.xsu.o)=1.964 v(xdut.xsu.n1)=0.931
+ v(xdut.xsu.s)=1.982 v(xdut.pbias)=1.937 v(xdut.nbias)=0.846 v(xdut.vcp)=0.872
.elseif (vdd > 3.45)
.nodeset v(xdut.a)=0.589 v(xdut.d)=0.608 v(xdut.qb)=0.518 v(xdut.vg)=2.351
+ v(xdut.sense)=0.589 v(xdut.out)=0.612 v(xdut.tap)=0.596 v(vref)=0.596
+ v(xdut.xamp.x)=2.66 v(xdut.xamp.xz)=2.66 v(xdut.xamp.y)=2.478 v(xdut.xamp.s)=1.328
+ v(xdut.xamp.f1)=0.638 v(xdut.xamp.f2)=0.638 v(xdut.xamp.c1)=0.642 v(xdut.xamp.c2)=0.642
+ v(xdut.xamp.l1)=2.844 v(xdut.xamp.l2)=2.844 v(xdut.xamp.k1)=2.838 v(xdut.xamp.k2)=2.838
+ v(xdut.xsu.k)=0.003 v(xdut.xsu.kb)=3.6 v(xdut.xsu.o)=1.766 v(xdut.xsu.n1)=0.775
+ v(xdut.xsu.s)=1.788 v(xdut.pbias)=2.594 v(xdut.nbias)=0.732 v(xdut.vcp)=1.577
.else
.nodeset v(xdut.a)=0.692 v(xdut.d)=0.707 v(xdut.qb)=0.636 v(xdut.vg)=1.972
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
op
let vvref = v(vref)
let vvg = v(xdut.vg)
let vdc = (v(xdut.d) - v(xdut.qb))*1000
echo "vref_op = $&vvref"
echo "vg_op = $&vvg"
echo "vdc_mv = $&vdc"
* a fresh start for the next analysis (a second operating point after the first one
* diverges to nan with the kit's OSDI devices; reset avoids it)
reset
optran 1 1 1 100n 100u 0
alter vsup acmag=1
ac dec 20 10 10meg
let rej = -db(v(vref)/v(vdd))
meas ac psrr_db find rej at=10k
meas ac psrr100_db find rej at=100
meas ac psrr100k_db find rej at=100k
echo "psrr_db = $&psrr_db"
echo "psrr_lf_db = $&psrr100_db"
echo "psrr_100k_db = $&psrr100k_db"
.endc
.end
