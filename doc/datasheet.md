# Birga: inductorless differential wideband LNA for IHP SG13G2

Datasheet of the hard macro `birga`. Every figure below says where it comes from:

- **extracted**: the core (pair and boost) as drawn (design/layout/core.tcl) and extracted by Magic
  with its capacitances, its 100 RF fingers each with the kit's RF model; the bias and buffer blocks
  as schematics. Run: `signoff run signoff/birga.toml` on 2026-12-23 (finished 18:03 UTC), unless another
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
| supply current | 4.93 mA at tt, 1.2 V, 27 C (extracted) |
| drawn core | 159.4 x 74.6 um (0.0119 mm2); the bias and buffer blocks are not drawn yet |

## 2. Pins

| pin | direction | level | note |
|---|---|---|---|
| inp, inn | in | DC 0.36 V at tt (extracted, 0.364 V), set by the circuit | the pads, DC-coupled to the common-gate sources: the off-chip balun or DC block must not ground them; 100 ohm differential match |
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
                   sinks 20 x 4.4u/0.5u over 25 ohm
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
| function at tt alone: gain from power-up, 1 GHz tone | 14.5 to 17.5 dB | 16.0967 |  |  |  |  | extracted core | met |
| function: gain from power-up, 1 GHz tone | 14.5 to 17.5 dB | 16.0967 | 14.9178 | 16.0012 | 16.6828 | 14.8632 | extracted core | met |
| S11, worst 0.1 to 1.5 GHz | <= -10 dB | -14.559 | -12.5768 | -14.8251 | -15.5593 | -11.7929 | extracted core | met |
| gain at 1 GHz (.ac) | 14.5 to 17.5 dB | 16.1156 | 15.0213 | 16.0286 | 16.6931 | 14.8876 | extracted core | met |
| noise figure at 1 GHz | <= 5 dB | 4.101 | 4.8253 | 3.506 | 3.5874 | 4.7815 | extracted core | met |
| IIP3, 1.00 and 1.05 GHz | >= -12 dBm | -4.2965 | -6.0669 | -5.3215 | -4.2343 | -7.2145 | schematic core | met |
| start-up: settled after a 10 us ramp | <= 1 us | 0.08638 | 0.13938 | 0.12871 | 0.05815 | 0.09812 | extracted core | met |
| supply current, 1.2 V, 27 C | <= 6 mA | 4.9331 |  |  |  |  | extracted core | met |
| smallest K, 10 MHz to 10 GHz | >= 1 | 61.1866 | 55.9525 | 58.0367 | 66.4855 | 47.4881 | extracted core | met |
| model against transistors, gain at 1 GHz | <= 0.5 dB | 0.0010 | 0.0152 | 0.0046 | 0.0035 | 0.0066 | model vs extracted | met |
| noise figure at tt (stretch) | <= 3.5 dB (stretch) | 4.101 |  |  |  |  | extracted core | unmet (stretch) |

Under mismatch (same run, tt, 10 fixed seeds, each sample trimmed as a die is): gain 15.90 to 16.12 dB (gain_mismatch, met), start-up 0.082 to 0.102 us (startup_mismatch, met), CMRR at 1 GHz 65.0 to 76.4 dB (stretch, met).

The project's own rows (`signoff run signoff/birga-cases.toml`, same day, finished 18:33 UTC,
extracted): the active boost carries 0.42 to 0.46 of M1's current; every MOS of core, bias and
buffer that carries current keeps at least 0.056 V over its Vdsat (the core sink at ss_hot); the
trim's picked code lies within 0.12 dB of 16 dB at 27 C; under mismatch S11 stays at or under
-14.3 dB and NF at or under 4.22 dB; the model's own gain, S11 and NF at the trimmed code meet the
limits at every corner. That run ends SIGNOFF OPEN: of its two planted model faults, the bias
block's vbp unit resistor at a tenth is caught (the model's gain at ff_hot 12.68 dB), and the
buffer's gate-bias resistors at a tenth are not (the model's NF at ss_hot 4.997 dB, under 5 dB);
the second is listed in signoff/pending.

What is not met is listed in signoff/pending, with its figure: the noise figure at tt is 4.10 dB
against the 3.5 dB stretch row; the plan's budgets (4.8 dB NF, -13 dB S11, +/-1.0 dB drift after
trim) and the aims (-12 dB S11, 4.6 dB NF) are missed at the hot corners though the limits hold;
at one crossing outside the five corners (ss, 1.08 V, 125 C, low-resistance passives) the buffer's
sink keeps 30 mV over Vdsat (doc/crossings.md).

**The noise figure across the band.** The row is judged at 1 GHz. Across the band (extracted, curves
of section 8, `python -m birga.curves` 2026-12-23 18:37 UTC) NF rises toward both edges: at tt 4.50 dB
at 0.1 GHz and 4.33 dB at 1.5 GHz; at ss_hot 5.09 and 5.14 dB, at ff_hot 5.05 and 5.08 dB, over 5 dB
outside about 0.12 to 1.17 GHz at ss_hot (0.12 to 1.30 GHz at ff_hot). A receiver planned on 5 dB
across the whole band at the hot corners should take these.

