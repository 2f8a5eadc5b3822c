# 303: the start-up detector loaded d and qb with ~1 pF each

**Seen.** With pair units of w=4u l=8u (9 units on d, 6 on qb, ~1.4 pF and ~1 pF of gate),
V(d) - V(qb) went 2.4 mV negative during the supply ramp at slow_cold, while Q2 was off: the
displacement current of the detector's gates flowed through R1 (~28 kOhm) when the core
nodes moved.

**Cause.** Units sized for offset alone (32 um^2 each) put a pole of 1/(2 pi 28k 1pF)
~ 5 MHz at qb and a transient error on the very signal the detector watches.

**Fix.** Units of w=3u l=5u (15 um^2): ~0.5 pF on each input. The detector's offset stays
small: measured sigma 0.46-0.49 mV on 10 seeds at slow_cold with the larger units (kit's
figures predicted 0.75 mV); with the smaller ones the kit's figures give ~0.8 mV (3 sigma
~2.5 mV), under half of the lowest re-arm threshold (6 mV at -40 C).
