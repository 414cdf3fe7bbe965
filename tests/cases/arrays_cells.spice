* Made-up cells for the tests of birga.netlist's array reader (tests/test_netlist.py), in the form
* xschem writes the leaves, sized to tests/cases/arrays_core.tcl: M1a 8 fingers (2 arrays of 4),
* Msa 9 (3 of 3), M2a 10 single fingers (2 of 5), M2b the same 10 fingers as ng=2 m=5. Mc is no RF
* MOS and stays; the buffer's XMSa shares a name with the core's Msa and stays.
.subckt pair inp inn dp dn vbs vg vdd vss
XM1a dp g1a inp vss sg13_lv_nmos w=5u l=0.13u ng=1 m=8 rfmode=1 as=1.1e-12 ad=1e-12 ps=6e-6 pd=5e-6
XM1b dn g1b inn vss sg13_lv_nmos w=5u l=0.13u ng=1 m=8 rfmode=1 as=1.1e-12 ad=1e-12 ps=6e-6 pd=5e-6
XMsa inp vbs ssa vss sg13_lv_nmos w=2u l=0.5u ng=1 m=9 rfmode=1
+ as=0.4e-12 ad=0.4e-12 ps=4e-6 pd=4e-6
XMsb inn vbs ssb vss sg13_lv_nmos w=2u l=0.5u ng=1 m=9 rfmode=1 as=0.4e-12 ad=0.4e-12 ps=4e-6 pd=4e-6
XMc vbs vbs vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XRda ssa vss vss rppd w=1e-6 l=1.68e-6 m=20 b=0
XRga vg g1a vss rppd w=1e-6 l=57.8e-6 m=1 b=0
.ends
.subckt boost inp inn dp dn vbp vdd vss
XM2a dp g2a s2a vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=10 rfmode=1 as=0.4e-12 ad=0.4e-12 ps=2.6e-6 pd=2.4e-6
XM2b dn g2b s2b vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=5 rfmode=1 as=0.8e-12 ad=0.8e-12 ps=5.2e-6 pd=4.8e-6
XR2a vbp g2a vss rppd w=1e-6 l=57.8e-6 m=1 b=0
.ends
.subckt core inp inn dp dn vbs vg vbp vdd vss
xpair inp inn dp dn vbs vg vdd vss pair
xboost inp inn dp dn vbp vdd vss boost
.ends core
.subckt bias trim3 vbs vdd vss
XMbs vbs vbs sbs vss sg13_lv_nmos w=3u l=0.3u
.ends
.subckt buffer dp outp vdd vss
XMSa outp vbb vss vss sg13_lv_nmos w=39u l=0.6u ng=26 m=1 rfmode=1 as=7.86e-12 ad=7.41e-12 ps=52.48e-6 pd=48.88e-6
.ends
.subckt wake outp ispare wake vdd vss
XMb ispare ispare vss vss sg13_lv_nmos w=8u l=2u ng=4
.ends
