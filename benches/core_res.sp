core_res: resistor ratios of the drawn core
.include ../circuits/core_res.sp
* feed a and d with the core's branch current; vqb holds qb at 0 V and reads the R1 string
vdd vdd 0 {vdd}
ia vdd a dc 8u
id vdd d dc 8u
vqb qb 0 dc 0
xdut a d qb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 core_res
.control
save v(a) v(d) v(t7) v(t8) v(t9) i(vqb)
op
let ir1 = i(vqb)
if ir1 < 1n
  echo "core_res bench: no current down the R1 string"
  quit 1
end
* take the ratios (design at 27 C: R1(8) 21.66 kOhm, R2/R1(8) 5.977)
let r2a = v(a) / 8u
let r2b = v(d) / (8u - ir1)
let r1mid = v(t8) / ir1
let r2 = (r2a + r2b) / 2
let r2_r1_mid = r2 / r1mid
let r2_match_pct = 100 * (r2a - r2b) / r2
let r2a_kohm = r2a / 1e3
let r2b_kohm = r2b / 1e3
let r1_mid_kohm = r1mid / 1e3
let r_step_ohm = (v(t7) - v(t9)) / 2 / ir1
echo "r2_r1_mid = $&r2_r1_mid"
echo "r2_match_pct = $&r2_match_pct"
echo "r2a_kohm = $&r2a_kohm"
echo "r2b_kohm = $&r2b_kohm"
echo "r1_mid_kohm = $&r1_mid_kohm"
echo "r_step_ohm = $&r_step_ohm"
.endc
.end
