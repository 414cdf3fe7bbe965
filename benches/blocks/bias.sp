* bias: constant-gm reference, start-up and 4-bit trim, loaded as the core, boost and buffer load it.
* Prints at code 8: each mirrored current, the start-up device's current, the bias block's own supply
* current and the bias lines' levels; the pole of each output line; the sink current at all 16 codes
* with its step in dB; then the start-up from 0 V under a 10 us supply ramp and its settling time.
* The block's matched copies are bus instances (xmr2[15] .. xmr2[0]), which a deck cannot probe by
* name: the reference current (Mr2's copies summed), gm_ref R_B and every device's Vds - Vdsat, at code 8
* and at each code, come from python -m birga.biasblock, which runs this circuit and finds them by nets.
* Run: python3 -m birga.run benches/blocks/bias.sp --corner tt (after make build/netlist/bias.spice).
.include $ROOT/build/netlist/bias.spice
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd} 12u {vdd})
* trim pins: static CMOS levels that follow the supply (gain 1 = bit high); code 8 by default
Et3 trim3 0 vdd 0 1
Et2 trim2 0 vdd 0 0
Et1 trim1 0 vdd 0 0
Et0 trim0 0 vdd 0 0
Xbias trim3 trim2 trim1 trim0 vdd vbs vg vbp vbb ispare vdd 0 bias
* vbs: the gates of 40 sink units (two core sinks of 20 fingers 4.4u/0.5u over 25 ohm), drains at 0.35 V
XLs1 ds1 vbs ss1 0 sg13_lv_nmos w=4.4u l=0.5u ng=1 m=20 as=0.902e-12 ad=0.836e-12 ps=5.21e-6 pd=4.78e-6
XLs2 ds2 vbs ss2 0 sg13_lv_nmos w=4.4u l=0.5u ng=1 m=20 as=0.902e-12 ad=0.836e-12 ps=5.21e-6 pd=4.78e-6
XRs1 ss1 0 0 rppd w=1e-6 l=1.68e-6 m=20 b=0
XRs2 ss2 0 0 rppd w=1e-6 l=1.68e-6 m=20 b=0
* vg: M1's gate bias, which feeds only gates through 15 kohm: no DC load here
Vs1 dsn ds1 0
Vs2 dsn ds2 0
* vbp: two boost devices (20 fingers 2u/0.13u) over their 198 ohm degeneration, drains at 0.8 V
XRp1 vdd sp1 0 rppd w=1e-6 l=15e-6 m=20 b=0
XRp2 vdd sp2 0 rppd w=1e-6 l=15e-6 m=20 b=0
XLp1 dp1 vbp sp1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=20 as=0.41e-12 ad=0.38e-12 ps=2.61e-6 pd=2.38e-6
XLp2 dp2 vbp sp2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=20 as=0.41e-12 ad=0.38e-12 ps=2.61e-6 pd=2.38e-6
Vp1 dp1 dpn 0
Vp2 dp2 dpn 0
* vbb: two buffer sinks (26 fingers 1.5u/0.6u), drains at 0.6 V
XLb1 db1 vbb 0 0 sg13_lv_nmos w=39u l=0.6u ng=26 as=7.86e-12 ad=7.41e-12 ps=52.48e-6 pd=48.88e-6
XLb2 db2 vbb 0 0 sg13_lv_nmos w=39u l=0.6u ng=26 as=7.86e-12 ad=7.41e-12 ps=52.48e-6 pd=48.88e-6
Vb1 dbn db1 0
Vb2 dbn db2 0
* load drain levels, scaled with the supply so that no junction is forward biased during the ramp
Eds dsn 0 vdd 0 {0.35/vdd}
Edp dpn 0 vdd 0 {0.8/vdd}
Edb dbn 0 vdd 0 {0.6/vdd}
* AC probes for the bias-line time constants (no DC current; one at a time in .control)
Ias 0 vbs dc 0 ac 0
Iap 0 vbp dc 0 ac 0
Iab 0 vbb dc 0 ac 0
* ispare parked at vdd (Vds = 0), as at the top level
Vx vdd ispare 0

.control
* ---------------- operating point at code 8 ----------------
op
let is = i(vs1)*1e6
let ip = i(vp1)*1e6
let ib = i(vb1)*1e6
let ist = @n.xbias.xmst.nsg13_lv_nmos[ids]*1e9
let idd = (-i(vdd) - i(vp1) - i(vp2))*1e6
let isx = i(vx)*1e6
let unit = is/20
echo "op at code 8, vdd $&v(vdd) V"
echo "i_sink_ua = $&is (20 vbs units: 1100 aimed; $&unit per unit, 55 aimed)"
echo "i_boost_ua = $&ip (20 vbp units: 460 aimed)"
echo "i_buffer_ua = $&ib (26 vbb units: 1290 aimed)"
echo "i_mst_na = $&ist (below 1e-3 of the reference current aimed; python -m birga.biasblock gives it)"
echo "idd_bias_ua = $&idd (ispare parked; the vg chain adds 115)"
echo "i_spare_ua (parked at vdd) = $&isx"
let dbs = @n.xbias.xmbs.nsg13_lv_nmos[ids]*1e6
let dbp = abs(@n.xbias.xmbp.nsg13_lv_pmos[ids])*1e6
let dbb = @n.xbias.xmbb.nsg13_lv_nmos[ids]*1e6
echo "unit diodes: vbs $&dbs uA (55 aimed), vbp $&dbp uA (23 aimed), vbb $&dbb uA (50 aimed)"
let vpad = v(xbias.vrt)
echo "vg $&v(vg) V, vrt (the pads' level) $&vpad V"
echo "v(vbs) $&v(vbs) v(vbp) $&v(vbp) v(vbb) $&v(vbb) v(vst) $&v(xbias.vst) v(vn) $&v(xbias.vn) v(vpg) $&v(xbias.vpg)"
foreach d msn mst
  let vg = @n.xbias.x{$d}.nsg13_lv_nmos[vgs]
  let vd = @n.xbias.x{$d}.nsg13_lv_nmos[vds]
  let id = @n.xbias.x{$d}.nsg13_lv_nmos[ids]
  echo "start-up $d: vgs $&vg vds $&vd ids $&id"
