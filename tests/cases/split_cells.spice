* made-up test input for tests/test_supply.py: a cells file in the form signoff hands to the benches
* (an extraction-like flat core, the bias and buffer as schematics), cut down to the elements on the
* supply split's paths; sizes and values are not Birga's and nothing here is simulated.
.subckt core inp inn dp dn vbs vg vbp vdd vss
* M1a as two fingers, the second written drain and source swapped, as an extraction may
x1 dp xpair_g1a inp vss sg13_lv_nmos w=6u l=0.13u
x2 inp xpair_g1a dp vss sg13_lv_nmos w=6u l=0.13u
x3 dn xpair_g1b inn vss sg13_lv_nmos w=6u l=0.13u
x4 xboost_s2a xboost_g2a dp vdd sg13_lv_pmos w=2u l=0.13u
x5 dp xboost_g2a xboost_s2a vdd sg13_lv_pmos w=2u l=0.13u
x6 dn xboost_g2b xboost_s2b vdd sg13_lv_pmos w=2u l=0.13u
x7 vdd dp vss rppd l=4.72u w=1u
x8 vdd xboost_s2a vss rppd l=15u w=1u
* a shorted dummy on vdd, as the drawn core holds
x9 vdd vdd vdd vdd sg13_lv_pmos w=2u l=0.13u
x10 inp vbs xpair_ssa vss sg13_lv_nmos w=4.4u l=0.5u
.ends core
.subckt bias trim3 trim2 trim1 trim0 en vbs vg vbp vbb ispare vdd vss
XMr1 vy vn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMr3 vn vpg vdd vdd sg13_lv_pmos w=40u l=1u ng=5 m=1
* the spare leg: source on vdd, drain into the wake-up detector
XMpx ispare vpg vdd vdd sg13_lv_pmos w=32u l=1u ng=4 m=1
* a transmission gate's PMOS: only its bulk on vdd
XMhp0 gp0 tb0 vpg vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XRtop vdd vg vss rppd w=1e-6 l=241e-6 m=1 b=0
XRbp vdd sbp vss rppd w=1e-6 l=15e-6 m=2 b=0
XRb vr vss vss rppd w=1e-6 l=50.6e-6 m=1 b=0
XCd vdd vss cap_cmim w=10e-6 l=10e-6 m=1
XCw1 vbs vss cparasitic C=5f
.ends
.subckt buffer dp dn outp outn vbb vdd vss
XMFa vdd ga outp vss sg13_lv_nmos w=80u l=0.13u ng=16 m=1
XMSa outp vbb vss vss sg13_lv_nmos w=39u l=0.6u ng=26 m=1
XMFb vdd gb outn vss sg13_lv_nmos w=80u l=0.13u ng=16 m=1
XMSb outn vbb vss vss sg13_lv_nmos w=39u l=0.6u ng=26 m=1
XRBa vdd ga vss rppd w=1e-6 l=156e-6 m=1 b=0
.ends
.subckt wake outp outn ispare en wake vdd vss
* a detector load on vdd, and a device off vdd that must not count
XMq rl vgp vdd vdd sg13_lv_pmos w=30u l=0.25u ng=6 m=1
XMb ispare ispare vss vss sg13_lv_nmos w=8u l=2u ng=4 m=1
.ends
