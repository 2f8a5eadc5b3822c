amp_front: charge pumped between the chopper inputs
.options method=trap reltol=1e-4

* hold the operating levels of amp.sp
vdd vdd 0 {vdd}
itail vdd s dc 10u
isink1 f1 0 dc 7.5u
isink2 f2 0 dc 7.5u
vc1 c1 0 dc 0.5
vc2 c2 0 dc 0.5
vk1 k1 0 dc {vdd - 0.55}
vk2 k2 0 dc {vdd - 0.55}

* feed both inputs from one source through equal resistors, each through its own ammeter
vsrc src 0 dc 0.69
vmip src ipm dc 0
vmin src inm dc 0
rip ipm ip 20k
rin inm in 20k

* drive the input chopper: non-overlapping phases, 10 ns gaps, 5 ns edges, 2 us period
vp1 p1 0 pwl(0 {vdd} 980n {vdd} 985n 0 1995n 0 2u {vdd}) r=0
vp1b p1b 0 pwl(0 0 980n 0 985n {vdd} 1995n {vdd} 2u 0) r=0
vp2 p2 0 pwl(0 0 995n 0 1000n {vdd} 1980n {vdd} 1985n 0 2u 0) r=0
vp2b p2b 0 pwl(0 {vdd} 995n {vdd} 1000n 0 1980n 0 1985n {vdd} 2u {vdd}) r=0

* drive the output and load choppers: make-before-break, 10 ns overlaps
vp1m p1m 0 pwl(0 {vdd} 1005n {vdd} 1010n 0 1990n 0 1995n {vdd} 2u {vdd}) r=0
vp1mb p1mb 0 pwl(0 0 1005n 0 1010n {vdd} 1990n {vdd} 1995n 0 2u 0) r=0
vp2m p2m 0 pwl(0 {vdd} 5n {vdd} 10n 0 990n 0 995n {vdd} 2u {vdd}) r=0
vp2mb p2mb 0 pwl(0 0 5n 0 10n {vdd} 990n {vdd} 995n 0 2u 0) r=0

xdut ip in s f1 f2 c1 c2 l1 l2 k1 k2 p1 p1b p2 p2b p1m p1mb p2m p2mb vdd 0 amp_front

.control
set num_threads=1
save i(vmip) i(vmin)
tran 1n 24u 0 5n

* average over ten whole periods after start-up, with sentinels first: a failed meas
* keeps its old value
let iip = 1
let iin = 1
meas tran iip avg i(vmip) from=4u to=24u
meas tran iin avg i(vmin) from=4u to=24u
if abs(iip) > 1u
  echo "amp_front bench: no mean current into ip"
  quit 1
end
if abs(iin) > 1u
  echo "amp_front bench: no mean current into in"
  quit 1
end

* print the pump in nA
let pump_ip_na = iip*1e9
let pump_in_na = iin*1e9
let pump_na = pump_ip_na - pump_in_na
echo "pump_na = $&pump_na"
echo "pump_ip_na = $&pump_ip_na"
echo "pump_in_na = $&pump_in_na"
.endc
.end
