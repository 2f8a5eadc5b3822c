# 103: rppd's body is rsh·l/(w + 0.012 µm), not rsh·l/w

**Seen.** Hand values of rppd (260 Ω/sq · l/w + 2 · 35 Ω·µm/w) came out 1.2 % above ngspice for
w = 1 µm: 2639.2 Ω simulated for l = 10 µm against 2670 Ω by hand.

**Cause.** The kit's rppd subcircuit passes weff = w + 0.006 µm to the r3_cmc model, whose
xw = 0.006 µm widens it again: the body is rsh·l/(w + 0.012 µm). The ends are rzspec/w = 35 Ω·µm
per end on the drawn width. Temperature reference is 27 °C (the model has no tnom; ngspice's
default), body TC1 = 170 ppm/K and TC2 = 0.4 ppm/K², ends TC1 = −950 ppm/K.

**Fix.** trim/design.py uses this form; tests/test_design.py checks it against the simulated
2639.2 Ω (l = 10 µm) and 25761.7 / 26159.7 / 25519.7 Ω (l = 100 µm at 27 / 105 / −40 °C).
