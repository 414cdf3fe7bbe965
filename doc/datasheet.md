# Birga: inductorless differential wideband LNA for IHP SG13G2

Datasheet of the hard macro `birga`. Every figure below says where it comes from:

- **extracted**: the core (pair and boost) as drawn (design/layout/core.tcl) and extracted by Magic
  with its capacitances, its RF fingers each with the kit's RF model; the bias and buffer blocks as
  schematics. Run: `signoff run` of signoff/birga.toml and signoff/birga-cases.toml (`make signoff`)
  on 2026-12-24, 00:08 to 00:36 UTC, unless another run is named.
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
complete it.

| | |
|---|---|
| process | IHP SG13G2, sg13_lv RF MOS, rppd, cap_cmim |
| band | 0.1 to 1.5 GHz, 100 ohm differential |
| supply | 1.08 to 1.32 V, one rail |
| temperature | -40 to 125 C |
| gain at 1 GHz | 16 dB differential voltage gain (vout / vpad) after trim; 14.77 to 16.67 dB over the five corners (extracted) |
| gain over the band | 12.96 to 18.81 dB from 0.1 to 1.5 GHz over the five corners (extracted): not flat, see section 5 |
| supply current | 4.83 mA at tt, 1.2 V, 27 C (extracted): core 1.95, buffer 2.59, bias 0.28 mA |
| drawn core | 159.8 x 78.2 um (0.0125 mm2); the bias and buffer blocks are not drawn yet |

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
  trim3..trim0, en ──[ bias ]: cascoded constant-gm reference on rppd (K = 16), 16 copies, start-up
                  gated by en, 4-bit binary trim of the core sinks and the boost (12 + code units),
                  M1's gate bias from a replica chain (opened at vdd by en), the detector's spare
                  leg; with en = 0 every line to its off rail
          vss ──────────────────────────────────────────────────────────────────────
