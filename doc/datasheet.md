# bgr — 0.600 V chopper-stabilised bandgap reference, IHP SG13G2 (datasheet, first cut)

A hard macro for the clock and bias section of an optical-link transceiver: a current-mode
(Banba) bandgap with a chopper-stabilised amplifier, a 6-bit level trim and a 4-bit slope
trim set by a two-point production trim at 20 and 60 °C. Every device is the kit's (sg13_hv
MOS, npn13G2, rppd, cap_cmim).

**Status of the figures.** Every figure here comes from the **schematic** (hand-written
SPICE, estimated wire loads, junction areas as the kit computes them), simulated in ngspice
at the corners of `signoff/bgr.limits.toml`, in a revision before the drawn parts were
simulated extracted; the real-number model does not exist yet. The README's results table
holds the current CI figures, with the three drawn parts extracted. Each figure names its run. "CI" means `signoff run
signoff/bgr.toml` as `.ci/run` runs it (table in `build/signoff/bgr/spec/table.md` of that
run); other runs are `signoff sim signoff/bgr.toml BENCH --corner C` as named. What is not met
is listed in `signoff/pending`.

## Pins

| pin | direction | level | requirement and function |
|---|---|---|---|
| `vdd`, `vss` | supply | 3.0–3.6 V | one supply |
| `en` | input | CMOS 0 / vdd | high: run; low: every current off, `vref` decays through the filter (no pull-down) |
| `clk` | input | CMOS 0 / vdd, 1 MHz | chopping clock. **Duty cycle 50 ± 0.1 % (± 1 ns at 1 MHz), edges ≤ 5 ns**: `clkgen` has no divider, so the two chopper phases last as long as the high and low times of `clk`, and a phase mismatch of δ (share of the period) leaves δ × the raw offset at the input (see "Clock" below). Held low or high it fixes static phase 0 or 1. |
| `lvl5`…`lvl0` | input | CMOS, static | level trim, 0.5 mV a code, mid code 32 |
| `slp3`…`slp0` | input | CMOS, static | slope trim, mid code 8 |
| `vref` | output | 0.600 V | through the output filter: source resistance ≈ 0.92 MΩ (R_f 750 kΩ + R_tap ≈ 167 kΩ); high-impedance loads only, up to 2 pF as simulated |

## Operating conditions

Supply 3.0–3.6 V; junction −40 to 105 °C; corners of the sign-off: tt (3.3 V, 27 °C), slow_cold
(ss, 3.0 V, −40 °C, passives and HBT wcs), fast_hot (ff, 3.6 V, 105 °C, passives and HBT bcs).

## Electrical characteristics (schematic)

All figures are from the **schematic** (no layout is extracted yet). Runs: **CI** = `signoff run
signoff/bgr.toml` in the last landed `.ci/run`, of the revision before the input reservoirs and
the new recipe (this revision's CI figures are in the README's results table); **H** = single
runs `signoff sim signoff/bgr.toml BENCH --corner C` made while designing (named in
doc/notes). tt / slow_cold / fast_hot as in `signoff/bgr.limits.toml`.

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

## Clock

The chopper needs equal phases: the residual-offset budget allows the two phase durations to
differ by 0.2 % of the period. Run (hand deck from chop at tt, mismatch sample 4, whose static
phases differ by 5.1 mV at the output): a 45 % clock moved the chopped output by +0.27 mV and
the averaged input offset from 103 to 160 µV against a 50 % clock. For a part with 6 mV of raw
offset a 45/55 clock would leave about 600 µV at the input. The clock generator's own phase
error is 0.04 % at tt, 0.08 % at fast_hot (`clkgen` bench). A divide-by-two in `clkgen`
(phases equal whatever the duty) is an open item (`clk_duty` in `signoff/pending`).

## Start-up and power-down

`en` high and a supply above 3.0 V start the core: the start-up injects about 2 µA into node A
and pulls VG until its detector sees V(d) − V(qb) above about 20 mV (Q2 conducting), then
stops (re-arm below about 7 mV). `en` low turns every current off, holds the clock generator
in phase 0, and leaves `vref` to decay through R_f and R_tap. Start-up and enable settling
are measured to within 1 % of the conducting static solution at the same corner, and a run
fails if its record does not end there.

## Production trim

`trim/` is the production procedure (Python): `trim.procedure.trim(measure)` with
`measure(temp_c, level, slope) -> volts`, the mean of the two static chopper phases. It
measures mid codes and slope code 12 at 20 °C and at 60 °C, computes the slope code that
centres the bow and the level code, programs them, and verifies both temperatures within
±1 mV; it raises `TrimFailure` rather than return unverified codes, and `MeasurementError` for a
missing, non-numeric or out-of-range measurement. `trim.ate.AteStub` is the interface for a
tester; `trim.known.KnownPart` is the design equations with the rppd end terms (for the
tests); `trim.spice.SpiceTester` is the transistor-level tester used by the trim bench.
Design ratios (`trim/design.py`): level step R_u·6/70 = 124.9 Ω (0.50 mV at 4 µA), slope steps
547 Ω (codes 0–5) and 486 Ω (codes 5–15), every resistor rppd of width 1 µm.

Note: the procedure trims the static-phase mean. The chopped output sits about 0.4–0.6 mV above
it (doc/notes/207), which the accuracy rows see; see `signoff/pending`.

## Area of the large passives (schematic sizes)

| part | size | area |
|---|---|---|
| Miller capacitor Cc (amp) | 15 pF cap_cmim, 100 µm × 100 µm | 10 000 µm² |
| filter capacitor C_f (out_filter) | 7.5 pF cap_cmim, 2 × 50 µm × 50 µm | 5 000 µm² |
| filter resistor R_f | 750 kΩ rppd w = 1 µm, 3 × 961 µm | ≈ 2 900 µm of 1 µm strip |
| core resistors R2a, R2b, R1 string | rppd w = 1 µm | see circuits/core_res.sp |

## Supply current budget (design, tt)

Core ≈ 16 µA (two branches of 8 µA), output branch 4 µA, amplifier ≈ 23 µA, bias ≈ 6 µA,
start-up ≈ 0.6 µA after release, clock generator 2.9 µA (`clkgen` bench, tt); measured whole:
see the table above (`idd_ua`).

## Open items

`signoff/pending` lists every row not met and every part not built (layout of the core, the
model, two planted faults, the clock's duty cycle).
