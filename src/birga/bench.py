"""Birga's benches: the production trim, then one analysis, on one die in one ngspice session.

    python3 -m birga.bench BENCH                   under signoff (it sets SIGNOFF_HEADER, _NETLIST, _DIR, ...)
    python3 -m birga.bench BENCH --corner ss_hot   by hand: the corner's header from the locked limits,
                                                   the leaf netlists from build/netlist, in build/bench/

BENCH is one of function, sparam, ac, noise, iip3, startup, cmrr, model (birga.model). Every bench

 1. loads one deck: the corner's header, the leaf cells, core and birga, the port fixture
    (benches/fixture.spice: 100 ohm differential port behind 1 nF DC blocks, 100 fF per pad,
    0.5 pF per output) and the trim pins, each an E source that follows vdd times its bit;
 2. trims the die as production does: at 27 C and 1.2 V (option temp, alter; never reset, which
    would bring back the header's .temp), one 1 GHz AC reading of pad and output amplitude per code,
    and birga.trim.pick;
 3. goes back to the corner's temperature and supply with the picked code, takes the operating
    point (V(inp), supply current), checks it against the undriven circuit (port resistors at
    1 Tohm) within 1% (R1), and runs its own analysis;
 4. prints its figures as 'name = number', with code, temp_c, vdd_v, v_inp and idd_ma.

It exits non-zero when ngspice reports an error, an operating point needs the transient fallback,
an analysis ran at another temperature, a vector or figure is missing, or a measurement refuses its
input (birga.measure). Figures are schematic figures while the netlists are schematics.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import kit, measure, netlist, trim
from .netlist import subcircuits
from .ngspice import Session, SimulationError

ROOT = kit.ROOT
LEAVES = ("pair", "boost", "bias", "buffer")
TRIM_TEMP, TRIM_VDD = 27.0, 1.2        # where production trims every die
TONE_LEVELS_DBM = (-35.0, -25.0)       # IIP3: available power per tone, 10 dB apart, well under compression
F_TEST = 1e9                           # the gain, noise and CMRR frequency
S11_BAND = (1e8, 1.5e9)                # the band S11 is judged over
S11_POINTS = 57                        # 25 MHz steps over it, both edges on the grid
Z0 = 100.0                             # the differential port
PORT_HALF_OHM = 50.0                   # each half of it, as benches/fixture.spice sets rport
OP_AGREE = 0.01                        # driven and undriven operating points agree within 1% (R1)
# The active boost must carry its share (a self-biased M2 could sit almost off and every RF row would
# still pass on M1 alone): least M2 current over M1 current, and least gm2, at every corner.
M2_SHARE_MIN = 0.25
GM2_MIN_S = 2.5e-3
# The core's devices are found by their nets, which its extraction keeps (birga.netlist): M1a from
# dp through its gate xpair_g1a to the pad inp, M2a from xboost_s2a through xboost_g2a to dp.
M1A_NETS = {"d": "dp", "g": "xpair_g1a", "s": "inp"}
M2A_NETS = {"d": "dp", "g": "xboost_g2a", "s": "xboost_s2a"}
MST = "@n.xdut.xbias.xmst.nsg13_lv_nmos"     # the bias block stays a schematic: its names hold
# Headroom (R4, R20): every MOS of the core, bias and buffer that carries current by design stays at
# least 50 mV above its Vdsat; the ac bench prints the least margin (the row headroom of
# signoff/birga-cases.toml judges it) and the devices nearest to it. These bias devices are not current sources and are left out,
# each for its reason: the trim bits' inverters and the transmission gates and pull-ups that switch the
# DAC legs' gates sit in triode or off; the start-up devices (Msp, its always-on pull-up, Msn in triode
# holding vst low, Mst off once running) are judged by the start-up bench; the spare leg Mpx is parked
# at vdd (Vds = 0) until a wake-up detector uses it. A DAC leg whose bit is 0 carries no current and is
# left out by its current (under LEG_OFF_A).
NOT_SOURCES = re.compile(r"^xm(ip|in|gp|hp|up|gn|hn|dn)[0-3]$|^xm(sp|sn|st|px)$")
LEG_OFF_A = 0.1e-6
MARK_STEP = 20e-12                     # the function bench's time marks during the tone
TRIM_WINDOW = 3                        # codes either side of the picked one over which the trim's steps are judged


class BenchError(RuntimeError):
    """A figure can't be given: the run failed or a check did not hold."""


