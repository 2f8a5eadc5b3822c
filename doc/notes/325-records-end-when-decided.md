# 325: start-up and enable records end once their figures are decided

**Seen.** The start-up, held-clock start-up and enable records take 56 % of the CPU time of a
CI run (doc/ci-time.md). Every start-up record ran to 80 µs after the ramp or the clock's start,
and the enable record to 130 µs, whatever the output did. With the clock held at tt and a 10 µs
ramp, vref is within 0.25 % of its final level 15 µs after the clock starts, and the record ran
65 µs more. With the 200 µs ramp the start-up has settled before the ramp ends, and the record
ran 80 µs more.

**Cause.** The record length was fixed for the slowest settling seen (49.9 µs, slow_cold, 10 µs
ramp) plus a margin, so every corner and ramp paid for it.

**Fix.** `benches/startup_run.sp` runs its record in pieces. `stop when time > T` halts the
transient every 2 µs from 15 µs after the ramp or the clock's start, the control block tests the
record so far, and `resume` continues it. The record ends once vref has stayed within 0.25 % of
the final level (the mean of the static phases) and the detector's k has stayed below 1 V for
the last 15 µs. A record that never meets this runs to `tend` as before, so a start-up that is
still moving, or never settles, is judged exactly as it was: outside its 1 % band in its last
2 µs, it reads 1 ms. The figures are then read from the record with the same vector arithmetic.

The end test is conservative for the following reasons:

- A first-order tail that stays within ±T of the final level for a time H, heading for a level
  X, has |X| ≤ T·coth(H/2τ). With T = 0.25 % and H = 15 µs, X is within 0.39 % for the filter's
  τ of about 10 µs, and within the 1 % band for any τ up to 29 µs.
- A core that falls back drives the tap to ground, which pulls vref out of a 0.25 % band within
  a fraction of a microsecond, and the detector's k rises as it re-arms. The record ends only after
  the detector has been released for 15 µs.
- After the new end, every old record stays within 0.051 % of the final level (clock held,
  slow_cold, 10 µs ramp, the largest).

The transient is unchanged: reltol 1e-4, trapezoidal, KLU, steps of at most 10 ns, the same
`tend`. A halt and a resume add about three time points each: in an RC test circuit, 33 halts
gave 10449 points against 10350 without halts, with the same end value. In every pair below,
tsettle_us, tsettle_held_us, release_us, ten_us and ipd_na agree to every printed digit.
vend_v is the mean of the record's own last 2 µs, so it is taken earlier in the tail and moved
by up to 0.36 mV (clock held, slow_cold, 10 µs ramp). It stays within 0.25 % of the final
level, so the check that the record ends inside its band is kept with margin.

`benches/enable.sp` cannot end early in the same way, because the power-down current needs en
to fall after the core has settled, and en's fall is a source edge set before the transient.
Changing the PWL source at a halt made en fall without a breakpoint at its edge in a test
circuit, so it was not used. Instead en falls at 100 µs (was 115 µs) and the record ends at
115 µs (was 130 µs). The power-down window stays 11 to 15 µs after en falls. In the old records,
the start-up end test above is met 70.6, 81.1 and 60.8 µs after en rises (tt, slow_cold,
fast_hot), so en falls 7 µs after the slowest corner is decided. ipd_na is the larger of the
current before en rises (10 to 12 µs) and after it falls. The window before en rises is the
larger one at every corner (3.3, 4.6 and 6.7 nA against 0.7, 0.6 and 3.7 nA) and lies before
any change, so ipd_na did not move. ipd_after_na moved by 0.5 to 2.7 %, and ten_us did not move.

`doc/plots.py` writes the start-up waveform after the record's last piece, not after its `tran`
line.

Each pair of runs below gives old deck / new deck. Each run was made with
`signoff sim signoff/bgr.toml BENCH --corner C --samples 0 [--at tramp=R] --out build/cpu/...`,
after `make layout`, the old deck from a copy of the revision before the change. "end" is
where the record ends, and CPU is the user plus system time of the whole `signoff sim`
command, including its netlisting. The machine was shared with other runs (load 6 to 8 on 8
cores), so CPU times of identical work varied by up to 27 % (startup, slow_cold, 10 µs: the same
90 µs record took 228 s and 290 s). The record length is the firmer measure.

