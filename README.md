# bgr: chopper-stabilised current-mode bandgap reference, 0.600 V, IHP SG13G2

`bgr` is a hard macro for the clock and bias section of an optical-link transceiver: a Banba
(current-mode) bandgap reference with a chopper-stabilised amplifier and a two-point
production trim at 20 and 60 °C. Output 0.600 V into high-impedance loads, 30 ppm/°C after
trim, 3.0–3.6 V, −40 to 105 °C junction. Every device is the kit's: sg13_hv MOS, npn13G2,
rppd and cap_cmim. Circuits are hand-written SPICE (`circuits/`, one block a file), benches
are plain ngspice decks (`benches/`), the production procedure is Python (`trim/`), and a
real-number SystemVerilog model (`model/bgr.sv`) gives the output against temperature, supply
and codes from the blocks' own simulations.

## Block diagram

```
 clk ─► clkgen ─► p1 p2 (non-overlapping: input chopper) ─────────────┐
                  p1m p2m (make-before-break: output and load choppers) ─┐
        ┌─ mirror (cascoded PMOS, gate VG) ────────────────────────────┐
        │ I_A            I_B                          I_out = I_A/2     │
        ▼                ▼ node d                         ▼             │
  node a ─┬─ R2a       R2b ─┬─ R1 string, 16 taps ─ qb   level_dac: R_base + 64-step string
          │                 │   slope_sel: tap s ─► sense    └─ 6-level tree ─► out_filter ─► vref
        Q1 (1x)           Q2 (8x) ◄── qb                          (rppd R_f, cap_cmim C_f)
          └─────────────────┴──── hbt_array
  a ─ replica tree + rppd ─► amp_front: input chopper ─ PMOS pair ─ output chopper (folding
  sense ──────────────────►   nodes ↔ NMOS cascodes) ─ load chopper (PMOS mirror) ─► amp:
                              folded cascode ─ PMOS CS (cascoded NMOS sink) ─► VG, Miller Cc+Rz
  bias ─► tail, sinks, cascode gates     startup ─► injects until V(d)−V(qb) shows Q2 conducting
```

Pins (top cell `bgr`, in port order): `vdd vss en clk lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 slp3 slp2
slp1 slp0 vref`. The datasheet is [doc/datasheet.md](doc/datasheet.md).

## Results

Figures of the fresh-clone `.ci/run` of 3759187 (**CI** = `signoff run signoff/bgr.toml`,
December 25, 178 CPU-minutes): SIGNOFF OPEN with 37 of 39 rows met, every failure on
`signoff/pending`, and the four planted faults caught. Its spec table equals that of 3e683f9.
Wall and CPU time, by bench, are in [doc/ci-time.md](doc/ci-time.md).
The commits after that run change documents only. The three drawn parts of the core
(`hbt_array`, `core_res`, `amp_front`) are simulated from their extracted layout in every
whole-circuit bench, the other blocks from their schematics; signoff labels such figures
"schematic" because not every cell is drawn. The drawn parts alone are signed off in
`signoff/core.toml` (SIGNOFF PASS: ΔV_BE 55.1 mV, R2/R1(8) 5.977, pumped current −0.001 nA at tt).

