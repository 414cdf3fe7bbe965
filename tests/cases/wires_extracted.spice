* A made-up extraction of the core for the wire-load generator's tests (no layout drew it), written as
* signoff extract writes one: devices (X), wiring capacitance (Cw), floating pieces tied by Rfloat.
* Known answers (fF), floor 0.5:
*   dp-vss 11.5 = 8 + 2 (Cw0 and Cw1, written in the other order) + 1.5 from the piece net_3_4
*   dn-vss 3.0 = 1.5 (net_1_2 in series: 2 x 6 / 8) + 1.5 (net_3_4: 3 x 6 / 12)
*   dn-dp 1.05 = 0.3 (Cw5, under the floor alone) + 0.75 (net_3_4: 3 x 3 / 12)
*   xpair.g1a-vss 20, dp-xboost.s2a 4.5, inn-inp 0.5 (at the floor: kept)
*   left out: vbs-vss 0.2 and vg-vss 0.4 (the largest 0.4)
.subckt core inp inn dp dn vbs vg vbp vdd vss
X0 dp xpair_g1a inp vss sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.13u rfmode=1
X1 dn xpair_g1b inn vss sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.13u rfmode=1
X2 xboost_s2a xboost_g2a dp vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u rfmode=1
X3 xpair_g1a inn cap_cmim l=40u w=40u
X4 vg xpair_g1a vss rppd l=57.8u w=1u
Cw0 dp vss 8e-15
Cw1 vss dp 2f
Cw2 xpair_g1a vss 2e-14
Cw3 dn net_1_2 2e-15
Cw4 net_1_2 vss 6e-15
Cw5 dp dn 3e-16
Cw6 xboost_s2a dp 4.5e-15
Cw7 inp inn 5e-16
Cw8 net_3_4 dp 3e-15
Cw9 net_3_4 dn 3e-15
Cw10 net_3_4 vss 6e-15
Cw11 vbs vss 2e-16
Cw12 vg vss 4e-16
Rfloat0 net_1_2 0 1e15
Rfloat1 net_3_4 0 1e15
.ends core
