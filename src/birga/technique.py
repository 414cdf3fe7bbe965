"""What each gm-boost adds: the whole circuit with each boost's RF drive taken away, at one trim code.

    python3 -m birga.technique [--out doc/technique.md]

A design study, not a sign-off bench. At the tt corner, on the leaf schematics (build/netlist),
in the standard port fixture (benches/fixture.spice), three variants of the whole circuit:

  built       the circuit as built;
  no_active   the active boost undriven: the pad-side terminal of each Cac (Caca, Cacb, boost.spice)
              moved from the opposite pad to vss. Cac blocks DC, so M2's gate keeps its bias (vbp
              through R2) and its operating point; only its RF drive is gone;
  no_passive  the cross-coupling removed: the pad-side terminal of each Cc (Cca, Ccb, pair.spice)
              moved from the opposite pad to vss, so M1 is a plain common-gate stage.

The neutralising capacitors (Cx, Cn in pair, Cn2 in boost) are kept as built in every variant.
Each variant is an edited copy of the leaf netlists, cells.spice in its run folder; the
edit must hit exactly the two expected capacitor lines with the expected nodes, or the study
fails. The product files are never changed.

The built circuit is trimmed as production trims it (birga.bench: 27 C, 1.2 V, birga.trim.pick),
and all three variants run at that code, so the bias currents are the same and only the AC paths
differ; the supply current and the M1 and M2 currents of each variant must agree with the built
circuit's within 1%. Each variant's own trim readings are taken too, and its best code (nearest
16 dB) is reported. Each variant runs in its own process (one ngspice session a process, one
thread), the built one first, then the others (the two edited variants and the control run below)
at most two at a time; its figures come from the benches'
own functions (birga.bench.bench_ac, bench_sparam, bench_noise, on a die held at the study's code),
and from a few more readings at 1 GHz taken the same way: S11 (z11 of the differential port, as
bench_sparam takes it), the gate swings of M1 and M2 over the opposite pad's, and the op figures
of M1a and M2a (ids, gm, gmb, gds). The table goes to --out, with the command and UTC date.

    python3 -m birga.technique --variant no_active --code 7 --noopiter    one variant alone (what the study runs)

The edited circuits have the built one's operating point, but ngspice does not always find it the
same way: with Cac's pad side on vss, the operating point at code 2 (a trim reading) is reached
only after its dynamic gmin stepping fails (true gmin stepping then completes), which
birga.ngspice refuses. The two edited variants therefore run with `.option noopiter` (gmin stepping
from the start, which reached every code's operating point), and so does a control run of the
built circuit (built_noopiter), whose figures must equal the built circuit's without the option
(CONTROL_TOL), so that the option is shown not to move a figure. The built circuit's own run is the
benches' deck unchanged.

Setting (birga.bench) takes a run's header, cells and folder from its SIGNOFF_* variables; this
study sets them for that one call, so that every file of a run stays in its folder, build/technique/VARIANT
(VARIANT_noopiter with the option).
"""

import argparse
import cmath
import concurrent.futures
import contextlib
import datetime
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import bench, kit, measure, trim
from .ngspice import SimulationError

ROOT = kit.ROOT
CORNER = "tt"
AC_GROUND = "vss"
FOLDER = ROOT / "build" / "technique"
# variant: (what it is, {cell: {capacitor instance: (its gate-side node, its pad-side node)}})
VARIANTS = {
    "built": ("as built", {}),
    "no_active": ("active boost undriven (Cac's pad side to vss)",
                  {"boost": {"xcaca": ("g2a", "inn"), "xcacb": ("g2b", "inp")}}),
    "no_passive": ("cross-coupling removed (Cc's pad side to vss)",
                   {"pair": {"xcca": ("g1a", "inn"), "xccb": ("g1b", "inp")}}),
}
NOOPITER = ".option noopiter"
CONTROL_TOL = {"gain_db": 1e-3, "s11_max_db": 1e-3, "s11_1ghz_db": 1e-3, "nf_db": 1e-3, "idd_ma": 1e-5, "m1_gm_ms": 1e-4,
               "m2_gm_ms": 1e-4, "own_gain_db": 1e-3, "own_code": 0}
