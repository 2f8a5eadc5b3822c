* bias: beta-multiplier bias and cascode gates
.subckt bias en pbias pcas vcp nbias ncas vdd vss

* ---- en inverter (static: no current)
xinp enb en vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xinn enb en vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* ---- beta multiplier, I0 ~ 1 uA at tt
* PMOS mirror w=2u l=4u: the amplifier's tail (20u/4u) copies it x10; long l for r_o
xp1 nbias pbias vdd vdd sg13_hv_pmos w=2u l=4u ng=1
xp2 pbias pbias vdd vdd sg13_hv_pmos w=2u l=4u ng=1
* NMOS diode w=2u l=4u: the sinks (15u/4u, 16u/4u) copy it x7.5 and x8
xn1 nbias nbias vss vss sg13_hv_nmos w=2u l=4u ng=1
* K = 4: four separate copies of the diode's size (ratio set by matched units)
xn2a pbias nbias nr vss sg13_hv_nmos w=2u l=4u ng=1
xn2b pbias nbias nr vss sg13_hv_nmos w=2u l=4u ng=1
xn2c pbias nbias nr vss sg13_hv_nmos w=2u l=4u ng=1
xn2d pbias nbias nr vss sg13_hv_nmos w=2u l=4u ng=1
* Rb: rppd w=1u l=400u, ~103 kOhm: I0 = 0.98 uA with K = 4 (doc/notes/203)
xrb nr vss vss rppd w=1u l=400u b=0

* ---- ncas: NMOS diode at 1 uA, w=1u l=24u: the folding nodes (0.50 V) and the output sink's
* drain sit one cascode Vgs below, above the sinks' saturation voltage
xp3 ncas pbias vdd vdd sg13_hv_pmos w=2u l=4u ng=1
xnc ncas ncas vss vss sg13_hv_nmos w=1u l=24u ng=1

* ---- pcas: PMOS diode from vdd at 1 uA, w=1u l=12u: the load drains sit one cascode Vsg above
* it, below vdd by more than the loads' saturation voltage (Vsd 0.56 V)
xnp pcas nbias vss vss sg13_hv_nmos w=2u l=4u ng=1
xpc pcas pcas vdd vdd sg13_hv_pmos w=1u l=12u ng=1

* ---- vcp: two PMOS diodes from vdd at 1 uA, w=2u l=4u each: vcp ~ vdd - 2 Vsg, so the
* mirror's degeneration and mirror device keep ~0.8 V while a, d and out stay below
* vcp + Vth (~ vdd - 1.2 V)
xnv vcp nbias vss vss sg13_hv_nmos w=2u l=4u ng=1
xpv1 v1 v1 vdd vdd sg13_hv_pmos w=2u l=4u ng=1
xpv2 vcp vcp v1 v1 sg13_hv_pmos w=2u l=4u ng=1

* ---- start-up
* st stays high while the multiplier is dead, so xsu3 drives current from pbias into nbias
* until xsu2 pulls st low.
* weak pull-up w=0.5u l=40u: ~0.5 uA, well below what xsu2 sinks once the bias runs
xsu1 st enb vdd vdd sg13_hv_pmos w=0.5u l=40u ng=1
* xsu2 w=4u l=4u: 2 x the NMOS diode, ~2 uA capable at the running bias
xsu2 st nbias vss vss sg13_hv_nmos w=4u l=4u ng=1
* xsu3 w=1u l=1u: injector, pbias -> nbias while st is high
xsu3 pbias st nbias vss sg13_hv_nmos w=1u l=1u ng=1

* ---- power-down switches (w=1u l=0.45u: carry no current when on)
xof1 pbias en vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xof2 pcas en vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xof3 vcp en vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xof4 nbias enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xof5 ncas enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xof6 st enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* ---- estimated wire loads (bias lines run to amp and mirror)
xcw_pb pbias vss cparasitic c=10f
xcw_nb nbias vss cparasitic c=10f
xcw_pc pcas vss cparasitic c=10f
xcw_nc ncas vss cparasitic c=10f
xcw_vc vcp vss cparasitic c=10f
.ends bias
