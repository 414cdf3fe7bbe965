"""The model bench: the Verilog-A model's parameters from block simulations, then model against transistors.

    python3 -m birga.bench model                   under signoff (cells core, bias, buffer)
    python3 -m birga.bench model --corner ss_hot   by hand (build/bench/model-ss_hot/)

In one ngspice session, at the corner, on the cells signoff hands over:

 1. the whole circuit in the port fixture is trimmed as production does (27 C, 1.2 V) and brought
    to the corner with the picked code; its gain at 1 GHz (vout / vpad) is read there. This is the
    figure the model is compared with, and nothing below reads it.
 2. Block benches, each block in its own fixture beside the whole circuit in the same deck, each with
    its own supply (an E source following vdd), and each bias input from a bias block of its own:
    - bias: the bias block alone, its supply current against code (printed; the model's currents
      come from the core and buffer blocks, which hold a bias block each);
    - buffer: the two followers with inputs and outputs behind 1 F to AC sources: its differential
      y parameters over the band;
    - core: pair and boost with their bias, loaded by their next stage (a buffer of its own on
      0.5 pF loads, behind 0 V sources that read its share of the drains' current); pads and drains
      each behind 1 F to an AC source, so the DC levels are the circuit's own: at 0, 4, 8, 12, 15 and the picked code, its
      differential y parameters over the band, the supply currents, and the noise at the outputs at
      1 GHz with three terminations at the pads (short, open, a noiseless 100 ohm): en, in and their
      correlation at the input of core and buffer.
 3. The fit (fit_parameters): each y = G + jwC by least squares over 0.1 to 1.5 GHz; the core's
    against the core current as ref (1 + k1 u + k2 u^2), u = I / I(code 8) - 1, by least squares
    over the codes run (0, 4, 8, 12, 15 and the picked one); en^2 and in^2 likewise; supply current
    and core current linear in the code.
 4. The third-order terms: HD3 of each stage at 100 MHz (its third harmonic still in the band), two
    drive levels 6 dB apart, on the core's schematic (the specification judges IIP3 on the schematic,
    and the drawn core's finger-by-finger transients are slow), in a second circuit of the session;
    the core loaded by its buffer, the buffer by 0.5 pF.
 5. OpenVAF compiles design/model/birga.va; the model runs in the same port fixture at the picked code.

It prints gain_error_db = |model - transistors| at 1 GHz (the row model_gain), both gains, the model's
S11 and NF at 1 GHz beside the transistors', and every fitted parameter with its fit residual; the
parameters are written to model.params in the run folder (read by make sweep).
"""

import math
import os
import subprocess
from pathlib import Path

import numpy as np

from . import bench, measure, trim
from .bench import BenchError, ROOT, F_TEST, Z0

VA = ROOT / "design" / "model" / "birga.va"
FIT_FREQS = np.linspace(0.1e9, 1.5e9, 15)       # the band, 100 MHz steps: the y parameters' fit grid
HD3_FREQ = 100e6                                # the third-order benches' tone
HD3_LEVELS_V = (0.02, 0.04)                     # differential peak drive of the core (pads); x 2: 6 dB
HD3_BUFFER_LEVELS_V = (0.2, 0.4)                # the buffer's drive at dp/dn: about the core's gain times the above
HD3_FLOOR_DBC = -70.0                           # what the transient resolves (reltol 1e-4); below it, a bound
OPEN_F = 1e-21                                  # a 1 F coupling capacitor altered to this is open
CODE_REF = 8                                    # the core's reference current is its current at code 8
NOISE_SOURCE_OHM = 100.0                        # the third termination: the port's resistance, noiseless


# ---------------------------------------------------------------------------------------------
# The block fixtures, added to the whole circuit's deck

