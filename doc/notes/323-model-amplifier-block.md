# 323: the amplifier's offset left out of the model bench

**Seen.** The first cut of the model bench (`benches/model.py`) solved the amplifier alone in
each static phase, with clocks from the clock generator with clk held, its bias block, the
mirror's gates as load, and its A input moved by a bench servo (0.3 V/V of vg against vg's
operating point from the mirror deck), to read the input offset V(tap) − V(A) at −40 to 105 °C.
At tt the first operating point failed Newton, gmin and source stepping, and the transient op
ended it. The same deck gave −1.4 µV in both phases from one start and −31 µV from another,
and every point of a temperature sweep fell back to the transient op (about 45 s a sweep); one
sweep from 27 °C to −40 °C stopped with "timestep too small" at its first point. The figure that
such a deck reads is not one to build the model on.

**Cause.** Not found. The bench servo closes a loop of gain 0.3 A(s) around the amplifier, and the clock generator's latches have two states, so the solver meets a
bistable, stiff circuit from an arbitrary start. The whole-circuit benches start from a hint
made by a power-up transient (doc/notes/322), which this deck did not have.

**Fix.** The amplifier is not a block of the model bench. The model takes the amplifier's raw
offset as a parameter, `VOS_RAW` (0 V by default), which the chopper turns over between the
phases, so it sets the model's static phases and ripple but leaves the static mean to second
order. At the three locked corners the transistors' static mean and the model without it agree
within 0.09 mV (`signoff sim signoff/bgr.toml model --corner C`), so the systematic offset that
the mean keeps is well under the 0.6 mV of `model_agreement`. The ripple that the model gives
for a raw offset is an estimate through the loop's crossover (`LOOP_HZ`, 100 kHz, the design's)
and the filter: 0.043 mV p-p for 2 mV at tt (model/tb_bgr.sv). It is not compared with the
transistors, whose ripple at the seeds chop measures.

**One deck for every block.** The first cut solved every block in one deck, each operating point
at a new temperature. At −40 °C it failed Newton, gmin and source stepping, and its transient op
stopped with NaN on the array's nodes ("singular matrix" at an inner base node of `hbt_array`);
without `rshunt` the level strings' unselected tree nodes floated and each point fell back to
gmin stepping. Each block now has a deck of its own with `rshunt=1e14` as in the fixture, and the
HBT and resistor decks sweep the temperature (`dc temp`), so every point starts from the last.
