# 101: HBT self-heating turned off per instance (selft = 0)

**Seen.** The kit's npn13G2 carries a thermal network (`selft = 1` by default, RTH ≈ 11 kK/W at
Nx = 1, a thermal node per device). The project's tool notes record that ngspice's operating
point stalls on it at zero current and at −40 °C, which is where start-up and power-down
benches begin.

**Measured** (benches/vbe.sp, Q1 at 2.7 µA, the 8x branch at 2.7 µA, a copy with `selft = 1`
run beside the committed one):

| corner | V_BE1 selft=0 / 1 (mV) | ΔV_BE selft=0 / 1 (mV) | R2/R1 zero slope (PTAT) 0 / 1 |
|---|---|---|---|
| tt | 691.75 / 691.68 | 55.120 / 55.106 | 6.3693 / 6.3689 |
| slow_cold | 699.71 / 699.65 | 55.142 / 55.128 | 6.2259 / 6.2256 |

The heating is ≈ 2 µW × 11 kK/W ≈ 0.02 K in Q1 and 1/8 of that in each Q2 unit: 0.07 mV of V_BE1
and 14 µV of ΔV_BE, nearly constant over temperature, so the level trim absorbs it; the slope
figure moves by 0.006 %.

**Fix.** `selft=0` on every npn13G2 instance in circuits/hbt_array.sp (dummies too), with the
reason beside it. Nothing in the core dissipates enough for self-heating to matter, and the
stall would cost the start-up benches their operating point.