BLOCK_LINES = """\
* ---- model bench: block fixtures (bench side). Each block has its own supply, following vdd.
* Three cores in one deck: the operating point starts from gmin stepping (noopiter), where the
* direct Newton start left dynamic gmin stepping failing on a die with the planted buffer fault.
.option noopiter
Ecb vdd_cb 0 vdd 0 1
Ebb vdd_bb 0 vdd 0 1
Ebo vdd_bo 0 vdd 0 1
* bias block alone
Xbo trim3 trim2 trim1 trim0 vdd_bo bo_vbs bo_vg bo_vbp bo_vbb vdd_bo vdd_bo vss bias
* core block (pair and boost) with its own bias block
Xcbbias trim3 trim2 trim1 trim0 vdd_cb cb_vbs cb_vg cb_vbp cb_vbb cb_isp vdd_cb vss bias
Xcb cb_inp cb_inn cb_dp cb_dn cb_vbs cb_vg cb_vbp vdd_cb vss core
* pads and drains, each behind 1 F (DC open, RF short) to an AC source: the circuit keeps its own DC levels
Vcbip cb_eip 0 dc 0 ac 0
Ccbip cb_eip cb_inp 1
Vcbin cb_ein 0 dc 0 ac 0
Ccbin cb_ein cb_inn 1
Vcbdp cb_edp 0 dc 0 ac 0
Ccbdp cb_edp cb_dp 1
Vcbdn cb_edn 0 dc 0 ac 0
Ccbdn cb_edn cb_dn 1
Icbip 0 cb_inp dc 0 ac 0
Icbin 0 cb_inn dc 0 ac 0
* its load is its next stage, a buffer of its own (outputs on 0.5 pF), behind 0 V sources that read
* the buffer's share of the drains' current
Vcbsp cb_dp cb_bp 0
Vcbsn cb_dn cb_bn 0
Xcbbuf cb_bp cb_bn cb_outp cb_outn cb_vbb vdd_cb vss buffer
Ccbop cb_outp 0 0.5p
Ccbon cb_outn 0 0.5p
* the wake-up detector on the outputs, as in the macro, biased from its bias block's spare leg
Xcbwake cb_outp cb_outn cb_isp vdd_cb cb_wake vdd_cb vss wake
* a noiseless source resistance across the pads (the third noise termination)
Ccbs1 cb_inp cb_sp 1
Ccbs2 cb_inn cb_sn 1
Gcbs cb_sp cb_sn cb_sp cb_sn 0
Rcbs1 cb_sp 0 1e12
Rcbs2 cb_sn 0 1e12
* buffer block with its own bias block: inputs and outputs behind 1 F
Xbbbias trim3 trim2 trim1 trim0 vdd_bb bb_vbs bb_vg bb_vbp bb_vbb bb_isp vdd_bb vss bias
Xbb bb_dp bb_dn bb_outp bb_outn bb_vbb vdd_bb vss buffer
* the wake-up detector on the outputs, as in the macro: its input admittance is part of the buffer's
* output admittance in the model (b22)
Xbbwake bb_outp bb_outn bb_isp vdd_bb bb_wake vdd_bb vss wake
* (CCa blocks DC: the inputs' top plates sit at 0 V through 1 Gohm, which the MIM capacitor does not notice)
Vbbdp bb_edp 0 dc 0 ac 0
Cbbdp bb_edp bb_dp 1
Rbbdp bb_dp 0 1e9
Vbbdn bb_edn 0 dc 0 ac 0
Cbbdn bb_edn bb_dn 1
Rbbdn bb_dn 0 1e9
Ibbdp 0 bb_dp dc 0 ac 0
Ibbdn 0 bb_dn dc 0 ac 0
Vbbop bb_eop 0 dc 0 ac 0
Cbbop bb_eop bb_outp 1
Vbbon bb_eon 0 dc 0 ac 0
Cbbon bb_eon bb_outn 1
"""


def _ac_grid(die, step, freqs):
    if len(freqs) == 1:
        return die.run(step, f"ac lin 1 {freqs[0]:g} {freqs[0]:g}")
    return die.run(step, f"ac lin {len(freqs)} {freqs[0]:g} {freqs[-1]:g}")


def _diff(die, plus, minus):
    return die.vec(plus) - die.vec(minus)


def _source_current(die, plus_src, minus_src):
    """Differential-mode current (ip - in) / 2 into a pin pair from two sources behind their capacitors."""
    ip = -die.vec(f"{plus_src}#branch")
    i_n = -die.vec(f"{minus_src}#branch")
    return (ip - i_n) / 2


def _set(die, **alters):
    for name, value in alters.items():
        die.sim.command(f"alter {name} {value:.9g}")


def _acmag(die, **mags):
    for name, value in mags.items():
        die.sim.command(f"alter @{name}[acmag]={value:g}")


