* mirror: cascoded PMOS current mirror of bgr. Gate vg from the amplifier; cascode gate vcp
* (vdd-referenced, from bias). Five identical units, each its own instances (no m: every
* matched device draws its own mismatch): A branch 2 units, B branch 2 units, output branch
* 1 unit. I_A = I_B ~ 8 uA, I_out = I_A/2 ~ 4 uA at tt.
* Each unit: rppd source degeneration (50 kOhm, 0.2 V at 4 uA) -> mirror PMOS -> cascode PMOS.
* The degeneration cuts the mirror's transconductance to ~1/(R + 1/gm) (lets Cc stay <= 20 pF,
* DR10), makes the unit currents ratios of resistors as much as of thresholds (matching)
* and lowers the current's sensitivity to vg (supply rejection).
* The degeneration resistors are drawn over an n-well tied to vdd (their bulk terminal).
* en low: vg pulled to vdd here as well as in the amplifier; vcp is at vdd from bias: off.
.subckt mirror vg vcp a d out en vdd

* unit: rppd w=1u l=192u = 50 kOhm (260 Ohm/sq + 2 x 35 Ohm ends), 0.2 V at 4 uA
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