SAME_BIAS = 0.01            # supply, M1 and M2 currents of a variant agree with the built circuit's within 1%
PAPER_RATIO_TOL = 0.15      # the pad conductance ratio bears the (1 + A) estimate out within 15%
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
NODE = "xdut.xcore.{}.{}"   # a core node as ngspice names it
CC_PROBE = "@c.xdut.xcore.xpair.xcca.c1"   # the kit's capacitor inside Cca (capacitors_mod.lib, cap_cmim)


class StudyError(RuntimeError):
    """The study can't give its figures: an edit missed, a run failed, or the bias moved."""


# ---------------------------------------------------------------------------------------------
# The variants' netlists

def patch(text, cell, instances, ground=AC_GROUND):
    """The leaf netlist text with each named capacitor's pad-side node moved to the ground net.

    instances: {instance name (any case): (its gate-side node, its pad-side node)}. Every named
    instance must appear exactly once, as 'NAME gate pad cap_cmim ...', inside the one .subckt cell,
    which must have the ground net among its ports. Returns (new text, [the edited lines]).
    """
    lines = text.split("\n")
    subckts = [line.split() for line in lines if line.split()[:1] and line.split()[0].lower() == ".subckt"]
    if len(subckts) != 1 or len(subckts[0]) < 2 or subckts[0][1].lower() != cell:
        raise StudyError(f"the {cell} netlist should hold one .subckt {cell}, not {[words[1:2] for words in subckts]}")
    if ground not in [word.lower() for word in subckts[0][2:] if "=" not in word]:
        raise StudyError(f".subckt {cell} has no port {ground} to move the capacitors to")
    wanted = {name.lower(): nodes for name, nodes in instances.items()}
    hits = {}
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].lower() not in wanted:
            continue
        name = words[0].lower()
        gate, pad = wanted[name]
        if name in hits:
            raise StudyError(f"{cell}: {words[0]} appears twice")
        if len(words) < 4 or [word.lower() for word in words[1:4]] != [gate, pad, "cap_cmim"]:
            raise StudyError(f"{cell}: {line.strip()!r} is not '{words[0]} {gate} {pad} cap_cmim ...'")
        words[2] = ground
        lines[index] = " ".join(words)
        hits[name] = index
    missing = sorted(set(wanted) - set(hits))
    if missing:
        raise StudyError(f"{cell}: no line for {', '.join(missing)}")
    return "\n".join(lines), [lines[index] for index in sorted(hits.values())]


def cells_text(variant):
    """The variant's cells (every leaf of the macro, kit.leaves) and the edited lines."""
    _, edits = VARIANTS[variant]
    parts, edited = [], []
    for cell, path in zip(kit.leaves(), kit.cell_files("schematic")):
        if not path.is_file():
            raise StudyError(f"{path} is missing: run make netlist")
        text = path.read_text()
        if cell in edits:
            text, lines = patch(text, cell, edits[cell])
            edited += lines
        parts.append(text)
    unused = set(edits) - set(kit.leaves())
    if unused:
        raise StudyError(f"the edits name cells that are not leaves: {sorted(unused)}")
    return "\n".join(parts), edited


def run_name(variant, noopiter):
    """A run's name and its folder's under build/technique."""
    return variant + ("_noopiter" if noopiter else "")


def cells(variant, folder):
    """Write the variant's cells file into its run folder; return (its path, the edited lines)."""
    text, edited = cells_text(variant)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "cells.spice"
    out.write_text(text)
    return out, edited


# ---------------------------------------------------------------------------------------------
# One variant in this process

def setting(variant, folder, netlist):
    """birga.bench's Setting at the corner, with every file in the variant's folder."""
    table = kit.corner(CORNER)
    header = folder / "header.spice"
    header.write_text(kit.header(CORNER))
    given = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
             "SIGNOFF_CORNER": CORNER, "SIGNOFF_TEMP": str(table["temp"]), "SIGNOFF_VDD": str(table["vdd"])}
    saved = {name: os.environ.get(name) for name in [*given, "SIGNOFF_SEED"]}
    try:
        os.environ.update(given)
        os.environ.pop("SIGNOFF_SEED", None)
        return bench.Setting(f"technique-{variant}")
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value


