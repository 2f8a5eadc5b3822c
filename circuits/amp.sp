* amp: chopped two-stage Miller amplifier of bgr (parent; benches .include it).
* Folded cascode first stage around amp_front (chopped pair, output and load choppers),
* PMOS common-source second stage with a cascoded NMOS sink, Miller Cc + Rz. vg rises when
* inp > inn. The inn input (node A) passes an always-on replica of the slope tree and an rppd
* that balances the two chopper inputs' source impedance (sized from chop runs, see below;
* DR4). Currents (tt): tail 10 uA, two load branches 2.5 uA each, output stage 8 uA: 23 uA.
* en low: the bias block has taken every gate to its rail (all currents off); here vg and x
* are pulled to vdd, so the mirror and the output stage are off.
*
* Bias gates (from bias.sp): pbias (tail, 1 uA reference x10), nbias (sinks, 1 uA x7.5 and
* x8), pcas and ncas (cascode gates; pcas vdd-referenced for supply rejection).
.subckt amp inp inn vg en p1 p1b p2 p2b p1m p1mb p2m p2mb pbias pcas nbias ncas vdd vss

* ---- A-input replica of the sense path (DR4)
* rppd w=1u l=42u: 260 Ohm/sq * 42 + 2 ends * 35 Ohm = 11.0 kOhm. By hand, the mid-code tap t8
* sees (R(t8->qb) 21.7k + r_e(Q2) ~10k) || (R(d->t8) 6.1k + R2b 129.5k) ~ 25.7 kOhm and node A
* r_e(Q1) || R2a ~ 8.9 kOhm (difference ~17 kOhm), but the input chopper's charge also sees
* the nodes' capacitances: chop at tt, mid codes, gave vos_uv -18, +42, +169 with l = 32, 64,
* 128 um (~7 uV per kOhm) and +0.1 with l = 42 um (doc/notes/204). Width 1 um, the width of
* every core resistor (core_res.sp)
xrrep inn ra vss rppd w=1u l=42u b=0
* 4 series pass gates, gates at vdd: the agreed slope-tree size (w=1u l=0.45u), always on
xtr1 ra vdd rb vss sg13_hv_nmos w=1u l=0.45u ng=1
xtr2 rb vdd rc vss sg13_hv_nmos w=1u l=0.45u ng=1
xtr3 rc vdd rd vss sg13_hv_nmos w=1u l=0.45u ng=1
xtr4 rd vdd ina vss sg13_hv_nmos w=1u l=0.45u ng=1

* ---- chopped input stage (drawn leaf)
xfr inp ina s f1 f2 c1 c2 l1 l2 k1 k2 p1 p1b p2 p2b p1m p1mb p2m p2mb vdd vss amp_front

* ---- tail: 10 uA, w/l = 10 x the bias reference (2u/4u at 1 uA); l=4u for r_o and matching
xmt s pbias vdd vdd sg13_hv_pmos w=20u l=4u ng=2

* ---- folding sinks: 7.5 uA each (5 uA of the pair + 2.5 uA for the cascode branch)
* w/l = 7.5 x the bias reference (2u/4u at 1 uA); long l for low flicker and gm (their
* mismatch is chopped by the output chopper)
xmn1 f1 nbias vss vss sg13_hv_nmos w=15u l=4u ng=2
xmn2 f2 nbias vss vss sg13_hv_nmos w=15u l=4u ng=2
* NMOS cascodes, 2.5 uA: w=24u l=6u (W/L 4 as in the first cut, so c1/c2 keep their level).
* They sit outside the output chopper, so their Vth mismatch is not chopped: it offsets
* V(c1) - V(c2), and each chopper edge (the make-before-break overlap shorts c1 to c2, and f1/f2
* swap between them) turns it into an input offset of ~33 uV per mV (amp_ol study, tt). Area
* 144 um^2: sigma(Vth) 0.58 mV a device (4u x 1u gave 3.5 mV: a 125 uV sigma residual,
* doc/notes/204-cascode-mismatch-residual.md)
xmc1 y ncas c1 vss sg13_hv_nmos w=24u l=6u ng=2
xmc2 x ncas c2 vss sg13_hv_nmos w=24u l=6u ng=2

* ---- PMOS loads (mirror with the gates at the diode-side cascode drain y), 2.5 uA each
* w=4u l=4u: strong inversion (Vov ~ 0.35 V) so their mismatch current is small before it is
* chopped; Vsd 0.56 V at tt, 0.43 V at slow_cold (pcas sets it)
xml1 l1 y vdd vdd sg13_hv_pmos w=4u l=4u ng=1
xml2 l2 y vdd vdd sg13_hv_pmos w=4u l=4u ng=1
* PMOS cascodes, gate pcas (vdd-referenced): w=32u l=4u (W/L 8 as in the first cut: near weak
* inversion, low Vsg). Outside the load chopper, like the NMOS cascodes: ~18 uV of residual per
* mV of their Vth mismatch; area 128 um^2 gives sigma(Vth) 0.40 mV a device (8u x 1u: 1.6 mV)
xmk1 y pcas k1 vdd sg13_hv_pmos w=32u l=4u ng=2
xmk2 x pcas k2 vdd sg13_hv_pmos w=32u l=4u ng=2

* ---- second stage: PMOS common source, 8 uA
* w=4u l=1u: Vsg ~ 1.0 V at 8 uA keeps x >= 0.18 V below the PMOS cascodes' sources at fast_hot
* (x is the first stage's output); gm ~ 80 uS puts the
* output pole (vg: mirror gates ~1 pF) well above the loop crossover
xmo vg x vdd vdd sg13_hv_pmos w=4u l=1u ng=1
* cascoded NMOS sink, 8 uA: w/l = 8 x the bias reference; cascode w=8u l=1u (gm*ro >= 60,
* so that the sink does not pull vg away from vdd: supply rejection)
xmoc vg ncas os vss sg13_hv_nmos w=8u l=1u ng=1
xmos os nbias vss vss sg13_hv_nmos w=16u l=4u ng=2

* ---- Miller compensation x -> Rz -> Cc -> vg
* Cc: cap_cmim 110u x 110u = 18 pF (<= 20 pF, DR10): crossover 98 kHz, under f_ch/5 at 500 kHz
xcc xz vg cap_cmim w=110u l=110u
* Rz: rppd w=1u l=80u = 20.9 kOhm, above 1/gm of the second stage: moves the RHP zero to the
* left half plane
xrz x xz vss rppd w=1u l=80u b=0

* ---- enable: en low pulls vg (mirror off) and x (second stage off) to vdd
* w=1u l=0.45u: switches, no current when on
xen1 vg en vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xen2 x en vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1

* ---- estimated wire loads
* x and y lie outside amp_front, and s is the route from the tail to it, so all three stay
* when amp_front is simulated from its layout.
xcw_x x vss cparasitic c=10f
xcw_y y vss cparasitic c=10f
xcw_s s vss cparasitic c=5f
.ends amp
