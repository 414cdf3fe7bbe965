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
C {devices/ipin.sym} -700 -370 0 0 {name=p6 lab=vg}
C {devices/iopin.sym} -700 -340 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -700 -310 0 0 {name=p8 lab=vss}
T {pair: capacitor cross-coupled common-gate NMOS input pair (passive gm-boost), its loads R1,
its degenerated core sinks and the neutralising capacitors Cx and Cn.
Each M1 gate sits at vg through Rg and is driven from the opposite pad through Cc, so the pad sees
about (1 + gds1 R_L) / ((1+A) gm1 + gmb1) with A = Cc/(Cc+Cg1). vg comes from the bias block's
replica branch (vdd - R_top - M1 replica - sink replica), so M1's Vds is about Vgs1 + I R_top - V_R1
whatever the supply: the sink takes the supply's changes, M1 keeps its Vds (R14).
RF devices (M1, the sinks) are the kit's RF MOS, one instance a finger (m = fingers, ng = 1): the
RF model puts its gate-ring offset (40 ohm) on each instance, and signoff simulates the drawn RF
devices finger by finger; junctions are those of the drawn finger array, shared out per finger.
No wire loads here: the core is drawn, and its extraction carries them.} -700 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=M1a l=0.13u w=4.5u ng=1 m=16 rfmode=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode as=@as ad=@ad ps=@ps pd=@pd"
as=1.19e-12 ad=0.855e-12 ps=7.28e-6 pd=4.88e-6}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=g1a}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {M1a: CG input, 72u/0.13u as 12 fingers of 6u, drawn as 4 RF arrays of 3 fingers a side, each with
its own gate ring (common-centroid): the kit's RF model adds 40 ohm of gate resistance per drawn
instance, so 2 arrays of 6 left 22 ohm a side and the noise figure 5.08 dB at ss_hot with each
array one instance (bench noise_array); 4 arrays of 3 leave 12 ohm and 4.96 dB.
About 1.0 mA at code 8 gives gm1 near 12 mS: with A = 0.94 and gmb1 the pad sees about
55 ohm once the CG's (1 + gds1 R_L) is counted. 72u rather than 60u: a lower Vgs1 leaves
the sinks room at ss_hot, and the noise figure there falls 0.09 dB; the capacitance it adds
at the pads is taken out by Cn. Junctions: 7 source strips (2 ends 0.34u, 5 inner 0.38u)
and 6 drain strips of the drawn array, shared out per finger; drain on the inner strips.} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 500 0 0 0 {name=M1b l=0.13u w=4.5u ng=1 m=16 rfmode=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode as=@as ad=@ad ps=@ps pd=@pd"
as=1.19e-12 ad=0.855e-12 ps=7.28e-6 pd=4.88e-6}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=g1b}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {M1b: as M1a, its own instance (own mismatch draw).} 540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 250 0 0 {name=Msa l=0.5u w=4.4u ng=1 m=20 rfmode=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode as=@as ad=@ad ps=@ps pd=@pd"
as=0.902e-12 ad=0.836e-12 ps=5.21e-6 pd=4.78e-6}
C {devices/lab_pin.sym} 20 220 0 1 {name=l9 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -20 250 0 0 {name=l10 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 20 280 0 1 {name=l11 sig_type=std_logic lab=ssa}
C {devices/lab_pin.sym} 20 250 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Msa: core sink, 20 vbs units of 4.4u/0.5u over Rda (one unit a finger): 1.0 mA at code 8;
drawn as 4 RF arrays of 5 fingers a side (its gate resistance is noise into the pad, as M1's).
Its noise goes straight into the pad: l=0.5u (from 4u/0.3u) lowers its gm per mA and its excess
noise, 0.31 to 0.28 of the noise factor at ss_hot and 0.07 to 0.12 dB off the NF at the five
corners, for 30 mV more Vdsat at ss_hot; w=4.4u, Rt's higher pad and the shorter Rda keep it
52 mV over Vdsat there at code 9 (extracted, the slow die's pick since the core was drawn with
four arrays a side; pad 0.33 V, Rda's 24 mV under it). Longer still (4u/0.8u) kept 4 mV at ss, 1.08 V, 125 C
with low-resistance passives. Drain (the pad) on the inner strips.} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 500 250 0 0 {name=Msb l=0.5u w=4.4u ng=1 m=20 rfmode=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode as=@as ad=@ad ps=@ps pd=@pd"
as=0.902e-12 ad=0.836e-12 ps=5.21e-6 pd=4.78e-6}
C {devices/lab_pin.sym} 520 220 0 1 {name=l13 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 480 250 0 0 {name=l14 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 520 280 0 1 {name=l15 sig_type=std_logic lab=ssb}
C {devices/lab_pin.sym} 520 250 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Msb: as Msa.} 540 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=Rda w=1e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=20}
C {devices/lab_pin.sym} 0 370 0 0 {name=l17 sig_type=std_logic lab=ssa}
C {devices/lab_pin.sym} 0 430 0 0 {name=l18 sig_type=std_logic lab=vss}
T {Rda: sink degeneration, 21 ohm (20 x 1u x 1.4u rppd in parallel, one 420 ohm segment a
unit, as the bias block's unit Rbs): 21 mV at 1 mA (1.68u before: 4 mV more of the sink's margin
at ss_hot for about 0.01 dB of NF); it cuts the sink's share of the noise
factor from 0.52 to 0.45 at ss_hot, where each further 25 mV would cost the sink's margin.} 20 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 400 0 0 {name=Rdb w=1e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=20}
C {devices/lab_pin.sym} 500 370 0 0 {name=l19 sig_type=std_logic lab=ssb}
C {devices/lab_pin.sym} 500 430 0 0 {name=l20 sig_type=std_logic lab=vss}
T {Rdb: as Rda.} 520 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 -250 0 0 {name=R1a w=1e-6 l=4.72e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {devices/lab_pin.sym} -200 -280 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 -220 0 0 {name=l22 sig_type=std_logic lab=dp}
T {R1a: load, 645 ohm (2 x 1u x 4.72u rppd in parallel, ends included), set so that the
27 C trim picks code 8 at tt: the pad-to-drain gain is about R_L (1/Rin + gm2eff A2). It
carries the 0.6 mA that M2 does not (0.38 V at tt).} -180 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -250 0 0 {name=R1b w=1e-6 l=4.72e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {devices/lab_pin.sym} 300 -280 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -220 0 0 {name=l24 sig_type=std_logic lab=dn}
T {R1b: as R1a.} 320 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 -250 0 0 {name=Rga w=1e-6 l=115.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 -280 0 0 {name=l25 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -400 -220 0 0 {name=l26 sig_type=std_logic lab=g1a}
T {Rga: gate bias from vg, 30 kohm (1u x 115.6u rppd, drawn as two 57.8u
segments in series): with Cc the high-pass corner is near 2 MHz. Its noise
current into the gate, shunted by Cc, reaches the pad's band bottom: at
15 kohm it was 0.09 of the noise factor at 0.1 GHz (ss_hot), at 30 kohm half.} -380 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -250 0 0 {name=Rgb w=1e-6 l=115.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -280 0 0 {name=l27 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 800 -220 0 0 {name=l28 sig_type=std_logic lab=g1b}
T {Rgb: as Rga.} 820 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 100 0 0 {name=Cca model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 70 0 0 {name=l29 sig_type=std_logic lab=g1a}
C {devices/lab_pin.sym} -400 130 0 0 {name=l30 sig_type=std_logic lab=inn}
T {Cca: cross-coupling inn to M1a's gate, 2.4 pF (40u square):
A = Cc/(Cc+Cg1) near 0.94 (0.938 at 1 GHz, tt, doc/technique.md). Top plate on the gate, bottom plate
(its substrate capacitance) on the pad, a driven node.} -380 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 100 0 0 {name=Ccb model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 70 0 0 {name=l31 sig_type=std_logic lab=g1b}
C {devices/lab_pin.sym} 800 130 0 0 {name=l32 sig_type=std_logic lab=inp}
T {Ccb: as Cca, inp to M1b's gate.} 820 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 100 0 0 {name=Cxa model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 70 0 0 {name=l33 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -100 130 0 0 {name=l34 sig_type=std_logic lab=inp}
T {Cxa: neutralising capacitor, about 12 fF (2.6u square), from M1a's drain to its own pad; the
drawn core adds 15 fF of its own between the drain bar and the pad (design/spice/core_wires.spice),
so 30 fF (4.47u) counted the function twice: 2.6u gave 0.1 dB more gain at 1 GHz at every corner
and the same S11 (extracted). The drain
moves in phase with the pad and about 8 times as far, so the pad sees about -(G-1) Cx, which
takes out part of the capacitance that the drain pole shows at the pad through M1's output
conductance. Bottom plate on the pad: the drain's capacitance counts about twice at the pad.} -80 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=Cxb model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 70 0 0 {name=l35 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 200 130 0 0 {name=l36 sig_type=std_logic lab=inn}
T {Cxb: as Cxa.} 220 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=Cna model=cap_cmim w=5.44e-6 l=5.44e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l37 sig_type=std_logic lab=g1a}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l38 sig_type=std_logic lab=dn}
T {Cna: Miller neutralisation, 45 fF (5.44u square), from M1a's gate to the opposite drain dn:
g1a moves as the opposite pad (-A v), dp as +G v and dn as -G v, so Cgd1a's current
(A+G) Cgd1 v is met by Cna's (G-A) Cna v, and the opposite pad no longer sees M1a's
Cgd times the drain gain through Cca (0.34 pF at 1.5 GHz before). A little under Cgd1:
never a net positive feedback. Top plate on the gate.} 1020 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 100 0 0 {name=Cnb model=cap_cmim w=5.44e-6 l=5.44e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l39 sig_type=std_logic lab=g1b}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l40 sig_type=std_logic lab=dp}
T {Cnb: as Cna, M1b's gate to dp.} 1220 150 0 0 0.2 0.2 {}
