"""Birga's benches: the production trim, then one analysis, on one die in one ngspice session.

    python3 -m birga.bench BENCH                   under signoff (it sets SIGNOFF_HEADER, _NETLIST, _DIR, ...)
    python3 -m birga.bench BENCH --corner ss_hot   by hand: the corner's header from the locked limits,
                                                   the leaf netlists from build/netlist, in build/bench/

BENCH is one of function, sparam, ac, noise, noise_array, iip3, startup, cmrr, model (birga.model). Every bench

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
import contextlib
import hashlib
import copy
import dataclasses
import math
import multiprocessing
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import kit, measure, netlist, trim
from .netlist import subcircuits
from .ngspice import Session, SimulationError

ROOT = kit.ROOT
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
# holding vst low, Mst off once running) are judged by the start-up bench; the power-down switches
# (Mpd_*, Mtop in triode carrying the vg chain's 5 uA) and en's inverter are off or in triode by design.
# They are found by their nets, not their names (R30; the matched copies are bus instances, xmr2[3]):
# every one has its gate on a logic net (a trim bit, its inverse, en, enb or vst), except Msn, whose
# drain is vst. Every current source's gate is a bias line (vpg, vn, vnm, a leg's switched gate, a unit
# diode's). The spare leg Mpx, the wake-up detector's bias, is judged. A DAC leg whose bit is 0 carries
# no current and is left out by its current (under LEG_OFF_A).
BIAS_LOGIC_NETS = frozenset({"en", "enb", "vst", *(f"trim{bit}" for bit in range(4)), *(f"tb{bit}" for bit in range(4))})


def not_source(dev):
    """A bias device that switches or starts the bias rather than carrying a bias current."""
    return dev.block == "bias" and (dev.g in BIAS_LOGIC_NETS or "vst" in (dev.d, dev.s))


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
                try:
                    self.netlist.write_text(kit.cells_text("schematic"))     # every leaf of the macro (kit.leaves)
                except RuntimeError as error:
                    raise BenchError(str(error)) from None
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
# schematic (build/netlist/pair.spice, boost.spice under core.spice) in place of an extracted core,
# with the wire loads read from the extraction (design/spice/core_wires.spice, make wireloads).
SCHEMATIC_BENCHES = ("iip3",)
CORE_WIRES = ROOT / "design" / "spice" / "core_wires.spice"
WIRE_DIGEST = re.compile(r"^\*\s*extraction wiring digest:\s*([0-9a-f]{16})\s*$", re.M)
WIRE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)[a-z]*$")
WIRE_SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def wiring_digest(core_lines):
    """The digest that design/layout/wireloads.py writes into the wire loads' header, of an extracted
    core's wiring capacitance: each Cw element's two nets (in order) and value, sorted, names left out."""
    rows = []
    for line in core_lines:
        words = line.split()
        if not words or not words[0].lower().startswith("cw"):
            continue
        hit = WIRE_NUMBER.match(words[-1].lower()) if len(words) == 4 else None
        if not hit:
            raise BenchError(f"an unreadable wiring capacitance in the extracted core: {line!r}")
        a, b = sorted(word.lower() for word in words[1:3])
        rows.append(f"{a} {b} {float(hit.group(1)) * WIRE_SUFFIX.get(hit.group(2), 1.0):.6e}")
    return hashlib.sha256("\n".join(sorted(rows)).encode()).hexdigest()[:16]


def core_wires(core_text, leaves_text, wires_text):
    """The wire loads' element lines, every node checked: a port of core, 0, or an inner node of one of
    core's leaves as ngspice names it inside core (xpair.g1a). A misspelt or stale node would make a
    new node of its own, silently unconnected, so it is an error."""
    core = subcircuits(core_text).get("core")
    leaves = subcircuits(leaves_text)
    if core is None:
        raise BenchError(f"{CORE_SPICE} holds no .subckt core")
    ports, lines = core
    nodes = set(ports) | {"0"}
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        cell = words[-1]
        if cell not in leaves:
            raise BenchError(f"core holds {cell}, and the leaves hold no .subckt {cell}")
        inner_ports, inner_lines = leaves[cell]
        for inner in inner_lines:
            terms = [word for word in inner.split()[1:] if "=" not in word]
            terms = terms[:-1] if inner.startswith("x") else terms[:2]
            nodes |= {f"{words[0]}.{term}" for term in terms if term not in inner_ports and term != "0"}
    elements = []
    for raw in wires_text.split("\n"):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if len(words) != 4 or not words[0].lower().startswith("c") or not WIRE_NUMBER.match(words[3].lower()):
            raise BenchError(f"{CORE_WIRES} holds a line that is not a capacitor 'Cname a b value': {line!r}")
        for node in words[1:3]:
            if node.lower() not in nodes:
                raise BenchError(f"{CORE_WIRES} names node {node}, which is neither a port of core nor an inner "
                                 f"node of its leaves: regenerate it (make wireloads)")
        elements.append(line)
    if not elements:
        raise BenchError(f"{CORE_WIRES} holds no wire loads")
    return elements


def as_drawn(leaf_text):
    """A leaf's netlist with its MOS at pre_layout=0, as the extraction writes them. The kit's default,
    pre_layout=1, adds its own estimate of the layout to each MOS (a longer overlap lov and charge
    length dlq, and fringe cfrw); the wire loads bring the drawn core's own wiring in its place, and
    with both it would be counted twice."""
    out = []
    for line in leaf_text.split("\n"):
        words = line.split()
        if words[:1] and words[0].startswith("+") and "pre_layout" in line.lower():
            raise BenchError(f"a continuation line sets pre_layout, which as_drawn does not read: {line!r}")
        if words[:1] and words[0][0] in "xX" and any(word.lower() in netlist.MODELS for word in words):
            line = " ".join([word for word in words if not word.lower().startswith("pre_layout=")] + ["pre_layout=0"])
        out.append(line)
    return "\n".join(out)


def schematic_core(cells, folder):
    """A cells file with the extracted core replaced by the core's schematic: its leaves (pair, boost)
    with their MOS as drawn (as_drawn), and core.spice's core with the wire loads of
    design/spice/core_wires.spice inside it. Where the cells hold an extracted core, the wire loads
    must have been made from its wiring (the digest in their header), or they belong to another
    layout: run make wireloads."""
    text = cells.read_text()
    kept, inside, extracted = [], False, []
    for line in text.split("\n"):
        words = line.split()
        if words[:2] == [".subckt", "core"]:
            inside = True
        if not inside:
            kept.append(line)
        else:
            extracted.append(line)
        if inside and words and words[0].lower() == ".ends":
            inside = False
    leaves = []
    for cell in kit.core_leaves():
        path = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"{path} is missing: run make netlist")
        leaves.append(as_drawn(path.read_text()))
    if not CORE_WIRES.is_file():
        raise BenchError(f"{CORE_WIRES} is missing: run make wireloads")
    wires_text = CORE_WIRES.read_text()
    made_from = WIRE_DIGEST.search(wires_text)
    if not made_from:
        raise BenchError(f"{CORE_WIRES} does not say which extraction it was made from (its digest line)")
    if extracted and wiring_digest(extracted) != made_from.group(1):
        raise BenchError(f"{CORE_WIRES} was made from another extraction (wiring digest {made_from.group(1)}) than "
                         f"the core this run was handed ({wiring_digest(extracted)}): run make wireloads")
    core_text = CORE_SPICE.read_text()
    wires = core_wires(core_text, "\n".join(leaves), wires_text)
    core_lines = core_text.rstrip("\n").split("\n")
    ends = [i for i, line in enumerate(core_lines) if line.split()[:1] and line.split()[0].lower() == ".ends"]
    if len(ends) != 1:
        raise BenchError(f"{CORE_SPICE} must hold one .subckt core with one .ends")
    core_lines[ends[0]:ends[0]] = [f"* wire loads of the drawn core ({CORE_WIRES.relative_to(ROOT)}, "
                                   f"digest {made_from.group(1)})", *wires]
    print(f"schematic core: the core's schematic, MOS at pre_layout=0, with {len(wires)} wire loads from {CORE_WIRES.relative_to(ROOT)} "
          f"(extraction wiring digest {made_from.group(1)}"
          + (", this run's extraction)" if extracted else "; this run was handed no extracted core to compare)"))
    out = folder / "cells-schematic-core.spice"
    out.write_text("\n".join(kept + leaves + core_lines) + "\n")
    return out


def draws_mismatch(setting):
    """Whether the run draws a mismatch sample: a seed, or the kit's mismatch libraries in its header."""
    return bool(setting.seed) or "_mismatch" in setting.header.read_text()