# ---------------------------------------------------------------------------------------------
# Where the run happens

class Setting:
    """The corner, sample and files of one run, from signoff's environment or from the command line."""

    def __init__(self, bench, corner=None, seed=None, netlist=None, folder=None):
        env = os.environ
        self.bench = bench
        if env.get("SIGNOFF_HEADER"):
            self.header = Path(env["SIGNOFF_HEADER"])
            self.netlist = Path(env["SIGNOFF_NETLIST"])
            self.folder = Path(env["SIGNOFF_DIR"])
            self.corner = env.get("SIGNOFF_CORNER", "?")
            self.temp = float(env["SIGNOFF_TEMP"])
            self.vdd = float(env["SIGNOFF_VDD"])
            self.seed = env.get("SIGNOFF_SEED") or None
        else:
            try:
                table = kit.corner(corner)
            except RuntimeError as error:
                raise BenchError(str(error)) from None
            self.corner, self.temp, self.vdd, self.seed = corner, float(table["temp"]), float(table["vdd"]), seed
            self.folder = Path(folder).resolve() if folder else ROOT / "build" / "bench" / (f"{bench}-{corner}" + (f"-s{seed}" if seed else ""))
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header = self.folder / "header.spice"
            self.header.write_text(kit.header(corner, seed))
            if netlist:
                self.netlist = Path(netlist).resolve()
            else:
                self.netlist = self.folder / "cells.spice"
                parts = []
                for cell in LEAVES:
                    path = ROOT / "build" / "netlist" / f"{cell}.spice"
                    if not path.is_file():
                        raise BenchError(f"{path} is missing: run make netlist")
                    parts.append(path.read_text())
                self.netlist.write_text("\n".join(parts))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        self.view = "extracted core" if "core" in subcircuits(self.netlist.read_text()) else "schematic core"
        if bench in SCHEMATIC_BENCHES and self.view == "extracted core":
            self.netlist = schematic_core(self.netlist, self.folder)
            self.view = "schematic core (the specification judges this row on the schematic)"


CORE_SPICE = ROOT / "design" / "spice" / "core.spice"
# The specification judges IIP3 on the schematic ("IIP3 ..., schematic"); its two-tone transients
# are also far too slow on the extraction's finger-by-finger RF devices. Its bench takes the core's
# schematic (build/netlist/pair.spice, boost.spice under core.spice) in place of an extracted core.
SCHEMATIC_BENCHES = ("iip3",)


def schematic_core(cells, folder):
    """A cells file with the extracted core replaced by the core's schematic leaves."""
    text = cells.read_text()
    kept, inside = [], False
    for line in text.split("\n"):
        words = line.split()
        if words[:2] == [".subckt", "core"]:
            inside = True
        if not inside:
            kept.append(line)
        if inside and words and words[0].lower() == ".ends":
            inside = False
    leaves = []
    for cell in ("pair", "boost"):
        path = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"{path} is missing: run make netlist")
        leaves.append(path.read_text())
    out = folder / "cells-schematic-core.spice"
    out.write_text("\n".join(kept + leaves) + "\n")
    return out


def sources(setting):
    """The netlists the deck includes: the cells signoff hands over, then core.spice only where they
    hold no core of their own (once the core is drawn, its extraction is the core; a deck with two
    .subckt core would let one silently win, R13), then the macro."""
    cells = setting.netlist.read_text()
    names = netlist.subcircuits(cells)
    files = [setting.netlist] + ([] if "core" in names else [CORE_SPICE]) + [ROOT / "design" / "spice" / "birga.spice"]
    return files


