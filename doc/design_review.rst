bgr design review
=================

``bgr`` is a Banba current-mode bandgap reference on IHP SG13G2 whose amplifier is chopped
to cancel its offset, and whose 0.600 V output is set by a two-point trim at 20 and 60 °C.
Its plan was reviewed before any circuit existed (DR1 to DR11, and R2-1 to R2-4 from a second
reading), again on the first cut at the typical corner (R1 to R17), on the landing with
the three core parts drawn and extracted (R18 to R26), and on the divider's third attempt (C1
to C10).

Each row gives the failing case as the review found it, its severity, the fix or the reason
for none, and the run or test that shows the fix. Severity is high where a binding row fails
or cannot be measured, medium where a project row, a budget's margin, area or CI time is
lost, and low where only a document or a method is wrong. A row that is still open names its
key in ``signoff/pending``.

The failing cases quote the reviews' hand estimates and trial runs. Unless a row names
another run, every figure under "Shown by" is from the fresh-clone ``.ci/run`` of 3759187
(CI, whose spec table equals that of 3e683f9), in which ``hbt_array``, ``core_res`` and
``amp_front`` are simulated from their extracted layout and every other block from its
schematic. Three figures separated by slashes are tt, slow_cold and fast_hot, in that order. You can run any bench again at one
corner with ``make BENCH CORNER=slow_cold``.

