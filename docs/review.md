# Review table: each finding of the design review, and the test or run that shows it

The findings R1 to R13 are those of the design review of the plan (its table of findings). Each row
names the test or run that shows the fix working, and its state now. Figures are schematic (leaf
netlists from the xschem schematics with estimated wire loads; nothing is drawn or extracted yet),
from `make corners` run on 2026-12-23 (build/sim/CORNER.md) unless another run is named. The cases
of the second reading of the plan are in doc/design_review.rst.

| id | finding | shown by | state |
|---|---|---|---|
| R1 | the test port grounds the DC-coupled pads | benches/fixture.spice (100 ohm differential port behind 1 nF DC blocks, 100 fF per pad, 0.5 pF per output), used by every bench; `Die.corner_op` in src/birga/bench.py takes the operating point with the port at 50 ohm and with it at 1 Tohm and stops when V(inp) or the supply current differ by over 1%; every bench prints v_inp and idd_ma | shown at all four corners: v_inp 0.474 V, idd 4.08 mA at tt (make corners) |
| R2 | gain fixes R1, not the headroom budget | R1 set from the gain: 635 ohm (rppd 1u x 2.2u), above the plan's 400 to 435 ohm because M1's and M2's output conductances load dp; R1 carries about 0.61 mA (at most 0.8 mA) and M2 0.38 mA at tt, code 6; bench ac: 16.08 dB at tt after trim (code 6), 16.37 dB at code 8 | shown at tt; the buffer loses 2.3 dB (benches/blocks/core.sp: 19.1 dB at the drains, 17.2 dB at the outputs at 100 MHz with the stand-in bias) |
| R3 | two devices set one branch's current | M2 is mirror-biased from a degenerated vbp unit; R1 in parallel with M2 sets dp and takes any difference, so no second element fixes the branch current and no common-mode loop is needed: benches/blocks/core.sp moves M2's reference 5% and dp moves 11 mV; bench ac prints m2_share (0.36 to 0.39 over the corners) | shown at tt (11 mV) and over the four corners (share); the mismatch run of gain_mismatch covers M2's mirror under mismatch in signoff run |
| R4 | headroom budgeted at the wrong corner | benches/blocks/core.sp prints Vds - Vdsat of M1, the sink and M2 (0.14, 0.20, 0.12 V at tt with the stand-in bias); benches/blocks/bias.sp prints every bias device's margin (worst 0.054 V, ff at 125 C and 1.08 V) | not yet shown with the whole circuit at ss_hot and ss_cold at the highest code the ss trim picks: that belongs to the corners' closing; all rows hold at ss_hot and ss_cold (make corners) |
| R5 | mixed resistor types break gain over temperature | every resistor is rppd, 1 um wide: R1, R2, Rg and the gate divider (pair, boost), Rs2 and the bias block's R_B and Rbp; gain after a 27 C trim: 14.78 dB at ss_hot (125 C) and 15.97 dB at ss_cold (-40 C), same code 5 | shown by construction and by the corner runs; the drift at ss_hot is -1.1 dB from the 27 C reading (15.91 dB), slightly past the plan's +/-1.0 dB budget (R12) |
| R6 | the trim's input reading is not the row's | src/birga/trim.py takes a pad and an output reading per code; tests/test_trim.py: a pad amplitude that moves with the code picks code 5 where a fixed-input assumption picks code 4; each bench prints both readings per code | shown (pytest) |
| R7 | the trim may run at the corner, or on another die | src/birga/bench.py trims and measures in one libngspice session (`option temp`, `alter`, never `reset`); each analysis is checked for its temperature and for the transient fallback; each bench prints code, temp_c and vdd_v; ss_hot and ss_cold both pick code 5 | shown at all four corners (make corners); under mismatch the samples of signoff run trim each die in its own session |
| R8 | a stuck start-up passes (bench side) | bench startup: 10 us ramp from every node at 0 V, settle judged against the operating point at the same code within 10% (measure.settle_time refuses a record that ends away from it; tests/test_measure.py: a record stuck at 0 fails), prints startup_branch_ua (Mst's current, 2.6e-15 uA at tt) and idd_ma at the trimmed code | bench side shown; the planted fault that disables the start-up device is not built yet (signoff/pending) |
| R9 | noise figure read at the wrong source temperature | the port resistors carry dtemp = 16.85 - T (ngspice's noise analysis reads an instance temp=X as X + 27 C here); tests/test_measure.py runs tests/cases/pad_noise.sp, a 6 dB pad at 125 C, and reads 7.09 dB | shown (pytest) |
| R10 | IIP3 budgeted at tt only | bench iip3: two tones at -35 and -25 dBm available power per tone (10 dB apart), whole 20 ns periods from 120 to 160 ns, slopes 1 +/- 0.1 and 3 +/- 0.3 or a non-zero exit; tests: a known cubic behind the port reads its closed-form IIP3 within 0.5 dB | shown: -6.0 dBm at tt, -6.5 dBm at ff_cold (budget -10), -7.5 dBm at ss_cold, the worst |
| R11 | the noise split did not add up | bench noise prints each device's share of the noise factor: at tt sink 0.28, M1 0.27, R1 0.25, M2 0.25, Rs2 0.18, buffer 0.22, NF 3.89 dB (budget 3.9); ss_hot 4.83 dB (budget 4.8) | shown; ss_hot is the binding noise corner as the review said, 0.03 dB over its budget and 0.17 dB under the limit |
| R12 | trim range and step don't hold together | the trim readings printed by every bench: at tt 14.56 dB (code 0) to 16.62 dB (code 12), steps 0.33 dB falling to 0.02 dB, and the gain falls again above code 12 (the R1 drop takes M1's Vds); the bias legs step 0.33 to 0.16 dB in 10 log10 of current | not met: the range above code 8 is short and the steps are uneven; listed in signoff/pending |
| R13 | the drawn core would never be simulated | core is not drawn yet; signoff/birga.toml lists the leaves only and the benches include core and birga | belongs to the layout; listed in signoff/pending |