@contextlib.contextmanager
def held_at(die, picked):
    """birga.bench's benches on this die, at the corner and the study's code, in place of their own
    trim: each bench's call of prepare() gets the same die back, its code set again (bench_ac
    leaves it at code 8)."""
    def prepare(setting, ramp=None, extra=(), judge_refused=False, every_code=False):
        # the study's die carries the ac bench's drain probes from the start (one()); no other lines.
        # every_code (bench ac's trim table) holds: the study read every code before (picked.gains_db)
        if ramp or (extra and tuple(extra) != tuple(bench.DRAIN_PROBES)):
            raise StudyError("the study runs no ramped or extended bench")
        if every_code and set(picked.gains_db) != set(trim.CODES):
            raise StudyError("bench ac asks for every code's gain, and the study's trim did not read them all")
        die.at(setting.temp, setting.vdd)
        die.set_code(picked.code)
        return die, picked
    saved = bench.prepare
    bench.prepare = prepare
    try:
        yield
    finally:
        bench.prepare = saved


def probes_at_1ghz(die, setting, code):
    """The study's own readings at the corner and code: op figures of M1a and M2a, Cc, the gate
    swings at 1 GHz over the opposite pad's, and z11 at 1 GHz as bench_sparam takes it."""
    die.at(setting.temp, setting.vdd)
    die.set_code(code)
    die.corner_op()
    for name, nets in (("m1", bench.M1A_NETS), ("m2", bench.M2A_NETS)):
        for value, scale, unit in (("ids", 1e3, "ma"), ("gm", 1e3, "ms"), ("gmb", 1e3, "ms"),
                                   ("gds", 1e3, "ms")):
            print(f"{name}_{value}_{unit} = {die.total(nets, value) * scale:.6g}")
    print(f"cc_ff = {abs(die.device(CC_PROBE, 'capacitance')) * 1e15:.6g}")
    # The fixture's differential drive (acdm = 1): gate swings over the opposite pad's.
    die.run("ac at 1 GHz, node swings", f"ac lin 1 {bench.F_TEST:g} {bench.F_TEST:g}")
    pad = die.vec("inp")[0] - die.vec("inn")[0]
    if abs(pad) == 0:
        raise StudyError("the drive reached no pad")
    swings = {
        # M1a's gate is driven from inn, so A1 = (g1a - g1b) / (inn - inp) on the differential drive
        "a1": (die.vec(NODE.format("xpair", "g1a"))[0] - die.vec(NODE.format("xpair", "g1b"))[0]) / -pad,
        "a2": (die.vec(NODE.format("xboost", "g2a"))[0] - die.vec(NODE.format("xboost", "g2b"))[0]) / -pad,
        "drain_gain": (die.vec("xdut.dp")[0] - die.vec("xdut.dn")[0]) / pad,     # birga's own nets dp, dn
    }
    for key, value in swings.items():
        print(f"{key}_mag = {abs(value):.6g}")
        print(f"{key}_deg = {math.degrees(cmath.phase(value)):.4f}")
    # z11 of the differential port at 1 GHz: as bench_sparam, a differential current into the pads
    # with the port resistors out of the way.
    for side in ("p", "n"):
        die.sim.command(f"alter rport{side} r=1e12")
    die.sim.command("alter @iip[acmag]=1")
    die.sim.command("alter @iin[acmag]=-1")
    try:
        die.run("ac at 1 GHz, current into port 1", f"ac lin 1 {bench.F_TEST:g} {bench.F_TEST:g}")
        z11 = die.vec("inp")[0] - die.vec("inn")[0]
    finally:
        die.sim.command("alter @iip[acmag]=0")
        die.sim.command("alter @iin[acmag]=0")
        for side in ("p", "n"):
            die.sim.command(f"alter rport{side} r={bench.PORT_HALF_OHM:g}")
    s11 = (z11 - bench.Z0) / (z11 + bench.Z0)
    print(f"s11_1ghz_db = {20 * math.log10(abs(s11)):.4f}")
    # each pad's own admittance: the differential impedance is two pads in series
    y_pad = 2 / z11
    print(f"pad_g_ms = {y_pad.real * 1e3:.6g}")
    print(f"pad_c_ff = {y_pad.imag / (2 * math.pi * bench.F_TEST) * 1e15:.6g}")


