* slope_sel: slope trim tap selector
.subckt slope_sel t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 slp3 slp2 slp1 slp0 sense vdd vss
* code inverters: static, drive only pass-gate gates (<= 16 x ~1.5 fF): minimum-length-class HV
* devices, PMOS twice as wide to roughly balance the edges; no DC current once settled
xinv0n slp0b slp0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xinv0p slp0b slp0 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xinv1n slp1b slp1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xinv1p slp1b slp1 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xinv2n slp2b slp2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xinv2p slp2b slp2 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xinv3n slp3b slp3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xinv3p slp3b slp3 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
* The tree carries no DC, since sense drives a gate, so its ~12 kOhm never enters R1. The
* amplifier's A input holds a replica of its four series switches.
* pass gates w=1u l=0.45u: ~3 kOhm at Vgs ~ 2.3 V, and ~0.34 um^2 junctions leak only fA-pA at
* fast_hot
* level 0: bit slp0 picks the odd (slp0 high) or even input of each pair; pass gate w=1u l=0.45u (agreed size)
xm0_0 s1_0 slp0b t0 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_1 s1_0 slp0 t1 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_2 s1_1 slp0b t2 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_3 s1_1 slp0 t3 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_4 s1_2 slp0b t4 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_5 s1_2 slp0 t5 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_6 s1_3 slp0b t6 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_7 s1_3 slp0 t7 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_8 s1_4 slp0b t8 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_9 s1_4 slp0 t9 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_10 s1_5 slp0b t10 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_11 s1_5 slp0 t11 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_12 s1_6 slp0b t12 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_13 s1_6 slp0 t13 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_14 s1_7 slp0b t14 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_15 s1_7 slp0 t15 vss sg13_hv_nmos w=1u l=0.45u ng=1
* level 1: bit slp1 picks the odd (slp1 high) or even input of each pair; pass gate w=1u l=0.45u (agreed size)
xm1_0 s2_0 slp1b s1_0 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_1 s2_0 slp1 s1_1 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_2 s2_1 slp1b s1_2 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_3 s2_1 slp1 s1_3 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_4 s2_2 slp1b s1_4 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_5 s2_2 slp1 s1_5 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_6 s2_3 slp1b s1_6 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_7 s2_3 slp1 s1_7 vss sg13_hv_nmos w=1u l=0.45u ng=1
* level 2: bit slp2 picks the odd (slp2 high) or even input of each pair; pass gate w=1u l=0.45u (agreed size)
xm2_0 s3_0 slp2b s2_0 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm2_1 s3_0 slp2 s2_1 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm2_2 s3_1 slp2b s2_2 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm2_3 s3_1 slp2 s2_3 vss sg13_hv_nmos w=1u l=0.45u ng=1
* level 3: bit slp3 picks the odd (slp3 high) or even input of each pair; pass gate w=1u l=0.45u (agreed size)
xm3_0 sense slp3b s3_0 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm3_1 sense slp3 s3_1 vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends slope_sel
