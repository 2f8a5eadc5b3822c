* vbe: V_BE(T) of the core's HBTs (DR1)
.include ../circuits/hbt_array.sp
vdd vdd 0 {vdd}
* the array under test: Q1 at qa, 8x at qb, each at the core's 2.7 uA
xq qa qb 0 hbt_array
iq1 0 qa dc 2.7u
iq2 0 qb dc 2.7u
* one more unit at +10 % current, for dV_BE/dln(I) and so the slope at a PTAT current
xqp qp qp 0 0 npn13G2 Nx=1 selft=0
iqp 0 qp dc 2.97u
* resistor-fed unit: {vdd} through 1 MOhm of rppd (w=1u, l=3.85 mm as one body)
xrf vdd qr 0 rppd w=1u l=3850u b=0
xqr qr qr 0 0 npn13G2 Nx=1 selft=0
.options savecurrents=0
.control
save v(qa) v(qb) v(qp) v(qr)
dc temp -40 105 1
let vbe1 = v(qa)
let dvbe = v(qa) - v(qb)
* the sweep's temperature, rebuilt (the scale vector's name is not portable)
let t = vector(length(vbe1)) - 40
let dv1 = deriv(vbe1)
let ddv = deriv(dvbe)
let slope_i = (v(qp) - v(qa)) / ln(1.1)
* at a PTAT current I ~ T: dV_BE/dT gains dV_BE/dln(I) / T
let dv1p = dv1 + slope_i / (t + 273.15)
* the sweep runs in 1 K steps from -40 C: index 67 is 27 C, 0 is -40 C, 145 is 105 C
let i27 = 67
let vbe27 = vbe1[i27]
let vbem40 = vbe1[0]
let vbe105 = vbe1[145]
let dvbe27 = dvbe[i27]
let s1 = dv1[i27]
let s1p = dv1p[i27]
let s2 = ddv[i27]
let vr27 = v(qr)[i27]
if length(vbe1) <> 146
  echo "vbe bench: wrong sweep length"
  quit 1
end
if t[i27] <> 27
  echo "vbe bench: index 67 is not 27 C"
  quit 1
end
let vbe27_mv = vbe27 * 1e3
let dvbe_dt_uv = s1 * 1e6
let dvbe_dt_ptat_uv = s1p * 1e6
let dvbe27_mv = dvbe27 * 1e3
let ddvbe_dt_uv = s2 * 1e6
* R2/R1 for zero first-order slope of V_BE1/R2 + DeltaV_BE/R1, at constant and at PTAT current
let r2_r1_zero = -s1 / s2
let r2_r1_zero_ptat = -s1p / s2
let vbg_mv = (vbe27 + r2_r1_zero_ptat * dvbe27) * 1e3
echo "vbe27_mv = $&vbe27_mv"
let vbe_m40_mv = vbem40 * 1e3
let vbe_105_mv = vbe105 * 1e3
let vbe_rfed27_mv = vr27 * 1e3
echo "vbe_m40_mv = $&vbe_m40_mv"
echo "vbe_105_mv = $&vbe_105_mv"
echo "dvbe_dt_uv = $&dvbe_dt_uv"
echo "dvbe_dt_ptat_uv = $&dvbe_dt_ptat_uv"
echo "dvbe27_mv = $&dvbe27_mv"
echo "ddvbe_dt_uv = $&ddvbe_dt_uv"
echo "r2_r1_zero = $&r2_r1_zero"
echo "r2_r1_zero_ptat = $&r2_r1_zero_ptat"
echo "vbg_mv = $&vbg_mv"
echo "vbe_rfed27_mv = $&vbe_rfed27_mv"
.endc
.end
