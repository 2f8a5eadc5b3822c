* bgr top cell
.subckt bgr vdd vss en clk lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 slp3 slp2 slp1 slp0 vref

* close the loop: amplifier output drives the mirror gates
xcore vdd vss en clk lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 slp3 slp2 slp1 slp0 vref vg vg bgr_core
.ends bgr