def deck(setting, ramp=None, extra=()):
    """The bench's deck. With a ramp (seconds), vdd rises from 0 in a transient from all nodes at 0 V.
    extra: more bench lines (a tester's load, say), for design studies; the sign-off benches add none."""
    supply = f"Vdd vdd 0 dc {{vdd}}" + (f" pwl(0 0 {ramp:g} {{vdd}})" if ramp else "")
    lines = [
        f"* Birga bench {setting.bench}, corner {setting.corner}",
        f".include {setting.header}",
        *(f".include {path}" for path in sources(setting)),
        f".include {ROOT}/benches/fixture.spice",
        ".option method=gear reltol=1e-4",
        supply,
        "Vss vss 0 0",
        "* trim pins: each follows vdd times its bit (alter @etN[gain]), as a pin tied to vdd or vss",
        *(f"Et{bit} trim{bit} 0 vdd 0 0" for bit in (3, 2, 1, 0)),
        "* port currents for the two-port (zero unless a bench sets their AC magnitude)",
        "Iip 0 inp dc 0 ac 0", "Iin 0 inn dc 0 ac 0", "Iop 0 outp dc 0 ac 0", "Ion 0 outn dc 0 ac 0",
        "Xdut inp inn outp outn trim3 trim2 trim1 trim0 vdd vss birga",
        *extra,
        ".end",
    ]
    path = setting.folder / f"{setting.bench}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------------------------------------
# The die in the session

