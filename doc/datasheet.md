# bgr: 0.600 V chopper-stabilised bandgap reference, IHP SG13G2

`bgr` is a hard macro that gives you 0.600 V for the clock and bias section of an optical-link
transceiver. It runs from one supply of 3.0 to 3.6 V at junction temperatures from −40 to
105 °C, and after a two-point production trim at 20 and 60 °C its output drifts by at most
30 ppm/°C. Every device is the kit's own (sg13_hv MOS, npn13G2, rppd and cap_cmim).

The core is a current-mode (Banba) bandgap. Two diode-connected npn13G2 branches in a 1:8
emitter ratio are each shunted by an rppd resistor, so no HBT carries a collector-emitter
voltage. A two-stage Miller amplifier with an sg13_hv PMOS input pair forces the two branch
nodes equal, and choppers at its input and output cancel its offset. The clock generator turns
your `clk` into two non-overlapping phases for the input chopper and two make-before-break
phases for the output and load choppers. Cascoded PMOS mirrors copy the core current into an
output resistor whose taps give a 6-bit level trim. Switched taps of the PTAT resistor give a
4-bit slope trim. An rppd and cap_cmim low-pass removes the chopping ripple before `vref`, and a
current-injection start-up brings the core up and lets go once the 8× branch conducts.

## Pins

Pins of the top cell `bgr`, in port order:

| pin | direction | level | function |
|---|---|---|---|
| `vdd` | supply | 3.0 to 3.6 V | the one supply |
| `vss` | supply | 0 V | ground and substrate |
| `en` | input | CMOS, 0 or `vdd` | high runs the reference, low turns every current off |
| `clk` | input | CMOS, 0 or `vdd`, 1 MHz | chopping clock |
| `lvl5` … `lvl0` | input | CMOS, static | level trim code, `lvl5` the MSB, 0.5 mV a step, mid code 32 |
| `slp3` … `slp0` | input | CMOS, static | slope trim code, `slp3` the MSB, mid code 8 |
| `vref` | output | 0.600 V | through the output filter, about 0.93 MΩ source resistance |

`vref` is meant for high-impedance loads only. Its source resistance is the filter's R_f (741 kΩ
at tt) in series with the level tap's own 188 kΩ at mid code, and every figure below was
simulated with 2 pF on it. A DC load current moves the output by its product with that
resistance (1 nA gives 0.93 mV).

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply `vdd` | 3.0 | 3.3 | 3.6 | V |
| junction temperature | −40 | 27 | 105 | °C |
| `clk` frequency | | 1 | | MHz |
| `clk` duty cycle | 49.9 | 50 | 50.1 | % |
| `clk` rise and fall time | | | 5 | ns |
| capacitance on `vref` | | 2 | | pF |

The sign-off corners are tt (tt MOS, 3.3 V, 27 °C), slow_cold (ss MOS, 3.0 V, −40 °C, rppd,
cap_cmim and HBT at wcs) and fast_hot (ff MOS, 3.6 V, 105 °C, the passives and HBT at bcs).

## Clock and enable

Drive `clk` with a 1 MHz square wave, which may also run while `en` is low. In this revision the
clock generator has no divider, so each chopper phase lasts exactly as long as `clk` stays low
(phase 0) or high (phase 1). A difference between the two phase durations leaves that share of
the amplifier's raw offset at its input. The residual-offset budget allows the phases to differ
by 0.2 % of the period, which is why the duty cycle must be 50 ± 0.1 % (±1 ns at 1 MHz) with
edges of 5 ns or faster. The clock generator adds 0.04 % (tt), 0.00 % (slow_cold) and 0.08 %
(fast_hot) of its own, and keeps a gap of at least 9.9 ns between the input chopper's phases
(`clkgen` bench, CI run). Every figure below was simulated with a 50.0 % clock, so the effect of
another duty cycle has not been simulated in this revision. A divide-by-two that makes each
phase one whole `clk` period whatever the duty was designed and run (doc/notes/326). Its block
bench (schematic) put the phases within 0.011 % of each other at 40 to 60 % duty, but 6 of the
72 whole-circuit records of its CI run (a479ac1, drawn parts extracted) stopped in the simulator
at its toggling edge, so it is not in this revision.

