* startup: current-injection start-up of the core (DR5)
.subckt startup en a d qb vg run vdd vss

* ---- en inverter (static CMOS, no current)
xme1 enb en vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1   ; en inverter P, min. L (logic)
xme2 enb en vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1   ; en inverter N

* ---- detector tail: ~0.3 uA, long narrow PMOS, gate at enb (0 V while enabled)
xmt s enb vdd vdd sg13_hv_pmos w=0.3u l=80u ng=1    ; tail: long l sets ~0.3 uA without a reference

* ---- ratioed input pair, units w=3u l=5u (15 um^2: sigma Vth 1.2 mV a unit), weak inversion;
* 6-9 units load qb and d with ~0.5 pF each (kept small: qb sees R1 ~ 28 kOhm, doc/notes/303)
* V(d) - V(qb) is zero while Q2 is off and I_Q2 R(d -> qb) once it conducts (~55 mV at -40 C,
* ~75 mV at tt). The unit ratio sets a PTAT trip point n V_T ln(W1/W2) with n ~ 2: release at
* 9/6 units (20.6 mV at 27 C) and re-arm at 7/6 units (7.4 mV at 27 C, 6.0 mV at -40 C).
* Keep 3 sigma of offset well under the coldest re-arm threshold. A larger offset puts zero
* input inside the hysteresis band, and a detector that comes up released never starts the part.
* The kit's figures give sigma ~ 0.8 mV (pair 0.65 mV, loads 0.5 mV). Hand runs over 10 seeds
* read a re-arm of 6.15 mV mean and 5.33 mV worst at slow_cold (release 15.8 mV), so the worst
* seed keeps 5.3 mV, about 10 sigma from zero input.
* M1: d side, 7 fixed units + 2 switched units (hysteresis)
xm1a n1 d s vdd sg13_hv_pmos w=3u l=5u ng=1    ; pair d-side unit 1 of 7 (fixed)
xm1b n1 d s vdd sg13_hv_pmos w=3u l=5u ng=1    ; pair d-side unit 2 of 7 (fixed)
xm1c n1 d s vdd sg13_hv_pmos w=3u l=5u ng=1    ; pair d-side unit 3 of 7 (fixed)
xm1d n1 d s vdd sg13_hv_pmos w=3u l=5u ng=1    ; pair d-side unit 4 of 7 (fixed)
xm1e n1 d s vdd sg13_hv_pmos w=3u l=5u ng=1    ; pair d-side unit 5 of 7 (fixed)
xm1f n1 d s vdd sg13_hv_pmos w=3u l=5u ng=1    ; pair d-side unit 6 of 7 (fixed)
xm1g n1 d s vdd sg13_hv_pmos w=3u l=5u ng=1    ; pair d-side unit 7 of 7 (fixed)
xm1h n1 d sh vdd sg13_hv_pmos w=3u l=5u ng=1   ; pair d-side switched unit 1 of 2 (dead state only)
xm1i n1 d sh vdd sg13_hv_pmos w=3u l=5u ng=1   ; pair d-side switched unit 2 of 2
xmh sh run s vdd sg13_hv_pmos w=2u l=0.45u ng=1 ; hysteresis switch: on while dead (run low); wide: no drop
* M2: qb side, 6 units
xm2a o qb s vdd sg13_hv_pmos w=3u l=5u ng=1    ; pair qb-side unit 1 of 6
xm2b o qb s vdd sg13_hv_pmos w=3u l=5u ng=1    ; pair qb-side unit 2 of 6
xm2c o qb s vdd sg13_hv_pmos w=3u l=5u ng=1    ; pair qb-side unit 3 of 6
xm2d o qb s vdd sg13_hv_pmos w=3u l=5u ng=1    ; pair qb-side unit 4 of 6
xm2e o qb s vdd sg13_hv_pmos w=3u l=5u ng=1    ; pair qb-side unit 5 of 6
xm2f o qb s vdd sg13_hv_pmos w=3u l=5u ng=1    ; pair qb-side unit 6 of 6
* NMOS mirror load, w=2u l=40u: moderate inversion, gm_n < gm_p, so its mismatch counts ~0.45x
xm3 n1 n1 vss vss sg13_hv_nmos w=2u l=40u ng=1 ; load diode (d side)
xm4 o n1 vss vss sg13_hv_nmos w=2u l=40u ng=1  ; load mirror (qb side): o high when I(M2) > I(M1)
* ---- gain stage: k high while dead (o low), low once released (o high)
xmg k o vss vss sg13_hv_nmos w=1u l=1u ng=1     ; gain stage N: o high (released) pulls k low
xml k enb vdd vdd sg13_hv_pmos w=0.3u l=80u ng=1 ; gain stage load: ~0.3 uA pull-up, long l
* ---- inverter: run low while dead
xmi1 run k vdd vdd sg13_hv_pmos w=0.6u l=2u ng=1    ; inverter P (full-swing input: no static current); l=2u softens the edge
xmi2 run k vss vss sg13_hv_nmos w=0.3u l=2u ng=1    ; inverter N

* ---- injectors (on while dead): one long PMOS / NMOS each, switched at its gate, so no
* pre-charged inner node dumps its charge into a or vg at turn-on (doc/notes/301)
* Raising a (the amplifier's inn) makes the amplifier pull vg down, the loop's own direction.
* The vg sink acts while the amplifier is not yet biased.
xmj a run vdd vdd sg13_hv_pmos w=0.3u l=15u ng=1       ; injection into a, ~2 uA with run at 0 V; off (gate at vdd): leak << 1 nA
xmv vg k vss vss sg13_hv_nmos w=0.3u l=40u ng=1       ; vg pull-down, ~2 uA with k at vdd; long l limits it

* ---- en low: k and o to vss (run = vdd): injectors and hysteresis switch off
xmo1 k enb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1   ; power-down clamp of k
xmo2 o enb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1   ; power-down clamp of o
.ends startup
