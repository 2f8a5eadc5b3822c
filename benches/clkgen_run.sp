* clkgen record
.include ../circuits/clkgen.sp

* supply ramped from 0 V in 1 us with en low, so every latch starts from its clear state
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
vcm vcm 0 0.7

* clk: 1 MHz from a driver on the same supply, through 1 kOhm, 5 ns edges, rising at k + 0.25 us
vclkn clkn 0 pulse(0 1 250n 5n 5n {clkduty*1u - 5n} 1u)
bclk clks 0 v = v(clkn)*v(vdd)
rclk clks clk 1k

* en: rises with clk low (2.0 us), high (14.5 us) and 20 ns before a rising edge (24.23 us)
* It falls with clk high in phase 1 (12.5 us) and with clk low in phase 1 (21.0 us).
venn enn 0 pwl(0 0 2u 0 2.005u 1 12.5u 1 12.505u 0 14.5u 0 14.505u 1
+ 21u 1 21.005u 0 24.23u 0 24.235u 1)
ben ens 0 v = v(enn)*v(vdd)
ren ens en 1k

* run: the detector's output, 10 ns edges
* It reads alive while en is low (k clamped) and for 250 ns after en rises, dead while the
* core starts, and alive again at 4, 16 and 26 us, with clk low.
vrunn runn 0 pwl(0 1 2.25u 1 2.26u 0 4u 0 4.01u 1
+ 14.75u 1 14.76u 0 16u 0 16.01u 1 24.48u 1 24.49u 0 26u 0 26.01u 1)
brun runs 0 v = v(runn)*v(vdd)
rrun runs run 1k
xcw_run run vss cparasitic c=20f

xdut clk en run p1 p1b p2 p2b p1m p1mb p2m p2mb vdd vss clkgen

* load each phase with chopper switch gates at the input common mode (an estimate)
.subckt ld4 g cm vss
xm1 cm g cm vss sg13_hv_nmos w=2u l=0.45u ng=1
xm2 cm g cm vss sg13_hv_nmos w=2u l=0.45u ng=1
xm3 cm g cm vss sg13_hv_nmos w=2u l=0.45u ng=1
xm4 cm g cm vss sg13_hv_nmos w=2u l=0.45u ng=1
xcw g vss cparasitic c=20f
.ends
.subckt ld8 g cm vss
xm1 cm g cm vss sg13_hv_nmos w=4u l=0.45u ng=1
xm2 cm g cm vss sg13_hv_nmos w=4u l=0.45u ng=1
xm3 cm g cm vss sg13_hv_nmos w=4u l=0.45u ng=1
xm4 cm g cm vss sg13_hv_nmos w=4u l=0.45u ng=1
xm5 cm g cm vss sg13_hv_nmos w=4u l=0.45u ng=1
xm6 cm g cm vss sg13_hv_nmos w=4u l=0.45u ng=1
xm7 cm g cm vss sg13_hv_nmos w=4u l=0.45u ng=1
xm8 cm g cm vss sg13_hv_nmos w=4u l=0.45u ng=1
xcw g vss cparasitic c=30f
.ends
xl1 p1 vcm vss ld4
xl2 p2 vcm vss ld4
xl3 p1b vcm vss ld4
xl4 p2b vcm vss ld4
xl5 p1m vcm vss ld8
xl6 p2m vcm vss ld8
xl7 p1mb vcm vss ld8
xl8 p2mb vcm vss ld8

.options method=gear reltol=1e-4
.control
save v(p1) v(p2) v(p1m) v(p2m) v(p1mb) v(p2mb) v(vdd) i(vdd)
save v(xdut.cn) v(xdut.g) v(xdut.gd) v(xdut.runb) v(xdut.arm) v(xdut.okn) v(xdut.ok) v(xdut.m1) v(xdut.s1)
save v(xdut.m2) v(xdut.rel) v(xdut.hold) v(xdut.q) v(xdut.qn) v(xdut.dm) v(xdut.dmn) v(xdut.n1) v(xdut.n2)
save v(xdut.sa) v(xdut.ra) v(xdut.sb) v(xdut.rb) v(xdut.p1d) v(xdut.p2d) v(p1b) v(p2b)
tran 0.1n 30u 0 5n uic
let vdd0 = v(vdd)[length(v(vdd))-1]
let vh = vdd0/2
let bad = 0
let gmin = 1e3
let omin = 1e3
let obmin = 1e3
let omax = -1e3

* gap and overlaps at four divider edges: p2 takes over at 8.25 and 10.25 us, p1 at 9.25 and 11.25 us
foreach k 8 9 10 11
  let tr = $k*1u + 0.25u
  let trr = tr
  let a1 = -1
  let a2 = -1
  let a3 = -1
  let a4 = -1
  let a5 = -1
  let a6 = -1
  if ( $k = 8 | $k = 10 )
    meas tran a1 when v(p1)=$&vh fall=1 td=$&trr
    meas tran a2 when v(p2)=$&vh rise=1 td=$&trr
    meas tran a3 when v(p2m)=$&vh rise=1 td=$&trr
    meas tran a4 when v(p1m)=$&vh fall=1 td=$&trr
    meas tran a5 when v(p2mb)=$&vh fall=1 td=$&trr
    meas tran a6 when v(p1mb)=$&vh rise=1 td=$&trr
  else
    meas tran a1 when v(p2)=$&vh fall=1 td=$&trr
    meas tran a2 when v(p1)=$&vh rise=1 td=$&trr
    meas tran a3 when v(p1m)=$&vh rise=1 td=$&trr
    meas tran a4 when v(p2m)=$&vh fall=1 td=$&trr
    meas tran a5 when v(p1mb)=$&vh fall=1 td=$&trr
    meas tran a6 when v(p2mb)=$&vh rise=1 td=$&trr
  end
  * every edge must exist and fall inside 150 ns of its clk edge (a missing edge fails)
  if ( a1 < tr | a1 > tr+150n | a2 < tr | a2 > tr+150n | a3 < tr | a3 > tr+150n )
    let bad = 1
  end
  if ( a4 < tr | a4 > tr+150n | a5 < tr | a5 > tr+150n | a6 < tr | a6 > tr+150n )
    let bad = 1
  end
  let gmin = min(gmin, a2 - a1)
  let omin = min(omin, a4 - a3)
  let obmin = min(obmin, a6 - a5)
  let omax = max(omax, max(a4 - a3, a6 - a5))
