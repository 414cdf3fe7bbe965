* Design study: the plan's self-biased boost against the built one (block bench, one corner).
* The plan had M2's gate fed from its own drain through R2, so that M2's Vsg equals R1's drop.
* Here the pair (build/netlist/pair.spice) carries, side by side, the boost as built (xb: mirror-biased
* from a vbp unit, degenerated) and the plan's self-biased one (xs: R2 from dp to the gate, no
* degeneration, same M2 and Cac). The sinks run from an ideal reference into a unit diode at code 8;
* that stand-in is this bench's alone. Each drain carries 60 fF, the buffer input it drives.
* Prints each version's M2 current, its share of M1's, gm2 and the gain from pad to drain at 1 GHz.
.include $ROOT/build/netlist/pair.spice
.include $ROOT/build/netlist/boost.spice
.subckt boost_selfbiased inp inn dp dn vdd vss
XM2a dp g2a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=20 rfmode=1 as=0.41e-12 ad=0.38e-12 ps=2.61e-6 pd=2.38e-6
XM2b dn g2b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=20 rfmode=1 as=0.41e-12 ad=0.38e-12 ps=2.61e-6 pd=2.38e-6
XCaca g2a inn cap_cmim w=25.8e-6 l=25.8e-6 m=1
XCacb g2b inp cap_cmim w=25.8e-6 l=25.8e-6 m=1
XR2a dp g2a vss rppd w=1e-6 l=57.8e-6 m=1 b=0
XR2b dn g2b vss rppd w=1e-6 l=57.8e-6 m=1 b=0
.ends
Vdd vdd 0 {vdd}
Vss vss 0 0
Is vdd vbs {2.75u*20}
XDs vbs vbs sds 0 sg13_lv_nmos w=4.4u l=0.5u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u
XRds sds 0 0 rppd w=1e-6 l=1.68e-6 m=1 b=0
* M1's gate bias: a replica diode on the bias block's vrt level (110 uA into Rt || Rtop, about 0.35 V)
Ig vdd vrt 110u
XRt vrt 0 0 rppd w=1e-6 l=11.8e-6 m=1 b=0
Irep vdd vg 5u
XMrep vg vg vrt 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Ip vbp 0 {1.15u*20}
XDp vbp vbp sp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRp vdd sp vss rppd w=1e-6 l=15e-6 m=1 b=0
* built version
Vbp1 bp1 0 dc 0 ac 0.5
Vbn1 bn1 0 dc 0 ac -0.5
Rbp1 bp1 bpx1 50
Rbn1 bn1 bnx1 50
Cbp1 bpx1 inp1 1n
Cbn1 bnx1 inn1 1n
Cpp1 inp1 0 100f
Cpn1 inn1 0 100f
Xpair1 inp1 inn1 dp1 dn1 vbs vg vdd vss pair
Xb inp1 inn1 dp1 dn1 vbp vdd vss boost
Cl1p dp1 0 60f
Cl1n dn1 0 60f
* the plan's self-biased version
Vbp2 bp2 0 dc 0 ac 0.5
Vbn2 bn2 0 dc 0 ac -0.5
Rbp2 bp2 bpx2 50
Rbn2 bn2 bnx2 50
Cbp2 bpx2 inp2 1n
Cbn2 bnx2 inn2 1n
Cpp2 inp2 0 100f
Cpn2 inn2 0 100f
Xpair2 inp2 inn2 dp2 dn2 vbs vg vdd vss pair
Xs inp2 inn2 dp2 dn2 vdd vss boost_selfbiased
Cl2p dp2 0 60f
Cl2n dn2 0 60f
.control
op
let share_built = @n.xb.xm2a.nsg13_lv_pmos[ids]/@n.xpair1.xm1a.nsg13_lv_nmos[ids]
let share_selfbiased = @n.xs.xm2a.nsg13_lv_pmos[ids]/@n.xpair2.xm1a.nsg13_lv_nmos[ids]
let gm2_built_ms = 1000*@n.xb.xm2a.nsg13_lv_pmos[gm]
let gm2_selfbiased_ms = 1000*@n.xs.xm2a.nsg13_lv_pmos[gm]
let vr1_built = v(vdd)-v(dp1)
let vr1_selfbiased = v(vdd)-v(dp2)
echo share_built = $&share_built
echo share_selfbiased = $&share_selfbiased
echo gm2_built_ms = $&gm2_built_ms
echo gm2_selfbiased_ms = $&gm2_selfbiased_ms
echo r1_drop_built_v = $&vr1_built
echo r1_drop_selfbiased_v = $&vr1_selfbiased
ac lin 1 1e9 1e9
let g1 = db((v(dp1)-v(dn1))/(v(inp1)-v(inn1)))
let g2 = db((v(dp2)-v(dn2))/(v(inp2)-v(inn2)))
echo drain_gain_built_db = $&g1
echo drain_gain_selfbiased_db = $&g2
.endc
.end
