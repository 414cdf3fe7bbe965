* core with buffer at one corner, bias by bench-side reference currents into unit diodes
* (a block bench: the bias block is replaced by ideal currents here, nowhere else).
* Prints the operating point, M2's share, each device's margin Vds - Vdsat, gain and input match
* at 0.1 / 0.8 / 1.5 GHz, the noise contributions at 1 GHz, and how far dp moves when M2's bias
* current is 5% high (R3: R1 in parallel with M2 takes the difference).
.include $ROOT/benches/fixture.spice
.include $ROOT/build/netlist/pair.spice
.include $ROOT/build/netlist/boost.spice
.include $ROOT/build/netlist/buffer.spice
.include $ROOT/design/spice/core.spice
.param code=8
Vdd vdd 0 {vdd}
Vss vss 0 0
* sink unit: 2.75 uA x (12 + code); boost unit: 1.15 uA x (12 + code) over 3.9 kohm; buffer unit 50 uA
Is vdd vbs {2.75u*(12+code)}
XDs vbs vbs 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Ip vbp 0 {1.15u*(12+code)}
XDp vbp vbp sp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRp vdd sp vss rppd w=1e-6 l=15e-6 m=1 b=0
Ib vdd vbb 50u
XDb vbb vbb 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xcore inp inn dp dn vbs vbp vdd vss core
Xbuf dp dn outp outn vbb vdd vss buffer
.control
op
let idd = -i(vdd)
echo v_inp = $&v(inp)
echo v_dp = $&v(dp)
echo idd_ma = $&idd
let i1 = @n.xcore.xpair.xm1a.nsg13_lv_nmos[ids]
let i2 = @n.xcore.xboost.xm2a.nsg13_lv_pmos[ids]
let gm1 = @n.xcore.xpair.xm1a.nsg13_lv_nmos[gm]
let gm2 = @n.xcore.xboost.xm2a.nsg13_lv_pmos[gm]
let share = i2/i1
echo i_m1 = $&i1
echo i_m2 = $&i2
echo m2_share = $&share
let dp0 = v(dp)
echo gm1 = $&gm1
echo gm2 = $&gm2
let m1 = @n.xcore.xpair.xm1a.nsg13_lv_nmos[vds]-@n.xcore.xpair.xm1a.nsg13_lv_nmos[vdss]
let ms = @n.xcore.xpair.xmsa.nsg13_lv_nmos[vds]-@n.xcore.xpair.xmsa.nsg13_lv_nmos[vdss]
let m2 = @n.xcore.xboost.xm2a.nsg13_lv_pmos[vds]-@n.xcore.xboost.xm2a.nsg13_lv_pmos[vdss]
echo margin_m1 = $&m1
echo margin_sink = $&ms
echo margin_m2 = $&m2
let g1 = @n.xcore.xpair.xm1a.nsg13_lv_nmos[gds]
let g2 = @n.xcore.xboost.xm2a.nsg13_lv_pmos[gds]
let gs = @n.xcore.xpair.xmsa.nsg13_lv_nmos[gm]
echo gds1 = $&g1
echo gds2 = $&g2
echo gm_sink = $&gs
* 5% more reference current into the vbp unit (code 8: 23 uA)
alter ip dc = 24.15u
op
let ddp = 1000*(v(dp) - op1.dp0)
echo dp_shift_mv_for_5pct_m2 = $&ddp
alter ip dc = 23u
ac lin 3 1e8 1.5e9
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
let gdrain = db((v(dp)-v(dn))/(v(inp)-v(inn)))
let zin = (v(inp)-v(inn))/(-i(vp1))
let s11 = db((zin-100)/(zin+100))
print gain gdrain s11 real(zin) imag(zin)
noise v(outp,outn) vp1 lin 1 1e9 1e9 1
* the spectral plot is the current one after noise
let nf = 10*log10(onoise_spectrum^2/(onoise_rportp^2+onoise_rportn^2))
echo nf_db = $&nf
.endc
.end
