* birga: the macro. Core (pair + boost) with its bias and the output buffers.
* Ports: inp inn    RF inputs, the pads, DC-coupled to the common-gate sources (about 0.33 V at tt):
*                   the balun or DC block is off-chip and must not ground them
*        outp outn  RF outputs, source followers, each for 0.5 pF (the next mixer stage)
*        trim3..trim0  static trim code, trim3 the MSB, 1 = vdd; the code trims the core sinks and
*                   the boost (Is = 2.75 uA x (12 + code) per unit, Ip = 1.15 uA x (12 + code));
*                   M1's gate bias vg comes from the bias block's replica chain
*        en         power-down, static CMOS, 1 = on: with en = 0 the reference, its start-up, every bias
*                   leg, the vg chain, the core, the buffer and the wake-up detector carry no current,
*                   and every bias line sits at its off rail (the bias block's switches)
*        wake       out, CMOS: the wake-up detector's verdict, high while a strong tone is at the
*                   input (about -25 dBm at the port), low for a weak one (-40 dBm) and while en = 0
*        vdd vss    one supply, 1.08 to 1.32 V
* The bias block's spare leg (ispare: 4 P units, about 11 uA at tt) is the
* wake-up detector's bias and threshold, so that its threshold follows the reference.
.subckt birga inp inn outp outn trim3 trim2 trim1 trim0 en wake vdd vss
xcore inp inn dp dn vbs vg vbp vdd vss core
xbias trim3 trim2 trim1 trim0 en vbs vg vbp vbb ispare vdd vss bias
xbuf dp dn outp outn vbb vdd vss buffer
xwake outp outn ispare en wake vdd vss wake
.ends birga
