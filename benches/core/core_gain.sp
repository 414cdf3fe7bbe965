* core_gain: the drawn core alone, pad-to-drain differential gain at 1 GHz (signoff/core.toml).
* The core sits between the 100 ohm port fixture (100 fF a pad) and a load standing for the
* buffer's input, 60 fF a drain; the buffer itself is absent, so the fixture's output loads are
* parked at ground. The core's three bias nets come from the real bias block (its schematic,
* build/netlist/bias.spice) at code 8 on its trim pins, so vg's replica chain and the sink and
* boost mirrors follow the block as it is designed; its buffer bias vbb ends in its own diode
* and its spare leg is parked at vdd, as in design/spice/birga.spice.
* Prints core_gain_db (V(dp,dn) / V(inp,inn) at 1 GHz, dB), the pad, drain and vg DC levels
* and M1a's drain-source voltage.
.include $ROOT/benches/fixture.spice
.include $ROOT/build/netlist/core.spice
.include $ROOT/build/netlist/bias.spice
.param code=8
Vdd vdd 0 {vdd}
Vss vss 0 0
Vt3 trim3 0 {vdd*floor(code/8)}
Vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt0 trim0 0 {vdd*(code-2*floor(code/2))}
Xbias trim3 trim2 trim1 trim0 vdd vbs vg vbp vbb vdd vdd vss bias
Xcore inp inn dp dn vbs vg vbp vdd vss core
Cbufp dp 0 60f
Cbufn dn 0 60f
Voutp outp 0 0
Voutn outn 0 0
.control
set num_threads=1
op
let vpad = v(inp)
let vdrain = v(dp)
let vgate = v(vg)
let vds1 = v(dp) - v(inp)
echo core_v_pad = $&vpad
echo core_v_drain = $&vdrain
echo core_v_g = $&vgate
echo core_vds_m1 = $&vds1
ac lin 1 1e9 1e9
let gain = db((v(dp)-v(dn))/(v(inp)-v(inn)))
echo core_gain_db = $&gain
.endc
.end
