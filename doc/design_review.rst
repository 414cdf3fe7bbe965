Birga: the design review table
==============================

Each finding of the design reviews (R1 to R13 of the plan, R14 to R20 of the first circuit, R21 to
R25 of the first release, R26 to R30 of the third plan, R31 to R36 of its review) and the two
cases of a second reading of the plan (S1, S2) and one find in the documents (D1): its failing case, its severity, the fix or the reason for none, and the test or run
that covers it with its state. Unless another run is named, figures are from ``signoff run`` on
2026-12-24 (``make signoff``): signoff/birga.toml (every locked row) and signoff/birga-cases.toml
(the project's own rows), on the core extracted from its layout (Magic, parasitics c), the other
blocks as schematics, after the production trim at 27 C and 1.2 V; the rows R31 to R36 from the
clean-clone ``.ci/run`` of f7803e0 (18:17 to 19:02 UTC, the detector and the bias block as
repaired), the rows R23 and R27 to R29 from the run of 05:05 to 05:40 UTC (the circuit with the
power-down, the wake-up detector and the reference's 16 copies), the others from the run of 00:08
to 00:36 UTC on the circuit before them, not restated (README.md and doc/datasheet.md give the
latest run's figures). "Pending" names a row of signoff/pending, which gives its figures and reason. Severity:
*high*, a row of the specification could pass on a false figure or fail in use; *medium*, a margin
or a budget is wrong; *low*, a record or a tool is wrong without moving a row.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - id
     - failing case
     - severity
     - fix, or why none
     - test or run, and state
   * - R1
     - the test port grounds the DC-coupled pads: 4 to 6 mA a side, every RF row at a false bias
     - high
     - one port fixture (benches/fixture.spice): 100 ohm differential behind 1 nF DC blocks, 100 fF
       a pad, 0.5 pF an output
     - ``Die.corner_op`` (src/birga/bench.py) stops when V(inp) or the supply current differs from
       the undriven circuit by over 1%; every bench prints v_inp and idd_ma. Shown at every corner
       (tt: 0.371 V, 4.83 mA)
   * - R2
     - gain fixes R1, not the headroom budget
     - medium
     - R1 645 ohm, M2 carrying 0.42 to 0.46 of M1's current, the buffer's loss in the drain gain
     - bench ac: 15.88 dB at tt; boost_share 0.42 to 0.46 (birga-cases). Shown
   * - R3
     - two devices set one branch's current
     - high
     - M2 mirror-biased from a degenerated vbp unit, R1 in parallel takes the difference
     - rows boost_share and boost_gm (3.80 to 4.86 mS), gain_mismatch (15.92 to 16.12 dB). Met
   * - R4
     - headroom budgeted at the wrong corner
     - high
     - headroom sized at the code each corner picks; bench ac prints the least Vds - Vdsat and its device
     - row headroom (birga-cases, at least 0.05 V): 0.057 V (ff_hot, bias Mr2) to 0.088 V. Met;
       under mismatch one tt sample is short (pending headroom-mismatch, R23)
   * - R5
     - mixed resistor types break gain over temperature
     - medium
     - every resistor rppd, 1 um wide (R1, R2, Rg, Rs2, Rd, the bias resistors, RB)
     - by construction; a partial rsil R1 meant to cancel the hot drift was tried and not kept
       (doc/design-notes.md 53 d, e)
   * - R6
     - the trim's input reading is not the row's
     - high
     - a pad and an output reading per code (src/birga/trim.py)
     - tests/test_trim.py (pytest). Shown
   * - R7
     - the trim may run at the corner, or on another die
     - high
     - trim and analysis in one ngspice session (option temp, alter, never reset); each analysis
       checked for its temperature and the transient fallback
     - every bench at five corners; ss_hot and ss_cold pick the same code (8). Shown
   * - R8
     - a stuck start-up passes
     - high
     - settling judged against the design bias; a stuck record prints its span, a failing bound
     - row startup: 0 to 0.155 us; fault startup_disabled (Mst's gate on vss) caught at ss_cold. Met
   * - R9
     - noise figure read at the wrong source temperature
     - high
     - port resistors at 290 K by dtemp
     - tests/cases/pad_noise.sp, a 6 dB pad at 125 C reads 7.09 dB (pytest). Shown
   * - R10
     - IIP3 budgeted at tt only
     - high
     - bench iip3 at every corner, two levels 10 dB apart with slope checks
     - row iip3: -7.15 dBm (ff_hot) to -4.47 dBm, on the core's schematic with the drawn core's wire
       loads (R24). Met
   * - R11
     - the noise split did not add up
     - medium
     - bench noise prints each device's share
     - NF 4.84 dB at ss_hot (limit 5.0; plan 4.8 unmet, pending nf-budget), 4.15 dB at tt
   * - R12
     - trim range and step don't hold together
     - medium
     - legs weighted for even dB steps; make sweep over every code
     - rows trim_rises, trim_step, trim_error: steps 0.198 to 0.313 dB, errors -0.12 to +0.08 dB.
       Met; the range under mismatch is R23's
   * - R13
     - the drawn core would never be simulated
     - high
     - core a listed cell with its layout key; core.spice included only where the cells hold no core
     - build/signoff/birga/netlists/core.spice is Magic's extraction. Shown
   * - R14
     - a hot fast die loses M1's headroom
     - high
     - corner ff_hot; M1's gate from a replica chain; headroom row; make crossings
     - ff_hot: gain 14.77 dB, S11 -11.26 dB, headroom 0.057 V. Met; crossings in doc/crossings.md
   * - R15
     - no margin left for the extraction
     - medium
     - aims S11 -12 dB, gain 16 +/- 1.0 dB, NF 4.6 dB, IIP3 -10 dBm
     - IIP3 met; S11 -11.26 dB, gain 14.77 dB and NF 4.84 dB miss the aims at the hot corners
       (pending s11-budget, trim-drift, nf-budget)
   * - R16
     - the trim is not monotonic
     - medium
     - gain rises with the code over the codes a die picks
     - rows trim_rises and trim_step at every corner. Met; one mismatch sample's gain peaks at code 9
       (pending s11_mismatch, R23)
   * - R17
     - the README's test command fails on a fresh machine
     - medium
     - the Makefile installs requirements.txt into build/venv
     - .ci/run on a clean clone with an empty HOME. Shown
   * - R18
     - RF devices without their gate and substrate resistance
     - high
     - M1, M2, the core sinks and the buffer's devices are the kit's RF MOS
     - every extracted finger carries rfmode=1. Shown
   * - R19
     - the S11 bench never reads the band's top
     - high
     - S11 on a 25 MHz grid from 0.1 to 1.5 GHz; measure refuses a sweep without both edges
     - tests/test_measure.py; the worst S11 sits at 1.5 GHz. Shown
   * - R20
     - bias mirrors leave saturation where the stack is short
     - high
     - every MOS of bias, core and buffer 50 mV over Vdsat at its corner's code
     - row headroom (see R4). Met
   * - R21
     - the noise figure's margin rests on the gate resistance model: one kit instance per drawn
       array read 5.05 dB at ss_hot
     - high
     - M1 and the core sinks drawn as four arrays a side (M1 16 fingers of 4.5u, 4 an array; sinks
       5 an array), each its own gate ring (design-notes 55, 56)
     - row nf_array (birga-cases, bench noise_array: the core's schematic with its wire loads, each
       drawn array one kit RF instance, split read from core.tcl): 4.96 dB at ss_hot, 4.92 dB at
       ff_hot. Met
   * - R22
     - a start-up that never lets go passes every row
     - high
     - the design bias taken with vst held low; the start-up branch judged after settling
     - row startup_branch: at most 2e-10 of the reference current (five corners); fault
       startup_held_on (Msn's gate on vss) caught at every corner (0.9% to 43%). Met
   * - R23
     - the reference's minimum-size device sets the spread under mismatch (14% one sigma)
     - high
     - the whole reference as 16 copies (Mr1 to Mr4, Mc1, Mc2, Rb; 0.41 mA): 13.2% to 4.4% one
       sigma (30 seeds, bias block alone), every node and the corners' currents kept; longer or
       wider devices lost the pair's tracking (design-notes 66). The plan's 3% is not reached
       (pending reference-spread)
     - rows gain_mismatch_hot (10 seeds at ss_hot and ff_hot: 14.42 to 15.05 dB, one sample under
       14.5 dB, pending) and trim_error_mismatch (-0.12 to +0.11 dB, met); s11_mismatch now met
       (-13.27 dB worst), headroom at tt under mismatch 0.063 V or more (met)
   * - R24
     - IIP3 runs on a core schematic without wire loads
     - medium
     - design/spice/core_wires.spice, generated from the extraction (make wireloads,
       design/layout/wireloads.py); the schematic core runs its MOS at pre_layout=0 with it
       (design-notes 59); refused when made from another extraction
     - rows iip3 and model_gain use it; tests/test_wireloads.py. IIP3 -7.15 dBm at ff_hot. Met
   * - R25
     - neither mismatch nor the crossings exercise the start-up device
     - medium
     - start-up under 10 seeds at ss_cold; make crossings runs startup and iip3 too
     - rows startup_mismatch_cold and startup_branch_mismatch_cold: met; doc/crossings.md
   * - R26
     - the band's budget does not add up at the hot corners
     - high
     - budgeted each corner on its own, the drain capacitance element by element (design-notes
       50 to 52); eight attempts on the pole and the drift (design-notes 53); none reached the
       window in this topology at 1.08 V
     - bench ac prints the band's gains and each drain's R and C; rows gain_band (12.96 dB at
       ff_hot), gain_band_max (18.81 dB at ss_cold), nf_band (5.17 dB at ss_hot): unmet, pending;
       model_band (at most 0.06 dB): met
   * - R27
     - the wake thresholds cannot hold over temperature and mismatch
     - high
     - leaf wake (design/xschem/wake.sch): weak-inversion PMOS detector pair AC-coupled to the
       outputs, a replica with the threshold (23 to 24% of the pair's current, like devices biased
       from the spare leg), 40 ns low-pass, comparator with hysteresis; detect at -25 dBm, quiet at
       -40 dBm; its 54 fF an output in every gain row's load (design-notes 69 to 71)
     - rows wake_detect (0.04 to 0.15 us), wake_quiet (at most 2.6e-5 of vdd) and
       wake_quiet_mismatch (10 seeds at ff_cold), wake_noise (116 or more), wake_current (26.4 uA),
       wake_macro_detect (0.041 us) and wake_macro_quiet (5e-6 of vdd) on the whole macro: met
   * - R28
     - power-down leaves 124 uA flowing in the bias
     - high
     - pin en: Msp's gate on enb and vst held low, Rtop opened at vdd (Mtop), every bias line to its
       off rail, the detector's nodes held (bias and wake schematics)
     - bench powerdown: idd_off 0.050 uA at tt and 5.6 uA at ff_hot (met); fault startup_ungated
       (96 uA at tt) caught by idd_off; enable_settle 0.70 to 1.28 us, unmet at three corners
       (pending: the pads' DC blocks, design-notes 67)
   * - R29
     - the wake rows do not fit CI and outlast their bench
     - medium
     - leaf decks of 3 us (benches/blocks/wake_*.sp, trap at 100 ps), timed with signoff sim before
       their rows were written (wake_detect 80 s; wake_quiet at ff_cold with 10 samples 135 s);
       the whole macro at tt only, the detect record stopped at wake's rise (design-notes 72)
     - the wake rows of signoff/birga-cases.toml; make signoff's time in design-notes 73
   * - R30
     - a drawn top level and a drawn bias break the benches
     - high
     - planned: decks drop birga.spice and core.spice when the cells hold them; bias devices found
       by their nets
     - a test that each deck defines each subcircuit once: not built (pending birga-top-drawn)
   * - R31
     - wake rises after every enable with no tone (51 to 188 and 273 to 430 ns at tt): the
       comparator parked in its tone state, and the replica blind to the outputs' common mode
     - high
     - Mx5 parks o2 at vss; replica and threshold gates on gcm (Rma, Rmb from ga, gb); qualifier
       rdyb holds wake low until the bias has settled (design-notes 82)
     - row wake_enable_quiet (bench powerdown, every corner, at most 0.1 vdd): at most 5.4e-6 of vdd (ff_hot). Met; planted
       fault wake_parked_tone (Mx5 to vdd as before): caught; the nine crossings by hand at most
       5.4e-6 (doc/crossings.md)
   * - R32
     - a supply ramp with en tied high raises wake (8.50 to 8.79 us at ss_cold)
     - high
     - as R31: gcm, the qualifier (charged from the bias's spare leg), start-up holds on wake, o2,
       wb and rdyb (design-notes 82)
     - row wake_startup_quiet (bench startup, every corner, at most 0.1 vdd): at most 0.013 of vdd (ff_hot). Met; the nine
       crossings by hand at most 0.014 (doc/crossings.md)
   * - R33
     - the reference's spread is the kit's shared draw of m=16 (4.09% against 2.81% as
       instances)
     - high
     - every matched copy of the bias block its own instance (bus names); the reference kept at 15
       copies, 0.416 mA (2.80% one sigma, 400 seeds, tt, code 8; design-notes 66, 79). Runs
       without mismatch merge each bus's identical copies into one instance of m, exact there, for
       the transients' time (design-notes 80, 81); mismatch runs keep every copy
     - python -m birga.biasblock --seeds (the spread); rows gain_mismatch_hot and
       trim_error_mismatch: hot samples 14.65 to 15.11 dB, trim error -0.12 to +0.10 dB. Met; tests/test_bias_probes.py, tests/test_merge_copies.py
       (pytest)
   * - R34
     - the trim picks a code past the gain's peak (note 62's die: code 15, S11 -9.15 dB)
     - high
     - only the codes up to the die's 27 C peak are candidates; a die with none in tolerance is
       refused; search() and pick() agree (design-notes 76)
     - tests/test_trim.py (pytest): that die gives code 3 in three orders, by pick, search and
       the command line; a die in tolerance only past its peak and a falling die are refused.
       Shown
   * - R35
     - the comparator's second stage, not its threshold, sets the trip at ff_hot (o2 mid-rail at
       -26 dBm)
     - medium
     - M5 as M3 (2u/4u), M6 at half the tail: o2 rail to rail (design-notes 83); design-notes 70
       corrected; the pending entry wake-margin-ff_hot dropped, the margin now 1.5 dB or more
     - rows wake_detect_margin (-26 dBm at the floor) and wake_quiet_margin (-39 dBm at the
       ceiling), every corner: at most 0.303 us and 5.4e-6 of vdd. Met; make wakecurve's trip
       powers (clean clone, ending 16:49 UTC: at the gain floor -27 to -26.5 dBm at ff_hot, 1.5 dB or
       more under -25 dBm; at the ceiling -29.6 dBm or lower, 5.1 dB or more over -40 dBm)
   * - R36
     - make sim fails on a fresh clone (no subckt wake): the drivers' own lists of leaves
     - medium
     - one list of the leaves (src/birga/kit.py) read by every driver; make test runs make sim
       at tt (design-notes 77)
     - tests/test_kit.py (pytest); make sim --runs-only in .ci/run (15 benches ran at tt in the clean-clone run); make sweep and make
       datasheet on a clean clone (2026-12-24, 16:14 to 16:34 UTC, 19.9 minutes): ran, figures
       and curves redrawn
   * - S1
     - a self-biased boost runs almost off (M2 at 0.13 to 0.19 of M1's current, gm2 2.3 mS at
       ss_cold) while every RF row passes on M1 alone
     - high
     - M2 mirror-biased from a trimmed, degenerated vbp unit through R2
     - benches/blocks/boost_selfbias.sp (schematic, 2026-12-23); bench ac stops under 0.25 and
       2.5 mS; rows boost_share and boost_gm. Met
   * - S2
     - the trim accepts a code far from 16 dB, and the tester's load is undefined
     - medium
     - the output reading is defined on 0.5 pF; a tester on another load passes its correction;
       a die more than 0.5 dB off is refused (trim.TrimRefused)
     - benches/blocks/tester_load.py (2.79 to 2.82 dB into 50 ohm, tt, schematic, 2026-12-23);
       tests/test_trim.py; row trim_error. Met
   * - D1
     - documents gave ff_hot's power-down current 2 us after en falls (5.49 uA) as standby; it
       settles at 6.46 uA
     - low
     - README and datasheet give the settled figure
     - bench powerdown's operating point with en low (clean-clone CI run of aa80898, extracted core)
