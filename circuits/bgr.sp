* bgr: chopper-stabilised current-mode bandgap reference, 0.600 V, IHP SG13G2 (top cell).
* Instances only, in the port order of docs/architecture (pins: vdd vss en clk lvl5..lvl0
* slp3..slp0 vref). Wire loads between blocks are estimates (cparasitic, about 0.1 fF/um of
* Metal2 over the routed length each net is expected to have in a 250 um x 200 um macro).
.subckt bgr vdd vss en clk lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 slp3 slp2 slp1 slp0 vref
* two-phase clocks: p1/p2 non-overlapping (input chopper), p1m/p2m make-before-break
xclk clk en p1 p1b p2 p2b p1m p1mb p2m p2mb vdd vss clkgen
* bias currents and cascode gate voltages for amplifier and mirror
xbias en pbias pcas vcp nbias ncas vdd vss bias
* cascoded PMOS mirror: A and B branches, the output branch into the level DAC
xmir vg vcp a d out en vdd mirror
* Banba core: Q1 at a, Q2 (8x) at qb; R2a, R2b, the R1 string with 16 taps
xq a qb vss hbt_array
xr a d qb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss core_res
* slope trim: tap t<code> to the amplifier's sense input
xslp t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 slp3 slp2 slp1 slp0 sense vdd vss slope_sel
* chopped two-stage amplifier: drives vg so that V(sense) = V(a)
xamp sense a vg en p1 p1b p2 p2b p1m p1mb p2m p2mb pbias pcas nbias ncas vdd vss amp
* start-up: injects until V(d) - V(qb) shows Q2 conducting
xsu en a d qb vg vdd vss startup
* level trim: tap of the output resistor string
xdac out lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 tap vdd vss level_dac
* ripple filter
xf tap vref vss out_filter
* estimated wire loads of the nets between blocks
xcw_vg vg vss cparasitic c=20f
xcw_a a vss cparasitic c=15f
xcw_d d vss cparasitic c=15f
xcw_qb qb vss cparasitic c=10f
xcw_sense sense vss cparasitic c=10f
xcw_out out vss cparasitic c=15f
xcw_tap tap vss cparasitic c=10f
.ends bgr
