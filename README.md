# Birga

Birga is an inductorless differential wideband low-noise amplifier, a hard macro for IHP SG13G2
(sg13_lv MOS, rppd, cap_cmim): 0.1 to 1.5 GHz, 16 dB differential voltage gain after a one-time
production trim, from 1.08 to 1.32 V and -40 to 125 C. It is the first stage of a wideband
spectrum-sensing receiver. Its technique is active and passive gm-boosting with current reuse: a
capacitor cross-coupled common-gate NMOS pair (passive boost) with a complementary PMOS
common-source stage stacked on it (active boost), both carrying one current.

## Block diagram

```
          vdd ──┬──────────────────┬───────────────────────────┬────────────────
                │  [ boost ] M2a/M2b PMOS CS, 40u/0.13u, 196 ohm degeneration,
                │   gate from the opposite pad via Cac 1 pF, DC from vbp via R2;
                │   carries 0.38 of the branch current at tt
                │                  │ dp, dn  (R1 635 ohm to vdd, in parallel)
  inp ─pad──┬───┴──[ pair ]────────┴── dp, dn ──[ buffer ]── outp, outn (0.5 pF each)
  inn ─pad──┘      M1a/M1b CG NMOS 60u/0.13u,        AC-coupled NMOS source followers,
                   Cc 2.4 pF cross-coupling,          1 mA each
                   gates at 0.91 vdd, sinks 20 units
                        ▲ vbs (trimmed)  ▲ vbp (trimmed)        ▲ vbb (untrimmed)
  trim3..trim0 ──[ bias ]: cascoded constant-gm reference on rppd (K = 16), start-up,
                  4-bit binary trim of the core sinks and the boost (12 + code units),
                  spare leg for a wake-up detector
          vss ──────────────────────────────────────────────────────────────────
```

Ports of `birga` (design/spice/birga.spice): `inp inn` (pads, DC-coupled to the common-gate sources at
about 0.47 V (schematic, tt, make corners on 2026-12-23); the off-chip balun or DC block must not ground them), `outp outn` (each for 0.5 pF),
`trim3..trim0` (static code, trim3 the MSB, 1 = vdd), `vdd vss`.

## Results

Schematic figures (leaf netlists from the xschem schematics, estimated wire loads, no extraction),
after the production trim at 27 C and 1.2 V, from `make corners` (`python3 -m birga.sim`) run on
2026-12-23; build/sim/CORNER.md holds the full tables. Nothing here is extracted or from a model yet.

| row (limit); every figure schematic, run: make corners 2026-12-23 | tt | ss_hot | ss_cold | ff_cold | state |
|---|---|---|---|---|---|
| function: gain from power-up, 1 GHz tone, transient (14.5 to 17.5 dB) | 16.07 | 14.77 | 15.97 | 17.15 | met |
| gain at 1 GHz, .ac (14.5 to 17.5 dB) | 16.08 | 14.78 | 15.97 | 17.16 | met on the schematic; the core is not drawn yet |
| gain at code 8, untrimmed (reported) | 16.37 | 15.19 | 16.62 | 17.10 | |
| trim code picked at 27 C, 1.2 V | 6 | 5 | 5 | 9 | |
| S11, worst 0.1 to 1.5 GHz (at most -10 dB) | -10.92 | -10.30 | -11.77 | -10.66 | met on the schematic; the plan's -13 dB budget is not |
| noise figure at 1 GHz (at most 5 dB) | 3.89 | 4.83 | 3.44 | 3.25 | met on the schematic |
| noise figure at tt, stretch (at most 3.5 dB) | 3.89 | | | | unmet (stretch) |
| IIP3, 1.00 and 1.05 GHz (at least -12 dBm) | -6.03 | -7.07 | -7.47 | -6.50 | met |
| start-up: settle after a 10 us ramp (at most 1 us) | 0.26 | 0.30 | 0.30 | 0.21 | met |
| supply current at the trimmed code (at most 6 mA, tt) | 4.08 | 3.67 | 2.81 | 5.12 | met (judged at tt) |
| smallest K, 10 MHz to 10 GHz (at least 1) | 60.5 | 68.1 | 74.8 | 49.4 | met; smallest mu 1.21 to 1.28 |
| M2 current over M1's (at least 0.25, own row) | 0.38 | 0.39 | 0.36 | 0.39 | met |

Under mismatch (`signoff run signoff/birga.toml` on 2026-12-23, tt, 10 fixed seeds, each die trimmed
in its own session): gain 15.92 to 16.10 dB (gain_mismatch, met), start-up 0.255 to 0.269 us
(startup_mismatch, met), CMRR at 1 GHz 50.5 to 75.5 dB (stretch, met). The Verilog-A model and its
row (model_gain) are not built yet.

The supply-current row is judged at tt only (1.2 V, 27 C). The stretch rows (NF at or below 3.5 dB
at tt; CMRR at or above 30 dB under mismatch) gate nothing. What is not met, and every part not
built yet, is listed in `signoff/pending`.

## Commands

    make sim       # the typical-corner benches, with a table of their figures (build/sim/tt.md)
    make test      # the test command: pytest, then signoff run on each configuration, then signoff/pending

`make corners` runs the benches at every corner of the specification; `make` alone builds the leaf
netlists. `.ci/run` installs what CI needs and calls `make test`.

The project needs `signoff`, the sign-off tool on this machine's PATH: `signoff run
signoff/birga.toml` judges every row of the specification (the locked `signoff/birga.limits.toml`,
an equal copy of the specification's limits), and `signoff run signoff/birga-cases.toml` the
project's own rows from the review of the plan. Its last line is the verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means every failing item is on the pending list.

It also needs xschem (netlists), ngspice 45 with libngspice (benches), the IHP SG13G2 kit under
`$PDK_ROOT` with `PDK=ihp-sg13g2` (the Makefile sets it), Python 3.11 with numpy, and pytest.

## Layout of the repository

| path | content |
|---|---|
| design/xschem/{pair,boost,bias,buffer}.sch | the leaf schematics, sizes explained beside each device |
| design/spice/core.spice, birga.spice | the levels above: core (pair + boost, the part to be drawn) and the macro |
| benches/fixture.spice | the one port fixture: 100 ohm differential source, 1 nF DC blocks, 100 fF pads, 0.5 pF loads |
| src/birga/bench.py | the command benches: trim, then the analysis, in one ngspice session |
| src/birga/trim.py | the production trim procedure |
| src/birga/measure.py | tone amplitude, IIP3, noise figure, settle time, K and mu |
| benches/blocks/ | block benches and design studies (run with `python3 -m birga.run`) |
| signoff/ | sign-off configurations, the locked limits, the pending list |
| tests/ | tests of the trim and the measurements; tests/cases holds their inputs |
| docs/review.md | each finding of the design review with the test or run that shows it |
| docs/design-notes.md | design failures met, with cause and fix |
| doc/design_review.rst | cases from the second reading of the plan |