If you stop `clk`, the chopper stays in the phase that it stopped in, and `vref` moves to that
static phase's level. The two static levels lie on either side of the chopped level, each off by
the amplifier's raw offset times about 4.5. At the ten tt samples of the CI run they lie 0.6 to
31.4 mV apart (`chop` bench, sch+ext). The accuracy figures therefore hold only with `clk`
running. Static phase 0 is `clk` held low after `en` rises, and static phase 1 is `clk` held
high.

Raise `en` with the supply or any time after it. The start-up injects current into the core
until its detector sees the 8× branch conducting, then lets go and re-arms only if the core
dies. The clock may start later than the supply. In that case `vref` settles to static phase 0
and moves to the chopped level within 1 % at the first `clk` edge. With `en` low every current
is off, and the clock generator is held in phase 0. `vref` has no pull-down, so it then decays
through the filter and the level tap.

## Trimming

The trim codes are pins, so you hold them in your own fuses or register. Each part needs one
two-point trim, which the production procedure in `trim/procedure.py` computes from six readings
of `vref` (two more after each miss):

1. At 20 °C and at 60 °C, it reads `vref` at mid codes (level 32, slope 8) and at slope
   code 12.
2. It solves the core's falling (V_BE) and rising (PTAT) parts at both temperatures with the
   design's resistor ratios (`trim/design.py`, rppd end terms included).
3. It picks the slope code whose predicted curve has the least box drift from −40 to 105 °C,
   and then the level code that brings the larger of the 20 and 60 °C errors closest to zero.
4. It programs the codes and reads `vref` at both temperatures again. The part passes when
   both readings lie within 0.600 V ± 1 mV. After a miss it moves the level code by the mean
   error, at most twice.

The procedure never returns codes that it has not verified. It raises `TrimFailure` (with the
unverified result attached) after the last miss, and `MeasurementError` for a reading that is
missing, not a number, outside 0.3 to 0.9 V, or unmoved by the slope code.

On a tester you connect the procedure through `trim/ate.py`. You give `AteStub` three callables
of your own: `set_temperature(temp_c)`, which returns once the part is soaked,
`set_codes(level, slope)`, which drives the trim pins, and `read_vref()`, which returns the
chopped output in volts averaged over a whole number of `clk` periods. An optional
`burn(level, slope)` stores the final codes. For example:

```python
from trim import procedure
from trim.ate import AteStub

ate = AteStub(chamber.soak, pins.drive_codes, meter.read_mean, burn=fuses.write)
result = procedure.trim(ate.measure, program=ate.program)
print(result.level, result.slope, result.errors_mv)
```

In simulation the trim bench (`benches/trim.py`) gives the procedure the mean of the two static
phases from DC solutions, and takes the accuracy figures from chopped transients at the final
codes, the state the part runs in. In the CI run it found and verified codes at every corner and
at all 18 mismatch samples, with level codes from 24 to 43 and slope codes from 6 to 11, well
inside both ranges.

## Electrical characteristics

Every figure in this section comes from the fresh-clone CI run of commit 3759187 (`.ci/run`,
which runs `signoff run` on `signoff/bgr.toml` and `signoff/core.toml`). Its verdict is SIGNOFF
OPEN for `bgr`, with every failure on `signoff/pending`, and SIGNOFF PASS for `core`. The column
"from" says what was simulated:

- **sch+ext**: the whole circuit, with `hbt_array`, `core_res` and `amp_front` taken from
  their extracted layout (capacitance only) and every other block from its schematic, with
  junction areas and estimated wire loads. signoff labels these figures "schematic", because
  not every block is drawn.
- **ext**: a drawn part alone, from its extracted layout (`signoff/core.toml`, and the `vbe`
  bench of `signoff/bgr.toml`).
- **sch**: one device or block alone, from its schematic.

