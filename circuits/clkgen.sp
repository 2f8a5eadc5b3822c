* clkgen: divide-by-two two-phase clock generator

* slow gates of the sampler and the divider
* Long channels give edges of 1 ns or slower into their wire loads (doc/notes/308: the records
* stopped less often with small, slow latch gates). Each output carries a 2 fF wire estimate.
* Complex gates keep the device count low, since every device costs time at every step of the
* whole-circuit records.
.subckt clkgen_inv a y vdd vss
xp y a vdd vdd sg13_hv_pmos w=0.6u l=2u ng=1           ; P about 2x N for HV mobility
xn y a vss vss sg13_hv_nmos w=0.3u l=2u ng=1           ; l=2u: about 1 ns edges into a few fF
xcw y vss cparasitic c=2f
.ends clkgen_inv

.subckt clkgen_nand2 a b y vdd vss
xpa y a vdd vdd sg13_hv_pmos w=0.6u l=2u ng=1
xpb y b vdd vdd sg13_hv_pmos w=0.6u l=2u ng=1
xna y a ni vss sg13_hv_nmos w=0.6u l=2u ng=1           ; series pair at twice the inverter's width
xnb ni b vss vss sg13_hv_nmos w=0.6u l=2u ng=1
xcw y vss cparasitic c=2f
.ends clkgen_nand2

* sampler stage: y = NOT(c AND (a AND b OR q)), q = NOT y
* Once a and b set it, q stays high until c (the clear, active low) falls.
.subckt clkgen_stage a b c q vdd vss
xnc y c n1 vss sg13_hv_nmos w=0.6u l=2u ng=1           ; clear in series: width for a stack of three
xna n1 a n2 vss sg13_hv_nmos w=0.9u l=2u ng=1
xnb n2 b vss vss sg13_hv_nmos w=0.9u l=2u ng=1
xnq n1 q vss vss sg13_hv_nmos w=0.6u l=2u ng=1          ; keeper
xpc y c vdd vdd sg13_hv_pmos w=0.6u l=2u ng=1
xpa pi a vdd vdd sg13_hv_pmos w=1.2u l=2u ng=1
xpb pi b vdd vdd sg13_hv_pmos w=1.2u l=2u ng=1
xpq y q pi vdd sg13_hv_pmos w=1.2u l=2u ng=1
xcw y vss cparasitic c=2f
xo y q vdd vss clkgen_inv
.ends clkgen_stage

* latch halves
* A level latch is two of these cross-coupled, transparent while b is high: no complementary
* clock, so no window where both halves pull up at once.
.subckt clkgen_aoi21 a b c y vdd vss
xna y a n1 vss sg13_hv_nmos w=0.6u l=2u ng=1
xnb n1 b vss vss sg13_hv_nmos w=0.6u l=2u ng=1
xnc y c vss vss sg13_hv_nmos w=0.3u l=2u ng=1
xpa pi a vdd vdd sg13_hv_pmos w=1.2u l=2u ng=1
xpb pi b vdd vdd sg13_hv_pmos w=1.2u l=2u ng=1
xpc y c pi vdd sg13_hv_pmos w=1.2u l=2u ng=1
xcw y vss cparasitic c=2f
.ends clkgen_aoi21

* slave, low half: y = NOT(r AND (a AND b OR c)); r low sets y
* Its three-deep pull-down and the high half's three-deep pull-up are 1.5x wide, so that the
* edge each toggle starts from (q rising, or qn rising) takes as long, and the phases match.
.subckt clkgen_slave_n r a b c y vdd vss
xnr y r n0 vss sg13_hv_nmos w=0.9u l=2u ng=1
xna n0 a n1 vss sg13_hv_nmos w=0.9u l=2u ng=1
xnb n1 b vss vss sg13_hv_nmos w=0.9u l=2u ng=1
xnc n0 c vss vss sg13_hv_nmos w=0.6u l=2u ng=1
xpr y r vdd vdd sg13_hv_pmos w=0.6u l=2u ng=1
xpa pi a vdd vdd sg13_hv_pmos w=1.2u l=2u ng=1
xpb pi b vdd vdd sg13_hv_pmos w=1.2u l=2u ng=1
xpc y c pi vdd sg13_hv_pmos w=1.2u l=2u ng=1
xcw y vss cparasitic c=2f
.ends clkgen_slave_n

