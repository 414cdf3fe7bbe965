# Review table: each finding of the design review, and the test or run that shows it

R1 to R13 are the findings of the design review of the plan, R14 to R20 those of the review of the
first circuit. Each row names the test or run that shows the fix working, and its state now.
Unless another run is named, figures are from `signoff run signoff/birga.toml` on 2026-12-23 (finished 18:03 UTC): the
core extracted from its layout (parasitics c, build/extracted/core.spice), the bias and buffer
blocks as schematics, after the production trim at 27 C and 1.2 V; "schematic leaves" is
`python3 -m birga.bench BENCH --corner C` on build/netlist the same day. The cases of the second
reading of the plan are in doc/design_review.rst.

| id | finding | shown by | state |
|---|---|---|---|
| R1 | the test port grounds the DC-coupled pads | benches/fixture.spice (100 ohm differential port behind 1 nF DC blocks, 100 fF per pad, 0.5 pF per output), used by every bench; `Die.corner_op` in src/birga/bench.py takes the operating point with the port at 50 ohm and at 1 Tohm and stops when V(inp) or the supply current differ by over 1%; every bench prints v_inp and idd_ma | shown at all five corners: v_inp 0.364 V, idd 4.93 mA at tt |
| R2 | gain fixes R1, not the headroom budget | R1 645 ohm (2 x rppd 1u x 4.72u) carries the 0.55 mA that M2 (0.45 of M1's current) does not; the buffer loses about 2 dB, budgeted in the drain gain | shown: bench ac 16.12 dB at tt (code 7) |
| R3 | two devices set one branch's current | M2 is mirror-biased from a degenerated vbp unit, R1 in parallel takes the difference: a 5% error in M2's 0.46 mA moves dp by R1 x 23 uA = 15 mV (arithmetic); boost_share 0.42 to 0.46 at the five corners (signoff run signoff/birga-cases.toml); gain_mismatch covers M2's mirror under mismatch (15.90 to 16.12 dB) | shown |
| R4 | headroom budgeted at the wrong corner | bench ac prints the least Vds - Vdsat over every MOS of core, bias and buffer that carries current, and its device; row headroom of signoff/birga-cases.toml (at least 0.05 V) at every corner, at the code each corner picks | met: 0.056 V at ss_hot (core sink) to 0.088 V; under mismatch three tt samples at codes 10 to 14 keep 0.040 to 0.049 V (M2): listed in signoff/pending |
| R5 | mixed resistor types break gain over temperature | every resistor is rppd, 1 um wide (R1, R2, Rg, Rs2, Rd, R_B, Rbp, Rbs, Rt, Rtop, RB) | shown by construction; the remaining drift is M1's output conductance (R14) |
| R6 | the trim's input reading is not the row's | src/birga/trim.py takes a pad and an output reading per code; tests/test_trim.py | shown (pytest) |
| R7 | the trim may run at the corner, or on another die | src/birga/bench.py trims and measures in one libngspice session (`option temp`, `alter`, never `reset`); each analysis is checked for its temperature and the transient fallback; ss_hot and ss_cold both pick code 8 | shown at all five corners |
| R8 | a stuck start-up passes | bench startup judges settling against the design bias; a record that ends away from it (measure.NotSettled) prints its span as settle_us, a failing lower bound; the planted fault tests/faults/startup_disabled.patch (Mst's gate on vss) is a [[fault]] of signoff/birga.toml | shown: startup 0.06 to 0.14 us; the fault is caught (the reference stays at 19 uA of supply at ss_cold; design-notes 36, 37) |
| R9 | noise figure read at the wrong source temperature | port resistors at 290 K by dtemp; tests/cases/pad_noise.sp, a 6 dB pad at 125 C, reads 7.09 dB | shown (pytest) |
| R10 | IIP3 budgeted at tt only | bench iip3 at every corner (two levels 10 dB apart, slope checks), on the core's schematic as the specification asks | met: -7.21 dBm at ff_hot (worst) to -4.23 dBm |
| R11 | the noise split did not add up | bench noise prints each device's share of the noise factor | NF 4.83 dB at ss_hot (limit 5.0, budget 4.8 unmet, listed), 4.10 dB at tt; the core sinks lengthened for it (design-notes 47) |
| R12 | trim range and step don't hold together | bench ac prints the trim's steps over the picked code +/- 3; rows trim_rises (at least 0.05 dB), trim_step (at most 0.5 dB) and trim_error (within 0.3 dB) of signoff/birga-cases.toml; the trim table at every corner is in README.md and doc/datasheet.md; `make sweep` runs every code from 10 MHz to 10 GHz on the model at every corner and the transistors at three codes at tt (doc/sweep.md) | met: steps 0.19 to 0.32 dB, errors +0.02 to +0.12 dB; the range reaches the mismatch samples (codes 5 to 14, errors within 0.13 dB) |
| R13 | the drawn core would never be simulated | core is a listed cell of signoff/birga.toml with its layout key (parasitics c); the bench decks include design/spice/core.spice only where the cells hold no core (bench.sources), and birga.netlist refuses a second .subckt core; device probes find the core's devices by the nets the extraction keeps | shown: build/signoff/birga/netlists/core.spice is Magic's extraction, and S11 at ff_hot reads -11.79 dB there against -11.35 dB on the schematic leaves |
| R14 | a hot fast die loses M1's headroom | the fifth corner ff_hot; M1's gate from the bias block's replica chain (pad = 0.05 (vdd - Vgs1) + (Rt \|\| Rtop) I, design-notes 31 to 33); headroom row; make crossings (doc/crossings.md) | met at ff_hot: M1 keeps Vds 0.29 V at code 8 (benches/core/core_gain.sp, signoff run signoff/core.toml), gain 14.89 dB, S11 -11.79 dB; every crossing meets NF (4.95 dB at most); one with low-resistance passives leaves the buffer sink 30 mV over Vdsat (listed) |
| R15 | no margin left for the extraction | the aims S11 -12 dB, gain 16 +/- 1.0 dB, NF 4.6 dB, IIP3 -10 dBm on the extracted core | IIP3 -7.21 dBm met; S11 -11.79 dB, gain 14.89 dB (1.11 dB off) and NF 4.83 dB missed at the hot corners: listed (s11-budget, trim-drift, nf-budget) |
| R16 | the trim is not monotonic | rows trim_rises and trim_step | met: the gain rises 0.19 to 0.32 dB a code around every corner's pick, and 13.5 to 17.7 dB over all codes |
| R17 | the README's test command fails on a fresh machine | `make venv` (a dependency of sim, corners, pytest, signoff, layout) installs requirements.txt into build/venv; .ci/run installs nothing by pip | shown: .ci/run on a clean clone with an empty HOME |
| R18 | RF devices without their gate and substrate resistance | M1, M2, the core sinks and the buffer's followers and sinks are the kit's RF MOS; the core's as single-finger instances, as signoff simulates drawn RF devices (design-notes 27, 28) | shown: 100 extracted fingers carry rfmode=1 |
| R19 | the S11 bench never reads the band's top | bench sparam reads S11 on a 25 MHz grid from 0.1 to 1.5 GHz; measure.s11_max_db refuses a sweep without a point on each edge (tests/test_measure.py) | shown: the worst S11 sits at 1.5 GHz |
| R20 | bias mirrors leave saturation where the stack is short | vbp DAC N units 2u/8u, Mc1 12u/0.5u, Mbs with the sinks' degeneration; headroom row | met: the least margin in the bias block is Mr2's 0.057 V at ff_hot |