class Die:
    def __init__(self, setting, ramp=None, extra=()):
        self.setting = setting
        self.ramp = ramp
        self.sim = Session(setting.folder / f"{setting.bench}.log")
        self.sim.source(deck(setting, ramp, extra))
        self.devices = netlist.devices("\n".join(path.read_text() for path in sources(setting)))
        self.temp = self.vdd = None
        self.code = None

    def at(self, temp, vdd):
        """Set the circuit's temperature and supply; the port resistors stay at 290 K (R9)."""
        self.sim.command(f"option temp={temp:g}")
        self.sim.command(f"alter vdd dc={vdd:g}")
        if self.ramp:
            self.sim.command(f"alter @vdd[pwl]=[ 0 0 {self.ramp:g} {vdd:g} ]")
        for side in ("p", "n"):
            # ngspice quirk found here: in .noise an instance temp=X acts as X + 27 C; dtemp holds 290 K.
            self.sim.command(f"alter @rport{side}[dtemp]={16.85 - temp:g}")
        self.temp, self.vdd = temp, vdd

    def set_code(self, code):
        for bit, value in zip((3, 2, 1, 0), trim.bits(code)):
            self.sim.command(f"alter @et{bit}[gain]={value}")
        self.code = code

    def run(self, step, analysis):
        return self.sim.run(step, analysis, self.temp)

    def vec(self, name):
        return np.array(self.sim.vector(name))

    def ac_at(self, step, freq=F_TEST):
        self.run(step, f"ac lin 1 {freq:g} {freq:g}")
        pad = self.vec("inp")[0] - self.vec("inn")[0]
        out = self.vec("outp")[0] - self.vec("outn")[0]
        return pad, out

    # production trim ---------------------------------------------------------------------------
    def readings(self):
        """The tester's readings at 27 C and 1.2 V: {code: (pad amplitude, output amplitude)} at 1 GHz."""
        self.at(TRIM_TEMP, TRIM_VDD)
        found = {}
        for code in trim.CODES:
            self.set_code(code)
            pad, out = self.ac_at(f"trim reading, code {code}")
            found[code] = (abs(pad), abs(out))
        return found

    def trim(self):
        readings = self.readings()
        picked = trim.pick(readings)
        for code in trim.CODES:
            print(f"trim reading: code {code:2d} pad {readings[code][0]:.6g} V out {readings[code][1]:.6g} V "
                  f"gain {picked.gains_db[code]:.3f} dB")
        print(f"trim: code {picked.code} at {TRIM_TEMP:g} C and {TRIM_VDD:g} V, {picked.gain_db:.3f} dB")
        return picked

    # operating point at the corner ---------------------------------------------------------------
    def op(self, step="operating point"):
        self.run(step, "op")
        return self.sim.value("inp"), -self.sim.value("vdd#branch")

    def corner_op(self):
        """Operating point at the corner, driven and undriven (R1); prints the common figures."""
        for side in ("p", "n"):
            self.sim.command(f"alter rport{side} r=1e12")
        v_free, i_free = self.op("operating point, port undriven")
        for side in ("p", "n"):
            self.sim.command(f"alter rport{side} r={PORT_HALF_OHM:g}")
        v_inp, idd = self.op("operating point, port driven")
        for what, driven, free in (("V(inp)", v_inp, v_free), ("supply current", idd, i_free)):
            if not math.isfinite(driven) or abs(driven - free) > OP_AGREE * abs(free):
                raise BenchError(f"{what} with the port {driven:.6g} differs from the undriven {free:.6g} by over 1%")
        if not 0.05 < v_inp < self.vdd - 0.05:
            raise BenchError(f"V(inp) = {v_inp:.4g} V is not a common-gate source level")
        print(f"code = {self.code}")
        print(f"temp_c = {self.temp:g}")
        print(f"vdd_v = {self.vdd:g}")
        print(f"v_inp = {v_inp:.6g}")
        print(f"idd_ma = {idd * 1e3:.6g}")
        return v_inp, idd

    def dead_start(self, what):
        """The time vector of a ramped transient, after checking that it began from a dead supply.
        libngspice's record starts at the first step, not at 0: the supply must be under 1% there."""
        t = np.real(self.vec("time"))
        if not (t[0] < 1e-9 and abs(self.vec("vdd")[0]) < 0.01 * self.vdd):
            raise BenchError(f"{what} did not begin from a dead supply")
        return t

    def device(self, probe, value):
        self.sim.command(f"let probe = {probe}[{value}]")
        return self.sim.value("probe")

    def total(self, nets, value, block="core"):
        """A figure summed over the devices on these nets: one schematic instance or its drawn fingers.
        An extraction may name a finger's drain and source either way round, so each finger's figure
        counts by its magnitude (a current, a transconductance)."""
        return sum(abs(self.device(f"@{dev.path}", value)) for dev in netlist.find(self.devices, block, **nets))

    def headroom(self):
        """(least Vds - Vdsat, the device, every margin) over the MOS that carry current by design."""
        margins = []
        for dev in self.devices:
            if dev.block == "bias" and NOT_SOURCES.match(dev.name):
                continue
            if dev.dummy:            # a drawn array's shorted end dummy
                continue
            ids = self.device(f"@{dev.path}", "ids")
            if abs(ids) < LEG_OFF_A * dev.m:
                if dev.block != "bias":
                    raise BenchError(f"{dev.label()} carries no current ({ids:.3g} A): the core or buffer is off")
                continue
            vds, vdss = self.device(f"@{dev.path}", "vds"), self.device(f"@{dev.path}", "vdss")
            margins.append((abs(vds) - abs(vdss), dev))
        if not margins:
            raise BenchError("no device carries current: nothing to judge headroom on")
        margins.sort(key=lambda item: item[0])
        return margins[0][0], margins[0][1], margins


def prepare(setting, ramp=None, extra=()):
    """Trim the die and bring it to the corner with the picked code."""
    die = Die(setting, ramp, extra)
    picked = die.trim()
    die.at(setting.temp, setting.vdd)
    die.set_code(picked.code)
    return die, picked


# ---------------------------------------------------------------------------------------------
# The benches

