# Birga

Birga is an inductorless differential wideband low-noise amplifier, a hard macro for IHP SG13G2
(sg13_lv MOS, rppd, cap_cmim): 0.1 to 1.5 GHz, 16 dB differential voltage gain after a one-time
production trim, from 1.08 to 1.32 V and -40 to 125 C. It is the first stage of a wideband
spectrum-sensing receiver. Its technique is active and passive gm-boosting with current reuse: a
capacitor cross-coupled common-gate NMOS pair (passive boost) with a complementary PMOS
common-source stage stacked on it (active boost), both carrying one current.

## Block diagram

```
          vdd ──┬──────────────────┬──────────────────────────────┬──────────────
                │  [ boost ] M2a/M2b RF PMOS CS, 22 x 2u/0.13u over 180 ohm,
                │   gate from the opposite pad via Cac 1 pF, DC from vbp via R2;
                │   0.45 of the branch current; Cn2 neutralises its Miller capacitance
                │                  │ dp, dn  (R1 645 ohm to vdd, in parallel)
  inp ─pad──┬───┴──[ pair ]────────┴── dp, dn ──[ buffer ]──┬── outp, outn (0.5 pF each)
  inn ─pad──┘      M1a/M1b RF CG NMOS 16 x 4.5u/0.13u,  AC-coupled RF   │
                   Cc 2.4 pF cross-coupling, Cn, Cx     NMOS source     │
                   neutralisation, gates at vg;         followers,   [ wake ]: AC-coupled weak-
                   sinks 20 x 4.4u/0.5u over 21 ohm     1.3 mA each   inversion PMOS detector pair,
                                                                      replica with the threshold,
                                                                      40 ns low-pass, comparator
                                                                      with hysteresis ──── wake
                        ▲ vbs (trimmed)  ▲ vg (replica)  ▲ vbp (trimmed)  ▲ vbb    ▲ ispare
  trim3..trim0, en ──[ bias ]: cascoded constant-gm reference on rppd (K = 16), 15 copies, start-up
                  gated by en, 4-bit binary trim of the core sinks and the boost (12 + code units),
                  M1's gate bias from a replica chain (opened at vdd by en), the detector's spare
                  leg; with en = 0 every line to its off rail
          vss ──────────────────────────────────────────────────────────────────────
```