| bench | corner | ramp | tsettle_us | tsettle_held_us | release_us | vend_v | end (µs) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| startup | tt | 10 µs | 41.4789 / 41.4789 | 0 / 0 | 1.65204 / 1.65204 | 0.598996 / 0.598776 | 90.0 / 79.0 | 248 / 238 |
| startup | tt | 200 µs | 0 / 0 | 0 / 0 | -98.5372 / -98.5372 | 0.599087 / 0.59908 | 280.0 / 215.0 | 719 / 443 |
| startup | slow_cold | 10 µs | 49.9144 / 49.9144 | 0 / 0 | 2.16324 / 2.16324 | 0.600474 / 0.600474 | 90.0 / 90.0 | 228 / 290 |
| startup | slow_cold | 200 µs | 0 / 0 | 0 / 0 | -87.5387 / -87.5387 | 0.60087 / 0.600837 | 280.0 / 215.0 | 651 / 419 |
| startup | fast_hot | 10 µs | 30.4938 / 30.4938 | 0 / 0 | -10 / -10 | 0.595861 / 0.595679 | 90.0 / 67.0 | 233 / 176 |
| startup | fast_hot | 200 µs | 0 / 0 | 0 / 0 | -100.955 / -100.955 | 0.595869 / 0.595875 | 280.0 / 215.0 | 713 / 539 |

| bench | corner | ramp | tsettle_us | tsettle_held_us | release_us | vend_v | end (µs) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| startup_held | tt | 10 µs | 0 / 0 | 41.3074 / 41.3074 | 1.46545 / 1.46545 | 0.599087 / 0.598922 | 150.0 / 85.0 | 268 / 96 |
| startup_held | tt | 200 µs | 0 / 0 | 0 / 0 | -107.723 / -107.723 | 0.599087 / 0.599078 | 340.0 / 275.0 | 362 / 159 |
| startup_held | slow_cold | 10 µs | 0 / 0 | 49.7074 / 49.7074 | 1.96209 / 1.96209 | 0.600869 / 0.600514 | 150.0 / 91.0 | 274 / 126 |
| startup_held | slow_cold | 200 µs | 0 / 0 | 0 / 0 | -92.5726 / -92.5726 | 0.60087 / 0.600863 | 340.0 / 275.0 | 348 / 148 |
| startup_held | fast_hot | 10 µs | 0 / 0 | 30.165 / 30.165 | -10 / -10 | 0.595869 / 0.595857 | 150.0 / 85.0 | 245 / 77 |
| startup_held | fast_hot | 200 µs | 0 / 0 | 0 / 0 | -114.985 / -114.985 | 0.595869 / 0.595873 | 340.0 / 275.0 | 335 / 170 |

| bench | corner | ten_us | ipd_na | ipd_before_na | ipd_after_na | vref_off_mv | end (µs) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| enable | tt | 43.3489 / 43.3489 | 3.33577 / 3.33577 | 3.33577 / 3.33577 | 0.678851 / 0.666993 | 119.879 / 119.872 | 130.0 / 115.0 | 301 / 281 |
| enable | slow_cold | 51.4159 / 51.4159 | 4.60788 / 4.60788 | 4.60788 / 4.60788 | 0.538707 / 0.553084 | 156.166 / 156.127 | 130.0 / 115.0 | 335 / 264 |
| enable | fast_hot | 35.4238 / 35.4238 | 6.71228 / 6.71228 | 6.71228 / 6.71228 | 3.70122 / 3.72012 | 85.0644 / 85.0639 | 130.0 / 115.0 | 298 / 273 |

The static phases printed before each record (vstat0, vdc0, vstat1, vdc1) are the same in
every pair. Over the 15 pairs, CPU fell from 5558 s to 3699 s (0.67×) and the records from
2970 µs to 2312 µs. A CI run also holds two mismatch seeds a corner of the 10 µs start-up, which
were not run here. If each costs what its nominal record does, the three benches go from about
6980 s to 5110 s a CI run (0.73×, about 31 CPU-minutes less). The slow_cold start-up with the
10 µs ramp saves nothing, because its output enters the 0.25 % band 64.6 µs after the ramp, and
15 µs more would pass the 80 µs limit.

These pairs were run on the clock generator of 61df2bd, which this revision keeps.