Only the model's own row comes from the model. The benches drive `en`, `clk` and the codes from CMOS
drivers on `vdd` through 1 kΩ with 5 ns edges, feed `vdd` through 1 Ω, and load `vref` with 2 pF
(`benches/fixture.sp`). Codes are mid codes unless a row says otherwise. Mismatch samples are
ten at tt for `chop`, six a corner for `trim`, two a corner for `startup` and ten a corner for
`det`. A limit marked "project" belongs to the project's own rows, and one marked "stretch" is
printed and gates nothing.

| quantity (limit) | tt | slow_cold | fast_hot | from | bench | stands |
|---|---|---|---|---|---|---|
| `vref` before trim, chopped (0.595 to 0.605 V at tt, 0.585 to 0.615 V) | 0.5991 V | 0.6009 V | 0.5959 V | sch+ext | chop | met |
| `vref` before trim, 10 samples at tt (no limit, the level trim spans −16 to +15.5 mV) | 0.5828 to 0.6044 V | | | sch+ext | chop | |
| residual offset at the amplifier input, whole chop periods (±150 µV) | 4.4 µV | 2.8 µV | −9.1 µV | sch+ext | chop | met |
| the same, 10 samples at tt (±150 µV) | −34.3 to +56.6 µV | | | sch+ext | chop | met |
| the same at slope codes 0 and 15 (±150 µV, project) | 11.9 and 6.4 µV | 8.2 and 4.1 µV | 1.2 and −5.8 µV | sch+ext | chop_at | met |
| chopped minus static mean at the input, divided by 4.5 (±35 µV, project) | 7.3 µV | 4.3 µV | −5.3 µV | sch+ext | chop | met |
| the same, 10 samples at tt (±35 µV, project) | −29.2 to +71.9 µV | | | sch+ext | chop | **not met** |
| the same at slope codes 0 and 15 (±35 µV, project) | 14.0 and 11.2 µV | 9.1 and 6.8 µV | 6.3 and −1.6 µV | sch+ext | chop_at | met |
| ripple at `vref`, peak to peak, less the filter's settling (1 mV) | 0.0006 mV | 0.0005 mV | 0.0007 mV | sch+ext | chop | met |
| the same, 10 samples at tt (1 mV) | 0.0015 to 0.069 mV | | | sch+ext | chop | met |
| supply current, clock included (110 µA at tt) | 52.5 µA | 43.3 µA | 66.3 µA | sch+ext | chop | met |
| supply current with `en` low, `clk` running (20 nA, project) | 3.3 nA | 4.6 nA | 6.7 nA | sch+ext | enable | met |
| supply rejection at 10 kHz, each static phase (50 dB) | 67.5 dB | 68.8 dB | 64.2 dB | sch+ext | psrr | met |
| phase margin of the amplifier loop, each static phase (45°) | 85.6° | 86.2° | 85.3° | sch+ext | loop | met |
| unity-gain frequency of that loop | 99 kHz | 93 kHz | 108 kHz | sch+ext | loop | |
| output noise at 100 kHz, .noise estimate in each static phase (250 nV/√Hz, stretch) | 64 nV/√Hz | 49 nV/√Hz | 81 nV/√Hz | sch+ext | noise | met |
| gap between the input chopper's phases (3 ns) | 10.7 ns | 9.9 ns | 12.0 ns | sch | clkgen | met |
| make-before-break overlap, `p1m`/`p2m` and `p1mb`/`p2mb` (1 ns, project) | 10.7 and 10.6 ns | 9.9 and 9.8 ns | 12.0 and 11.9 ns | sch | clkgen | met |
| start-up to within 1 % after a 10 µs and a 200 µs supply ramp (100 µs) | 41.5 and 0 µs | 49.9 and 0 µs | 30.5 and 0 µs | sch+ext | startup | met |
| the same, 10 µs ramp, 2 samples a corner (100 µs) | 41.5 and 41.5 µs | 49.9 and 50.0 µs | 30.5 and 30.6 µs | sch+ext | startup | met |
| start-up with `clk` held low to static phase 0, 10 µs and 200 µs ramps (100 µs, project) | 41.3 and 0 µs | 49.7 and 0 µs | 30.2 and 0 µs | sch+ext | startup_held | met |
| chopped level within 1 % after `clk` starts 60 µs late (100 µs, project) | 0 µs | 0 µs | 0 µs | sch+ext | startup_held | met |
| settling from `en` rising, supply on, `clk` running (100 µs, project) | 43.3 µs | 51.4 µs | 35.4 µs | sch+ext | enable | met |
| start-up detector re-arm threshold, 10 samples a corner (above 2 mV, project) | 6.7 to 8.4 mV | 5.3 to 7.0 mV | 8.1 to 9.9 mV | sch | det | met |
| start-up detector release threshold, 10 samples a corner (below 40 mV, project) | 18.7 to 20.3 mV | 15.2 to 16.8 mV | 22.5 to 24.1 mV | sch | det | met |
| drift after trim, box method, −40 to 105 °C (30 ppm/°C, stretch 20) | 7.5 ppm/°C | 17.0 ppm/°C | 14.3 ppm/°C | sch+ext | trim | met |
| the same, 6 samples a corner (30 ppm/°C) | 8.2 to 17.5 ppm/°C | 7.5 to 17.8 ppm/°C | 9.8 to 20.2 ppm/°C | sch+ext | trim | met |
| trimmed error at 20 °C and 60 °C, chopped (±1 mV) | +0.08 and −0.00 mV | +0.44 and −0.02 mV | +0.15 and −0.22 mV | sch+ext | trim | met |
| the same at 20 °C, 6 samples a corner (±1 mV) | −0.18 to +0.54 mV | −0.23 to +0.60 mV | +0.00 to +0.64 mV | sch+ext | trim | met |
| the same at 60 °C, 6 samples a corner (±1 mV) | −0.16 to +0.50 mV | −0.16 to +0.36 mV | −0.27 to +0.38 mV | sch+ext | trim | met |
| chopped minus static mean after trim, worse of −40 and 105 °C (0.3 mV) | 0.038 mV | 0.024 mV | 0.056 mV | sch+ext | trim | met |
| the same, 6 samples a corner (0.3 mV) | 0.047 to 0.288 mV | 0.072 to 0.302 mV | 0.058 to 0.233 mV | sch+ext | trim | **not met** |
| trim codes found and verified, slope and level | 8 and 34 | 7 and 40 | 8 and 38 | sch+ext | trim | met |
| the same, 6 samples a corner | 6 of 6 | 6 of 6 | 6 of 6 | sch+ext | trim | met |
| every slope and level code reaches its own tap, largest error (0.05 mV, project) | 1.6e-8 and 3.1e-8 mV | | | sch | slope_tree | met |
| R2/R1 for zero slope, from V_BE(T) of the array's HBTs (5.9 to 6.8, project) | 6.37 | 6.23 | 6.48 | ext | vbe | met |
| ΔV_BE of `hbt_array`, Q1 against the 8 units at equal currents (53.6 to 56.6 mV) | 55.11 mV | 55.13 mV | 55.09 mV | ext | vbe | met |
| R2/R1(8) of `core_res` (5.91 to 6.04) | 5.977 | 5.978 | 5.976 | ext | core_res | met |
| current pumped by the `amp_front` input chopper (±0.27 nA) | −0.0013 nA | −0.0011 nA | −0.0013 nA | ext | amp_front | met |
| model against the transistors, trimmed output, −40 to 105 °C (0.6 mV) | 0.073 mV | 0.089 mV | 0.083 mV | model and sch+ext | model | met |

