* startup: current-injection start-up of the bgr core, released on Q2 conducting (DR5).
*
* Detector: a PMOS pair compares V(d) with V(qb). With Q2 off no current flows in the R1
* string, so V(d) = V(qb); once Q2 conducts, V(d) - V(qb) = I_Q2 * R(d -> qb) (~75 mV at
* tt, ~55 mV at -40 C, ~95 mV at 105 C when running). The pair is ratioed and works in weak
* inversion, so its trip point is a built-in offset n*V_T*ln(W1/W2), PTAT like the signal
* (n ~ 2 for these thick-oxide devices, measured):
*   dead (injecting):   M1 = 9 units on d, M2 = 6 units on qb: release at n V_T ln(9/6)
*                       = 20.6 mV at 27 C (17.1 mV at -40 C, 24.5 mV at 105 C)
*   released:           M1 = 7 units (two switched out): re-arm at n V_T ln(7/6)
*                       = 7.4 mV at 27 C (6.0 mV at -40 C, 9.0 mV at 105 C)
* Offset budget (kit mismatch: PMOS A_vt 4.5 mV um, NMOS 7 mV um, per device):
*   pair: units 3u x 5u; 6 units (90 um^2) against 7 (105 um^2): 0.65 mV
*   loads: 2u x 40u (80 um^2) each, 1.1 mV as a pair, times gm_n/gm_p ~ 0.45: 0.5 mV
*   sigma ~ 0.8 mV by the kit's figures, 3 sigma ~ 2.5 mV: under half the lowest re-arm
*   threshold (6 mV at -40 C).
* Why the re-arm threshold is the one that counts: a dead core gives V(d) - V(qb) = 0. An
*   offset towards release shifts both trip points down; once it exceeds the re-arm
*   threshold, zero input lies inside the hysteresis band, and a detector that comes up
*   released stays released: the part never starts. So 3 sigma of offset must stay well
*   under the re-arm threshold at the coldest corner.
* Measured (this block alone, qb held at the running core's level, d = qb + dV swept up from
*   the dead state and back down; k crossing vdd/2; 10 mismatch seeds each; hand bench, not
*   in the project):
*     corner      release mV (mean, sigma)   re-arm mV (mean, sigma, range)
*     slow_cold   15.8, 0.57                  6.15, 0.60, 5.33 .. 6.98
*     tt          19.4, 0.58                  7.52, 0.62, 6.68 .. 8.43
*     fast_hot    23.1, 0.60                  9.00, 0.63, 8.13 .. 9.93
*   3 sigma of offset = 1.8-1.9 mV against a re-arm threshold of 6.2 mV (mean, -40 C): the
*   worst seed keeps 5.3 mV, ~10 sigma from zero input.
* The detector's output o drives an NMOS gain stage (node k = high while the core is dead)
* and an inverter (run = low while dead). While dead: a limited current (~2 uA) is injected
* into node a (the amplifier's inn: V(a) > V(sense) makes the amplifier pull vg down, the
* loop's own direction toward the operating point) and vg is pulled down by a ~2 uA sink
* (in case the amplifier is not yet biased). Both stop when the detector releases.
* Bias: long, narrow PMOS with the gate at enb (on when en is high), no reference needed:
* the trip points are ratios, not currents. After release: tail ~0.3 uA + gain stage
* ~0.3 uA. en low: enb = vdd turns the tail and the gain-stage load off; k is pulled low,
* run high: no current, no injection.
.subckt startup en a d qb vg run vdd vss

* ---- en inverter (static CMOS, no current)
xme1 enb en vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1   ; en inverter P, min. L (logic)
xme2 enb en vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1   ; en inverter N

* ---- detector tail: ~0.3 uA, long narrow PMOS, gate at enb (0 V while enabled)
xmt s enb vdd vdd sg13_hv_pmos w=0.3u l=80u ng=1    ; tail: long l sets ~0.3 uA without a reference

* ---- ratioed input pair, units w=3u l=5u (15 um^2: sigma Vth 1.2 mV a unit), weak inversion;
* 6-9 units load qb and d with ~0.5 pF each (kept small: qb sees R1 ~ 28 kOhm, doc/notes/303)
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
xmj a run vdd vdd sg13_hv_pmos w=0.3u l=15u ng=1       ; injection into a, ~2 uA with run at 0 V; off (gate at vdd): leak << 1 nA
xmv vg k vss vss sg13_hv_nmos w=0.3u l=40u ng=1       ; vg pull-down, ~2 uA with k at vdd; long l limits it

* ---- en low: k and o to vss (run = vdd): injectors and hysteresis switch off
xmo1 k enb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1   ; power-down clamp of k
xmo2 o enb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1   ; power-down clamp of o
.ends startup
