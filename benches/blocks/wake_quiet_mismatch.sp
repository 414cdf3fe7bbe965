* wake_quiet_mismatch: wake_quiet.sp under mismatch (row wake_quiet_mismatch, 10 seeds at ff_cold), on
* the bias block with every matched copy its own instance (build/netlist/bias.spice): the kit draws w
* and l once an instance, so copies merged into one would share one draw. The leaves, drive, tone
* and measurement are wake_quiet.sp's: benches/blocks/wake_fixture.spice, wake_tone.spice and
* wake_quiet_measure.spice; aout is 16.8 mV, -40 dBm at the port at the gain rows' ceiling.
* Prints wake_max_frac.
* Run: python3 -m birga.run benches/blocks/wake_quiet_mismatch.sp --corner ff_cold --seed N (after make netlist).
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/buffer.spice
.include $ROOT/build/netlist/wake.spice
.include $ROOT/benches/blocks/wake_fixture.spice
.param aout=16.8e-3
.include $ROOT/benches/blocks/wake_tone.spice
.include $ROOT/benches/blocks/wake_quiet_measure.spice
.end