These figures are not met:

- At four of the ten tt samples (1, 5, 6 and 7) the chopped level lies above the static-phase
  mean by +47.2, +42.8, +57.6 and +71.9 µV referred to the amplifier input, against the
  project's ±35 µV. The residual offset itself meets its ±150 µV at every sample. The error
  is each sample's residual offset plus the static mean's own curvature bias of about 15 µV
  (doc/notes/315).
- At slow_cold sample 6 the trimmed chopped output at 105 °C lies 0.302 mV from the static-phase
  mean, against 0.3 mV. The other 17 samples meet it. The excess is the same residual offset,
  times about 4.5 at the output, plus the same bias (doc/notes/321).

The stretch drift row of 20 ppm/°C is judged at the three corners only, where it is met. One
mismatch sample, fast_hot sample 5, reads 20.2 ppm/°C. The section Model below describes the
model and its agreement with the transistors. `signoff/pending` holds the reason for
each open row and for the parts not yet built, among them the clock generator's divider and
the make-before-break overlap set apart from the gap.

## Plots

`make plots` runs `doc/plots.py` on the run folders of a sign-off run (by default
`build/signoff/bgr`), and the plots here were drawn from those of the CI run of 1d7b8aa, whose
figures are those of 3e683f9 and 3759187. For a waveform it copies the run's expanded deck into
`build/plots/`, adds a `wrdata` after the analysis, runs it again, and stops unless the rerun
prints the run's own figures. The trim curves are the ones that each trim run prints (a run
that printed none is replayed with the transistor tester, `benches/tester.py`, and checked
against the run's measurements). Every plot is sch+ext.

