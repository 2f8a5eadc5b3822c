* amp_front: chopped input stage of the bgr amplifier (drawn leaf).
* Input chopper (non-overlapping p1/p2), PMOS input pair, output chopper between the folding
* nodes and the NMOS cascode sources, load chopper between the PMOS load drains and their
* cascode sources (both make-before-break: p1m/p2m, p1mb/p2mb), and half-size dummies.
* The tail, sinks, loads and cascodes themselves are in amp.sp.
*
* Ports:
*   ip, in    chopper inputs (ip = sense tap, in = node A after its replica tree and rppd)
*   s         common source of the pair (tail drain); also the pair's n-well
*   f1, f2    folding nodes: pair drains, tied to the NMOS sink drains in amp.sp
*   c1, c2    NMOS cascode sources (c1: diode side y, c2: output side x)
*   l1, l2    PMOS load drains
*   k1, k2    PMOS cascode sources (k1: diode side y, k2: output side x)
*   p1 p1b p2 p2b      input chopper, non-overlapping
*   p1m p1mb p2m p2mb  output and load choppers, make-before-break
*   vdd, vss  switch bulks
*
* Phase 0 (p1 = p1m = 1): ip -> g2, in -> g1; f1 -> c1, f2 -> c2; l1 -> k1, l2 -> k2.
* Phase 1 (p2 = p2m = 1): ip -> g1, in -> g2; f1 -> c2, f2 -> c1; l1 -> k2, l2 -> k1.
* In both phases ip drives the pair device whose drain feeds the output-side cascode (c2,
* x), so x falls and the amplifier's output vg rises when ip > in.
.subckt amp_front ip in s f1 f2 c1 c2 l1 l2 k1 k2 p1 p1b p2 p2b p1m p1mb p2m p2mb vdd vss

* ---- charge reservoirs on both chopper inputs
* cap_cmim 18u x 18u = 0.49 pF each, over 20x the wire and gate load on either input: the
* charge a switch releases then splits equally, so no net current is pumped from the sense
* tap into node A (R1 in doc/design_review.rst)
xcri ip vss cap_cmim w=18u l=18u
xcrn in vss cap_cmim w=18u l=18u

* ---- input chopper: NMOS switches (inputs at 0.55-0.85 V, gate at vdd: Vgs >= 2.1 V)
* w=1u l=0.45u: the slope tree's pass-gate size, so both inputs see the same switch R and C
xsi1 ip p1 g2 vss sg13_hv_nmos w=1u l=0.45u ng=1
xsi2 in p1 g1 vss sg13_hv_nmos w=1u l=0.45u ng=1
xsi3 ip p2 g1 vss sg13_hv_nmos w=1u l=0.45u ng=1
xsi4 in p2 g2 vss sg13_hv_nmos w=1u l=0.45u ng=1
* half-size dummies on the pair gates (d = s shorted), driven by the complements: they take
* back the channel charge that a switch releases when it opens (w = half the switch's)
xdi1 g2 p1b g2 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xdi2 g1 p1b g1 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xdi3 g1 p2b g1 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xdi4 g2 p2b g2 vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* ---- PMOS input pair, 5 uA each at ~10 uA tail
* w=40u l=4u (ng=4): W*L = 160 um^2 gives sigma(Vth) = 4.5 mV*um/sqrt(160) = 0.36 mV and low
* flicker; W/L = 10 puts 5 uA in moderate inversion, gm ~ 50 uS, which with Cc <= 20 pF sets
* the loop crossover near 100 kHz (DR10). Bulk tied to the common source: no body effect.
xm1 f1 g1 s s sg13_hv_pmos w=40u l=4u ng=4
xm2 f2 g2 s s sg13_hv_pmos w=40u l=4u ng=4

* ---- output chopper, between folding nodes (0.3-0.5 V) and NMOS cascode sources
* w=2u l=0.45u: ~2 kOhm on at Vgs ~ 2.5 V, 2.5 uA through it drops 5 mV; make-before-break
xso1 f1 p1m c1 vss sg13_hv_nmos w=2u l=0.45u ng=1
xso2 f2 p1m c2 vss sg13_hv_nmos w=2u l=0.45u ng=1
xso3 f1 p2m c2 vss sg13_hv_nmos w=2u l=0.45u ng=1
xso4 f2 p2m c1 vss sg13_hv_nmos w=2u l=0.45u ng=1
* half-size dummies on the cascode-source side (driven by the complements p1mb/p2mb)
xdo1 c1 p1mb c1 vss sg13_hv_nmos w=1u l=0.45u ng=1
xdo2 c2 p1mb c2 vss sg13_hv_nmos w=1u l=0.45u ng=1
xdo3 c2 p2mb c2 vss sg13_hv_nmos w=1u l=0.45u ng=1
xdo4 c1 p2mb c1 vss sg13_hv_nmos w=1u l=0.45u ng=1

* ---- load chopper, between PMOS load drains (~vdd - 0.5 V) and cascode sources
* PMOS switches (nodes near vdd), on when p1mb/p2mb low; w=4u l=0.45u: ~2 kOhm at Vsg ~ 3 V
xsl1 l1 p1mb k1 vdd sg13_hv_pmos w=4u l=0.45u ng=1
xsl2 l2 p1mb k2 vdd sg13_hv_pmos w=4u l=0.45u ng=1
xsl3 l1 p2mb k2 vdd sg13_hv_pmos w=4u l=0.45u ng=1
xsl4 l2 p2mb k1 vdd sg13_hv_pmos w=4u l=0.45u ng=1
* half-size dummies on the cascode-source side (PMOS, driven by the complements p1m/p2m)
xdl1 k1 p1m k1 vdd sg13_hv_pmos w=2u l=0.45u ng=1
xdl2 k2 p1m k2 vdd sg13_hv_pmos w=2u l=0.45u ng=1
xdl3 k2 p2m k2 vdd sg13_hv_pmos w=2u l=0.45u ng=1
xdl4 k1 p2m k1 vdd sg13_hv_pmos w=2u l=0.45u ng=1

.ends amp_front
