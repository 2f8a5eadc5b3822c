* hbt_array: 1 : 8 HBT array of the core
.subckt hbt_array qa qb vss
* Set selft = 0 on every instance. The kit's default self-heating made the whole-circuit runs
* stop at the HBTs far more often (doc/notes/107), and the ~0.02 K it models in Q1 is a
* constant that the level trim absorbs (doc/notes/101).
* Q1: the 1x diode, centre of the 3 x 3 block
* Nx = 1 (one 0.96 um x 0.12 um emitter) in every device, so the 1:8 ratio is a count of
* identical units, not of two Nx layouts whose periphery and base terms scale inexactly. At
* ~2.7 uA both sides sit at low injection, far below IKF (2.25 mA), with < 0.1 mV across RE, RB.
xq1  qa qa vss vss npn13G2 Nx=1 selft=0
* Q2: eight unit diodes in parallel around Q1, each its own instance, because the kit draws
* each instance's area (sigma 10 %) and copies made with m would share one draw
xq2a qb qb vss vss npn13G2 Nx=1 selft=0
xq2b qb qb vss vss npn13G2 Nx=1 selft=0
xq2c qb qb vss vss npn13G2 Nx=1 selft=0
xq2d qb qb vss vss npn13G2 Nx=1 selft=0
xq2e qb qb vss vss npn13G2 Nx=1 selft=0
xq2f qb qb vss vss npn13G2 Nx=1 selft=0
xq2g qb qb vss vss npn13G2 Nx=1 selft=0
xq2h qb qb vss vss npn13G2 Nx=1 selft=0
* ring of 16 dummies round the 3 x 3 block (5 x 5 outline): same unit, every terminal at vss
* so they carry no current; they give the outer Q2 units the same surroundings as Q1
xd01 vss vss vss vss npn13G2 Nx=1 selft=0
xd02 vss vss vss vss npn13G2 Nx=1 selft=0
xd03 vss vss vss vss npn13G2 Nx=1 selft=0
xd04 vss vss vss vss npn13G2 Nx=1 selft=0
xd05 vss vss vss vss npn13G2 Nx=1 selft=0
xd06 vss vss vss vss npn13G2 Nx=1 selft=0
xd07 vss vss vss vss npn13G2 Nx=1 selft=0
xd08 vss vss vss vss npn13G2 Nx=1 selft=0
xd09 vss vss vss vss npn13G2 Nx=1 selft=0
xd10 vss vss vss vss npn13G2 Nx=1 selft=0
xd11 vss vss vss vss npn13G2 Nx=1 selft=0
xd12 vss vss vss vss npn13G2 Nx=1 selft=0
xd13 vss vss vss vss npn13G2 Nx=1 selft=0
xd14 vss vss vss vss npn13G2 Nx=1 selft=0
xd15 vss vss vss vss npn13G2 Nx=1 selft=0
xd16 vss vss vss vss npn13G2 Nx=1 selft=0
.ends hbt_array