* slave, high half: y = NOT(a AND b OR c OR h); h high clears y
.subckt clkgen_slave_p a b c h y vdd vss
xna y a n1 vss sg13_hv_nmos w=0.6u l=2u ng=1
xnb n1 b vss vss sg13_hv_nmos w=0.6u l=2u ng=1
xnc y c vss vss sg13_hv_nmos w=0.3u l=2u ng=1
xnh y h vss vss sg13_hv_nmos w=0.3u l=2u ng=1
xph p0 h vdd vdd sg13_hv_pmos w=1.8u l=2u ng=1
xpc p1 c p0 vdd sg13_hv_pmos w=1.8u l=2u ng=1
xpa y a p1 vdd sg13_hv_pmos w=1.8u l=2u ng=1
xpb y b p1 vdd sg13_hv_pmos w=1.8u l=2u ng=1
xcw y vss cparasitic c=2f
.ends clkgen_slave_p

.subckt clkgen clk en run p1 p1b p2 p2b p1m p1mb p2m p2mb vdd vss

* gate clk with en
* With en low cn stays high and every node below rests at a rail, so clk draws nothing.
xmi1 cn clk vdd vdd sg13_hv_pmos w=1.6u l=0.45u ng=1   ; NAND pull-up, clk input; w=1.6u: threshold near vdd/2 (doc/notes/304)
xmi2 cn en vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1    ; NAND pull-up, en input (holds cn high when off)
xmi3 cn clk ni vss sg13_hv_nmos w=0.6u l=0.45u ng=1    ; NAND pull-down, series, clk
xmi4 ni en vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1    ; NAND pull-down, series, en (blocks current when off)
xcw_cn cn vss cparasitic c=5f
* g times every toggle, so its driver is strong: the slave's load on g changes with the
* divider's state, and a weak driver turned that into 0.8 ns between the two toggles
xgp g cn vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1        ; g driver P: ~0.5 ns into the divider and sampler inputs
xgn g cn vss vss sg13_hv_nmos w=1u l=0.45u ng=1        ; g driver N
xcw_g g vss cparasitic c=5f

* arm once run reads dead with en high
* run reads alive for about 250 ns after en rises (k leaves its clamp), so the hold may be
* released only after run has read dead once since en rose. en low clears the arm stage.
xrunb run runb vdd vss clkgen_inv
xarm runb en en arm vdd vss clkgen_stage
xokn run arm okn vdd vss clkgen_nand2
xok okn ok vdd vss clkgen_inv

* sample run and arm on two falling edges of the gated clock
* The hold asserts at once when either drops (ok clears every stage) and releases at the second
* falling edge after both are high, half a clk period away from the divider's rising edge. The
* second stage of each pair takes gd = NOT g, which rises only after g has fallen, so a pair
* never passes a set through in one edge.
xgd g gd vdd vss clkgen_inv
xm1 g ok ok m1 vdd vss clkgen_stage
xs1 gd m1 ok s1 vdd vss clkgen_stage
xm2 g s1 ok m2 vdd vss clkgen_stage
xs2 gd m2 ok rel vdd vss clkgen_stage
xhold rel hold vdd vss clkgen_inv

* divide by two on the rising edge of the gated clock
* The master follows qn while cn is high (clk low), the slave follows the master while g is
* high. cn falls before g rises, so the two are never transparent together at the toggling
* edge. The hold forces q low (phase 0) at once.
xdm q cn dmn dm vdd vss clkgen_aoi21
xdmn qn cn dm dmn vdd vss clkgen_aoi21
xqn rel dm g q qn vdd vss clkgen_slave_n
xq dmn g qn hold q vdd vss clkgen_slave_p

* ---- side 1: n1 = NOR(q, p2)
xma1 na1 q vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1    ; NOR series pull-up, request input
xma2 n1 p2 na1 vdd sg13_hv_pmos w=0.6u l=0.45u ng=1    ; NOR series pull-up, feedback input
xma3 n1 q vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1     ; NOR pull-down, request
xma4 n1 p2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1    ; NOR pull-down, feedback
* three slow inverters: long narrow devices set the gap (about 2 ns each at tt)
xma5 da1 n1 vdd vdd sg13_hv_pmos w=0.3u l=5u ng=1     ; delay inverter 1, P: long L for delay at low current
xma6 da1 n1 vss vss sg13_hv_nmos w=0.3u l=5u ng=1     ; delay inverter 1, N: long L
xma7 da2 da1 vdd vdd sg13_hv_pmos w=0.3u l=5u ng=1    ; delay inverter 2
xma8 da2 da1 vss vss sg13_hv_nmos w=0.3u l=5u ng=1    ; delay inverter 2
xma9 da3 da2 vdd vdd sg13_hv_pmos w=0.3u l=5u ng=1    ; delay inverter 3
xma10 da3 da2 vss vss sg13_hv_nmos w=0.3u l=5u ng=1   ; delay inverter 3
* output driver p1: 4 switch gates (2u x 0.45u) + 20 fF wire + three gate inputs, ~ 90 fF
* The latch takes its feedback from the loaded p1 and p2, so the gap (about 10 ns at tt) runs
* between the real edges whatever the load.
xma11 p1 da3 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1    ; p1 driver P: ~1 ns rise into ~90 fF
xma12 p1 da3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1    ; p1 driver N
* p1b = NOT p1, load like p1 (4 gates + 20 fF)
xma13 p1b p1 vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1  ; p1b driver P: ~1.5 ns into ~60 fF
xma14 p1b p1 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1  ; p1b driver N

