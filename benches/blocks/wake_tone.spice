* The 1 GHz tone of the wake decks (benches/blocks/wake_detect.sp, wake_quiet.sp), included after
* benches/blocks/wake_fixture.spice. The deck gives each output's peak amplitude as .param aout (a
* row's at = {aout = ...} sets another), read here through Vaout. An operating point, then an ac
* point at 1 GHz gives the transfer from the sources to outp - outn and the cell's input capacitance
* on outp (wake_cin_ff, through Vcp); the sines' amplitude is set so that each output carries aout
* peak, and 3 us of transient run from the operating point, the tone from 10 ns. Afterwards it
* reads the outputs' swing over 2 to 2.1 us and the detector's current rise (v(dl) over 2.9 to 3 us
* against 2 to 9 ns). The including deck measures its own figures from the transient after this.
* method=trap, maximum step 100 ps (10 points a period), for the run time: against trap at 25 ps
* (400 ns at ff_hot) it reads the detector's rise 4% low (37.1 against 38.8%) and the wake time 8%
* long; gear at 100 ps damps the 1 GHz swing and reads the rise 12% low.
.option method=trap
Vaout aout 0 {aout}
.control
set num_threads=1
op
let vdc = v(vdd) - 0.25
let half = v(vdd)/2
let aoutv = v(aout)
set vdcs = "$&vdc"
set halfs = "$&half"
set vdds = "$&v(vdd)"
set aouts = "$&aoutv"
echo "op: wake $&v(wake) V, dl $&v(xwake.dl) V, rl $&v(xwake.rl) V, gcm $&v(xwake.gcm) V, vgp $&v(xwake.vgp) V, rdyb $&v(xwake.rdyb) V, outp $&v(outp) V"
ac lin 1 1g 1g
let hd = abs(v(outp) - v(outn))
let amp = 2*$aouts/hd
set amps = "$&amp"
let cin = imag(i(vcp)/v(outp))/(2*pi*1e9)*1e15
echo "transfer from the sources to outp - outn at 1 GHz: $&hd; the sources swing $amps V peak for $aouts V peak a side"
echo "wake_cin_ff = $&cin"
alter @vsp[sin] = [ $vdcs $amps 1g 10n 0 0 ]
alter @vsn[sin] = [ $vdcs $amps 1g 10n 0 180 ]
save v(wake) v(outp) v(outn) i(vwk) i(visp) v(xwake.dl) v(xwake.rl)
tran 100p 3u 0 100p
let op1 = -1
let op2 = -1
let dl0 = -1
let dl1 = -1
meas tran op1 max v(outp) from=2u to=2.1u
meas tran op2 min v(outp) from=2u to=2.1u
meas tran dl0 avg v(xwake.dl) from=2n to=9n
meas tran dl1 avg v(xwake.dl) from=2.9u to=3u
let ampo = (op1 - op2)/2*1e3
let rise = (dl1/dl0 - 1)*100
echo "outp swing in the transient $&ampo mV peak (aout $aouts V); the detector's current rose $&rise% (dl)"
.endc
