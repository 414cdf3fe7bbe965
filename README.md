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
  inp ─pad──┬───┴──[ pair ]────────┴── dp, dn ──[ buffer ]── outp, outn (0.5 pF each)
  inn ─pad──┘      M1a/M1b RF CG NMOS 16 x 4.5u/0.13u,  AC-coupled RF NMOS source
                   Cc 2.4 pF cross-coupling, Cn, Cx     followers, 1.3 mA each
                   neutralisation, gates at vg;
                   sinks 20 x 4.4u/0.5u over 21 ohm
                        ▲ vbs (trimmed)  ▲ vg (replica)  ▲ vbp (trimmed)   ▲ vbb (untrimmed)
  trim3..trim0 ──[ bias ]: cascoded constant-gm reference on rppd (K = 16), start-up,
                  4-bit binary trim of the core sinks and the boost (12 + code units), M1's gate
                  bias from a replica chain, spare leg for a wake-up detector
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
sources at about 0.36 V at tt, extracted core, signoff run 2026-12-23; the off-chip balun or DC
block must not ground them), `outp outn` (each for 0.5 pF), `trim3..trim0` (static code, trim3 the
MSB, 1 = vdd), `vdd vss`.

## Results

Every figure is after the production trim at 27 C and 1.2 V. "Extracted" is `signoff run
signoff/birga.toml` on 2026-12-23 (finished 18:03 UTC): the core as extracted from its layout (Magic, parasitics c,
RF devices finger by finger), the bias and buffer as schematics; the row IIP3 is judged on the
core's schematic, as the specification asks. "Schematic" is `python3 -m birga.sim --corner C` (the
benches function, ac, sparam, noise and startup) on the leaf netlists (build/netlist, no estimated
wire loads on the core) the same day, 18:33 UTC. Each
cell reads extracted / schematic. signoff's own table (build/signoff/birga/spec/table.md) labels
these figures "on the schematic": it takes a command bench's figures as printed; the netlist it
handed the benches is the extraction (build/signoff/birga/netlists/core.spice).

| row (limit) | tt | ss_hot | ss_cold | ff_cold | ff_hot | state |
|---|---|---|---|---|---|---|
| function: gain from power-up, 1 GHz tone (14.5 to 17.5 dB) | 16.10 / 16.06 | 14.92 / 14.93 | 16.00 / 16.04 | 16.68 / 16.58 | 14.86 / 14.83 | met |
| gain at 1 GHz, .ac (14.5 to 17.5 dB) | 16.12 / 16.08 | 15.02 / 15.04 | 16.03 / 16.07 | 16.69 / 16.59 | 14.89 / 14.86 | met; the aim 16 +/- 1.0 dB is missed at ff_hot |
| gain at code 8, untrimmed (reported) | 16.34 / 16.30 | 15.02 / 15.04 | 16.03 / 16.07 | 17.43 / 17.29 | 14.89 / 14.86 | |
| trim code picked at 27 C, 1.2 V | 7 | 8 | 8 | 5 | 8 | |
| S11, worst 0.1 to 1.5 GHz (at most -10 dB) | -14.56 / -13.45 | -12.58 / -12.28 | -14.83 / -14.37 | -15.56 / -13.69 | -11.79 / -11.35 | met; the aim -12 dB is missed at ff_hot |
| noise figure at 1 GHz (at most 5 dB) | 4.10 / 4.13 | 4.83 / 4.85 | 3.51 / 3.53 | 3.59 / 3.62 | 4.78 / 4.82 | met by 0.17 dB at ss_hot; the aim 4.6 dB is missed |
| noise figure at tt, stretch (at most 3.5 dB) | 4.10 / 4.13 | | | | | unmet (stretch) |
| IIP3, 1.00 and 1.05 GHz (at least -12 dBm), schematic core | -4.30 | -6.07 | -5.32 | -4.23 | -7.21 | met |
| start-up: settle after a 10 us ramp (at most 1 us) | 0.086 / 0.086 | 0.139 / 0.139 | 0.129 / 0.124 | 0.058 / 0.058 | 0.098 / 0.098 | met |
| supply current (at most 6 mA, tt) | 4.93 / 4.93 | | | | | met |
| smallest K, 10 MHz to 10 GHz (at least 1) | 61.2 / 74.4 | 56.0 / 63.4 | 58.0 / 91.3 | 66.5 / 86.7 | 47.5 / 51.6 | met; mu at least 1.31 |
| least Vds - Vdsat, core, bias, buffer (at least 0.05 V, own row) | 0.079 / 0.079 | 0.056 / 0.056 | 0.088 / 0.088 | 0.076 / 0.076 | 0.057 / 0.057 | met (core sink at ss_hot, bias Mr2 at ff_hot) |
| M2 current over M1's (at least 0.25, own row) | 0.44 | 0.45 | 0.42 | 0.44 | 0.46 | met |
| Verilog-A model against the transistors, gain at 1 GHz at the trimmed code (at most 0.5 dB): model / transistors (extracted), the signoff run's model bench; errors 0.0010 to 0.0152 dB | 16.117 / 16.116 | 15.006 / 15.021 | 16.033 / 16.029 | 16.690 / 16.693 | 14.881 / 14.888 | met |