def bench_ac(setting):
    die, picked = prepare(setting)
    die.corner_op()
    # ids is drain current for the NMOS and source-to-drain current for the PMOS: both positive here
    i1, i2 = die.total(M1A_NETS, "ids"), die.total(M2A_NETS, "ids")
    gm2 = die.total(M2A_NETS, "gm")
    share = i2 / i1
    least, where, margins = die.headroom()
    print(f"headroom_v = {least:.4f}")
    print(f"headroom: least at {where.label()}")
    shown = set()
    for margin, dev in margins:            # the nearest devices, a drawn array's fingers once
        key = (dev.block, dev.g, frozenset((dev.d, dev.s)))
        if key not in shown and len(shown) < 6:
            shown.add(key)
            print(f"headroom: {margin:+.4f} V {dev.label()}")
    print(f"m2_share = {share:.4f}")
    print(f"gm2_ms = {gm2 * 1e3:.4f}")
    if not share >= M2_SHARE_MIN or not gm2 >= GM2_MIN_S:
        raise BenchError(f"the active boost is short: M2 carries {share:.3f} of M1's current (least {M2_SHARE_MIN}) "
                         f"with gm2 {gm2 * 1e3:.3f} mS (least {GM2_MIN_S * 1e3:g} mS)")
    pad, out = die.ac_at("ac at the trimmed code")
    print(f"gain_db = {measure.gain_db(abs(out), abs(pad)):.4f}")
    die.set_code(8)
    pad, out = die.ac_at("ac at code 8")
    print(f"gain_untrimmed_db = {measure.gain_db(abs(out), abs(pad)):.4f}")
    print(f"trim_error_27c_db = {picked.error_db:.4f}")
    # The trim's steps where dies pick (R12, R16): each run judges the steps over its own picked code
    # +/- TRIM_WINDOW, so the corners' and mismatch samples' runs together cover every code picked.
    low, high = max(0, picked.code - TRIM_WINDOW), min(15, picked.code + TRIM_WINDOW)
    steps = [picked.gains_db[code + 1] - picked.gains_db[code] for code in range(low, high)]
    print(f"trim_step_min_db = {min(steps):.4f}")
    print(f"trim_step_max_db = {max(steps):.4f}")
    print(f"trim: steps over codes {low} to {high}: " + " ".join(f"{step:+.3f}" for step in steps))


def bench_sparam(setting):
    die, _ = prepare(setting)
    die.corner_op()
    # Z parameters of the differential two-port (pads to outputs, with the pad and load capacitors):
    # a differential AC current into one port, the port resistors out of the way.
    for side in ("p", "n"):
        die.sim.command(f"alter rport{side} r=1e12")
    sweep = "ac dec 20 1e7 1e10"             # K and mu, 10 MHz to 10 GHz
    # S11 on its own grid, 25 MHz steps from 0.1 to 1.5 GHz: it holds both band edges (R19), where
    # the decade sweep passes over 1.5 GHz between 1.41 and 1.58 GHz.
    band = f"ac lin {S11_POINTS} {S11_BAND[0]:g} {S11_BAND[1]:g}"
    die.sim.command("alter @iip[acmag]=1")
    die.sim.command("alter @iin[acmag]=-1")
    die.run("ac, current into port 1, S11 band", band)
    band_freqs = np.real(die.vec("frequency"))
    z11_band = die.vec("inp") - die.vec("inn")
    die.sim.command("alter @iip[acmag]=0")
    die.sim.command("alter @iin[acmag]=0")
    columns = []
    for port, (plus, minus) in enumerate((("iip", "iin"), ("iop", "ion"))):
        die.sim.command(f"alter @{plus}[acmag]=1")
        die.sim.command(f"alter @{minus}[acmag]=-1")
        die.run(f"ac, current into port {port + 1}", sweep)
        freqs = np.real(die.vec("frequency"))
        columns.append((die.vec("inp") - die.vec("inn"), die.vec("outp") - die.vec("outn")))
        die.sim.command(f"alter @{plus}[acmag]=0")
        die.sim.command(f"alter @{minus}[acmag]=0")
    z = np.empty((len(freqs), 2, 2), complex)
    z[:, 0, 0], z[:, 1, 0] = columns[0]
    z[:, 0, 1], z[:, 1, 1] = columns[1]
    s = measure.s_from_z(z, Z0)
    # S11 in use: the pads' reflection with the outputs on their 0.5 pF loads, which are inside the two-port.
    s11_use = (z11_band - Z0) / (z11_band + Z0)
    print(f"s11_max_db = {measure.s11_max_db(band_freqs, s11_use, *S11_BAND):.4f}")
    worst = int(np.argmax(np.abs(s11_use)))
    print(f"s11_worst_at_ghz = {band_freqs[worst] / 1e9:.4g}")
    k_min, f_k, mu_min, f_mu = measure.stability_worst(freqs, s)
    print(f"k_min = {min(k_min, 1e6):.6g}")
    print(f"k_min_at_ghz = {f_k / 1e9:.4g}")
    print(f"mu_min = {mu_min:.6g}")
    print(f"mu_min_at_ghz = {f_mu / 1e9:.4g}")


