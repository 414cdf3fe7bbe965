v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -560 0 0 {name=p1 lab=dp}
C {devices/ipin.sym} -400 -530 0 0 {name=p2 lab=dn}
C {devices/opin.sym} -400 -500 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -470 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=vbb}
C {devices/iopin.sym} -400 -410 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p7 lab=vss}
T {buffer: NMOS source follower per side, AC-coupled from the drain, for 0.5 pF a side (the next mixer stage).
DC-coupled, the follower's output would sit at dp - Vgs (about 0.2 V) with no room for its sink at 1.08 V;
so its gate is biased at vdd through RB and fed through CC, and its sink runs 0.4 to 0.7 V above vss.
Its loss (about 2 dB at 1 GHz: the body effect, the output pole, the CC divider) sets the drain gain the
core must give; the sinks are fed from the untrimmed vbb leg. The followers and sinks are on the RF
path: the kit's RF MOS. Estimated wire loads below (this block is not drawn).} -400 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 -330 0 0 {name=RBa w=1e-6 l=156e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -360 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -300 0 0 {name=l2 sig_type=std_logic lab=ga}
T {RBa: gate bias at vdd, 40 kohm (1u x 156u rppd): with CCa the high-pass corner is near 4 MHz;
its noise current into ga is shunted by CCa to the drain; at 20 kohm it was 0.10 of the noise
factor at 0.1 GHz (ss_hot), at 40 kohm half.} 220 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 60 -210 0 0 {name=CCa model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 -240 0 0 {name=l3 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 60 -180 0 0 {name=l4 sig_type=std_logic lab=ga}
T {CCa: coupling dp to the follower's gate, 1.0 pF (25.8u square). Top plate on dp, bottom plate
(its substrate capacitance, about 30 fF) on ga: the drain's capacitance counts twice at the pads
(the drain pole seen through M1's output conductance), the gate's only in the CC divider
(CCa / (CCa + C_ga) = 0.94).} 80 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 300 -150 0 0 {name=MFa l=0.13u w=80u ng=16 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode as=@as ad=@ad ps=@ps pd=@pd"
as=16.7e-12 ad=15.2e-12 ps=96.68e-6 pd=86.08e-6}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l6 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l7 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l8 sig_type=std_logic lab=vss}
T {MFa: follower, 80u/0.13u in 16 fingers of 5u, 1.29 mA: gm near 12 mS puts the output
pole with 0.5 pF near 4 GHz; its noise and its sink's, divided by the drain gain, are 0.3
of the noise factor at ss_hot (80u rather than 60u: 0.05 dB less NF there). Drain at vdd on the inner strips; source (output) outer.} 340 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 300 40 0 0 {name=MSa l=0.6u w=39u ng=26 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode as=@as ad=@ad ps=@ps pd=@pd"
as=7.86e-12 ad=7.41e-12 ps=52.48e-6 pd=48.88e-6}
C {devices/lab_pin.sym} 320 10 0 0 {name=l9 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 280 40 0 0 {name=l10 sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} 320 70 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 40 0 0 {name=l12 sig_type=std_logic lab=vss}
T {MSa: follower sink, 26 vbb units of 1.5u/0.6u (one unit a finger): 1.29 mA. Narrow and long
for a high Vov: its noise current goes into the output's 1/gmF; it keeps 70 mV over Vdsat at
ss_hot, where the output sits at vdd - Vgs(MF).} 340 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -40 0 0 0 {name=CBa model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} -40 -30 0 0 {name=l13 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} -40 30 0 0 {name=l14 sig_type=std_logic lab=vss}
T {CBa: CCa's bottom plate (2% of C + 10 fF)} -20 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 40 0 0 0 {name=CWIa model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 40 -30 0 0 {name=l15 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 40 30 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 0 0 0 {name=CWGa model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l17 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 120 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 0 0 0 {name=CWOa model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l19 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 480 30 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1100 -330 0 0 {name=RBb w=1e-6 l=156e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 -360 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 -300 0 0 {name=l22 sig_type=std_logic lab=gb}
C {sg13g2_pr/cap_cmim.sym} 960 -210 0 0 {name=CCb model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -240 0 0 {name=l23 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 960 -180 0 0 {name=l24 sig_type=std_logic lab=gb}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1200 -150 0 0 {name=MFb l=0.13u w=80u ng=16 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode as=@as ad=@ad ps=@ps pd=@pd"
as=16.7e-12 ad=15.2e-12 ps=96.68e-6 pd=86.08e-6}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l26 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l27 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l28 sig_type=std_logic lab=vss}
T {RBb, CCb, MFb, MSb: as side a.} 1240 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1200 40 0 0 {name=MSb l=0.6u w=39u ng=26 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode as=@as ad=@ad ps=@ps pd=@pd"
as=7.86e-12 ad=7.41e-12 ps=52.48e-6 pd=48.88e-6}
C {devices/lab_pin.sym} 1220 10 0 0 {name=l29 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1180 40 0 0 {name=l30 sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 40 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 860 0 0 0 {name=CBb model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l33 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 860 30 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 940 0 0 0 {name=CWIb model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 940 -30 0 0 {name=l35 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 940 30 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1020 0 0 0 {name=CWGb model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l37 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1380 0 0 0 {name=CWOb model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 1380 -30 0 0 {name=l39 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1380 30 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 200 0 0 {name=CWB model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l41 sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l42 sig_type=std_logic lab=vss}