![Supply rejection](plots/psrr.png)

Supply rejection from `vdd` to `vref` against frequency, .ac in each static phase at tt,
slow_cold and fast_hot (CI run folders `spec/psrr/CORNER_phase_0` and `_phase_1`). The rejection
falls to its lowest, 47.2 dB (fast_hot) to 48.7 dB (slow_cold), between 250 and 320 kHz, where
no limit applies.

![Start-up](plots/startup.png)

Start-up at tt after a 10 µs supply ramp, with `en` riding the supply and `clk` running (CI run
folder `spec/startup/tt_tramp_10u`). The dotted lines are the 1 % band around the mean of the
two static phases, and `vref` enters it for good 41.5 µs after the ramp.

![Output noise](plots/noise.png)

Output noise density at `vref`, a .noise estimate with the chopper held in static phase 0 and in
phase 1 (CI run folders `spec/noise/CORNER_phase_0` and `_phase_1`). ngspice has no periodic
noise analysis, so the input pair's flicker noise counts in full here, while the running chopper
moves it up to the chopping frequency. The estimate is therefore pessimistic below a few tens of
kilohertz (1.04 µV/√Hz at 1 kHz at tt).

![Ripple](plots/ripple.png)

`vref` and the level tap over two `clk` periods, 20 to 22 µs into the chopped record at tt with
2 pF on `vref` (CI run folder `spec/chop/tt`). At the nominal corner the raw offset is almost
zero, so what the tap shows is mostly the clock's feedthrough at each edge, and `vref` still
creeps by about 1 µV as its filter settles. The ripple figure (0.62 µV) is read less that creep.
At the ten tt samples the ripple reaches 0.069 mV.

![Trimmed output](plots/trim.png)

Trimmed output against temperature, the mean of both static phases from DC sweeps at the final
codes, for tt, slow_cold and fast_hot (thick) and their six mismatch samples each (thin). The
curves are those that the CI run folders `spec/trim/CORNER` and `spec/trim/CORNER_sample_N`
printed, and their box drifts equal the run's. The dotted lines mark the trim
temperatures.

## Layout

Three parts of the core are drawn in Magic Tcl (`layout/`), extracted and simulated in place in
every whole-circuit bench. Each passes DRC and LVS in `signoff/core.toml` (CI run), and the
project's own script (`layout/rules.py`, `make rules`) finds no violation of LU.b or of the
wide-metal spacing rules on them. The rest of the macro, including its large capacitors (the
18 pF Miller capacitor and the 7.5 pF filter capacitor) and the 741 kΩ filter resistor, is not
drawn yet.

| part | contents | size |
|---|---|---|
| `hbt_array` | Q1 at the centre of a 3×3 common centroid with the eight Q2 units, a ring of 16 dummies | 31.2 × 32.0 µm |
| `core_res` | R2a, R2b and the tapped R1 string interdigitated in rppd bars of one width, with dummies | 27.3 × 133.3 µm |
| `amp_front` | the amplifier's PMOS input pair in common centroid, its input, output and load choppers, each mirrored about the pair's axis, and a 0.49 pF charge reservoir on each input | 42.9 × 82.9 µm |

