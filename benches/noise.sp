noise: output noise of bgr at 100 kHz, static chopper phase {phase} (.noise estimate)
.include ../circuits/amp.sp
.include ../circuits/bgr_core.sp
.include ../circuits/bgr.sp
.include fixture.sp
xdut vdd 0 en clk lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 slp3 slp2 slp1 slp0 vref bgr
.param ph={phase}
.csparam phase={phase}

* lone 100 kOhm rppd for the resistor noise check (260 Ohm/sq x 384.4 um + 2 x 35 Ohm ends)
xrtest rt 0 0 rppd w=1u l=384.4u b=0

* use Sparse: KLU breaks .noise
.options sparse

.control
* solve the static phase from the hint and check it
optran $&newton 0 0 50n 100u 0
* dummy HBTs start off (doc/notes/319)
foreach dummy $dummies1 $dummies2 $dummies3 $dummies4 $dummies5 $dummies6
  alter $dummy off = 1
end
op
let reached = v(xdut.xcore.p2) gt v(vdd)/2
let vdc = (v(xdut.xcore.d) - v(xdut.xcore.qb))*1000
echo "phase = $&reached"
echo "vdc_mv = $&vdc"
set bad = 0
if ( reached ne phase | vdc < 20 )
  echo "error: static phase $&phase not reached or core dead"
  set bad = 1
end

* sweep the output noise up to 100 kHz
* ngspice has no periodic noise analysis, so the chopper is held in one phase: the input
* pair's flicker counts in full, and the figure is a pessimistic estimate.
reset
optran $&newton 0 0 50n 100u 0
foreach dummy $dummies1 $dummies2 $dummies3 $dummies4 $dummies5 $dummies6
  alter $dummy off = 1
end
alter vsup acmag=1
noise v(vref) vsup dec 10 100 100k 1
setplot noise1
let vn = onoise_spectrum
let npt = length(vn)
let vn_nv = vn[npt-1]*1e9
let vn1k_nv = vn[10]*1e9
if ( $bad > 0 )
  let vn_nv = 1e6
end
echo "vn_nv = $&vn_nv"
echo "vn1k_nv = $&vn1k_nv"

* check that the kit's rppd makes thermal noise (1.00 against sqrt(4kTR) at 27 C)
reset
optran $&newton 0 0 50n 100u 0
foreach dummy $dummies1 $dummies2 $dummies3 $dummies4 $dummies5 $dummies6
  alter $dummy off = 1
end
alter vsup acmag=1
noise v(rt) vsup dec 1 1k 1k 1
setplot noise3
let vr = onoise_spectrum
let rppd_noise_ratio = vr/sqrt(4*1.380649e-23*300.15*100e3)
echo "rppd_noise_ratio = $&rppd_noise_ratio"
.endc
.end
