* The wake-up detector's leaf fixture, included by benches/blocks/wake_detect.sp, wake_quiet.sp and
* wake_noise.sp (after their .include lines of the bias, buffer and wake leaves): the bias block
* (trim code 8), the buffer leaf and the wake leaf, all fed from {vdd}. The buffer's inputs dp, dn
* are driven through the core's output impedance: per side a source behind 500 ohm with 250 fF from
* the drain node to vss (bench ac at ss_hot, extracted core, reads each drain's shunt as about 500 ohm
* and 287 fF, the buffer's input included), at vdd - 0.25 V, the two sides in antiphase. Each output
* carries its 0.5 pF load. The sources' sines start at zero amplitude; a tone deck sets it
* (benches/blocks/wake_tone.spice). The bias block's en (1 = on) follows vdd, as does the wake
* cell's. Vwk and Visp carry the wake cell's own supply current and the spare leg's current into
* it; Vcp and Vcn probe the cell's input current on outp and outn.
Vdd vdd 0 {vdd}
* trim pins and en: static CMOS levels that follow the supply (gain 1 = high); code 8
Et3 trim3 0 vdd 0 1
Et2 trim2 0 vdd 0 0
Et1 trim1 0 vdd 0 0
Et0 trim0 0 vdd 0 0
Een en 0 vdd 0 1
Xbias trim3 trim2 trim1 trim0 en vbs vg vbp vbb isp vdd 0 bias
Visp isp ispare 0
Vwk vdd vddw 0
Xbuf dp dn outp outn vbb vdd 0 buffer
Vcp outp wp 0
Vcn outn wn 0
Xwake wp wn ispare en wake vddw 0 wake
Clp outp 0 0.5p
Cln outn 0 0.5p
* the core's drains: a source behind 500 ohm, 250 fF to vss, at vdd - 0.25 V (Vsp is also .noise's
* nominal input in wake_noise.sp)
Vsp sp 0 dc {vdd-0.25} ac 1 sin({vdd-0.25} 0 1g 10n 0 0)
Rsp sp dp 500
Cdp dp 0 250f
Vsn sn 0 dc {vdd-0.25} ac 1 180 sin({vdd-0.25} 0 1g 10n 0 180)
Rsn sn dn 500
Cdn dn 0 250f