.. list-table::
   :header-rows: 1
   :widths: 5 31 7 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Shown by
   * - DR1
     - The core was sized with silicon's −1.6 mV/K and 1.2 V. The kit's npn13G2 gives
       −1.22 mV/K and V_BG ≈ 1.04 V, so the core's slope lies beyond the slope trim and its
       level beyond the level trim.
     - high
     - R2/R1 is taken from a V_BE(T) bench of one npn13G2 at the core's PTAT current
       (``benches/vbe.sp``), and the core is sized from it.
     - ``vbe_zero_slope_ratio`` met at every corner. vref before trim is 0.5991 / 0.6009 /
       0.5959 V in chop, and the drift after trim 7.5 / 17.0 / 14.3 ppm/°C in trim.
   * - DR2
     - An input chopper and one output chopper leave the folded cascode's PMOS load and the
       sinks unchopped, which leaves 0.2 to 1 mV σ of offset and fails ``offset_mismatch``.
     - high
     - The output chopper sits between the folding nodes and the NMOS cascode sources, and a
       load chopper between the PMOS load drains and their cascode sources (``amp_front``).
       The cascodes outside the choppers are R25.
     - vos 4.4 / 2.8 / −9.1 µV in chop, and −34.3 to +56.6 µV over ten tt seeds
       (``offset``, ``offset_mismatch`` met).
   * - DR3
     - The non-overlap gaps open the output and load choppers, which carry current, so the
       folding node slews at each edge and the chopped level leaves the static mean by 0.2
       to 0.6 mV at slow_cold.
     - high
     - The output and load choppers are driven make-before-break (``p1m``, ``p2m``), and
       only the input chopper has a non-overlap gap.
     - Gap 10.7 / 9.9 / 12.0 ns in clkgen, with ``nonoverlap``, ``overlap`` and
       ``overlap_bar`` met. The trimmed chopped level lies within 0.038 / 0.024 / 0.056 mV of
       the static mean in trim (``dc_agreement`` met).
   * - DR4
     - The chopper's inputs see unequal sources (node A against the sense tap and its four
       pass gates), and the switch charge they demodulate spends the 0.3 mV of
       ``dc_agreement``.
     - high
     - An always-on replica of the slope tree and an rppd sit in the A input
       (``circuits/amp.sp``).
     - chop_at at slope codes 0 and 15 reads an input-referred error of 14.1 and 11.2 µV at
       tt, 9.2 and 6.8 µV at slow_cold, and 6.3 and −1.7 µV at fast_hot
       (``input_error_slope_codes`` met).
   * - DR5
     - A start-up released at half the nominal current leaves Q1 at 0.2 nA at −40 °C, where
       R2 alone takes most of the current, so the core can fall back to the dead state.
     - high
     - The detector in ``circuits/startup.sp`` releases on V(d) − V(qb) across the R1 string,
       with hysteresis, and every static bench prints ``vdc_mv``.
     - Start-up takes 41.5 / 49.9 / 30.5 µs after a 10 µs ramp, and 41.5 to 50.0 µs at two
       seeds a corner (``startup``, ``startup_mismatch`` met). ``detector_rearm`` and
       ``detector_release`` are met over ten seeds a corner in det.
   * - DR6
     - The filter's τ left out the tap's Thevenin resistance, the tree and the wcs passives.
       At slow_cold τ ≈ 14 µs leaves 5 µs of the 100 µs start-up row.
     - medium
     - R_f is 750 kΩ and C_f 7.5 pF (``circuits/out_filter.sp``), for τ ≈ 10.3 µs at
       slow_cold by hand with R_tap, the tree and the 2 pF load counted.
     - Start-up at slow_cold takes 49.9 µs after a 10 µs ramp.
   * - DR7
     - A pull-down on ``vref`` behind 1 MΩ leaks 0.3 to 1 nA at fast_hot, an error at the hot
       end that a trim at 20 and 60 °C cannot see.
     - medium
     - No pull-down. With ``en`` low, ``vref`` decays through R_f and R_tap.
     - Drift at fast_hot is 14.3 ppm/°C in trim. enable draws 3.3 / 4.6 / 6.7 nA with
       ``en`` low (``power_down`` met).
   * - DR8
     - The rppd end terms (35 Ω·µm/W at each end, TC −950 ppm/K) make short units inexact,
       so the level steps and slope ratios move over the corners and a one-shot trim misses
       ±1 mV at outlier seeds.
     - high
     - Every rppd has one width (1 µm), and a step smaller than a unit is a shunted string of
       identical units. ``trim/design.py`` carries the end terms, and ``tests/test_design.py``
       checks them against ngspice.
     - ``slope_tree_codes`` and ``level_tree_codes`` met at tt in slope_tree. The trimmed
       error over 18 seeds is −0.23 to +0.64 mV at 20 °C and −0.27 to +0.50 mV at 60 °C
       (``accuracy_20c_mismatch``, ``accuracy_60c_mismatch`` met). The model bench takes
       every ratio with its ends from the block simulations of ``core_res`` and ``level_dac``
       and agrees with the transistors within 0.073 / 0.089 / 0.083 mV (``model_agreement``).
   * - DR9
     - Twenty-seven trim runs of two chopped transients each, with the chop and start-up
       runs, cost 18 to 35 minutes of transients on 8 cores.
     - medium
     - Chopped records start from the static solution with ``vref`` preset to the static
       mean, and the trim tester takes out the filter's lag (doc/notes/106). Long resistors
       are a few long bodies, and the trim rows run six seeds a corner. The start-up and
       enable records end once their figures are decided (R24).
     - CI took 1576 s of wall time and 178 CPU-minutes on 8 cores (doc/ci-time.md), within
       the aim of 200.
   * - DR10
     - A 200 kHz crossover with a 10 µA input pair needs Cc ≈ 75 pF, about 50,000 µm² of
       cap_cmim.
     - medium
     - Mirror source degeneration lowers the transconductance ahead of Cc, which is 18 pF of
       cap_cmim, 110 µm × 110 µm (``circuits/amp.sp``).
     - Phase margin 85.6 / 86.2 / 85.3° in both phases in loop (``phase_margin`` met).
   * - DR11
     - From mid codes alone the split of the slope into PTAT and CTAT needs V_BE1, whose
       ±20 mV spread costs up to 1.6 mV of level at the end slope codes.
     - high
     - ``trim/procedure.py`` also measures slope code 12 at both trim temperatures, which
       gives the PTAT part directly.
     - Known answers in ``tests/test_trim.py`` (``make test``). trim found and verified codes
       at 6 of 6 seeds at every corner (``trim_success_mismatch`` met).
   * - R2-1
     - ``clkgen`` has no divider, so each chopper phase lasts as long as clk's high or low
       time. A 45/55 clock turns 6 mV of raw offset into about 600 µV at the input, and every
       bench drives an exact 50 % clock.
     - high
     - As R2.
     - As R2. Open as ``clk_duty``.
   * - R2-2
     - The start-up row never defined "final", so a core stuck with Q2 off and ``vref`` near
       0.35 V would pass.
     - high
     - ``benches/startup.sp`` takes final from the conducting static solution at the same
       corner and codes, and fails the row unless that solution shows V(d) − V(qb) ≥ 20 mV
       and the record ends within 1 % of it.
     - Start-up takes 41.5 / 49.9 / 30.5 µs after a 10 µs ramp and 0 µs at every corner
       after a 200 µs ramp (``startup`` met).
   * - R2-3
     - No offset was budgeted for the start-up detector's decision on about 20 mV of
       V(d) − V(qb), and the start-up row had no seeds.
     - medium
     - Project rows hold the detector's re-arm and release thresholds over ten seeds a
       corner, and ``startup_mismatch`` runs the whole start-up with seeds.
     - ``detector_rearm`` and ``detector_release`` met at every corner in det. Start-up
       takes 41.5 to 50.0 µs at two seeds a corner (``startup_mismatch`` met).
   * - R2-4
     - The trimmed accuracy at 20 and 60 °C was judged on static-phase means, with chopped
       records only at −40 and 105 °C, so a chopped output outside ±1 mV could pass.
     - high
     - ``benches/trim.py`` runs chopped records at 20 and 60 °C with the final codes and
       prints ``err20_mv`` and ``err60_mv`` from them.
     - The trimmed error is +0.08 / +0.44 / +0.15 mV at 20 °C and −0.00 / −0.02 / −0.22 mV
       at 60 °C (``accuracy_20c``, ``accuracy_60c`` met).
   * - R1
     - At tt and mid codes the chopped output settles 0.355 mV above the static mean
       (0.392 mV at −40 °C) while V(sense) − V(A) averages 0.1 µV. The input chopper's switch
       charge splits unequally and pumps 1.86 nA from the sense tap into A.
     - high
     - Equal 0.49 pF cap_cmim reservoirs sit on both chopper inputs (``amp_front``), and chop
       prints ``err_in_uv``, the chopped output less the static mean over G = 4.5. The error
       left at some seeds is the chopper's residual offset, which scales with the chopping
       frequency (doc/notes/315).
     - chop reads 7.3 / 4.3 / −5.3 µV (``input_error`` met), and the drawn input chopper
       pumps −0.001 nA at tt (``signoff/core.toml``). Open at the seeds are −29.2 to
       +71.9 µV over ten tt seeds with 4 outside ±35 µV (``input_error_mismatch``), and 0.05
       to 0.302 mV over 18 trim seeds with one over 0.3 mV (``dc_agreement_mismatch``).
   * - R2
     - Mismatch seed 2 with a 45 % clk reads vos +323 µV against ±150 µV, because the phases
       copy clk's duty.
     - high
     - A divide-by-two in ``clkgen``. Its third attempt (a479ac1, doc/notes/326) made each
       phase one clk period, but its CI run stopped 6 of 72 whole-circuit records at the
       divider's toggling edge, so it is not in this revision.
     - The CI run of a479ac1 showed the phases 0.005 to 0.008 % apart at 40, 50 and 60 % duty,
       and the ten tt seeds at 40 and 60 % duty within 0.1 µV of their 50 % residual (18 of
       20 records, two stopped). Open as ``clk_duty``.
   * - R3
     - vos ≈ 0.09 µV at tt is a calibration, because the replica rppd was sized at mid code
       and tt.
     - medium
     - chop prints ``err_in_uv`` beside vos, and ``chop_at`` runs slope codes 0 and 15. The
       replica is not re-sized, because the end codes meet ±35 µV.
     - chop_at at slope codes 0 and 15 reads an offset of 11.9 and 6.4 µV at tt, 8.2 and
       4.0 µV at slow_cold, and 1.2 and −5.9 µV at fast_hot (``offset_slope_codes`` met). Its
       input-referred error is under DR4.
   * - R4
     - Whole-circuit transients stop with "trouble with xq1", and a slow_cold start-up record
       takes about 38 minutes.
     - high
     - One recipe in ``benches/fixture.sp`` (KLU, trapezoidal steps of at most 10 ns while
       clk runs, reltol 1e-4, abstol 1e-13 in chopped records), and the 16 dummy HBTs start
       off before every operating point (doc/notes/317, 319). The NaN at clock edges is not
       bisected.
     - Every whole-circuit bench ran to its end at every corner and seed, the slow_cold
       start-up at 49.9 µs and 0 µs (10 and 200 µs ramps). The NaN at clock edges stays open
       as ``hbt_nan``.
   * - R5
     - The pending reasons cited causes that their notes did not show, and quoted hand runs
       where CI had stopped.
     - low
     - Every reason is restated from the last CI run at each landing.
     - ``signoff/pending``, which quotes CI.
   * - R6
     - Start-up was shown only with the clock running, while the clock may come after the
       supply.
     - medium
     - ``benches/startup_held.sp`` holds clk low through the ramp and starts it 60 µs later.
     - startup_held reaches static phase 0 in 41.3 / 49.7 / 30.2 µs after a 10 µs ramp
       (``startup_clk_held`` met), and ``startup_clk_late`` is met.
   * - R7
     - ``make test`` fails on a machine without pytest, and the pip of ``.ci/run`` fails
       where python3 is the system's.
     - medium
     - ``make test`` makes its own virtual environment (``build/venv``, with the system's
       site packages).
     - ``make test`` in the fresh-clone ``.ci/run``.
   * - R8
     - The loop bench copied the top cell, so a change or fault in ``bgr.sp`` never reached
       the loop row, and the operating-point hint stood twice.
     - medium
     - ``bgr`` instantiates ``bgr_core`` with the amplifier output and the mirror gate as two
       ports joined at the top, and the loop bench keeps them apart. One generated hint
       (``benches/hint.py``) serves every deck.
     - Phase margin 85.6 / 86.2 / 85.3° in loop, and ``tests/test_hint.py``.
   * - R9
     - chop and the tester used R_th/R_f = 0.225 where the design gives 0.251 (12 µV),
       because the tap resistance was written R_u·L·6/70.
     - low
     - ``trim/design.py`` uses R_u·L(70 − L)/70, and ``tests/test_design.py`` checks it
       against a nodal solve.
     - ``make test``. chop and the tester now use 0.254 at level code 32, ends included
       (``trim/design.py``).
   * - R10
     - The mirror's A/B ratio (σ 0.12 %, about 0.24 mV at the amplifier input) lies outside
       the choppers.
     - low
     - None needed. The error is static and the trim removes it, and its drift falls in the
       drift rows.
     - Drift after trim is 7.5 to 20.2 ppm/°C over 18 seeds (``drift_mismatch`` met).
   * - R11
     - With the divider, benches and the tester that set the phase by clk's level would solve
       both "phases" as one and leave G·V_os (13.6 mV at seed 2) in the mean.
     - high
     - Each static solution prints its phase and fails on the wrong one, and the hint holds
       every node (doc/notes/311). In a479ac1 the phase was the divider's state, set by the
       hint's nodes (phase 1 from three clk pulses in the hint's power-up), and the start-up
       and enable records printed their phases too.
     - psrr and loop report phases 0 and 1 at every corner in CI. The CI run of a479ac1 solved
       both divider phases at every corner and seed except trim at fast_hot seed 1, which
       found no operating point. Open with the divider as ``clk_duty``.
   * - R12
     - Power-up, or ``en`` rising while clk is high, leaves the divider in an unknown or
       metastable phase, and the part then sits 2 to 4.5 % off.
     - high
     - In a479ac1 the divider was held in phase 0 while ``en`` was low or the core dead, and
       released through the sampler of R21 and R22.
     - The CI run of a479ac1: ``enable_phase`` met at every corner (``en`` raised with clk low,
       high and 20 ns before a rising edge, dropped in phase 1 at both clk levels) and
       ``startup_clk_held`` met at every corner and ramp. Open with the divider as
       ``clk_duty``.
   * - R13
     - reltol 1e-3 stopped a start-up record, and allows about 0.7 mV on d and qb against the
       detector's 5.3 mV margin.
     - medium
     - Not adopted. Every record runs at reltol 1e-4, because 1e-3 stopped 7 of 15 start-up
       and enable records.
     - Side-by-side runs in doc/notes/316 (schematic, b42c9ee).
   * - R14
     - At 500 kHz a 3σ offset gives about 0.67 mV of ripple at tt, and chop read the
       peak-to-peak over half a period.
     - medium
     - chop reads the ripple over whole 2 µs windows, each less the line through its
       neighbours' means (doc/notes/206). C_f grows if a seed reads over 0.5 mV at 500 kHz.
     - Ripple at 1 MHz is 0.0006 / 0.0005 / 0.0007 mV in chop, and 0.005 to 0.069 mV over
       ten tt seeds in CI. The CI run of a479ac1 (500 kHz) read 0.109 to 0.251 mV over ten tt
       seeds and 0.087 to 0.338 mV over six seeds each at slow_cold and fast_hot, so C_f stays.
   * - R15
     - The sense reservoir adds about 3 to 4.6 ns × dV/dt to V(d) − V(qb) during the ramp,
       which could release the detector early.
     - medium
     - No change. A release that lets the core fall back would fail the start-up row, which
       needs the record within 1 % of the conducting solution.
     - Start-up at slow_cold with the reservoirs in takes 49.9 µs after a 10 µs ramp, and
       50.0 and 49.9 µs at two seeds.
   * - R16
     - The trim bench's chopped record at fast_hot seed 1 (and seeds 3 and 5 at fast_hot and
       6 at tt) stops at 2.25 µs, because the tester integrated with gear.
     - high
     - The tester takes the fixture's recipe. A chopped record whose Newton start fails
       starts from the transient op, and last from the phase-0 solution with the array's
       HBTs off (doc/notes/311, 320).
     - trim ran to its end at all 21 corners and seeds (doc/ci-time.md).
   * - R17
     - At slow_cold every static sweep of the trim bench fails, so no slow_cold trim figure
       exists.
     - high
     - Every sweep starts from a Newton solution at 20 or 60 °C, and a transient op in its
       place fails the sweep (doc/notes/314).
     - trim runs at slow_cold with a drift of 17.0 ppm/°C, and 7.5 to 17.8 ppm/°C over six
       seeds.
   * - R18
     - A whole-circuit record at ss, 3.6 V, −40 °C stops in its static solution, and psrr and
       loop fail there too, because the fixture picks its hint by supply alone
       (doc/notes/318).
     - high
     - Hints are made at every corner, temperature and supply that a static solution starts
       from and picked by supply, resistor corner and temperature, and each bench prints the
       hint it took. At ss_3v0_105c, where Newton fails even from its own hint, the hint
       sets the transient op alone (doc/notes/322).
     - ``make crossings`` at 3b9197e: all 44 benches and crossings met, with chop and
       startup_held at ss_3v6_m40c and ff_3v0_105c (doc/crossings.md). Every whole-circuit
       run of CI prints the hint of its own corner.
   * - R19
     - Not a fault. Chop with a 2 µs clock period (500 kHz chopping, no divider) on tt seeds
       1 to 4 cut vos at every seed (16.0 to 8.2 µV at seed 1), left the static mean's curvature bias (15 to 21 µV) as it was,
       raised the ripple at seed 1 from 0.069 to 0.28 mV and cut a run's CPU time to 0.63×.
     - none
     - The divider is the lever for the residual, the duty and the CPU time at once.
     - The CI run of a479ac1 cut the residual at ten tt seeds from −34.3 … +56.6 µV to
       −10.3 … +33.1 µV, but its clock generator (156 devices against 42) made a chop run
       take 98 s against 79 s in the CI run of 3759187, and that run took 246 CPU-minutes.
       Open as ``clk_duty``.
   * - R20
     - At slow_cold seed 1 and 105 °C the trim bench reads the chopped level 0.523 mV off the
       static mean (row 0.3 mV). The 12 µs record starts from static phase 0, and its lag correction
       takes out 8.1 mV with a 4 to 6 % error.
     - high
     - The chopped records of trim, chop and chop_at start with their analog nodes at the
       mean of the two static phases, the clock generator's at phase 0 (doc/notes/321).
     - The largest correction of a trim record is 0.16 mV over 21 runs (was 7 to 13 mV). At
       slow_cold seed 1 the record reads 0.203 mV, and 12 µs and 80 µs records agree within
       0.008 mV. 17 of 18 seeds meet ``dc_agreement_mismatch``, and slow_cold seed 6 reads
       0.302 mV (0.308 mV from 80 µs), the chopper's residual. Open until the divider.
   * - R21
     - With ``en`` low and clk running, a sampler that sees clk draws 0.1 to 0.4 µA against
       the 20 nA of ``power_down``. Sampling behind the en-gated NAND instead turns ``en``
       rising with clk high into a false edge.
     - medium
     - ``en`` keeps gating the input NAND. In a479ac1 the divider's hold was released only at
       the second falling edge of the gated clock after ``en`` and ``run``.
     - ``power_down`` met with clk running in CI. In the CI run of a479ac1 the clock generator
       drew 0.003 to 1.3 nA with ``en`` low and clk running (``clkgen_power_down``) and
       ``enable_phase`` was met at every corner. Open with the divider as ``clk_duty``.
   * - R22
     - ``run`` releases the divider asynchronously, so about 1 start-up in 100 releases it
       inside a clk edge, and for about 250 ns after ``en`` rises ``run`` still reads
       "alive".
     - high
     - In a479ac1 ``en`` and ``run`` passed through one two-stage sampler, the hold was
       asserted at once, and the release was armed only after ``run`` had read "dead" since
       ``en`` rose. Its review found that a short ``en`` low with the core alive never arms
       it (C2 below).
     - The CI run of a479ac1: the first toggle came at the expected rising edge after ``en``
       rose 20 ns before a rising clk edge at every corner (clkgen). Open with the divider as
       ``clk_duty``.
   * - R23
     - The plan's rule "hint at its own temperature, or continuation" forbids the slow_cold
       trim's working start and prescribes the upward sweep that stopped at −35 °C.
     - medium
     - As in R18, hints are made at 20 and 60 °C at each corner and at each crossing's own
       point, and the trim tester's sweeps run outward from the 20 or 60 °C hint.
     - trim at all 21 corners and seeds names the hint each static solution started from
       (tt_20c, slow_cold_20c, fast_hot_60c), and ``make crossings`` met at every crossing.
   * - R24
     - The CPU budget rested on reltol 1e-3 for start-up and enable, which stopped 7 of 15
       records (doc/notes/316), and left out the duty rows with seeds.
     - medium
     - Every record stays at reltol 1e-4. The start-up and enable records end once their
       figures are decided (doc/notes/325), which took their CPU time to 0.67× in side-by-side
       runs with no figure moved.
     - CI took 178 CPU-minutes, by bench in doc/ci-time.md, against 217 for 3e683f9 with the
       same spec table. The CI run of a479ac1, with the divider and its duty rows, took 246.
   * - R25
     - The residual budget counts the σ of one cascode instead of the pair's difference
       (about 27 µV σ at 1 MHz), leaves out the PMOS cascodes, and ties the overlap to the
       gap, which spans 8.1 to 16.3 ns over the crossings.
     - medium
     - In a479ac1 an SR latch per make-before-break phase set the overlap apart from the
       gap, and the cascodes were grown 4× when ten tt seeds read 44 µV at 3σ. The larger
       cascodes raised the residual (seed 3: 31.2 to 48.4 µV) and were undone
       (doc/notes/326).
     - The CI run of a479ac1: overlap 1.27 to 1.58 ns at the three corners (``overlap_max``
       met), 1.23 to 2.12 ns over the five crossings in the block bench. Open as
       ``overlap_apart``, since the latches came with the divider.
   * - R26
     - The review table stood in two files and its R2-1 row quoted first-landing figures.
       ``trim/procedure.py`` opened with a summary that cited the plan, and most circuit
       files open with paragraphs on ports and steps.
     - low
     - The table is this one file with the current figures, ``trim/procedure.py`` opens with
       a title, and the bench targets draw the layout first, so ``make chop`` runs on a
       fresh clone.
     - This file, and ``make -n chop`` in a fresh clone. Every circuit, bench and script now
       opens with a title line only.

