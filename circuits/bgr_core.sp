* bgr core with the amplifier loop open
.subckt bgr_core vdd vss en clk lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 slp3 slp2 slp1 slp0 vref vga vg

* chopper clocks
xclk clk en p1 p1b p2 p2b p1m p1mb p2m p2mb vdd vss clkgen

* bias currents and cascode gates
xbias en pbias pcas vcp nbias ncas vdd vss bias

* mirror: A and B branches, output branch into the level DAC
xmir vg vcp a d out en vdd mirror

* Banba core
xq a qb vss hbt_array
xr a d qb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss core_res

* slope trim
xslp t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 slp3 slp2 slp1 slp0 sense vdd vss slope_sel

* chopped amplifier: vga rises when sense > a
xamp sense a vga en p1 p1b p2 p2b p1m p1mb p2m p2mb pbias pcas nbias ncas vdd vss amp

* start-up injector and detector
xsu en a d qb vg run vdd vss startup

* level trim and ripple filter
xdac out lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 tap vdd vss level_dac
xf tap vref vss out_filter

* estimate wire loads between blocks (0.1 fF/um of Metal2 over the expected route)
* These are routes outside the blocks, which no layout holds yet, so they stay when the drawn
* parts are simulated from their layout. They go once the top cell is drawn and extracted.
xcw_vga vga vss cparasitic c=5f
xcw_vg vg vss cparasitic c=20f
xcw_a a vss cparasitic c=15f
xcw_d d vss cparasitic c=15f
xcw_qb qb vss cparasitic c=10f
xcw_sense sense vss cparasitic c=10f
xcw_out out vss cparasitic c=15f
xcw_tap tap vss cparasitic c=10f
xcw_run run vss cparasitic c=20f
.ends bgr_core
