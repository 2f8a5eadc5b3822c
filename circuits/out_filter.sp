* out_filter: output ripple filter of bgr, in (level DAC tap) -> R_f -> vref, C_f to vss.
* First-order RC; its time constant counts the tap's Thevenin resistance (R_tap ~ 150 kOhm
* of the level string), the level DAC's 6-level pass-gate tree and the 2 pF load:
*   tt:        (750k + 150k + ~10k) x (7.5p + 2p)           ~ 8.6 us (2 pi f_ch tau = 54)
*   slow_cold: rppd wcs x1.10, -67 K x 170 ppm/K -> x1.09; cmim wcs x1.10:
*              (816k + 163k + ~20k) x (8.25p + 2p)           ~ 10.3 us (<= 11 us, DR6)
* No pull-down on vref (DR7): with en low vref decays through R_f and R_tap.
* R_f is rppd of the core's one width (w = 1 um, circuits/core_res.sp), so the filter adds
* no second resistor family; three long bodies keep the node count low (DR9).
.subckt out_filter in vref vss
* R_f = 3 x 250 kOhm: 260 Ohm/sq x 961.3 um / 1.006 um + 2 x 35 Ohm ends (w = 1 um, core width)
xrf1 in  rf1  vss rppd w=1u l=961.3u b=0   ; R_f body 1 of 3, 250 kOhm
xrf2 rf1 rf2  vss rppd w=1u l=961.3u b=0   ; R_f body 2 of 3, 250 kOhm
xrf3 rf2 vref vss rppd w=1u l=961.3u b=0   ; R_f body 3 of 3, 250 kOhm
* C_f = 2 x 3.75 pF cap_cmim (1.5 fF/um^2 x 50 um x 50 um): 7.5 pF keeps tau <= 11 us at
* slow_cold with the 2 pF load; the top plate (PLUS, Metal5 side) on vref, bottom on vss
xcf1 vref vss cap_cmim w=50u l=50u   ; C_f half 1, 3.75 pF
xcf2 vref vss cap_cmim w=50u l=50u   ; C_f half 2, 3.75 pF
.ends out_filter