def noise_contributions(die, step, device_prefix="xdut."):
    """A .noise at 1 GHz on v(outp,outn): {device: output noise density}, checked to add up to the
    total and to hold a device of the circuit (one whose name starts with device_prefix)."""
    die.run(step, f"noise v(outp,outn) vp1 lin 1 {F_TEST:g} {F_TEST:g} 1")
    names = [name for name in die.sim.vectors() if name.lower().startswith("onoise_")]
    total = die.sim.value("onoise_spectrum")
    devices = {}
    for name in names:
        if name.lower() in ("onoise_spectrum", "onoise_total"):
            continue
        # a device's total, not one of its mechanisms (onoise_DEV_thermal, ..._idid, ...)
        if any(name != other and name.startswith(other + "_") for other in names):
            continue
        devices[name[len("onoise_"):]] = die.sim.value(name)
    added = math.sqrt(sum(value ** 2 for value in devices.values()))
    if not abs(added - total) <= 0.01 * total:
        raise BenchError(f"the devices' noise adds up to {added:.4g} V/rtHz, not the total {total:.4g}: a device is missed")
    if not any(name.startswith(device_prefix) or f".{device_prefix}" in name for name in devices):
        raise BenchError("no device of the circuit makes noise: the noise run did not reach it")
    return devices


def noise_figure_here(die, step, device_prefix="xdut."):
    """The noise figure at 1 GHz of the session's current circuit in the port fixture."""
    nf, _ = measure.noise_figure(noise_contributions(die, step, device_prefix), ["rportp", "rportn"])
    return nf


def bench_noise(setting):
    die, _ = prepare(setting)
    die.corner_op()
    devices = noise_contributions(die, "noise at 1 GHz")
    nf, shares = measure.noise_figure(devices, ["rportp", "rportn"])
    print(f"nf_db = {nf:.4f}")
    groups = {}
    for name, share in shares.items():
        # n.xdut.xcore.xpair.xm1a.nsg13_lv_nmos -> pair_m1 ; sides a and b together
        parts = [part for part in name.split(".") if part.startswith("x")]
        if len(parts) < 2 or parts[0] != "xdut":
            key = "bench_" + name.replace(".", "_")
        else:
            block = parts[-2][1:] if len(parts) >= 3 else parts[0][1:]
            device = parts[-1][1:]
            if device[-1:] in "ab" and len(device) > 1:
                device = device[:-1]
            key = f"{block}_{device}"
        groups[key] = groups.get(key, 0.0) + share
    for key, share in sorted(groups.items(), key=lambda item: -item[1]):
        if share >= 1e-3:
            print(f"share_{key} = {share:.4f}")


TONES = (1.00e9, 1.05e9)                # the IIP3 tones
TONE_WINDOW = (120e-9, 160e-9)          # two whole 20 ns periods of the common 50 MHz, after settling


def two_tone(die, pin, f1=TONES[0], f2=TONES[1], window=TONE_WINDOW):
    """One two-tone transient at pin dBm available per tone: ({f1, f2, 2f1-f2, 2f2-f1: output
    amplitude}, the pad's amplitude at f1), read over the window."""
    start, stop = window
    emf = math.sqrt(8 * Z0 * 1e-3 * 10 ** (pin / 10))     # differential EMF amplitude per tone
    half = emf / 2
    die.sim.command(f"alter @vp1[sin]=[ 0 {half:.9g} {f1:g} 0 ]")
    die.sim.command(f"alter @vn1[sin]=[ 0 {-half:.9g} {f1:g} 0 ]")
    die.sim.command(f"alter @vp2[sin]=[ 0 {half:.9g} {f2:g} 0 ]")
    die.sim.command(f"alter @vn2[sin]=[ 0 {-half:.9g} {f2:g} 0 ]")
    die.run(f"two-tone transient at {pin:g} dBm", f"tran 2p {stop:g} 0 2p")
    t = np.real(die.vec("time"))
    out = np.real(die.vec("outp") - die.vec("outn"))
    pad = np.real(die.vec("inp") - die.vec("inn"))
    amp = {f: measure.tone(t, out, f, start, stop) for f in (f1, f2, 2 * f1 - f2, 2 * f2 - f1)}
    return amp, measure.tone(t, pad, f1, start, stop)