class Blocks:
    """The block benches of one die, at its corner."""

    def __init__(self, die):
        self.die = die

    # -- bias and supplies ----------------------------------------------------------------------
    def supplies(self):
        self.die.run(f"operating point of the blocks, code {self.die.code}", "op")
        value = self.die.sim.value
        return {"core_block": -value("ecb#branch"), "buffer_block": -value("ebb#branch"),
                "bias": -value("ebo#branch"), "v_pad": value("cb_inp"), "v_dp": value("cb_dp"),
                "v_out": value("bb_outp")}

    # -- buffer -----------------------------------------------------------------------------------
    def buffer(self):
        """The buffer's differential y parameters over the band (inputs and outputs behind 1 F)."""
        die = self.die
        y = {}
        _acmag(die, vbbdp=0.5, vbbdn=-0.5)
        _ac_grid(die, "buffer, input driven", FIT_FREQS)
        v1 = _diff(die, "bb_dp", "bb_dn")
        y["b11"] = _source_current(die, "vbbdp", "vbbdn") / v1
        y["b21"] = _source_current(die, "vbbop", "vbbon") / v1
        _acmag(die, vbbdp=0, vbbdn=0, vbbop=0.5, vbbon=-0.5)
        _ac_grid(die, "buffer, output driven", FIT_FREQS)
        v2 = _diff(die, "bb_outp", "bb_outn")
        y["b12"] = _source_current(die, "vbbdp", "vbbdn") / v2
        y["b22"] = _source_current(die, "vbbop", "vbbon") / v2
        _acmag(die, vbbop=0, vbbon=0)
        return y

    # -- core -----------------------------------------------------------------------------------
    def _drain_current(self):
        """Differential-mode current into the core's drains: the drive's, less what its buffer takes."""
        into_buffer = (self.die.vec("vcbsp#branch") - self.die.vec("vcbsn#branch")) / 2
        return _source_current(self.die, "vcbdp", "vcbdn") - into_buffer

    def core_y(self):
        die = self.die
        y = {}
        _acmag(die, vcbip=0.5, vcbin=-0.5)
        _ac_grid(die, f"core, pads driven, code {die.code}", FIT_FREQS)
        v1 = _diff(die, "cb_inp", "cb_inn")
        y["y11"] = _source_current(die, "vcbip", "vcbin") / v1
        y["y21"] = self._drain_current() / v1
        _acmag(die, vcbip=0, vcbin=0, vcbdp=0.5, vcbdn=-0.5)
        _ac_grid(die, f"core, drains driven, code {die.code}", FIT_FREQS)
        v2 = _diff(die, "cb_dp", "cb_dn")
        y["y12"] = _source_current(die, "vcbip", "vcbin") / v2
        y["y22"] = self._drain_current() / v2
        _acmag(die, vcbdp=0, vcbdn=0)
        return y

    def core_noise(self):
        """The noise at the input of the core with its buffer, at 1 GHz: en (pads shorted), in (pads
        open) and their correlation (a noiseless 100 ohm across the pads), referred through the gain
        of each termination from the pads to the outputs (0.5 pF each). Returns a dict of figures."""
        die = self.die
        code = die.code
        noise = f"noise v(cb_outp,cb_outn) vcbip lin 1 {F_TEST:g} {F_TEST:g} 1"
        _set(die, ccbdp=OPEN_F, ccbdn=OPEN_F)          # the drains free, on their buffer
        # 1. pads shorted: gain pads to outputs and input admittance; en
        _acmag(die, vcbip=0.5, vcbin=-0.5)
        _ac_grid(die, f"core and buffer, pads driven, code {code}", [F_TEST])
        v_pad = _diff(die, "cb_inp", "cb_inn")[0]
        gain = _diff(die, "cb_outp", "cb_outn")[0] / v_pad
        y_in = _source_current(die, "vcbip", "vcbin")[0] / v_pad
        _acmag(die, vcbip=0, vcbin=0)
        die.run(f"core and buffer noise, pads shorted, code {code}", noise)
        en = die.sim.value("onoise_spectrum") / abs(gain)
        # 2. pads open: transimpedance from a differential current; in
        _set(die, ccbip=OPEN_F, ccbin=OPEN_F)
        _acmag(die, icbip=0.5, icbin=-0.5)
        _ac_grid(die, f"core and buffer, current into open pads, code {code}", [F_TEST])
        z_t = _diff(die, "cb_outp", "cb_outn")[0] / 0.5
        _acmag(die, icbip=0, icbin=0)
        die.run(f"core and buffer noise, pads open, code {code}", noise)
        in_ = die.sim.value("onoise_spectrum") / abs(z_t)
        # 3. a noiseless 100 ohm across the pads: the correlation
        die.sim.command(f"alter @gcbs[gain]={1 / NOISE_SOURCE_OHM:.9g}")
        die.run(f"core and buffer noise, 100 ohm noiseless source, code {code}", noise)
        v3 = die.sim.value("onoise_spectrum")
        die.sim.command("alter @gcbs[gain]=0")
        _set(die, ccbip=1, ccbin=1, ccbdp=1, ccbdn=1)
        r = NOISE_SOURCE_OHM
        h_emf = gain / (1 + r * y_in)
        equivalent = (v3 / abs(h_emf)) ** 2
        corr = (equivalent - en ** 2 - (in_ * r) ** 2) / (2 * r * en * in_)
        return {"en": en, "in": in_, "corr": corr, "gain": gain, "y_in": y_in}


