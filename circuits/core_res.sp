* core_res: resistors of the Banba core
.subckt core_res a d qb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss
* Every resistor is rppd of one width (w = 1 um), so each figure of the core is a ratio. Keep the
* lengths and counts equal to those of trim/design.py.
* R2a: a -> vss, 4 long bodies of 125.7 um (32.4 kOhm each; ends 0.2 %), 129.5 kOhm in all,
* 4 bodies so that R2a and R2b interdigitate
* Zero slope needs I_Q1 R2 = 0.352 V (benches/vbe.sp at tt: dV_BE/dT -1.227 mV/K at a PTAT
* current, dDeltaV_BE/dT +0.193 mV/K), so I_Q1 = 2.72 uA, V_BE1/R2 = 5.34 uA, 8.06 uA a branch.
xr2a1 a   ra1 vss rppd w=1u l=125.7u b=0
xr2a2 ra1 ra2 vss rppd w=1u l=125.7u b=0
xr2a3 ra2 ra3 vss rppd w=1u l=125.7u b=0
xr2a4 ra3 vss vss rppd w=1u l=125.7u b=0
* R2b: d -> vss, the same four bodies (matched to R2a)
xr2b1 d   rb1 vss rppd w=1u l=125.7u b=0
xr2b2 rb1 rb2 vss rppd w=1u l=125.7u b=0
xr2b3 rb2 rb3 vss rppd w=1u l=125.7u b=0
xr2b4 rb3 vss vss rppd w=1u l=125.7u b=0
* R_top: d -> t0, one unit (1457 Ohm): keeps d and t0 distinct nodes, part of R(d -> t)
xrtop d t0 vss rppd w=1u l=5.4u b=0
* section A, t0..t5: 5 units tapped, shunted by 3 units -> R_u*3/8 = 547 Ohm a code (unit 5.4 um,
* 1457 Ohm, ends 5 %: the level DAC's unit too)
* rppd ends (35 Ohm*um/w each, TC -950 ppm/K against the body's +170) make short pieces inexact.
* A step below one unit is therefore a shunted string of identical units, exact at every corner
* and temperature.
xra1 t0 t1 vss rppd w=1u l=5.4u b=0
xra2 t1 t2 vss rppd w=1u l=5.4u b=0
xra3 t2 t3 vss rppd w=1u l=5.4u b=0
xra4 t3 t4 vss rppd w=1u l=5.4u b=0
xra5 t4 t5 vss rppd w=1u l=5.4u b=0
xsa1 t0 sa1 vss rppd w=1u l=5.4u b=0
xsa2 sa1 sa2 vss rppd w=1u l=5.4u b=0
xsa3 sa2 t5 vss rppd w=1u l=5.4u b=0
* section B, t5..t15: 10 units tapped, shunted by 5 units -> R_u/3 = 486 Ohm a code (finer where
* R1 is small, so that the steps stay 33-40 ppm/C and span -272..+262 ppm/C by the core model of
* trim/design.py; a higher code is more PTAT)
xrb1 t5 t6 vss rppd w=1u l=5.4u b=0
xrb2 t6 t7 vss rppd w=1u l=5.4u b=0
xrb3 t7 t8 vss rppd w=1u l=5.4u b=0
xrb4 t8 t9 vss rppd w=1u l=5.4u b=0
xrb5 t9 t10 vss rppd w=1u l=5.4u b=0
xrb6 t10 t11 vss rppd w=1u l=5.4u b=0
xrb7 t11 t12 vss rppd w=1u l=5.4u b=0
xrb8 t12 t13 vss rppd w=1u l=5.4u b=0
xrb9 t13 t14 vss rppd w=1u l=5.4u b=0
xrb10 t14 t15 vss rppd w=1u l=5.4u b=0
xsb1 t5 sb1 vss rppd w=1u l=5.4u b=0
xsb2 sb1 sb2 vss rppd w=1u l=5.4u b=0
xsb3 sb2 sb3 vss rppd w=1u l=5.4u b=0
xsb4 sb3 sb4 vss rppd w=1u l=5.4u b=0
xsb5 sb4 t15 vss rppd w=1u l=5.4u b=0
* R_bot: t15 -> qb, one body of 70.8 um (18.26 kOhm): the bulk of R1, sized for zero slope
* at mid code (R1(8) = R_bot + 7 steps = 21.66 kOhm)
* R2b at d draws I_Q2 R(d -> t8)/R2 more (R(d -> t8) = 5.65 kOhm), so I_Q1 = 1.044 I_Q2 and
* DeltaV_BE = V_T ln(8 x 1.044). Zero slope then takes R2/R1(8) = 5.98 (6.24 with the 4.4 %).
xrbot t15 qb vss rppd w=1u l=70.8u b=0
.ends core_res
