# Birga: inductorless differential wideband LNA for IHP SG13G2

Datasheet of the hard macro `birga`. Every figure below says where it comes from:

- **extracted**: the core (pair and boost) as drawn (design/layout/core.tcl) and extracted by Magic
  with its capacitances, its RF fingers each with the kit's RF model; the bias and buffer blocks as
  schematics, as are the wake-up detector's. Run: `signoff run` of signoff/birga.toml and
  signoff/birga-cases.toml in the clean-clone `.ci/run` of f7803e0 on 2026-12-24, 18:17 to 19:02 UTC,
  unless another run is named. Runs without mismatch simulate each bus of the bias block's matched
  copies as one instance of m copies (exact there); mismatch samples keep every copy.
- **schematic**: the leaf schematics of build/netlist; the IIP3 row is judged on the core's
  schematic, as the specification asks, with the drawn core's wire loads
  (design/spice/core_wires.spice, generated from the extraction) and its MOS at pre_layout=0.
- **model**: design/model/birga.va (OpenVAF), with parameters fitted at each corner from block
  benches on the extracted core (`python3 -m birga.bench model`, src/birga/model.py).

All figures are after the one-time production trim at 27 C and 1.2 V, simulated (ngspice 45, IHP
SG13G2 kit 0.3.0); nothing here is measured on silicon.

## 1. What it is

Birga is the first stage of a wideband spectrum-sensing receiver: a differential low-noise amplifier
from 0.1 to 1.5 GHz with 16 dB of differential voltage gain at 1 GHz after trim, with no inductor.
Its input is a capacitor cross-coupled common-gate NMOS pair (passive gm-boost: each pad drives the
opposite M1's gate through Cc), with a PMOS common-source boost stacked on it (active gm-boost,
driven from the opposite pad through Cac), both carrying one current (complementary current reuse).
A constant-gm bias with a 4-bit trim of the core current, and source followers for a 0.5 pF load,
complete it. A pin en powers it down; a wake-up detector on the outputs raises a pin wake for a strong
tone at the input (section 11).

| | |
|---|---|
| process | IHP SG13G2, sg13_lv RF MOS, rppd, cap_cmim |
| band | 0.1 to 1.5 GHz, 100 ohm differential |
| supply | 1.08 to 1.32 V, one rail |
| temperature | -40 to 125 C |
| gain at 1 GHz | 16 dB differential voltage gain (vout / vpad) after trim; 14.81 to 16.62 dB over the five corners (extracted) |
| gain over the band | 12.92 to 18.78 dB from 0.1 to 1.5 GHz over the five corners (extracted): not flat, see section 5 |
| supply current | 5.35 mA at tt, 1.2 V, 27 C (extracted), of which the reference (15 copies, two branches of 15 x 13.9 uA) 0.42 mA and the wake-up detector 27 uA; 0.043 uA with en = 0, settled (section 11) |
| drawn core | 159.8 x 78.2 um (0.0125 mm2); the bias block, the buffer and the wake-up detector are not drawn yet |

## 2. Pins

