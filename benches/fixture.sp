* Bench fixture of the whole bgr: every pin driven through a source resistance with real
* edges, vref loaded with 2 pF. Included by the whole-circuit decks and by the production
* procedure's transistor tester (trim/spice.py). Bench stimulus, not part of the IP.
* Parameters: l5..l0, s3..s0 code bits (0/1); ph static phase (clk held low = 0, high = 1);
* chop = 1 runs the 1 MHz clock (starting from phase ph); tper the clock period.
.param l5=1 l4=0 l3=0 l2=0 l1=0 l0=0 s3=1 s2=0 s1=0 s0=0
.param ph=0 chop=0 tper=1u tedge=5n
.param vclk2 = {chop*(1-ph)*vdd + (1-chop)*ph*vdd}
* supply: a regulator's output, 1 ohm
vsup vsups 0 {vdd}
rsup vsups vdd 1
* enable and clock from CMOS drivers, 1 kOhm, 5 ns edges
ven ens 0 {vdd}
ren ens en 1k
vclk clks 0 PULSE({ph*vdd} {vclk2} {tper/4} {tedge} {tedge} {tper/2-tedge} {tper})
rclk clks clk 1k
* static trim codes, 1 kOhm each
vl5 l5s 0 {l5*vdd}
rl5 l5s lvl5 1k
vl4 l4s 0 {l4*vdd}
rl4 l4s lvl4 1k
vl3 l3s 0 {l3*vdd}
rl3 l3s lvl3 1k
vl2 l2s 0 {l2*vdd}
rl2 l2s lvl2 1k
vl1 l1s 0 {l1*vdd}
rl1 l1s lvl1 1k
vl0 l0s 0 {l0*vdd}
rl0 l0s lvl0 1k
vs3 s3s 0 {s3*vdd}
rs3 s3s slp3 1k
vs2 s2s 0 {s2*vdd}
rs2 s2s slp2 1k
vs1 s1s 0 {s1*vdd}
rs1 s1s slp1 1k
vs0 s0s 0 {s0*vdd}
rs0 s0s slp0 1k
* the load: 2 pF of MIM (1.5 fF/um^2)
xcload vref 0 cap_cmim w=36.5u l=36.5u
xdut vdd 0 en clk lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 slp3 slp2 slp1 slp0 vref bgr
