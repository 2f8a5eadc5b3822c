# Corner crossings

The locked corners pair each end of the MOS process with one end of everything else. slow_cold
is ss at 3.0 V and −40 °C with the passives and HBTs at worst case, and fast_hot is ff at 3.6 V
and 105 °C at best case. The supply and temperature ranges also allow the crossings below, where a
block can lose headroom, timing or its operating point while both locked corners pass. Each
block's shortest bench runs once at every crossing before the corners count as closed.

The crossings are not sign-off. Their configuration, `benches/crossings.toml`, lies outside
`signoff/`, so CI never runs it. It includes `signoff/bgr.toml` for the benches and rows and adds
the crossing corners, the drawn parts' benches `core_res` and `amp_front`, and copies of the three
rows of `signoff/core.toml` (`hbt_dvbe`, `r2_r1_mid`, `pump`). `signoff sim --corner` judges each
row at the corner it is given, so rows held to tt alone in sign-off (`slope_tree_codes`,
`level_tree_codes`) are judged here too.

## Crossings

Each crossing is a locked extreme with one axis moved to the other end of its range.

| Crossing | MOS | Supply | Temperature | Passives and HBTs | Why |
|---|---|---|---|---|---|
| ff_3v0_105c | ff | 3.0 V | 105 °C | bcs | fast_hot at the low supply, which leaves the mirror and the amplifier 0.6 V less headroom. |
| ss_3v6_m40c | ss | 3.6 V | −40 °C | wcs | slow_cold at the high supply, so the slowest and coldest devices see the largest gate and drain voltages. |
| ss_3v0_105c | ss | 3.0 V | 105 °C | wcs | 3.0 V is the harder supply for slow MOS at 105 °C, because the least mobility meets the least overdrive in the clock generator's edges and the amplifier's headroom. |
| ss_bcs | ss | 3.0 V | −40 °C | bcs | slow_cold with the passives and HBTs at best case, the other end from the MOS. |
| ff_wcs | ff | 3.6 V | 105 °C | wcs | fast_hot with the passives and HBTs at worst case, the other end from the MOS. |

## Benches

| Bench | Blocks | Runs at each crossing |
|---|---|---|
| vbe | hbt_array | one DC temperature sweep |
| core_res | core_res | one operating point |
| amp_front | amp_front | one 24 µs chopped transient |
| slope_tree | slope_sel, level_dac | 64 operating points |
| clkgen | clkgen | one 10 µs transient |
| psrr | bias, mirror, level_dac, out_filter, amp | operating point and .ac in each static phase |
| loop | bias, mirror, amp | operating point and .ac in each static phase |
| det | startup | two DC sweeps at each of ten seeds, as its rows are defined |
| chop | every block | one 24 µs chopped record from both static phases' mean |
| startup_held | every block | a 10 µs and a 200 µs supply ramp with clk held, then clocked |

The two chopped records of the whole circuit, chop and startup_held, run at ss_3v6_m40c and
ff_3v0_105c only. The other clocked transients (chop_at, startup, enable, trim) and noise are not
run at the crossings because they cost minutes to tens of minutes a run.

