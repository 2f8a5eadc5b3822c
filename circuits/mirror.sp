* mirror: cascoded PMOS current mirror
.subckt mirror vg vcp a d out en vdd

* five identical units, each its own instances (no m), so every matched device draws its own
* mismatch: I_A = I_B ~ 8 uA, I_out = I_A/2 ~ 4 uA at tt
* unit: rppd w=1u l=192u = 50 kOhm (260 Ohm/sq + 2 x 35 Ohm ends), 0.2 V at 4 uA
* The degeneration lowers the mirror's transconductance (Cc stays <= 20 pF, DR10), makes the
* unit currents ratios of resistors as much as of thresholds, and lowers their sensitivity to
* vg. Its bulk terminal is an n-well on vdd under the resistor.
* mirror PMOS w=8u l=4u: Vsg ~ 1.05 V at 4 uA, W*L = 32 um^2 (sigma Vth ~ 0.8 mV), long l for r_o
* cascode PMOS w=8u l=1u: gate vcp, keeps the mirror drain fixed while a, d, out move
* -- A branch (node a), units 1 and 2
xra1 vdd sa1 vdd rppd w=1u l=192u b=0
xma1 ma1 vg sa1 vdd sg13_hv_pmos w=8u l=4u ng=1
xca1 a vcp ma1 vdd sg13_hv_pmos w=8u l=1u ng=1
xra2 vdd sa2 vdd rppd w=1u l=192u b=0
xma2 ma2 vg sa2 vdd sg13_hv_pmos w=8u l=4u ng=1
xca2 a vcp ma2 vdd sg13_hv_pmos w=8u l=1u ng=1
* -- B branch (node d), units 3 and 4
xrb1 vdd sb1 vdd rppd w=1u l=192u b=0
xmb1 mb1 vg sb1 vdd sg13_hv_pmos w=8u l=4u ng=1
xcb1 d vcp mb1 vdd sg13_hv_pmos w=8u l=1u ng=1
xrb2 vdd sb2 vdd rppd w=1u l=192u b=0
xmb2 mb2 vg sb2 vdd sg13_hv_pmos w=8u l=4u ng=1
xcb2 d vcp mb2 vdd sg13_hv_pmos w=8u l=1u ng=1
* -- output branch (node out), unit 5
xro1 vdd so1 vdd rppd w=1u l=192u b=0
xmo1 mo1 vg so1 vdd sg13_hv_pmos w=8u l=4u ng=1
xco1 out vcp mo1 vdd sg13_hv_pmos w=8u l=1u ng=1

* en low: vg to vdd (w=1u l=0.45u switch, no current when on)
xen vg en vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
.ends mirror