def bench_iip3(setting):
    die, _ = prepare(setting)
    die.corner_op()
    f1, f2 = TONES
    levels = []
    for pin in TONE_LEVELS_DBM:
        amp, pad1 = two_tone(die, pin)
        got = measure.available_power_dbm(2 * pad1)   # matched check: the pad carries about half the EMF
        print(f"iip3 level {pin:g} dBm: pad {pad1:.5g} V, out f1 {amp[f1]:.5g} f2 {amp[f2]:.5g} "
              f"im3 {amp[2 * f1 - f2]:.4g} {amp[2 * f2 - f1]:.4g} V ({got:.2f} dBm from the pad)")
        levels.append({"pin_dbm": pin, "fund": (amp[f1], amp[f2]), "im3": (amp[2 * f1 - f2], amp[2 * f2 - f1])})
    value, sides = measure.iip3(levels)
    print(f"iip3_dbm = {value:.4f}")
    print(f"iip3_low_dbm = {sides['low']:.4f}")
    print(f"iip3_high_dbm = {sides['high']:.4f}")


def bench_startup(setting):
    ramp = 10e-6
    die, _ = prepare(setting, ramp)
    v_inp, idd = die.corner_op()
    design = {"idd": idd, "vbs": die.sim.value("xdut.vbs"), "vbp": die.sim.value("xdut.vbp"),
              "vbb": die.sim.value("xdut.vbb"), "inp": v_inp}
    branch = abs(die.device(MST, "ids"))
    print(f"startup_branch_ua = {branch * 1e6:.6g}")
    stop = ramp + 3e-6
    die.run("start-up transient from 0 V", f"tran 2n {stop:g} 0 5n uic")
    t = die.dead_start("the start-up run")
    records = {"idd": (t, -np.real(die.vec("vdd#branch")), design["idd"], ramp)}
    for name in ("vbs", "vbp", "vbb"):
        records[name] = (t, np.real(die.vec(f"xdut.{name}")), design[name], ramp)
    records["inp"] = (t, np.real(die.vec("inp")), design["inp"], ramp)
    try:
        worst, which, times = measure.settle_worst(records)
    except measure.NotSettled as stuck:
        # A stuck start-up is a measured failure, not a failed run: the bias never reached its design
        # value in the record, so its settling time is longer than the record after the ramp. That
        # span is printed as the figure (a lower bound), which fails the row.
        print(f"startup: stuck: {stuck}")
        print(f"settle_us = {stuck.span * 1e6:.5f}")
        print("settle: not settled by the end of the record; the figure is a lower bound")
        return
    for name, value in sorted(times.items()):
        print(f"settle {name}: {value * 1e6:.4f} us")
    print(f"settle_us = {worst * 1e6:.5f}")
    print(f"settle: the slowest is {which}")


def bench_cmrr(setting):
    die, _ = prepare(setting)
    die.corner_op()
    pad, out = die.ac_at("ac, differential drive")
    a_dm = out / pad
    die.sim.command("alter @vp1[acmag]=1")
    die.sim.command("alter @vn1[acmag]=1")
    die.run("ac, common-mode drive", f"ac lin 1 {F_TEST:g} {F_TEST:g}")
    v_cm = (die.vec("inp")[0] + die.vec("inn")[0]) / 2
    out_cm = die.vec("outp")[0] - die.vec("outn")[0]
    if abs(v_cm) == 0 or abs(out_cm) == 0:
        raise BenchError("the common-mode drive reached no pad or gave no differential output")
    cmrr = 20 * math.log10(abs(a_dm) / abs(out_cm / v_cm))
    print(f"cmrr_db = {cmrr:.4f}")


