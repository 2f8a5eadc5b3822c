* clkgen: two-phase clock generator of bgr (HV CMOS, 1 MHz, <= 5 uA).
*
* clk (0/vdd) is gated with en in a NAND (the HV input buffer), then split into two
* complementary requests c (phase 1) and cn (phase 0). A cross-coupled NOR latch with
* inverter delays makes the non-overlapping pair:
*   n1 = NOR(c, p2)  -> 3 slow inverters -> driver -> p1   (phase 0, input chopper)
*   n2 = NOR(cn, p1) -> 3 slow inverters -> driver -> p2   (phase 1, input chopper)
* The feedback is taken from the loaded outputs p1, p2 themselves, so the gap is measured
* from the real edge that ends one phase to the real edge that starts the other, whatever
* the load. Gap = NOR rise + three slow inverters + driver (about 8-10 ns at tt).
* The make-before-break pair for the current-carrying choppers is the complement of the
* opposite phase: p1m = NOT p2, p2m = NOT p1. At each edge p(new)m rises when p(old) falls,
* and p(old)m falls only when p(new) rises, so both are high for one gap.
*   p1b = NOT p1, p2b = NOT p2 (one inverter behind), p1mb = NOT p1m, p2mb = NOT p2m.
* en low: c = 0, cn = 1 -> n2 = 0 -> p2 = 0 -> n1 = 1 -> p1 = 1: phase 0, static, every
* node at a rail (no static current; clk toggling only moves the NAND's inner node).
* Lengths: HV minimum 0.45 um for fast gates; the delay inverters use long, narrow devices
* (small current, little gate charge) so the delay costs almost no supply current.
* Requirement on the clk pin (for the datasheet): clkgen has no divider, so each chopper
* phase lasts as long as clk stays low or high. The residual-offset budget allows the two
* phase durations to differ by at most 0.2% of the period (x ~6 mV raw offset at 3 sigma
* = 12 uV), so clk must have a duty cycle of 50 +-0.1% (+-1 ns at 1 MHz), with edges of
* about 5 ns or faster (the input NAND's threshold sits near vdd/2; a slower edge turns the
* threshold offset into duty error, doc/notes/304). The generator itself adds 0.04% at tt.
.subckt clkgen clk en p1 p1b p2 p2b p1m p1mb p2m p2mb vdd vss

* ---- HV input buffer: NAND(clk, en) -> cn; clk through the pad's source resistance
* small devices: clk is a static-free CMOS level; 1 MHz with 5 ns edges needs no drive
xmi1 cn clk vdd vdd sg13_hv_pmos w=1.6u l=0.45u ng=1   ; NAND pull-up, clk input (min. L, edge-fast)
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
xma11 p1 da3 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1    ; p1 driver P: ~1 ns rise into ~90 fF
xma12 p1 da3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1    ; p1 driver N
* p1b = NOT p1, load like p1 (4 gates + 20 fF)
xma13 p1b p1 vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1  ; p1b driver P: ~1.5 ns into ~60 fF
xma14 p1b p1 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1  ; p1b driver N
* p2m = NOT p1: 8 gates of 4u x 0.45u + 30 fF, ~ 150 fF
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