Every whole-circuit bench starts its static solutions from the hint of its own crossing, which
the fixture picks by supply, resistor corner and temperature (`benches/hint.py`), and prints
the hint it took. `det` still holds qb by supply alone, at 0.733 V below 3.15 V and at 0.518 V
above 3.45 V (the running core's level at slow_cold and fast_hot).

## Running

You run every crossing and rewrite this page with

    make crossings CROSSINGS_OUT=build/crossings

It calls `signoff sim benches/crossings.toml` once a crossing for the nominal benches
(`--samples 0`) and once for det (`--samples 10`), then once at each of the two crossings for the
chopped records, each into its own folder under `CROSSINGS_OUT`, and then
`python3 doc/crossings.py`. A bench that stops, prints no value or leaves a row unmeasured is
written as failed, never left out.

## Results

Figures from `make crossings CROSSINGS_OUT=build/crossings` at revision 3b9197e
(tracked files at the run's start). hbt_array, core_res and amp_front are simulated from their
extracted layout, as `signoff/bgr.toml` lists them, and the other blocks from their schematics. The page was written by
`python3 doc/crossings.py build/crossings --corners ff_3v0_105c ss_3v6_m40c ss_3v0_105c ss_bcs ff_wcs --benches vbe core_res amp_front slope_tree clkgen psrr loop det --records chop startup_held --record-corners ss_3v6_m40c ff_3v0_105c`.
Of the 44 benches and crossings, 0 failed or missed a row.

Figures are the benches' own `name = value` lines, as printed (ngspice's padded `meas` lines are
left out). Two values separated by a slash are the two static phases, and a range is the least
and greatest over the seeds. A row cell gives the worst value and signoff's verdict.

| Bench | ff_3v0_105c | ss_3v6_m40c | ss_3v0_105c | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| vbe | met | met | met | met | met |
| core_res | met | met | met | met | met |
| amp_front | met | met | met | met | met |
| slope_tree | met | met | met | met | met |
| clkgen | met | met | met | met | met |
| psrr | met | met | met | met | met |
| loop | met | met | met | met | met |
| det | met | met | met | met | met |
| chop | met | met | not run | not run | not run |
| startup_held | met | met | not run | not run | not run |

### vbe

| Crossing | Runs | vbe27_mv | vbe_m40_mv | vbe_105_mv | dvbe_dt_uv | dvbe_dt_ptat_uv | dvbe27_mv | ddvbe_dt_uv | r2_r1_zero | r2_r1_zero_ptat | vbg_mv | vbe_rfed27_mv | vbe_zero_slope_ratio (at least 5.9, at most 6.8) | hbt_dvbe (at least 53.6, at most 56.6 mV) | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_3v0_105c | 1 | 685.627 | 772.466 | 578.032 | -1336.52 | -1248.06 | 55.0991 | 192.621 | 6.9386 | 6.47936 | 1042.63 | 684.631 | 6.4794 met | 55.099 met | met |
| ss_3v6_m40c | 1 | 699.707 | 783.313 | 595.961 | -1287.75 | -1199.13 | 55.1416 | 192.605 | 6.68596 | 6.22587 | 1043.01 | 699.367 | 6.2259 met | 55.142 met | met |
| ss_3v0_105c | 1 | 699.707 | 783.313 | 595.961 | -1287.75 | -1199.13 | 55.1416 | 192.605 | 6.68596 | 6.22587 | 1043.01 | 693.278 | 6.2259 met | 55.142 met | met |
| ss_bcs | 1 | 685.627 | 772.466 | 578.032 | -1336.52 | -1248.06 | 55.0991 | 192.621 | 6.9386 | 6.47936 | 1042.63 | 684.631 | 6.4794 met | 55.099 met | met |
| ff_wcs | 1 | 699.707 | 783.313 | 595.961 | -1287.75 | -1199.13 | 55.1416 | 192.605 | 6.68596 | 6.22587 | 1043.01 | 699.367 | 6.2259 met | 55.142 met | met |

### core_res

| Crossing | Runs | r2_r1_mid | r2_match_pct | r2a_kohm | r2b_kohm | r1_mid_kohm | r_step_ohm | r2_r1_mid (at least 5.91, at most 6.04) | Result |
|---|---|---|---|---|---|---|---|---|---|
| ff_3v0_105c | 1 | 5.9761 | 0.000124117 | 118.344 | 118.344 | 19.8029 | 444.342 | 5.9761 met | met |
| ss_3v6_m40c | 1 | 5.97798 | 0.000148024 | 141.03 | 141.03 | 23.5916 | 528.634 | 5.978 met | met |
| ss_3v0_105c | 1 | 5.98559 | 0.000151882 | 144.585 | 144.585 | 24.1555 | 538.284 | 5.9856 met | met |
| ss_bcs | 1 | 5.96684 | 0.000120956 | 115.443 | 115.442 | 19.3474 | 437.031 | 5.9668 met | met |
| ff_wcs | 1 | 5.98559 | 0.000151882 | 144.585 | 144.585 | 24.1555 | 538.284 | 5.9856 met | met |

### amp_front

| Crossing | Runs | pump_na | pump_ip_na | pump_in_na | pump (at least -0.27, at most 0.27 nA) | Result |
|---|---|---|---|---|---|---|
| ff_3v0_105c | 1 | -0.00106073 | 0.00189241 | 0.00295314 | -0.0010607 met | met |
| ss_3v6_m40c | 1 | -0.00143833 | -0.00045307 | 0.000985259 | -0.0014383 met | met |
| ss_3v0_105c | 1 | -0.00118827 | -0.000267321 | 0.000920947 | -0.0011883 met | met |
| ss_bcs | 1 | -0.00110541 | -0.00218046 | -0.00107505 | -0.0011054 met | met |
| ff_wcs | 1 | -0.00133918 | -0.00053718 | 0.000802 | -0.0013392 met | met |

### slope_tree

| Crossing | Runs | slope_err_mv | level_err_mv | level_step_mv | level_mid_ratio | slope_mid_ratio | slope_tree_codes (at most 0.05 mV) | level_tree_codes (at most 0.05 mV) | Result |
|---|---|---|---|---|---|---|---|---|---|
| ff_3v0_105c | 1 | 4.96961E-07 | 1.36676E-06 | 0.454705 | 0.973816 | 0.793119 | 4.9696e-07 met | 1.3668e-06 met | met |
| ss_3v6_m40c | 1 | 1.17673E-09 | 4.05737E-05 | 0.544707 | 0.973857 | 0.793343 | 1.1767e-09 met | 4.0574e-05 met | met |
| ss_3v0_105c | 1 | 2.62801E-05 | 7.14527E-06 | 0.450766 | 0.974024 | 0.794248 | 2.628e-05 met | 7.1453e-06 met | met |
| ss_bcs | 1 | 3.86613E-09 | 5.226E-06 | 0.458562 | 0.973612 | 0.792021 | 3.8661e-09 met | 5.226e-06 met | met |
| ff_wcs | 1 | 4.75611E-07 | 1.0216E-06 | 0.540919 | 0.974024 | 0.794248 | 4.7561e-07 met | 1.0216e-06 met | met |

### clkgen

| Crossing | Runs | gap_ns | overlap_ns | overlap_b_ns | duty_err_pct | idd_ua | ipd_na | en_ok | nonoverlap (at least 3 ns) | overlap (at least 1 ns) | overlap_bar (at least 1 ns) | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_3v0_105c | 1 | 14.501 | 14.502 | 14.334 | 0.0672 | 2.73457 | 0.775421 | 1 | 14.501 met | 14.502 met | 14.334 met | met |
| ss_3v6_m40c | 1 | 8.134 | 8.149 | 8.019 | 0.022 | 3.08879 | 0.00920903 | 1 | 8.134 met | 8.149 met | 8.019 met | met |
| ss_3v0_105c | 1 | 16.306 | 16.303 | 16.097 | 0.0601 | 2.43929 | 0.486051 | 1 | 16.306 met | 16.303 met | 16.097 met | met |
| ss_bcs | 1 | 9.895 | 9.912 | 9.755 | -0.0004 | 2.18291 | 0.00897317 | 1 | 9.895 met | 9.912 met | 9.755 met | met |
| ff_wcs | 1 | 12.02 | 11.995 | 11.883 | 0.0791 | 3.78705 | 1.49241 | 1 | 12.02 met | 11.995 met | 11.883 met | met |

### psrr

| Crossing | Runs | phase | vref_op | vdc_mv | psrr_db | psrr_lf_db | psrr_100k_db | psrr (at least 50 dB) | Result |
|---|---|---|---|---|---|---|---|---|---|
| ff_3v0_105c | phase 0 / phase 1 | 0 / 1 | 0.595902 / 0.595902 | 90.5249 / 90.5249 | 68.5232 / 68.5181 | 107.841 / 107.835 | 49.5589 / 49.5585 | 68.518 met | met |
| ss_3v6_m40c | phase 0 / phase 1 | 0 / 1 | 0.600834 / 0.600834 | 54.4772 / 54.4772 | 64.3662 / 64.3636 | 81.207 / 81.207 | 48.1676 / 48.1673 | 64.364 met | met |
| ss_3v0_105c | phase 0 / phase 1 | 0 / 1 | 0.602524 / 0.602524 | 90.4172 / 90.4147 | 66.1818 / 66.1979 | 105.121 / 104.354 | 49.6864 / 49.6888 | 66.182 met | met |
| ss_bcs | phase 0 / phase 1 | 0 / 1 | 0.596877 / 0.596877 | 54.5576 / 54.5576 | 71.922 / 71.9158 | 111.958 / 111.95 | 50.893 / 50.8927 | 71.916 met | met |
| ff_wcs | phase 0 / phase 1 | 0 / 1 | 0.602456 / 0.602457 | 90.3891 / 90.3894 | 61.2425 / 61.2361 | 82.6687 / 82.5763 | 49.4483 / 49.4477 | 61.236 met | met |

### loop

| Crossing | Runs | phase | vg_op | vref_op | vdc_mv | pm_deg | ugf_khz | gain_db | phase_margin (at least 45 deg) | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_3v0_105c | phase 0 / phase 1 | 0 / 1 | 1.7509 / 1.7509 | 0.595902 / 0.595902 | 90.5249 / 90.5249 | 85.1002 / 85.0965 | 107.077 / 107.077 | 100.628 / 100.628 | 85.097 met | met |
| ss_3v6_m40c | phase 0 / phase 1 | 0 / 1 | 2.20304 / 2.20304 | 0.600834 / 0.600834 | 54.4772 / 54.4772 | 86.4018 / 86.3987 | 93.8387 / 93.8387 | 99.4759 / 99.4759 | 86.399 met | met |
| ss_3v0_105c | phase 0 / phase 1 | 0 / 1 | 1.66934 / 1.66934 | 0.602584 / 0.602584 | 90.4121 / 90.4132 | 85.6746 / 85.6736 | 71.3972 / 71.3744 | 97.1065 / 97.1038 | 85.674 met | met |
| ss_bcs | phase 0 / phase 1 | 0 / 1 | 1.57048 / 1.57048 | 0.596877 / 0.596877 | 54.5576 / 54.5576 | 85.3579 / 85.354 | 131.611 / 131.611 | 102.426 / 102.426 | 85.354 met | met |
| ff_wcs | phase 0 / phase 1 | 0 / 1 | 2.39025 / 2.39025 | 0.602456 / 0.602457 | 90.3891 / 90.3894 | 86.0704 / 86.0675 | 74.6874 / 74.6894 | 97.4841 / 97.4843 | 86.067 met | met |

### det

| Crossing | Runs | release_mv | rearm_mv | detector_rearm (at least 2 mV) | detector_release (at most 40 mV) | Result |
|---|---|---|---|---|---|---|
| ff_3v0_105c | 10 seeds | 20.8718 to 22.572 | 7.44435 to 9.3253 | 7.4444 met | 22.572 met | met |
| ss_3v6_m40c | 10 seeds | 17.429 to 18.9789 | 6.2295 to 7.87978 | 6.2295 met | 18.979 met | met |
| ss_3v0_105c | 10 seeds | 20.9722 to 22.6735 | 7.47529 to 9.37518 | 7.4753 met | 22.674 met | met |
| ss_bcs | 10 seeds | 15.1749 to 16.7736 | 5.32508 to 6.97511 | 5.3251 met | 16.774 met | met |
| ff_wcs | 10 seeds | 22.4758 to 24.0772 | 8.13496 to 9.92988 | 8.135 met | 24.077 met | met |

### chop

| Crossing | Runs | phase0 | vstat0 | vin0 | vdc0 | phase1 | vstat1 | vin1 | vdc1 | lag_mv | ripple_raw_mv | vref | vref_window_v | vos_uv | err_in_uv | chopdc_mv | ripple_mv | idd_ua | vref_typical (at least 0.595, at most 0.605 V) | vref_corners (at least 0.585, at most 0.615 V) | offset (at least -150, at most 150 uV) | ripple (at most 1 mV) | supply_current (at most 110 uA) | input_error (at least -35, at most 35 uV) | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_3v6_m40c | 1 | 0 | 0.600834 | -4.29178E-06 | 54.4772 | 1 | 0.600834 | -4.29177E-06 | 54.4772 | 0.0129162 | 0.00178281 | 0.600875 | 0.600862 | 3.2918 | 9.11471 | 0.0410162 | 0.00065192 | 45.1535 | 0.60088 met | 0.60088 met | 3.2918 met | 0.00065192 met | 45.154 met | 9.1147 met | met |
| ff_3v0_105c | 1 | 0 | 0.595902 | -6.76033E-07 | 90.5249 | 1 | 0.595902 | -6.76533E-07 | 90.5249 | -0.01254 | 0.00147146 | 0.595832 | 0.595845 | -15.8562 | -15.52 | -0.06984 | 0.000539798 | 64.4089 | 0.59583 met | 0.59583 met | -15.856 met | 0.0005398 met | 64.409 met | -15.52 met | met |

### startup_held

| Crossing | Runs | vstat0 | vdc0 | vstat1 | vdc1 | tsettle_us | tsettle_held_us | vend_v | release_us | startup_clk_held (at most 100 us) | startup_clk_late (at most 100 us) | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_3v6_m40c | tramp 10u / tramp 200u | 0.600834 / 0.600834 | 54.4772 / 54.4772 | 0.600834 / 0.600834 | 54.4772 / 54.4772 | 0 / 0 | 48.5374 / 0 | 0.600874 / 0.600875 | 0.486301 / -109.805 | 48.537 met | 0 met | met |
| ff_3v0_105c | tramp 10u / tramp 200u | 0.595902 / 0.595902 | 90.5249 / 90.5249 | 0.595902 / 0.595902 | 90.5249 / 90.5249 | 0 / 0 | 30.8774 / 0 | 0.595832 / 0.595832 | -10 / -100.473 | 30.877 met | 0 met | met |
