* hbt_array: the Banba core's diode-connected HBTs, 1 : 8, drawn as a 3 x 3 common centroid
* (Q1 in the centre, the eight Q2 units around it) inside a ring of 16 dummies.
* Ports: qa = Q1 collector/base (core node A), qb = Q2 collectors/bases (core node C), vss.
*
* Emitter size: every device is the kit's npn13G2 at Nx = 1 (one 0.96 um x 0.12 um emitter),
* the same unit nine times, so the 1:8 ratio is a count of identical instances and not a
* ratio of two different Nx layouts (whose periphery and base-resistance terms would not
* scale exactly). At ~2.7 uA in Q1 (and ~0.34 uA in each Q2 unit) both sit at low injection,
* orders of magnitude below IKF (2.25 mA at Nx = 1) and with negligible voltage across RE,
* RB (< 0.1 mV), so V_BE is the ideal NF*V_T*ln(I/IS) term the core relies on. A larger
* emitter would only lower the current density further (toward the base-recombination
* terms) and cost area. Each device is its own instance: the kit draws each instance's area
* with sigma = 10 %, and copies made with m would share one draw.
*
* selft = 0 on every instance: the kit's self-heating network (RTH ~ 11 kK/W at Nx = 1)
* adds a thermal node per device; the heating it models here is ~2 uW x 11 kK/W ~ 0.02 K in Q1
* (about 25 uV of V_BE, 1/8 of that in each Q2 unit), a constant that the level trim absorbs
* (doc/notes/101). With the kit's default (selft = 1) the whole-circuit runs stopped at the
* HBTs far more often ("timestep too small", doc/notes/107), so it stays off.
.subckt hbt_array qa qb vss
* Q1: the 1x diode, centre of the 3 x 3 block (unit emitter, reasons above)
xq1  qa qa vss vss npn13G2 Nx=1 selft=0
* Q2: eight unit diodes in parallel around Q1, each its own instance (own mismatch draw)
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
