v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -700 -460 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -700 -430 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -620 -460 0 0 {name=p3 lab=dp}
C {devices/iopin.sym} -620 -430 0 0 {name=p4 lab=dn}
C {devices/ipin.sym} -700 -400 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} -700 -370 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -700 -340 0 0 {name=p7 lab=vss}
T {boost: complementary PMOS common-source gm-boost stacked on the pair (current reuse).
M2a's gate is AC-coupled from the opposite pad (inn) by Cac, so its drain current adds in phase
with M1a's at dp; its DC gate is vbp through R2a, a degenerated mirror of the bias block's PMOS unit
(2u/0.13u over 3.96 kohm), 22 units over Rs2a = 3.96 kohm / 22. M2 is the kit's RF PMOS, one
instance a finger (see pair). No wire loads here: the core is drawn, and its extraction carries them.} -700 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} 0 0 0 0 {name=M2a l=0.13u w=2u ng=1 m=22 rfmode=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode as=@as ad=@ad ps=@ps pd=@pd"
as=0.41e-12 ad=0.38e-12 ps=2.61e-6 pd=2.38e-6}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=s2a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=g2a}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {M2a: 22 vbp units of 2u/0.13u (one unit a finger), each degenerated as the unit is:
about 0.46 mA at code 8, 0.44 of M1's current (the mirror runs about 10% under its ratio
at M2's low Vsd), so R1 carries the rest at a smaller drop; body at vdd. Its Vdsat with
Rs2's drop sets the least R1 drop at ff_hot. More M2 cuts the gain's drift and helps the
match (less R_L for the gain) and lowers R1's drop, which M1 needs at ff_hot; but its noise
rises faster: 24 units gave 5.01 dB at ss_hot, 20 units left M1 49 mV at ff_hot. Drain on the inner strips.} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} 500 0 0 0 {name=M2b l=0.13u w=2u ng=1 m=22 rfmode=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode as=@as ad=@ad ps=@ps pd=@pd"
as=0.41e-12 ad=0.38e-12 ps=2.61e-6 pd=2.38e-6}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {M2b: as M2a, its own instance.} 540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 150 0 0 {name=Caca model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 120 0 0 {name=l9 sig_type=std_logic lab=g2a}
C {devices/lab_pin.sym} -300 180 0 0 {name=l10 sig_type=std_logic lab=inn}
T {Caca: inn to M2a's gate, 1.0 pF (25.8u square):
Cac/(Cac+Cgg2) near 0.8 (0.81 at 1 GHz, tt, doc/technique.md). Top plate on the gate,
bottom plate on the pad.} -280 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 150 0 0 {name=Cacb model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 120 0 0 {name=l11 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 800 180 0 0 {name=l12 sig_type=std_logic lab=inp}
T {Cacb: as Caca, inp to M2b's gate.} 820 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 -250 0 0 {name=R2a w=1e-6 l=115.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -300 -280 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -300 -220 0 0 {name=l14 sig_type=std_logic lab=g2a}
T {R2a: gate resistor from vbp, 30 kohm (1u x 115.6u rppd, drawn as two
57.8u segments in series): no DC current, so M2a's gate is vbp; with Cac
the high-pass corner is near 5 MHz; at 15 kohm its noise was 0.09 of the
noise factor at 0.1 GHz (ss_hot), at 30 kohm half.} -280 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -250 0 0 {name=R2b w=1e-6 l=115.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -280 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 800 -220 0 0 {name=l16 sig_type=std_logic lab=g2b}
T {R2b: as R2a.} 820 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -150 0 0 {name=Rs2a w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=22}
C {devices/lab_pin.sym} 200 -180 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l18 sig_type=std_logic lab=s2a}
T {Rs2a: source degeneration, 180 ohm (22 x 1u x 15u rppd in parallel,
the unit's own 3.96 kohm segment 22 times): gm2 R = 0.8, so M2's drain
noise falls about 3 times and its gain share 1.8 times.} 220 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -150 0 0 {name=Rs2b w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=22}
C {devices/lab_pin.sym} 700 -180 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l20 sig_type=std_logic lab=s2b}
T {Rs2b: as Rs2a.} 720 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 150 0 0 {name=Cn2a model=cap_cmim w=3.65e-6 l=3.65e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 120 0 0 {name=l21 sig_type=std_logic lab=g2a}
C {devices/lab_pin.sym} 1000 180 0 0 {name=l22 sig_type=std_logic lab=dn}
T {Cn2a: Miller neutralisation of M2a, 20 fF (3.65u square), from its gate to the opposite drain dn,
as Cna does for M1a: the opposite pad no longer sees Cgd2 times the drain gain through Caca.
Top plate on the gate.} 1020 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 150 0 0 {name=Cn2b model=cap_cmim w=3.65e-6 l=3.65e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 120 0 0 {name=l23 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 1200 180 0 0 {name=l24 sig_type=std_logic lab=dp}
T {Cn2b: as Cn2a, M2b's gate to dp.} 1220 200 0 0 0.2 0.2 {}
