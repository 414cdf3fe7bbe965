* birga: the macro. Core (pair + boost) with its bias and the output buffers.
* Ports: inp inn    RF inputs, the pads, DC-coupled to the common-gate sources (about 0.33 V at tt):
*                   the balun or DC block is off-chip and must not ground them
*        outp outn  RF outputs, source followers, each for 0.5 pF (the next mixer stage)
*        trim3..trim0  static trim code, trim3 the MSB, 1 = vdd; the code trims the core sinks and
*                   the boost (Is = 2.75 uA x (12 + code) per unit, Ip = 1.15 uA x (12 + code));
*                   M1's gate bias vg comes from the bias block's replica chain
*        vdd vss    one supply, 1.08 to 1.32 V
* The bias block's spare leg (ispare, about 10 uA, for a later wake-up detector) is parked at vdd,
* where its PMOS runs at Vds = 0 and draws nothing.
.subckt birga inp inn outp outn trim3 trim2 trim1 trim0 vdd vss
xcore inp inn dp dn vbs vg vbp vdd vss core
xbias trim3 trim2 trim1 trim0 vbs vg vbp vbb vdd vdd vss bias
xbuf dp dn outp outn vbb vdd vss buffer
.ends birga