* ---- side 2: n2 = NOR(qn, p1), mirror image of side 1
xmb1 nb1 qn vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1   ; NOR series pull-up, request input
xmb2 n2 p1 nb1 vdd sg13_hv_pmos w=0.6u l=0.45u ng=1    ; NOR series pull-up, feedback input
xmb3 n2 qn vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1    ; NOR pull-down, request
xmb4 n2 p1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1    ; NOR pull-down, feedback
xmb5 db1 n2 vdd vdd sg13_hv_pmos w=0.3u l=5u ng=1     ; delay inverter 1, P
xmb6 db1 n2 vss vss sg13_hv_nmos w=0.3u l=5u ng=1     ; delay inverter 1, N
xmb7 db2 db1 vdd vdd sg13_hv_pmos w=0.3u l=5u ng=1    ; delay inverter 2
xmb8 db2 db1 vss vss sg13_hv_nmos w=0.3u l=5u ng=1    ; delay inverter 2
xmb9 db3 db2 vdd vdd sg13_hv_pmos w=0.3u l=5u ng=1    ; delay inverter 3
xmb10 db3 db2 vss vss sg13_hv_nmos w=0.3u l=5u ng=1   ; delay inverter 3
xmb11 p2 db3 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1    ; p2 driver P
xmb12 p2 db3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1    ; p2 driver N
xmb13 p2b p2 vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1  ; p2b driver P
xmb14 p2b p2 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1  ; p2b driver N

* ---- make-before-break phases: an SR latch each
* p2m is set as side 2's last delay inverter falls, one driver delay before p2 rises, and
* reset once p1 is high again (p1b low); p1m mirrors it. Both are high from p(new)m's rise to
* p(old)m's fall, set by the latches and drivers (about 2 ns), not by the gap.
xsa da3 ra sa vdd vss clkgen_mnand
xra p2d sa ra vdd vss clkgen_mnand
xsb db3 rb sb vdd vss clkgen_mnand
xrb p1d sb rb vdd vss clkgen_mnand
* delay each reset by two inverters, so the overlap is at least 1 ns
xda1 p2b p2e vdd vss clkgen_rinv
xda2 p2e p2d vdd vss clkgen_rinv
xdb1 p1b p1e vdd vss clkgen_rinv
xdb2 p1e p1d vdd vss clkgen_rinv
* p1m = NOT ra: 8 gates of 4u x 0.45u + 30 fF, ~ 150 fF
xmc1 p1m ra vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1     ; p1m driver P: ~2 ns into ~150 fF
xmc2 p1m ra vss vss sg13_hv_nmos w=1u l=0.45u ng=1     ; p1m driver N
xmc3 p1mb p1m vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1   ; p1mb driver P, same load as p1m
xmc4 p1mb p1m vss vss sg13_hv_nmos w=1u l=0.45u ng=1   ; p1mb driver N
xmd1 p2m rb vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1     ; p2m driver P
xmd2 p2m rb vss vss sg13_hv_nmos w=1u l=0.45u ng=1     ; p2m driver N
xmd3 p2mb p2m vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1   ; p2mb driver P
xmd4 p2mb p2m vss vss sg13_hv_nmos w=1u l=0.45u ng=1   ; p2mb driver N
.ends clkgen

* NAND of the make-before-break latches
* Shorter channels than the sampler's: their delays set the overlap, which must stay under 3 ns.
.subckt clkgen_mnand a b y vdd vss
xpa y a vdd vdd sg13_hv_pmos w=0.6u l=0.8u ng=1
xpb y b vdd vdd sg13_hv_pmos w=0.6u l=0.8u ng=1
xna y a ni vss sg13_hv_nmos w=0.6u l=0.8u ng=1         ; series pair at twice the inverter's width
xnb ni b vss vss sg13_hv_nmos w=0.6u l=0.8u ng=1
xcw y vss cparasitic c=2f
.ends clkgen_mnand

* reset delay inverter
* l=1.4u puts the overlap near 1.5 ns at tt: l=2u gave 3.2 ns at ss, 3.0 V, 105 C, and l=1.2u
* 1.05 ns at fast_hot.
.subckt clkgen_rinv a y vdd vss
xp y a vdd vdd sg13_hv_pmos w=0.6u l=1.4u ng=1
xn y a vss vss sg13_hv_nmos w=0.3u l=1.4u ng=1
xcw y vss cparasitic c=2f
.ends clkgen_rinv
