# 203: first-stage headroom of the folded cascode (first sizing)

**Seen.** First operating point at tt (bias, amp, mirror with a DC servo on the amplifier):
the bias reference ran at 1.5 uA instead of 1 uA (amplifier + bias 45 uA against 40 of
budget); the folding nodes sat at 0.25 V with the sinks' overdrive ~0.25 V (sinks at the
edge of triode); the PMOS loads (4u/8u) had Vsg 1.47 V and only 0.32 V of Vsd against an
overdrive of ~0.5 V (in triode); the second-stage input x sat 0.24 V below the PMOS
cascodes' sources.

**Cause.** Sizes from hand estimates with silicon-like overdrives: the kit's HV PMOS needs
~0.5 V of overdrive at 2.5 uA in a 4u/8u device, and the cascode gate diodes (1u/6u) gave
too little Vgs to clear both the sinks' and the loads' saturation voltages.

**Fix.** Rb 300 um -> 400 um (I0 = 0.98 uA); ncas diode 1u/6u -> 1u/24u (folding nodes at
0.50 V); loads 4u/8u -> 4u/4u and pcas diode 1u/6u -> 1u/12u (loads' Vsd 0.56 V with Vsg
1.11 V); second-stage PMOS 16u/1u -> 6u/1u (Vsg 0.93 V puts x at 2.37 V, 0.36 V below the
cascode sources). Amplifier 23.7 uA, bias 6.1 uA at tt.