def bench_function(setting):
    # A 1 us ramp, the tone from 2 us, a whole 20 ns read from 2.06 us. Up to the tone, steps of up to
    # 1 ns (only the ramp moves); from it on, a bench-side PWL source with a corner every 20 ps, on a
    # resistor of its own, puts a time point there, so the tone is read on 50 points a period. On the
    # extracted core's finger-by-finger RF devices a run with 10 ps steps throughout took over
    # 10 minutes a corner.
    ramp = 1e-6
    tone_start = 2.0e-6
    points = [(tone_start + k * MARK_STEP, k % 2) for k in range(int(round(80e-9 / MARK_STEP)) + 1)]
    marks = ["* time marks from the tone's start: a PWL corner every 20 ps on a resistor of its own",
             "Vmarks marks 0 pwl(0 0"]
    for chunk in range(0, len(points), 40):
        marks.append("+ " + " ".join(f"{t:.12g} {v}" for t, v in points[chunk:chunk + 40]))
    marks += ["+ )", "Rmarks marks 0 1k"]
    die, _ = prepare(setting, ramp, marks)
    _, idd = die.corner_op()
    start = tone_start + 60e-9
    stop = start + 20e-9
    emf = 0.010                                    # 10 mV differential: -34 dBm available, small signal
    die.sim.command(f"alter @vp1[sin]=[ 0 {emf / 2:g} {F_TEST:g} {tone_start:g} ]")
    die.sim.command(f"alter @vn1[sin]=[ 0 {-emf / 2:g} {F_TEST:g} {tone_start:g} ]")
    die.run("transient from the supply ramp with a 1 GHz tone", f"tran 20p {stop:g} 0 1n uic")
    t = die.dead_start("the function run")
    pad = measure.tone(t, np.real(die.vec("inp") - die.vec("inn")), F_TEST, start, stop)
    out = measure.tone(t, np.real(die.vec("outp") - die.vec("outn")), F_TEST, start, stop)
    idd_end = -np.real(die.vec("vdd#branch"))[-1]
    print(f"idd_end_ma = {idd_end * 1e3:.6g}")
    if not abs(idd_end - idd) <= 0.05 * idd:
        raise BenchError(f"the supply current at the end, {idd_end * 1e3:.4g} mA, is not the operating point's "
                         f"{idd * 1e3:.4g} mA within 5%: the circuit had not come up when the tone was read")
    print(f"gain_db = {measure.gain_db(out, pad):.4f}")


def bench_model(setting):
    from . import model            # the model bench (birga.model) builds on this module
    model.bench_model(setting)


BENCHES = {"function": bench_function, "sparam": bench_sparam, "ac": bench_ac, "noise": bench_noise,
           "iip3": bench_iip3, "startup": bench_startup, "cmrr": bench_cmrr, "model": bench_model}


def _imported_errors():
    """The same error classes as imported by birga.model: run as python -m birga.bench, this module
    is __main__, and the model bench's import of birga.bench makes a second copy of each class."""
    import birga.bench as imported
    from birga import ngspice as imported_ngspice
    return (imported.BenchError, imported_ngspice.SimulationError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="birga.bench", description=__doc__.split("\n\n")[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=None, help="a mismatch sample (by hand)")
    parser.add_argument("--netlist", help="leaf cells from this file (by hand)")
    parser.add_argument("--folder", help="the run folder (by hand; default build/bench/BENCH-CORNER)")
    args = parser.parse_args(argv)
    try:
        setting = Setting(args.bench, args.corner, args.seed, args.netlist, args.folder)
        print(f"bench {args.bench}: corner {setting.corner}, {setting.temp:g} C, {setting.vdd:g} V, "
              f"seed {setting.seed or 'none'}, {setting.view}, in {setting.folder}")
        BENCHES[args.bench](setting)
    except (BenchError, SimulationError, measure.MeasureError, trim.TrimError, *_imported_errors()) as error:
        print(f"bench {args.bench} failed: {error}", file=sys.stderr)
        print(f"bench {args.bench} failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
