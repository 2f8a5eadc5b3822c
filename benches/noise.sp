noise: output noise of bgr at 100 kHz, static chopper phase {phase} (.noise estimate)
* ngspice has no periodic noise analysis and its devices are silent in transient, so this is
* an estimate: .noise of the whole circuit held in one static chopper phase (clk low = 0,
* high = 1), mid codes, 2 pF of MIM on vref (fixture.sp). With the chopper static, the input
* pair's flicker noise counts in full, so the figure is pessimistic at low frequency. No KLU
* (it breaks .noise).
* Figures: vn_nv, the output noise density at 100 kHz (nV/rtHz); vn1k_nv at 1 kHz; and
* rppd_noise_ratio: a lone 100 kOhm rppd (bench element, not part of the IP) measured by a
* second .noise against sqrt(4kTR) = 40.7 nV/rtHz at 27 C; 1.00 shows that the kit's rppd
* makes its thermal noise in .noise (a silent resistor would hide the filter's own noise).
.include ../circuits/amp.sp
.include ../circuits/bgr.sp
.include fixture.sp
* the static phase (overrides the fixture's ph = 0: the last .param wins)
.param ph={phase}
* the lone rppd for the noise check: w=1u l=384.4u, 260 Ohm/sq * 384.4 + 2 * 35 Ohm = 100 kOhm
xrtest rt 0 0 rppd w=1u l=384.4u b=0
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
alter vsup acmag=1
* 100 Hz .. 100 kHz, 10 points a decade: the last point is 100 kHz, the 21st is 1 kHz
noise v(vref) vsup dec 10 100 100k 1
setplot noise1
let vn = onoise_spectrum
let npt = length(vn)
let vn_nv = vn[npt-1]*1e9
let vn1k_nv = vn[10]*1e9
let f100k = frequency[npt-1]
let f1k = frequency[10]
echo "vn_nv = $&vn_nv"
echo "vn1k_nv = $&vn1k_nv"
echo "check: frequencies $&f100k and $&f1k Hz"
* the rppd check: one point at 1 kHz (reset: a fresh start for the second operating point)
reset
optran 1 1 1 100n 100u 0
alter vsup acmag=1
noise v(rt) vsup dec 1 1k 1k 1
setplot noise3
let vr = onoise_spectrum
let rppd_noise_ratio = vr/sqrt(4*1.380649e-23*300.15*100e3)
echo "rppd_noise_ratio = $&rppd_noise_ratio"
.endc
.end
