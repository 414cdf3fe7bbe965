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
C {sg13g2_pr/rppd.sym} 200 -330 0 0 {name=RBa w=1e-6 l=78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -360 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -300 0 0 {name=l2 sig_type=std_logic lab=ga}
C {sg13g2_pr/cap_cmim.sym} 60 -210 0 0 {name=CCa model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 -240 0 0 {name=l3 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 60 -180 0 0 {name=l4 sig_type=std_logic lab=dp}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=MFa l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.6p ad=9.1p ps=43.04u pd=53.64u}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l6 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l7 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=MSa l=0.5u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.2p ad=7.6p ps=52.2u pd=47.6u}
C {devices/lab_pin.sym} 320 10 0 0 {name=l9 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 280 40 0 0 {name=l10 sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} 320 70 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 40 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -40 0 0 0 {name=CBa model=cparasitic C=25f spiceprefix=X}
C {devices/lab_pin.sym} -40 -30 0 0 {name=l13 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -40 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 40 0 0 0 {name=CWIa model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 40 -30 0 0 {name=l15 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 40 30 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 0 0 0 {name=CWGa model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l17 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 120 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 0 0 0 {name=CWOa model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l19 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 480 30 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1100 -330 0 0 {name=RBb w=1e-6 l=78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 -360 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 -300 0 0 {name=l22 sig_type=std_logic lab=gb}
C {sg13g2_pr/cap_cmim.sym} 960 -210 0 0 {name=CCb model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -240 0 0 {name=l23 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 960 -180 0 0 {name=l24 sig_type=std_logic lab=dn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -150 0 0 {name=MFb l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.6p ad=9.1p ps=43.04u pd=53.64u}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l26 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l27 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 40 0 0 {name=MSb l=0.5u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.2p ad=7.6p ps=52.2u pd=47.6u}
C {devices/lab_pin.sym} 1220 10 0 0 {name=l29 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1180 40 0 0 {name=l30 sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 40 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 860 0 0 0 {name=CBb model=cparasitic C=25f spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l33 sig_type=std_logic lab=dn}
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
