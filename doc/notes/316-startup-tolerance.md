# 316: start-up and enable records at reltol 1e-3

**Seen.** The start-up, held-clock start-up and enable records take 9821 of the 17749 CPU
seconds of a CI run (doc/ci-time.md). To make them cheaper, the clocked record alone was run
at reltol 1e-3 with abstol 1e-13, next to the same record at the fixture's reltol 1e-4. The
static-phase operating points before it kept 1e-4, and the steps stayed at 10 ns or less.
The two runs of a record agree when tsettle_us, tsettle_held_us, release_us and ten_us are
within 10 ns plus 0.1 % of their value, and vend_v within 6 µV.

1e-3 failed at every bench. It stopped 7 of the 15 records at xq1 ("Timestep too small"),
at tt in every bench and ramp, and in startup with the 200 µs ramp at every corner. Where it
ran to the end at fast_hot, it moved tsettle_us of startup (10 µs ramp) and ten_us of enable
by 81 ns each, and vend_v by 61 µV in both start-up benches. Four records agreed, all at
slow_cold, and in one of them enable's power-down current (ipd_na) moved by 7 %.

Every figure below is from the schematic of every block, at revision b42c9ee (fixture with
itl1 = 1000, before the extracted parts of c10fb09). The decks were written by
`signoff sim signoff/bgr.toml BENCH --corner C --at tramp=R --samples 0` and run by hand with
ngspice-45 on one thread, with the option line added before `tran` for 1e-3 and `rusage all`
after the operating points and after the record. The run folders were kept outside the repository. A figure of 1000 µs is the
deck's mark of a failed record. CPU is user plus system time of the whole run, and "op" is
the time spent up to the record (both static phases). Points are ngspice's transient time
points, rejected ones in parentheses.

| bench | corner | ramp | tsettle_us | tsettle_held_us | vend_v | release_us | CPU s | op s | points | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| startup | tt | 10 µs | 41.4940 / 1000.0000 | 0.0000 / 1000.0000 | 0.599009 / 0.000000 | 1.6850 / 1.6864 | 357 / 90 | 58.0 | 40984 (9753) / 2080 (205) | stopped at 12.253 µs |
| startup | tt | 200 µs | 0.0000 / 1000.0000 | 0.0000 / 1000.0000 | 0.599100 / 0.000000 | -98.4406 / -98.4080 | 896 / 165 | 67.8 | 105020 (23664) / 15662 (736) | stopped at 112.753 µs |
| startup | slow_cold | 10 µs | 49.9291 / 49.9294 | 0.0000 / 0.0000 | 0.600487 / 0.600485 | 2.1979 / 2.1966 | 290 / 137 | 2.2 | 40199 (9687) / 17990 (2281) | agrees |
| startup | slow_cold | 200 µs | 0.0000 / 1000.0000 | 0.0000 / 1000.0000 | 0.600884 / 0.000000 | -87.5812 / -200.0000 | 882 / 85 | - | - / 11212 (198) | stopped at 86.362 µs |
| startup | fast_hot | 10 µs | 30.5203 / 30.6013 | 0.0000 / 0.0000 | 0.595864 / 0.595803 | -10.0000 / -10.0000 | 375 / 187 | 58.9 | 40653 (9455) / 18191 (2299) | differs in tsettle_us, vend_v |
| startup | fast_hot | 200 µs | 0.0000 / 1000.0000 | 0.0000 / 1000.0000 | 0.595872 / 0.000000 | -100.8150 / -110.2470 | 865 / 141 | 62.7 | 107203 (24176) / 12196 (514) | stopped at 89.753 µs |
| startup_held | tt | 10 µs | 0.0000 / 1000.0000 | 41.3674 / 1000.0000 | 0.599100 / 0.000000 | 1.5010 / 1.4974 | 365 / 120 | 57.2 | 46282 (8994) / 9023 (45) | stopped at 71.253 µs |
| startup_held | tt | 200 µs | 0.0000 / 1000.0000 | 0.0000 / 1000.0000 | 0.599100 / 0.000000 | -107.6330 / -107.6330 | 489 / 206 | 70.4 | 69974 (8971) / 32764 (40) | stopped at 261.253 µs |
| startup_held | slow_cold | 10 µs | 0.0000 / 0.0000 | 49.7610 / 49.7610 | 0.600883 / 0.600881 | 1.9987 / 2.0000 | 303 / 139 | 2.8 | 45657 (9005) / 25177 (2168) | agrees |
| startup_held | slow_cold | 200 µs | 0.0000 / 0.0000 | 0.0000 / 0.0000 | 0.600884 / 0.600883 | -92.5826 / -92.5826 | 477 / 256 | 3.9 | 69326 (8969) / 48912 (2160) | agrees |
| startup_held | fast_hot | 10 µs | 0.0000 / 0.0000 | 30.2150 / 30.2150 | 0.595872 / 0.595811 | -10.0000 / -10.0000 | 359 / 266 | 57.8 | 45808 (8642) / 25321 (2159) | differs in vend_v |
| startup_held | fast_hot | 200 µs | 0.0000 / 0.0000 | 0.0000 / 0.0000 | 0.595872 / 0.595811 | -114.8950 / -114.8850 | 510 / 328 | 58.8 | 69568 (8648) / 49071 (2159) | differs in vend_v |

