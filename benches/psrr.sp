psrr: supply rejection of bgr at 10 kHz, .ac on vdd, static chopper phase {phase}
* The whole circuit (fixture.sp: every pin through a source resistance, 2 pF of MIM on vref)
* held in one static chopper phase (clk low = phase 0, high = phase 1), mid codes. The
* supply source gets 1 V of AC; psrr_db = -20 log10 |v(vref)/v(vdd)| at 10 kHz (positive dB
* of rejection). Also printed: the rejection at 100 Hz and 100 kHz, and the operating point.
.include ../circuits/amp.sp
.include ../circuits/bgr.sp
.include fixture.sp
* the static phase (overrides the fixture's ph = 0: the last .param wins)
.param ph={phase}
.control
* operating point: Newton from the nodeset (it converges at slow_cold), then ngspice's transient
* op, 100 us from the nodeset in 10 ns steps (ten filter time constants; tt and fast_hot); gmin
* and source stepping are skipped: at slow_cold and fast_hot they failed, and the transient op
* after them stalled (docs/notes/201, 205)
optran 1 0 0 10n 100u 0
op
let vvref = v(vref)
let vvg = v(xdut.vg)
let vdc = (v(xdut.d) - v(xdut.qb))*1000
echo "vref_op = $&vvref"
echo "vg_op = $&vvg"
echo "vdc_mv = $&vdc"
* a fresh start for the next analysis (a second operating point after the first one
* diverges to nan with the kit's OSDI devices; reset avoids it)
reset
optran 1 0 0 10n 100u 0
alter vsup acmag=1
ac dec 20 10 10meg
let rej = -db(v(vref)/v(vdd))
meas ac psrr_db find rej at=10k
meas ac psrr100_db find rej at=100
meas ac psrr100k_db find rej at=100k
echo "psrr_db = $&psrr_db"
echo "psrr_lf_db = $&psrr100_db"
echo "psrr_100k_db = $&psrr100k_db"
.endc
.end
