noise: output noise of bgr at 100 kHz, static chopper phase {phase} (.noise estimate)
* ngspice has no periodic noise analysis and its devices are silent in transient, so this is
* an estimate: .noise of the whole circuit held in one static chopper phase (clk low = 0,
* high = 1), mid codes, 2 pF of MIM on vref (fixture.sp). With the chopper static, the input
* pair's flicker noise counts in full, so the figure is pessimistic at low frequency. No KLU
* (it breaks .noise).
* Figures: vn_nv, the output noise density at 100 kHz (nV/rtHz); vn1k_nv at 1 kHz; and
* rppd_noise_ratio: a lone 100 kOhm rppd (bench element, not part of the IP) measured by a
* second .noise against sqrt(4kTR) = 40.7 nV/rtHz at 27 C; 1.00 shows that the kit's rppd
* makes its thermal noise in .noise (a silent resistor would hide the filter's own noise).
.include ../circuits/amp.sp
.include ../circuits/bgr.sp
.include fixture.sp
* the static phase (overrides the fixture's ph = 0: the last .param wins)
.param ph={phase}
* the lone rppd for the noise check: w=1u l=384.4u, 260 Ohm/sq * 384.4 + 2 * 35 Ohm = 100 kOhm
xrtest rt 0 0 rppd w=1u l=384.4u b=0
.control
* operating point: Newton from the nodeset (it converges at slow_cold), then ngspice's transient
* op, 100 us from the nodeset in 10 ns steps (ten filter time constants; tt and fast_hot); gmin
* and source stepping are skipped: at slow_cold and fast_hot they failed, and the transient op
* after them stalled (docs/notes/201, 205)
optran 1 0 0 10n 100u 0
alter vsup acmag=1
* 100 Hz .. 100 kHz, 10 points a decade: the last point is 100 kHz, the 21st is 1 kHz
noise v(vref) vsup dec 10 100 100k 1
setplot noise1
let vn = onoise_spectrum
let npt = length(vn)
let vn_nv = vn[npt-1]*1e9
let vn1k_nv = vn[10]*1e9
let f100k = frequency[npt-1]
let f1k = frequency[10]
echo "vn_nv = $&vn_nv"
echo "vn1k_nv = $&vn1k_nv"
echo "check: frequencies $&f100k and $&f1k Hz"
* the rppd check: one point at 1 kHz (reset: a fresh start for the second operating point)
reset
optran 1 0 0 10n 100u 0
alter vsup acmag=1
noise v(rt) vsup dec 1 1k 1k 1
setplot noise3
let vr = onoise_spectrum
let rppd_noise_ratio = vr/sqrt(4*1.380649e-23*300.15*100e3)
echo "rppd_noise_ratio = $&rppd_noise_ratio"
.endc
.end