def one(variant, code=None, noopiter=False):
    """Run one variant in this process and print its figures ('name = number')."""
    folder = FOLDER / run_name(variant, noopiter)
    netlist, edited = cells(variant, folder)
    for line in edited:
        print(f"edited: {line}")
    run = setting(variant, folder, netlist)
    print(f"technique {variant}: corner {run.corner}, {run.temp:g} C, {run.vdd:g} V, {run.view}, "
          f"{NOOPITER if noopiter else 'the bench deck as is'}, in {run.folder}")
    die = bench.Die(run, extra=([NOOPITER] if noopiter else []) + list(bench.DRAIN_PROBES))
    readings = die.readings()                       # the tester's readings at 27 C, 1.2 V
    gains = trim.gains(readings)
    for step in trim.CODES:
        print(f"trim reading: code {step:2d} gain {gains[step]:.3f} dB")
    try:
        own = trim.pick(readings)
        own_code, reach = own.code, 1
    except trim.TrimError as refused:
        if code is None:
            raise                                      # the built circuit must trim
        print(f"own trim: {refused}")
        own_code = min(trim.CODES, key=lambda one_code: (round(abs(gains[one_code] - trim.TARGET_DB), 9), one_code))
        reach = 0
    print(f"own_code = {own_code}")
    print(f"own_gain_db = {gains[own_code]:.4f}")
    print(f"own_in_range = {reach}")
    used = own_code if code is None else code
    print(f"study_code = {used}")
    picked = trim.Trim(used, gains[used], gains)
    with held_at(die, picked):
        bench.bench_ac(run)
        bench.bench_sparam(run)
        bench.bench_noise(run)
    probes_at_1ghz(die, run, used)


# ---------------------------------------------------------------------------------------------
# The study: three processes and the table

def launch(variant, code=None, noopiter=False):
    command = [sys.executable, "-m", "birga.technique", "--variant", variant] + ([] if code is None else ["--code", str(code)])
    command += ["--noopiter"] if noopiter else []
    name = run_name(variant, noopiter)
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT,
                          env={**os.environ, "PYTHONPATH": str(ROOT / "src"), "PDK": "ihp-sg13g2"})
    log = FOLDER / name / "study.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        reason = next((line for line in done.stdout.splitlines() if "failed" in line), done.stderr.strip()[-300:])
        raise StudyError(f"{name}: {reason or 'exit ' + str(done.returncode)} (see {log})")
    figures, shares, edited = {}, {}, []
    for line in done.stdout.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            try:
                figures[found[1]] = float(found[2])
            except ValueError:
                raise StudyError(f"{name}: the figure {found[1]} is not a number: {found[2]!r}") from None
            if found[1].startswith("share_"):
                shares[found[1][len("share_"):]] = figures[found[1]]
        elif line.startswith("edited: "):
            edited.append(line[len("edited: "):])
    return figures, shares, edited


NEEDED = ("code", "idd_ma", "gain_db", "s11_max_db", "s11_worst_at_ghz", "nf_db", "own_code", "own_gain_db",
          "own_in_range", "study_code", "m1_ids_ma", "m1_gm_ms", "m1_gmb_ms", "m2_ids_ma", "m2_gm_ms",
          "cc_ff", "a1_mag", "a1_deg", "a2_mag", "a2_deg", "s11_1ghz_db", "pad_g_ms", "pad_c_ff", "drain_gain_mag")


def check(results, code):
    """Every figure there, every variant at the code, and the bias the same as the built circuit's."""
    for variant, (figures, _, edited) in results.items():
        missing = [name for name in NEEDED if name not in figures]
        if missing:
            raise StudyError(f"{variant}: no figure {', '.join(missing)}")
        if figures["code"] != code or figures["study_code"] != code:
            raise StudyError(f"{variant} ran at code {figures['code']:.0f}, not the built circuit's {code}")
        expected = sum(len(instances) for instances in VARIANTS[variant][1].values())
        if len(edited) != expected:
            raise StudyError(f"{variant}: {len(edited)} edited lines, not {expected}")
    base = results["built"][0]
    for variant, (figures, _, _) in results.items():
        for name in ("idd_ma", "m1_ids_ma", "m2_ids_ma"):
            if not abs(figures[name] - base[name]) <= SAME_BIAS * abs(base[name]):
                raise StudyError(f"{variant}: {name} {figures[name]:.5g} differs from the built circuit's "
                                 f"{base[name]:.5g} by over 1%: the edit moved the bias")


