# Birga: inductorless differential wideband LNA for IHP SG13G2

Datasheet of the hard macro `birga`. Every figure below says where it comes from:

- **extracted**: the core (pair and boost) as drawn (design/layout/core.tcl) and extracted by Magic
  with its capacitances, its 100 RF fingers each with the kit's RF model; the bias and buffer blocks
  as schematics. Run: `signoff run signoff/birga.toml` on 2026-12-23 (finished 13:43 UTC), unless another
  run is named.
- **schematic**: the leaf schematics of build/netlist, no extraction (the IIP3 row is judged on the
  core's schematic, as the specification asks).
- **model**: design/model/birga.va (OpenVAF), with parameters fitted at each corner from block
  benches on the extracted core (`python3 -m birga.bench model`, src/birga/model.py).

All figures are after the one-time production trim at 27 C and 1.2 V, simulated (ngspice 45, IHP
SG13G2 kit 0.3.0); nothing here is measured on silicon.

## 1. What it is

Birga is the first stage of a wideband spectrum-sensing receiver: a differential low-noise amplifier
from 0.1 to 1.5 GHz with 16 dB of differential voltage gain after trim, with no inductor. Its input is
a capacitor cross-coupled common-gate NMOS pair (passive gm-boost: each pad drives the opposite M1's
gate through Cc), with a PMOS common-source boost stacked on it (active gm-boost, driven from the
opposite pad through Cac), both carrying one current (complementary current reuse). A constant-gm
bias with a 4-bit trim of the core current, and source followers for a 0.5 pF load, complete it.

| | |
|---|---|
| process | IHP SG13G2, sg13_lv RF MOS, rppd, cap_cmim |
| band | 0.1 to 1.5 GHz, 100 ohm differential |
| supply | 1.08 to 1.32 V, one rail |
| temperature | -40 to 125 C |
| gain | 16 dB differential voltage gain (vout / vpad) after trim, 14.5 to 17.5 dB over every corner |
| supply current | 4.90 mA at tt, 1.2 V, 27 C (extracted) |
| drawn core | 159.4 x 74.6 um (0.0119 mm2); the bias and buffer blocks are not drawn yet |

## 2. Pins

| pin | direction | level | note |
|---|---|---|---|
| inp, inn | in | DC 0.36 V at tt (extracted), set by the circuit | the pads, DC-coupled to the common-gate sources: the off-chip balun or DC block must not ground them; 100 ohm differential match |
| outp, outn | out | DC 0.59 V at tt (model bench's buffer block) | source followers, specified into 0.5 pF each (the next mixer stage) |
| trim3..trim0 | in | static CMOS, 1 = vdd | trim code, trim3 the MSB; set once at production test |
| vdd | supply | 1.08 to 1.32 V | |
| vss | ground | 0 V | |

An xschem symbol, design/xschem/birga.sym, netlists to `x... inp inn outp outn trim3 trim2 trim1
trim0 vdd vss birga`; include design/spice/birga.spice (and its leaf netlists) in the deck.

## 3. Block diagram

```
          vdd ──┬──────────────────┬──────────────────────────────┬──────────────
                │  [ boost ] M2a/M2b RF PMOS CS, 22 x 2u/0.13u over 180 ohm,
                │   gate from the opposite pad via Cac 1 pF, DC from vbp via R2;
                │   0.45 of the branch current; Cn2 neutralises its Miller capacitance
                │                  │ dp, dn  (R1 645 ohm to vdd, in parallel)
  inp ─pad──┬───┴──[ pair ]────────┴── dp, dn ──[ buffer ]── outp, outn (0.5 pF each)
  inn ─pad──┘      M1a/M1b RF CG NMOS 12 x 6u/0.13u,    AC-coupled RF NMOS source
                   Cc 2.4 pF cross-coupling, Cn, Cx     followers, 1.3 mA each
                   neutralisation, gates at vg;
                   sinks 20 x 4u/0.3u over 25 ohm
                        ▲ vbs (trimmed)  ▲ vg (replica)  ▲ vbp (trimmed)   ▲ vbb (untrimmed)
  trim3..trim0 ──[ bias ]: cascoded constant-gm reference on rppd (K = 16), start-up,
                  4-bit binary trim of the core sinks and the boost (12 + code units), M1's gate
                  bias from a replica chain, spare leg for a wake-up detector
          vss ──────────────────────────────────────────────────────────────────────
```

## 4. The specification's rows at every corner

Corners: tt (1.2 V, 27 C, typical passives); ss_hot (ss, 1.08 V, 125 C, high-resistance passives);
ss_cold (ss, 1.08 V, -40 C, high); ff_cold (ff, 1.32 V, -40 C, low); ff_hot (ff, 1.08 V, 125 C,
high). Run: `signoff run signoff/birga.toml`, 2026-12-23; its verdict and the view of each row:

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | view | state |
|---|---|---|---|---|---|---|---|---|
| function at tt alone: gain from power-up, 1 GHz tone | 14.5 to 17.5 dB | 16.0117 |  |  |  |  | extracted core | met |
| function: gain from power-up, 1 GHz tone | 14.5 to 17.5 dB | 16.0117 | 14.8674 | 15.8199 | 16.6121 | 14.915 | extracted core | met |
| S11, worst 0.1 to 1.5 GHz | <= -10 dB | -14.7217 | -12.8134 | -14.7902 | -15.72 | -12.089 | extracted core | met |
| gain at 1 GHz (.ac) | 14.5 to 17.5 dB | 16.0296 | 14.9743 | 15.8492 | 16.6227 | 14.943 | extracted core | met |
| noise figure at 1 GHz | <= 5 dB | 4.2048 | 4.9453 | 3.5937 | 3.6622 | 4.8854 | extracted core | met |
| IIP3, 1.00 and 1.05 GHz | >= -12 dBm | -4.5489 | -5.913 | -5.7106 | -4.535 | -6.8322 | schematic core | met |
| start-up: settled after a 10 us ramp | <= 1 us | 0.08293 | 0.13149 | 0.12985 | 0.05587 | 0.09011 | extracted core | met |
| supply current, 1.2 V, 27 C | <= 6 mA | 4.8958 |  |  |  |  | extracted core | met |
| smallest K, 10 MHz to 10 GHz | >= 1 | 62.0313 | 57.4965 | 58.3181 | 66.8911 | 48.923 | extracted core | met |
| model against transistors, gain at 1 GHz | <= 0.5 dB | 0.0003 | 0.0123 | 0.0066 | 0.0032 | 0.0072 | model vs extracted | met |
| noise figure at tt (stretch) | <= 3.5 dB (stretch) | 4.2048 |  |  |  |  | extracted core | unmet (stretch) |

Under mismatch (same run, tt, 10 fixed seeds, each sample trimmed as a die is): gain 15.85 to 16.10 dB (gain_mismatch, met), start-up 0.078 to 0.100 us (startup_mismatch, met), CMRR at 1 GHz 59.6 to 73.9 dB (stretch, met).

The project's own rows (`signoff run signoff/birga-cases.toml`, same day, extracted): the active boost
carries 0.43 to 0.47 of M1's current; every MOS of core, bias and buffer that carries current keeps
at least 0.057 V over its Vdsat (bias Mr2 at ff_hot); the trim's picked code lies within 0.11 dB of
16 dB at 27 C; under mismatch S11 stays at or under -14.5 dB and NF at or under 4.33 dB; the model's
own gain, S11 and NF at the trimmed code meet the limits at every corner.

What is not met is listed in signoff/pending, with its figure: the noise figure at tt is 4.20 dB
against the 3.5 dB stretch row; the plan's budgets (4.8 dB NF, -13 dB S11, +/-1.0 dB drift after
trim) are missed at the hot corners though the limits hold; two crossings outside the five corners
(low-resistance passives, 1.08 V, 125 C) miss NF by up to 0.07 dB (docs/crossings.md).

**The noise figure across the band.** The row is judged at 1 GHz. Across the band (extracted, curves
of section 8) NF rises toward both edges: at tt 4.61 dB at 0.1 GHz and 4.43 dB at 1.5 GHz; at
ss_hot 5.21 and 5.25 dB, at ff_hot 5.16 and 5.18 dB, over 5 dB outside about 0.14 to 1.07 GHz at
ss_hot. A receiver planned on 5 dB across the whole band at the hot corners should take these.

## 5. Gain, trim and current

Untrimmed (code 8) and trimmed gain at 1 GHz (extracted, same run):

| | tt | ss_hot | ss_cold | ff_cold | ff_hot | spread |
|---|---|---|---|---|---|---|
| untrimmed, code 8 (dB) | 16.26 | 14.97 | 15.85 | 17.37 | 14.94 | 2.43 dB |
| trimmed (dB) | 16.03 | 14.97 | 15.85 | 16.62 | 14.94 | 1.68 dB |
| code picked at 27 C, 1.2 V | 7 | 8 | 8 | 5 | 8 | |

The hot corners keep code 8 and drift after the 27 C trim: M1's output conductance rises hot
(docs/design-notes.md 30). The trim table (gain in dB at 27 C and 1.2 V, the corner's process and
passives, extracted; the picked code in brackets):

| corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt (7) | 13.83 | 14.22 | 14.58 | 14.92 | 15.23 | 15.51 | 15.78 | 16.03 | 16.26 | 16.48 | 16.68 | 16.86 | 17.04 | 17.20 | 17.34 | 17.48 |
| ss_hot, ss_cold (8) | 13.34 | 13.75 | 14.12 | 14.47 | 14.79 | 15.09 | 15.38 | 15.64 | 15.89 | 16.12 | 16.34 | 16.55 | 16.74 | 16.92 | 17.09 | 17.25 |
| ff_cold (5) | 14.45 | 14.82 | 15.17 | 15.48 | 15.77 | 16.04 | 16.28 | 16.51 | 16.71 | 16.90 | 17.08 | 17.23 | 17.37 | 17.49 | 17.60 | 17.69 |
| ff_hot (8) | 13.59 | 13.98 | 14.34 | 14.67 | 14.98 | 15.26 | 15.53 | 15.79 | 16.02 | 16.24 | 16.45 | 16.64 | 16.82 | 16.99 | 17.15 | 17.29 |

**Trim procedure** (src/birga/trim.py): at 27 C and 1.2 V, for each of the 16 codes, read the pad
and output amplitudes of a 1 GHz tone; gain = 20 log(out / pad) + the tester's load correction; pick
the code closest to 16 dB, a tie to the lower code; refuse the die if even that code is over 0.5 dB
from 16 dB, or if a reading is missing or not positive. The reading is defined on 0.5 pF per output:
a tester reading into 50 ohm reads every code 2.80 dB low at tt (benches/blocks/tester_load.py,
schematic) and passes that correction.

Supply current (extracted, the code each corner picks): 4.90 mA at tt (1.2 V), 4.70 mA at ss_hot,
3.56 mA at ss_cold (1.08 V), 5.39 mA at ff_cold (1.32 V), 5.14 mA at ff_hot (1.08 V). The core
takes 12 + code units of its DAC (2.75 uA each in the bias block, mirrored), about 2.3 mA at code 8;
the two followers 1.3 mA each, untrimmed.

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
| tt | 7 | 16.030 dB | 16.029 dB | -0.000 dB | -17.25 / -17.25 dB | 4.20 / 4.19 dB |
| ss_hot | 8 | 14.974 dB | 14.962 dB | -0.012 dB | -14.21 / -14.19 dB | 4.95 / 4.93 dB |
| ss_cold | 8 | 15.849 dB | 15.856 dB | +0.007 dB | -17.45 / -17.44 dB | 3.59 / 3.58 dB |
| ff_cold | 5 | 16.623 dB | 16.619 dB | -0.003 dB | -18.87 / -18.88 dB | 3.66 / 3.64 dB |
| ff_hot | 8 | 14.943 dB | 14.936 dB | -0.007 dB | -13.27 / -13.27 dB | 4.89 / 4.87 dB |

(The signed errors are from `make sweep`'s model benches, 2026-12-23 13:27 UTC, on the same cells;
the sign-off run's model_gain row read 0.0003, 0.0123, 0.0066, 0.0032 and 0.0072 dB. S11 here is at
1 GHz only.) The planted fault tests/faults/buffer_rb_tenth.patch (the buffer's gate-bias
resistors at a tenth of their length) moves the model's buffer input and its noise: the model then
reads NF 5.10 dB at ss_hot and 5.08 dB at ff_hot (the transistors 5.09 and 5.07 dB), and the row
model_nf of `signoff run signoff/birga-cases.toml` fails, as its [[fault]] asks (caught,
2026-12-23). With that fault the model's gain misses the transistors by 0.22 to 0.39 dB: its
buffer-input admittance is no longer G + jwC over the band.

The full band at every code, at every corner (`make sweep`, docs/sweep.md): the model agrees with the transistors at tt within
0.06 dB of gain over 0.1 to 1.5 GHz at codes 0, 7 and 15, within 0.4 dB of S11 at codes 0 and 7 (2.9
dB at code 15, at 0.1 GHz, where S11 is under -20 dB) and within 0.42 dB of NF (the model's noise is
white; the transistors' rises toward the band's edges). Below 0.1 GHz and above 1.5 GHz the model
carries neither the coupling networks nor the poles beyond its fit.

**The gain is not flat across the band.** At the picked code the gain falls from 18.02 dB at 0.1 GHz
to 16.03 dB at 1 GHz and 13.85 dB at 1.5 GHz at tt, and from 17.22 to 14.96 and 12.55 dB at ss_hot
(model; the transistors at tt agree within 0.06 dB; docs/sweep.md). The specification judges gain at
1 GHz only; a receiver that needs flat gain over the band must equalise 4 to 5 dB after Birga. The
cause is the drains' pole (R1 with the core's output resistance, on the buffer's input and the
devices' capacitance) and the followers' pole on 0.5 pF. It is listed in signoff/pending.

## 7. What the technique gives

From the study bench src/birga/technique.py (docs/technique.md; schematic, tt, at code 7 with every
bias current unchanged; run 2026-12-23 12:28 UTC):

| variant | gain at 1 GHz | S11 worst in band | NF at 1 GHz |
|---|---|---|---|
| as built | 15.99 dB | -13.62 dB | 4.23 dB |
| active boost's drive removed (Cac to ground) | 15.31 dB (-0.68) | -15.40 dB | 4.65 dB (+0.41) |
| cross-coupling removed (Cc to ground) | 11.29 dB (-4.70) | -8.88 dB (fails the -10 dB row) | 5.87 dB (+1.63) |

The cross-coupling does most of the work: M1's gate swings 0.94 of the opposite pad's, and the pad
conductance rises 1.79 times (the reference's (1 + A) gm1 with gmb1 unboosted predicts 1.86). The
active boost adds 0.68 dB of gain and takes 0.41 dB off the noise figure; through Cac it also adds
218 fF at each pad, which costs 1.8 dB of the worst S11. Without the cross-coupling even code 15
reaches only 12.65 dB: the trim could not recover it.

## 8. Curves

| | |
|---|---|
| ![gain at every code](figures/gain_codes.png) | ![S11](figures/s11.png) |
| gain against frequency at every code (model, tt, from make sweep) with the transistors' points (extracted) | S11 against frequency, tt and ff_hot (extracted) |
| ![noise figure](figures/nf.png) | ![IIP3](figures/iip3.png) |
| noise figure against frequency, tt and ss_hot (extracted) | output and IM3 against input power, tt (schematic core) |
| ![start-up](figures/startup.png) | ![layout](core-layout.png) |
| start-up from a 10 us supply ramp, tt (schematic core) | the drawn core, 159.4 x 74.6 um (design/layout/png.py) |

The curves are drawn by `make datasheet` (src/birga/curves.py runs them, src/birga/plots.py draws
them; each PNG names its source run in a footnote): S11 and NF from `python -m birga.curves` on
2026-12-23 12:39 to 12:40 UTC, IIP3 and start-up 12:50 to 12:51 UTC, the gain curves from
`make sweep` (2026-12-23 13:27 UTC).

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
| gain | 18.92 dB at 1 GHz (20.2 max) | 18.78 dB | 16.03 dB | 14.94 dB |
| NF | 3.46 dB at 1 GHz | 2.17 dB | 4.20 dB | 4.89 dB |
| IIP3 | -5.67 dBm | -14.6 dBm | -4.55 dBm | -6.83 dBm |
| supply, current, power | 1.8 V, 1.82 mA, 3.28 mW | 3.97 mW | 1.2 V, 4.90 mA, 5.88 mW | 1.08 V, 5.14 mA, 5.56 mW |
| area | 217 x 194 um (active) | | 159.4 x 74.6 um (core only) | |
| temperature | -40 to 85 C (tables) | | -40 to 125 C | |
| gain spread over corners | 10 to 21.3 dB, untrimmed | | 14.94 to 16.62 dB trimmed (14.94 to 17.37 untrimmed) | |
| FoM | 0.99 | 0.19 | 0.32 | 0.14 |

Birga gives up gain, noise figure and power against the reference at typical for a trimmed gain
that holds 16 dB within 1.1 dB over process, supply and -40 to 125 C, and an IIP3 that stays
above -7 dBm at every corner where the reference's falls to -14.6 dBm.

## 10. Integration notes

- **The pads are DC-coupled** to the common-gate sources (0.36 V at tt); an off-chip balun or
  coupling capacitor must not short them to ground or to each other at DC. The port in every bench
  is 100 ohm differential behind 1 nF DC blocks with 100 fF per pad.
- **The output load is 0.5 pF per side.** Gain, S11 and the trim are specified into it; a heavier
  load lowers the gain (into 50 ohm, 2.80 dB at tt, schematic) and must be corrected for at trim.
- **Trim once**, at 27 C and 1.2 V; the code is static on trim3..trim0. The gain then drifts about
  -1.06 dB at 125 C and 1.08 V on a fast die (still within the 14.5 dB limit).
- **Noise figure across the band**: see section 4; 5 dB holds at 1 GHz at every corner, not at the
  band's edges at 125 C.
- **Gain across the band**: see section 6; about 2 dB above the 1 GHz figure at 0.1 GHz and 2.2 to
  2.4 dB under it at 1.5 GHz.
- **Stability**: the smallest K from 10 MHz to 10 GHz is 48.9 (ff_hot, extracted); unconditionally
  stable in the simulated two-port.
- **The model** (design/model/birga.va) takes the same pins; give it the parameter card of the corner
  (model.params written by the model bench, or by make sweep under build/bench/model-CORNER/).