end
let id = @n.xbias.xmsp.nsg13_lv_pmos[ids]
echo "start-up msp (always-on sense pull-up): ids $&id"
* the spare leg into a load at vdd - 0.5 V
alter vx dc=0.5
op
let isx = i(vx)*1e6
echo "i_spare_ua (at vdd - 0.5 V) = $&isx"
alter vx dc=0
* ---------------- bias-line time constant: the pole of each output net with its loads ----------------
foreach n s p b
  alter @ia{$n}[acmag] = 1
  ac dec 20 1e4 1e10
  let z0 = -1
  let f3 = -1
  meas ac z0 find vm(vb{$n}) at=1e4
  let z3 = z0/sqrt(2)
  meas ac f3 when vm(vb{$n})=$&z3
  if z0 < 0 | f3 < 0
    echo "ERROR: the pole of vb$n was not measured"
  end
  let tau = 1e9/(2*pi*f3)
  echo "bias-line rc_ns vb$n = $&tau (100 at most), 1/gm $&z0 ohm"
  alter @ia{$n}[acmag] = 0
  destroy all
end
* ---------------- all 16 codes ----------------
set prev = 0
set code = 0
while $code < 16
  let cc = $code
  let b3 = floor(cc/8)
  let b2 = floor(cc/4) - 2*b3
  let b1 = floor(cc/2) - 4*b3 - 2*b2
  let b0 = cc - 8*b3 - 4*b2 - 2*b1
  alter et3 gain=$&b3
  alter et2 gain=$&b2
  alter et1 gain=$&b1
  alter et0 gain=$&b0
  set bb3 = "$&b3"
  set bb2 = "$&b2"
  set bb1 = "$&b1"
  set bb0 = "$&b0"
  op
  let is = i(vs1)*1e6
  let ip = i(vp1)*1e6
  let unit = is/20
  let idd = (-i(vdd) - i(vp1) - i(vp2))*1e6
  if $prev > 0
    let step = 10*log10(is/$prev)
  else
    let step = 0
  end
  echo "code $code ($bb3 $bb2 $bb1 $bb0): i_sink_ua $&is unit_ua $&unit step_db $&step i_boost_ua $&ip idd_bias_ua $&idd"
  set prev = "$&is"
  let next = $code + 1
  set code = "$&next"
  destroy all
end
alter et3 gain=1
alter et2 gain=0
alter et1 gain=0
alter et0 gain=0
* ---------------- start-up: all nodes at 0 V, 10 us supply ramp, code 8 ----------------
op
set iop = "$&i(vs1)"
save i(vs1) i(vp1) i(vb1) v(vbs)
tran 2n 12u 0 10n uic
let ifin = -1
let ipfin = -1
let ibfin = -1
let ts = -1
let tsp = -1
let tsb = -1
meas tran ifin find i(vs1) at=12u
meas tran ipfin find i(vp1) at=12u
meas tran ibfin find i(vb1) at=12u
let es = abs(i(vs1)/ifin - 1)
let ep = abs(i(vp1)/ipfin - 1)
let eb = abs(i(vb1)/ibfin - 1)
meas tran ts when es=0.01 cross=last
meas tran tsp when ep=0.01 cross=last
meas tran tsb when eb=0.01 cross=last
if ifin < 0 | ipfin < 0 | ibfin < 0 | ts < 0 | tsp < 0 | tsb < 0
  echo "ERROR: a measure of the start-up was not measured"
end
let ratio = ifin/$iop
* the last 1% crossing may come before the ramp ends: the currents hardly depend on the supply
let tlast = ts*1e6
let settle = (ts - 10u)*1e6
let settlep = (tsp - 10u)*1e6
let settleb = (tsb - 10u)*1e6
if settle < 0
  let settle = 0
end
if settlep < 0
  let settlep = 0
end
if settleb < 0
  let settleb = 0
end
echo "last 1% crossing of the sink current at $&tlast us (ramp ends at 10 us)"
let ifu = ifin*1e6
echo "startup: sink current at 12 us $&ifu uA, $&ratio of the operating point"
echo "settle_us (sink, 1% after the ramp end) = $&settle"
echo "settle_us (boost) = $&settlep  settle_us (buffer) = $&settleb"
if abs(ratio - 1) > 0.1
  echo "ERROR: the start-up ends away from the design bias"
end
.endc
.end
