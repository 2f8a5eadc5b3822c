# 321: the trim tester's chopped record starts from the mean of both phases

**Seen.** At slow_cold seed 1 the trim procedure picks level 26, slope 9, and the two static
phases of that code lie 30.3 to 32.2 mV apart from −40 to 105 °C (0.615703 and 0.583485 V at
105 °C). The trim bench read the chopped record at 105 °C 0.523 mV above the static mean,
against the 0.3 mV row (dc_agreement_mismatch), and each of its four records took out 7.2 to
8.1 mV of filter lag. An 80 µs record of the same code settles 0.170 mV above the static mean.

**Cause.** The 12 µs record started from the static phase-0 solution with only vref preset to
the static mean. The core, the level string and the tap began about 15 mV from their chopped
level, so the tap had not settled in the 8–12 µs window, and the one-pole correction, which
leaves out the filter's and the tree's own capacitance and the tap's slow tail, was 0.052 mV
off at −40 °C. It was worse at 105 °C, where Newton failed from that start and the transient op
that ngspice runs in Newton's place holds no .ic. It lands on phase 0's static solution (vref
0.61567 V at the record's first point), and the correction of 8.1 mV was 0.352 mV off.

**Fix.** `benches/tester.py` starts each chopped record with every node at the mean of the two
static phases at that temperature and code (`mean_start`). Only clk and the clock generator's
nodes (`CLOCKED`) stay at phase 0, because Newton failed once from a start with those averaged
too. The temperature sweeps of the final code keep both phases' nodes for this. From the mean,
Newton failed at 105 °C at slow_cold (nominal, seeds 1 and 2) and converged once every HBT of
the array started off, as in the last start (note 320), so that is the second start. A
transient op in Newton's place now fails the mean start, because its record would run from
phase 0. The last start, from the phase-0 solution with the HBTs off, is kept as it was. The
records stay 12 µs long. The trim bench prints each record's start, correction and chopped −
static on its note lines, and `filter_lag_mv` is the largest correction of the four records.

Every static solution that starts from the fixture's hint now sets `htemp` to the temperature
it solves at before its reset.

A short record that differs from an 80 µs record (settle 76 µs, window 4 µs) of the same code by
more than 0.05 mV is not adopted. At seed 1 the long records from both starts agree to 0.2 µV,
and the short record from the mean is 0.003 mV below the long one at −40 °C and 0.008 mV below
it at 105 °C:

| temperature | start | record | correction (mV) | chopped − static (mV) |
|---|---|---|---|---|
| −40 °C | phase 0, vref preset | 12 µs | −7.219 | +0.258 |
| −40 °C | phase 0, vref preset | 80 µs | −0.012 | +0.206 |
| −40 °C | mean | 12 µs | +0.112 | +0.203 |
| −40 °C | mean | 80 µs | +0.001 | +0.206 |
| 105 °C | phase 0 by the transient op | 12 µs | −8.099 | +0.522 |
| 105 °C | phase 0 by the transient op | 80 µs | −0.017 | +0.170 |
| 105 °C | mean, HBTs off | 12 µs | +0.092 | +0.163 |
| 105 °C | mean, HBTs off | 80 µs | +0.001 | +0.170 |

The trim bench's figures before and after the change (the nominal corner read the same, with
chopdc_mv 0.0242):

| figure | seed 1 before | seed 1 after | seed 2 before | seed 2 after |
|---|---|---|---|---|
| drift_ppm | 10.696 | 10.696 | 11.621 | 11.621 |
| err20_mv | +0.2416 | +0.0808 | −0.3748 | −0.2287 |
| err60_mv | +0.3798 | +0.1325 | −0.3873 | −0.1604 |
| chopdc_mv | 0.5228 | 0.2030 | 0.2966 | 0.1044 |
| filter_lag_mv | 8.1146 | 0.1116 | 7.3763 | 0.0521 |
| run_s | 203.2 | 325.6 | 244.3 | 244.8 |
| trim_ok | 1 | 1 | 1 | 1 |

In the run after the change the transient op took Newton's place at seed 1, 105 °C, and its
whole 12 µs record was run and then discarded, which cost about 80 s. Each start is therefore
probed first with a 1 ns transient, which solves the first point alone, and the record runs
only from a start whose first point Newton found. With the probe, the nominal slow_cold trim
run took 253.4 s, with the 105 °C record from the mean with the HBTs off
(`signoff sim signoff/bgr.toml trim --corner slow_cold --samples 0`).

**Runs.** Every figure here is from the schematic with the three drawn parts extracted
(hbt_array, core_res, amp_front), as the trim bench runs. Each trim run is
`signoff sim signoff/bgr.toml trim --corner slow_cold --samples 2`, which runs the nominal
corner and seeds 1 and 2. The figures after the change come from 58874ee with this change, its
hint chosen by temperature (output in build/note321/trim_head). The figures before it come
from a copy of 7c27c1e whose fixture has `htemp` and chooses its hint by supply
(build/note321/src_old, output in build/note321/trim_old). The same copy with this change
(build/note321/src, output in build/note321/trim_new) read the same figures to 0.0001 mV,
apart from run_s. The records of the first table come from
`SpiceTester.chopped(t, 26, 9, settle, 4e-6)` of each version, on seed 1's header and netlist
from build/note321/trim_new (output in build/note321/scratch).

**Slow_cold seed 6.** In the fresh-clone CI run of 3b9197e, 17 of the 18 trim seeds met
dc_agreement_mismatch, and slow_cold seed 6 (level 41, slope 9) read 0.302 mV at 105 °C from
the mean with the HBTs off (0.328 mV from phase 0 in the CI run of 7c27c1e). The same records
run for 80 µs from the same start read 0.308 mV at 105 °C and 0.232 mV at −40 °C, against
0.302 and 0.231 mV from 12 µs, with corrections of 0.0005 and 0.0003 mV. So the short record
reads the circuit, and the 0.3 mV it leaves is the chopper's residual offset times G plus the
static mean's curvature bias. The scratch run is `build/seed6/long.py` on that seed's header
and netlist from the CI run (schematic with the drawn parts extracted). The row stays on
`signoff/pending` with these three attempts until the clock divider halves the residual.

**chop and chop_at.** The chopped record of `benches/chop_run.sp` starts the same way: after
both static phases it sets the mean of each analog node (the list `meannodes` and the `.ic`
block by parameter in `benches/hint.sp`) and runs from there, with the clock generator at
phase 0, and it prints its correction as `lag_mv`. In the fresh-clone CI run of 3b9197e the
correction was at most 0.074 mV over chop's 13 runs and chop_at's 6 (it was up to several mV
from phase 0), and the input-referred error over the ten tt seeds read −29.2 to +71.9 µV,
against −26.6 to +72.0 µV from phase 0 in the CI run of e3ffa1e. The excess at the seeds is
therefore the residual offset, not the correction (doc/notes/315).
