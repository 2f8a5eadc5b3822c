* level_dac: level trim string and tap tree
.subckt level_dac out lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 tap vdd vss
* Every resistor is rppd w = 1 um, the core's one width, so R_tap/R2 is a ratio. Keep the
* lengths and counts equal to those of trim/design.py.
* R_base: b0 -> vss, 4 long bodies as in R2 (125.7 um, matched to the core's R2 bodies) and one
* of 59.25 um: 144.75 kOhm, which puts mid code 32 at 0.600 V
* R_tap(32)/(2 R2) = 148.75k/258.9k = 0.5745, so vref = 0.5745 x 1.044 V = 0.600 V at mid codes.
xrb1 b0  rb1 vss rppd w=1u l=125.7u b=0
xrb2 rb1 rb2 vss rppd w=1u l=125.7u b=0
xrb3 rb2 rb3 vss rppd w=1u l=125.7u b=0
xrb4 rb3 rb4 vss rppd w=1u l=125.7u b=0
xrb5 rb4 vss vss rppd w=1u l=59.25u b=0
* the 64-unit string b0..b64 (b64 = out): unit 5.4 um, the core's tap unit (ends 5 % of it)
* V(out) = I_out x 152.7 kOhm ~ 0.61 V, far below the ~1.0 V that the mirror allows at 3.0 V.
xru0 b0 b1 vss rppd w=1u l=5.4u b=0
xru1 b1 b2 vss rppd w=1u l=5.4u b=0
xru2 b2 b3 vss rppd w=1u l=5.4u b=0
xru3 b3 b4 vss rppd w=1u l=5.4u b=0
xru4 b4 b5 vss rppd w=1u l=5.4u b=0
xru5 b5 b6 vss rppd w=1u l=5.4u b=0
xru6 b6 b7 vss rppd w=1u l=5.4u b=0
xru7 b7 b8 vss rppd w=1u l=5.4u b=0
xru8 b8 b9 vss rppd w=1u l=5.4u b=0
xru9 b9 b10 vss rppd w=1u l=5.4u b=0
xru10 b10 b11 vss rppd w=1u l=5.4u b=0
xru11 b11 b12 vss rppd w=1u l=5.4u b=0
xru12 b12 b13 vss rppd w=1u l=5.4u b=0
xru13 b13 b14 vss rppd w=1u l=5.4u b=0
xru14 b14 b15 vss rppd w=1u l=5.4u b=0
xru15 b15 b16 vss rppd w=1u l=5.4u b=0
xru16 b16 b17 vss rppd w=1u l=5.4u b=0
xru17 b17 b18 vss rppd w=1u l=5.4u b=0
xru18 b18 b19 vss rppd w=1u l=5.4u b=0
xru19 b19 b20 vss rppd w=1u l=5.4u b=0
xru20 b20 b21 vss rppd w=1u l=5.4u b=0
xru21 b21 b22 vss rppd w=1u l=5.4u b=0
xru22 b22 b23 vss rppd w=1u l=5.4u b=0
xru23 b23 b24 vss rppd w=1u l=5.4u b=0
xru24 b24 b25 vss rppd w=1u l=5.4u b=0
xru25 b25 b26 vss rppd w=1u l=5.4u b=0
xru26 b26 b27 vss rppd w=1u l=5.4u b=0
xru27 b27 b28 vss rppd w=1u l=5.4u b=0
xru28 b28 b29 vss rppd w=1u l=5.4u b=0
xru29 b29 b30 vss rppd w=1u l=5.4u b=0
xru30 b30 b31 vss rppd w=1u l=5.4u b=0
xru31 b31 b32 vss rppd w=1u l=5.4u b=0
xru32 b32 b33 vss rppd w=1u l=5.4u b=0
xru33 b33 b34 vss rppd w=1u l=5.4u b=0
xru34 b34 b35 vss rppd w=1u l=5.4u b=0
xru35 b35 b36 vss rppd w=1u l=5.4u b=0
xru36 b36 b37 vss rppd w=1u l=5.4u b=0
xru37 b37 b38 vss rppd w=1u l=5.4u b=0
xru38 b38 b39 vss rppd w=1u l=5.4u b=0
xru39 b39 b40 vss rppd w=1u l=5.4u b=0
xru40 b40 b41 vss rppd w=1u l=5.4u b=0
xru41 b41 b42 vss rppd w=1u l=5.4u b=0
xru42 b42 b43 vss rppd w=1u l=5.4u b=0
xru43 b43 b44 vss rppd w=1u l=5.4u b=0
xru44 b44 b45 vss rppd w=1u l=5.4u b=0
xru45 b45 b46 vss rppd w=1u l=5.4u b=0
xru46 b46 b47 vss rppd w=1u l=5.4u b=0
xru47 b47 b48 vss rppd w=1u l=5.4u b=0
xru48 b48 b49 vss rppd w=1u l=5.4u b=0
xru49 b49 b50 vss rppd w=1u l=5.4u b=0
xru50 b50 b51 vss rppd w=1u l=5.4u b=0
xru51 b51 b52 vss rppd w=1u l=5.4u b=0
xru52 b52 b53 vss rppd w=1u l=5.4u b=0
xru53 b53 b54 vss rppd w=1u l=5.4u b=0
xru54 b54 b55 vss rppd w=1u l=5.4u b=0
xru55 b55 b56 vss rppd w=1u l=5.4u b=0
xru56 b56 b57 vss rppd w=1u l=5.4u b=0
xru57 b57 b58 vss rppd w=1u l=5.4u b=0
xru58 b58 b59 vss rppd w=1u l=5.4u b=0
xru59 b59 b60 vss rppd w=1u l=5.4u b=0
xru60 b60 b61 vss rppd w=1u l=5.4u b=0
xru61 b61 b62 vss rppd w=1u l=5.4u b=0
xru62 b62 b63 vss rppd w=1u l=5.4u b=0
xru63 b63 out vss rppd w=1u l=5.4u b=0
* the shunt: 6 units in series across the string (out -> b0): the string keeps 6/70 of I_out
* A 124.9 Ohm step would be a 0.2 um piece, mostly ends, so the taps step by R_u*6/70 of
* identical units instead: 0.50 mV at 4.0 uA at every corner and temperature.
xrh1 out h1 vss rppd w=1u l=5.4u b=0
xrh2 h1 h2 vss rppd w=1u l=5.4u b=0
xrh3 h2 h3 vss rppd w=1u l=5.4u b=0
xrh4 h3 h4 vss rppd w=1u l=5.4u b=0
xrh5 h4 h5 vss rppd w=1u l=5.4u b=0
xrh6 h5 b0 vss rppd w=1u l=5.4u b=0
* code inverters: static, each drives <= 32 pass-gate gates; PMOS twice as wide for balanced
* edges; no DC current once settled
xinv0n lvl0b lvl0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xinv0p lvl0b lvl0 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xinv1n lvl1b lvl1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xinv1p lvl1b lvl1 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xinv2n lvl2b lvl2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xinv2p lvl2b lvl2 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xinv3n lvl3b lvl3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xinv3p lvl3b lvl3 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xinv4n lvl4b lvl4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xinv4p lvl4b lvl4 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xinv5n lvl5b lvl5 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xinv5p lvl5b lvl5 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
* tree level 0: bit lvl0 takes the odd (high) or even input of each pair
* pass gates w=1u l=0.45u as in slope_sel: ~3 kOhm on at 0.6 V, and ~0.34 um^2 junctions leak
* only fA-pA at fast_hot
xm0_0 n1_0 lvl0b b0 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_1 n1_0 lvl0 b1 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_2 n1_1 lvl0b b2 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_3 n1_1 lvl0 b3 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_4 n1_2 lvl0b b4 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_5 n1_2 lvl0 b5 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_6 n1_3 lvl0b b6 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_7 n1_3 lvl0 b7 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_8 n1_4 lvl0b b8 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_9 n1_4 lvl0 b9 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_10 n1_5 lvl0b b10 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_11 n1_5 lvl0 b11 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_12 n1_6 lvl0b b12 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_13 n1_6 lvl0 b13 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_14 n1_7 lvl0b b14 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_15 n1_7 lvl0 b15 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_16 n1_8 lvl0b b16 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_17 n1_8 lvl0 b17 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_18 n1_9 lvl0b b18 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_19 n1_9 lvl0 b19 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_20 n1_10 lvl0b b20 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_21 n1_10 lvl0 b21 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_22 n1_11 lvl0b b22 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_23 n1_11 lvl0 b23 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_24 n1_12 lvl0b b24 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_25 n1_12 lvl0 b25 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_26 n1_13 lvl0b b26 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_27 n1_13 lvl0 b27 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_28 n1_14 lvl0b b28 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_29 n1_14 lvl0 b29 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_30 n1_15 lvl0b b30 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_31 n1_15 lvl0 b31 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_32 n1_16 lvl0b b32 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_33 n1_16 lvl0 b33 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_34 n1_17 lvl0b b34 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_35 n1_17 lvl0 b35 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_36 n1_18 lvl0b b36 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_37 n1_18 lvl0 b37 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_38 n1_19 lvl0b b38 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_39 n1_19 lvl0 b39 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_40 n1_20 lvl0b b40 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_41 n1_20 lvl0 b41 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_42 n1_21 lvl0b b42 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_43 n1_21 lvl0 b43 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_44 n1_22 lvl0b b44 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_45 n1_22 lvl0 b45 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_46 n1_23 lvl0b b46 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_47 n1_23 lvl0 b47 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_48 n1_24 lvl0b b48 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_49 n1_24 lvl0 b49 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_50 n1_25 lvl0b b50 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_51 n1_25 lvl0 b51 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_52 n1_26 lvl0b b52 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_53 n1_26 lvl0 b53 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_54 n1_27 lvl0b b54 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_55 n1_27 lvl0 b55 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_56 n1_28 lvl0b b56 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_57 n1_28 lvl0 b57 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_58 n1_29 lvl0b b58 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_59 n1_29 lvl0 b59 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_60 n1_30 lvl0b b60 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_61 n1_30 lvl0 b61 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_62 n1_31 lvl0b b62 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm0_63 n1_31 lvl0 b63 vss sg13_hv_nmos w=1u l=0.45u ng=1
* tree level 1: bit lvl1, pass gates as level 0
xm1_0 n2_0 lvl1b n1_0 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_1 n2_0 lvl1 n1_1 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_2 n2_1 lvl1b n1_2 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_3 n2_1 lvl1 n1_3 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_4 n2_2 lvl1b n1_4 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_5 n2_2 lvl1 n1_5 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_6 n2_3 lvl1b n1_6 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_7 n2_3 lvl1 n1_7 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_8 n2_4 lvl1b n1_8 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_9 n2_4 lvl1 n1_9 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_10 n2_5 lvl1b n1_10 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_11 n2_5 lvl1 n1_11 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_12 n2_6 lvl1b n1_12 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_13 n2_6 lvl1 n1_13 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_14 n2_7 lvl1b n1_14 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_15 n2_7 lvl1 n1_15 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_16 n2_8 lvl1b n1_16 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_17 n2_8 lvl1 n1_17 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_18 n2_9 lvl1b n1_18 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_19 n2_9 lvl1 n1_19 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_20 n2_10 lvl1b n1_20 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_21 n2_10 lvl1 n1_21 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_22 n2_11 lvl1b n1_22 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_23 n2_11 lvl1 n1_23 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_24 n2_12 lvl1b n1_24 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_25 n2_12 lvl1 n1_25 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_26 n2_13 lvl1b n1_26 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_27 n2_13 lvl1 n1_27 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_28 n2_14 lvl1b n1_28 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_29 n2_14 lvl1 n1_29 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_30 n2_15 lvl1b n1_30 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm1_31 n2_15 lvl1 n1_31 vss sg13_hv_nmos w=1u l=0.45u ng=1
* tree level 2: bit lvl2, pass gates as level 0
xm2_0 n3_0 lvl2b n2_0 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm2_1 n3_0 lvl2 n2_1 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm2_2 n3_1 lvl2b n2_2 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm2_3 n3_1 lvl2 n2_3 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm2_4 n3_2 lvl2b n2_4 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm2_5 n3_2 lvl2 n2_5 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm2_6 n3_3 lvl2b n2_6 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm2_7 n3_3 lvl2 n2_7 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm2_8 n3_4 lvl2b n2_8 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm2_9 n3_4 lvl2 n2_9 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm2_10 n3_5 lvl2b n2_10 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm2_11 n3_5 lvl2 n2_11 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm2_12 n3_6 lvl2b n2_12 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm2_13 n3_6 lvl2 n2_13 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm2_14 n3_7 lvl2b n2_14 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm2_15 n3_7 lvl2 n2_15 vss sg13_hv_nmos w=1u l=0.45u ng=1
* tree level 3: bit lvl3, pass gates as level 0
xm3_0 n4_0 lvl3b n3_0 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm3_1 n4_0 lvl3 n3_1 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm3_2 n4_1 lvl3b n3_2 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm3_3 n4_1 lvl3 n3_3 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm3_4 n4_2 lvl3b n3_4 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm3_5 n4_2 lvl3 n3_5 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm3_6 n4_3 lvl3b n3_6 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm3_7 n4_3 lvl3 n3_7 vss sg13_hv_nmos w=1u l=0.45u ng=1
* tree level 4: bit lvl4, pass gates as level 0
xm4_0 n5_0 lvl4b n4_0 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm4_1 n5_0 lvl4 n4_1 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm4_2 n5_1 lvl4b n4_2 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm4_3 n5_1 lvl4 n4_3 vss sg13_hv_nmos w=1u l=0.45u ng=1
* tree level 5: bit lvl5, pass gates as level 0
xm5_0 tap lvl5b n5_0 vss sg13_hv_nmos w=1u l=0.45u ng=1
xm5_1 tap lvl5 n5_1 vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends level_dac
