* The 1 GHz tone of the wake decks (benches/blocks/wake_detect.sp, wake_quiet.sp), included after
* benches/blocks/wake_fixture.spice. The deck gives each output's peak amplitude as .param aout (a
* row's at = {aout = ...} sets another), read here through Vaout. An operating point, then an ac
* point at 1 GHz gives the transfer from the sources to outp - outn and the cell's input capacitance
* on outp (wake_cin_ff, through Vcp); the sines' amplitude is set so that each output carries aout
* peak, from 10 ns. The including deck then runs its transient from the operating point (up to 3 us,
* at most 100 ps a step: 10 points a period) and measures its figures.
* method=trap, maximum step 100 ps, for the run time: against trap at 25 ps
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
.endc