def nominal_cells(setting):
    """The cells a run simulates: those signoff hands over, and for a run that draws no mismatch the
    same with each bus of identical MOS copies as one instance of m copies (birga.netlist.merge_copies,
    exact without mismatch; design note 81), written beside the run."""
    if draws_mismatch(setting):
        return setting.netlist
    text, gone = netlist.merge_copies(setting.netlist.read_text())
    if not gone:
        return setting.netlist
    path = setting.folder / f"{setting.netlist.stem}-merged.spice"
    head = (f"* {setting.netlist}, written by birga.netlist.merge_copies for a run without mismatch: each bus of\n"
            f"* identical MOS copies as one instance of m copies ({gone} instances merged away)\n")
    if not path.is_file() or path.read_text() != head + text:
        path.write_text(head + text)
    return path


def sources(setting):
    """The netlists the deck includes: the cells signoff hands over (their matched copies merged
    for a run without mismatch, nominal_cells), then core.spice only where they hold no core of
    their own (once the core is drawn, its extraction is the core; a deck with two .subckt core
    would let one silently win, R13), then the macro."""
    cells = nominal_cells(setting)
    names = netlist.subcircuits(cells.read_text())
    files = [cells] + ([] if "core" in names else [CORE_SPICE]) + [ROOT / "design" / "spice" / "birga.spice"]
    return files


def deck(setting, ramp=None, extra=(), name=None, macro=True):
    """The bench's deck. With a ramp (seconds), vdd rises from 0 in a transient from all nodes at 0 V.
    extra: more bench lines (a tester's load, the start-up bench's vst hold, the ac bench's drain probes, the model
    bench's block fixtures); name: the deck's file name (default the bench's). macro=False leaves out the
    macro and its port fixture (the model bench's deck of block fixtures: supply, trim pins and extra)."""
    supply = f"Vdd vdd 0 dc {{vdd}}" + (f" pwl(0 0 {ramp:g} {{vdd}})" if ramp else "")
    the_macro = [
        "* port currents for the two-port (zero unless a bench sets their AC magnitude)",
        "Iip 0 inp dc 0 ac 0", "Iin 0 inn dc 0 ac 0", "Iop 0 outp dc 0 ac 0", "Ion 0 outn dc 0 ac 0",
        "* en: a pin tied to vdd (enc = 1); the power-down bench alters enc's PWL to drop and raise it",
        "Venc enc 0 dc 1 pwl(0 1 1 1)",
        "Ben en 0 v=v(vdd)*v(enc)",
        "Xdut inp inn outp outn trim3 trim2 trim1 trim0 en wake vdd vss birga",
    ]
    lines = [
        f"* Birga bench {setting.bench}, corner {setting.corner}" + ("" if macro else ": block fixtures alone"),
        f".include {setting.header}",
        *(f".include {path}" for path in sources(setting)),
        *([f".include {ROOT}/benches/fixture.spice"] if macro else []),
        ".option method=gear reltol=1e-4 noopiter",
        supply,
        "Vss vss 0 0",
        "* trim pins: each follows vdd times its bit (alter @etN[gain]), as a pin tied to vdd or vss",
        *(f"Et{bit} trim{bit} 0 vdd 0 0" for bit in (3, 2, 1, 0)),
        *(the_macro if macro else []),
        *extra,
        ".end",
    ]
    path = setting.folder / f"{name or setting.bench}.sp"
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
        """The tester's readings at 27 C and 1.2 V: {code: (pad amplitude, output amplitude)} at 1 GHz, every code."""
        self.at(TRIM_TEMP, TRIM_VDD)
        found = {}
        for code in trim.CODES:
            self.set_code(code)
            pad, out = self.ac_at(f"trim reading, code {code}")
            found[code] = (abs(pad), abs(out))
        return found

    def trim(self, judge_refused=False, every_code=False):
        """The production trim of this die (trim.search: codes 0 and 15, then halving to the bracket of
        16 dB, at 27 C and 1.2 V). A die whose best code is beyond the trim's tolerance is refused
        (trim.TrimError), as production refuses it; with judge_refused the bench goes on at the
        closest code and says so (the start-up bench: the bias's start-up is judged on every die, and
        the refusal shows in its trim_error_27c_db). every_code: the bench reads the other codes too
        after the pick (bench ac: the trim's steps and its table), and the Trim holds every gain."""
        self.at(TRIM_TEMP, TRIM_VDD)
        readings = {}

        def read(code):
            if code not in readings:
                self.set_code(code)
                pad, out = self.ac_at(f"trim reading, code {code}")
                readings[code] = (abs(pad), abs(out))
            return readings[code]

        try:
            picked = trim.search(read)
        except trim.TrimRefused as refused:
            if not judge_refused:
                raise
            picked = trim.search(read, tolerance_db=1e9)
            print(f"trim: refused as production refuses it ({refused}); this bench goes on at the closest code")
        if every_code:
            picked = dataclasses.replace(picked, gains_db=trim.gains({code: read(code) for code in trim.CODES}))
        for code in sorted(readings):
            pad, out = readings[code]
            print(f"trim reading: code {code:2d} pad {pad:.6g} V out {out:.6g} V gain {20 * math.log10(out / pad):.3f} dB")
        print(f"trim: code {picked.code} at {TRIM_TEMP:g} C and {TRIM_VDD:g} V, {picked.gain_db:.3f} dB "
              f"({len(readings)} codes read)")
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
        if "[" in probe:             # a bus copy (xmr2[3]): ngspice reads @name[param] as an index
            return self.sim.show(probe.lstrip("@"), [value])[value]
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
            if not_source(dev):
                continue
            if dev.dummy:            # a drawn array's shorted end dummy
                continue
            if dev.block == "wake":      # the detector has its own benches and rows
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