Under mismatch (signoff run, tt, 10 fixed seeds, each die trimmed in its own session, extracted
core): gain 15.90 to 16.12 dB (gain_mismatch, met), start-up 0.082 to 0.102 us (startup_mismatch,
met), CMRR at 1 GHz 65.0 to 76.4 dB (stretch, met); S11 -14.97 to -14.34 dB and NF 4.06 to 4.22 dB
(own rows s11_mismatch and nf_mismatch of `signoff run signoff/birga-cases.toml`, met). The
samples pick codes 5 to 14; at codes 10 to 14 three of them keep only 40 to 49 mV over Vdsat at M2
(listed).

The trim table (gain in dB at 27 C and 1.2 V for codes 0 to 15, each corner's process and
passives, extracted core, signoff run; the picked code in brackets):

| corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt (7) | 13.92 | 14.31 | 14.67 | 15.01 | 15.32 | 15.60 | 15.87 | 16.12 | 16.34 | 16.56 | 16.75 | 16.93 | 17.10 | 17.25 | 17.39 | 17.51 |
| ss_hot, ss_cold (8) | 13.49 | 13.89 | 14.26 | 14.61 | 14.93 | 15.23 | 15.52 | 15.78 | 16.02 | 16.25 | 16.47 | 16.67 | 16.86 | 17.03 | 17.20 | 17.35 |
| ff_cold (5) | 14.48 | 14.86 | 15.20 | 15.52 | 15.81 | 16.08 | 16.32 | 16.54 | 16.75 | 16.93 | 17.10 | 17.24 | 17.37 | 17.49 | 17.58 | 17.65 |
| ff_hot (8) | 13.63 | 14.02 | 14.38 | 14.71 | 15.03 | 15.32 | 15.59 | 15.84 | 16.07 | 16.30 | 16.50 | 16.69 | 16.87 | 17.03 | 17.18 | 17.32 |

The supply-current row is judged at tt only (1.2 V, 27 C). The stretch rows gate nothing. At the
crossings outside the five corners (doc/crossings.md, make crossings, extracted core), every row
holds; one crossing (ss, 1.08 V, 125 C, low-resistance passives) leaves the buffer's sink 30 mV
over Vdsat against the own row's 50 mV, and is listed. Across the band the noise figure rises over
5 dB toward both edges at the hot corners (the row is judged at 1 GHz; doc/datasheet.md, section
4). What is not met is listed in `signoff/pending`. The datasheet is doc/datasheet.md.

## Commands

    make sim       # every bench at tt side by side on the machine's cores (one ngspice thread each), a line
                   # as each finishes, then one table: each row of the specification with its figure,
                   # limit, margin and view (build/sim/tt.md; schematic leaves, the model on them)
    make test      # the test command: pytest, then signoff run on each configuration, then signoff/pending

