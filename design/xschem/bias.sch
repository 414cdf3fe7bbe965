v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1000 -700 0 0 {name=p1 lab=trim3}
C {devices/ipin.sym} -1000 -670 0 0 {name=p2 lab=trim2}
C {devices/ipin.sym} -1000 -640 0 0 {name=p3 lab=trim1}
C {devices/ipin.sym} -1000 -610 0 0 {name=p4 lab=trim0}
C {devices/opin.sym} -1000 -580 0 0 {name=p5 lab=vbs}
C {devices/opin.sym} -900 -580 0 0 {name=p11 lab=vg}
C {devices/opin.sym} -1000 -550 0 0 {name=p6 lab=vbp}
C {devices/opin.sym} -1000 -520 0 0 {name=p7 lab=vbb}
C {devices/opin.sym} -1000 -490 0 0 {name=p8 lab=ispare}
C {devices/iopin.sym} -1000 -460 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -1000 -430 0 0 {name=p10 lab=vss}
T {bias: constant-gm (beta-multiplier) reference on rppd with its start-up, and Birga's bias outputs:
vbs for the core sinks and vbp for the boost, both trimmed (Is = 2.75 uA x (12 + code), Ip = 1.15 uA x (12 + code),
code = 8 trim3 + 4 trim2 + 2 trim1 + trim0); vbb for the buffer (50 uA) and ispare (11 uA), untrimmed.
Every output is a diode-connected unit device whose gate is the output net. Figures are schematic, from
benches/blocks/bias.sp at tt: I_ref 13.7 uA, bias supply 170 uA at code 8 (ispare parked at vdd).} -1600 -900 0 0 0.3 0.3 {}
T {Junction areas and perimeters from the fingers: diffusion 0.34u wide at the ends, 0.38u shared
between fingers, perimeter 2 (finger width + diffusion width) each; with an even finger count the
drain takes the inner diffusions. Units: P unit 8u/1u (2.75 uA), N unit 0.5u/8u (1.15 uA), one finger each.} -1600 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mr1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vy}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Mr1: reference NMOS, 0.5u/0.13u (ng=1), the input pair's kind and length. At 13.7 uA its
current density (27 uA/um) is the pair's at code 8 (1.1 mA in 40u), so gm_pair = 80 gm_ref and
gm_pair R_B follows the reference over process and temperature. Its gate is vn, the NMOS line.} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=Mr2 l=0.13u w=8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.67e-12 ad=1.52e-12 ps=15.68e-6 pd=14.08e-6}
C {devices/lab_pin.sym} 20 220 0 1 {name=l5 sig_type=std_logic lab=vx}
C {devices/lab_pin.sym} 20 280 0 1 {name=l6 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} -20 250 0 0 {name=l7 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 20 250 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Mr2: K = 16 fingers of Mr1 (w=8u ng=16). gm_ref R_B = 2 (1 - 1/sqrt K) = 1.5 in square law
(1.56 simulated). K = 16 rather than 4: the drop on R_B is 0.75 of Mr1's overdrive instead of
0.5, so the Vt mismatch of these 0.13u devices moves I_ref by 8.6% (1 sigma) instead of 17.5%.} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 0 0 0 {name=Mc1 l=0.5u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.88e-12 ad=2.28e-12 ps=18.88e-6 pd=14.28e-6}
C {devices/lab_pin.sym} -620 -30 0 1 {name=l9 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} -620 30 0 1 {name=l10 sig_type=std_logic lab=vy}
C {devices/lab_pin.sym} -660 0 0 0 {name=l11 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} -620 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Mc1: cascode on Mr1, 12u/0.5u (ng=6), gate and drain at vn (32u left it 0.041 V above
Vdsat at ff_hot, in weak inversion; 12u raises its Vgs and leaves Mr1 0.07 V or more): Mr1's drain sits
one low Vgs below vn (vy), near Mr2's, not at vn. With Mr1 and Mr2 at like Vds their DIBL
cancels: I_ref moves about 2% for +/-10% supply (6% without), gm_ref R_B 1.50 to 1.59 over corners.} -600 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 250 0 0 {name=Mc2 l=0.5u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.84e-12 ad=18.24e-12 ps=118.84e-6 pd=114.24e-6}
C {devices/lab_pin.sym} -620 220 0 1 {name=l13 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} -620 280 0 1 {name=l14 sig_type=std_logic lab=vx}
C {devices/lab_pin.sym} -660 250 0 0 {name=l15 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} -620 250 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Mc2: cascode on Mr2, 96u/0.5u (ng=48), gate at vn: holds Mr2's drain (vx) off the supply.
Wider than Mc1 so its lower Vgs leaves Mr2 more Vds; l=0.5u for its low threshold.
Headroom at ss_hot, 1.08 V sets both: Mr2 and Mc2 keep 0.09 V above Vdsat there.} -600 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 450 0 0 {name=Rb w=1e-6 l=50.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 420 0 0 {name=l17 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 0 480 0 0 {name=l18 sig_type=std_logic lab=vss}
T {Rb: R_B, 13.1 kohm at tt (1u x 50.6u rppd, the width and
orientation of R1 and R2): I_ref = 13.7 uA, vbs = 55.0 uA.} 20 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=Mr3 l=1u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8e-12 ad=8.8e-12 ps=50.2e-6 pd=50.2e-6}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l20 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l21 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {Mr3: the reference's PMOS mirror into Mr1, 5 P units (I_ref = 5 x 2.75 uA).
P unit: one finger of 8u/1u; wide for a low Vsg, which leaves room under vpg for
Mc2 and Mr2 at ss_hot, 1.08 V; l=1u for mirror accuracy at unequal Vds.} 40 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -250 0 0 {name=Mr4 l=1u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8e-12 ad=8.8e-12 ps=50.2e-6 pd=50.2e-6}
C {devices/lab_pin.sym} 660 -280 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 -220 0 1 {name=l24 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l25 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 660 -250 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {Mr4: PMOS diode, 5 P units; its gate is vpg,
the line of every P unit.} 680 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -250 0 0 {name=Msp l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 1300 -280 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 -220 0 1 {name=l28 sig_type=std_logic lab=vst}
C {devices/lab_pin.sym} 1260 -250 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -250 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {Msp: the start-up's only always-on branch, 0.5u/10u, gate at vss:
about 1.7 uA at tt (2.7 uA at ff_cold, 1.32 V).} 1320 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=Msn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l31 sig_type=std_logic lab=vst}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l33 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l34 sig_type=std_logic lab=vss}
T {Msn: senses the reference: once vn is up it pulls vst to
about 15 mV against Msp.} 1320 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 250 0 0 {name=Mst l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 1300 220 0 1 {name=l35 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 1300 280 0 1 {name=l36 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1260 250 0 0 {name=l37 sig_type=std_logic lab=vst}
C {devices/lab_pin.sym} 1300 250 0 1 {name=l38 sig_type=std_logic lab=vss}
T {Mst: the injecting device. While vst is high (reference off) it draws current
from vpg into vn: the PMOS line goes down, the NMOS line up. Running, its gate sits
near 0 V and its source at vn (0.60 to 0.73 V): Vgs -0.59 to -0.67 V, 1 fA at ff, 125 C.} 1320 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -250 0 0 {name=Mpf l=1u w=96u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=20.64e-12 ad=18.24e-12 ps=117.16e-6 pd=100.56e-6}
C {devices/lab_pin.sym} 2100 -280 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 -220 0 1 {name=l40 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 2060 -250 0 0 {name=l41 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 2100 -250 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {Mpf: fixed leg of the vbs DAC, 12 P units (33 uA at tt).} 2120 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 -250 0 0 {name=Mp0 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72e-12 ad=2.72e-12 ps=16.68e-6 pd=16.68e-6}
C {devices/lab_pin.sym} 2740 -280 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2740 -220 0 1 {name=l44 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 2700 -250 0 0 {name=l45 sig_type=std_logic lab=gp0}
C {devices/lab_pin.sym} 2740 -250 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {Mp0..Mp3: binary legs of 1, 2, 4 and 8 P units, switched at their gates (gp to vpg through
a transmission gate, or to vdd): no switch in the current path, so no headroom is lost at
ss_cold, 1.08 V, and every leg keeps the fixed leg's drain voltage.} 2760 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 -250 0 0 {name=Mp1 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44e-12 ad=3.04e-12 ps=33.36e-6 pd=16.76e-6}
C {devices/lab_pin.sym} 3380 -280 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3380 -220 0 1 {name=l48 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 3340 -250 0 0 {name=l49 sig_type=std_logic lab=gp1}
C {devices/lab_pin.sym} 3380 -250 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -250 0 0 {name=Mp2 l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.48e-12 ad=6.08e-12 ps=50.12e-6 pd=33.52e-6}
C {devices/lab_pin.sym} 4020 -280 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4020 -220 0 1 {name=l52 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 3980 -250 0 0 {name=l53 sig_type=std_logic lab=gp2}
C {devices/lab_pin.sym} 4020 -250 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4640 -250 0 0 {name=Mp3 l=1u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.56e-12 ad=12.16e-12 ps=83.64e-6 pd=67.04e-6}
C {devices/lab_pin.sym} 4660 -280 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4660 -220 0 1 {name=l56 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 4620 -250 0 0 {name=l57 sig_type=std_logic lab=gp3}
C {devices/lab_pin.sym} 4660 -250 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=Mbs l=0.5u w=4.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.496e-12 ad=1.496e-12 ps=9.48e-6 pd=9.48e-6}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l59 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l60 sig_type=std_logic lab=sbs}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l61 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 2100 0 0 1 {name=l62 sig_type=std_logic lab=vss}
T {Mbs: the vbs unit diode, 4.4u/0.5u over Rbs, one unit of a core sink (a finger and its
degeneration segment): Is = 2.75 uA x (12 + code), 55 uA at code 8. Its drain sits at its Vgs
and the sinks' at the pad (0.3 to 0.4 V): the mirror runs 6% under its ratio at ss_hot (block bench).} 2120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2080 150 0 0 {name=Rbs w=1e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2080 120 0 0 {name=l239 sig_type=std_logic lab=sbs}
C {devices/lab_pin.sym} 2080 180 0 0 {name=l240 sig_type=std_logic lab=vss}
T {Rbs: 420 ohm (1u x 1.4u rppd), the unit's segment of the sinks' 21 ohm degeneration.} 2100 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5440 -250 0 0 {name=Mpb l=1u w=144u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=29.76e-12 ad=27.36e-12 ps=167.44e-6 pd=150.84e-6}
C {devices/lab_pin.sym} 5460 -280 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5460 -220 0 1 {name=l64 sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} 5420 -250 0 0 {name=l65 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 5460 -250 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {Mpb: vbb leg, 18 P units (49.5 uA), untrimmed.} 5480 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5440 0 0 0 {name=Mbb l=0.6u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51e-12 ad=0.51e-12 ps=3.68e-6 pd=3.68e-6}
C {devices/lab_pin.sym} 5460 -30 0 1 {name=l67 sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} 5460 30 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5420 0 0 0 {name=l69 sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} 5460 0 0 1 {name=l70 sig_type=std_logic lab=vss}
T {Mbb: the vbb unit diode, 1.5u/0.6u,
one finger of a buffer sink (26 units).} 5480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6080 -250 0 0 {name=Mpx l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.48e-12 ad=6.08e-12 ps=50.12e-6 pd=33.52e-6}
C {devices/lab_pin.sym} 6100 -280 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6100 -220 0 1 {name=l72 sig_type=std_logic lab=ispare}
C {devices/lab_pin.sym} 6060 -250 0 0 {name=l73 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 6100 -250 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {Mpx: spare leg, 4 P units (11 uA),
for a later wake-up detector;
parked at vdd at the top level.} 6120 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6720 -250 0 0 {name=Mpn l=1u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8e-12 ad=8.8e-12 ps=50.2e-6 pd=50.2e-6}
C {devices/lab_pin.sym} 6740 -280 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6740 -220 0 1 {name=l76 sig_type=std_logic lab=vnm}
C {devices/lab_pin.sym} 6700 -250 0 0 {name=l77 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 6740 -250 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {Mpn: 5 P units (13.75 uA) into
the N master Mnm (odd finger count:
source and drain one end strip each).} 6760 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6720 0 0 0 {name=Mnm l=8u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.16e-12 ad=4.56e-12 ps=33.16e-6 pd=28.56e-6}
C {devices/lab_pin.sym} 6740 -30 0 1 {name=l79 sig_type=std_logic lab=vnm}
C {devices/lab_pin.sym} 6740 30 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6700 0 0 0 {name=l81 sig_type=std_logic lab=vnm}
C {devices/lab_pin.sym} 6740 0 0 1 {name=l82 sig_type=std_logic lab=vss}
T {Mnm: master of the vbp DAC, 12 N units, 1.15 uA each. N unit: one finger of 2u/8u,
long because the legs sit at vbp (0.45 to 0.76 V) and the master at its Vgs (about
0.4 V): with 1u/1u units vbp ran 21% high at tt; 0.5u/8u units left the legs under
their Vdsat at ss_hot (R20), 2u/8u keep them 0.1 V above it.} 6760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 500 0 0 {name=Mbp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6}
C {devices/lab_pin.sym} 2100 470 0 1 {name=l83 sig_type=std_logic lab=sbp}
C {devices/lab_pin.sym} 2100 530 0 1 {name=l84 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2060 500 0 0 {name=l85 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2100 500 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {Mbp: the vbp unit diode, 2u/0.13u over Rbp, one finger of the boost's M2 with
its own source-resistor segment: Ip = 1.15 uA x (12 + code), 23 uA at code 8.} 2120 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 750 0 0 {name=Mnf l=8u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.16e-12 ad=4.56e-12 ps=33.16e-6 pd=28.56e-6}
C {devices/lab_pin.sym} 2100 720 0 1 {name=l87 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2100 780 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2060 750 0 0 {name=l89 sig_type=std_logic lab=vnm}
C {devices/lab_pin.sym} 2100 750 0 1 {name=l90 sig_type=std_logic lab=vss}
T {Mnf: fixed leg of the vbp DAC, 12 N units.} 2120 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 750 0 0 {name=Mn0 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6}
C {devices/lab_pin.sym} 2740 720 0 1 {name=l91 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2740 780 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2700 750 0 0 {name=l93 sig_type=std_logic lab=gn0}
C {devices/lab_pin.sym} 2740 750 0 1 {name=l94 sig_type=std_logic lab=vss}
T {Mn0..Mn3: binary legs of 1, 2, 4 and 8 N units,
switched at their gates as the PMOS legs are.} 2760 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 750 0 0 {name=Mn1 l=8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=0.76e-12 ps=9.36e-6 pd=4.76e-6}
C {devices/lab_pin.sym} 3380 720 0 1 {name=l95 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3380 780 0 1 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3340 750 0 0 {name=l97 sig_type=std_logic lab=gn1}
C {devices/lab_pin.sym} 3380 750 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 750 0 0 {name=Mn2 l=8u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12e-12 ad=1.52e-12 ps=14.12e-6 pd=9.52e-6}
C {devices/lab_pin.sym} 4020 720 0 1 {name=l99 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 4020 780 0 1 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3980 750 0 0 {name=l101 sig_type=std_logic lab=gn2}
C {devices/lab_pin.sym} 4020 750 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4640 750 0 0 {name=Mn3 l=8u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.64e-12 ad=3.04e-12 ps=23.64e-6 pd=19.04e-6}
C {devices/lab_pin.sym} 4660 720 0 1 {name=l103 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 4660 780 0 1 {name=l104 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4620 750 0 0 {name=l105 sig_type=std_logic lab=gn3}
C {devices/lab_pin.sym} 4660 750 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1100 0 0 {name=Mip0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6}
C {devices/lab_pin.sym} 2100 1070 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 1130 0 1 {name=l108 sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} 2060 1100 0 0 {name=l109 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 2100 1100 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {Mip, Min: one inverter a bit, tb = not trim.
Switches are 0.5u/0.13u (inverter PMOS 1u).} 2120 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1350 0 0 {name=Min0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 2100 1320 0 1 {name=l111 sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} 2100 1380 0 1 {name=l112 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2060 1350 0 0 {name=l113 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 2100 1350 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1100 0 0 {name=Mgp0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 2580 1070 0 1 {name=l115 sig_type=std_logic lab=gp0}
C {devices/lab_pin.sym} 2580 1130 0 1 {name=l116 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 2540 1100 0 0 {name=l117 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 2580 1100 0 1 {name=l118 sig_type=std_logic lab=vss}
T {Mgp, Mhp: transmission gate vpg to gp,
on when the bit is 1.} 2600 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 1350 0 0 {name=Mhp0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 2580 1320 0 1 {name=l119 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 2580 1380 0 1 {name=l120 sig_type=std_logic lab=gp0}
C {devices/lab_pin.sym} 2540 1350 0 0 {name=l121 sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} 2580 1350 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 1600 0 0 {name=Mup0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 2580 1570 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2580 1630 0 1 {name=l124 sig_type=std_logic lab=gp0}
C {devices/lab_pin.sym} 2540 1600 0 0 {name=l125 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 2580 1600 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {Mup: pulls gp to vdd
when the bit is 0.} 2600 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1850 0 0 {name=Mgn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 2100 1820 0 1 {name=l127 sig_type=std_logic lab=gn0}
C {devices/lab_pin.sym} 2100 1880 0 1 {name=l128 sig_type=std_logic lab=vnm}
C {devices/lab_pin.sym} 2060 1850 0 0 {name=l129 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 2100 1850 0 1 {name=l130 sig_type=std_logic lab=vss}
T {Mgn, Mhn: transmission gate vnm to gn,
on when the bit is 1.} 2120 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 2100 0 0 {name=Mhn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 2100 2070 0 1 {name=l131 sig_type=std_logic lab=vnm}
C {devices/lab_pin.sym} 2100 2130 0 1 {name=l132 sig_type=std_logic lab=gn0}
C {devices/lab_pin.sym} 2060 2100 0 0 {name=l133 sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} 2100 2100 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 2100 0 0 {name=Mdn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 2580 2070 0 1 {name=l135 sig_type=std_logic lab=gn0}
C {devices/lab_pin.sym} 2580 2130 0 1 {name=l136 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2540 2100 0 0 {name=l137 sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} 2580 2100 0 1 {name=l138 sig_type=std_logic lab=vss}
T {Mdn: pulls gn to vss
when the bit is 0.} 2600 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1100 0 0 {name=Mip1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6}
C {devices/lab_pin.sym} 3220 1070 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3220 1130 0 1 {name=l140 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 3180 1100 0 0 {name=l141 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 3220 1100 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1350 0 0 {name=Min1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 3220 1320 0 1 {name=l143 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 3220 1380 0 1 {name=l144 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3180 1350 0 0 {name=l145 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 3220 1350 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 1100 0 0 {name=Mgp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 3700 1070 0 1 {name=l147 sig_type=std_logic lab=gp1}
C {devices/lab_pin.sym} 3700 1130 0 1 {name=l148 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 3660 1100 0 0 {name=l149 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 3700 1100 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 1350 0 0 {name=Mhp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 3700 1320 0 1 {name=l151 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 3700 1380 0 1 {name=l152 sig_type=std_logic lab=gp1}
C {devices/lab_pin.sym} 3660 1350 0 0 {name=l153 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 3700 1350 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 1600 0 0 {name=Mup1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 3700 1570 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3700 1630 0 1 {name=l156 sig_type=std_logic lab=gp1}
C {devices/lab_pin.sym} 3660 1600 0 0 {name=l157 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 3700 1600 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1850 0 0 {name=Mgn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 3220 1820 0 1 {name=l159 sig_type=std_logic lab=gn1}
C {devices/lab_pin.sym} 3220 1880 0 1 {name=l160 sig_type=std_logic lab=vnm}
C {devices/lab_pin.sym} 3180 1850 0 0 {name=l161 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 3220 1850 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 2100 0 0 {name=Mhn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 3220 2070 0 1 {name=l163 sig_type=std_logic lab=vnm}
C {devices/lab_pin.sym} 3220 2130 0 1 {name=l164 sig_type=std_logic lab=gn1}
C {devices/lab_pin.sym} 3180 2100 0 0 {name=l165 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 3220 2100 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 2100 0 0 {name=Mdn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 3700 2070 0 1 {name=l167 sig_type=std_logic lab=gn1}
C {devices/lab_pin.sym} 3700 2130 0 1 {name=l168 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3660 2100 0 0 {name=l169 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 3700 2100 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 1100 0 0 {name=Mip2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6}
C {devices/lab_pin.sym} 4340 1070 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4340 1130 0 1 {name=l172 sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 4300 1100 0 0 {name=l173 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 4340 1100 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 1350 0 0 {name=Min2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 4340 1320 0 1 {name=l175 sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 4340 1380 0 1 {name=l176 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4300 1350 0 0 {name=l177 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 4340 1350 0 1 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1100 0 0 {name=Mgp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 4820 1070 0 1 {name=l179 sig_type=std_logic lab=gp2}
C {devices/lab_pin.sym} 4820 1130 0 1 {name=l180 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 4780 1100 0 0 {name=l181 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 4820 1100 0 1 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 1350 0 0 {name=Mhp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 4820 1320 0 1 {name=l183 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 4820 1380 0 1 {name=l184 sig_type=std_logic lab=gp2}
C {devices/lab_pin.sym} 4780 1350 0 0 {name=l185 sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 4820 1350 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 1600 0 0 {name=Mup2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 4820 1570 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4820 1630 0 1 {name=l188 sig_type=std_logic lab=gp2}
C {devices/lab_pin.sym} 4780 1600 0 0 {name=l189 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 4820 1600 0 1 {name=l190 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 1850 0 0 {name=Mgn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 4340 1820 0 1 {name=l191 sig_type=std_logic lab=gn2}
C {devices/lab_pin.sym} 4340 1880 0 1 {name=l192 sig_type=std_logic lab=vnm}
C {devices/lab_pin.sym} 4300 1850 0 0 {name=l193 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 4340 1850 0 1 {name=l194 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 2100 0 0 {name=Mhn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 4340 2070 0 1 {name=l195 sig_type=std_logic lab=vnm}
C {devices/lab_pin.sym} 4340 2130 0 1 {name=l196 sig_type=std_logic lab=gn2}
C {devices/lab_pin.sym} 4300 2100 0 0 {name=l197 sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 4340 2100 0 1 {name=l198 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 2100 0 0 {name=Mdn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 4820 2070 0 1 {name=l199 sig_type=std_logic lab=gn2}
C {devices/lab_pin.sym} 4820 2130 0 1 {name=l200 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4780 2100 0 0 {name=l201 sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 4820 2100 0 1 {name=l202 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5440 1100 0 0 {name=Mip3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6}
C {devices/lab_pin.sym} 5460 1070 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5460 1130 0 1 {name=l204 sig_type=std_logic lab=tb3}
C {devices/lab_pin.sym} 5420 1100 0 0 {name=l205 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 5460 1100 0 1 {name=l206 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5440 1350 0 0 {name=Min3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 5460 1320 0 1 {name=l207 sig_type=std_logic lab=tb3}
C {devices/lab_pin.sym} 5460 1380 0 1 {name=l208 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5420 1350 0 0 {name=l209 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 5460 1350 0 1 {name=l210 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5920 1100 0 0 {name=Mgp3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 5940 1070 0 1 {name=l211 sig_type=std_logic lab=gp3}
C {devices/lab_pin.sym} 5940 1130 0 1 {name=l212 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 5900 1100 0 0 {name=l213 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 5940 1100 0 1 {name=l214 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5920 1350 0 0 {name=Mhp3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 5940 1320 0 1 {name=l215 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 5940 1380 0 1 {name=l216 sig_type=std_logic lab=gp3}
C {devices/lab_pin.sym} 5900 1350 0 0 {name=l217 sig_type=std_logic lab=tb3}
C {devices/lab_pin.sym} 5940 1350 0 1 {name=l218 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5920 1600 0 0 {name=Mup3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 5940 1570 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5940 1630 0 1 {name=l220 sig_type=std_logic lab=gp3}
C {devices/lab_pin.sym} 5900 1600 0 0 {name=l221 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 5940 1600 0 1 {name=l222 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5440 1850 0 0 {name=Mgn3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 5460 1820 0 1 {name=l223 sig_type=std_logic lab=gn3}
C {devices/lab_pin.sym} 5460 1880 0 1 {name=l224 sig_type=std_logic lab=vnm}
C {devices/lab_pin.sym} 5420 1850 0 0 {name=l225 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 5460 1850 0 1 {name=l226 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5440 2100 0 0 {name=Mhn3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 5460 2070 0 1 {name=l227 sig_type=std_logic lab=vnm}
C {devices/lab_pin.sym} 5460 2130 0 1 {name=l228 sig_type=std_logic lab=gn3}
C {devices/lab_pin.sym} 5420 2100 0 0 {name=l229 sig_type=std_logic lab=tb3}
C {devices/lab_pin.sym} 5460 2100 0 1 {name=l230 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5920 2100 0 0 {name=Mdn3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 5940 2070 0 1 {name=l231 sig_type=std_logic lab=gn3}
C {devices/lab_pin.sym} 5940 2130 0 1 {name=l232 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5900 2100 0 0 {name=l233 sig_type=std_logic lab=tb3}
C {devices/lab_pin.sym} 5940 2100 0 1 {name=l234 sig_type=std_logic lab=vss}
T {Estimated wire loads: 5 fF on each bias net (outputs, gate lines, the legs' switched gates).
No decoupling capacitor: each output's pole with its loads is near 1 ns (benches/blocks/bias.sp).} -1600 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -1600 2600 0 0 {name=Cw1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} -1600 2570 0 0 {name=l235 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} -1600 2630 0 0 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -1440 2600 0 0 {name=Cw2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} -1440 2570 0 0 {name=l237 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -1440 2630 0 0 {name=l238 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -1280 2600 0 0 {name=Cw3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} -1280 2570 0 0 {name=l239 sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} -1280 2630 0 0 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -1120 2600 0 0 {name=Cw4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} -1120 2570 0 0 {name=l241 sig_type=std_logic lab=ispare}
C {devices/lab_pin.sym} -1120 2630 0 0 {name=l242 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -960 2600 0 0 {name=Cw5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} -960 2570 0 0 {name=l243 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} -960 2630 0 0 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -800 2600 0 0 {name=Cw6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} -800 2570 0 0 {name=l245 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} -800 2630 0 0 {name=l246 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -640 2600 0 0 {name=Cw7 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} -640 2570 0 0 {name=l247 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} -640 2630 0 0 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -480 2600 0 0 {name=Cw8 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} -480 2570 0 0 {name=l249 sig_type=std_logic lab=vx}
C {devices/lab_pin.sym} -480 2630 0 0 {name=l250 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -320 2600 0 0 {name=Cw9 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} -320 2570 0 0 {name=l251 sig_type=std_logic lab=vy}
C {devices/lab_pin.sym} -320 2630 0 0 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -160 2600 0 0 {name=Cw10 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} -160 2570 0 0 {name=l253 sig_type=std_logic lab=vnm}
C {devices/lab_pin.sym} -160 2630 0 0 {name=l254 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2600 0 0 {name=Cw11 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 2570 0 0 {name=l255 sig_type=std_logic lab=vst}
C {devices/lab_pin.sym} 0 2630 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 2600 0 0 {name=Cw12 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 160 2570 0 0 {name=l257 sig_type=std_logic lab=gp0}
C {devices/lab_pin.sym} 160 2630 0 0 {name=l258 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 2600 0 0 {name=Cw13 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 320 2570 0 0 {name=l259 sig_type=std_logic lab=gp1}
C {devices/lab_pin.sym} 320 2630 0 0 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 2600 0 0 {name=Cw14 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 480 2570 0 0 {name=l261 sig_type=std_logic lab=gp2}
C {devices/lab_pin.sym} 480 2630 0 0 {name=l262 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 2600 0 0 {name=Cw15 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 640 2570 0 0 {name=l263 sig_type=std_logic lab=gp3}
C {devices/lab_pin.sym} 640 2630 0 0 {name=l264 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 2600 0 0 {name=Cw16 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 800 2570 0 0 {name=l265 sig_type=std_logic lab=gn0}
C {devices/lab_pin.sym} 800 2630 0 0 {name=l266 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 2600 0 0 {name=Cw17 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 960 2570 0 0 {name=l267 sig_type=std_logic lab=gn1}
C {devices/lab_pin.sym} 960 2630 0 0 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 2600 0 0 {name=Cw18 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1120 2570 0 0 {name=l269 sig_type=std_logic lab=gn2}
C {devices/lab_pin.sym} 1120 2630 0 0 {name=l270 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 2600 0 0 {name=Cw19 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1280 2570 0 0 {name=l271 sig_type=std_logic lab=gn3}
C {devices/lab_pin.sym} 1280 2630 0 0 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1900 350 0 0 {name=Rbp w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1900 320 0 0 {name=l273 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 380 0 0 {name=l274 sig_type=std_logic lab=sbp}
T {Rbp: 3.9 kohm (1u x 15u rppd), one segment of the boost's source
resistors (each 22 of them in parallel): the degenerated mirror
stays exact, 90 mV at 23 uA as on M2 at 0.46 mA.} 1920 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 350 0 0 {name=Cw20 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1800 320 0 0 {name=l275 sig_type=std_logic lab=sbp}
C {devices/lab_pin.sym} 1800 380 0 0 {name=l276 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7400 -250 0 0 {name=Mpg l=1u w=320u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=63.2e-12 ad=60.8e-12 ps=351.8e-6 pd=335.2e-6}
C {devices/lab_pin.sym} 7420 -280 0 1 {name=l241 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7420 -220 0 1 {name=l242 sig_type=std_logic lab=vrt}
C {devices/lab_pin.sym} 7380 -250 0 0 {name=l243 sig_type=std_logic lab=vpg}
C {devices/lab_pin.sym} 7420 -250 0 1 {name=l244 sig_type=std_logic lab=vdd}
T {vg, M1's gate bias: vdd - Rtop - vg - Mrep - vrt - Rt - vss, with Mpg's 110 uA into vrt.
The pad sits at vg - Vgs1 = vrt, since Mrep is M1's replica:
  V(pad) = kp (vdd - Vgs1) + (Rt || Rtop) I_pg,   kp = Rt / (Rt + Rtop) = 0.05.
The second term, a constant-gm current on rppd, follows the sinks' Vdsat over process and
temperature; the first gives the pad only 5% of the supply and of Vgs1. So the sinks keep
their Vdsat + 50 mV at ss_hot while M1 keeps its own at ff_hot: fed from a current source,
vg (Vgs1 + 0.36 V, up to 0.91 V) would leave the source no room at ss_hot, 1.08 V; fed from
vdd through a resistor alone, the pad would follow Vgs1 and squeeze M1 at ff_hot (R14).
Mpg: 40 P units (8u/1u each, 110 uA), untrimmed; its drain at vrt (0.35 to 0.4 V).} 7460 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7400 100 0 0 {name=Rtop w=1e-6 l=241e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 7400 70 0 0 {name=l245 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7400 130 0 0 {name=l246 sig_type=std_logic lab=vg}
T {Rtop: 62.7 kohm (1u x 241u rppd): about 5 uA into Mrep.} 7420 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7400 300 0 0 {name=Mrep l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6}
C {devices/lab_pin.sym} 7420 270 0 1 {name=l247 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 7380 300 0 0 {name=l248 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 7420 330 0 1 {name=l249 sig_type=std_logic lab=vrt}
C {devices/lab_pin.sym} 7420 300 0 1 {name=l250 sig_type=std_logic lab=vss}
T {Mrep: M1's replica, 1u/0.13u, diode from vg to vrt, body at vss as M1's: at about 5 uA
its Vgs is about 20 mV under M1's, which the pad's level takes in.} 7460 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7400 500 0 0 {name=Rt w=1e-6 l=14.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 7400 470 0 0 {name=l251 sig_type=std_logic lab=vrt}
C {devices/lab_pin.sym} 7400 530 0 0 {name=l252 sig_type=std_logic lab=vss}
T {Rt: 3.7 kohm (1u x 14.0u rppd): the pad at about 0.36 V at tt. 13.6u rather than 13.2u gave 8 mV
more for the sinks (l=0.5u) at ss_hot; 14.0u gives back what M1's 16 shorter fingers (4.5u,
drawn as even arrays) took from the pad; more takes M1's Vds and gain at ff_hot.} 7420 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 7600 500 0 0 {name=Cw21 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 7600 470 0 0 {name=l253 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 7600 530 0 0 {name=l254 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 7700 500 0 0 {name=Cw22 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 7700 470 0 0 {name=l255 sig_type=std_logic lab=vrt}
C {devices/lab_pin.sym} 7700 530 0 0 {name=l256 sig_type=std_logic lab=vss}
