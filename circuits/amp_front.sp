* amp_front: chopped input stage of the amplifier
.subckt amp_front ip in s f1 f2 c1 c2 l1 l2 k1 k2 p1 p1b p2 p2b p1m p1mb p2m p2mb vdd vss

* ---- charge reservoirs on both chopper inputs
* cap_cmim 18u x 18u = 0.49 pF each, over 20x the wire and gate load on either input, so the
* charge a switch releases splits equally and no net current is pumped from the sense tap into
* node A (R1)
xcri ip vss cap_cmim w=18u l=18u
xcrn in vss cap_cmim w=18u l=18u

* ---- input chopper: NMOS switches, Vgs >= 2.1 V at 0.55-0.85 V inputs
* w=1u l=0.45u, the slope tree's pass-gate size, so both inputs see the same switch R and C
xsi1 ip p1 g2 vss sg13_hv_nmos w=1u l=0.45u ng=1
xsi2 in p1 g1 vss sg13_hv_nmos w=1u l=0.45u ng=1
xsi3 ip p2 g1 vss sg13_hv_nmos w=1u l=0.45u ng=1
xsi4 in p2 g2 vss sg13_hv_nmos w=1u l=0.45u ng=1
* half-size dummies on the pair gates, driven by the complements, take back the channel charge
* of the opening switch
xdi1 g2 p1b g2 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xdi2 g1 p1b g1 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xdi3 g1 p2b g1 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xdi4 g2 p2b g2 vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* ---- PMOS input pair, 5 uA each at ~10 uA tail
* w=40u l=4u: 160 um^2 for sigma(Vth) 0.36 mV and low flicker; W/L 10 gives gm ~ 50 uS in
* moderate inversion, which with Cc <= 20 pF sets the loop crossover near 100 kHz (DR10)
xm1 f1 g1 s s sg13_hv_pmos w=40u l=4u ng=4
xm2 f2 g2 s s sg13_hv_pmos w=40u l=4u ng=4

* ---- output chopper, between folding nodes (0.3-0.5 V) and NMOS cascode sources
* f1 and f2 swap in step with the input chopper, so ip always drives c2 (x) and vg rises when
* ip > in.
* w=2u l=0.45u: ~2 kOhm on at Vgs ~ 2.5 V, 5 mV drop at 2.5 uA; make-before-break
xso1 f1 p1m c1 vss sg13_hv_nmos w=2u l=0.45u ng=1
xso2 f2 p1m c2 vss sg13_hv_nmos w=2u l=0.45u ng=1
xso3 f1 p2m c2 vss sg13_hv_nmos w=2u l=0.45u ng=1
xso4 f2 p2m c1 vss sg13_hv_nmos w=2u l=0.45u ng=1
* half-size dummies on the cascode-source side, driven by p1mb and p2mb
xdo1 c1 p1mb c1 vss sg13_hv_nmos w=1u l=0.45u ng=1
xdo2 c2 p1mb c2 vss sg13_hv_nmos w=1u l=0.45u ng=1
xdo3 c2 p2mb c2 vss sg13_hv_nmos w=1u l=0.45u ng=1
xdo4 c1 p2mb c1 vss sg13_hv_nmos w=1u l=0.45u ng=1

* ---- load chopper, between PMOS load drains (~vdd - 0.5 V) and cascode sources
* PMOS switches, on when p1mb or p2mb is low; w=4u l=0.45u: ~2 kOhm at Vsg ~ 3 V
xsl1 l1 p1mb k1 vdd sg13_hv_pmos w=4u l=0.45u ng=1
xsl2 l2 p1mb k2 vdd sg13_hv_pmos w=4u l=0.45u ng=1
xsl3 l1 p2mb k2 vdd sg13_hv_pmos w=4u l=0.45u ng=1
xsl4 l2 p2mb k1 vdd sg13_hv_pmos w=4u l=0.45u ng=1
* half-size dummies on the cascode-source side, driven by p1m and p2m
xdl1 k1 p1m k1 vdd sg13_hv_pmos w=2u l=0.45u ng=1
xdl2 k2 p1m k2 vdd sg13_hv_pmos w=2u l=0.45u ng=1
xdl3 k2 p2m k2 vdd sg13_hv_pmos w=2u l=0.45u ng=1
xdl4 k1 p2m k1 vdd sg13_hv_pmos w=2u l=0.45u ng=1

.ends amp_front