![hbt_array](../layout/hbt_array.png) ![core_res](../layout/core_res.png) ![amp_front](../layout/amp_front.png)

## Model

`model/bgr.sv` is a real-number SystemVerilog model of the macro with its own pins: `vdd` and
`temp` (junction temperature in °C) are `real` inputs, `en`, `clk`, `lvl[5:0]` and `slp[3:0]` are
logic, and `vref` is a `real` output. It solves the core's equations at each step, with every
figure taken from block simulations at one corner:

| model line | equation | from |
|---|---|---|
| `v_be1` | V_BE1 = V_G (1 − x) + V_r x − η V_T ln x + NF V_T ln(I / I_ref), x = T / 300.15 K | `hbt_array`, Q1 at 2.7 µA × x and at 10 % more |
| `dv_be` | ΔV_BE = ΔV_BE0(T) + NF V_T ln(I_Q1 / I_Q2) | `hbt_array`, Q1 against the 8 units at equal currents |
| `i_q2` | I_Q2 R1(s) = ΔV_BE + V_os | `core_res`, R(t_s → qb) at the core's node voltages |
| `i_b`, `i_q1` | I_B = I_Q2 + (V_BE1 + V_os + I_Q2 R(d → t_s)) / R2b, I_Q1 + V_BE1 / R2a = (1 + ε) I_B | `core_res`; `mirror` with `bias`, I_A / I_B at the core's drains |
| `v_phase` | V_ref = m I_A (R_base + L R_step) | `mirror`, m = I_out / I_A at two supplies; `level_dac` at codes 0 and 63 |
| `vref` | one pole at `LOOP_HZ`, then (R_f + R_th)(C_f + C_LOAD) | `out_filter`, `level_dac`'s tap resistance |

Every resistance is fitted as a quadratic in temperature, which is exact for rppd with its end
terms. The chopper turns the amplifier's raw offset `VOS_RAW` (a parameter, 0 V by default)
over between the phases, so the model's static mean is the trim's figure and its ripple follows
the offset. The chopper phase copies `clk`, as the circuit does in this revision, and `en` low
holds phase 0 and lets `vref` decay through the filter. The amplifier's own offset is not taken
from a block simulation (doc/notes/323), and the ripple that the model gives for a raw offset is
an estimate through the design's 100 kHz loop crossover.

The command bench `model` (`benches/model.py`) simulates the blocks through the sign-off
netlist, so the drawn parts are extracted, writes the parameter file, runs the production
procedure on the transistors, and compares the model with the transistors' trimmed static mean
from −40 to 105 °C at those codes:

| figure (limit) | tt | slow_cold | fast_hot | from |
|---|---|---|---|---|
| model against the transistors, largest difference (0.6 mV) | 0.073 mV | 0.089 mV | 0.083 mV | model and sch+ext |
| trim codes of the transistors, slope and level | 8 and 34 | 7 and 40 | 8 and 38 | sch+ext |
| level step at those codes, 27 °C (0.495 to 0.510 mV, project) | 0.503 mV | 0.499 mV | 0.504 mV | model |
| box drift of the model at those codes | 7.2 ppm/°C | | | model |

To use it, compile it with Icarus Verilog and a parameter file: `iverilog -g2012 -I model/tt
model/bgr.sv your_bench.sv`. `model/tt/bgr_params.svh` holds the parameters of a tt run of the
model bench (`make model-params`), and `model/tb_bgr.sv` is its self-checking testbench, which
`make test` runs. `make model-records CORNER=C` runs the model bench at a corner and then the
records too long for CI: every level and slope code at 20 and 60 °C, every slope code against
temperature, and the output against supply. Their summaries are in `doc/model-records-tt.md`,
`doc/model-records-slow_cold.md` and `doc/model-records-fast_hot.md`. At every corner every
level step of both code maps lies between 0.46 and 0.55 mV, the procedure run on the model picks
the transistors' slope code and a level code one step away or the same, and the output moves by
less than 0.002 mV/V over the supply range, as the mirror's block simulation gives it. The
supply rejection plot above gives the whole circuit's figure.
