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
slp1 slp0 vref`. The datasheet is [docs/datasheet.md](docs/datasheet.md).

## Results

RESULTS_TABLE

## Set-up

Two commands, from a clone (the machine needs ngspice, the IHP SG13G2 kit under `PDK_ROOT`
and the `signoff` command):

    make chop          # the main job: the whole reference, chopped, at the typical corner
    make test          # the project's tests: python3 -m pytest -q tests

`make BENCH CORNER=slow_cold` runs any other bench at one corner (`make help` lists them);
`bash .ci/run` is the whole of CI.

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
| `circuits/` | one subcircuit a file; `bgr.sp` is the top, `amp.sp` the amplifier (a parent) |
| `benches/` | ngspice decks of the rows, `fixture.sp` (the pins driven as a user would), `trim.py` (command bench) |
| `trim/` | the production procedure: `procedure.py`, `design.py` (resistor geometry with end terms), `known.py` (known-answer part), `spice.py` (transistor tester), `ate.py` (ATE stub) |
| `signoff/` | `bgr.toml` (configuration), `bgr.limits.toml` (locked rows), `pending` |
| `tests/` | pytest; `tests/cases/` own inputs, `tests/faults/` planted faults |
| `docs/` | datasheet, design review, design notes (`docs/notes/`) |
