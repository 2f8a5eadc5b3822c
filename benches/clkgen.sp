clkgen: two-phase clock generator at {vdd}, loaded by the chopper switch gates
.include ../circuits/clkgen.sp

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0.7
vclks clks 0 pulse(0 {vdd} 250n 5n 5n 495n 1u)
rclk clks clk 1k
* drop en at 7 us for the power-down figures
vens ens 0 pwl(0 {vdd} 7u {vdd} 7.005u 0)
ren ens en 1k

xdut clk en p1 p1b p2 p2b p1m p1mb p2m p2mb vdd vss clkgen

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
tran 0.1n 10u 0 0.2n
let vh = v(vdd)[0]/2
let vdd0 = v(vdd)[0]
let bad = 0
let gmin = 1e3
let omin = 1e3
let obmin = 1e3
let a1 = -1
let a2 = -1
let a3 = -1
let a4 = -1
let a5 = -1
let a6 = -1
let b1 = -1
let b2 = -1
let b3 = -1
let b4 = -1
let b5 = -1
let b6 = -1
* two periods, k = 3 and 4: clk rises at k+0.25 us, falls at k+0.75 us
foreach k 3 4
  let tr = $k*1u + 0.25u
  let tf = $k*1u + 0.75u
  let trr = tr
  let tff = tf
  * ---- clk rising: p1 falls, then p2 rises; p2m rises, then p1m falls
  meas tran a1 when v(p1)=$&vh fall=1 td=$&trr
  meas tran a2 when v(p2)=$&vh rise=1 td=$&trr
  meas tran a3 when v(p2m)=$&vh rise=1 td=$&trr
  meas tran a4 when v(p1m)=$&vh fall=1 td=$&trr
  meas tran a5 when v(p2mb)=$&vh fall=1 td=$&trr
  meas tran a6 when v(p1mb)=$&vh rise=1 td=$&trr
  * ---- clk falling: p2 falls, then p1 rises; p1m rises, then p2m falls
  meas tran b1 when v(p2)=$&vh fall=1 td=$&tff
  meas tran b2 when v(p1)=$&vh rise=1 td=$&tff
  meas tran b3 when v(p1m)=$&vh rise=1 td=$&tff
  meas tran b4 when v(p2m)=$&vh fall=1 td=$&tff
  meas tran b5 when v(p1mb)=$&vh fall=1 td=$&tff
  meas tran b6 when v(p2mb)=$&vh rise=1 td=$&tff
  * every edge must exist and fall inside 150 ns of its clk edge (a missing edge fails)
  if ( a1 < tr | a1 > tr+150n | a2 < tr | a2 > tr+150n | a3 < tr | a3 > tr+150n | a4 < tr | a4 > tr+150n )
    let bad = 1
  end
  if ( a5 < tr | a5 > tr+150n | a6 < tr | a6 > tr+150n )
    let bad = 1
  end
  if ( b1 < tf | b1 > tf+150n | b2 < tf | b2 > tf+150n | b3 < tf | b3 > tf+150n | b4 < tf | b4 > tf+150n )
    let bad = 1
  end
  if ( b5 < tf | b5 > tf+150n | b6 < tf | b6 > tf+150n )
    let bad = 1
  end
  let g = min(a2-a1, b2-b1)
  let o = min(a4-a3, b4-b3)
  let ob = min(a6-a5, b6-b5)
  if ( g < gmin )
    let gmin = g
  end
  if ( o < omin )
    let omin = o
  end
  if ( ob < obmin )
    let obmin = ob
  end
  * reset so that a failed measure next round cannot reuse these values
  let a1 = -1
  let a2 = -1
  let a3 = -1
  let a4 = -1
  let a5 = -1
  let a6 = -1
  let b1 = -1
  let b2 = -1
  let b3 = -1
  let b4 = -1
  let b5 = -1
  let b6 = -1
end
* phase durations (p1 high, p2 high) in period 4, for the duty balance
meas tran p1r when v(p1)=$&vh rise=1 td=3.7u
meas tran p1f when v(p1)=$&vh fall=1 td=4.2u
meas tran p2r when v(p2)=$&vh rise=1 td=4.2u
meas tran p2f when v(p2)=$&vh fall=1 td=4.7u
let dutyerr = 100*((p1f-p1r)-(p2f-p2r))/1u
* supply current: four whole periods with en high, two with en low (clk still running)
meas tran iavg avg i(vdd) from=2u to=6u
meas tran ioff avg i(vdd) from=8u to=10u
meas tran p1lo min v(p1) from=8u to=10u
meas tran p2hi max v(p2) from=8u to=10u
meas tran pmhi max v(p2m) from=8u to=10u
let enok = 0
if ( p1lo > 0.9*vdd0 & p2hi < 0.1*vdd0 & pmhi < 0.1*vdd0 )
  let enok = 1
end
if ( bad > 0 )
  let gmin = -1e-6
  let omin = -1e-6
  let obmin = -1e-6
end
let gap = gmin*1e9
let ovl = omin*1e9
let ovlb = obmin*1e9
let idd = -iavg*1e6
let ipd = -ioff*1e9
echo "gap_ns = $&gap"
echo "overlap_ns = $&ovl"
echo "overlap_b_ns = $&ovlb"
echo "duty_err_pct = $&dutyerr"
echo "idd_ua = $&idd"
echo "ipd_na = $&ipd"
echo "en_ok = $&enok"
.endc
.end
