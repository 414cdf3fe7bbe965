* wake_quiet: the wake-up detector (leaf wake) under a weak 1 GHz tone, which must not wake it.
* The leaves and their drive are benches/blocks/wake_fixture.spice, the tone and its 3 us transient
* benches/blocks/wake_tone.spice. aout, each output's peak: 16.8 mV, -40 dBm available at the port
* at the gain rows' ceiling of 17.5 dB (row wake_quiet; wake_quiet_mismatch runs wake_quiet_mismatch.sp);
* the row wake_quiet_margin takes -39 dBm there, aout = 18.85 mV.
* Prints wake_max_frac: the highest v(wake) over the 3 us over vdd. Also, as a reading: the threshold
* in % of the detector's current before the tone (v(rl) against v(dl), the equal loads of the
* detector and of its replica with the threshold); the tone's rise is printed by the tone's part.
* The noise estimate (wake_noise_ratio) is its own deck, wake_noise.sp.
* The bias block's matched copies are merged (build/netlist/bias-merged.spice, exact without
* mismatch); the mismatch row wake_quiet_mismatch runs wake_quiet_mismatch.sp, with every copy.
* Run: python3 -m birga.run benches/blocks/wake_quiet.sp --corner ff_cold (after make netlist).
.include $ROOT/build/netlist/bias-merged.spice
.include $ROOT/build/netlist/buffer.spice
.include $ROOT/build/netlist/wake.spice
.include $ROOT/benches/blocks/wake_fixture.spice
.param aout=16.8e-3
.include $ROOT/benches/blocks/wake_tone.spice
.include $ROOT/benches/blocks/wake_quiet_measure.spice
.end