## 5. Gain, trim and current

Untrimmed (code 8) and trimmed gain at 1 GHz (extracted, same run):

| | tt | ss_hot | ss_cold | ff_cold | ff_hot | spread |
|---|---|---|---|---|---|---|
| untrimmed, code 8 (dB) | 16.34 | 15.02 | 16.03 | 17.43 | 14.89 | 2.54 dB |
| trimmed (dB) | 16.12 | 15.02 | 16.03 | 16.69 | 14.89 | 1.80 dB |
| code picked at 27 C, 1.2 V | 7 | 8 | 8 | 5 | 8 | |

The hot corners keep code 8 and drift after the 27 C trim: M1's output conductance rises hot
(doc/design-notes.md 30). The trim table (gain in dB at 27 C and 1.2 V, the corner's process and
passives, extracted; the picked code in brackets):

| corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt (7) | 13.92 | 14.31 | 14.67 | 15.01 | 15.32 | 15.60 | 15.87 | 16.12 | 16.34 | 16.56 | 16.75 | 16.93 | 17.10 | 17.25 | 17.39 | 17.51 |
| ss_hot, ss_cold (8) | 13.49 | 13.89 | 14.26 | 14.61 | 14.93 | 15.23 | 15.52 | 15.78 | 16.02 | 16.25 | 16.47 | 16.67 | 16.86 | 17.03 | 17.20 | 17.35 |
| ff_cold (5) | 14.48 | 14.86 | 15.20 | 15.52 | 15.81 | 16.08 | 16.32 | 16.54 | 16.75 | 16.93 | 17.10 | 17.24 | 17.37 | 17.49 | 17.58 | 17.65 |
| ff_hot (8) | 13.63 | 14.02 | 14.38 | 14.71 | 15.03 | 15.32 | 15.59 | 15.84 | 16.07 | 16.30 | 16.50 | 16.69 | 16.87 | 17.03 | 17.18 | 17.32 |

**Trim procedure** (src/birga/trim.py): at 27 C and 1.2 V, for each of the 16 codes, read the pad
and output amplitudes of a 1 GHz tone; gain = 20 log(out / pad) + the tester's load correction; pick
the code closest to 16 dB, a tie to the lower code; refuse the die if even that code is over 0.5 dB
from 16 dB, or if a reading is missing or not positive. The reading is defined on 0.5 pF per output:
a tester reading into 50 ohm reads every code 2.79 to 2.80 dB low at tt (benches/blocks/tester_load.py,
schematic, 2026-12-23 19:04 UTC) and passes that correction.

Supply current (extracted, the code each corner picks): 4.93 mA at tt (1.2 V), 4.74 mA at ss_hot,
3.61 mA at ss_cold (1.08 V), 5.42 mA at ff_cold (1.32 V), 5.16 mA at ff_hot (1.08 V). The core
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
| tt | 7 | 16.116 dB | 16.117 dB | +0.001 dB | -17.06 / -17.05 dB | 4.10 / 4.08 dB |
| ss_hot | 8 | 15.021 dB | 15.006 dB | -0.015 dB | -13.93 / -13.91 dB | 4.83 / 4.81 dB |
| ss_cold | 8 | 16.029 dB | 16.033 dB | +0.005 dB | -17.54 / -17.54 dB | 3.51 / 3.49 dB |
| ff_cold | 5 | 16.693 dB | 16.690 dB | -0.004 dB | -18.67 / -18.68 dB | 3.59 / 3.56 dB |
| ff_hot | 8 | 14.888 dB | 14.881 dB | -0.007 dB | -12.90 / -12.89 dB | 4.78 / 4.77 dB |