| row (limit) | tt | slow_cold | fast_hot | bench | stands |
|---|---|---|---|---|---|
| vref before trim, chopped (0.595–0.605 tt; 0.585–0.615) | 0.5991 V | 0.6009 V | 0.5959 V | chop | met |
| residual offset vos (±150 µV) | 4.4 µV | 2.8 µV | −9.1 µV | chop | met |
| residual offset, 10 seeds at tt (±150 µV) | −34.3 … +56.6 µV | | | chop | met |
| ripple, 2 pF, less the filter's settling (1 mV p-p) | 0.0006 mV | 0.0005 mV | 0.0007 mV | chop | met |
| ripple, 10 seeds at tt (1 mV p-p) | 0.001 … 0.069 mV | | | chop | met |
| supply current, clocks included (110 µA, tt) | 52.5 µA | | | chop | met |
| chopped − static mean at the input, /4.5 (±35 µV, project) | 7.3 µV | 4.3 µV | −5.3 µV | chop | met |
| the same, 10 seeds at tt (±35 µV, project) | −29.2 … +71.9 µV (4 outside) | | | chop | pending |
| the same at slope codes 0 / 15 (±35 µV, project) | 14.1 / 11.2 µV | 9.2 / 6.8 µV | 6.3 / −1.7 µV | chop_at | met |
| residual offset at slope codes 0 / 15 (±150 µV, project) | 11.9 / 6.4 µV | 8.2 / 4.0 µV | 1.2 / −5.9 µV | chop_at | met |
| phase margin, both phases (45°) | 85.6° | 86.2° | 85.3° | loop | met |
| supply rejection at 10 kHz, both phases (50 dB) | 67.5 dB | 68.8 dB | 64.2 dB | psrr | met |
| output noise at 100 kHz, .noise estimate in a static phase (250 nV/√Hz, stretch) | 63.6 | 49.4 | 81.2 nV/√Hz | noise | met |
| non-overlap gap (3 ns) | 10.7 ns | 9.9 ns | 12.0 ns | clkgen | met |
| start-up after a 10 µs / 200 µs ramp (100 µs) | 41.5 / 0 µs | 49.9 / 0 µs | 30.5 / 0 µs | startup | met |
| start-up, 10 µs ramp, 2 seeds a corner (100 µs) | 41.5, 41.5 µs | 50.0, 49.9 µs | 30.6, 30.5 µs | startup | met |
| start-up with clk held low, to static phase 0 (100 µs, project) | 41.3 / 0 µs | 49.7 / 0 µs | 30.2 / 0 µs | startup_held | met |
| enable time / current with en low (100 µs / 20 nA, project) | 43.3 µs / 3.3 nA | 51.4 µs / 4.6 nA | 35.4 µs / 6.7 nA | enable | met |
| drift after trim, box (30 ppm/°C) | 7.5 | 17.0 | 14.3 | trim | met |
| drift after trim, 6 seeds a corner (30 ppm/°C) | 8.2 … 17.5 | 7.5 … 17.8 | 9.8 … 20.2 | trim | met |
| trimmed error at 20 / 60 °C, chopped (±1 mV) | +0.08 / −0.00 mV | +0.44 / −0.02 mV | +0.15 / −0.22 mV | trim | met |
| the same, 6 seeds a corner, 20 °C | −0.18 … +0.54 mV | −0.23 … +0.60 mV | +0.00 … +0.64 mV | trim | met |
| the same, 6 seeds a corner, 60 °C | −0.16 … +0.50 mV | −0.16 … +0.36 mV | −0.27 … +0.38 mV | trim | met |
| chopped − static mean, worse of −40 / 105 °C (0.3 mV) | 0.038 mV | 0.024 mV | 0.056 mV | trim | met |
| the same, 6 seeds a corner (0.3 mV) | 0.05 … 0.29 mV | 0.07 … 0.30 mV (seed 6: 0.302) | 0.06 … 0.23 mV | trim | pending |
| filter lag taken out of a chopped record, largest (project, printed) | 0.018 mV | 0.013 mV | 0.018 mV | trim | — |
| the same, 6 seeds a corner | 0.02 … 0.13 mV | 0.03 … 0.16 mV | 0.02 … 0.09 mV | trim | — |
| trim codes found and verified | slope 8, level 34 | slope 7, level 40 | slope 8, level 38 | trim | met |
| the same, 6 seeds a corner | 6 of 6 | 6 of 6 | 6 of 6 | trim | met |
| model against the transistors, trimmed, −40 to 105 °C (0.6 mV) | 0.073 mV | 0.089 mV | 0.083 mV | model | met |
| level step of the model at the trimmed codes (0.495–0.510 mV, project) | 0.503 mV | 0.499 mV | 0.504 mV | model | met |