def prepare(setting, ramp=None, extra=(), judge_refused=False, every_code=False):
    """Trim the die and bring it to the corner with the picked code (Die.trim for judge_refused, every_code)."""
    die = Die(setting, ramp, extra)
    picked = die.trim(judge_refused, every_code)
    die.at(setting.temp, setting.vdd)
    die.set_code(picked.code)
    return die, picked


# ---------------------------------------------------------------------------------------------
# The benches

# The drain pair's shunt admittance (R1, the core's output and every capacitance on dp and dn): two
# bench-side AC current sources reach the macro's drain nets by their hierarchical names, zero except
# in that reading.
DRAIN_PROBES = ("* drain probes: a differential AC current into xdut.dp and out of xdut.dn, zero unless read",
                "Idpp 0 xdut.dp dc 0 ac 0", "Idnp 0 xdut.dn dc 0 ac 0")
NF_BAND_POINTS = 8                      # the noise figure over the band: 0.2 GHz steps from 0.1 GHz, both edges
BAND_POINTS = S11_POINTS                # the gain over the band on S11's grid: 25 MHz steps, both edges


def band_phasors(die, step):
    """(frequencies, pad phasors, output phasors) of an ac sweep over the band on BAND_POINTS points."""
    die.run(step, f"ac lin {BAND_POINTS} {S11_BAND[0]:g} {S11_BAND[1]:g}")
    return (np.real(die.vec("frequency")), die.vec("inp") - die.vec("inn"), die.vec("outp") - die.vec("outn"))


def drain_shunt(die, freqs=(S11_BAND[0], F_TEST, S11_BAND[1])):
    """{f: (R, C)} of each drain's shunt admittance, the port's sources quiet (their resistors stay)."""
    kept = {source: die.device(f"@{source}", "acmag") for source in ("vp1", "vn1")}
    for source in kept:
        die.sim.command(f"alter @{source}[acmag]=0")
    die.sim.command("alter @idpp[acmag]=1")
    die.sim.command("alter @idnp[acmag]=-1")
    found = {}
    for freq in freqs:
        die.run(f"drain admittance at {freq / 1e9:g} GHz", f"ac lin 1 {freq:g} {freq:g}")
        found[freq] = measure.shunt_rc(freq, die.vec("xdut.dp")[0] - die.vec("xdut.dn")[0])
    die.sim.command("alter @idpp[acmag]=0")
    die.sim.command("alter @idnp[acmag]=0")
    for source, value in kept.items():
        die.sim.command(f"alter @{source}[acmag]={value:.12g}")
    return found


def bench_ac(setting):
    die, picked = prepare(setting, extra=DRAIN_PROBES, every_code=True)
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
    # The band at the trimmed code (rows gain_band of signoff/birga-cases.toml): the least and most
    # gain on a grid that holds both edges, and the gain at each edge.
    freqs, pads, outs = band_phasors(die, "ac over the band at the trimmed code")
    least, f_least, most, f_most = measure.gain_band_db(freqs, outs, pads, *S11_BAND)
    for name, index in (("gain_0g1_db", int(np.argmin(freqs))), ("gain_1g5_db", int(np.argmax(freqs)))):
        print(f"{name} = {measure.gain_db(abs(outs[index]), abs(pads[index])):.4f}")
    print(f"gain_band_min_db = {least:.4f}")
    print(f"gain_band_max_db = {most:.4f}")
    print(f"gain band: least at {f_least / 1e9:.4g} GHz, most at {f_most / 1e9:.4g} GHz")
    # The drain pole (R26): each drain's shunt R and C (C = Im(Y)/omega) at the band's edges and 1 GHz.
    for freq, (r_drain, c_drain) in drain_shunt(die).items():
        tag = f"{freq / 1e9:g}".replace(".", "g")
        print(f"drain_r_{tag}ghz_ohm = {r_drain:.2f}")
        print(f"drain_c_{tag}ghz_ff = {c_drain * 1e15:.2f}")
        if freq == F_TEST:
            print(f"drain_pole_ghz = {1 / (2 * math.pi * r_drain * c_drain) / 1e9:.4f}")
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


def noise_contributions(die, step, device_prefix="xdut.", freq=F_TEST):
    """A .noise at freq (1 GHz) on v(outp,outn): {device: output noise density}, checked to add up to
    the total and to hold a device of the circuit (one whose name starts with device_prefix)."""
    die.run(step, f"noise v(outp,outn) vp1 lin 1 {freq:g} {freq:g} 1")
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
    # The band (row nf_band of signoff/birga-cases.toml, which runs this bench with --band): the noise
    # figure at every 0.2 GHz from 0.1 to 1.5 GHz, both edges on the grid, and the worst of them. The
    # row is judged at the corners; a mismatch sample (a seed) reads 1 GHz only, as nf_mismatch asks.
    if not getattr(setting, "band", False) or setting.seed:
        return
    grid = np.linspace(S11_BAND[0], S11_BAND[1], NF_BAND_POINTS)
    figures = []
    for freq in grid:
        nf_f, _ = measure.noise_figure(noise_contributions(die, f"noise at {freq / 1e9:g} GHz", freq=freq),
                                       ["rportp", "rportn"])
        figures.append(nf_f)
        print(f"noise band: {freq / 1e9:.2f} GHz {nf_f:.4f} dB")
    worst, f_worst = measure.band_worst(grid, figures, *S11_BAND)
    print(f"nf_0g1_db = {figures[0]:.4f}")
    print(f"nf_1g5_db = {figures[-1]:.4f}")
    print(f"nf_band_max_db = {worst:.4f}")
    print(f"noise band: worst at {f_worst / 1e9:.4g} GHz")