Both make a virtual environment under build/venv with the pinned packages of requirements.txt
first, and work with an empty HOME. `make sweep` runs the model at all 16 codes from 10 MHz to
10 GHz at every corner, with the transistors (extracted core) at three codes at tt beside it, and
records both, failures too, in doc/sweep.md (about 10 minutes on 8 cores); `make datasheet` runs
the datasheet's curves and draws them into doc/figures (about 15 minutes; it runs make sweep first
if its data is missing) and reruns the technique study (doc/technique.md). `make corners` runs the
benches at every corner; `make layout` draws the core; `make extract` extracts it; `make crossings`
runs the benches at the crossings on the extracted core; `make` alone builds the leaf netlists.
`.ci/run` checks the tools and calls `make test`.

The project needs `signoff`, the sign-off tool on this machine's PATH: `signoff run
signoff/birga.toml` judges every row of the specification (the locked `signoff/birga.limits.toml`,
an equal copy of the specification's limits) with the drawn core extracted, `signoff run
signoff/core.toml` the drawn core alone (DRC, LVS, one row, a planted layout fault), and `signoff
run signoff/birga-cases.toml` the project's own rows from the reviews. Its last line is the
verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means every failing item is on the
pending list. On 2026-12-23 signoff/birga.toml and signoff/core.toml end SIGNOFF PASS, and
signoff/birga-cases.toml ends SIGNOFF OPEN: one of its two planted model faults (the buffer's
gate-bias resistors at a tenth) no longer fails a row since the core sinks were lengthened, and is
listed in signoff/pending.

It also needs xschem (netlists), Magic (the layout), ngspice 45 with libngspice (benches), OpenVAF
(the model), the IHP SG13G2 kit under `$PDK_ROOT` with `PDK=ihp-sg13g2` (the Makefile sets it), and
Python 3.11 with venv (numpy, pytest, klayout, matplotlib and pillow come from requirements.txt).

## Layout of the repository

| path | content |
|---|---|
| design/xschem/{pair,boost,bias,buffer}.sch | the leaf schematics, sizes explained beside each device |
| design/xschem/birga.sym | the macro's symbol, for an integrator's own xschem schematics (netlists to `x... birga`; include design/spice/birga.spice) |
| design/spice/core.spice, birga.spice | the levels above: core (pair + boost, the drawn part) and the macro |
| design/layout/core.tcl | the core's layout script for Magic (extblock.py adds EXTBlock; png.py draws the picture) |
| design/model/birga.va | the Verilog-A model for OpenVAF: two cascaded two-ports, the code law, noise, third order |
| benches/fixture.spice | the one port fixture: 100 ohm differential source, 1 nF DC blocks, 100 fF pads, 0.5 pF loads |
| benches/core/core_gain.sp | the drawn core's own bench (signoff/core.toml) |
| src/birga/bench.py | the command benches: trim, then the analysis, in one ngspice session |
| src/birga/model.py | the model bench: block benches, the fit, the model against the transistors |
| src/birga/sweep.py | make sweep: the model at every code over 10 MHz to 10 GHz, the transistors beside it |
| src/birga/sim.py | make sim: the benches side by side and the table of rows, limits and margins |
| src/birga/curves.py, plots.py | make datasheet: the curves' runs and their PNG plots (doc/figures) |
| src/birga/technique.py | the study of what each gm-boost adds (doc/technique.md) |
| src/birga/netlist.py | the MOS devices of a bench's netlist, found by their nets (schematic or extraction) |
| src/birga/trim.py | the production trim procedure |
| src/birga/measure.py | tone amplitude, IIP3, noise figure, settle time, K and mu |
| src/birga/crossings.py | the crossings run (make crossings) |
| benches/blocks/ | block benches and design studies (run with `python3 -m birga.run`) |
| signoff/ | sign-off configurations, the locked limits, the pending list |
| tests/ | tests of the trim, the measurements, the netlist reader, the model and the tools' scripts; tests/cases their inputs; tests/faults the planted faults |
| doc/datasheet.md | the datasheet |
| doc/review.md | each finding of the design reviews with the test or run that shows it |
| doc/design-notes.md | design failures met, with cause and fix |
| doc/crossings.md, sweep.md, technique.md | generated records: the crossings, the full band at every code, the technique study |
| doc/figures/, doc/core-layout.png | the datasheet's plots and the core's layout (generated) |
| doc/design_review.rst | cases from the second reading of the plan |
