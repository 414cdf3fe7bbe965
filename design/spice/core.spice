* core: the amplifying core of Birga, the block that is drawn and extracted.
* pair  (design/xschem/pair.sch):  capacitor cross-coupled common-gate NMOS input pair (passive
*        gm-boost), its loads R1 and its core current sinks on vbs.
* boost (design/xschem/boost.sch): complementary PMOS common-source gm-boost from vdd to dp/dn,
*        AC-coupled from the opposite pads, biased from vbp, sharing the pair's current.
* Ports: inp inn  pads (the CG sources, DC-coupled); dp dn  drains (to the buffer);
*        vbs  sink bias (NMOS unit 2u/0.5u); vbp  boost bias (PMOS unit 2u/0.13u); vdd vss.
.subckt core inp inn dp dn vbs vbp vdd vss
xpair inp inn dp dn vbs vdd vss pair
xboost inp inn dp dn vbp vdd vss boost
.ends core