# The noise figure with each drawn RF array as one kit instance (R21). The kit's RF MOS adds a fixed
# gate resistance per instance (rgo: 40 ohm NMOS, 22 ohm PMOS), divided by m only: the schematic's
# m single-finger instances share it out over every finger, while a drawn array with one gate ring
# carries it whole. This bench takes the core's schematic (schematic_core), writes each RF MOS of
# pair and boost as one kit instance per drawn array, the split read from the layout script's size
# table (birga.netlist.as_arrays, which refuses fingers that differ between schematic and layout),
# and runs the noise bench on it. Beside it the same bench runs on the finger-by-finger schematic
# core, in a process of its own (one ngspice session a process), so the cost of the array model shows.
CORE_TCL = ROOT / "design" / "layout" / "core.tcl"
PORT_RESISTORS = ["rportp", "rportn"]


def _without(text, names):
    """The netlist text without the named .subckt blocks."""
    kept, inside = [], False
    for line in text.split("\n"):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() in names:
            inside = True
        if not inside:
            kept.append(line)
        if inside and words and words[0].lower() == ".ends":
            inside = False
    return "\n".join(kept)


def array_cells(setting):
    """(the schematic core's cells file, the same with the drawn arrays, [netlist.Rewrite])."""
    cells = setting.netlist
    if "core" not in subcircuits(cells.read_text()):
        # leaf cells (by hand): schematic_core adds the core's leaves itself
        bare = setting.folder / "cells-without-core-leaves.spice"
        bare.write_text(_without(cells.read_text(), netlist.CORE_PARTS) + "\n")
        cells = bare
    fingers = schematic_core(cells, setting.folder)
    if not CORE_TCL.is_file():
        raise BenchError(f"{CORE_TCL} is missing: the drawn arrays can't be read")
    try:
        text, rewrites = netlist.as_arrays(fingers.read_text(), netlist.layout_arrays(CORE_TCL.read_text()))
    except netlist.NetlistError as error:
        raise BenchError(f"the drawn arrays of {os.path.relpath(CORE_TCL, ROOT)}: {error}") from None
    arrays = setting.folder / "cells-arrays.spice"
    arrays.write_text(text + "\n")
    return fingers, arrays, rewrites


def _variant(setting, name, cells, view):
    """The setting of one of the two dies, in a folder of its own."""
    run = copy.copy(setting)
    run.bench = f"{setting.bench}-{name}"
    run.folder = setting.folder / name
    run.folder.mkdir(parents=True, exist_ok=True)
    run.netlist, run.view = cells, view
    return run


def _noise_die(run, instances):
    """Trim, the corner's operating point, the gate resistance of each RF instance named in
    instances ({device: [(cell, instance)]}) and the noise at 1 GHz: a dict of the figures."""
    die, picked = prepare(run)
    v_inp, idd = die.corner_op()
    rg = {}
    for device, names in instances.items():
        for cell, name in names:
            path = f"{netlist.CORE_PARTS[cell]}.{name.lower()}"
            found = [dev for dev in die.devices if dev.block == "core" and dev.name == path]
            if len(found) != 1:
                raise BenchError(f"the core holds {len(found)} devices {path}, not one")
            value = die.device(f"@{found[0].path}", "rg")
            if not (math.isfinite(value) and value > 0):
                raise BenchError(f"{path}: the model gives a gate resistance of {value!r} ohm")
            rg[(device, path)] = value
    devices = noise_contributions(die, "noise at 1 GHz")
    nf, shares = measure.noise_figure(devices, PORT_RESISTORS)
    groups = {}
    for name, share in shares.items():
        key = netlist.array_group(name)
        groups[key] = groups.get(key, 0.0) + share
    return {"code": picked.code, "v_inp": v_inp, "idd": idd, "nf": nf, "groups": groups, "rg": rg}


def _child(pipe, work, args):
    """Run work(*args) in this forked process, its prints into its folder's noise.out; send back
    ("ok", figures) or ("failed", the reason)."""
    run = args[0]
    try:
        with open(run.folder / "noise.out", "w") as out, contextlib.redirect_stdout(out):
            result = ("ok", work(*args))
    except Exception as error:           # sent back whole: the parent fails the bench with it
        result = ("failed", f"{type(error).__name__}: {error} (see {run.folder / 'noise.out'})")
    pipe.send(result)
    pipe.close()


def _in_own_process(work, *args):
    """work(*args) in a forked process of its own, which holds its own ngspice session."""
    if Session._lib is not None:
        raise BenchError("ngspice is already loaded in this process: the second die must start first")
    context = multiprocessing.get_context("fork")
    receive, send = context.Pipe(duplex=False)
    sys.stdout.flush()
    sys.stderr.flush()
    process = context.Process(target=_child, args=(send, work, args))
    process.start()
    send.close()
    try:
        status, value = receive.recv()
    except EOFError:
        status, value = "failed", "the process ended without a result"
    process.join()
    if status != "ok" or process.exitcode != 0:
        raise BenchError(f"the run in {args[0].folder} failed: {value if status != 'ok' else f'exit {process.exitcode}'}")
    return value


def _print_die(figures, prefix, rewrites, arrays):
    for rewrite in rewrites:
        names = rewrite.names if arrays else (rewrite.device,)
        each = [figures["rg"][(rewrite.device, f"{netlist.CORE_PARTS[rewrite.cell]}.{name.lower()}")] for name in names]
        for name, value in zip(names, each):
            print(f"{prefix or 'arrays'}: {rewrite.cell}.{name} gate resistance {value:.4g} ohm (the model's rg)")
        side = 1.0 / sum(1.0 / value for value in each)
        print(f"{prefix}rg_{rewrite.device[1:]}_ohm = {side:.4f}")
    for key, share in sorted(figures["groups"].items(), key=lambda item: -item[1]):
        if share >= 1e-3:
            print(f"{prefix}share_{key} = {share:.4f}")


