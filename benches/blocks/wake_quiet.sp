* wake_quiet: the wake-up detector (leaf wake) under a weak 1 GHz tone, which must not wake it.
* The leaves and their drive are benches/blocks/wake_fixture.spice, the tone and its 3 us transient
* benches/blocks/wake_tone.spice. aout, each output's peak: 16.8 mV, -40 dBm available at the port
* at the gain rows' ceiling of 17.5 dB (rows wake_quiet, wake_quiet_mismatch); the row
* wake_quiet_margin takes -39 dBm there, aout = 18.85 mV.
* Prints wake_max_frac: the highest v(wake) over the 3 us over vdd. Also, as a reading: the threshold
* in % of the detector's current before the tone (v(rl) against v(dl), the equal loads of the
* detector and of its replica with the threshold); the tone's rise is printed by the tone's part.
* The noise estimate (wake_noise_ratio) is its own deck, wake_noise.sp.
* Run: python3 -m birga.run benches/blocks/wake_quiet.sp --corner ff_cold [--seed N] (after make netlist).
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/buffer.spice
.include $ROOT/build/netlist/wake.spice
.include $ROOT/benches/blocks/wake_fixture.spice
.param aout=16.8e-3
.include $ROOT/benches/blocks/wake_tone.spice

.control
tran 100p 3u 0 100p
* the outputs' swing over 2 to 2.1 us and the detector's current rise (v(dl) over 2.9 to 3 us
* against 2 to 9 ns), as readings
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
let wmax = -100
let rl0 = -1
meas tran wmax max v(wake) from=0 to=3u
meas tran rl0 avg v(xwake.rl) from=2n to=9n
let thr = (rl0/dl0 - 1)*100
echo "the threshold is $&thr% of the detector's current"
if wmax < -10
  echo "ERROR: the highest v(wake) was not measured"
else
  let frac = wmax/$vdds
  echo "wake_max_frac = $&frac"
end
.endc
.end
