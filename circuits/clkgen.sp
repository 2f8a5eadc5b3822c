* clkgen: two-phase clock generator
.subckt clkgen clk en p1 p1b p2 p2b p1m p1mb p2m p2mb vdd vss

* ---- HV input buffer: NAND(clk, en) -> cn; clk through the pad's source resistance
* small devices: clk is a static-free CMOS level; 1 MHz with 5 ns edges needs no drive
* With en low cn stays high, so the latch rests in phase 0 with every node at a rail.
xmi1 cn clk vdd vdd sg13_hv_pmos w=1.6u l=0.45u ng=1   ; NAND pull-up, clk input; w=1.6u: threshold near vdd/2 (doc/notes/304)
xmi2 cn en vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1    ; NAND pull-up, en input (holds cn high when off)
xmi3 cn clk ni vss sg13_hv_nmos w=0.6u l=0.45u ng=1    ; NAND pull-down, series, clk
xmi4 ni en vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1    ; NAND pull-down, series, en (blocks current when off)
* cn itself is the phase-0 request; c = NOT cn is the phase-1 request. A second inverter for
* the phase-0 side would shorten phase 0 by two inverter delays (seen: 0.17% duty error).
xmi5 c cn vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1     ; request inverter, P about 2x N for HV mobility
xmi6 c cn vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1     ; request inverter, small: drives one NOR input

* ---- side 1: n1 = NOR(c, p2)
xma1 na1 c vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1    ; NOR series pull-up, request input
xma2 n1 p2 na1 vdd sg13_hv_pmos w=0.6u l=0.45u ng=1    ; NOR series pull-up, feedback input
xma3 n1 c vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1     ; NOR pull-down, request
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
* p2m = NOT p1: 8 gates of 4u x 0.45u + 30 fF, ~ 150 fF
* p(new)m rises as p(old) falls, and p(old)m falls only as p(new) rises, so both are high for
* one gap (make-before-break).
xma15 p2m p1 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1    ; p2m driver P: ~2 ns into ~150 fF (overlap ~ gap)
xma16 p2m p1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1    ; p2m driver N
* p2mb = NOT p2m, same load as p2m
xma17 p2mb p2m vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; p2mb driver P
xma18 p2mb p2m vss vss sg13_hv_nmos w=1u l=0.45u ng=1  ; p2mb driver N

* ---- side 2: n2 = NOR(cb, p1), mirror image of side 1
xmb1 nb1 cn vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1   ; NOR series pull-up, request input
xmb2 n2 p1 nb1 vdd sg13_hv_pmos w=0.6u l=0.45u ng=1    ; NOR series pull-up, feedback input
xmb3 n2 cn vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1    ; NOR pull-down, request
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
xmb15 p1m p2 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1    ; p1m driver P (p1m = NOT p2)
xmb16 p1m p2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1    ; p1m driver N
xmb17 p1mb p1m vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; p1mb driver P
xmb18 p1mb p1m vss vss sg13_hv_nmos w=1u l=0.45u ng=1  ; p1mb driver N
.ends clkgen
