# 104: the rppd mismatch draws centre on 1, not 0

**Seen** (design review, minor item). resistors_mod_mismatch.lib sets, on every rppd instance,
`nsmm_rsh = nsmm_w = nsmm_l = gauss(1, 1, 1)` ("number of standard deviations") with
`sw_mman = 1`. ngspice's gauss(nom, rvar, sigma) is nom·(1 + rvar·N(0,1)/sigma): 1 + N(0,1).

**Measured.** 150 separate rppd instances of each size in one run, three mismatch samples at tt
(`signoff sim ... --samples 3`), against the nominal run:

| instance | nominal | mean of draws | shift | spread (σ) |
|---|---|---|---|---|
| w = 1 µm, l = 5.4 µm (the unit) | 1457.4 Ω | 1463.0–1464.5 Ω | +0.44 % | 0.74 % |
| w = 1 µm, l = 125.7 µm (long body) | 32364 Ω | 32379–32381 Ω | +0.05 % | 0.17 % |

The mean moves by ≈ 0.6 of the spread, far beyond the standard error of a 150-draw mean
(σ/12): the draws centre on 1, so every instance carries a systematic +1σ in each of rsh, w and l
on top of its random part.

**Consequence and fix.** Ratios of identical units (the level step, the tap steps) are untouched.
Ratios between a unit and a long body shift by ≈ 0.4 %: R1(8) by ≈ 0.1 % against R2 (≈ 1 ppm/°C
of slope), the level step against R_base by 0.4 % (0.06 mV at the end codes). Both are inside
what the trim measures. The design does not compensate a model artefact; mismatch samples carry
this bias, and the nominal and corner runs do not.
