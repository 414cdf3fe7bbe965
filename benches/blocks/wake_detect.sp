* wake_detect: the wake-up detector (leaf wake) on the buffer's outputs, a strong 1 GHz tone.
* Circuit: benches/blocks/wake_fixture.spice (bias block at code 8, buffer, wake, the buffer driven
* through the core's output impedance, 0.5 pF on each output); tone: benches/blocks/wake_tone.spice.
* aout is each output's peak amplitude: 66.8 mV, what -25 dBm available at the 100 ohm port gives
* at the gain rows' floor of 14.5 dB (row wake_detect); the row wake_detect_margin runs this deck at
* -26 dBm, aout = 59.5 mV. python3 -m birga.wakecurve scales it for its port powers.
* Prints wake_time_us (from the tone's start to wake crossing vdd/2 upward; a failed measure prints
* an ERROR line and no figure), wake_current_ua (before the tone: the wake cell's own vdd current
* plus the spare leg's current into it, through Visp) and, for the gain rows' loads, wake_cin_ff
* (the cell's capacitance on outp at 1 GHz, through Vcp).
* The transient stops once wake has crossed vdd/2, so a tone that wakes the detector costs its
* wake time in run time, not the 3 us record.
* Run: python3 -m birga.run benches/blocks/wake_detect.sp --corner tt (after make netlist).
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/buffer.spice
.include $ROOT/build/netlist/wake.spice
.include $ROOT/benches/blocks/wake_fixture.spice
.param aout=66.8e-3
.include $ROOT/benches/blocks/wake_tone.spice

.control
* the record stops once wake is past vdd/2: what follows the crossing reads nothing
stop when v(wake) > $halfs
tran 100p 3u 0 100p
let tw = -1
let iw = -1
let is = -1
let w0 = -100
meas tran tw when v(wake)=$halfs rise=1
meas tran iw avg i(vwk) from=2n to=9n
meas tran is avg i(visp) from=2n to=9n
meas tran w0 max v(wake) from=0 to=10n
if w0 < -10 | w0 > 0.1*$vdds
  echo "ERROR: wake was not low before the tone (max $&w0 V)"
end
if iw < 0 | is < 0
  echo "ERROR: the supply current before the tone was not measured"
else
  let iua = (iw + is)*1e6
  echo "wake_current_ua = $&iua"
end
if tw < 10n
  echo "ERROR: wake did not cross vdd/2 upward after the tone's start"
else
  let twu = (tw - 10n)*1e6
  echo "wake_time_us = $&twu"
end
.endc
.end