def fit_gc(freqs, y):
    """G and C of y = G + jwC by least squares over the grid, and the worst relative misfit."""
    w = 2 * np.pi * np.asarray(freqs)
    y = np.asarray(y)
    g = float(np.mean(y.real))
    c = float(np.sum(w * y.imag) / np.sum(w * w))
    misfit = float(np.max(np.abs(g + 1j * w * c - y)) / max(np.max(np.abs(y)), 1e-30))
    return g, c, misfit


def fit_quadratic(u, values):
    """(ref, k1, k2) of values = ref (1 + k1 u + k2 u^2) by least squares, and the worst relative misfit."""
    u, values = np.asarray(u, float), np.asarray(values, float)
    if len(u) < 3:
        raise BenchError(f"a quadratic in the core current needs three codes or more, not {len(u)}")
    c2, c1, c0 = np.polyfit(u, values, 2)
    if c0 == 0:
        raise BenchError("a block quantity fits to zero at the reference current")
    fitted = c0 + c1 * u + c2 * u * u
    scale = max(np.max(np.abs(values)), 1e-30)
    return float(c0), float(c1 / c0), float(c2 / c0), float(np.max(np.abs(fitted - values)) / scale)


# ---------------------------------------------------------------------------------------------
# The third-order terms: HD3 of each stage at 100 MHz, on the core's schematic, in a second circuit

HD3_DECK = """\
* Birga model bench: HD3 of the core and the buffer at 100 MHz (schematic core), corner {corner}
.include {header}
{includes}
.option method=gear reltol=1e-4
Vdd vdd 0 dc {vdd}
Vss vss 0 0
{trims}
* core block with its own bias: pads driven through 100 nF (0.016 ohm at 100 MHz; 1 F, as in the AC
* benches, stalls the transient's first steps), drains on their next stage, a buffer on 0.5 pF
Xhcbias trim3 trim2 trim1 trim0 vdd h_vbs h_vg h_vbp h_vbb vdd vdd vss bias
Xhc h_inp h_inn h_dp h_dn h_vbs h_vg h_vbp vdd vss core
Vhip h_eip 0 dc 0 sin(0 0 {freq:g} 0)
Chip h_eip h_inp 100n
Vhin h_ein 0 dc 0 sin(0 0 {freq:g} 0)
Chin h_ein h_inn 100n
Xhcbuf h_dp h_dn h_outp h_outn h_vbb vdd vss buffer
Chcop h_outp 0 0.5p
Chcon h_outn 0 0.5p
* buffer block with its own bias: inputs driven, outputs on the fixture's 0.5 pF
Xhbbias trim3 trim2 trim1 trim0 vdd hb_vbs hb_vg hb_vbp hb_vbb vdd vdd vss bias
Xhb hb_dp hb_dn hb_outp hb_outn hb_vbb vdd vss buffer
Vhbp hb_dp 0 dc {v_dp:.6g} sin({v_dp:.6g} 0 {freq:g} 0)
Vhbn hb_dn 0 dc {v_dp:.6g} sin({v_dp:.6g} 0 {freq:g} 0)
Chop hb_outp 0 0.5p
Chon hb_outn 0 0.5p
.end
"""