def bench_noise_array(setting):
    fingers, arrays, rewrites = array_cells(setting)
    for rewrite in rewrites:
        array = rewrite.array
        print(f"array {rewrite.cell}.{rewrite.device}: {rewrite.fingers} fingers as {array.arrays} arrays of "
              f"{array.fingers} ({array.prefix}nf, {array.prefix}arr of {os.path.relpath(CORE_TCL, ROOT)}), each "
              f"w {array.fingers * array.w * 1e6:.4g} um l {array.l * 1e6:.4g} um ng {array.fingers} m 1, "
              "as {:.4g} ad {:.4g} m2 ps {:.4g} pd {:.4g} m".format(*rewrite.junctions))
    # The finger-by-finger die first, in its own process (ngspice is not loaded here yet).
    plain = {rewrite.device: [(rewrite.cell, rewrite.device)] for rewrite in rewrites}
    drawn = {rewrite.device: [(rewrite.cell, name) for name in rewrite.names] for rewrite in rewrites}
    one = _in_own_process(_noise_die, _variant(setting, "fingers", fingers, "schematic core, RF MOS finger by finger"), plain)
    print(f"noise_array: the core's schematic with each drawn RF array one kit instance ({arrays})")
    print("view = schematic core, each drawn RF array one kit instance")
    many = _noise_die(_variant(setting, "arrays", arrays, "schematic core, each drawn RF array one kit instance"), drawn)
    print(f"nf_db = {many['nf']:.4f}")
    _print_die(many, "", rewrites, True)
    print(f"noise_array: the same bench on the finger-by-finger schematic core ({fingers}), for comparison")
    print(f"fingers_code = {one['code']}")
    print(f"fingers_v_inp = {one['v_inp']:.6g}")
    print(f"fingers_idd_ma = {one['idd'] * 1e3:.6g}")
    print(f"fingers_nf_db = {one['nf']:.4f}")
    _print_die(one, "fingers_", rewrites, False)
    print(f"nf_array_cost_db = {many['nf'] - one['nf']:.4f}")


TONES = (1.00e9, 1.05e9)                # the IIP3 tones
TONE_WINDOW = (120e-9, 160e-9)          # two whole 20 ns periods of the common 50 MHz, after settling
# The two-tone transient's largest step: 5 ps, 200 points a period of 1 GHz. Against 2 ps it read the
# same IIP3 within 0.002 dB at ff_hot (extracted benches by hand, 2026-12-24: -7.6757 against -7.6767
# dBm, the high side -7.3173 against -7.3181) in 157 s against 331 s.
TONE_STEP = 5e-12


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
    die.run(f"two-tone transient at {pin:g} dBm", f"tran {TONE_STEP:g} {stop:g} 0 {TONE_STEP:g}")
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


# The start-up branch (R22). The start-up device Mst must let go once the reference runs: a sense
# device that never pulls vst down leaves it injecting for good, the reference runs shifted and the
# 27 C trim hides the shift in its code. So the design bias is taken at an operating point with vst
# held low by a bench-side resistor from xdut.xbias.vst to 0 (Rhold at 1 ohm), which neither the
# reference nor the bias outputs carry the start-up's current in; the trim, the corner's own
# operating point and the transient run with Rhold at 1 Tohm, out of the way (1 pA at 1 V against
# Msp's 1.7 uA). Mst's current at the end of the transient is judged against the reference current,
# Mr2's (the leg through Rb: its copies, found by their nets and summed), of that design point.
VST = "xdut.xbias.vst"
MR2_NETS = {"d": "vx", "g": "vn", "s": "vr"}


def reference_current(die):
    """The reference current: Mr2's copies (bus instances xmr2[15] .. xmr2[0]) summed, at the present
    operating point or the last point of a transient."""
    return die.total(MR2_NETS, "ids", block="bias")
HOLD_ON_OHM, HOLD_OFF_OHM = 1.0, 1e12
STARTUP_RAMP = 10e-6                   # the supply ramp from 0 V
STARTUP_AFTER = 3e-6                   # the record after it
BRANCH_TAIL = 1e-6                     # Mst's current: its largest over the record's last microsecond
# The start-up transient's largest step, 10 ns: against 5 ns it read the settling 0.2459 against
# 0.2454 us at ss_cold and 0.0559 against 0.0562 us at tt (extracted benches by hand, 2026-12-24),
# in 40 s against 55 s.
STARTUP_STEP = 10e-9
# A beta multiplier also has a state at zero current: a design point whose reference is under 1 uA
# (13.7 uA at tt) is that state, not a design, and the bench refuses it.
REF_ON_A = 1e-6


def branch_fraction(t, i_branch, i_ref, tail=BRANCH_TAIL):
    """(the largest |i_branch| over the record's last `tail` seconds, that over |i_ref|).

    i_ref is the reference current the branch is judged against, a positive number. The window
    [t_end - tail, t_end] must hold at least two samples and lie inside the record."""
    t, i = measure._time_record(t, i_branch, "the start-up branch's record")
    ref = measure._scalar(i_ref, "the reference current", positive=True)
    tail = measure._scalar(tail, "the branch's window", positive=True)
    if t[-1] - t[0] < tail:
        raise measure.MeasureError(f"the record spans {t[-1] - t[0]:.4g} s, shorter than the branch's window {tail:.4g} s")
    window = t >= t[-1] - tail
    if np.count_nonzero(window) < 2:
        raise measure.MeasureError(f"the branch's window of {tail:.4g} s holds fewer than two samples")
    largest = float(np.max(np.abs(i[window])))
    return largest, largest / ref


def hold_vst(die, ohm):
    die.sim.command(f"alter rhold r={ohm:g}")


