* A made-up schematic of the core (core over pair and boost, as build/netlist/core.spice is written)
* for the wire-load generator's tests; sizes are not the design's.
.subckt core inp inn dp dn vbs vg vbp vdd vss
xpair inp inn dp dn vbs vg vdd vss pair
xboost inp inn dp dn vbp vdd vss boost
.ends core
.subckt pair inp inn dp dn vbs vg vdd vss
XM1a dp g1a inp vss sg13_lv_nmos w=6u l=0.13u ng=1 m=12 rfmode=1
XM1b dn g1b inn vss sg13_lv_nmos w=6u l=0.13u ng=1 m=12 rfmode=1
XRga vg g1a vss rppd w=1e-6 l=57.8e-6 m=1 b=0
XCca g1a inn cap_cmim w=40e-6 l=40e-6 m=1
.ends
.subckt boost inp inn dp dn vbp vdd vss
XM2a dp g2a s2a vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=22 rfmode=1
XR2a vbp g2a vss rppd w=1e-6 l=57.8e-6 m=1 b=0
.ends
