* slope_tree: both trim selectors alone
.include ../circuits/core_res.sp
.include ../circuits/slope_sel.sp
.include ../circuits/level_dac.sp
.param b0 = 0 b1 = 0 b2 = 0 b3 = 0 b4 = 0 b5 = 0
vdd vdd 0 {vdd}
* slope side: vdd -> 324 kOhm -> d; core_res; qb -> 256 kOhm -> vss (~8 uA, V(qb) ~ 0.64 V)
xrfs vdd d 0 rppd w=1u l=1260u b=0
xr a d qb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 core_res
xrqb qb 0 0 rppd w=1u l=996u b=0
xsel t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 s3 s2 s1 s0 sense vdd 0 slope_sel
* level side: vdd -> 672 kOhm -> out (~4 uA)
xrfl vdd out 0 rppd w=1u l=2615u b=0
xdac out l5 l4 l3 l2 l1 l0 tap vdd 0 level_dac
* code sources through 1 kOhm (rppd, 3.6 um): the slope code takes bits b0..b3 and the level
* code bits b0..b5
vc0 c0 0 dc {b0*vdd}
vc1 c1 0 dc {b1*vdd}
vc2 c2 0 dc {b2*vdd}
vc3 c3 0 dc {b3*vdd}
vc4 c4 0 dc {b4*vdd}
vc5 c5 0 dc {b5*vdd}
xrc0 c0 s0 0 rppd w=1u l=3.6u b=0
xrc1 c1 s1 0 rppd w=1u l=3.6u b=0
xrc2 c2 s2 0 rppd w=1u l=3.6u b=0
xrc3 c3 s3 0 rppd w=1u l=3.6u b=0
xrd0 c0 l0 0 rppd w=1u l=3.6u b=0
xrd1 c1 l1 0 rppd w=1u l=3.6u b=0
xrd2 c2 l2 0 rppd w=1u l=3.6u b=0
xrd3 c3 l3 0 rppd w=1u l=3.6u b=0
xrd4 c4 l4 0 rppd w=1u l=3.6u b=0
xrd5 c5 l5 0 rppd w=1u l=3.6u b=0
.control
save v(sense) v(tap) v(out) v(d) v(qb) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
+ v(xdac.b0) v(xdac.b1) v(xdac.b2) v(xdac.b3) v(xdac.b4) v(xdac.b5) v(xdac.b6) v(xdac.b7)
+ v(xdac.b8) v(xdac.b9) v(xdac.b10) v(xdac.b11) v(xdac.b12) v(xdac.b13) v(xdac.b14) v(xdac.b15)
+ v(xdac.b16) v(xdac.b17) v(xdac.b18) v(xdac.b19) v(xdac.b20) v(xdac.b21) v(xdac.b22) v(xdac.b23)
+ v(xdac.b24) v(xdac.b25) v(xdac.b26) v(xdac.b27) v(xdac.b28) v(xdac.b29) v(xdac.b30) v(xdac.b31)
+ v(xdac.b32) v(xdac.b33) v(xdac.b34) v(xdac.b35) v(xdac.b36) v(xdac.b37) v(xdac.b38) v(xdac.b39)
+ v(xdac.b40) v(xdac.b41) v(xdac.b42) v(xdac.b43) v(xdac.b44) v(xdac.b45) v(xdac.b46) v(xdac.b47)
+ v(xdac.b48) v(xdac.b49) v(xdac.b50) v(xdac.b51) v(xdac.b52) v(xdac.b53) v(xdac.b54) v(xdac.b55)
+ v(xdac.b56) v(xdac.b57) v(xdac.b58) v(xdac.b59) v(xdac.b60) v(xdac.b61) v(xdac.b62) v(xdac.b63)
let serr = 0
let lerr = 0
let nrun = 0
let code = 0
* vectors set inside the loop must exist before it (a new op makes a new plot)
let vtap0 = 0
let vtap32 = 0
let vout32 = 0
let vtap63 = 0
let smr = 0
let lv = 0
let sv = 0
let ldiff = 0
let sdiff = 0
while code < 64
  let bb = code
  let k = 0
  while k < 6
    let bit = bb - 2 * floor(bb / 2)
    let bb = floor(bb / 2)
    if k = 0
      alterparam b0 = $&bit
    end
    if k = 1
      alterparam b1 = $&bit
    end
    if k = 2
      alterparam b2 = $&bit
    end
    if k = 3
      alterparam b3 = $&bit
    end
    if k = 4
      alterparam b4 = $&bit
    end
    if k = 5
      alterparam b5 = $&bit
    end
    let k = k + 1
  end
  reset
  op
  let nrun = nrun + 1
  let lv = v(xdac.b{$&code})
  let ldiff = abs(v(tap) - lv)
  if ldiff > lerr
    let lerr = ldiff
  end
  if code = 0
    let vtap0 = v(tap)
  end
  if code = 32
    let vtap32 = v(tap)
    let vout32 = v(out)
  end
  if code = 63
    let vtap63 = v(tap)
  end
  if code < 16
    let sv = v(t{$&code})
    let sdiff = abs(v(sense) - sv)
    if sdiff > serr
      let serr = sdiff
    end
    if code = 8
      let smr = (v(t8) - v(qb)) / (v(d) - v(qb))
    end
  end
  let code = code + 1
end
if nrun <> 64
  echo "slope_tree: only $&nrun operating points ran"
  quit 1
end
* print the worst tap errors and the mid ratios
* A swapped or stuck bit reads at least one step (~1 mV of slope, 0.5 mV of level). By design
* the level tap's mid ratio is 0.97383 and t8's is 0.7932 at 27 C.
let slope_err_mv = serr * 1e3
let level_err_mv = lerr * 1e3
let level_step_mv = (vtap63 - vtap0) / 63 * 1e3
let level_mid_ratio = vtap32 / vout32
echo "slope_err_mv = $&slope_err_mv"
echo "level_err_mv = $&level_err_mv"
echo "level_step_mv = $&level_step_mv"
echo "level_mid_ratio = $&level_mid_ratio"
echo "slope_mid_ratio = $&smr"
.endc
.end
