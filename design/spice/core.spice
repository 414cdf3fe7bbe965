* core: the amplifying core of Birga, the block that is drawn (design/layout/core.tcl) and extracted.
* pair  (design/xschem/pair.sch):  capacitor cross-coupled common-gate NMOS input pair (passive
*        gm-boost), its loads R1, its degenerated core sinks on vbs and the neutralising Cx and Cn.
* boost (design/xschem/boost.sch): complementary PMOS common-source gm-boost from vdd to dp/dn,
*        AC-coupled from the opposite pads, biased from vbp, sharing the pair's current, and its
*        neutralising Cn2.
* Ports: inp inn  pads (the CG sources, DC-coupled); dp dn  drains (to the buffer);
*        vbs  sink bias (NMOS unit 4.4u/0.5u over 500 ohm); vg  M1's gate bias (the bias block's
*        replica chain); vbp  boost bias (PMOS unit 2u/0.13u over 3.96 kohm); vdd vss.
.subckt core inp inn dp dn vbs vg vbp vdd vss
xpair inp inn dp dn vbs vg vdd vss pair
xboost inp inn dp dn vbp vdd vss boost
.ends core
