# 318: no operating point at two crossings

**Seen.** `make crossings` at 1888ab7 (doc/crossings.md, drawn parts extracted): psrr and loop
found no operating point at ss_3v6_m40c in either static phase, and at ss_3v0_105c in one
phase each (psrr phase 1, loop phase 0); ngspice stopped with "Transient op failed, timestep
too small". The other phase at ss_3v0_105c solved (psrr 66.2 dB, phase margin 86.1°), and
every other bench met its rows at all five crossings.

**Cause.** The fixture picks its operating-point hint by supply alone, since a deck has no
parameter for its temperature. At ss_3v6_m40c it therefore starts from fast_hot's hint
(105 °C), at ss_3v0_105c from slow_cold's (-40 °C). Newton fails there as everywhere the dummy
HBTs stop it (doc/notes/317), and the transient op from a hint 145 K away does not land. With
slow_cold's hint forced by hand at ss_3v6_m40c (b42c9ee, schematic) Newton converged in about
2 s: psrr 64.37 dB in both phases, phase margin 86.5°, vref 0.6008 V.

**Fix.** None yet; `crossings` stays in `signoff/pending`. A hint chosen by temperature as
well as supply would need the benches to pass the corner's temperature as a parameter.