def bench_startup(setting):
    ramp = STARTUP_RAMP
    die, picked = prepare(setting, ramp, ["* vst held low for the design point (1 ohm), out of the way otherwise (1 Tohm)",
                                          f"Rhold {VST} 0 {HOLD_OFF_OHM:g}"], judge_refused=True)
    v_inp, idd = die.corner_op()
    print(f"trim_error_27c_db = {picked.error_db:.4f}")
    # The circuit's own operating point at the corner, the start-up as it is (Mst's current there)
    print(f"startup_op_branch_ua = {abs(die.device(MST, 'ids')) * 1e6:.6g}")
    hold_vst(die, HOLD_ON_OHM)
    v_design, idd_design = die.op("design operating point, vst held low")
    design = {"idd": idd_design, "vbs": die.sim.value("xdut.vbs"), "vbp": die.sim.value("xdut.vbp"),
              "vbb": die.sim.value("xdut.vbb"), "inp": v_design}
    i_ref = reference_current(die)
    vst_held = die.sim.value(VST)
    hold_vst(die, HOLD_OFF_OHM)
    print(f"design: vst held at {vst_held * 1e3:.4g} mV; idd {idd_design * 1e3:.6g} mA, V(inp) {v_design:.6g} V, "
          f"vbs {design['vbs']:.6g} V, vbp {design['vbp']:.6g} V, vbb {design['vbb']:.6g} V")
    print(f"ref_current_ua = {i_ref * 1e6:.6g}")
    if not i_ref >= REF_ON_A:
        raise BenchError(f"the design point's reference carries {i_ref * 1e6:.4g} uA (at least {REF_ON_A * 1e6:g} uA): "
                         "with vst held low it found the reference off, not its design bias")
    stop = ramp + STARTUP_AFTER
    die.sim.command(f"save all {MST}[ids]")
    die.run("start-up transient from 0 V", f"tran 2n {stop:g} 0 {STARTUP_STEP:g} uic")
    t = die.dead_start("the start-up run")
    branch, fraction = branch_fraction(t, np.real(die.vec(f"{MST}[ids]")), i_ref)
    ref_end = reference_current(die)             # the record's last point
    print(f"ref_current_end_ua = {ref_end * 1e6:.6g}")
    print(f"startup_branch_ua = {branch * 1e6:.6g}")
    print(f"startup_branch_frac = {fraction:.6g}")
    print(f"startup: Mst's current, largest over the last {BRANCH_TAIL * 1e6:g} us of the record, over the design reference current")
    records = {"idd": (t, -np.real(die.vec("vdd#branch")), design["idd"], ramp)}
    for name in ("vbs", "vbp", "vbb"):
        records[name] = (t, np.real(die.vec(f"xdut.{name}")), design[name], ramp)
    records["inp"] = (t, np.real(die.vec("inp")), design["inp"], ramp)
    print_settling(records, "settle_us", "settle", "startup")
    print_wake_max(t, np.real(die.vec("wake")), 0.0, setting.vdd, "wake_startup_max_frac", "over the supply ramp and after it")
    print_wake_ready(t, np.real(die.vec(RDYB)), 0.0, np.real(die.vec("vdd")), "startup_wake_ready_us",
                     f"after the supply ramp's start (a {ramp * 1e6:g} us ramp from 0 V, en tied high)")


def print_wake_max(t, wake, start, vdd, figure, what):
    """The highest wake over the record from `start` on, over vdd (R31, R32): no tone is at the port, so
    a wake detector that is parked and qualified keeps it low."""
    after = t >= start
    if np.count_nonzero(after) < 2 or not np.all(np.isfinite(wake[after])):
        raise BenchError(f"no record of wake {what}")
    k = int(np.argmax(wake[after]))
    print(f"{figure} = {wake[after][k] / vdd:.6g}")
    print(f"wake: highest {wake[after][k] * 1e3:.4g} mV at {t[after][k] * 1e6:.4g} us, {what}, no tone")


RDYB = "xdut.xwake.rdyb"


def print_wake_ready(t, rdyb, start, vdd, figure, what):
    """The detector's qualifier (rdyb: high holds wake low) as a reading, not a row: the time from
    `start` after which rdyb stays under half the supply (vdd: the supply's record, or its value
    where it is steady) to the record's end, from which wake tells a tone's presence; a qualifier
    still high at the record's end is printed as such, with no figure."""
    after = t >= start
    if np.count_nonzero(after) < 2 or not np.all(np.isfinite(rdyb[after])):
        raise BenchError(f"no record of the detector's qualifier {what}")
    high = np.nonzero(after & (rdyb >= 0.5 * np.asarray(vdd)))[0]
    if high.size and high[-1] == len(t) - 1:
        print(f"wake ready: the qualifier still holds wake low at the record's end, {t[-1] * 1e6:.4g} us ({what})")
        return
    ready = t[high[-1] + 1] if high.size else t[after][0]
    print(f"{figure} = {(ready - start) * 1e6:.5f}")
    print(f"wake ready: the qualifier lets wake follow the detector {(ready - start) * 1e6:.4g} us {what}")


def print_settling(records, figure, label, stuck_label):
    """Print each quantity's settling time and the slowest as the figure (measure.settle_worst). A
    record that never settles is a measured failure, not a failed run: the bias never reached its
    design value, so its settling time is longer than the record after its start; that span is
    printed as the figure (a lower bound), which fails the row."""
    try:
        worst, which, times = measure.settle_worst(records)
    except measure.NotSettled as stuck:
        print(f"{stuck_label}: stuck: {stuck}")
        print(f"{figure} = {stuck.span * 1e6:.5f}")
        print(f"{label}: not settled by the end of the record; the figure is a lower bound")
        return
    for name, value in sorted(times.items()):
        print(f"{label} {name}: {value * 1e6:.4f} us")
    print(f"{figure} = {worst * 1e6:.5f}")
    print(f"{label}: the slowest is {which}")


# Power-down (R28). The die is trimmed and brought to its corner. From that operating point (on) a
# first transient drops en at PD_FALL and holds it low to PD_OFF_STOP: idd_off is the supply current
# averaged over its last PD_OFF_WINDOW. An operating point with en held low then prints each branch
# that still carries current, and a second transient starts from it and raises en at PD_RISE:
# enable_settle is the time from en's rise until the bias block's outputs vbs, vbp, vbb and vg stay
# within 1% of their final values, each within 10% of the on operating point (measure.settle_time);
# the pad's and the supply current's settling times are printed beside it. The off transient runs
# with a charge tolerance of PD_OFF_CHGTOL: with en low the nodes between off devices relax on fA,
# and at ss_cold ngspice's default (1e-14 C) held the time step at fs from 0.3 us on (an off-state
# run of 1 us had not ended after 5 minutes); the enable transient keeps the default.
PD_FALL, PD_OFF_STOP = 0.2e-6, 2.2e-6
PD_RISE, PD_STOP = 0.05e-6, 4.55e-6
PD_EDGE = 1e-9
PD_OFF_WINDOW = 0.5e-6
PD_OFF_CHGTOL = 1e-12
PD_LINES = ("vbs", "vbp", "vbb", "vg")
PD_BRANCH_A = 1e-9                     # the off operating point lists each device carrying more