def compare(built, control):
    """The control run (the built circuit with the variants' deck option) must give the built run's figures."""
    for name, tol in CONTROL_TOL.items():
        if name not in built or name not in control:
            raise StudyError(f"the control run or the built run has no figure {name}")
        if not abs(control[name] - built[name]) <= tol:
            raise StudyError(f"{NOOPITER} moves {name}: {built[name]:.6g} without it, {control[name]:.6g} with it")


def document(results, code, stamp, command):
    base, _, _ = results["built"]
    delta = lambda figures, name: figures[name] - base[name]
    lines = [
        "# What each gm-boost adds",
        "",
        f"Generated by `{command}` (src/birga/technique.py) on {stamp}.",
        "Every figure is schematic, tt (27 C, 1.2 V, typical process and passives): the leaf schematics of build/netlist in the port",
        "fixture of the benches (benches/fixture.spice: 100 ohm differential port, 100 fF pads, 0.5 pF",
        f"loads), all three variants at code {code}, the code the production trim (27 C, 1.2 V) picks for",
        "the circuit as built, so that every bias current is the same and only the boosts' RF paths differ.",
        "Gain, S11 and NF are taken as the benches take them (birga.bench: bench_ac, bench_sparam,",
        "bench_noise); S11 and the pad conductance at 1 GHz from z11 of the differential port as",
        "bench_sparam takes it (each pad's admittance G + j 2 pi f C, its 100 fF pad capacitor included);",
        "A1 and A2 are the gate swings of M1 and M2 over the opposite pad's at 1 GHz; gm, gmb and the",
        "currents are the operating-point figures of M1a and M2a (one side).",
        "",
        "The variants, each an edited copy of the leaf netlists (the product files are unchanged):",
        "",
    ]
    for variant, (what, _) in VARIANTS.items():
        edited = results[variant][2]
        lines.append(f"- {variant}: {what}" + (": " + "; ".join(f"`{line}`" for line in edited) if edited else "."))
    lines += [
        "",
        "The neutralising capacitors are kept as built in every variant: Cx (each drain to its own pad),",
        "Cn (M1's gate to the opposite drain) and Cn2 (M2's gate to the opposite drain). Where a gate",
        "loses its drive, Cc or Cac (2.4 pF, 1.0 pF) holds it near AC ground (A1, A2 in the table), so its",
        "Cn or Cn2 (45 fF, 20 fF) then hangs from the opposite drain to a nearly still node. Cac and Cc",
        "block DC, so each edit leaves the operating point as it was: the supply current and the M1 and",
        f"M2 currents of every variant agree with the built circuit's within {SAME_BIAS:.0%} (checked).",
        "",
        f"The built circuit runs on the benches' deck as it is. The two edited variants run with `{NOOPITER}`",
        "(gmin stepping from the start): without it, no_active's operating point at code 2 (a trim reading)",
        "is reached only after ngspice's dynamic gmin stepping fails, which the benches refuse. The built",
        "circuit run again with the option gave the same figures (gain, S11, NF, supply current, gm, trim",
        "readings; checked in this run to 0.001 dB and 0.01 uA).",
        "",
        f"| variant (schematic, tt, code {code}) | gain at 1 GHz, dB | S11 at 1 GHz, dB | S11 worst 0.1-1.5 GHz, dB (at GHz) "
        "| NF at 1 GHz, dB | supply mA | M1a gm / gmb, mS | M2a gm, mS | A1 | A2 | pad G, mS / C, fF at 1 GHz |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for variant, (figures, _, _) in results.items():
        d = (lambda name, fmt="{:+.2f}": "" if variant == "built" else " (" + fmt.format(delta(figures, name)) + ")")
        lines.append(
            f"| {variant} | {figures['gain_db']:.2f}{d('gain_db')} | {figures['s11_1ghz_db']:.2f}{d('s11_1ghz_db')} | "
            f"{figures['s11_max_db']:.2f}{d('s11_max_db')} ({figures['s11_worst_at_ghz']:.3g}) | "
            f"{figures['nf_db']:.2f}{d('nf_db')} | {figures['idd_ma']:.3f} | "
            f"{figures['m1_gm_ms']:.2f} / {figures['m1_gmb_ms']:.2f} | {figures['m2_gm_ms']:.2f} | "
            f"{figures['a1_mag']:.3f} | {figures['a2_mag']:.3f} | {figures['pad_g_ms']:.2f}{d('pad_g_ms')} / "
            f"{figures['pad_c_ff']:.0f}{d('pad_c_ff', '{:+.0f}')} |")
    lines += [
        "",
        "Bracketed: the change from the built circuit. Each variant's own trim (its readings at 27 C and",
        "1.2 V, which is tt; the code nearest 16 dB):",
        "",
        "| variant (schematic, tt) | own code | gain at it, dB | within the trim's 0.5 dB |",
        "|---|---|---|---|",
    ]
    for variant, (figures, _, _) in results.items():
        lines.append(f"| {variant} | {figures['own_code']:.0f} | {figures['own_gain_db']:.2f} | "
                     f"{'yes' if figures['own_in_range'] else 'no: beyond the trim range'} |")
    keys = sorted({key for _, shares, _ in results.values() for key in shares},
                  key=lambda key: -results["built"][1].get(key, 0.0))
    keys = [key for key in keys if any(shares.get(key, 0.0) >= 0.02 for _, shares, _ in results.values())]
    lines += ["", "Noise factor shares at 1 GHz (F = 1 + the sum of the shares; both sides of each pair together;",
              "those of at least 0.02 in some variant):", "",
              "| variant (schematic, tt) | " + " | ".join(keys) + " |", "|---|" + "---|" * len(keys)]
    for variant, (_, shares, _) in results.items():
        lines.append(f"| {variant} | " + " | ".join(f"{shares.get(key, 0.0):.3f}" for key in keys) + " |")
    lines += ["", "## What the figures say", ""] + reading(results)
    return "\n".join(lines) + "\n"


def reading(results):
    """A few lines on the figures, each sentence from the figures of this run."""
    base, active, passive = (results[name][0] for name in ("built", "no_active", "no_passive"))
    out = []
    for variant, figures, boost in (("no_active", active, "the active boost's drive"),
                                    ("no_passive", passive, "the cross-coupling")):
        out.append(f"- Without {boost} ({variant}): gain {figures['gain_db'] - base['gain_db']:+.2f} dB, "
                   f"NF {figures['nf_db'] - base['nf_db']:+.2f} dB, S11 at 1 GHz "
                   f"{figures['s11_1ghz_db'] - base['s11_1ghz_db']:+.2f} dB and worst in band "
                   f"{figures['s11_max_db'] - base['s11_max_db']:+.2f} dB, pad conductance "
                   f"{base['pad_g_ms']:.2f} to {figures['pad_g_ms']:.2f} mS and capacitance {base['pad_c_ff']:.0f} to "
                   f"{figures['pad_c_ff']:.0f} fF, drain swing over the pad's "
                   f"{base['drain_gain_mag']:.2f} to {figures['drain_gain_mag']:.2f}; its own best code gives "
                   f"{figures['own_gain_db']:.2f} dB (code {figures['own_code']:.0f}).")
    g_moved = abs(active["pad_g_ms"] / base["pad_g_ms"] - 1)
    if g_moved < 0.02:
        out.append(f"- The active boost's drive adds no conductance at the pads (it moves {g_moved:.1%}): M2 drives the "
                   f"drains, not the pads. What it adds is gain ({base['gain_db'] - active['gain_db']:.2f} dB) and a lower "
                   f"NF ({active['nf_db'] - base['nf_db']:.2f} dB), and through Cac "
                   f"{base['pad_c_ff'] - active['pad_c_ff']:.0f} fF at each pad, which costs the match "
                   f"({active['s11_max_db'] - base['s11_max_db']:+.2f} dB on the worst S11 without it).")
    # The reference's passive boost: A = Cc / (Cc + Cgs1), and M1's transconductance at the pad gm1 (1 + A).
    # The kit's MOS reports its capacitances as op figures too, but these were not trusted here (cgg
    # about 10 fF for M1a's 72u/0.13u): the gate's load is taken from the measured A instead.
    load = base["cc_ff"] * (1 / base["a1_mag"] - 1)
    out.append(f"- Cross-coupling: M1's gate swings {base['a1_mag']:.3f} of the opposite pad's at 1 GHz "
               f"({base['a1_deg']:+.1f} deg); with Cc {base['cc_ff']:.0f} fF, A = Cc/(Cc + C) puts the gate's whole "
               f"effective load C (all that hangs on it, with its nodes' swings) at {load:.0f} fF. Without the cross-coupling it swings "
               f"{passive['a1_mag']:.3f}; without the active drive M2's gate swings {active['a2_mag']:.3f} "
               f"(as built {base['a2_mag']:.3f}).")
    gm1, gmb1, a1 = base["m1_gm_ms"], base["m1_gmb_ms"], base["a1_mag"]
    expected = ((1 + a1) * gm1 + gmb1) / (gm1 + gmb1)
    boost_gm = ((1 + a1) * gm1) / gm1
    measured = base["pad_g_ms"] / passive["pad_g_ms"]
    ratio_ok = abs(measured / expected - 1) <= PAPER_RATIO_TOL
    out.append(f"- M1's transconductance at the pad: the reference's gm1 (1 + A) is {boost_gm:.2f} times gm1 with the "
               f"measured A; with gmb1 ({gmb1:.2f} mS beside gm1 {gm1:.2f} mS), which the cross-coupling does not "
               f"boost, the pad conductance should rise {expected:.2f} times; it rises {measured:.2f} times "
               f"({passive['pad_g_ms']:.2f} to {base['pad_g_ms']:.2f} mS). "
               + (f"The reference's passive gm-boost is borne out ({measured / expected - 1:+.0%} from its estimate, "
                  f"within {PAPER_RATIO_TOL:.0%})." if ratio_ok else
                  f"That is not within {PAPER_RATIO_TOL:.0%} of the estimate: the pad's conductance here also carries "
                  "M1's output conductance against the drain swing, the sinks and the boost, which the estimate leaves out."))
    if "pair_m1" in results["built"][1] and "pair_m1" in results["no_passive"][1]:
        share_b, share_p = results["built"][1]["pair_m1"], results["no_passive"][1]["pair_m1"]
        out.append(f"- M1's share of the noise factor is {share_b:.3f} as built and {share_p:.3f} without the "
                   f"cross-coupling ({share_p / share_b:.2f} times).")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="birga.technique", description=__doc__.split("\n\n")[0])
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "technique.md")
    parser.add_argument("--variant", choices=sorted(VARIANTS), help="run this variant alone, in this process")
    parser.add_argument("--code", type=int, help="with --variant: the code to run at (default: its own trim)")
    parser.add_argument("--noopiter", action="store_true", help=f"with --variant: add '{NOOPITER}' to the deck")
    args = parser.parse_args(argv)
    if args.variant:
        try:
            one(args.variant, args.code, args.noopiter)
        except (StudyError, bench.BenchError, SimulationError, measure.MeasureError, trim.TrimError) as error:
            print(f"technique {args.variant} failed: {error}", file=sys.stderr)
            print(f"technique {args.variant} failed: {error}")
            return 1
        return 0
    command = " ".join(["python -m birga.technique", *(sys.argv[1:] if argv is None else argv)])
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    try:
        for variant in VARIANTS:                   # every edit checked before anything runs
            cells_text(variant)
        results = {"built": launch("built")}
        code = int(results["built"][0]["code"])
        print(f"technique: built trimmed to code {code}", flush=True)
        others = [variant for variant in VARIANTS if variant != "built"]
        with concurrent.futures.ThreadPoolExecutor(2) as pool:       # at most two ngspice processes
            jobs = [(name, code, True) for name in others] + [("built", code, True)]
            done = list(pool.map(lambda job: launch(*job), jobs))
        for (name, _, _), result in zip(jobs[:-1], done[:-1]):
            results[name] = result
        control = done[-1]
        print("technique: all runs done", flush=True)
        results = {variant: results[variant] for variant in VARIANTS}
        check(results, code)
        compare(results["built"][0], control[0])
    except StudyError as error:
        print(f"technique failed: {error}", file=sys.stderr)
        return 1
    text = document(results, code, stamp, command)
    args.out.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