```

## 4. The specification's rows at every corner

Corners: tt (1.2 V, 27 C, typical passives); ss_hot (ss, 1.08 V, 125 C, high-resistance passives);
ss_cold (ss, 1.08 V, -40 C, high); ff_cold (ff, 1.32 V, -40 C, low); ff_hot (ff, 1.08 V, 125 C,
high). Run: `signoff run signoff/birga.toml`, 2026-12-24 (SIGNOFF PASS):

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | view | state |
|---|---|---|---|---|---|---|---|---|
| function at tt alone: gain from power-up, 1 GHz tone | 14.5 to 17.5 dB | 15.8071 |  |  |  |  | extracted core | met |
| function: gain from power-up, 1 GHz tone | 14.5 to 17.5 dB | 15.8071 | 14.8925 | 16.2591 | 16.6725 | 14.6898 | extracted core | met |
| S11, worst 0.1 to 1.5 GHz | <= -10 dB | -13.512 | -11.9989 | -14.1577 | -14.2004 | -11.2552 | extracted core | met |
| gain at 1 GHz (.ac) | 14.5 to 17.5 dB | 15.8785 | 15.052 | 16.0835 | 16.6747 | 14.7713 | extracted core | met |
| noise figure at 1 GHz | <= 5 dB | 4.1512 | 4.8361 | 3.5217 | 3.6006 | 4.822 | extracted core | met |
| IIP3, 1.00 and 1.05 GHz | >= -12 dBm | -4.5796 | -6.2686 | -5.4678 | -4.4699 | -7.146 | schematic core, wire loads | met |
| start-up: settled after a 10 us ramp | <= 1 us | 0.09785 | 0.15532 | 0.0 | 0.06395 | 0.10994 | extracted core | met |
| supply current, 1.2 V, 27 C | <= 6 mA | 4.8306 |  |  |  |  | extracted core | met |
| smallest K, 10 MHz to 10 GHz | >= 1 | 73.2576 | 61.2635 | 82.1522 | 82.916 | 51.7317 | extracted core | met |
| model against transistors, gain at 1 GHz | <= 0.5 dB | 0.012 | 0.0033 | 0.0239 | 0.0079 | 0.0373 | model vs extracted | met |
| noise figure at tt (stretch) | <= 3.5 dB (stretch) | 4.1512 |  |  |  |  | extracted core | unmet (stretch) |

Under mismatch (same run, tt, 10 fixed seeds, each sample trimmed as a die is): gain 15.92 to
16.12 dB (gain_mismatch, met), start-up 0.079 to 0.112 us (startup_mismatch, met), CMRR at 1 GHz
57.9 to 73.1 dB (stretch, met). At ss_cold the bias settles within the ramp (0.0 us after its end).

The project's own rows (`signoff run signoff/birga-cases.toml`, same run, extracted unless named):
the active boost carries 0.42 to 0.46 of M1's current; every MOS of core, bias and buffer that
carries current keeps at least 0.057 V over its Vdsat; the picked code lies within 0.12 dB of 16 dB
at 27 C; the start-up device lets go (its current after settling at most 2e-10 of the reference)
and a start-up held on is caught at every corner; with each drawn RF array one kit instance the
noise figure at 1 GHz is 4.96 dB at ss_hot and 4.92 dB at ff_hot (nf_array, schematic core with the
drawn core's wire loads); under mismatch NF stays at or under 4.23 dB, and at ss_cold the start-up
at or under 0.29 us and the trim within 0.27 dB; one tt sample's S11 reads -9.15 dB (below). The
run ends SIGNOFF OPEN: every failing item is listed in signoff/pending with its figure.

What is not met (signoff/pending): the band rows (section 5); the S11 of one mismatch sample whose
reference current is so far up that its gain peaks at code 9 and the trim's closest code, 15,
leaves M1 under Vdsat (R23, the reference is sized in the next step); the noise figure at tt against
the 3.5 dB stretch row; the plan's budgets (4.8 dB NF, -13 dB S11, +/-1.0 dB drift after trim) and
aims (-12 dB S11, 4.6 dB NF) at the hot corners, though the limits hold. At the crossings outside the
five corners (doc/crossings.md) the buffer's sink keeps 30 mV over Vdsat at ss, 1.08 V, 125 C with
low-resistance passives, and the iip3 bench stopped on its first step at ff, 1.32 V, 125 C.

## 5. Gain, trim and current

Untrimmed (code 8) and trimmed gain at 1 GHz, and the trimmed gain over the band (extracted, same
run; bench ac reads the band on 25 MHz steps with both edges on the grid):

| | tt | ss_hot | ss_cold | ff_cold | ff_hot | spread |
|---|---|---|---|---|---|---|
| untrimmed, code 8 (dB) | 16.35 | 15.05 | 16.08 | 17.40 | 14.88 | 2.52 dB |
| trimmed, 1 GHz (dB) | 15.88 | 15.05 | 16.08 | 16.67 | 14.77 | 1.90 dB |
| code picked at 27 C, 1.2 V | 6 | 8 | 8 | 5 | 7 | |
| trimmed, 0.1 GHz (dB) | 17.83 | 17.19 | 18.81 | 18.33 | 16.66 | |
| trimmed, 1.5 GHz (dB) | 14.04 | 13.06 | 13.77 | 15.07 | 12.96 | |
| each drain's shunt C at 1 GHz (fF) | 276 | 287 | 283 | 267 | 291 | |
| drain pole (GHz) | 1.19 | 1.09 | 1.01 | 1.33 | 1.12 | |

**The gain is not flat across the band.** The project's rows gain_band (at least 14.5 dB) and
gain_band_max (at most 17.5 dB) over 0.1 to 1.5 GHz are unmet at every corner but ff_cold and the
two hot corners respectively: the drains' pole (each drain about 280 fF on about 470 ohm: R1 with the
core's output resistance) and the followers' pole on 0.5 pF put a rise of 1.7 to 2.7 dB under
1 GHz and a fall of 1.6 to 2.3 dB above it, and after the 27 C trim the hot dies lose about 1.1 dB
(M1's output conductance rises hot). Eight attempts on the pole and the drift are recorded in
doc/design-notes.md 50 to 53. A receiver that needs flat gain over the band must equalise about
4 to 6 dB after Birga.

The trim table (gain in dB at 27 C and 1.2 V, the corner's process and passives, extracted; the
picked code in brackets):

| corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt (6) | 13.95 | 14.34 | 14.69 | 15.03 | 15.33 | 15.62 | 15.88 | 16.12 | 16.35 | 16.56 | 16.75 | 16.93 | 17.09 | 17.24 | 17.37 | 17.49 |
| ss_hot, ss_cold (8) | 13.56 | 13.96 | 14.33 | 14.68 | 15.00 | 15.30 | 15.57 | 15.83 | 16.08 | 16.30 | 16.51 | 16.71 | 16.90 | 17.07 | 17.23 | 17.38 |
| ff_cold (5) | 14.47 | 14.84 | 15.19 | 15.50 | 15.79 | 16.05 | 16.29 | 16.51 | 16.71 | 16.89 | 17.05 | 17.19 | 17.31 | 17.42 | 17.51 | 17.57 |
| ff_hot (7) | 13.70 | 14.09 | 14.45 | 14.78 | 15.09 | 15.37 | 15.64 | 15.89 | 16.12 | 16.34 | 16.54 | 16.73 | 16.90 | 17.06 | 17.21 | 17.34 |

At tt codes 6 and 7 lie 0.122 dB either side of 16 dB; the tie goes to the lower code.

**Trim procedure** (src/birga/trim.py): at 27 C and 1.2 V, read the pad and output amplitudes of a
1 GHz tone at codes 0 and 15, then halve the codes between the last two on either side of 16 dB
until they are neighbours (six readings; a die whose readings are not monotonic is read at all 16
codes); gain = 20 log(out / pad) + the tester's load correction; pick the code closest to 16 dB, a
tie to the lower code; refuse the die if even that code is over 0.5 dB from 16 dB, or if a reading
is missing or not positive. The reading is defined on 0.5 pF per output:
a tester reading into 50 ohm reads every code 2.79 to 2.80 dB low at tt (benches/blocks/tester_load.py,
schematic of the release, 2026-12-23 19:04 UTC; not rerun on this circuit) and passes that correction.

Supply current (extracted, the code each corner picks; bench ac of the same run): 4.83 mA at tt
(1.2 V), 4.74 mA at ss_hot, 3.61 mA at ss_cold (1.08 V), 5.42 mA at ff_cold (1.32 V), 5.06 mA at
ff_hot (1.08 V). Split by block at tt (`python -m birga.curves --part supply_tt`, 2026-12-24
01:05 UTC, extracted, code 6; src/birga/bench.py supply_split): core 1.95 mA (R1 and the M2
branches from vdd), buffer 2.59 mA (the two followers, untrimmed), bias 0.28 mA. The core takes
12 + code units of its DAC (2.75 uA each in the bias block, mirrored).

## 6. The model

design/model/birga.va is the macro for a system simulation: the same ten pins, two cascaded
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

Model against transistors at 1 GHz, at the trimmed code (the model_gain row; run as section 4):

| corner | code | transistors (extracted) | model | model - transistors | S11 transistors / model | NF transistors / model |
|---|---|---|---|---|---|---|
| tt | 6 | 15.879 dB | 15.890 dB | +0.012 dB | -15.64 / -15.65 dB | 4.15 / 4.13 dB |
| ss_hot | 8 | 15.052 dB | 15.055 dB | +0.003 dB | -13.26 / -13.25 dB | 4.84 / 4.82 dB |
| ss_cold | 8 | 16.084 dB | 16.107 dB | +0.024 dB | -16.56 / -16.56 dB | 3.52 / 3.51 dB |
| ff_cold | 5 | 16.675 dB | 16.683 dB | +0.008 dB | -16.94 / -16.96 dB | 3.60 / 3.58 dB |
| ff_hot | 7 | 14.771 dB | 14.809 dB | +0.037 dB | -12.27 / -12.34 dB | 4.82 / 4.80 dB |

(S11 here is at 1 GHz only.) Over the band at the trimmed code the model's largest gain error is
0.041 to 0.063 dB (row model_band, at most 0.5 dB, signoff run signoff/birga-cases.toml).

Two planted faults move the model's parameters (same run). tests/faults/bias_rbp_tenth.patch (the
bias block's vbp unit resistor at a tenth of its length: the boost's current falls and the hot
dies lose gain though the 27 C trim still reads 16 dB) takes the model's gain at the trimmed code
to 13.49 dB at ff_hot: the row model_gain_limits fails, as its [[fault]] asks (caught).
tests/faults/buffer_rb_tenth.patch (the buffer's gate-bias resistors at a tenth of their length,
4 kohm for 40 kohm) moves the model's buffer input and noise: the model's NF at ss_hot reads 4.91 dB
against 4.82 dB, under the 5 dB limit, so no row fails and that fault is not caught; it is listed in
signoff/pending.

The full band at every code, at every corner (`make sweep`, doc/sweep.md, 2026-12-24 00:52 UTC):
the model agrees with the transistors at tt within 0.08 dB of gain over 0.1 to 1.5 GHz at codes
0, 6 and 15 and within 0.35 dB of NF (the model's noise is white; the transistors' rises toward
the band's edges). Below 0.1 GHz and above 1.5 GHz the model carries neither the coupling networks
nor the poles beyond its fit.

## 7. What the technique gives

From the study bench src/birga/technique.py (doc/technique.md; schematic, tt, at code 6 with every
bias current unchanged; run 2026-12-24 01:17 UTC):

| variant | gain at 1 GHz | S11 worst in band | NF at 1 GHz |
|---|---|---|---|
| as built | 15.91 dB | -12.75 dB | 4.16 dB |
| active boost's drive removed (Cac to ground) | 15.23 dB (-0.69) | -14.41 dB | 4.59 dB (+0.43) |
| cross-coupling removed (Cc to ground) | 11.23 dB (-4.68) | -8.39 dB (fails the -10 dB row) | 5.82 dB (+1.66) |

The cross-coupling does most of the work: M1's gate swings 0.93 of the opposite pad's, and the pad
conductance rises 1.80 times (the reference's (1 + A) gm1 with gmb1 unboosted predicts 1.85). The
active boost adds 0.69 dB of gain and takes 0.43 dB off the noise figure; through Cac it also adds
230 fF at each pad, which costs 1.66 dB of the worst S11. Without the cross-coupling even code 15
reaches only 12.75 dB: the trim could not recover it.

## 8. Curves

| | |
|---|---|
| ![gain over the band](figures/gain.png) | ![noise figure](figures/nf.png) |
| gain against frequency at the trimmed code, every corner (extracted), with the band rows' window | noise figure against frequency, every corner (extracted), its 5 dB limit |
| ![S11](figures/s11.png) | ![gain at every code](figures/gain_codes.png) |
| S11 against frequency, every corner (extracted) | gain against frequency at every code (model, tt, from make sweep) with the transistors' points (extracted) |
| ![IIP3](figures/iip3.png) | ![start-up](figures/startup.png) |
| output and IM3 against input power, tt (schematic core with wire loads) | start-up from a 10 us supply ramp, tt (schematic core) |
| ![layout](core-layout.png) | |
| the drawn core, 159.8 x 78.2 um (design/layout/png.py) | |

The curves are drawn by `make datasheet` (src/birga/curves.py runs them, src/birga/plots.py draws
them; each PNG names its source run in a footnote): gain, S11 and NF from `python -m birga.curves`
on 2026-12-24 (01:00 to 01:05 UTC), start-up and IIP3 the same day, the gain at every code from
`make sweep` (2026-12-24 00:52 UTC).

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
| gain | 18.92 dB at 1 GHz (20.2 max) | 18.78 dB | 15.88 dB at 1 GHz (17.83 at 0.1 GHz, 14.04 at 1.5 GHz) | 14.77 dB (16.66 / 12.96) |
| NF | 3.46 dB at 1 GHz | 2.17 dB | 4.15 dB (4.41 worst in band) | 4.82 dB (5.15 worst in band) |
| IIP3 | -5.67 dBm | -14.6 dBm | -4.58 dBm | -7.15 dBm |
| supply, current, power | 1.8 V, 1.82 mA, 3.28 mW | 3.97 mW | 1.2 V, 4.83 mA, 5.80 mW | 1.08 V, 5.06 mA, 5.46 mW |
| area | 217 x 194 um (active) | | 159.8 x 78.2 um (core only) | |
| temperature | -40 to 85 C (tables) | | -40 to 125 C | |
| gain spread over corners | 10 to 21.3 dB, untrimmed | | 14.77 to 16.67 dB at 1 GHz trimmed (14.88 to 17.40 untrimmed) | |
| FoM | 0.99 | 0.19 | 0.33 | 0.13 |

The FoM takes Birga's gain and NF at 1 GHz and its band as 1.4 GHz, as for the reference; over its
band Birga's gain spans 12.96 to 18.81 dB at the five corners, where the reference's tables give
only the maximum. Birga gives up gain, noise figure and power against the reference at typical for
a trimmed 1 GHz gain that holds 16 dB within 1.3 dB over process, supply and -40 to 125 C, and an
IIP3 that stays at or above -7.2 dBm at every corner where the reference's falls to -14.6 dBm.

## 10. Integration notes

- **The pads are DC-coupled** to the common-gate sources (0.371 V at tt, extracted); an off-chip
  balun or coupling capacitor must not short them to ground or to each other at DC. The port in
  every bench is 100 ohm differential behind 1 nF DC blocks with 100 fF per pad.
- **The output load is 0.5 pF per side.** Gain, S11 and the trim are specified into it; a heavier
  load lowers the gain (into 50 ohm, 2.80 dB at tt, schematic, first circuit) and must be corrected
  for at trim.
- **Trim once**, at 27 C and 1.2 V; the code is static on trim3..trim0. The gain then drifts about
  -1.1 dB at 125 C and 1.08 V (15.89 dB read at 27 C, 14.77 dB at ff_hot; within the 14.5 dB limit).
- **Gain and noise across the band** (section 5, figures gain.png and nf.png): at 0.1 GHz 1.7 to
  2.7 dB over the 1 GHz figure, at 1.5 GHz 1.6 to 2.3 dB under it; the noise figure passes 5 dB at
  1.5 GHz at the hot corners (5.17 dB at ss_hot) and holds 5 dB at 1 GHz at every corner.
- **Stability**: the smallest K from 10 MHz to 10 GHz is 51.7 (ff_hot, extracted); unconditionally
  stable in the simulated two-port.
- **The model** (design/model/birga.va) takes the same pins; give it the parameter card of the corner
  (model.params written by the model bench, or by make sweep under build/bench/model-CORNER/).

## 11. Modes: power-down and the wake-up detector

| mode | pins | supply current | timing | levels |
|---|---|---|---|---|
| on | en = 1 | 5.38 mA at tt (bench ac, extracted), the detector's 26.4 uA included | from en's rise the bias lines settle into 1% in 0.70 to 1.28 us (enable_settle, unmet at ss_cold, ss_hot and ff_hot); the pads and the supply current settle in 0.90 to 1.61 us (their DC blocks recharge) | pads 0.37 V, outputs 0.59 V at tt |
| power-down | en = 0 | 0.050 uA at tt, 5.6 uA at ff_hot (idd_off, idd_off_hot), averaged 1.5 to 2 us after en falls | en falling: every bias line at its off rail within tens of ns | pads near their on level while the DC blocks keep their charge (0.29 to 0.41 V 2 us after en falls), near 0 V from the off operating point; outputs held by the followers at 0.83 to 1.16 V; wake = 0 |
| wake-up detector | en = 1; wake out | within the on current: 26.4 uA at tt (wake_current, the spare leg's 11 uA included) | wake rises 0.04 to 0.15 us after a -25 dBm tone starts at the port (leaves, every corner), 0.041 us on the whole macro at tt | wake stays under 3e-5 of vdd over 3 us for -40 dBm (every corner, 10 seeds at ff_cold, and the whole macro at tt) |

Run: `signoff run signoff/birga-cases.toml` (rows idd_off, idd_off_hot, enable_settle, wake_detect,
wake_quiet, wake_quiet_mismatch, wake_noise, wake_current, wake_macro_detect, wake_macro_quiet),
2026-12-24, extracted core with the bias, buffer and wake blocks as schematics for the power-down
and whole-macro rows; the leaf rows run the bias, buffer and wake schematics with the buffer driven
through the core's output impedance (500 ohm and 250 fF a side) at the amplitude the gain rows'
floor (14.5 dB) gives for -25 dBm and their ceiling (17.5 dB) gives for -40 dBm.

**Power-down.** en = 0 turns the bias block's reference off (vpg to vdd, vn to vss), gates the
start-up (Msp's gate at enb, vst held low), opens the vg chain's Rtop at vdd, takes vbs, vbb and vg
to vss and vbp to vdd, so that the core's sinks, M1, the boost and the buffer's sinks carry no
current; the detector holds its own nodes and wake low. Left ungated, the start-up would carry
96 uA between the off switches (the planted fault startup_ungated, caught by idd_off). After en
rises the start-up fires (its device carries 22 to 51 uA for a moment) and the reference is up in
about 0.1 us; vg, M1's gate bias, is the slowest line: from the off operating point the pads'
off-chip DC blocks recharge through M1 while M1's gates charge through Rg from Rtop, and the pads'
ramp reaches vg through Cc (doc/design-notes.md 67). An integrator who cycles en should allow
1.3 us (bias) or 1.7 us (pads and supply current, worst corner) before reading the LNA.

**Wake-up detector** (leaf wake, design/xschem/wake.sch). Two weak-inversion PMOS (30u/0.25u each)
take outp and outn through 0.49 pF, biased from a replica diode through 50 kohm: their summed current
rises with the tone's amplitude (38 to 126% at 66.8 mV an output, 2.3 to 7.4% at 16.8 mV, leaves).
A replica pair with threshold devices of 3/12 of the pair, all biased from the bias block's spare
leg, sets the threshold at 23 to 24% of the pair's current at every corner, so it tracks the
detector; both drive like loads of 60 kohm and 0.66 pF (40 ns), a PMOS comparator and a second stage
decide, and the threshold falls to 2/12 while wake is high (hysteresis). The threshold over the rms
noise at the comparator's input is 116 to 148 (wake_noise, .noise: an estimate, devices are silent
in transient). Its input capacitance, 53 to 55 fF an output, is part of every gain row's load.

![wake time against port power](figures/wake.png)

The wake time against the available port power at tt and ss_hot (leaf deck
benches/blocks/wake_detect.sp scaled in amplitude, `make wakecurve`, schematic leaves): the trip
lies near -29 dBm at tt and -27.5 dBm at ss_hot, about 2 dB under the -25 dBm of the row.
