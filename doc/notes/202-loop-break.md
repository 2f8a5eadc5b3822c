# 202: breaking the Banba loop at VG for .ac

**Seen.** First cut of benches/loop.sp broke VG with a 1 GH inductor (DC closed) and drove
the mirror side through 1 F, with a load copy of the mirror on the amplifier's side. When
Newton failed, ngspice's transient op treated the inductor as open for its 10 us and
returned vga = 3.28 V, vg = 1.70 V: a railed amplifier, and a loop gain of -31 dB. At 1 Hz
the 1 GH inductor (6 GOhm) also loaded the amplifier's output (87.5 dB instead of 101.6 dB).

**Cause.** A DC-closed/AC-open element holds its state in a transient: the transient op
cannot close the loop through it, and its impedance at the lowest analysis frequency is
not infinite.

**Fix.** Series voltage injection (Middlebrook): a 0 V source with 1 V of AC between the
amplifier's output (vga) and the mirror and start-up gates (vg). At DC it is a wire, so any
operating point method closes the loop; T = -v(vga)/v(vg) is exact within the ratio of the
amplifier's output impedance (~1/gm of the second stage once Cc closes its local loop,
~15 kOhm) to the gates' impedance (~1 pF, 1.6 MOhm at 100 kHz): ~1 %. No load copy is
needed: the real gates stay on the amplifier.