def third_order(die, setting, v_dp):
    """k3 of the core (pads to drains) and of the buffer (drains to outputs) from HD3 at 100 MHz:
    for y = a1 (x - k3 x^3), HD3 = k3 A^2 / 4, so k3 = 4 HD3 / A^2, positive where the third
    harmonic opposes the fundamental (compression). Two drive levels 6 dB apart must agree within
    2 dB of IIP3 (a third-order slope); the lower level gives k3."""
    cells = setting.netlist
    if setting.view.startswith("extracted"):
        cells = bench.schematic_core(setting.netlist, setting.folder)
    includes = [cells] + ([] if "core" in bench.subcircuits(cells.read_text()) else [bench.CORE_SPICE])
    trims = "\n".join(f"Et{bit} trim{bit} 0 vdd 0 {value}" for bit, value in zip((3, 2, 1, 0), trim.bits(die.code)))
    path = setting.folder / "model_hd3.sp"
    path.write_text(HD3_DECK.format(corner=setting.corner, header=setting.header, vdd=die.vdd, trims=trims,
                                    includes="\n".join(f".include {p}" for p in includes), freq=HD3_FREQ,
                                    v_dp=v_dp))
    die.sim.source(path)
    die.sim.command(f"option temp={die.temp:g}")
    period = 1 / HD3_FREQ
    start, stop = 6 * period, 10 * period
    found = {"core": [], "buffer": []}
    for a_core, a_buf in zip(HD3_LEVELS_V, HD3_BUFFER_LEVELS_V):
        die.sim.command(f"alter @vhip[sin]=[ 0 {a_core / 2:g} {HD3_FREQ:g} 0 ]")
        die.sim.command(f"alter @vhin[sin]=[ 0 {-a_core / 2:g} {HD3_FREQ:g} 0 ]")
        die.sim.command(f"alter @vhbp[sin]=[ {v_dp:.6g} {a_buf / 2:g} {HD3_FREQ:g} 0 ]")
        die.sim.command(f"alter @vhbn[sin]=[ {v_dp:.6g} {-a_buf / 2:g} {HD3_FREQ:g} 0 ]")
        die.run(f"HD3 at 100 MHz, core {a_core:g} V, buffer {a_buf:g} V", f"tran 20p {stop:g} 0 20p")
        t = np.real(die.vec("time"))
        for stage, inp, out in (("core", ("h_inp", "h_inn"), ("h_dp", "h_dn")),
                                ("buffer", ("hb_dp", "hb_dn"), ("hb_outp", "hb_outn"))):
            x = np.real(die.vec(inp[0]) - die.vec(inp[1]))
            y = np.real(die.vec(out[0]) - die.vec(out[1]))
            amp = abs(measure.phasor(t, x, HD3_FREQ, start, stop))
            h1 = measure.phasor(t, y, HD3_FREQ, start, stop)
            h3 = measure.phasor(t, y, 3 * HD3_FREQ, start, stop)
            hd3 = abs(h3) / abs(h1)
            sign = -1.0 if (h3 * np.conj(h1) ** 3).real > 0 else 1.0
            k3 = sign * 4 * hd3 / amp ** 2
            print(f"model hd3: {stage} drive {amp:.4g} V, HD3 {20 * math.log10(hd3):.2f} dBc, k3 {k3:.4g} 1/V^2, "
                  f"IIP3 amplitude {math.sqrt(4 / (3 * abs(k3))):.4g} V")
            found[stage].append(k3)
    k3 = {}
    for stage, values in found.items():
        drives = HD3_LEVELS_V if stage == "core" else HD3_BUFFER_LEVELS_V
        hd3_dbc = [20 * math.log10(max(abs(k) * a ** 2 / 4, 1e-30)) for k, a in zip(values, drives)]
        resolved = [level >= HD3_FLOOR_DBC for level in hd3_dbc]
        if all(resolved):
            low, high = values
            if low * high <= 0 or abs(10 * math.log10(abs(high / low))) > 2.0:
                raise BenchError(f"the {stage}'s HD3 does not grow as a third-order term between the two drives "
                                 f"(k3 {low:.4g} and {high:.4g} 1/V^2)")
            k3[stage] = low
        elif resolved[1]:
            # Only the larger drive is resolved: at the smaller one a third-order term puts HD3 12 dB
            # lower, under what the transient resolves, so the larger drive's k3 is the reading.
            print(f"model hd3: the {stage}'s HD3 is resolved at {drives[1]:g} V only ({hd3_dbc[1]:.1f} dBc; "
                  f"{hd3_dbc[0]:.1f} dBc at {drives[0]:g} V is under {HD3_FLOOR_DBC:g} dBc): k3 from the larger drive")
            k3[stage] = values[1]
        elif stage == "buffer":
            # Too linear to read at either drive: the term is bounded, not measured; k3 is taken as 0
            # and the bound printed. (At tt the bound puts the buffer's share of the whole circuit's
            # 1/IIP3^2 under 2%: the core's drain gain is about 8.)
            bound = 4 * 10 ** (HD3_FLOOR_DBC / 20) / drives[1] ** 2
            print(f"model hd3: the buffer's HD3 at {drives[1]:g} V is {hd3_dbc[1]:.1f} dBc, under the {HD3_FLOOR_DBC:g} dBc "
                  f"the transient resolves: its k3 is under {bound:.3g} 1/V^2 (IIP3 amplitude over "
                  f"{math.sqrt(4 / (3 * bound)):.3g} V) and is taken as 0")
            k3[stage] = 0.0
        else:
            raise BenchError(f"the core's HD3 is under {HD3_FLOOR_DBC:g} dBc at both drives: no third-order term read")
    return k3


