* wake_noise: the wake-up detector's false-alarm margin, an estimate from .noise (devices are silent
* in transient, so the wake benches' transients hold no noise; this deck stands in for it).
* The leaves and their drive: benches/blocks/wake_fixture.spice, with no tone (the sources' sines
* at zero amplitude; Vsp is .noise's nominal input, its input-referred figures are not used).
* The comparator's input is v(rl) - v(dl): the replica's load (replica pair and threshold current)
* against the detector's load, both filtered by their RL || Cf low-pass (60 kohm, 0.66 pF: a 4 MHz
* pole). The threshold, as a voltage there, is that difference at the operating point with no tone:
* the rise of v(dl) that trips the comparator (its offset aside). The noise is .noise's output noise of
* v(rl, dl), every device of the deck contributing (bias, buffer, wake; flicker included), integrated
* from 1 kHz to 1 GHz: the low-pass's band and far beyond it, down to where flicker noise is a slow
* drift of the threshold within a 3 us window.
* Prints wake_noise_ratio (the threshold over the rms noise), and as readings the threshold in mV and
* the rms noise in uV.
* Run: python3 -m birga.run benches/blocks/wake_noise.sp --corner tt (after make netlist).
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/buffer.spice
.include $ROOT/build/netlist/wake.spice
.include $ROOT/benches/blocks/wake_fixture.spice

.control
set num_threads=1
op
let thv = v(xwake.rl) - v(xwake.dl)
set ths = "$&thv"
echo "op: wake $&v(wake) V, dl $&v(xwake.dl) V, rl $&v(xwake.rl) V, ispare current $&i(visp) A"
if v(wake) > v(vdd)/2
  echo "ERROR: wake is high with no tone"
end
if thv <= 0
  echo "ERROR: the replica's load sits under the detector's with no tone"
end
noise v(xwake.rl, xwake.dl) vsp dec 20 1k 1g
setplot noise2
let vn = onoise_total
let ratio = $ths/vn
let thm = $ths*1e3
let vnu = vn*1e6
echo "wake_threshold_mv = $&thm"
echo "wake_noise_uv = $&vnu"
echo "wake_noise_ratio = $&ratio"
.endc
.end