def bench_powerdown(setting):
    die, picked = prepare(setting)
    v_inp, idd_on = die.corner_op()
    design = {name: die.sim.value(f"xdut.{name}") for name in PD_LINES}
    design["inp"], design["idd"] = v_inp, idd_on
    print(f"idd_on_ma = {idd_on * 1e3:.6g}")
    # en falls
    die.sim.command(f"alter @venc[pwl]=[ 0 1 {PD_FALL:g} 1 {PD_FALL + PD_EDGE:g} 0 {PD_OFF_STOP:g} 0 ]")
    die.sim.command(f"option chgtol={PD_OFF_CHGTOL:g}")
    die.run("power-down transient: en falls", f"tran 2n {PD_OFF_STOP:g} 0 5n")
    die.sim.command("option chgtol=1e-14")
    t = np.real(die.vec("time"))
    idd = -np.real(die.vec("vdd#branch"))
    window = (t >= PD_OFF_STOP - PD_OFF_WINDOW)
    if np.count_nonzero(window) < 10:
        raise BenchError("the off window holds fewer than ten samples")
    idd_off = float(np.trapezoid(idd[window], t[window]) / (t[window][-1] - t[window][0]))
    print(f"idd_off_ua = {idd_off * 1e6:.6g}")
    print(f"power-down: supply current averaged over {t[window][0] * 1e6:.3f} to {t[window][-1] * 1e6:.3f} us, "
          f"en low from {PD_FALL * 1e6:g} us; largest in that window {idd[window].max() * 1e6:.4g} uA")
    for name in ("inp", "inn", "outp", "outn", "wake"):
        print(f"off level {name}: {np.real(die.vec(name))[window][-1]:.4g} V")
    # each branch with en held low, from an operating point
    die.sim.command(f"alter @venc[pwl]=[ 0 0 {PD_RISE:g} 0 {PD_RISE + PD_EDGE:g} 1 {PD_STOP:g} 1 ]")
    die.sim.command("alter venc dc=0")
    _, idd_dc = die.op("operating point with en low")
    print(f"power-down operating point: supply {idd_dc * 1e6:.4g} uA")
    listed = []
    for dev in die.devices:
        ids = abs(die.device(f"@{dev.path}", "ids"))
        if ids > PD_BRANCH_A * dev.m:
            listed.append((ids, dev))
    for ids, dev in sorted(listed, key=lambda item: -item[0])[:12]:
        print(f"off branch: {dev.label()} {ids * 1e9:.4g} nA")
    # en rises, from the off operating point
    die.sim.command(f"save all {MST}[ids]")
    die.run("enable transient: en rises", f"tran 2n {PD_STOP:g} 0 5n")
    t = np.real(die.vec("time"))
    idd = -np.real(die.vec("vdd#branch"))
    if not abs(np.real(die.vec("en"))[0]) < 0.01 * setting.vdd:
        raise BenchError("the enable transient did not begin with en low")
    after = t > PD_RISE
    mst = np.abs(np.real(die.vec(f"{MST}[ids]")))
    print(f"startup_fired_ua = {mst[after].max() * 1e6:.6g}")
    print("power-down: the start-up device's largest current after en rises (the start-up fires)")
    records = {name: (t, np.real(die.vec(f"xdut.{name}")), design[name], PD_RISE) for name in PD_LINES}
    # beside the bias lines, not judged by enable_settle: the pad, whose level moves the bench's
    # 1 nF DC block (the application's network), and the supply current
    for name, record in (("inp", np.real(die.vec("inp"))), ("idd", idd)):
        try:
            print(f"enable_{name}_settle_us = {measure.settle_time(t, record, design[name], PD_RISE) * 1e6:.5f}")
        except measure.NotSettled as stuck:
            print(f"enable: {name} not settled by the end of the record ({stuck})")
    print_settling(records, "enable_settle_us", "enable settle", "enable")
    print_wake_max(t, np.real(die.vec("wake")), PD_RISE, setting.vdd, "wake_enable_max_frac", "from en's rise")
    print_wake_ready(t, np.real(die.vec(RDYB)), PD_RISE, setting.vdd, "enable_wake_ready_us", "after en rises")


# The wake-up detector on the whole macro (R27, R29): the die trimmed, then from its operating point
# at the corner a 1 GHz tone of WAKE_DETECT_DBM (wake_macro_detect) or WAKE_QUIET_DBM (wake_macro_quiet)
# available at the port, from WAKE_TONE_START; WAKE_STOP of transient at WAKE_STEP at most (10 points
# a period, as the leaf decks), with the trapezoidal rule (gear at 100 ps damps the 1 GHz swing; trap
# at 100 ps reads the detector's rise 4% low against 25 ps, benches/blocks/wake_detect.sp). At 50 ps
# the quiet record on the extracted core ran over 10 CPU-minutes. Detect: the
# run stops when wake crosses vdd/2 and prints the time from the tone's start; wake never high in the
# record prints the record's span as a lower bound, which fails the row. Quiet: the highest wake
# voltage over the whole record over vdd.
WAKE_DETECT_DBM, WAKE_QUIET_DBM = -25.0, -40.0
WAKE_TONE_START = 10e-9
WAKE_STOP = 3e-6
WAKE_STEP = 100e-12


def tone_emf(dbm, rport=PORT_HALF_OHM):
    """The differential EMF amplitude (V) of a tone whose available power at the port is dbm: the
    fixture's a, with a^2 / (8 * 2 * rport) W available."""
    return math.sqrt(16.0 * rport * 10 ** (dbm / 10.0) * 1e-3)


def _wake_macro(setting, dbm, detect):
    die, _ = prepare(setting)
    die.corner_op()
    emf = tone_emf(dbm)
    print(f"tone: {dbm:g} dBm available at the port, EMF {emf * 1e3:.4f} mV, from {WAKE_TONE_START * 1e9:g} ns")
    die.sim.command(f"alter @vp1[sin]=[ 0 {emf / 2:g} {F_TEST:g} {WAKE_TONE_START:g} ]")
    die.sim.command(f"alter @vn1[sin]=[ 0 {-emf / 2:g} {F_TEST:g} {WAKE_TONE_START:g} ]")
    die.sim.command("option method=trap")
    die.sim.command("save time wake outp outn inp inn vdd#branch")
    if detect:
        die.sim.command(f"stop when v(wake) > {setting.vdd / 2:g}")
    die.run(f"wake transient, {dbm:g} dBm", f"tran {WAKE_STEP:g} {WAKE_STOP:g} 0 {WAKE_STEP:g}")
    t = np.real(die.vec("time"))
    wake = np.real(die.vec("wake"))
    if t[-1] < WAKE_TONE_START:
        raise BenchError(f"the wake transient ended at {t[-1]:.4g} s, before the tone")
    before = t < WAKE_TONE_START
    if np.any(wake[before] > setting.vdd / 2):
        raise BenchError("wake is high before the tone")
    if detect:
        high = np.flatnonzero(wake > setting.vdd / 2)
        if high.size == 0:
            print(f"wake: not high by {t[-1] * 1e6:.4g} us; the figure is the record's span, a lower bound")
            print(f"wake_time_us = {(t[-1] - WAKE_TONE_START) * 1e6:.5f}")
            return
        k = int(high[0])
        t_cross = t[k - 1] + (setting.vdd / 2 - wake[k - 1]) / (wake[k] - wake[k - 1]) * (t[k] - t[k - 1])
        print(f"wake_time_us = {(t_cross - WAKE_TONE_START) * 1e6:.5f}")
    else:
        if t[-1] < WAKE_STOP * 0.999:
            raise BenchError(f"the quiet record ends at {t[-1]:.4g} s, not {WAKE_STOP:g} s")
        print(f"wake_max_frac = {wake.max() / setting.vdd:.6g}")
        print(f"wake: highest {wake.max() * 1e3:.4g} mV over {t[-1] * 1e6:.4g} us")