The core (pair and boost) is drawn by a Magic Tcl script (design/layout/core.tcl, `make layout`):
159.8 x 78.2 um (CORE_BBOX of build/layout/magic.log), M1 and the sinks each split into four arrays
a side (M1 4 fingers, the sinks 5 fingers an array, each its own gate ring), placed a b b a a b b a
about one axis with dummies at the row ends, M2 into two arrays a side (a b b a), the capacitor
pairs mirrored about the axis, taps between all RF arrays. Its picture, drawn by
design/layout/png.py (`make layout-png`), is doc/core-layout.png. `make wireloads` writes
design/spice/core_wires.spice (generated, with its generator design/layout/wireloads.py) from the
core's extraction: the wire loads that the core's schematic carries wherever it stands in for the
extraction (the IIP3 row, the model's third-order block bench, the noise_array row).

Ports of `birga` (design/spice/birga.spice): `inp inn` (pads, DC-coupled to the common-gate
sources at about 0.37 V at tt, extracted core; the off-chip balun or DC block must not ground
them), `outp outn` (each for 0.5 pF), `trim3..trim0` (static code, trim3 the MSB, 1 = vdd), `en`
(static CMOS, 1 = on, 0 = power-down), `wake` (CMOS out: the wake-up detector), `vdd vss`.

## Results

Every figure is after the production trim at 27 C and 1.2 V. "Extracted" is the clean-clone
`.ci/run` of f7803e0 (2026-12-24, 18:17 to 19:02 UTC, empty HOME, 8 cores): `signoff run` of
signoff/birga-cases.toml (the project's own rows, 18:20 to 18:50 UTC), signoff/birga.toml (the
locked rows, 18:50 to 19:02 UTC) and signoff/core.toml: the core as extracted from its layout (Magic,
parasitics c, RF devices finger by finger), the bias, buffer and wake-up detector blocks as
schematics; the row IIP3 is judged on the core's schematic with the drawn core's wire loads
(design/spice/core_wires.spice), as the specification asks. signoff's own table
(build/signoff/birga/spec/table.md) labels these figures "on the schematic": it takes a command
bench's figures as printed; the netlist it handed the benches is the extraction
(build/signoff/birga/netlists/core.spice). Runs without mismatch simulate each bus of the bias
block's matched copies as one instance of m copies, which is exact there; mismatch samples keep
every copy (doc/design-notes.md 81).

| row (limit) | tt | ss_hot | ss_cold | ff_cold | ff_hot | state |
|---|---|---|---|---|---|---|
| function: gain from power-up, 1 GHz tone (14.5 to 17.5 dB) | 16.02 | 14.80 | 15.62 | 16.62 | 14.76 | met |
| gain at 1 GHz, .ac (14.5 to 17.5 dB) | 16.06 | 14.97 | 16.00 | 16.62 | 14.81 | met; the aim 16 +/- 1.0 dB is missed at ff_hot and ss_hot |
| gain at code 8, untrimmed (reported) | 16.28 | 14.97 | 16.00 | 17.35 | 14.81 | |
| trim code picked at 27 C, 1.2 V | 7 | 8 | 8 | 5 | 8 | |
| S11, worst 0.1 to 1.5 GHz (at most -10 dB) | -13.50 | -11.99 | -14.15 | -14.19 | -11.11 | met; the aim -12 dB is missed at ff_hot |
| noise figure at 1 GHz (at most 5 dB) | 4.12 | 4.84 | 3.52 | 3.60 | 4.79 | met by 0.16 dB at ss_hot; the aim 4.6 dB is missed |
| noise figure at tt, stretch (at most 3.5 dB) | 4.12 | | | | | unmet (stretch) |
| IIP3, 1.00 and 1.05 GHz (at least -12 dBm), schematic core with wire loads | -4.75 | -6.41 | -6.06 | -4.66 | -7.68 | met |
| start-up: settle after a 10 us ramp (at most 1 us) | 0.057 | 0.121 | 0.261 | 0.026 | 0.062 | met |
| supply current (at most 6 mA, tt) | 5.35 | | | | | met |
| smallest K, 10 MHz to 10 GHz (at least 1) | 71.7 | 61.5 | 82.5 | 83.2 | 49.5 | met |
| model against the transistors, gain at 1 GHz (at most 0.5 dB) | 0.009 | 0.003 | 0.025 | 0.008 | 0.005 | met |
| own: least trimmed gain 0.1 to 1.5 GHz, gain_band (at least 14.5 dB) | 14.19 | 12.92 | 13.62 | 14.97 | 12.99 | unmet (pending) |
| own: most trimmed gain 0.1 to 1.5 GHz, gain_band_max (at most 17.5 dB) | 18.02 | 17.16 | 18.78 | 18.30 | 16.66 | unmet (pending) |
| own: worst NF 0.1 to 1.5 GHz, nf_band (at most 5 dB) | 4.36 | 5.17 | 3.80 | 3.87 | 5.11 | unmet at the hot corners (pending) |
| own: model's largest gain error 0.1 to 1.5 GHz, model_band (at most 0.5 dB) | 0.041 | 0.049 | 0.063 | 0.041 | 0.035 | met |
| own: NF with each drawn array one kit instance, nf_array (at most 5 dB) | | 4.93 | | | 4.92 | met |
| own: start-up branch after settling over the reference, startup_branch (at most 0.001) | 1e-17 | 9e-15 | 4e-22 | 1e-20 | 1e-11 | met |
| own: least Vds - Vdsat, headroom (at least 0.05 V) | 0.079 | 0.062 | 0.088 | 0.077 | 0.057 | met |
| own: M2 current over M1's, boost_share (at least 0.25) | 0.44 | 0.45 | 0.42 | 0.44 | 0.46 | met |
| own: trim error at 27 C, trim_error (within 0.3 dB) | +0.057 | -0.003 | -0.003 | -0.007 | +0.051 | met |
| own: supply current with en low, idd_off (1 uA, tt) and idd_off_hot (20 uA, ff_hot), averaged 1.5 to 2 us after en falls | 0.048 uA | | | | 5.49 uA | met; at ff_hot this holds while the pads' DC blocks keep their charge, and the current then settles at 6.46 uA (Modes) |
| own: bias lines within 1% after en rises, enable_settle (at most 1 us) | 0.91 | 1.27 | 1.13 | 0.70 | 1.23 | unmet at three corners (pending) |
| own: highest wake over vdd from en's rise, no tone, wake_enable_quiet (at most 0.1) | 3.3e-8 | 2.0e-7 | 1.1e-8 | 5.1e-8 | 5.4e-6 | met |
| own: highest wake over vdd over a 10 us supply ramp, no tone, wake_startup_quiet (at most 0.1) | 0.0046 | 0.0048 | 0.0089 | 0.0051 | 0.0131 | met |
| own: wake time at -25 dBm, wake_detect (at most 2 us), leaves | 0.117 | 0.196 | 0.120 | 0.083 | 0.206 | met |
| own: wake time at -26 dBm, wake_detect_margin (at most 2 us), leaves | | | | | 0.303 | met at every corner (0.091 to 0.303 us) |
| own: highest wake over vdd at -40 dBm, wake_quiet (at most 0.1), leaves | 4.9e-8 | 2.0e-7 | 1.9e-8 | 8.1e-8 | 5.4e-6 | met |
| own: highest wake over vdd at -39 dBm, wake_quiet_margin (at most 0.1), leaves | | | | | 5.4e-6 | met at every corner (at most 5.4e-6) |
| own: threshold over rms noise, wake_noise (at least 6), an estimate | 134 | 141 | 120 | 134 | 153 | met |

The wake-up detector draws 27.1 uA at tt with its spare leg (wake_current, at most 50 uA); on the
whole macro at tt (extracted core, trimmed) it wakes 0.097 us after a -25 dBm tone starts and stays
at 5.2e-8 of vdd for -40 dBm (wake_macro_detect, wake_macro_quiet, met). Planted faults, each a
patch that signoff applies to a copy (tests/faults): the ungated start-up draws current with en low
and is caught by idd_off; the detector parked in its tone state (wake_parked_tone) is caught by
wake_enable_quiet; the start-up held on by startup_branch; the bias's vbp unit resistor at a tenth
by model_gain_limits; the buffer's gate-bias resistors at a tenth is not caught (pending).

Under mismatch (10 fixed seeds, each die trimmed in its own session, extracted core, every matched
copy of the bias block its own instance): gain 15.89 to 16.11 dB at tt (gain_mismatch, met),
start-up 0.052 to 0.063 us at tt (met), CMRR at 1 GHz 62.9 to 75.9 dB (stretch, met), NF 4.10 to
4.14 dB and S11 -13.59 to -13.39 dB at tt (nf_mismatch, s11_mismatch, met), start-up 0.19 to
0.27 us and trim error -0.11 to +0.10 dB at ss_cold (met), wake at -40 dBm at most 8.9e-8 of vdd at
ff_cold (wake_quiet_mismatch, met). At the hot corners, ten seeds each: trimmed gain 14.65 to
15.11 dB (gain_mismatch_hot, met), trim error -0.12 to +0.10 dB (trim_error_mismatch, met).

Across the band the gain falls from 18.0 dB at 0.1 GHz to 14.2 dB at 1.5 GHz at tt (12.9 dB at
ss_hot): the drain pole sits at 1.0 to 1.3 GHz (bench ac prints each drain's R and C: 267 to 292 fF
on 451 to 556 ohm at 1 GHz), and after the 27 C trim the hot corners lose about 1.1 dB. The band
rows stay unmet with eight recorded attempts (doc/design-notes.md 50 to 53).

The trim table at tt (gain in dB at 27 C and 1.2 V for codes 0 to 15, extracted core, the signoff
run's bench ac; code 7 picked): 13.88, 14.27, 14.63, 14.96, 15.27, 15.55, 15.81, 16.06, 16.28,
16.49, 16.68, 16.86, 17.02, 17.17, 17.31, 17.43. Codes 5 to 8 are picked at the corners; the steps
over each die's picked code +/- 3 run 0.19 to 0.31 dB (trim_rises, trim_step): the binary DAC is
kept. The supply-current row is judged at tt only (1.2 V, 27 C). The stretch rows gate nothing.
The crossings outside the five corners are recorded in doc/crossings.md (make crossings on a clean
clone, 2026-12-24 19:05 UTC, 6.3 minutes, extracted core; the detector's part by hand): the iip3
bench stops at two hot crossings and the buffer's sink keeps 30 mV at one (pending). What is not met or not
built is listed in `signoff/pending`. The datasheet is doc/datasheet.md.

## Modes

| mode | pins | supply current | timing |
|---|---|---|---|
| on | en = 1 | 5.35 mA at tt, the wake-up detector's 27.1 uA included | bias lines within 1% 0.70 to 1.27 us after en rises (unmet at three corners, pending enable_settle); pads and supply current 0.90 to 1.64 us |
| power-down | en = 0 | settled: 0.043 uA at tt, 6.46 uA at ff_hot | every bias line at its off rail; wake = 0, the detector parked in its no-tone state |
| wake-up detector | en = 1, wake out | within the on current | wake valid (its qualifier released) 1.92 to 2.83 us after en rises, and 3.9 to 10.9 us after a 10 us supply ramp starts with en tied high; wake high 0.08 to 0.21 us after a -25 dBm tone starts (leaves, every corner; 0.097 us on the whole macro at tt); at most 5.4e-6 of vdd for -40 dBm, and at most 0.013 of vdd with no tone from en's rise or over the ramp |

Figures: the clean-clone CI run above (benches powerdown and startup print the qualifier's release
as enable_wake_ready_us and startup_wake_ready_us, readings beside the rows; extracted core with the
bias, buffer and wake schematics; the wake rows other than the whole-macro ones on the bias, buffer
and wake leaves). The power-down's settled current is the operating point with en low that bench
powerdown prints beside its row figure ("power-down operating point" in
build/signoff/birga-cases/spec/powerdown/CORNER/command.log); the run of f7803e0 left no log here,
and the clean-clone CI run of aa80898 (2026-12-25, same circuit, same row figures) printed 0.04335
uA at tt and 6.459 uA at ff_hot. The datasheet's section 11 gives the detector's circuit, its trip
power at every corner (make wakecurve) and the power-down's sequence.

## Commands

    make sim       # every bench at tt side by side on the machine's cores (one ngspice thread each), a line
                   # as each finishes, then one table: each row of the specification with its figure,
                   # limit, margin and view (build/sim/tt.md; schematic leaves, the model on them)
    make test      # the test command: pytest, make sim at tt (every bench must run), then signoff run on
                   # each configuration one after another, then signoff/pending

Both make a virtual environment under build/venv with the pinned packages of requirements.txt
first, and work with an empty HOME. `make sweep` runs the model at all 16 codes from 10 MHz to
10 GHz at every corner, with the transistors (extracted core) at three codes at tt beside it, and
records both, failures too, in doc/sweep.md; `make datasheet` runs
the datasheet's curves and draws them into doc/figures (on a clean clone with an empty HOME, 2026-12-24,
16:14 to 16:34 UTC: 19.9 minutes with the sweep, which it runs first when its data is missing, the
curves two at a time) and reruns the technique study (doc/technique.md). `make corners` runs the
benches at every corner; `make layout` draws the core; `make extract` extracts it; `make crossings`
runs the benches (ac, sparam, noise, startup, iip3, powerdown) at the crossings on the extracted core; `make
wireloads` writes the core's wire loads from its extraction; `make wakecurve` draws the wake-up
detector's wake time against port power and prints its trip power at every corner (doc/figures/wake.png,
leaf decks; 34 minutes on a clean clone, 3 at a time); `make` alone builds the leaf netlists.
`.ci/run` checks the tools and calls `make test`.

The project needs `signoff`, the sign-off tool on this machine's PATH: `signoff run
signoff/birga.toml` judges every row of the specification (the locked `signoff/birga.limits.toml`,
an equal copy of the specification's limits) with the drawn core extracted, `signoff run
signoff/core.toml` the drawn core alone (DRC, LVS, one row, a planted layout fault), and `signoff
run signoff/birga-cases.toml` the project's own rows from the reviews. Its last line is the
verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means every failing item is on the
pending list. In the clean-clone `.ci/run` of f7803e0 (2026-12-24, 18:17 to 19:02 UTC, empty HOME, 8
cores) signoff/birga.toml and signoff/core.toml end SIGNOFF PASS; signoff/birga-cases.toml has its
failing rows (the band rows, the enable time at three corners) and one uncaught planted fault (the
buffer's gate-bias resistors at a tenth) on the pending list, each with its figure and reason, and
so ends SIGNOFF OPEN; 356 tests passed and make sim ran all 15 benches at tt. That run took 45.1
minutes (223 CPU-minutes): over the 25 minutes CI is meant to take, a miss recorded in
doc/design-notes.md 84 with where the time goes.

It also needs xschem (netlists), Magic (the layout), ngspice 45 with libngspice (benches), OpenVAF
(the model), the IHP SG13G2 kit under `$PDK_ROOT` with `PDK=ihp-sg13g2` (the Makefile sets it), and
Python 3.11 with venv (numpy, pytest, klayout, matplotlib and pillow come from requirements.txt).

## Layout of the repository

| path | content |
|---|---|
| design/xschem/{pair,boost,bias,buffer,wake}.sch | the leaf schematics, sizes explained beside each device (wake: the wake-up detector) |
| design/xschem/birga.sym | the macro's symbol, for an integrator's own xschem schematics (netlists to `x... birga`; include design/spice/birga.spice) |
| design/spice/core.spice, birga.spice | the levels above: core (pair + boost, the drawn part) and the macro |
| design/layout/core.tcl | the core's layout script for Magic (extblock.py adds EXTBlock; png.py draws the picture) |
| design/layout/wireloads.py, design/spice/core_wires.spice | the generator of the core's wire loads from its extraction, and the generated file (make wireloads) |
| design/model/birga.va | the Verilog-A model for OpenVAF: two cascaded two-ports, the code law, noise, third order |
| benches/fixture.spice | the one port fixture: 100 ohm differential source, 1 nF DC blocks, 100 fF pads, 0.5 pF loads |
| benches/core/core_gain.sp | the drawn core's own bench (signoff/core.toml) |
| src/birga/bench.py | the command benches: trim, then the analysis, in one ngspice session |
| src/birga/model.py | the model bench: block benches, the fit, the model against the transistors |
| src/birga/sweep.py | make sweep: the model at every code over 10 MHz to 10 GHz, the transistors beside it |
| src/birga/sim.py | make sim: the benches side by side and the table of rows, limits and margins |
| src/birga/curves.py, plots.py | make datasheet: the curves' runs and their PNG plots (doc/figures) |
| src/birga/technique.py | the study of what each gm-boost adds (doc/technique.md) |
| src/birga/netlist.py | the MOS devices of a bench's netlist, found by their nets (schematic or extraction); the drawn arrays read from core.tcl's size table |
| src/birga/trim.py | the production trim procedure |
| src/birga/measure.py | tone amplitude, IIP3, noise figure, settle time, K and mu, the band's extremes, a drain's shunt R and C |
| src/birga/crossings.py | the crossings run (make crossings) |
| src/birga/kit.py | the kit's corners and headers, and the one list of the macro's leaves every driver reads |
| src/birga/run.py | runs a plain block deck by hand or as a signoff command bench (the detector's leaf decks), on merged copies unless a mismatch sample is drawn |
| src/birga/biasblock.py | the bias block alone: reference current, margins, codes and the reference's spread over seeds |
| benches/blocks/ | block benches and design studies (run with `python3 -m birga.run`); wake_detect.sp, wake_quiet.sp, wake_noise.sp are the wake-up detector's leaf benches of signoff/birga-cases.toml |
| src/birga/wakecurve.py | make wakecurve: the wake time against port power from the leaf deck (doc/figures/wake.png) |
| signoff/ | sign-off configurations, the locked limits, the pending list |
| tests/ | tests of the trim, the measurements, the netlist reader, the model and the tools' scripts; tests/cases their inputs; tests/faults the planted faults |
| doc/datasheet.md | the datasheet |
| doc/design-notes.md | design failures met, with cause and fix |
| doc/crossings.md, sweep.md, technique.md | generated records: the crossings, the full band at every code, the technique study |
| doc/figures/, doc/core-layout.png | the datasheet's plots and the core's layout (generated) |
| doc/design_review.rst | the one review table: every finding of the design reviews (R1 to R36, S1, S2) and one of the documents (D1), its severity, fix and the test or run that covers it |