end

* phase durations: p2 high from 8.25 us, p1 high from 9.25 us
let r2 = -1
let f2 = -1
let r1 = -1
let f1 = -1
meas tran r2 when v(p2)=$&vh rise=1 td=8.2u
meas tran f2 when v(p2)=$&vh fall=1 td=9.2u
meas tran r1 when v(p1)=$&vh rise=1 td=9.2u
meas tran f1 when v(p1)=$&vh fall=1 td=10.2u
let dur1 = f2 - r2
let dur0 = f1 - r1
if ( r2 < 8.25u | f2 < 9.25u | r1 < 9.25u | f1 < 10.25u | dur0 > 1.1u | dur1 > 1.1u )
  let bad = 1
end
let phase_err_pct = 100*(dur0 - dur1)/2u

* first divider edge after each rise of en, at the rising clk edge after the second falling
* edge with run alive: 6.25, 18.25 and 28.25 us
let enok = 1
compose tens values 2e-6 14.5e-6 24.2e-6
compose texps values 6.25e-6 18.25e-6 28.25e-6
foreach k 0 1 2
  let tp = -1
  let ten = tens[$k]
  let texp = texps[$k]
  meas tran tp when v(p2)=$&vh rise=1 td=$&ten
  if ( tp < texp | tp > texp + 150n )
    let enok = 0
    echo "error: en rising at $&ten s: first divider edge at $&tp s, expected at $&texp s"
  end
end

* phase 0 at once when en falls in phase 1, and while held
compose t1s values 12.6e-6 21.1e-6 14.6e-6 24.3e-6 1.2e-6
compose t2s values 14.4e-6 24.2e-6 18.2e-6 28.2e-6 6.2e-6
foreach k 0 1 2 3 4
  let t1 = t1s[$k]
  let t2 = t2s[$k]
  meas tran p1lo min v(p1) from=$&t1 to=$&t2
  meas tran p2hi max v(p2) from=$&t1 to=$&t2
  meas tran p1mlo min v(p1m) from=$&t1 to=$&t2
  meas tran p2mhi max v(p2m) from=$&t1 to=$&t2
  meas tran p1mbhi max v(p1mb) from=$&t1 to=$&t2
  meas tran p2mblo min v(p2mb) from=$&t1 to=$&t2
  if ( p1lo < 0.9*vdd0 | p2hi > 0.1*vdd0 | p1mlo < 0.9*vdd0 | p2mhi > 0.1*vdd0 | p1mbhi > 0.1*vdd0 | p2mblo < 0.9*vdd0 )
    let enok = 0
    echo "error: not held in phase 0 from $&t1 to $&t2 s"
  end
end

* no sampler or divider node between the rails at rest
set nodes = ( xdut.cn xdut.g xdut.gd xdut.runb xdut.arm xdut.okn xdut.ok xdut.m1 xdut.s1 xdut.m2 xdut.rel xdut.hold )
set nodes = ( $nodes xdut.q xdut.qn xdut.dm xdut.dmn xdut.n1 xdut.n2 xdut.sa xdut.ra xdut.sb xdut.rb xdut.p1d xdut.p2d )
set nodes = ( $nodes p1 p1b p2 p2b p1m p1mb p2m p2mb )
foreach at 1.9u 7.9u 12.7u 13.9u 17.9u 21.2u 23.9u 27.9u 29.9u
  foreach node $nodes
    let vnode = vh
    meas tran vnode find v($node) at=$at
    if ( vnode > 0.1*vdd0 & vnode < 0.9*vdd0 )
      let enok = 0
      echo "error: $node at $&vnode V at $at"
    end
  end
end

* supply current: two divider periods with en high, and one clk period with en low
meas tran iavg avg i(vdd) from=8.25u to=12.25u
meas tran ioff avg i(vdd) from=13.25u to=14.25u
if ( bad > 0 )
  let gmin = -1e-6
  let omin = -1e-6
  let obmin = -1e-6
  let omax = 1e-6
  let phase_err_pct = 100
end
let gap = gmin*1e9
let ovl = omin*1e9
let ovlb = obmin*1e9
let ovlmax = omax*1e9
let dur0_ns = dur0*1e9
let dur1_ns = dur1*1e9
let idd = -iavg*1e6
let ipd = -ioff*1e9
echo "gap_ns = $&gap"
echo "overlap_ns = $&ovl"
echo "overlap_b_ns = $&ovlb"
echo "overlap_max_ns = $&ovlmax"
echo "dur0_ns = $&dur0_ns"
echo "dur1_ns = $&dur1_ns"
echo "phase_err_pct = $&phase_err_pct"
echo "idd_ua = $&idd"
echo "ipd_na = $&ipd"
echo "en_ok = $&enok"
.endc
