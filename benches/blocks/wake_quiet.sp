* wake_quiet: the wake-up detector (leaf wake) on the buffer's outputs, a weak 1 GHz tone.
* The bias block (trim code 8), the buffer leaf and the wake leaf, all fed from {vdd}; the buffer's
* inputs dp, dn are driven through the core's output impedance: per side a source behind 500 ohm with
* 250 fF from the drain node to vss (bench ac at ss_hot, extracted core, reads each drain's shunt as
* about 500 ohm and 287 fF, the buffer's input included), at vdd - 0.25 V, the two sides in antiphase.
* Each output carries its 0.5 pF load. An ac point at 1 GHz first gives the transfer from the sources
* to outp - outn; the sines' amplitude is then set so that each output carries 16.8 mV peak: -40 dBm
* available at the 100 ohm port at the gain rows' ceiling of 17.5 dB. Transient 3 us from the
* operating point, the tone from 10 ns.
* Prints wake_max_frac: the highest v(wake) over the 3 us over vdd. Also, as a reading: the detector's
* current rise under the tone and the threshold, both in % of the detector's current before the tone
* (from v(dl) and v(rl), the equal loads of the detector and of its replica with the threshold).
* The noise estimate (wake_noise_ratio) is its own deck, wake_noise.sp.
* method=trap, maximum step 100 ps (10 points a period), for the run time: against trap at 25 ps
* (400 ns at ff_hot) it reads the detector's rise 4% low (37.1 against 38.8%) and the wake time 8%
* long; gear at 100 ps damps the 1 GHz swing and reads the rise 12% low.
* The bias block's en (1 = on) follows vdd here, as it does the wake cell's.
* Run: python3 -m birga.run benches/blocks/wake_quiet.sp --corner ff_cold [--seed N] (after make netlist).
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/buffer.spice
.include $ROOT/build/netlist/wake.spice
.option method=trap
Vdd vdd 0 {vdd}
* trim pins and en: static CMOS levels that follow the supply (gain 1 = high); code 8
Et3 trim3 0 vdd 0 1
Et2 trim2 0 vdd 0 0
Et1 trim1 0 vdd 0 0
Et0 trim0 0 vdd 0 0
Een en 0 vdd 0 1
Xbias trim3 trim2 trim1 trim0 en vbs vg vbp vbb isp vdd 0 bias
* the spare leg into the wake cell; the wake cell's own supply
Visp isp ispare 0
Vwk vdd vddw 0
Xbuf dp dn outp outn vbb vdd 0 buffer
Xwake outp outn ispare en wake vddw 0 wake
Clp outp 0 0.5p
Cln outn 0 0.5p
* the core's drains: a source behind 500 ohm, 250 fF to vss, at vdd - 0.25 V; the sines' amplitude is set below
Vsp sp 0 dc {vdd-0.25} ac 1 sin({vdd-0.25} 0 1g 10n 0 0)
Rsp sp dp 500
Cdp dp 0 250f
Vsn sn 0 dc {vdd-0.25} ac 1 180 sin({vdd-0.25} 0 1g 10n 0 180)
Rsn sn dn 500
Cdn dn 0 250f

.control
set num_threads=1
op
let vdc = v(vdd) - 0.25
let half = v(vdd)/2
set vdcs = "$&vdc"
set halfs = "$&half"
set vdds = "$&v(vdd)"
echo "op: wake $&v(wake) V, dl $&v(xwake.dl) V, rl $&v(xwake.rl) V, ispare $&v(ispare) V, vgp $&v(xwake.vgp) V, outp $&v(outp) V"
* ---------------- the transfer at 1 GHz and the tone's amplitude ----------------
ac lin 1 1g 1g
let hd = abs(v(outp) - v(outn))
let amp = 2*16.8e-3/hd
set amps = "$&amp"
echo "transfer from the sources to outp - outn at 1 GHz: $&hd; the sources swing $amps V peak for 16.8 mV peak a side"
alter @vsp[sin] = [ $vdcs $amps 1g 10n 0 0 ]
alter @vsn[sin] = [ $vdcs $amps 1g 10n 0 180 ]
* ---------------- 3 us from the operating point, the tone from 10 ns ----------------
save v(wake) v(outp) v(outn) i(vwk) i(visp) v(xwake.dl) v(xwake.rl)
tran 100p 3u 0 100p
let wmax = -100
let op1 = -1
let op2 = -1
let dl0 = -1
let dl1 = -1
let rl0 = -1
meas tran wmax max v(wake) from=0 to=3u
meas tran op1 max v(outp) from=2u to=2.1u
meas tran op2 min v(outp) from=2u to=2.1u
meas tran dl0 avg v(xwake.dl) from=2n to=9n
meas tran rl0 avg v(xwake.rl) from=2n to=9n
meas tran dl1 avg v(xwake.dl) from=2.9u to=3u
let ampo = (op1 - op2)/2*1e3
let rise = (dl1/dl0 - 1)*100
let thr = (rl0/dl0 - 1)*100
echo "outp swing in the transient $&ampo mV peak; the detector's current rose $&rise%, the threshold is $&thr%"
if wmax < -10
  echo "ERROR: the highest v(wake) was not measured"
else
  let frac = wmax/$vdds
  echo "wake_max_frac = $&frac"
end
.endc
.end