# ---------------------------------------------------------------------------------------------
# The fit

CORE_CODES = (0, 4, 8, 12, 15)     # the core's block runs, with the picked code; the code law is fitted over them


def fit_parameters(supplies, core_y, core_noise, buffer_y):
    """The model's parameters and their fit residuals from the block figures.
    supplies, core_y, core_noise: {code: ...} at CORE_CODES; buffer_y: {name: y over FIT_FREQS}."""
    codes = sorted(supplies)
    if CODE_REF not in codes:
        raise BenchError(f"the core's reference code {CODE_REF} was not simulated")
    params, residuals = {}, {}
    # the core block holds core, bias and its buffer: the whole macro's current; less the buffer block
    # (buffer and bias), the core's own, half a side
    icore = np.array([(supplies[c]["core_block"] - supplies[c]["buffer_block"]) / 2 for c in codes])
    idd = np.array([supplies[c]["core_block"] for c in codes])
    if not np.all(icore > 0):
        raise BenchError(f"the core block draws no current of its own: {icore}")
    for name, values in (("icore", icore), ("idd", idd)):
        step, zero = np.polyfit(codes, values, 1)
        params[f"{name}_0"], params[f"{name}_step"] = float(zero), float(step)
        residuals[name] = float(np.max(np.abs(zero + step * np.array(codes) - values)) / np.max(values))
    params["icore_ref"] = float(icore[codes.index(CODE_REF)])
    u = icore / params["icore_ref"] - 1
    # core: y = G + jwC over the band at each code, then each of G and C against x
    for yname, short in (("y11", "11"), ("y12", "12"), ("y21", "21"), ("y22", "22")):
        gs, cs, misfit = [], [], 0.0
        for c in codes:
            g, cap, m = fit_gc(FIT_FREQS, core_y[c][yname])
            gs.append(g)
            cs.append(cap)
            misfit = max(misfit, m)
        residuals[f"{yname}_band"] = misfit
        for kind, values in (("g", gs), ("c", cs)):
            ref, k1, k2, res = fit_quadratic(u, values)
            params[f"{kind}{short}_ref"], params[f"{kind}{short}_1"], params[f"{kind}{short}_2"] = ref, k1, k2
            residuals[f"{kind}{short}_code"] = res
    for yname in ("b11", "b12", "b21", "b22"):
        g, cap, misfit = fit_gc(FIT_FREQS, buffer_y[yname])
        params[f"{yname}_g"], params[f"{yname}_c"] = g, cap
        residuals[f"{yname}_band"] = misfit
    # noise at the pads: en, in and their correlation, of the core with its buffer
    en2 = [core_noise[c]["en"] ** 2 for c in codes]
    in2 = [core_noise[c]["in"] ** 2 for c in codes]
    corr = [core_noise[c]["corr"] for c in codes]
    en2, in2, corr = np.array(en2), np.array(in2), np.array(corr)
    if np.any(np.abs(corr) > 1):
        raise BenchError(f"the noise terminations give a correlation outside [-1, 1]: {corr}")
    for name, values in (("en", en2), ("in", in2)):
        ref, k1, k2, res = fit_quadratic(u, values)
        params[f"{name}_ref"], params[f"{name}_1"], params[f"{name}_2"] = ref, k1, k2
        residuals[f"{name}_code"] = res
    params["c_en_in"] = float(corr[codes.index(CODE_REF)])
    residuals["c_en_in_code"] = float(np.max(np.abs(corr - params["c_en_in"])))
    params["v_in_dc"] = float(supplies[CODE_REF]["v_pad"])
    params["v_out_dc"] = float(supplies[CODE_REF]["v_out"])
    return params, residuals


def model_card(params, name="birga_corner"):
    body = " ".join(f"{key}={value:.9g}" for key, value in sorted(params.items()))
    return f".model {name} birga ({body})\n"


def compile_model(folder):
    """OpenVAF compiles design/model/birga.va into the run folder; a failed compile is an error."""
    out = Path(folder) / "birga.osdi"
    done = subprocess.run(["openvaf", str(VA), "-o", str(out)], capture_output=True, text=True)
    if done.returncode != 0 or not out.is_file():
        raise BenchError(f"openvaf could not compile {VA}: {(done.stdout + done.stderr).strip()[-400:]}")
    return out


