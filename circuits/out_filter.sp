* out_filter: output ripple filter
.subckt out_filter in vref vss
* No pull-down on vref (DR7): with en low vref decays through R_f and R_tap.
* R_f = 3 x 250 kOhm: 260 Ohm/sq x 961.3 um / 1.006 um + 2 x 35 Ohm ends, in the core's one
* width so the filter adds no second resistor family, and in three long bodies for few nodes (DR9)
xrf1 in  rf1  vss rppd w=1u l=961.3u b=0   ; R_f body 1 of 3, 250 kOhm
xrf2 rf1 rf2  vss rppd w=1u l=961.3u b=0   ; R_f body 2 of 3, 250 kOhm
xrf3 rf2 vref vss rppd w=1u l=961.3u b=0   ; R_f body 3 of 3, 250 kOhm
* C_f = 2 x 3.75 pF cap_cmim (1.5 fF/um^2 x 50 um x 50 um): 7.5 pF keeps tau <= 11 us at
* slow_cold with the 2 pF load; the top plate (PLUS, Metal5 side) on vref, bottom on vss
* tau counts the tap's Thevenin resistance (~150 kOhm) and the tree: ~8.6 us at tt and ~10.3 us
* at slow_cold, with rppd and cmim at wcs and the cold rppd TC (DR6).
xcf1 vref vss cap_cmim w=50u l=50u   ; C_f half 1, 3.75 pF
xcf2 vref vss cap_cmim w=50u l=50u   ; C_f half 2, 3.75 pF
.ends out_filter
