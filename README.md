# bgr: chopper-stabilised current-mode bandgap reference, 0.600 V, IHP SG13G2

`bgr` is a hard macro for the clock and bias section of an optical-link transceiver: a Banba
(current-mode) bandgap reference with a chopper-stabilised amplifier and a two-point
production trim at 20 and 60 °C. Output 0.600 V into high-impedance loads, 30 ppm/°C after
trim, 3.0–3.6 V, −40 to 105 °C junction. Every device is the kit's: sg13_hv MOS, npn13G2,
rppd and cap_cmim. Circuits are hand-written SPICE (`circuits/`, one block a file), benches
are plain ngspice decks (`benches/`), the production procedure is Python (`trim/`).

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

The table below gives the figures of the last landed CI run (**CI** = `signoff run
signoff/bgr.toml` in `.ci/run`, schematic). This revision changed the amplifier's inputs
(equal 0.49 pF reservoirs), Cc (18 pF), the simulation recipe and the benches; its single runs
at tt (`signoff sim signoff/bgr.toml BENCH --corner tt`, schematic) gave vref 0.5991 V, vos
7.2 µV, chopped minus static mean +0.046 mV (10.3 µV at the input), ripple 0.0027 mV,
52.2 µA, psrr 67.5 dB, phase margin 85.8°, noise 63.7 nV/√Hz (.noise estimate), start-up
41.5 µs, enable 43.6 µs and 3.4 nA with en low. The drawn parts are signed off extracted in
`signoff/core.toml`: ΔV_BE 55.1 mV, R2/R1(8) 5.977, pumped current −0.001 nA at tt.

| row (limit) | tt | slow_cold | fast_hot | run | stands |
|---|---|---|---|---|---|
| vref before trim, chopped (0.595–0.605 tt; 0.585–0.615) | 0.5994 V | 0.6012 V | 0.5962 V | CI chop | met |
| residual offset vos (±150 µV) | 0.09 µV | 9.0 µV | −33.5 µV | CI chop | met |
| output before trim, 10 seeds at tt (no row; level trim ±16 mV) | 0.5826 … 0.6158 V | | | CI chop | — |
| residual offset, 10 seeds at tt (±150 µV) | −36.5 … +38.7 µV | | | CI chop | met |
| ripple, 10 seeds at tt (1 mV p-p) | 0.008 … 0.112 mV | | | CI chop | met |
| ripple, 2 pF (1 mV p-p) | 0.0016 mV | 0.0019 mV | 0.0012 mV | CI chop | met |
| supply current, clocks included (110 µA, tt) | 52.3 µA | 43.0 µA | 66.0 µA | CI chop | met |
| phase margin, both phases (45°) | 86.7° | 86.7° | 85.8° | CI loop (ugf 103 / 112 / 124 kHz: H loop) | met |
| supply rejection at 10 kHz, both phases (50 dB) | 67.0 dB | 71.6 dB | 66.5 dB | CI psrr | met |
| output noise at 100 kHz, .noise estimate in a static phase (250 nV/√Hz, stretch) | 66.0 | 47.7 | 81.1 nV/√Hz | CI noise | met |
| non-overlap gap (3 ns) / make-before-break overlap | 10.7 / 10.7 ns | 9.9 / 9.9 ns | 12.0 / 12.0 ns | CI clkgen | met |
| start-up after a 10 µs ramp (100 µs) | 40.9 µs | over 30 min a run | 29.5 µs (H); stopped at an HBT in CI | CI startup, H startup | pending |
| drift after trim, box (30 ppm/°C) | 9.6 | stops | 14.7 | CI trim | pending |
| drift after trim, seeds that ran (30 ppm/°C) | 10.3 … 21.6 (5 of 6) | stops | 15.7 … 19.3 (3 of 6) | CI trim | pending |
| trimmed error at 20 / 60 °C, chopped (±1 mV) | +0.39 / +0.28 mV | stops | +0.51 / +0.11 mV | CI trim | pending |
| trimmed error at 20 °C, seeds that ran (±1 mV) | +0.05 … +0.64 mV | stops | +0.52 … +1.24 mV | CI trim | pending |
| chopped − static mean, worse of −40 / 105 °C (0.3 mV) | 0.38 mV | stops | 0.44 mV | CI trim | pending |
| model agreement (0.6 mV) | — | — | — | model not built | pending |

## Set-up

Two commands, from a clone (the machine needs ngspice, Magic, the IHP SG13G2 kit under
`PDK_ROOT` and the `signoff` command):

    make chop          # the main job: the whole reference, chopped, at the typical corner
    make test          # the project's tests, in a virtual environment it makes under build/

`make BENCH CORNER=slow_cold` runs any other bench at one corner (`make help` lists them),
`make layout` draws the core's three parts and `make rules` checks two of the kit's layout
rules on them with the project's own script. `bash .ci/run` is the whole of CI: it installs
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
| `benches/` | ngspice decks of the rows, `fixture.sp` (pins, recipe, generated hint), `hint.py`, `trim.py` and its transistor tester `tester.py` |
| `layout/` | Magic Tcl of the three drawn parts, their PNGs, `rules.py` (LU.b and wide-metal spacing) |
| `trim/` | the production procedure |
| `signoff/` | `bgr.toml` (schematic), `core.toml` (drawn parts, extracted), `bgr.limits.toml` (locked rows), `pending` |
| `tests/` | pytest; `tests/cases/` own inputs, `tests/faults/` planted faults |
| `doc/` | datasheet, review tables, design notes (`doc/notes/`) |
