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
* Convergence hint: the conducting state of the whole bgr, for the benches that take an
* operating point. Bench aid, not part of the IP.
* loop gain ~90 dB: Newton needs the conducting state as a hint; rshunt (10 fA a node at
* 1 V) keeps the r3_cmc internal nodes from a singular matrix during gmin stepping
.options rshunt=1e14 itl1=1000
* the hint is chosen by the supply: 3.0 V = slow_cold, 3.6 V = fast_hot, else tt, and the clock
* generator's nodes by the static phase {ph}: its latch has no unique Newton start without them
* (docs/notes/205-corner-operating-point.md). Values from converged operating points of the whole
* circuit at each corner and phase; numbers only (.nodeset does not evaluate parameters)
.if (vdd < 3.15)
.nodeset v(en)=3.0000 v(lvl0)=0.0000 v(lvl1)=0.0000 v(lvl2)=0.0000 v(lvl3)=0.0000
+ v(lvl4)=0.0000 v(lvl5)=3.0000 v(slp0)=0.0000 v(slp1)=0.0000 v(slp2)=0.0000 v(slp3)=3.0000
+ v(vdd)=3.0000 v(vref)=0.6009 v(xdut.a)=0.7763 v(xdut.d)=0.7875 v(xdut.nbias)=0.8457
+ v(xdut.ncas)=1.2995 v(xdut.out)=0.6170 v(xdut.pbias)=1.9366 v(xdut.pcas)=1.5032
+ v(xdut.qb)=0.7330 v(xdut.sense)=0.7763 v(xdut.t0)=0.7846 v(xdut.t1)=0.7835 v(xdut.t10)=0.7743
+ v(xdut.t11)=0.7734 v(xdut.t12)=0.7724 v(xdut.t13)=0.7714 v(xdut.t14)=0.7704
+ v(xdut.t15)=0.7695 v(xdut.t2)=0.7824 v(xdut.t3)=0.7813 v(xdut.t4)=0.7803 v(xdut.t5)=0.7792
+ v(xdut.t6)=0.7782 v(xdut.t7)=0.7772 v(xdut.t8)=0.7763 v(xdut.t9)=0.7753 v(xdut.tap)=0.6009
+ v(xdut.vcp)=0.8722 v(xdut.vg)=1.6030 v(xdut.xamp.c1)=0.4232 v(xdut.xamp.c2)=0.4233
+ v(xdut.xamp.f1)=0.4216 v(xdut.xamp.f2)=0.4217 v(xdut.xamp.k1)=2.5777 v(xdut.xamp.k2)=2.5777
+ v(xdut.xamp.l1)=2.5818 v(xdut.xamp.l2)=2.5818 v(xdut.xamp.s)=1.6827 v(xdut.xamp.x)=1.9549
+ v(xdut.xamp.xz)=1.9549 v(xdut.xamp.y)=1.8663 v(xdut.xmir.ma1)=2.1362 v(xdut.xmir.ma2)=2.1362
+ v(xdut.xmir.mb1)=2.1363 v(xdut.xmir.mb2)=2.1363 v(xdut.xmir.mo1)=2.1361
+ v(xdut.xmir.sa1)=2.8004 v(xdut.xmir.sa2)=2.8004 v(xdut.xmir.sb1)=2.8004
+ v(xdut.xmir.sb2)=2.8004 v(xdut.xmir.so1)=2.8004 v(xdut.xsu.k)=0.0014 v(xdut.xsu.kb)=3.0000
+ v(xdut.xsu.n1)=0.9305 v(xdut.xsu.o)=1.9645 v(xdut.xsu.s)=1.9816
.if (ph > 0.5)
.nodeset v(clk)=3.0000 v(xdut.p1)=0.0000 v(xdut.p1b)=3.0000 v(xdut.p1m)=0.0000
+ v(xdut.p1mb)=3.0000 v(xdut.p2)=3.0000 v(xdut.p2b)=0.0000 v(xdut.p2m)=3.0000
+ v(xdut.p2mb)=0.0000 v(xdut.xclk.c)=3.0000 v(xdut.xclk.cn)=0.0000 v(xdut.xclk.da1)=3.0000
+ v(xdut.xclk.da2)=0.0000 v(xdut.xclk.da3)=3.0000 v(xdut.xclk.db1)=0.0000
+ v(xdut.xclk.db2)=3.0000 v(xdut.xclk.db3)=0.0000 v(xdut.xclk.n1)=0.0000 v(xdut.xclk.n2)=3.0000
+ v(xdut.xclk.na1)=0.2510 v(xdut.xclk.nb1)=3.0000 v(xdut.xclk.ni)=0.0000
.else
.nodeset v(clk)=0.0000 v(xdut.p1)=3.0000 v(xdut.p1b)=0.0000 v(xdut.p1m)=3.0000
+ v(xdut.p1mb)=0.0000 v(xdut.p2)=0.0000 v(xdut.p2b)=3.0000 v(xdut.p2m)=0.0000
+ v(xdut.p2mb)=3.0000 v(xdut.xclk.c)=0.0000 v(xdut.xclk.cn)=3.0000 v(xdut.xclk.da1)=0.0000
+ v(xdut.xclk.da2)=3.0000 v(xdut.xclk.da3)=0.0000 v(xdut.xclk.db1)=3.0000
+ v(xdut.xclk.db2)=0.0000 v(xdut.xclk.db3)=3.0000 v(xdut.xclk.n1)=3.0000 v(xdut.xclk.n2)=0.0000
+ v(xdut.xclk.na1)=3.0000 v(xdut.xclk.nb1)=0.2510 v(xdut.xclk.ni)=0.0000
.endif
.elseif (vdd > 3.45)
.nodeset v(en)=3.6000 v(lvl0)=0.0000 v(lvl1)=0.0000 v(lvl2)=0.0000 v(lvl3)=0.0000
+ v(lvl4)=0.0000 v(lvl5)=3.6000 v(slp0)=0.0000 v(slp1)=0.0000 v(slp2)=0.0000 v(slp3)=3.6000
+ v(vdd)=3.6000 v(vref)=0.5959 v(xdut.a)=0.5895 v(xdut.d)=0.6081 v(xdut.nbias)=0.7325
+ v(xdut.ncas)=1.4402 v(xdut.out)=0.6119 v(xdut.pbias)=2.5941 v(xdut.pcas)=1.8333
+ v(xdut.qb)=0.5178 v(xdut.sense)=0.5895 v(xdut.t0)=0.6033 v(xdut.t1)=0.6015 v(xdut.t10)=0.5862
+ v(xdut.t11)=0.5846 v(xdut.t12)=0.5830 v(xdut.t13)=0.5814 v(xdut.t14)=0.5798
+ v(xdut.t15)=0.5782 v(xdut.t2)=0.5997 v(xdut.t3)=0.5979 v(xdut.t4)=0.5961 v(xdut.t5)=0.5943
+ v(xdut.t6)=0.5927 v(xdut.t7)=0.5910 v(xdut.t8)=0.5894 v(xdut.t9)=0.5878 v(xdut.tap)=0.5959
+ v(xdut.vcp)=1.5775 v(xdut.vg)=2.3509 v(xdut.xamp.c1)=0.6564 v(xdut.xamp.c2)=0.6566
+ v(xdut.xamp.f1)=0.6525 v(xdut.xamp.f2)=0.6526 v(xdut.xamp.k1)=2.8568 v(xdut.xamp.k2)=2.8572
+ v(xdut.xamp.l1)=2.8631 v(xdut.xamp.l2)=2.8635 v(xdut.xamp.s)=1.3283 v(xdut.xamp.x)=2.6206
+ v(xdut.xamp.xz)=2.6206 v(xdut.xamp.y)=2.4774 v(xdut.xmir.ma1)=2.6549 v(xdut.xmir.ma2)=2.6549
+ v(xdut.xmir.mb1)=2.6549 v(xdut.xmir.mb2)=2.6549 v(xdut.xmir.mo1)=2.6549
+ v(xdut.xmir.sa1)=3.4021 v(xdut.xmir.sa2)=3.4021 v(xdut.xmir.sb1)=3.4021
+ v(xdut.xmir.sb2)=3.4021 v(xdut.xmir.so1)=3.4021 v(xdut.xsu.k)=0.0029 v(xdut.xsu.kb)=3.5999
+ v(xdut.xsu.n1)=0.7748 v(xdut.xsu.o)=1.7657 v(xdut.xsu.s)=1.7882
.if (ph > 0.5)
.nodeset v(clk)=3.6000 v(xdut.p1)=0.0000 v(xdut.p1b)=3.5999 v(xdut.p1m)=0.0001
+ v(xdut.p1mb)=3.5999 v(xdut.p2)=3.5999 v(xdut.p2b)=0.0000 v(xdut.p2m)=3.5999
+ v(xdut.p2mb)=0.0000 v(xdut.xclk.c)=3.5999 v(xdut.xclk.cn)=0.0000 v(xdut.xclk.da1)=3.6000
+ v(xdut.xclk.da2)=0.0000 v(xdut.xclk.da3)=3.5999 v(xdut.xclk.db1)=0.0000
+ v(xdut.xclk.db2)=3.5999 v(xdut.xclk.db3)=0.0000 v(xdut.xclk.n1)=0.0000 v(xdut.xclk.n2)=3.5999
+ v(xdut.xclk.na1)=3.5678 v(xdut.xclk.nb1)=3.5999 v(xdut.xclk.ni)=0.0000
.else
.nodeset v(clk)=0.0000 v(xdut.p1)=3.5999 v(xdut.p1b)=0.0000 v(xdut.p1m)=3.5999
+ v(xdut.p1mb)=0.0000 v(xdut.p2)=0.0000 v(xdut.p2b)=3.5999 v(xdut.p2m)=0.0001
+ v(xdut.p2mb)=3.5999 v(xdut.xclk.c)=0.0000 v(xdut.xclk.cn)=3.6000 v(xdut.xclk.da1)=0.0000
+ v(xdut.xclk.da2)=3.5999 v(xdut.xclk.da3)=0.0000 v(xdut.xclk.db1)=3.6000
+ v(xdut.xclk.db2)=0.0000 v(xdut.xclk.db3)=3.5999 v(xdut.xclk.n1)=3.5999 v(xdut.xclk.n2)=0.0000
+ v(xdut.xclk.na1)=3.5999 v(xdut.xclk.nb1)=3.5678 v(xdut.xclk.ni)=0.0000
.endif
.else
.nodeset v(en)=3.3000 v(lvl0)=0.0000 v(lvl1)=0.0000 v(lvl2)=0.0000 v(lvl3)=0.0000
+ v(lvl4)=0.0000 v(lvl5)=3.3000 v(slp0)=0.0000 v(slp1)=0.0000 v(slp2)=0.0000 v(slp3)=3.3000
+ v(vdd)=3.2999 v(vref)=0.5991 v(xdut.a)=0.6918 v(xdut.d)=0.7065 v(xdut.nbias)=0.7868
+ v(xdut.ncas)=1.3337 v(xdut.out)=0.6152 v(xdut.pbias)=2.2743 v(xdut.pcas)=1.7095
+ v(xdut.qb)=0.6355 v(xdut.sense)=0.6918 v(xdut.t0)=0.7027 v(xdut.t1)=0.7013 v(xdut.t10)=0.6893
+ v(xdut.t11)=0.6880 v(xdut.t12)=0.6868 v(xdut.t13)=0.6855 v(xdut.t14)=0.6842
+ v(xdut.t15)=0.6830 v(xdut.t2)=0.6999 v(xdut.t3)=0.6984 v(xdut.t4)=0.6970 v(xdut.t5)=0.6956
+ v(xdut.t6)=0.6943 v(xdut.t7)=0.6931 v(xdut.t8)=0.6918 v(xdut.t9)=0.6906 v(xdut.tap)=0.5991
+ v(xdut.vcp)=1.2427 v(xdut.vg)=1.9717 v(xdut.xamp.c1)=0.5097 v(xdut.xamp.c2)=0.5098
+ v(xdut.xamp.f1)=0.5072 v(xdut.xamp.f2)=0.5073 v(xdut.xamp.k1)=2.7485 v(xdut.xamp.k2)=2.7486
+ v(xdut.xamp.l1)=2.7537 v(xdut.xamp.l2)=2.7538 v(xdut.xamp.s)=1.5160 v(xdut.xamp.x)=2.2964
+ v(xdut.xamp.xz)=2.2964 v(xdut.xamp.y)=2.1858 v(xdut.xmir.ma1)=2.4140 v(xdut.xmir.ma2)=2.4140
+ v(xdut.xmir.mb1)=2.4141 v(xdut.xmir.mb2)=2.4141 v(xdut.xmir.mo1)=2.4140
+ v(xdut.xmir.sa1)=3.1010 v(xdut.xmir.sa2)=3.1010 v(xdut.xmir.sb1)=3.1010
+ v(xdut.xmir.sb2)=3.1010 v(xdut.xmir.so1)=3.1010 v(xdut.xsu.k)=0.0020 v(xdut.xsu.kb)=3.2999
+ v(xdut.xsu.n1)=0.8619 v(xdut.xsu.o)=1.8845 v(xdut.xsu.s)=1.9044
.if (ph > 0.5)
.nodeset v(clk)=3.3000 v(xdut.p1)=0.0000 v(xdut.p1b)=3.3000 v(xdut.p1m)=0.0000
+ v(xdut.p1mb)=3.3000 v(xdut.p2)=3.2999 v(xdut.p2b)=0.0000 v(xdut.p2m)=3.3000
+ v(xdut.p2mb)=0.0001 v(xdut.xclk.c)=3.2999 v(xdut.xclk.cn)=0.0000 v(xdut.xclk.da1)=3.2999
+ v(xdut.xclk.da2)=0.0000 v(xdut.xclk.da3)=3.2999 v(xdut.xclk.db1)=0.0000
+ v(xdut.xclk.db2)=3.2999 v(xdut.xclk.db3)=0.0000 v(xdut.xclk.n1)=0.0000 v(xdut.xclk.n2)=3.2999
+ v(xdut.xclk.na1)=0.0562 v(xdut.xclk.nb1)=3.2999 v(xdut.xclk.ni)=0.0000
.else
.nodeset v(clk)=0.0000 v(xdut.p1)=3.2999 v(xdut.p1b)=0.0000 v(xdut.p1m)=3.3000
+ v(xdut.p1mb)=0.0001 v(xdut.p2)=0.0000 v(xdut.p2b)=3.3000 v(xdut.p2m)=0.0000
+ v(xdut.p2mb)=3.3000 v(xdut.xclk.c)=0.0000 v(xdut.xclk.cn)=3.2999 v(xdut.xclk.da1)=0.0000
+ v(xdut.xclk.da2)=3.2999 v(xdut.xclk.da3)=0.0000 v(xdut.xclk.db1)=3.2999
+ v(xdut.xclk.db2)=0.0000 v(xdut.xclk.db3)=3.2999 v(xdut.xclk.n1)=3.2999 v(xdut.xclk.n2)=0.0000
+ v(xdut.xclk.na1)=3.2999 v(xdut.xclk.nb1)=0.0562 v(xdut.xclk.ni)=0.0000
.endif
.endif