| bench | corner | ten_us | ipd_na | ipd_after_na | vref_off_mv | CPU s | op s | points | verdict |
|---|---|---|---|---|---|---|---|---|---|
| enable | tt | 43.5540 / 1000.0000 | 3.446 / 1000000.000 | 0.679 / -0.000 | 119.881 / 0.000 | 516 / 94 | 63.2 | 52368 (11802) / 2210 (106) | stopped at 15.253 µs |
| enable | slow_cold | 51.4285 / 51.4282 | 7.515 / 8.030 | 0.539 / 1.063 | 156.169 / 156.168 | 448 / 165 | 3.9 | 51570 (11791) / 24575 (2804) | agrees (ipd_na moved 7 %) |
| enable | fast_hot | 35.4303 / 35.5113 | 6.777 / 7.102 | 3.702 / 4.021 | 85.065 / 85.056 | 489 / 252 | 71.2 | 51789 (11355) / 24883 (2855) | differs in ten_us |

Each cell gives 1e-4 / 1e-3. The mismatch seeds of startup_mismatch were not run at either
tolerance.

**Cause.** With 1e-3 the step control rejects about a quarter as many points and takes 30 to
50 % fewer time points, so longer steps run into the clock's breakpoints. Six of the seven
stops fall 3 ns into a clock edge (at 0.25 or 0.75 µs of the period) and show the same
message at xq1 as notes 305 and 312. The seventh (startup at slow_cold, 86.36 µs, supply at
1.3 V) lies between edges. No `ngdebug` run was made to confirm a NaN. The differences where
1e-3 ran through are within the looser tolerance itself (1e-3 of 0.6 V is 0.6 mV), so 1e-3
does not resolve the 1 % band finely enough for these figures.

**Fix.** None. Every record keeps reltol 1e-4, and `benches/startup_run.sp` and
`benches/enable.sp` now say why beside their `tran`. No CPU time is saved by this item.

Other costs of the records, measured in the same runs:

- The two static-phase operating points take 58 to 71 s of each run at tt and fast_hot
  (Newton fails from the hint, notes 311 and 317) and 2 to 4 s at slow_cold, where Newton
  converges.
  At tt and fast_hot that is about 16 % of a run with the 10 µs ramp, 12 to 15 % of an enable
  run or a startup_held run with the 200 µs ramp, and 7 to 8 % of a startup run with the
  200 µs ramp. Over a CI run it comes to about 900 s, if the mismatch seeds cost the same as
  the nominal runs (not measured).
- The print step of `tran 2n` forces no time points. The startup record at tt with the 10 µs
  ramp took 31231 accepted points with `tran 2n` and 31224 with `tran 10n`, with the same
  figures (`su_tt_10_e4`, `su_tt_10_e4_tran10n`).
- The records save two vectors each (vref and the detector's k, or vref and the supply
  current), so the save lists cost nothing worth removing.
- While clk is held in startup_held, the record still takes about 125 points per µs, against
  about 350 per µs with the clock running (from `held_sc_10_e4` and `held_sc_200_e4`). The
  10 ns step limit of the fixture holds for the whole record, and the clock pattern's
  breakpoints continue while its output is gated off. A longer step while clk is held would
  need a change of the fixture and its own side-by-side run, because longer steps stopped the
  ramp at xq1 before (note 305).
