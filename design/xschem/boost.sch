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
(2u/0.13u over 3.9 kohm), 20 units over Rs2a = 3.9 kohm / 20. Sizes are schematic figures from
benches/blocks/core.sp at tt.} -700 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M2a l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.2e-12 ad=7.6e-12 ps=52.2e-6 pd=47.6e-6}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=s2a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=g2a}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {M2a: 20 vbp units of 2u/0.13u (ng=20, finger = unit), each degenerated
as the unit is: 0.42 mA at code 8, 38% of the branch (the mirror runs 10% under
its ratio at M2's low Vsd), so R1 carries the rest at a smaller drop; body at vdd. Drain on the inner diffusions: less C on dp.} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M2b l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.2e-12 ad=7.6e-12 ps=52.2e-6 pd=47.6e-6}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {M2b: as M2a, its own instance.} 540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 150 0 0 {name=Caca model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 120 0 0 {name=l9 sig_type=std_logic lab=g2a}
C {devices/lab_pin.sym} -300 180 0 0 {name=l10 sig_type=std_logic lab=inn}
T {Caca: inn to M2a's gate, 1.0 pF (25.8u square):
Cac/(Cac+Cgg2) near 0.93. Top plate on the gate,
bottom plate on the pad.} -280 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 150 0 0 {name=Cacb model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 120 0 0 {name=l11 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 800 180 0 0 {name=l12 sig_type=std_logic lab=inp}
T {Cacb: as Caca, inp to M2b's gate.} 820 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 -250 0 0 {name=R2a w=1e-6 l=57.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -300 -280 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -300 -220 0 0 {name=l14 sig_type=std_logic lab=g2a}
T {R2a: gate resistor from vbp, 15 kohm (1u x 57.8u rppd):
no DC current, so M2a's gate is vbp; with Cac
the high-pass corner is near 10 MHz.} -280 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -250 0 0 {name=R2b w=1e-6 l=57.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -280 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 800 -220 0 0 {name=l16 sig_type=std_logic lab=g2b}
T {R2b: as R2a.} 820 -280 0 0 0.2 0.2 {}
T {Estimated wire loads (dropped once the core is extracted):
RF nets 10 fF; Cac bottom plates 2% of C + 10 fF = 30 fF on the pads; 5 fF on vbp.} -700 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -700 500 0 0 {name=Cw1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} -700 470 0 0 {name=l17 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -700 530 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -600 500 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} -600 470 0 0 {name=l19 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -600 530 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -500 500 0 0 {name=Cw3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} -500 470 0 0 {name=l21 sig_type=std_logic lab=g2a}
C {devices/lab_pin.sym} -500 530 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -400 500 0 0 {name=Cw4 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} -400 470 0 0 {name=l23 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} -400 530 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -300 500 0 0 {name=Cw5 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} -300 470 0 0 {name=l25 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -300 530 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -200 500 0 0 {name=Cw6 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} -200 470 0 0 {name=l27 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} -200 530 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -100 500 0 0 {name=Cw7 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} -100 470 0 0 {name=l29 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -100 530 0 0 {name=l30 sig_type=std_logic lab=vss}
T {Cw7: Caca bottom plate} -80 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 500 0 0 {name=Cw8 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 100 470 0 0 {name=l31 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 100 530 0 0 {name=l32 sig_type=std_logic lab=vss}
T {Cw8: Cacb bottom plate} 120 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 500 0 0 {name=Cw9 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 300 470 0 0 {name=l33 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 300 530 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 200 -150 0 0 {name=Rs2a w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=20}
C {devices/lab_pin.sym} 200 -180 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l42 sig_type=std_logic lab=s2a}
T {Rs2a: source degeneration, 196 ohm (20 x 1u x 15u rppd in parallel,
the unit's own 3.9 kohm segment 20 times): gm2 R = 0.9, so M2's drain
noise falls about 3.5 times and its gain share 1.9 times; M2 set the
noise figure (0.8 of the 1.9 excess at tt) before it.} 220 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -150 0 0 {name=Rs2b w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=20}
C {devices/lab_pin.sym} 700 -180 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l44 sig_type=std_logic lab=s2b}
T {Rs2b: as Rs2a.} 720 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 500 0 0 {name=Cw10 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 500 470 0 0 {name=l45 sig_type=std_logic lab=s2a}
C {devices/lab_pin.sym} 500 530 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 500 0 0 {name=Cw11 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 600 470 0 0 {name=l47 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 600 530 0 0 {name=l48 sig_type=std_logic lab=vss}
