* The buffer and wake blocks, one MOS each: the macro's other blocks in the netlist reader's tests
.subckt buffer dp outp vdd vss
XMFa vdd ga outp vss sg13_lv_nmos w=5u l=0.13u ng=12
.ends
.subckt wake outp ispare wake vdd vss
XMb ispare ispare vss vss sg13_lv_nmos w=8u l=2u ng=4
.ends
