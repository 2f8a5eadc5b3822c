# 102: V_BE slope −1.32 mV/K, not −1.22: the plan's figure is at a PTAT current

**Seen.** The first V_BE(T) bench (benches/vbe.sp, tt) gave dV_BE/dT = −1315 µV/K at a
constant 2.7 µA, and R2/R1 = 6.83 for zero slope, against the plan's −1.22 mV/K and 6.3.

**Cause.** In the closed core Q1's current is PTAT (I_Q1 = (1 + x)·ΔV_BE/R1), and a PTAT
current adds NF·V_T/T ≈ +88 µV/K to dV_BE/dT. The plan's −1.22 mV/K is that case. The kit's
TNF (1.5e-4/K) also matters: NF grows with T, which adds ≈ +0.10 mV/K to the constant-current
slope and +8 µV/K to dΔV_BE/dT (so ΔV_BE's slope is 192.6 µV/K, not k/q·ln 8 = 179 µV/K).
A model without TNF is 0.1 mV/K steeper than the kit and puts the mid-code slope ≈ −170 ppm/°C
off.

**Fix.** The bench prints both: `dvbe_dt_uv` (constant current) and `dvbe_dt_ptat_uv` (from
dV_BE/dln I, measured at +10 % current), and `r2_r1_zero` / `r2_r1_zero_ptat`. The core is
sized with the PTAT figures (R2/R1_eff = 6.24–6.37), and the core model used to size the taps
includes TNF.

| corner | dvbe_dt_uv | dvbe_dt_ptat_uv | ddvbe_dt_uv | r2_r1_zero | r2_r1_zero_ptat |
|---|---|---|---|---|---|
| tt | −1315.3 | −1226.8 | 192.61 | 6.829 | 6.369 |
| slow_cold | −1287.8 | −1199.1 | 192.60 | 6.686 | 6.226 |
| fast_hot | −1336.5 | −1248.1 | 192.62 | 6.939 | 6.479 |