(The model bench's figures in the sign-off run, gain_model_db, gain_transistors_db and the S11
and NF pairs at 1 GHz; S11 here is at 1 GHz only.) Two planted faults move the model's parameters
(`signoff run signoff/birga-cases.toml`, 2026-12-23, finished 18:33 UTC). tests/faults/bias_rbp_tenth.patch
(the bias block's vbp unit resistor at a tenth of its length: the boost's current falls to 0.28 of
M1's, and the hot dies lose gain though the 27 C trim still reads 16 dB) moves the core's y
parameters, and the model's gain at the trimmed code falls to 12.68 dB at ff_hot: the row
model_gain_limits fails, as its [[fault]] asks (caught). tests/faults/buffer_rb_tenth.patch (the
buffer's gate-bias resistors at a tenth of their length) moves the model's buffer input and its
noise: the model's NF at ss_hot rises from 4.81 to 4.997 dB, under the 5 dB limit, so no row fails
and that fault is not caught; it is listed in signoff/pending (before the core sinks were
lengthened it read 5.10 dB and was caught, doc/design-notes.md 49).

The full band at every code, at every corner (`make sweep`, doc/sweep.md, 2026-12-23 18:50 UTC): the
model agrees with the transistors at tt within 0.06 dB of gain over 0.1 to 1.5 GHz at codes 0, 7 and
15, within 0.34 dB of S11 at codes 0 and 7 (3.3 dB at code 15, at 0.1 GHz, where S11 is under
-30 dB) and within 0.41 dB of NF (the model's noise is white; the transistors' rises toward the
band's edges). Below 0.1 GHz and above 1.5 GHz the model carries neither the coupling networks nor
the poles beyond its fit.

**The gain is not flat across the band.** At the picked code the gain falls from 18.10 dB at 0.1 GHz
to 16.12 dB at 1 GHz and 13.95 dB at 1.5 GHz at tt, and from 17.23 to 15.01 and 12.62 dB at ss_hot
(model; the transistors at tt agree within 0.06 dB; doc/sweep.md). The specification judges gain at
1 GHz only; a receiver that needs flat gain over the band must equalise 4 to 5 dB after Birga. The
cause is the drains' pole (R1 with the core's output resistance, on the buffer's input and the
devices' capacitance) and the followers' pole on 0.5 pF. It is listed in signoff/pending.

## 7. What the technique gives

From the study bench src/birga/technique.py (doc/technique.md; schematic, tt, at code 7 with every
bias current unchanged; run 2026-12-23 18:53 UTC):

| variant | gain at 1 GHz | S11 worst in band | NF at 1 GHz |
|---|---|---|---|
| as built | 16.08 dB | -13.45 dB | 4.13 dB |
| active boost's drive removed (Cac to ground) | 15.40 dB (-0.68) | -15.20 dB | 4.54 dB (+0.41) |
| cross-coupling removed (Cc to ground) | 11.37 dB (-4.70) | -8.79 dB (fails the -10 dB row) | 5.75 dB (+1.62) |

The cross-coupling does most of the work: M1's gate swings 0.94 of the opposite pad's, and the pad
conductance rises 1.80 times (the reference's (1 + A) gm1 with gmb1 unboosted predicts 1.86). The
active boost adds 0.68 dB of gain and takes 0.41 dB off the noise figure; through Cac it also adds
219 fF at each pad, which costs 1.75 dB of the worst S11. Without the cross-coupling even code 15
reaches only 12.69 dB: the trim could not recover it.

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
2026-12-23 18:37 to 18:39 UTC, start-up 18:39 UTC, IIP3 18:50 UTC, the gain curves from `make sweep`
(2026-12-23 18:50 UTC).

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
| gain | 18.92 dB at 1 GHz (20.2 max) | 18.78 dB | 16.12 dB | 14.89 dB |
| NF | 3.46 dB at 1 GHz | 2.17 dB | 4.10 dB | 4.78 dB |
| IIP3 | -5.67 dBm | -14.6 dBm | -4.30 dBm | -7.21 dBm |
| supply, current, power | 1.8 V, 1.82 mA, 3.28 mW | 3.97 mW | 1.2 V, 4.93 mA, 5.92 mW | 1.08 V, 5.16 mA, 5.57 mW |
| area | 217 x 194 um (active) | | 159.4 x 74.6 um (core only) | |
| temperature | -40 to 85 C (tables) | | -40 to 125 C | |
| gain spread over corners | 10 to 21.3 dB, untrimmed | | 14.89 to 16.69 dB trimmed (14.89 to 17.43 untrimmed) | |
| FoM | 0.99 | 0.19 | 0.36 | 0.13 |

Birga gives up gain, noise figure and power against the reference at typical for a trimmed gain
that holds 16 dB within 1.2 dB over process, supply and -40 to 125 C, and an IIP3 that stays
at or above -7.2 dBm at every corner where the reference's falls to -14.6 dBm.

## 10. Integration notes

- **The pads are DC-coupled** to the common-gate sources (0.364 V at tt, extracted); an off-chip balun or
  coupling capacitor must not short them to ground or to each other at DC. The port in every bench
  is 100 ohm differential behind 1 nF DC blocks with 100 fF per pad.
- **The output load is 0.5 pF per side.** Gain, S11 and the trim are specified into it; a heavier
  load lowers the gain (into 50 ohm, 2.80 dB at tt, schematic) and must be corrected for at trim.
- **Trim once**, at 27 C and 1.2 V; the code is static on trim3..trim0. The gain then drifts about
  -1.18 dB at 125 C and 1.08 V on a fast die (16.07 dB read at 27 C, 14.89 dB at ff_hot; still within
  the 14.5 dB limit).
- **Noise figure across the band**: see section 4; 5 dB holds at 1 GHz at every corner, not at the
  band's edges at 125 C.
- **Gain across the band**: see section 6; 2.0 to 2.2 dB above the 1 GHz figure at 0.1 GHz and 2.2 to
  2.4 dB under it at 1.5 GHz (tt and ss_hot, model).
- **Stability**: the smallest K from 10 MHz to 10 GHz is 47.5 (ff_hot, extracted); unconditionally
  stable in the simulated two-port.
- **The model** (design/model/birga.va) takes the same pins; give it the parameter card of the corner
  (model.params written by the model bench, or by make sweep under build/bench/model-CORNER/).