Every chopped record starts with its analog nodes at the mean of the two static phases, so the
filter lag that it takes out is a fraction of a millivolt (doc/notes/321). The chopped error at
the seeds, and the trimmed chopped level's departure from the static mean at slow_cold seed 6,
are then the chopper's residual offset (doc/notes/315). A divide-by-two of the clock, whose
third attempt cut that residual at the same seeds to −10.3 … +33.1 µV (CI run of a479ac1, drawn
parts extracted), is not in this revision, because 6 of the 72 whole-circuit records of that run
stopped in the simulator at its toggling edge (doc/notes/326). The start-up and enable records end once their figures are decided
(doc/notes/325). Every static solution starts from a hint made at its own
corner, temperature and supply, and each whole-circuit bench prints the hint it took
(doc/notes/322). Every whole-circuit operating point starts with the 16 dummy HBTs of the array
off, where ngspice's Newton otherwise fails (doc/notes/317, 319). The blocks' shortest benches
at the crossings of the ranges, and the chopped records chop and startup_held at two of them,
all meet their rows ([doc/crossings.md](doc/crossings.md)).
`signoff/pending` holds every row not met with its reason.

## Set-up

Two commands, from a clone (the machine needs ngspice, Magic, Icarus Verilog, the IHP SG13G2
kit under `PDK_ROOT` and the `signoff` command):

    make chop          # the main job: the whole reference, chopped, at the typical corner
    make test          # the project's tests, in a virtual environment it makes under build/

`make BENCH CORNER=slow_cold` runs any other bench at one corner (`make help` lists them),
`make layout` draws the core's three parts and `make rules` checks two of the kit's layout
rules on them with the project's own script. `make crossings` runs each block's shortest bench
at the crossings of the ranges and writes [doc/crossings.md](doc/crossings.md).
`make model-records CORNER=tt` runs the model bench and then the records too long for CI from
the model (every code at 20 and 60 °C, every slope code against temperature, the supply), with
their summary in `doc/model-records-tt.md`. `bash .ci/run` is the whole of CI: it installs
what it uses, runs `make test` and `make rules`, runs `signoff run` on every configuration in
`signoff/`, and prints `signoff/pending` with its wall and CPU time.

## Sign-off

The project needs the `signoff` command (installed on the machine, not part of this
repository): `signoff run signoff/bgr.toml` simulates every bench at the three corners of
`signoff/bgr.limits.toml` (an equal copy of the specification's locked limits) and mismatch
seeds, and holds each figure to its row. Its last line is the verdict: only **SIGNOFF PASS**
is signed off. SIGNOFF OPEN means that every failure stands on `signoff/pending`, the one
list of what is not met or not yet built, which CI prints.

## Layout of the repository

| folder | what |
|---|---|
| `circuits/` | one subcircuit a file; `bgr.sp` is the top, `bgr_core.sp` the core with the loop open, `amp.sp` the amplifier |
| `benches/` | ngspice decks of the rows, `fixture.sp` (pins and recipe), `hint.sp` (operating-point hints, generated by `hint.py`), `trim.py` and its transistor tester `tester.py`, `model.py` (the model bench) |
| `layout/` | Magic Tcl of the three drawn parts, their PNGs, `rules.py` (LU.b and wide-metal spacing) |
| `trim/` | the production procedure |
| `model/` | the real-number model `bgr.sv`, its testbench, `records.py` (long records), and the parameters of a tt run of the model bench for the testbench (`tt/bgr_params.svh`, generated by `make model-params`) |
| `signoff/` | `bgr.toml` (whole reference, drawn parts extracted), `core.toml` (drawn parts alone, extracted), `bgr.limits.toml` (locked rows), `pending` |
| `tests/` | pytest; `tests/cases/` own inputs, `tests/faults/` planted faults |
| `doc/` | datasheet, the review table (`doc/design_review.rst`), design notes (`doc/notes/`) |