| pin | direction | level | note |
|---|---|---|---|
| inp, inn | in | DC 0.37 V at tt (extracted, 0.371 V), set by the circuit | the pads, DC-coupled to the common-gate sources: the off-chip balun or DC block must not ground them; 100 ohm differential match |
| outp, outn | out | DC 0.59 V at tt (model bench's buffer block) | source followers, specified into 0.5 pF each (the next mixer stage) |
| trim3..trim0 | in | static CMOS, 1 = vdd | trim code, trim3 the MSB; set once at production test |
| en | in | static CMOS, 1 = vdd | 1 = on; 0 = power-down (section 11) |
| wake | out | CMOS, 0 or vdd | the wake-up detector: high while a strong 1 GHz tone is at the input, low for a weak one and while en = 0 (section 11) |
| vdd | supply | 1.08 to 1.32 V | |
| vss | ground | 0 V | |

An xschem symbol, design/xschem/birga.sym, netlists to `x... inp inn outp outn trim3 trim2 trim1
trim0 en wake vdd vss birga`; include design/spice/birga.spice (and its leaf netlists) in the deck.

## 3. Block diagram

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

## 4. The specification's rows at every corner

Corners: tt (1.2 V, 27 C, typical passives); ss_hot (ss, 1.08 V, 125 C, high-resistance passives);
ss_cold (ss, 1.08 V, -40 C, high); ff_cold (ff, 1.32 V, -40 C, low); ff_hot (ff, 1.08 V, 125 C,
high). Run: `signoff run signoff/birga.toml` in the clean-clone CI run of f7803e0 (2026-12-24, 18:50
to 19:02 UTC; SIGNOFF PASS):

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | view | state |
|---|---|---|---|---|---|---|---|---|
| function at tt alone: gain from power-up, 1 GHz tone | 14.5 to 17.5 dB | 16.0249 |  |  |  |  | extracted core | met |
| function: gain from power-up, 1 GHz tone | 14.5 to 17.5 dB | 16.0249 | 14.8030 | 15.6164 | 16.6185 | 14.7613 | extracted core | met |
| S11, worst 0.1 to 1.5 GHz | <= -10 dB | -13.5047 | -11.9934 | -14.1473 | -14.1867 | -11.1121 | extracted core | met |
| gain at 1 GHz (.ac) | 14.5 to 17.5 dB | 16.0565 | 14.9720 | 16.0002 | 16.6221 | 14.8102 | extracted core | met |
| noise figure at 1 GHz | <= 5 dB | 4.1152 | 4.8373 | 3.5226 | 3.6012 | 4.7941 | extracted core | met |
| IIP3, 1.00 and 1.05 GHz | >= -12 dBm | -4.7495 | -6.4123 | -6.0574 | -4.6595 | -7.6757 | schematic core, wire loads | met |
| start-up: settled after a 10 us ramp | <= 1 us | 0.05739 | 0.12142 | 0.26113 | 0.02637 | 0.06196 | extracted core | met |
| supply current, 1.2 V, 27 C | <= 6 mA | 5.3507 |  |  |  |  | extracted core | met |
| smallest K, 10 MHz to 10 GHz | >= 1 | 71.6665 | 61.497 | 82.4687 | 83.1998 | 49.4549 | extracted core | met |
| model against transistors, gain at 1 GHz | <= 0.5 dB | 0.0093 | 0.0029 | 0.0245 | 0.0079 | 0.0049 | model vs extracted | met |
| noise figure at tt (stretch) | <= 3.5 dB (stretch) | 4.1152 |  |  |  |  | extracted core | unmet (stretch) |

Under mismatch (same run, tt, 10 fixed seeds, each sample trimmed as a die is, every matched copy of
the bias block its own instance): gain 15.89 to 16.11 dB (gain_mismatch, met), start-up 0.052 to
0.063 us (startup_mismatch, met), CMRR at 1 GHz 62.9 to 75.9 dB (stretch, met).

The project's own rows (`signoff run signoff/birga-cases.toml`, same CI run, 18:20 to 18:50 UTC,
extracted unless named): the active boost carries 0.42 to 0.46 of M1's current; every MOS of core,
bias and buffer that carries current keeps at least 0.057 V over its Vdsat; the picked code lies
within 0.06 dB of 16 dB at 27 C; the start-up device lets go (its current after settling at most
1.3e-11 of the reference) and a start-up held on is caught; with each drawn RF array one kit
instance the noise figure at 1 GHz is 4.93 dB at ss_hot and 4.92 dB at ff_hot (nf_array, schematic
core with the drawn core's wire loads); under mismatch at tt NF stays at or under 4.14 dB and S11 at
or under -13.39 dB, at ss_cold the start-up at or under 0.27 us and the trim within 0.11 dB; at the
hot corners under mismatch the trim stays within 0.12 dB and the gain at or over 14.65 dB on all 20
samples (gain_mismatch_hot, met). The power-down and detector rows are in section 11. The run ends
SIGNOFF OPEN: every failing item is listed in signoff/pending with its figure.

What is not met (signoff/pending): the band rows (section 5); the enable time at three corners
(section 11); the noise figure at tt against the 3.5 dB stretch row; the plan's budgets (4.8 dB
NF, -13 dB S11, +/-1.0 dB drift after trim) and aims (-12 dB S11, 4.6 dB NF) at the hot corners,
though the limits hold; one planted fault (the buffer's gate-bias resistors at a tenth) is not
caught. At the crossings outside the five corners (make crossings on a clean clone, 2026-12-24 19:05 UTC,
doc/crossings.md) the buffer's sink keeps 30 mV over Vdsat at ss, 1.08 V, 125 C with
low-resistance passives, the iip3 bench stops on its first step at ff, 1.08 V, 125 C with
low-resistance passives and at tt, 1.08 V, 125 C with high-resistance passives (no IIP3 figure
there), and the enable time misses where it misses at the corners; every other figure holds there,
the detector's included.

## 5. Gain, trim and current

Untrimmed (code 8) and trimmed gain at 1 GHz, and the trimmed gain over the band (extracted, same
run; bench ac reads the band on 25 MHz steps with both edges on the grid):

| | tt | ss_hot | ss_cold | ff_cold | ff_hot | spread |
|---|---|---|---|---|---|---|
| untrimmed, code 8 (dB) | 16.28 | 14.97 | 16.00 | 17.35 | 14.81 | 2.54 dB |
| trimmed, 1 GHz (dB) | 16.06 | 14.97 | 16.00 | 16.62 | 14.81 | 1.81 dB |
| code picked at 27 C, 1.2 V | 7 | 8 | 8 | 5 | 8 | |
| trimmed, 0.1 GHz (dB) | 18.02 | 17.16 | 18.78 | 18.30 | 16.66 | |
| trimmed, 1.5 GHz (dB) | 14.19 | 12.92 | 13.62 | 14.97 | 12.99 | |
| each drain's shunt C at 1 GHz (fF) | 276 | 287 | 284 | 267 | 292 | |
| drain pole (GHz) | 1.19 | 1.09 | 1.01 | 1.32 | 1.13 | |

**The gain is not flat across the band.** The project's rows gain_band (at least 14.5 dB) and
gain_band_max (at most 17.5 dB) over 0.1 to 1.5 GHz are unmet at every corner but ff_cold and the
two hot corners respectively: the drains' pole (each drain about 280 fF on about 470 ohm: R1 with the
core's output resistance) and the followers' pole on 0.5 pF put a rise of 1.7 to 2.7 dB under
1 GHz and a fall of 1.6 to 2.3 dB above it, and after the 27 C trim the hot dies lose about 1.1 dB
(M1's output conductance rises hot). Eight attempts on the pole and the drift are recorded in
doc/design-notes.md 50 to 53. A receiver that needs flat gain over the band must equalise about
4 to 6 dB after Birga.

The trim table at tt (gain in dB at 27 C and 1.2 V, extracted, bench ac of the same run; code 7
picked): 13.88, 14.27, 14.63, 14.96, 15.27, 15.55, 15.81, 16.06, 16.28, 16.49, 16.68, 16.86, 17.02,
17.17, 17.31, 17.43 for codes 0 to 15. The other corners' tables are in their bench ac logs
(build/signoff/birga-cases/spec/ac/CORNER/command.log). Codes 5 to 8 are picked at the corners; the
steps over each die's picked code +/- 3 run 0.19 to 0.31 dB.

**Trim procedure** (src/birga/trim.py): at 27 C and 1.2 V, read the pad and output amplitudes of a
1 GHz tone at codes 0 and 15, then halve the codes between the last two on either side of 16 dB
until they are neighbours (six readings; a die whose code 0 is not under 16 dB, whose code 15 is
under it, or whose readings do not rise with the code is read at all 16 codes); gain = 20 log(out /
pad) + the tester's load correction; among the codes up to the gain's peak (the lowest code of the
highest gain: past it M1 leaves saturation and the match is lost), pick the code closest to 16 dB, a
tie to the lower code; refuse the die if even that code is over 0.5 dB from 16 dB (also where only
codes past the peak reach 16 dB), or if a reading is missing or not positive. The reading is defined on 0.5 pF per output:
a tester reading into 50 ohm reads every code 2.79 to 2.80 dB low at tt (benches/blocks/tester_load.py,
schematic of the release, 2026-12-23 19:04 UTC; not rerun on this circuit) and passes that correction.

Supply current (extracted, the code each corner picks; bench ac of the same run): 5.35 mA at tt
(1.2 V), 5.15 mA at ss_hot, 3.92 mA at ss_cold (1.08 V), 5.88 mA at ff_cold (1.32 V), 5.59 mA at
ff_hot (1.08 V). Split by block at tt (`python -m birga.curves --part supply_tt` in make datasheet
on a clean clone, 2026-12-24 16:21 UTC, extracted core, code 7; src/birga/bench.py supply_split): core 2.05 mA (R1
and the M2 branches from vdd), buffer 2.59 mA (the two followers, untrimmed), bias block 0.69 mA
(the reference's 15 copies included), the detector 16 uA on its own supply (with the spare leg it
draws, 27 uA: row wake_current). The core takes 12 + code units of its DAC (2.75 uA each in the
bias block, mirrored).

## 6. The model

design/model/birga.va is the macro for a system simulation: the same twelve pins, two cascaded
two-ports in differential y parameters (the core from pads to drains, the buffer from drains to
outputs), each y = G + jwC; the core's y parameters, its input-referred noise (en, in and their
correlation at the pads) and the supply current follow the trim code through the core current;
a third-order term on each stage's transconductance. It is continuous-time only. Its equations are in
its header.

Its parameters come from block benches at each corner, in one ngspice session with the transistors
(src/birga/model.py): the core with its bias, loaded by a buffer, with 1 F couplings at pads and
drains (y parameters over 0.1 to 1.5 GHz at codes 0, 4, 8, 12, 15 and the picked one; noise at the
outputs with the pads shorted, open and on a noiseless 100 ohm); the buffer alone (y parameters);
the bias alone (current against code); HD3 at 100 MHz of the core and the buffer (schematic core).
The fit never sees the whole circuit's gain; the bench then runs the model and the whole circuit
side by side at the trimmed code.

Model against transistors at 1 GHz, at the trimmed code (the model bench as `make sweep` ran it on a
clean clone, doc/sweep.md, 2026-12-24 16:29 UTC; the CI run's model_gain row reads the same errors):

| corner | code | transistors (extracted) | model | model - transistors | S11 transistors / model | NF transistors / model |
|---|---|---|---|---|---|---|
| tt | 7 | 16.056 dB | 16.066 dB | +0.009 dB | -15.72 / -15.73 dB | 4.12 / 4.10 dB |
| ss_hot | 8 | 14.972 dB | 14.975 dB | +0.003 dB | -13.25 / -13.24 dB | 4.84 / 4.82 dB |
| ss_cold | 8 | 16.000 dB | 16.025 dB | +0.025 dB | -16.55 / -16.55 dB | 3.52 / 3.51 dB |
| ff_cold | 5 | 16.622 dB | 16.630 dB | +0.008 dB | -16.92 / -16.95 dB | 3.60 / 3.58 dB |
| ff_hot | 8 | 14.810 dB | 14.815 dB | +0.005 dB | -12.15 / -12.14 dB | 4.79 / 4.78 dB |

(S11 here is at 1 GHz only.) Over the band at the trimmed code the model's largest gain error is
0.035 to 0.063 dB (row model_band, at most 0.5 dB, the CI run's signoff/birga-cases.toml). The
buffer's block fixture carries the wake-up detector on its outputs, so the detector's load is in
the model's b22.

Two planted faults move the model's parameters (the CI run's signoff/birga-cases.toml). tests/faults/bias_rbp_tenth.patch (the
bias block's vbp unit resistor at a tenth of its length: the boost's current falls and the hot
dies lose gain though the 27 C trim still reads 16 dB) takes the model's gain at the trimmed code
to 12.35 dB at ff_hot: the row model_gain_limits fails, as its [[fault]] asks (caught).
tests/faults/buffer_rb_tenth.patch (the buffer's gate-bias resistors at a tenth of their length,
4 kohm for 40 kohm) moves the model's buffer input and noise: the model's NF at ss_hot reads 4.91 dB
against 4.82 dB, under the 5 dB limit, so no row fails and that fault is not caught; it is listed in
signoff/pending.

The full band at every code, at every corner (`make sweep`, doc/sweep.md, 2026-12-24 16:29 UTC):
the model agrees with the transistors at tt within 0.08 dB of gain over 0.1 to 1.5 GHz at codes
0, 6 and 15 and within 0.35 dB of NF (the model's noise is white; the transistors' rises toward
the band's edges). Below 0.1 GHz and above 1.5 GHz the model carries neither the coupling networks
nor the poles beyond its fit.

## 7. What the technique gives

From the study bench src/birga/technique.py (doc/technique.md; schematic, tt, at code 7 with every
bias current unchanged; make datasheet on a clean clone, 2026-12-24 16:34 UTC):

| variant | gain at 1 GHz | S11 worst in band | NF at 1 GHz |
|---|---|---|---|
| as built | 16.08 dB | -12.62 dB | 4.13 dB |
| active boost's drive removed (Cac to ground) | 15.41 dB (-0.68) | -14.29 dB | 4.54 dB (+0.41) |
| cross-coupling removed (Cc to ground) | 11.40 dB (-4.69) | -8.63 dB (fails the -10 dB row) | 5.74 dB (+1.61) |

The cross-coupling does most of the work: M1's gate swings 0.93 of the opposite pad's, and the pad
conductance rises 1.80 times (the reference's (1 + A) gm1 with gmb1 unboosted predicts about 1.85).
The active boost adds 0.68 dB of gain and takes 0.41 dB off the noise figure; through Cac it also
adds 235 fF at each pad, which costs 1.66 dB of the worst S11. Without the cross-coupling even
code 15 reaches only 12.68 dB: the trim could not recover it.

## 8. Curves

| | |
|---|---|
| ![gain over the band](figures/gain.png) | ![noise figure](figures/nf.png) |
| gain against frequency at the trimmed code, every corner (extracted), with the band rows' window | noise figure against frequency, every corner (extracted), its 5 dB limit |
| ![S11](figures/s11.png) | ![gain at every code](figures/gain_codes.png) |
| S11 against frequency, every corner (extracted) | gain against frequency at every code (model, tt, from make sweep) with the transistors' points (extracted) |
| ![IIP3](figures/iip3.png) | ![start-up](figures/startup.png) |
| output and IM3 against input power, tt (schematic core with wire loads) | start-up from a 10 us supply ramp, tt (schematic core) |
| ![layout](core-layout.png) | ![wake time](figures/wake.png) |
| the drawn core, 159.8 x 78.2 um (design/layout/png.py) | the wake-up detector's wake time against port power at tt, ss_hot and ff_hot (leaves, make wakecurve) |

The curves are drawn by `make datasheet` (src/birga/curves.py runs them, src/birga/plots.py draws
them; each PNG names its source run in a footnote), run on a clean clone with an empty HOME on
2026-12-24 from 16:14 to 16:34 UTC: gain, S11 and NF at every corner (extracted core), start-up and
IIP3 at tt (schematic core), the gain at every code from the `make sweep` it ran first. The wake
curve is `make wakecurve` on the same clone (ending 16:49 UTC, schematic leaves). All are of this
circuit: the detector and the bias block as repaired.

## 9. Beside the reference design

The reference is "An inductorless differential wideband LNA with active and passive gm-boosting and
complementary current reuse for cognitive radio" (in Persian; title translated), section 4 and
tables 2 to 4: 0.18 um CMOS at 1.8 V, after layout, typical at 27 C. Its IIP3 was taken with tones
near 1.65 and 1.7 GHz, Birga's at 1.00 and 1.05 GHz; its corner tables give the maximum gain over the
band, Birga's are at 1 GHz. FoM = gain (linear, voltage) x IIP3 (mW) x bandwidth (GHz) / ((F - 1) x
power (mW)).

| | reference, TT 27 C | reference, worst FoM corner (FF, -40 C) | Birga, tt (extracted; IIP3 schematic) | Birga, worst FoM corner (ff_hot) |
|---|---|---|---|---|
| band | 0.05 to 1.7 GHz | | 0.1 to 1.5 GHz | |
| gain | 18.92 dB at 1 GHz (20.2 max) | 18.78 dB | 16.06 dB at 1 GHz (18.02 at 0.1 GHz, 14.19 at 1.5 GHz) | 14.81 dB (16.66 / 12.99) |
| NF | 3.46 dB at 1 GHz | 2.17 dB | 4.12 dB (4.36 worst in band) | 4.79 dB (5.11 worst in band) |
| IIP3 | -5.67 dBm | -14.6 dBm | -4.75 dBm | -7.68 dBm |
| supply, current, power | 1.8 V, 1.82 mA, 3.28 mW | 3.97 mW | 1.2 V, 5.35 mA, 6.42 mW (with the detector and the reference's 15 copies) | 1.08 V, 5.59 mA, 6.04 mW |
| area | 217 x 194 um (active) | | 159.8 x 78.2 um (core only) | |
| temperature | -40 to 85 C (tables) | | -40 to 125 C | |
| gain spread over corners | 10 to 21.3 dB, untrimmed | | 14.81 to 16.62 dB at 1 GHz trimmed (14.81 to 17.35 untrimmed) | |
| FoM | 0.99 | 0.19 | 0.29 | 0.11 |

The FoM takes Birga's gain and NF at 1 GHz and its band as 1.4 GHz, as for the reference; over its
band Birga's gain spans 12.92 to 18.78 dB at the five corners, where the reference's tables give
only the maximum. Birga's power now carries a power-down and a wake-up detector the reference has not. Birga gives up gain, noise figure and power against the reference at typical for
a trimmed 1 GHz gain that holds 16 dB within 1.2 dB over process, supply and -40 to 125 C, and an
IIP3 that stays at or above -7.7 dBm at every corner where the reference's falls to -14.6 dBm.

## 10. Integration notes

- **The pads are DC-coupled** to the common-gate sources (0.366 V at tt, extracted); an off-chip
  balun or coupling capacitor must not short them to ground or to each other at DC. The port in
  every bench is 100 ohm differential behind 1 nF DC blocks with 100 fF per pad.
- **The output load is 0.5 pF per side**, beside the wake-up detector's own 55 to 57 fF. Gain, S11 and
  the trim are specified into it; a heavier load lowers the gain (into 50 ohm, 2.80 dB at tt,
  schematic, first circuit) and must be corrected for at trim.
- **Trim once**, at 27 C and 1.2 V; the code is static on trim3..trim0. The gain then drifts about
  -1.2 dB at 125 C and 1.08 V (14.81 dB at ff_hot, within the 14.5 dB limit; under mismatch at the
  hot corners the trimmed gain reads 14.65 dB at the least, gain_mismatch_hot).
- **en** is static CMOS (1 = on). Tie it to vdd if the power-down is not used. After en rises allow
  1.3 us for the bias, 1.7 us for the pads and the supply current and 2.9 us for wake (worst
  corner, section 11).
- **wake** is a CMOS output for a low-speed input of the receiver's controller (a few fF); it is low
  while en = 0 and until its qualifier lets it go after en rises or the supply comes up. It tells a
  strong tone at the input (-25 dBm at the port, 1.5 dB or more over the trip at every corner) from
  a weak one (-40 dBm, 5.1 dB or more under it); it is not a calibrated power detector.
- **Gain and noise across the band** (section 5, figures gain.png and nf.png): at 0.1 GHz 1.7 to
  2.8 dB over the 1 GHz figure, at 1.5 GHz 1.6 to 2.4 dB under it; the noise figure passes 5 dB at
  1.5 GHz at the hot corners (5.17 dB at ss_hot) and holds 5 dB at 1 GHz at every corner.
- **Stability**: the smallest K from 10 MHz to 10 GHz is 49.5 (ff_hot, extracted); unconditionally
  stable in the simulated two-port.
- **The model** (design/model/birga.va) takes the same pins; give it the parameter card of the corner
  (model.params written by the model bench, or by make sweep under build/bench/model-CORNER/). With
  en = 0 it passes no signal and draws idd_off; it holds wake low (the detector is not modelled).

## 11. Modes: power-down and the wake-up detector

| mode | pins | supply current | timing | levels |
|---|---|---|---|---|
| on | en = 1 | 5.35 mA at tt (bench ac, extracted), the detector's 27.1 uA included | from en's rise the bias lines settle into 1% in 0.70 to 1.27 us (enable_settle, unmet at ss_cold, ss_hot and ff_hot); the pads and the supply current settle in 0.90 to 1.64 us (their DC blocks recharge) | pads 0.37 V, outputs 0.59 V at tt |
| power-down | en = 0 | settled (the operating point with en low): 0.043 uA at tt, 6.46 uA at ff_hot; the rows idd_off and idd_off_hot read 0.048 and 5.49 uA, averaged 1.5 to 2 us after en falls, which at ff_hot holds only while the pads' DC blocks keep their charge | en falling: every bias line at its off rail within tens of ns | pads near their on level while the DC blocks keep their charge (0.29 to 0.41 V 2 us after en falls), near 0 V from the off operating point; outputs held by the followers at 0.83 to 1.16 V; wake = 0, the comparator parked in its no-tone state |
| wake-up detector | en = 1; wake out | within the on current: 27.1 uA at tt (wake_current, the spare leg's 11 uA included) | wake valid 1.92 to 2.83 us after en rises and 3.9 to 10.9 us after a 10 us supply ramp starts (below); wake rises 0.08 to 0.21 us after a -25 dBm tone starts at the port (leaves, every corner), 0.097 us on the whole macro at tt | wake stays under 5.4e-6 of vdd over 3 us for -40 dBm (every corner, 10 seeds at ff_cold, and the whole macro at tt), and under 0.014 of vdd with no tone from en's rise and over a supply ramp |

Run: the clean-clone CI run of f7803e0, `signoff run signoff/birga-cases.toml` (rows idd_off,
idd_off_hot, enable_settle, wake_enable_quiet, wake_startup_quiet, wake_detect, wake_detect_margin,
wake_quiet, wake_quiet_margin, wake_quiet_mismatch, wake_noise, wake_current, wake_macro_detect,
wake_macro_quiet), 2026-12-24 18:20 to 18:50 UTC, extracted core with the bias, buffer and wake
blocks as schematics for the power-down, start-up and whole-macro rows; the leaf rows run the bias,
buffer and wake schematics with the buffer driven through the core's output impedance (500 ohm and
250 fF a side) at the amplitude the gain rows' floor (14.5 dB) gives for -25 dBm (-26 dBm for the
margin row) and their ceiling (17.5 dB) gives for -40 dBm (-39 dBm). The settled power-down
currents are the operating point with en low that bench powerdown prints beside its row figure, from
the clean-clone CI run of aa80898 (2026-12-25, same circuit, same row figures; the run of f7803e0
left no log here).

**Wake's valid time.** The detector's qualifier holds wake low after en rises and while the supply
comes up with en tied high; benches powerdown and startup print when it lets go (a reading beside
the rows, same run):

| | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| after en rises, us (enable_wake_ready_us) | 2.22 | 2.32 | 2.83 | 1.92 | 2.26 |
| bias lines settled after en, us (enable_settle) | 0.91 | 1.27 | 1.13 | 0.70 | 1.23 |
| from the start of a 10 us supply ramp, en tied high, us (startup_wake_ready_us) | 6.62 | 6.22 | 10.88 | 6.01 | 3.95 |
| bias settled after the ramp's end, us (startup settle) | 0.057 | 0.121 | 0.261 | 0.026 | 0.062 |

So wake tells a tone from 2.9 us after en rises, and from 0.9 us after the end of a 10 us supply
ramp with en tied high (worst corner, ss_cold); before that it is held low. Over the ramp, where the
qualifier lets go before the supply is up (3.9 us into the ramp at ff_hot), no tone raised wake over
0.014 of vdd (wake_startup_quiet). At the nine crossings it lets go 1.45 to 3.18 us after en and 3.2
to 10.2 us into the ramp (doc/crossings.md).

**Power-down.** en = 0 turns the bias block's reference off (vpg to vdd, vn to vss), gates the
start-up (Msp's gate at enb, vst held low), opens the vg chain's Rtop at vdd, takes vbs, vbb and vg
to vss and vbp to vdd, so that the core's sinks, M1, the boost and the buffer's sinks carry no
current; the detector holds its own nodes and wake low. Left ungated, the start-up would carry
96 uA between the off switches (the planted fault startup_ungated, caught by idd_off). After en
rises the start-up fires (its device carries 26 to 84 uA for a moment) and the reference is up in
about 0.1 us; vg, M1's gate bias, is the slowest line: from the off operating point the pads'
off-chip DC blocks recharge through M1 while M1's gates charge through Rg from Rtop, and the pads'
ramp reaches vg through Cc (doc/design-notes.md 67). An integrator who cycles en should allow
1.3 us (bias) or 1.7 us (pads and supply current, worst corner) before reading the LNA, and 2.9 us
before reading wake.

**Wake-up detector** (leaf wake, design/xschem/wake.sch). Two weak-inversion PMOS (30u/0.25u each)
take outp and outn through 0.49 pF, biased from a replica diode through 50 kohm: their summed current
rises with the tone's amplitude. A replica pair with threshold devices of 3/12 of the pair, all
biased from the bias block's spare leg, sets the threshold at 23 to 24% of the pair's current at
every corner, so it tracks the detector; their gates sit on gcm, the mean of the detectors' gates
(two equal 25 kohm resistors), so a common-mode move of the outputs (the pads' DC blocks recharging,
the bias starting) reaches the replica as it reaches the detectors, while the differential tone
leaves it. Both drive like loads of 60 kohm and 0.66 pF (40 ns); a PMOS comparator and a second
stage matched to its load (M5 as M3, so o2 swings rail to rail where the first stage balances)
decide, and the threshold falls to 2/12 while wake is high (hysteresis). With en low the
comparator is parked in its no-tone state (o2 at vss) and wake is low. A qualifier (rdyb) holds
wake low after en rises and while the supply comes up with en tied high: a detector-unit current
that starts with the bias's spare leg charges a 23u square capacitor, and wake follows the detector
once it has charged (section "Wake's valid time" below). The threshold over the rms noise at the
comparator's input is at least 116 (wake_noise, .noise: an estimate, devices are silent in
transient). Its input capacitance, 55 to 57 fF an output, is part of every gain row's load.

![wake time against port power](figures/wake.png)

The wake time against the available port power at tt, ss_hot and ff_hot (leaf deck
benches/blocks/wake_detect.sp scaled in amplitude, `make wakecurve` on a clean clone, 2026-12-24
16:15 to 16:49 UTC, schematic leaves, the gain rows' floor of 14.5 dB). The trip power (the lowest
port power that wakes within 2 us, bisected to 0.5 dB), at the gain rows' floor of 14.5 dB and
ceiling of 17.5 dB:

| corner | trip at 14.5 dB gain, dBm | trip at 17.5 dB gain, dBm |
|---|---|---|
| tt | -29.5 to -29 | -32.6 to -32.25 |
| ss_hot | -27.5 to -27 | -30.4 to -30 |
| ss_cold | -32.25 to -31.9 | -35.25 to -34.9 |
| ff_cold | -31.1 to -30.75 | -34.1 to -33.75 |
| ff_hot | -27 to -26.5 | -30 to -29.6 |

Every corner wakes at -25 dBm with at least 1.5 dB to spare (ff_hot, at the gain floor) and stays
quiet at -40 dBm with at least 5.1 dB to spare (ss_cold, at the gain ceiling).