MODEL_DECK = """\
* Birga's Verilog-A model (design/model/birga.va) in the port fixture, corner {corner}, parameters from the block benches
.include {fixture}
{card}
Vdd vdd 0 dc {vdd:g}
Vss vss 0 0
{trims}
Iip 0 inp dc 0 ac 0
Iin 0 inn dc 0 ac 0
* en tied to vdd (on); wake_m is the model's wake, held low
Nbirga inp inn outp outn trim3 trim2 trim1 trim0 vdd wake_m vdd vss birga_corner
.end
"""


def model_deck(folder, corner, params, vdd, code):
    trims = "\n".join(f"Et{bit} trim{bit} 0 vdd 0 {value}" for bit, value in zip((3, 2, 1, 0), trim.bits(code)))
    path = Path(folder) / "model_fixture.sp"
    path.write_text(MODEL_DECK.format(corner=corner, fixture=ROOT / "benches" / "fixture.spice",
                                      card=model_card(params), vdd=vdd, trims=trims))
    return path


def write_params(folder, params, residuals, setting, code):
    lines = [f"* Birga model parameters at corner {setting.corner} ({setting.temp:g} C, {setting.vdd:g} V), "
             f"trimmed code {code}; generated by python3 -m birga.bench model from block benches on the {setting.view}",
             *(f"* fit residual {key} = {value:.4g}" for key, value in sorted(residuals.items())),
             model_card(params)]
    path = Path(folder) / "model.params"
    path.write_text("\n".join(lines))
    return path


def read_params(path):
    """The parameters of a model.params file (make sweep reads the model bench's)."""
    text = Path(path).read_text()
    card = next((line for line in text.split("\n") if line.startswith(".model")), None)
    if card is None or "(" not in card:
        raise BenchError(f"{path} holds no .model line")
    params = {}
    for word in card[card.index("(") + 1:card.rindex(")")].split():
        key, _, value = word.partition("=")
        params[key] = float(value)
    return params


# ---------------------------------------------------------------------------------------------
# The bench

def whole_s11(die):
    """The whole circuit's differential S11 at 1 GHz, as bench sparam reads it (outputs on their loads)."""
    for side in ("p", "n"):
        die.sim.command(f"alter rport{side} r=1e12")
    die.sim.command("alter @iip[acmag]=1")
    die.sim.command("alter @iin[acmag]=-1")
    _ac_grid(die, "whole circuit, current into the pads", [F_TEST])
    z = (die.vec("inp") - die.vec("inn"))[0]
    die.sim.command("alter @iip[acmag]=0")
    die.sim.command("alter @iin[acmag]=0")
    for side in ("p", "n"):
        die.sim.command(f"alter rport{side} r={bench.PORT_HALF_OHM:g}")
    return 20 * math.log10(abs((z - Z0) / (z + Z0)))


def run_model(die, folder, corner, params, code, temp, vdd):
    """The model in the port fixture: gain, S11 and NF at 1 GHz, in the session's current circuit."""
    die.sim.source(model_deck(folder, corner, params, vdd, code))
    die.sim.command(f"option temp={temp:g}")
    for side in ("p", "n"):
        die.sim.command(f"alter @rport{side}[dtemp]={16.85 - temp:g}")
    pad, out = die.ac_at("model, ac at 1 GHz")
    gain = measure.gain_db(abs(out), abs(pad))
    band = bench.band_phasors(die, "model, ac over the band")
    s11 = whole_s11(die)
    nf = bench.noise_figure_here(die, "model, noise at 1 GHz", device_prefix="nbirga")
    return gain, s11, nf, band