Review of the clock divider
---------------------------

The divider's third attempt (commit a479ac1, doc/notes/326) had its sampler, divider and
make-before-break latches read and run by a reviewer with no part in them, on its first cut
(NAND latches, the reset delay at l = 2 µm, the block bench starting from an operating point).
The reviewer ran the block bench at tt, slow_cold, fast_hot and ss_3v0_105c. A scratch deck for
the sampler's timing did not finish, so C3, C4 and C5 rest on reading. The dispositions below
were made in a479ac1, and their figures are from its block bench (schematic) at the three
corners and five crossings. That attempt's fresh-clone CI run then stopped 6 of 72 whole-circuit
records, so the divider and these fixes are not in this revision (``clk_duty``,
``overlap_apart``).

.. list-table::
   :header-rows: 1
   :widths: 5 31 7 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Shown by
   * - C1
     - The overlap read 3.18 ns at ss, 3.0 V, 105 °C, over the 3 ns limit, and the rows run
       at the three corners only. The overlap is a sum of gate delays and follows the corner.
     - high
     - The reset delay's inverters were made l = 1.4 µm (from 2 µm), which centres the
       overlap near 1.5 ns.
     - Overlap 1.23 to 2.12 ns and gap 8.7 to 17.4 ns over the three corners and five
       crossings (clkgen, doc/notes/326).
   * - C2
     - A short ``en`` low that leaves the core running never lets ``run`` read dead, so the
       arm stays clear and the divider stays held in phase 0 until ``en`` falls again.
     - medium
     - None in a479ac1. The release rule (R22) needs a dead reading, so a restart needs
       ``en`` low long enough for the core to die. The time was not simulated.
     - Open with the divider (``clk_duty``).
   * - C3
     - The bench never raises ``run`` near a sampling edge, so the sampler's metastability is
       not run.
     - low
     - None. The first stage has at least 400 ns to resolve before the second samples it,
       and a late resolution moves the first toggle by one clk period.
     - Reading only.
   * - C4
     - A short dip of ``run`` while running clears the sampler at once and can cut a phase
       short.
     - low
     - None. ``run`` falls only when the core dies, and the part then restarts.
     - Reading only.
   * - C5
     - Gap and overlap are read at ``vdd``/2, not at the switches' thresholds.
     - low
     - None in a479ac1. The overlap at the thresholds is longer by part of the drivers'
       edges (about 2 ns into 150 fF), and chop's residual rows hold the effect.
     - The CI run of a479ac1: six seeds each at slow_cold and fast_hot read −1.1 to
       +48.7 µV of input error.
   * - C6
     - The bench's rail check skipped most nodes and kept a failed measure's old value, the
       hold check read ``p1`` and ``p2`` only, and the block's current had no row.
     - medium
     - The rail check preset each value to mid-rail and read 32 nodes, the hold check read
       every phase output, and ``clkgen_current`` held 5 µA.
     - ``enable_phase`` and ``clkgen_current`` met at every corner in the CI run of a479ac1.
   * - C7
     - The bench started from an operating point with ``en`` low, not from a supply ramp.
     - low
     - The bench ramped the supply from 0 V with ``uic`` (the operating point failed at
       ss_3v6_m40c with the final latches).
     - clkgen at every corner and crossing (a479ac1).
   * - C8
     - Chopped records started from the phase-0 hint, whose divider is held, so the chopper
       stayed in phase 0 for 2.25 µs and no bench checked that a record chops.
     - medium
     - Chopped records took the clock generator's nodes from the phase-1 hint (hold
       released), and chop and enable failed a record in which ``p2`` did not rise eight and
       ten times in their windows.
     - Lag corrections of 0.02 to 0.13 mV at ten tt seeds in the CI run of a479ac1, against
       0.28 to 0.77 mV in a hand run from the held phase 0 (doc/notes/326).
   * - C9
     - None: with ``en`` low only the input NAND's clk gate moves.
     - none
     - —
     - ``clkgen_power_down`` met at every corner (a479ac1).
   * - C10
     - An inverter subcircuit was defined and not used.
     - low
     - Removed.
     - ``circuits/clkgen.sp`` of a479ac1.
