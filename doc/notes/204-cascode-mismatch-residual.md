# 204: the chopped residual offset came from the amplifier's cascodes

**Seen.** chop at tt with 10 mismatch seeds: vos_uv of -167 and 187 at some seeds (row
offset_mismatch ±150 µV, design target ≤ 35 µV). amp_ol (the amplifier alone, chopped at
1 MHz, `--samples 6`) gave resid0_uv -54, -153, 168, -301, -87 (one seed stopped in its
operating point), against -32 for the matched amplifier.

**Cause.** The NMOS cascodes (xmc1/2, 4u x 1u) and PMOS cascodes (xmk1/2, 8u x 1u) of the
folded cascode sit outside the output and load choppers, so their Vth mismatch is not chopped.
It sets V(c1) - V(c2) (and V(k1) - V(k2)); at every chopper edge the folding nodes swap between
c1 and c2 and the make-before-break overlap shorts c1 to c2, and both move charge from the
diode side to the output side. A hand study on the amp_ol deck (build/h2/study: a 3 mV gate
offset put in each amplifier device in turn, static phases and a 30 µs chopped transient) gave:

| device with 3 mV | static offset, both phases (µV) | chopped residual (µV) |
|---|---|---|
| none | -6.6 | -32.5 |
| pair xm1 | +2993 / -3007 | -31.0 |
| sink xmn1 | +4323 / -4338 | -33.0 |
| load xml1 | +827 / -840 | -29.5 |
| NMOS cascode xmc1 | +12.2 | +43.4 |
| PMOS cascode xmk1 | -5.1 | +6.1 |
| tail, second stage, output sink cascode, chopper switches, replica tree | ≤ 0.5 change | ≤ 2.2 change |

So ~25 µV per mV of NMOS cascode mismatch (σ of the difference 4.9 mV: ~125 µV σ) and
~13 µV per mV of PMOS cascode mismatch (2.3 mV: ~29 µV σ). With ideal clocks in the study
deck, the NMOS cascode's share fell from 77 to 38 µV (per 3 mV) when the make-before-break
overlap went from 10 ns to 2 ns: about two thirds of it is the overlap.

**Fix.** Cascodes of the same W/L (their levels and the headroom stay as they were) and ~30x
the area: NMOS 24u x 6u (ng=2), PMOS 32u x 4u (ng=2); σ(Vth) 0.58 and 0.40 mV a device. The
per-mV figure rose to 33 and 18 µV (more capacitance at c and k), but the mismatch fell 6x and
4x. amp_ol study, same seeds 1–6: resid -11, -37, 24, 32, -39, 27 µV (was -54, -153, —, 168,
-301, -87); matched -11 µV (was -32). Left: the overlap (10.7 ns at tt, set by clkgen's
non-overlap gap) is the larger share of what remains; a make-before-break overlap of ~2 ns
would halve it.

**Then in the whole circuit (chop, tt, trapezoidal, 40 µs).** With the larger cascodes the
matched circuit read vos_uv +41.7 (it was +20 with the old ones: the amplifier's own -32 had
been cancelling part of an input-side term). The input side is the A-path replica rppd
(DR4): hand runs of chop's tt deck with its length at 32 and 128 µm, and chop at 64 µm, gave -18.1, +41.7 and +168.9 µV, about
7 µV per kΩ; l = 42 µm (11.0 kΩ, not the 16.7 kΩ of the hand estimate) gave +0.09 µV (vref
0.599378 V, ripple 0.042 mV). Mismatch seeds 1-10 with the larger cascodes and the 64 µm
replica: +27.0, +58.6, +6.1, +45.3, +66.2, +66.9, +2.6, +61.9, +36.8, +78.8 µV (all
within ±150, all shifted by the +42 of the replica); seed 6 with the 42 µm replica: +26.6.
With the 42 µm replica (`signoff sim signoff/bgr.toml chop --corner tt --samples 4`): matched
+0.09 µV, seeds 1-4: -13.9, +17.8, -33.1, +5.1 µV (same seeds, 64 µm: +27.0, +58.6, +6.1,
+45.3).
The balance holds at one slope code and corner only (the tap's source impedance moves with
the code): ~7 µV a kΩ is the figure to check at codes 0 and 15 and at the corners.
