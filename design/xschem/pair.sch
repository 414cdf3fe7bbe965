v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -700 -460 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -700 -430 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -620 -460 0 0 {name=p3 lab=dp}
C {devices/opin.sym} -620 -430 0 0 {name=p4 lab=dn}
C {devices/ipin.sym} -700 -400 0 0 {name=p5 lab=vbs}
C {devices/iopin.sym} -700 -370 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -700 -340 0 0 {name=p7 lab=vss}
T {pair: capacitor cross-coupled common-gate NMOS input pair (passive gm-boost) with its loads R1 and core sinks.
Each M1 gate sits at vg through Rg and is driven from the opposite pad through Cc, so the pad sees
about 1/((1+A) gm1) with A = Cc/(Cc+Cgs1), raised by M1's output conductance times the drain gain.
The pads sit at vg - Vgs1. Sizes are schematic figures from benches/blocks/core.sp at tt.} -700 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1a l=0.13u w=60u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.2e-12 ad=11.4e-12 ps=76.4e-6 pd=63.8e-6}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=g1a}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {M1a: CG input, 60u/0.13u in 10 fingers of 6u (gate resistance is small
at 6u). 1.1 mA gives gm1 near 13 mS: wider than 40u for gm/I, not wider
for its capacitance, which the drain gain multiplies at the pad.
Junctions: 6 source strips (2 ends 0.34u, 4 inner 0.38u), 5 drain strips
(inner); perimeters count both sides of each strip. Drain inner: less C on dp.} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M1b l=0.13u w=60u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.2e-12 ad=11.4e-12 ps=76.4e-6 pd=63.8e-6}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=g1b}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {M1b: as M1a, its own instance (own mismatch draw).} 540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=Msa l=0.5u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.2e-12 ad=7.6e-12 ps=52.2e-6 pd=47.6e-6}
C {devices/lab_pin.sym} 20 220 0 1 {name=l9 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -20 250 0 0 {name=l10 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 20 280 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 250 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Msa: core sink, 20 vbs units of 2u/0.5u (ng=20, finger = unit):
Is = 20 x 55 uA = 1.1 mA at code 8. l=0.5u for output resistance
and low noise; drain (the pad) on the inner diffusions.} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 250 0 0 {name=Msb l=0.5u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.2e-12 ad=7.6e-12 ps=52.2e-6 pd=47.6e-6}
C {devices/lab_pin.sym} 520 220 0 1 {name=l13 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 480 250 0 0 {name=l14 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 520 280 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 250 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Msb: as Msa.} 540 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 -250 0 0 {name=R1a w=1e-6 l=2.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 -280 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 -220 0 0 {name=l18 sig_type=std_logic lab=dp}
T {R1a: load, 635 ohm (1u x 2.2u rppd, ends included):
pad-to-drain gain goes as R1 times the pair's and M2's Gm, less M1's and M2's
output conductance at dp; it carries the 0.65 mA that M2 does not (0.41 V at tt, code 8).} -180 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -250 0 0 {name=R1b w=1e-6 l=2.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -280 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -220 0 0 {name=l20 sig_type=std_logic lab=dn}
T {R1b: as R1a.} 320 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 -250 0 0 {name=Rga w=1e-6 l=57.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 -280 0 0 {name=l21 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -400 -220 0 0 {name=l22 sig_type=std_logic lab=g1a}
T {Rga: gate bias from vg, 15 kohm (1u x 57.8u rppd):
with Cc the high-pass corner is near 7 MHz;
its noise at the gate is shunted by Cc.} -380 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -250 0 0 {name=Rgb w=1e-6 l=57.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -280 0 0 {name=l23 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 800 -220 0 0 {name=l24 sig_type=std_logic lab=g1b}
T {Rgb: as Rga.} 820 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 100 0 0 {name=Cca model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 70 0 0 {name=l25 sig_type=std_logic lab=g1a}
C {devices/lab_pin.sym} -400 130 0 0 {name=l26 sig_type=std_logic lab=inn}
T {Cca: cross-coupling inn to M1a's gate, 2.4 pF (40u square):
A = Cc/(Cc+Cgs1+Cgd1 Miller) near 0.95; 1.5 pF gave 0.5 dB less gain.
Top plate on the gate, bottom plate on the pad (a driven, low-impedance node).} -380 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 100 0 0 {name=Ccb model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 70 0 0 {name=l27 sig_type=std_logic lab=g1b}
C {devices/lab_pin.sym} 800 130 0 0 {name=l28 sig_type=std_logic lab=inp}
T {Ccb: as Cca, inp to M1b's gate.} 820 150 0 0 0.2 0.2 {}
T {Estimated wire loads (dropped once the core is extracted):
RF nets 10 to 15 fF; Cc bottom plates 2% of C + 10 fF = 60 fF on the pads; 5 fF on vbs.} -700 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -700 500 0 0 {name=Cw1 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} -700 470 0 0 {name=l29 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -700 530 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -600 500 0 0 {name=Cw2 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} -600 470 0 0 {name=l31 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -600 530 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -500 500 0 0 {name=Cw3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} -500 470 0 0 {name=l33 sig_type=std_logic lab=g1a}
C {devices/lab_pin.sym} -500 530 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -400 500 0 0 {name=Cw4 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} -400 470 0 0 {name=l35 sig_type=std_logic lab=g1b}
C {devices/lab_pin.sym} -400 530 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -300 500 0 0 {name=Cw5 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} -300 470 0 0 {name=l37 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -300 530 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -200 500 0 0 {name=Cw6 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} -200 470 0 0 {name=l39 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} -200 530 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -100 500 0 0 {name=Cw7 model=cparasitic C=60f spiceprefix=X}
C {devices/lab_pin.sym} -100 470 0 0 {name=l41 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -100 530 0 0 {name=l42 sig_type=std_logic lab=vss}
T {Cw7: Cca bottom plate} -80 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 500 0 0 {name=Cw8 model=cparasitic C=60f spiceprefix=X}
C {devices/lab_pin.sym} 100 470 0 0 {name=l43 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 100 530 0 0 {name=l44 sig_type=std_logic lab=vss}
T {Cw8: Ccb bottom plate} 120 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 -650 0 0 {name=Rdt w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 -680 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -400 -620 0 0 {name=l48 sig_type=std_logic lab=vg}
C {sg13g2_pr/rppd.sym} -200 -650 0 0 {name=Rdb w=1e-6 l=300e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 -680 0 0 {name=l49 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -200 -620 0 0 {name=l50 sig_type=std_logic lab=vss}
T {Rdt, Rdb: M1's gate level vg = 0.91 vdd (7.9k over 78k rppd, 14 uA).
It sets the pad at vg - Vgs1 and so splits the stack between
M1 (Vds about 0.45 V at tt) and the sink (about 0.4 V): with the
gates at vdd, M1 ran 0.18 V above Vdsat and its output conductance
raised Rin to 65 ohm a side. One type of resistor: the ratio holds
over process and temperature.} -100 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 500 0 0 {name=Cw10 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 400 470 0 0 {name=l51 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 400 530 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 500 0 0 {name=Cw9 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 300 470 0 0 {name=l45 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 300 530 0 0 {name=l46 sig_type=std_logic lab=vss}
