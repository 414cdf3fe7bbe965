v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1000 -700 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -1000 -670 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -1000 -640 0 0 {name=p3 lab=ispare}
C {devices/ipin.sym} -1000 -610 0 0 {name=p4 lab=en}
C {devices/opin.sym} -1000 -580 0 0 {name=p5 lab=wake}
C {devices/iopin.sym} -1000 -550 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -1000 -520 0 0 {name=p7 lab=vss}
T {wake: wake-up detector. High while a strong 1 GHz tone is at the macro's input (about -25 dBm at the
port, 66.8 mV peak on each output at the gain rows' 14.5 dB floor), low for a weak one (-40 dBm, 16.8 mV
peak at their 17.5 dB ceiling), while en = 0, and for a delay (the qualifier) after en rises or the supply comes up.
Envelope detector: two weak-inversion PMOS (Mda, Mdb) whose gates carry outp and outn through Cca, Ccb, biased
from the replica diode Mr through Rga, Rgb. A weak-inversion device driven by v cos(wt) averages I0 times the
Bessel function I0(v / (n Vt)): its mean current rises with the tone's square, whatever the frequency.
The pair's drains (dl) feed RLd || Cfd: the low-pass, 40 ns. A replica of the pair with no signal (Mqa, Mqb)
plus the threshold devices (Mth1, Mth2, a quarter of the pair) feeds RLr || Cfr (rl). The replica and threshold
gates sit on gcm, the mean of ga and gb (Rma, Rmb, 25 kohm each): a common-mode move of the outputs (the pads'
DC blocks recharging after en, the bias starting in a supply ramp) reaches them as it reaches the detectors, within
about 1.5 ns, and the tone does not. The comparator (M1a, M1b, M3a, M3b; M5, M6) sets o2 high once v(dl) > v(rl):
the detector's current has risen by the threshold, 3/12 of the pair. M5 is M3's copy and M6 carries half the tail,
so the second stage balances where the first does and o2 swings rail to rail. The threshold is a ratio of like
devices, all biased from ispare: 23.2 to 23.9% of the pair's current at the five corners (v(rl)/v(dl) - 1, schematic,
wake_quiet.sp). Hysteresis: while o2 is high, Mhy drops Mth2, the threshold falls to 2/12.
Why PMOS: Avt 2.2 mV um against the NMOS's 3.9 (the kit's mismatch library), and about a sixth of the drain-induced
current change of an NMOS of like W/L: the pair and its replica sit at different drain voltages until the comparator trips.
Qualifier: Mrc (one unit on vgp) charges Crdy from 0 V once the bias runs; rdyb falls when qc reaches vdd - Vsg(Mdp)
(Msk, Mdp, Mfb). While rdyb is high Mx5 holds o2 low and Mg6 cuts M6: the comparator is parked in its no-tone state,
as it is with en low (Mrr resets Crdy). rdyb falls 1.92 to 2.83 us after en rises (ff_cold to ss_cold; tt 2.21), past
the bias lines' settling (0.70 to 1.27 us) and the pads' (0.90 to 1.57 us): bench powerdown by hand, extracted core.
In the start-up bench's 10 us ramp (en tied high) it falls at 3.9 us (ff_hot, where the bias runs from 0.3 V on)
to 10.9 us (ss_cold), 0.8 us after the bias's start at ss_cold.
Power-down (en = 0): ispare and the bias line vgp go to their off rails, every current here stops, every internal
node is held (tl, o1, o2, qc to vss, rdyb and wb to vdd, s6 through Mg6's junction, the rest through diodes and
resistors), wake is low. The macro's supply with en low: 0.050 uA at tt, 5.54 uA at ff_hot (bench powerdown).
Figures (schematic leaves; the macro's benches on the extracted core, signoff sim, 2026-12-24):
wake_detect.sp: -25 dBm at the floor wakes in 0.08 to 0.21 us, -26 dBm (aout = 59.5 mV) in 0.09 to 0.30 us (ff_hot);
wake_current 27.1 uA at tt; the cell loads each output with 55.3 to 57.2 fF (wake_cin_ff).
wake_quiet.sp: at -40 and -39 dBm at the ceiling wake stays under 6 uV at every corner and 10 seeds at ff_cold.
wake_noise.sp: threshold over rms noise 120 (ss_cold) to 153 (ff_hot).
bench powerdown: highest wake from en's rise 5.4e-6 vdd (ff_hot); bench startup: highest wake over the ramp 0.013 vdd (ff_hot).} -1600 -1200 0 0 0.3 0.3 {}
T {Junction areas and perimeters from the fingers: diffusion 0.34u wide at the ends, 0.38u shared
between fingers (the kit's rule); with an even finger count the drain takes the inner diffusions.
Detector unit: one finger of 5u/0.25u PMOS; Md, Mq, Mth, Mr, Mt, M6 and Mrc are made of it.} -1600 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mb l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12e-12 ad=1.52e-12 ps=14.12e-6 pd=9.52e-6}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ispare}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ispare}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Mb: takes ispare (the bias block's spare leg: 11.4 uA at tt, 8.6 to 12.8 uA over the corners), 8u/2u in 4 fingers:
the wake cell's only bias. Strong inversion at l = 2u, for Mb2's ratio.} 190 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=Mb2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l5 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l6 sig_type=std_logic lab=ispare}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Mb2: a quarter of Mb (one of its fingers): 3.4 uA at tt
(its drain sits higher than Mb's) out of the replica diode Mr. Its error moves the bias of
detector and replica alike, not the threshold.} 1450 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=Mr l=0.25u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.9e-12 ad=11.4e-12 ps=75.16e-6 pd=64.56e-6}
C {devices/lab_pin.sym} 2540 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l10 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 2540 30 0 1 {name=l11 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {Mr: replica diode, 12 detector units (60u/0.25u): 0.28 uA a finger, so
each detector (6 units, Vds 1 V) runs at 1.9 uA at tt, in weak inversion
(gm/Id 29 /V at tt, 38 at ss_cold, 21 at ff_hot). Its gate is vgp, the line of
every PMOS here but the replica and threshold devices (on gcm).} 2710 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3780 0 0 0 {name=Cvg model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3780 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3780 30 0 0 {name=l14 sig_type=std_logic lab=vgp}
T {Cvg: 0.49 pF (18u square) from vdd to vgp:
holds vgp against the gates' kickback, and
filters Mr's and Mb2's noise (pole near 1 MHz).} 3910 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=Cca model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l15 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 430 0 0 {name=l16 sig_type=std_logic lab=ga}
T {Cca: 0.49 pF (18u square), outp to the gate; top plate on outp. With the gate's
54 fF (Mda, Cba) it passes 0.90 of the output's swing; the cell loads each
output with 53 to 55 fF at 1 GHz (wake_detect prints it: wake_cin_ff).} 130 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 846 400 0 0 {name=Rga w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 846 370 0 0 {name=l17 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 846 430 0 0 {name=l18 sig_type=std_logic lab=ga}
T {Rga: 50 kohm (0.5u x 96u rppd), the gate's DC from vgp. With
Cca the high-pass sits near 7 MHz (about 20 MHz with Rma beside it);
its kT/C noise at the gate is filtered by the low-pass.} 976 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 400 0 0 {name=Mda l=0.25u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2e-12 ad=5.7e-12 ps=42.88e-6 pd=32.28e-6}
C {devices/lab_pin.sym} 1460 370 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l20 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 1460 430 0 1 {name=l21 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 1460 400 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {Mda: detector, 6 units (30u/0.25u, 7.5 um2): 1.9 uA at tt. Area for the threshold's
offset: pair against replica pair, Avt 2.2 mV um, 0.8 mV one sigma, 3 to 4% of the current
at -40 C (operating point, 20 seeds: 4.1% at ss_cold, 2.3% at ff_hot); 4 units would load each output
with 10 fF less and spread 1.2 times more. l = 0.25u: W/L 120 keeps weak inversion
at the hot corners, where the detect margin is least.} 1630 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2394 400 0 0 {name=Cba model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2394 370 0 0 {name=l23 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 2394 430 0 0 {name=l24 sig_type=std_logic lab=vss}
T {Cba: Cca's bottom plate (2% of C).} 2494 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2880 400 0 0 {name=Cwa model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2880 370 0 0 {name=l25 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2880 430 0 0 {name=l26 sig_type=std_logic lab=vss}
T {Cwa: wiring at outp (the cell is not drawn).} 2980 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 400 0 0 {name=Ccb model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 370 0 0 {name=l27 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 3600 430 0 0 {name=l28 sig_type=std_logic lab=gb}
T {Ccb, Rgb, Mdb, Cbb, Cwb: as side a, on outn.} 3730 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4446 400 0 0 {name=Rgb w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4446 370 0 0 {name=l29 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 4446 430 0 0 {name=l30 sig_type=std_logic lab=gb}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 400 0 0 {name=Mdb l=0.25u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2e-12 ad=5.7e-12 ps=42.88e-6 pd=32.28e-6}
C {devices/lab_pin.sym} 5060 370 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5020 400 0 0 {name=l32 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 5060 430 0 1 {name=l33 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 5060 400 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 5994 400 0 0 {name=Cbb model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 5994 370 0 0 {name=l35 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 5994 430 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6480 400 0 0 {name=Cwb model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 6480 370 0 0 {name=l37 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 6480 430 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=Rma w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l39 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 0 630 0 0 {name=l40 sig_type=std_logic lab=gcm}
T {Rma, Rmb: 25 kohm each (0.5u x 48u rppd), equal: gcm is the mean of ga and gb. The tone
is differential, so gcm carries none of it (the pair's antiphase, and a 12 kohm, 0.11 pF low-pass); a
common-mode move of outp and outn (the pads' DC blocks recharging, the bias starting) reaches ga and gb
through Cca, Ccb and gcm within about 1.5 ns, so the replica and the threshold devices see it as the detectors do
(a 100 kohm pair, 6 ns, let gcm lag ga by 10 mV in the pads' fall after en at ff_cold: dl rose 50 mV over rl).
To the tone each is a resistor from the gate to a quiet node, beside Rga: the high-pass moves from 7 to
about 20 MHz; no DC flows in them. Their rppd area adds 1 to 2 fF on each output (wake_cin_ff 55.3 to 57.2 fF).} 130 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=Rmb w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 570 0 0 {name=l41 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 900 630 0 0 {name=l42 sig_type=std_logic lab=gcm}
C {sg13g2_pr/cap_cpara.sym} 1800 600 0 0 {name=Cwm model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l43 sig_type=std_logic lab=gcm}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l44 sig_type=std_logic lab=vss}
T {Cwm: wiring at gcm.} 1900 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=Mqa l=0.25u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2e-12 ad=5.7e-12 ps=42.88e-6 pd=32.28e-6}
C {devices/lab_pin.sym} 20 770 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l46 sig_type=std_logic lab=gcm}
C {devices/lab_pin.sym} 20 830 0 1 {name=l47 sig_type=std_logic lab=rl}
C {devices/lab_pin.sym} 20 800 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {Mqa, Mqb: the detector pair's replica with no signal,
as Mda and Mdb, their gates on gcm. Two devices, so
each has its own mismatch as the detectors do.} 190 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=Mqb l=0.25u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2e-12 ad=5.7e-12 ps=42.88e-6 pd=32.28e-6}
C {devices/lab_pin.sym} 920 770 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 800 0 0 {name=l50 sig_type=std_logic lab=gcm}
C {devices/lab_pin.sym} 920 830 0 1 {name=l51 sig_type=std_logic lab=rl}
C {devices/lab_pin.sym} 920 800 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=Mth1 l=0.25u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-12 ad=1.9e-12 ps=21.36e-6 pd=10.76e-6}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l54 sig_type=std_logic lab=gcm}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l55 sig_type=std_logic lab=rl}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {Mth1 (2 units), Mth2 (1 unit): the threshold, 3/12 of the pair's
current into rl, on gcm as the replica, so that the ratio holds
when the common mode moves: a tone must raise the detectors'
current by about 24%.} 1990 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3060 800 0 0 {name=Mth2 l=0.25u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-12 ad=1.7e-12 ps=10.68e-6 pd=10.68e-6}
C {devices/lab_pin.sym} 3080 770 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3040 800 0 0 {name=l58 sig_type=std_logic lab=gcm}
C {devices/lab_pin.sym} 3080 830 0 1 {name=l59 sig_type=std_logic lab=th2}
C {devices/lab_pin.sym} 3080 800 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 800 0 0 {name=Mhy l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6}
C {devices/lab_pin.sym} 3980 770 0 1 {name=l61 sig_type=std_logic lab=th2}
C {devices/lab_pin.sym} 3940 800 0 0 {name=l62 sig_type=std_logic lab=wb}
C {devices/lab_pin.sym} 3980 830 0 1 {name=l63 sig_type=std_logic lab=rl}
C {devices/lab_pin.sym} 3980 800 0 1 {name=l64 sig_type=std_logic lab=vss}
T {Mhy: hysteresis switch, on while o2 is low (wb high: no tone, parked,
or held by the qualifier); with o2 high the threshold drops to 2/12.} 4150 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RLd w=1e-6 l=231e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l65 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l66 sig_type=std_logic lab=vss}
T {RLd, RLr: 60 kohm each (1u x 231u rppd): the detector's and
the replica's load, v(dl) 0.23 V at tt (0.18 to 0.26 V over
the corners). Equal, so the comparison is of currents; the
rppd pair's mismatch is 0.15% (seeds).} 130 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 1200 0 0 {name=RLr w=1e-6 l=231e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1080 1170 0 0 {name=l67 sig_type=std_logic lab=rl}
C {devices/lab_pin.sym} 1080 1230 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1980 1200 0 0 {name=Cfd model=cap_cmim w=21e-6 l=21e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1170 0 0 {name=l69 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 1980 1230 0 0 {name=l70 sig_type=std_logic lab=vss}
T {Cfd, Cfr: 0.66 pF (21u square): with RL the low-pass,
40 ns (4 MHz): the 2 GHz ripple falls to a few mV, the
noise band to 6 MHz.} 2110 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2880 1200 0 0 {name=Cfr model=cap_cmim w=21e-6 l=21e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2880 1170 0 0 {name=l71 sig_type=std_logic lab=rl}
C {devices/lab_pin.sym} 2880 1230 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=Mt l=0.25u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1e-12 ad=7.6e-12 ps=53.64e-6 pd=43.04e-6}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l74 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l75 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {Mt: comparator tail, 8 units from vgp (2.3 uA at tt).} 190 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1600 0 0 {name=M1a l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72e-12 ad=2.72e-12 ps=16.68e-6 pd=16.68e-6}
C {devices/lab_pin.sym} 920 1570 0 1 {name=l77 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l78 sig_type=std_logic lab=rl}
C {devices/lab_pin.sym} 920 1630 0 1 {name=l79 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 920 1600 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {M1a, M1b: PMOS pair, 8u/2u: its gates sit at 0.18 to 0.32 V, where an NMOS pair
has no room at 1.08 V. 0.8 mV one sigma against the 40 to 60 mV of the
threshold at its gates: 0.4% of the detector's current.} 1090 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1600 0 0 {name=M1b l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72e-12 ad=2.72e-12 ps=16.68e-6 pd=16.68e-6}
C {devices/lab_pin.sym} 2180 1570 0 1 {name=l81 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 2140 1600 0 0 {name=l82 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 2180 1630 0 1 {name=l83 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 2180 1600 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1900 0 0 {name=M3a l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6}
C {devices/lab_pin.sym} 920 1870 0 1 {name=l85 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 880 1900 0 0 {name=l86 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 920 1930 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1900 0 1 {name=l88 sig_type=std_logic lab=vss}
T {M3a, M3b: NMOS mirror load, 2u/4u in strong inversion: its offset,
referred to the pair's gates, is a third of the pair's own.
o1 high (near tl) while dl < rl: no tone.} 1090 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1900 0 0 {name=M3b l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6}
C {devices/lab_pin.sym} 2180 1870 0 1 {name=l89 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 2140 1900 0 0 {name=l90 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 2180 1930 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 1900 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 1600 0 0 {name=M5 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6}
C {devices/lab_pin.sym} 3440 1570 0 1 {name=l93 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 3400 1600 0 0 {name=l94 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 3440 1630 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3440 1600 0 1 {name=l96 sig_type=std_logic lab=vss}
T {M5, M6: second stage, o2 high = tone. M5 is M3's copy (2u/4u) and M6 (4 units from vgp,
1.15 uA at tt) carries half the tail, what M3b carries at balance: the stage balances where
the first does (o1 at ma), so o2 swings rail to rail as dl crosses rl and the threshold
ratio alone sets the trip.} 3610 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 1600 0 0 {name=M6 l=0.25u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3e-12 ad=3.8e-12 ps=32.12e-6 pd=21.52e-6}
C {devices/lab_pin.sym} 4520 1570 0 1 {name=l97 sig_type=std_logic lab=s6}
C {devices/lab_pin.sym} 4480 1600 0 0 {name=l98 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 4520 1630 0 1 {name=l99 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 4520 1600 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 1600 0 0 {name=Mg6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72e-12 ad=1.52e-12 ps=17.36e-6 pd=8.76e-6}
C {devices/lab_pin.sym} 5420 1570 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5380 1600 0 0 {name=l102 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} 5420 1630 0 1 {name=l103 sig_type=std_logic lab=s6}
C {devices/lab_pin.sym} 5420 1600 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {Mg6: M6's supply switch, off while rdyb is high, so that
Mx5 holds o2 low even at a supply too low for the bias to be
defined; on, 8u/0.13u drops about 1 mV under M6's 1.15 uA.} 5590 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2300 0 0 {name=Mien l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l105 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l106 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 2330 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2300 0 1 {name=l108 sig_type=std_logic lab=vss}
T {Mien, Miep: en's inverter (enb).} 190 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=Miep l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l110 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l111 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2300 0 0 {name=Mn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 1100 2270 0 1 {name=l113 sig_type=std_logic lab=wb}
C {devices/lab_pin.sym} 1060 2300 0 0 {name=l114 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1100 2330 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 2300 0 1 {name=l116 sig_type=std_logic lab=vss}
T {Mn1, Mp1: wb = not o2 (the hysteresis switch's gate);
Mwn, Mwp: wake = o2. No gate with en: o2 is parked low
while en is low and held low until rdyb falls.} 1270 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2000 0 0 {name=Mp1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6}
C {devices/lab_pin.sym} 1100 1970 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 2000 0 0 {name=l118 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1100 2030 0 1 {name=l119 sig_type=std_logic lab=wb}
C {devices/lab_pin.sym} 1100 2000 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2300 0 0 {name=Mwn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6}
C {devices/lab_pin.sym} 2180 2270 0 1 {name=l121 sig_type=std_logic lab=wake}
C {devices/lab_pin.sym} 2140 2300 0 0 {name=l122 sig_type=std_logic lab=wb}
C {devices/lab_pin.sym} 2180 2330 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 2300 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 2000 0 0 {name=Mwp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6}
C {devices/lab_pin.sym} 2180 1970 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2140 2000 0 0 {name=l126 sig_type=std_logic lab=wb}
C {devices/lab_pin.sym} 2180 2030 0 1 {name=l127 sig_type=std_logic lab=wake}
C {devices/lab_pin.sym} 2180 2000 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {Start-up holds: below about 0.35 V of supply, where no device here conducts more than the others (cold, slow), each node
follows its capacitance to vdd and vss as the supply ramps. Each cap_cmim (CP, 6u square, 54 fF) ties a node towards its
no-tone level there: wake and o2 to vss, wb and rdyb to vdd; a few times the node's own junction and gate capacitance.} -1600 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3240 2300 0 0 {name=Cwk model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3240 2270 0 0 {name=l129 sig_type=std_logic lab=wake}
C {devices/lab_pin.sym} 3240 2330 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3780 2300 0 0 {name=Co2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3780 2270 0 0 {name=l131 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 3780 2330 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4320 2300 0 0 {name=Cwbh model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4320 2270 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4320 2330 0 0 {name=l134 sig_type=std_logic lab=wb}
C {sg13g2_pr/cap_cmim.sym} 4860 2300 0 0 {name=Crb model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4860 2270 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4860 2330 0 0 {name=l136 sig_type=std_logic lab=rdyb}
T {Power-down switches (en = 0): minimum length; off (en = 1) each leaks nA at most against the uA of its node.} -1600 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2900 0 0 {name=Mx1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 20 2870 0 1 {name=l137 sig_type=std_logic lab=ispare}
C {devices/lab_pin.sym} -20 2900 0 0 {name=l138 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 2930 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2900 0 1 {name=l140 sig_type=std_logic lab=vss}
T {Mx1: ispare (Mb, Mb2 gates) to vss.} 190 2880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2900 0 0 {name=Mx2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6}
C {devices/lab_pin.sym} 1100 2870 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 2900 0 0 {name=l142 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1100 2930 0 1 {name=l143 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 1100 2900 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {Mx2: vgp to vdd: every PMOS off
(the gates ga, gb, gcm through Rg, Rm).} 1270 2880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2900 0 0 {name=Mx3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 2180 2870 0 1 {name=l145 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 2140 2900 0 0 {name=l146 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2180 2930 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 2900 0 1 {name=l148 sig_type=std_logic lab=vss}
T {Mx3: the tail to vss: M1a, M1b
at Vgs = 0 (dl, rl at vss).} 2350 2880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 2900 0 0 {name=Mx4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 3260 2870 0 1 {name=l149 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 3220 2900 0 0 {name=l150 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3260 2930 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3260 2900 0 1 {name=l152 sig_type=std_logic lab=vss}
T {Mx4: o1 to vss: M5 off.} 3430 2880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 2900 0 0 {name=Mx5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6}
C {devices/lab_pin.sym} 4340 2870 0 1 {name=l153 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 4300 2900 0 0 {name=l154 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} 4340 2930 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4340 2900 0 1 {name=l156 sig_type=std_logic lab=vss}
T {Mx5: o2 to vss while rdyb is high (en low, and the
qualifier's delay after en or the supply rises): the
comparator parked in its no-tone state, wake low. Against
M6's 1.15 uA it holds o2 within a few mV of vss.} 4510 2880 0 0 0.2 0.2 {}
T {Qualifier (rdyb): wake is held low until the bias has settled after en rises or the supply comes up with en tied high.
Mrc (one detector unit on vgp) charges Crdy from 0 V; rdyb falls once qc nears vdd - Vsg(Mdp), releasing o2 (Mx5).
The current starts only when the bias's spare leg does, so the delay counts from the bias's own start.} -1600 3200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3400 0 0 {name=Mrc l=0.25u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-12 ad=1.7e-12 ps=10.68e-6 pd=10.68e-6}
C {devices/lab_pin.sym} 20 3370 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l158 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 20 3430 0 1 {name=l159 sig_type=std_logic lab=qc}
C {devices/lab_pin.sym} 20 3400 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {Mrc: one detector unit on vgp (0.29 uA at tt): qc's charging current,
a ratio of like devices to the detector's bias, starting with it.} 190 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 3400 0 0 {name=Crdy model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 3370 0 0 {name=l161 sig_type=std_logic lab=qc}
C {devices/lab_pin.sym} 1800 3430 0 0 {name=l162 sig_type=std_logic lab=vss}
T {Crdy: 23u square cap_cmim, qc to vss
(bottom plate on vss): the delay's capacitor.} 1930 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 3400 0 0 {name=Mrr l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 2720 3370 0 1 {name=l163 sig_type=std_logic lab=qc}
C {devices/lab_pin.sym} 2680 3400 0 0 {name=l164 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2720 3430 0 1 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 3400 0 1 {name=l166 sig_type=std_logic lab=vss}
T {Mrr: qc to vss while en is low:
the delay starts again at every enable.} 2890 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3900 0 0 {name=Mdp l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6}
C {devices/lab_pin.sym} 20 3870 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 3900 0 0 {name=l168 sig_type=std_logic lab=qc}
C {devices/lab_pin.sym} 20 3930 0 1 {name=l169 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} 20 3900 0 1 {name=l170 sig_type=std_logic lab=vdd}
T {Mdp, Msk: the trip. Msk (2u/2u, one of Mb's fingers: 2.85 uA at tt) pulls rdyb down
against Mdp (1u/1u) once qc has risen to within Mdp's Vsg of vdd: the trip
sits at vdd - Vsg, lower where the PMOS threshold is high (ss, cold) and the charge
current low, higher where both are fast, so the delay spreads less than qc's current.} 190 3880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3900 0 0 {name=Msk l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6}
C {devices/lab_pin.sym} 920 3870 0 1 {name=l171 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} 880 3900 0 0 {name=l172 sig_type=std_logic lab=ispare}
C {devices/lab_pin.sym} 920 3930 0 1 {name=l173 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 3900 0 1 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3900 0 0 {name=Mfb l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6}
C {devices/lab_pin.sym} 1820 3870 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 3900 0 0 {name=l176 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} 1820 3930 0 1 {name=l177 sig_type=std_logic lab=qc}
C {devices/lab_pin.sym} 1820 3900 0 1 {name=l178 sig_type=std_logic lab=vdd}
T {Mfb: positive feedback, weak (0.5u/4u): as rdyb falls it lifts qc,
so the trip is a single clean edge; Mrr outpulls it when en falls.} 1990 3880 0 0 0.2 0.2 {}
