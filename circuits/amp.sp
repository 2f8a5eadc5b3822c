* amp: chopped two-stage Miller amplifier
.subckt amp inp inn vg en p1 p1b p2 p2b p1m p1mb p2m p2mb pbias pcas nbias ncas vdd vss

* ---- A-input replica of the sense path (DR4)
* rppd w=1u (the core width) l=42u, 11.0 kOhm. It was sized from chop runs at tt and mid codes
* (about 7 uV of vos per kOhm), not from the 17 kOhm hand difference in source resistance,
* because the input chopper's charge also sees the node capacitances (doc/notes/204).
xrrep inn ra vss rppd w=1u l=42u b=0
* 4 series pass gates at the slope tree's size, always on
xtr1 ra vdd rb vss sg13_hv_nmos w=1u l=0.45u ng=1
xtr2 rb vdd rc vss sg13_hv_nmos w=1u l=0.45u ng=1
xtr3 rc vdd rd vss sg13_hv_nmos w=1u l=0.45u ng=1
xtr4 rd vdd ina vss sg13_hv_nmos w=1u l=0.45u ng=1

* ---- chopped input stage (drawn leaf)
xfr inp ina s f1 f2 c1 c2 l1 l2 k1 k2 p1 p1b p2 p2b p1m p1mb p2m p2mb vdd vss amp_front

* ---- tail: 10 uA, 10 x the 2u/4u bias reference; l=4u for r_o and matching
xmt s pbias vdd vdd sg13_hv_pmos w=20u l=4u ng=2

* ---- folding sinks: 7.5 uA each (5 uA of the pair + 2.5 uA for the cascode branch)
* 7.5 x the bias reference; long l for low flicker and gm, their mismatch is chopped
xmn1 f1 nbias vss vss sg13_hv_nmos w=15u l=4u ng=2
xmn2 f2 nbias vss vss sg13_hv_nmos w=15u l=4u ng=2
* NMOS cascodes, 2.5 uA: w=24u l=6u keeps the first cut's W/L of 4 (the level of c1 and c2) with
* 144 um^2 for sigma(Vth) 0.58 mV. They sit outside the output chopper, and each mV of their
* mismatch leaves about 33 uV of input offset (doc/notes/204).
xmc1 y ncas c1 vss sg13_hv_nmos w=24u l=6u ng=2
xmc2 x ncas c2 vss sg13_hv_nmos w=24u l=6u ng=2

* ---- PMOS loads (mirror with the gates at the diode-side cascode drain y), 2.5 uA each
* w=4u l=4u: strong inversion (Vov ~ 0.35 V) for a small mismatch current; Vsd 0.56 V at tt,
* 0.43 V at slow_cold
xml1 l1 y vdd vdd sg13_hv_pmos w=4u l=4u ng=1
xml2 l2 y vdd vdd sg13_hv_pmos w=4u l=4u ng=1
* PMOS cascodes, gate pcas: w=32u l=4u keeps the first cut's W/L of 8 (low Vsg) with 128 um^2 for
* sigma(Vth) 0.40 mV. Outside the load chopper, each mV of their mismatch leaves about 18 uV.
xmk1 y pcas k1 vdd sg13_hv_pmos w=32u l=4u ng=2
xmk2 x pcas k2 vdd sg13_hv_pmos w=32u l=4u ng=2

* ---- second stage: PMOS common source, 8 uA
* w=4u l=1u: Vsg ~ 1.0 V keeps x at least 0.18 V below the PMOS cascodes' sources at fast_hot,
* and gm ~ 80 uS puts the output pole (mirror gates ~1 pF) well above the loop crossover
xmo vg x vdd vdd sg13_hv_pmos w=4u l=1u ng=1
* cascoded NMOS sink, 8 uA: 8 x the bias reference; cascode w=8u l=1u for gm*ro >= 60, so the
* sink does not pull vg away from vdd (supply rejection)
xmoc vg ncas os vss sg13_hv_nmos w=8u l=1u ng=1
xmos os nbias vss vss sg13_hv_nmos w=16u l=4u ng=2

* ---- Miller compensation x -> Rz -> Cc -> vg
* Cc: cap_cmim 110u x 110u = 18 pF (<= 20 pF, DR10): crossover 98 kHz, under f_ch/5 at 500 kHz
xcc xz vg cap_cmim w=110u l=110u
* Rz: rppd w=1u l=80u = 20.9 kOhm, above 1/gm of the second stage, moves the RHP zero to the
* left half plane
xrz x xz vss rppd w=1u l=80u b=0

* ---- enable: en low pulls vg (mirror off) and x (second stage off) to vdd
* w=1u l=0.45u switches, no current when on
xen1 vg en vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xen2 x en vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1

* ---- estimated wire loads
* x and y lie outside amp_front, and s is the route from the tail to it, so all three stay
* when amp_front is simulated from its layout.
xcw_x x vss cparasitic c=10f
xcw_y y vss cparasitic c=10f
xcw_s s vss cparasitic c=5f
.ends amp