def bench_wake_macro_detect(setting):
    _wake_macro(setting, WAKE_DETECT_DBM, detect=True)


def bench_wake_macro_quiet(setting):
    _wake_macro(setting, WAKE_QUIET_DBM, detect=False)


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


# The supply current split by block, for the datasheet (python -m birga.curves, part supply_tt). The
# core draws from vdd through R1 and the M2 branches (Rs2 into M2) only, and its drains have no other
# DC path (the buffer's coupling capacitors), so R1's current is M1's drain current less M2's: every
# device is found by its nets, on the schematic or the extraction alike. The buffer draws through its
# followers' drains, the wake-up detector through its devices on vdd (the spare leg's current is the
# bias block's: its PMOS Mpx sits on vdd). The bias block is the rest, checked against its own elements on vdd: each MOS
# with drain or source there, and each kit resistor there by its body current (r3_cmc's ibody is per
# copy: R1a's, m=2, reads 0.286 mA where M1a less M2a is 0.571 mA, schematic, tt, code 7).
SPLIT_AGREE = 0.01                     # the blocks add up to the supply current within 1%


def supply_split(die):
    """{"core", "buffer", "bias": current in A} at the die's operating point, taken here at its
    present corner and code; BenchError unless core, buffer and the bias block's own elements on vdd
    add up to the supply current within 1%."""
    _, idd = die.op("operating point, supply split")
    m1 = (die.total(M1A_NETS, "ids"), die.total({"d": "dn", "g": "xpair_g1b", "s": "inn"}, "ids"))
    m2 = (die.total(M2A_NETS, "ids"), die.total({"d": "dn", "g": "xboost_g2b", "s": "xboost_s2b"}, "ids"))
    buffer = die.total({"d": "vdd"}, "ids", block="buffer")
    wake = sum(abs(die.device(f"@{dev.path}", "ids")) for dev in die.devices
               if dev.block == "wake" and "vdd" in (dev.d, dev.s))
    cells = subcircuits("\n".join(path.read_text() for path in sources(die.setting)))
    if "bias" not in cells or "birga" not in cells:
        raise BenchError("the bench's netlist holds no .subckt bias or birga")
    ports = cells["bias"][0]
    placed = [line.split() for line in cells["birga"][1] if line.split()[0] == "xbias"]
    if len(placed) != 1 or len(placed[0]) != len(ports) + 2:
        raise BenchError("birga holds no single xbias instance with the bias block's ports")
    supply = {port for port, node in zip(ports, placed[0][1:]) if node == "vdd"}   # vdd, and the parked ispare
    own = sum(abs(die.device(f"@{dev.path}", "ids")) for dev in die.devices
              if dev.block == "bias" and supply & {dev.d, dev.s})
    for line in cells["bias"][1]:
        words = [word for word in line.split() if "=" not in word]
        resistor = line[0] == "x" and words[-1] in ("rppd", "rsil")
        if line[0] == "x" and words[-1] in netlist.MODELS or line[0] == "c" or words[-1] in ("cap_cmim", "cparasitic"):
            continue                         # MOS counted above; capacitors carry no DC
        if not supply & set(words[1:3] if resistor or line[0] != "x" else words[1:-1]):
            continue                         # a resistor's bulk is no DC path
        if not resistor:
            raise BenchError(f"the bias block's {words[0]} sits on vdd and its current is not read: {line}")
        m = float(dict(word.split("=", 1) for word in line.split() if "=" in word).get("m", 1))
        own += m * abs(die.device(f"@n.xdut.xbias.{words[0]}.nr1", "ibody"))
    if not all(math.isfinite(value) for value in (idd, *m1, *m2, buffer, wake, own)) or not idd > 0:
        raise BenchError("a current of the supply split is not a finite reading")
    for side, i1, i2 in zip("ab", m1, m2):
        if not 0 < i2 < i1:
            raise BenchError(f"M2{side} carries {i2 * 1e3:.4g} mA and M1{side} {i1 * 1e3:.4g} mA: R1{side} would carry none or less")
    m1, m2 = sum(m1), sum(m2)
    split = {"core": m1, "buffer": buffer, "wake": wake, "bias": idd - m1 - buffer - wake}
    print(f"supply split: core {m1 * 1e3:.4f} mA (R1 {(m1 - m2) * 1e3:.4f}, M2 branches {m2 * 1e3:.4f}), buffer "
          f"{buffer * 1e3:.4f} mA, wake-up detector {wake * 1e3:.4f} mA, bias {split['bias'] * 1e3:.4f} mA "
          f"(its own elements on vdd {own * 1e3:.4f} mA), supply {idd * 1e3:.4f} mA")
    if not abs(m1 + buffer + wake + own - idd) <= SPLIT_AGREE * idd:
        raise BenchError(f"core, buffer, detector and bias add up to {(m1 + buffer + wake + own) * 1e3:.4f} mA, not the supply "
                         f"current {idd * 1e3:.4f} mA within {SPLIT_AGREE:.0%}: a current is missed or counted twice")
    return split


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


BENCHES = {"powerdown": bench_powerdown, "wake_macro_detect": bench_wake_macro_detect,
           "wake_macro_quiet": bench_wake_macro_quiet, "function": bench_function, "sparam": bench_sparam, "ac": bench_ac, "noise": bench_noise,
           "noise_array": bench_noise_array, "iip3": bench_iip3, "startup": bench_startup, "cmrr": bench_cmrr, "model": bench_model}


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
    parser.add_argument("--band", action="store_true",
                        help="noise: also the noise figure over the band (row nf_band), on a die with no mismatch draw")
    args = parser.parse_args(argv)
    try:
        setting = Setting(args.bench, args.corner, args.seed, args.netlist, args.folder)
        setting.band = args.band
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