def bench_model(setting):
    # The die is trimmed and read on the whole circuit alone; the block fixtures (three cores) are then
    # a deck of their own in the same session, at the picked code, the corner's temperature and
    # supply. A trim reading on a deck with the blocks cost 2.8 s against 0.5 s on the extracted core,
    # and each block analysis solved the whole circuit too. The model bench judges corners, not
    # mismatch samples: a new deck in the session would draw a sample anew.
    if setting.seed:
        raise bench.BenchError("the model bench runs at the corners, not on a mismatch sample")
    die, picked = bench.prepare(setting)
    code = picked.code
    die.corner_op()
    # 1. the transistors, whole circuit, at the corner and the picked code
    pad, out = die.ac_at("whole circuit, ac at 1 GHz")
    gain_tr = measure.gain_db(abs(out), abs(pad))
    band_tr = bench.band_phasors(die, "whole circuit, ac over the band")
    s11_tr = whole_s11(die)
    nf_tr = bench.noise_figure_here(die, "whole circuit, noise at 1 GHz", device_prefix="xdut.")
    # 2. the block benches, on a deck of the block fixtures alone (three cores, not four), at the
    # corner's temperature and supply and the picked code
    blocks_deck = bench.deck(setting, extra=BLOCK_LINES.split("\n"), name=f"{setting.bench}-blocks", macro=False)
    die.sim.source(blocks_deck)
    die.sim.command(f"option temp={setting.temp:g}")
    die.sim.command(f"alter vdd dc={setting.vdd:g}")
    die.set_code(code)
    blocks = Blocks(die)
    supplies = {}
    here = blocks.supplies()
    buffer_y = blocks.buffer()
    core_y, core_noise = {}, {}
    for c in sorted(set(CORE_CODES) | {code}):
        die.set_code(c)
        supplies[c] = blocks.supplies()
        core_y[c] = blocks.core_y()
        core_noise[c] = blocks.core_noise()
        print(f"model block: code {c}: bias block alone {supplies[c]['bias'] * 1e6:.2f} uA; core with bias and buffer "
              f"{supplies[c]['core_block'] * 1e3:.4f} mA; "
              f"y21 at 1 GHz {core_y[c]['y21'][9]:.5g} S, en {core_noise[c]['en'] * 1e9:.4f} nV/rtHz, "
              f"in {core_noise[c]['in'] * 1e12:.4f} pA/rtHz, c {core_noise[c]['corr']:.3f}")
    die.set_code(code)
    params, residuals = fit_parameters(supplies, core_y, core_noise, buffer_y)
    # 3. the third-order terms (second circuit: schematic core)
    k3 = third_order(die, setting, here["v_dp"])
    params["k3c"], params["k3b"] = k3["core"], k3["buffer"]
    # 4. compile and run the model at the picked code
    osdi = compile_model(setting.folder)
    die.sim.command(f"osdi {osdi}")
    gain_model, s11_model, nf_model, band_model = run_model(die, setting.folder, setting.corner, params, code,
                                                            setting.temp, setting.vdd)
    path = write_params(setting.folder, params, residuals, setting, code)
    raw = {"freqs": FIT_FREQS, **{f"buffer_{k}": v for k, v in buffer_y.items()},
           **{f"core_{c}_{k}": v for c in core_y for k, v in core_y[c].items()}}
    np.savez(setting.folder / "model_blocks.npz", **raw)       # the block benches' y parameters, for study
    for key, value in sorted(residuals.items()):
        print(f"model fit residual {key}: {value:.4g}")
    print(f"model parameters: {path}")
    print(f"gain_transistors_db = {gain_tr:.4f}")
    print(f"gain_model_db = {gain_model:.4f}")
    print(f"gain_error_signed_db = {gain_model - gain_tr:.4f}")
    print(f"gain_error_db = {abs(gain_model - gain_tr):.4f}")
    # The band (row model_band of signoff/birga-cases.toml): the model's largest gain error against
    # the transistors from 0.1 to 1.5 GHz at the picked code, both on the same grid.
    if not np.allclose(band_tr[0], band_model[0], rtol=1e-9):
        raise bench.BenchError("the model's band sweep and the transistors' are on different grids")
    gains = [20 * np.log10(np.abs(out) / np.abs(pad)) for _, pad, out in (band_tr, band_model)]
    errors = np.abs(gains[1] - gains[0])
    worst, f_worst = measure.band_worst(band_tr[0], errors, *bench.S11_BAND)
    for f, g_tr, g_mod in zip(band_tr[0][::8], gains[0][::8], gains[1][::8]):
        print(f"model band: {f / 1e9:.3f} GHz transistors {g_tr:.3f} dB model {g_mod:.3f} dB")
    print(f"model_band_error_db = {worst:.4f}")
    print(f"model band: largest error at {f_worst / 1e9:.4g} GHz")
    print(f"s11_transistors_db = {s11_tr:.4f}")
    print(f"s11_model_db = {s11_model:.4f}")
    print(f"nf_transistors_db = {nf_tr:.4f}")
    print(f"nf_model_db = {nf_model:.4f}")
    print(f"model_k3_core = {params['k3c']:.6g}")
    print(f"model_k3_buffer = {params['k3b']:.6g}")
