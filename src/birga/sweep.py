"""The full band at every trim code on the model, beside the transistors (make sweep).

    python3 -m birga.sweep [--jobs N] [--out doc/sweep.md] [--data build/sweep]

1. At every corner of the specification, the model bench (python3 -m birga.bench model) on the
   extracted core (build/extracted/core.spice, make extract) with the bias, buffer and wake schematics:
   the model's parameters from the block benches, and its gain error against the transistors at the
   trimmed code.
2. At every corner, the model with those parameters in the port fixture at all 16 codes from 10 MHz
   to 10 GHz: gain (vout / vpad), S11 (differential, outputs on their loads) and noise figure
   (the port's resistors at 290 K): build/sweep/model_CORNER.csv.
3. At tt, the transistors (same cells), trimmed as production does, at codes 0, the picked code
   and 15, over the same grid: build/sweep/transistors_tt.csv; and how far model and transistors
   differ over 0.1 to 1.5 GHz and over the whole grid.

Each part is its own process (one ngspice session, one thread), up to --jobs at once. A part that
fails is written into the record with its reason, and the command exits non-zero. The record
(doc/sweep.md by default) is generated; it names the run and says which figures are model and
which are extracted-core transistor figures.
"""

import argparse
import concurrent.futures
import csv
import datetime
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import kit, measure, model, trim
from .bench import BenchError, Z0, PORT_HALF_OHM
from .ngspice import Session, SimulationError

ROOT = kit.ROOT
GRID = "dec 20 1e7 1e10"                   # 10 MHz to 10 GHz, 61 points
BAND = (1e8, 1.5e9)
BAND_POINTS = (1e8, 1e9, 1.5e9)              # the table's columns, read log-interpolated on GRID
TRANSISTOR_CODES = ("low", "picked", "high")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
COLUMNS = ["code", "freq_hz", "gain_db", "s11_db", "nf_db"]


def cells_file(folder):
    """The cells as signoff hands them to the benches (kit.cell_files): the drawn core extracted, the
    other blocks' schematics."""
    try:
        text = kit.cells_text("extracted")
    except RuntimeError as error:
        raise BenchError(str(error)) from None
    out = Path(folder) / "cells-extracted.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


# ---------------------------------------------------------------------------------------------
# One fixture swept: works on any session whose current circuit holds benches/fixture.spice and
# the port current sources Iip, Iin

class Swept:
    def __init__(self, sim, temp):
        self.sim, self.temp = sim, temp

    def run(self, step, analysis):
        return self.sim.run(step, analysis, self.temp)

    def vec(self, name):
        return np.array(self.sim.vector(name))

    def sweep(self, what):
        """(freqs, gain_db, s11_db, nf_db) over GRID."""
        self.run(f"{what}: ac", f"ac {GRID}")
        freqs = np.real(self.vec("frequency"))
        gain = np.abs(self.vec("outp") - self.vec("outn")) / np.abs(self.vec("inp") - self.vec("inn"))
        for side in ("p", "n"):
            self.sim.command(f"alter rport{side} r=1e12")
        self.sim.command("alter @iip[acmag]=1")
        self.sim.command("alter @iin[acmag]=-1")
        self.run(f"{what}: current into the pads", f"ac {GRID}")
        z = self.vec("inp") - self.vec("inn")
        self.sim.command("alter @iip[acmag]=0")
        self.sim.command("alter @iin[acmag]=0")
        for side in ("p", "n"):
            self.sim.command(f"alter rport{side} r={PORT_HALF_OHM:g}")
        s11 = np.abs((z - Z0) / (z + Z0))
        self.run(f"{what}: noise", f"noise v(outp,outn) vp1 {GRID} 1")
        self.sim.command("setplot noise1")          # a swept .noise leaves its spectra in noise1
        total = self.vec("onoise_spectrum")
        source = self.vec("onoise_rportp") ** 2 + self.vec("onoise_rportn") ** 2
        if len(total) != len(freqs) or np.any(source <= 0):
            raise BenchError(f"{what}: the noise sweep does not match the grid or the port makes no noise")
        nf = 10 * np.log10(np.real(total) ** 2 / np.real(source))
        return freqs, 20 * np.log10(gain), 20 * np.log10(s11), nf


def write_csv(path, note, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# {note}\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row[0], f"{row[1]:.6g}", f"{row[2]:.5f}", f"{row[3]:.5f}", f"{row[4]:.5f}"])


def read_csv(path):
    rows = []
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    for row in csv.DictReader(lines):
        rows.append({key: float(value) for key, value in row.items()})
    if not rows:
        raise BenchError(f"{path} holds no rows")
    return rows


# ---------------------------------------------------------------------------------------------
# The parts, each in its own process

def part_model(corner, params_path, data, stamp):
    """The model at all 16 codes over the grid at one corner."""
    table = kit.corner(corner)
    temp, vdd = float(table["temp"]), float(table["vdd"])
    folder = data / f"model-{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    params = model.read_params(params_path)
    osdi = model.compile_model(folder)
    sim = Session(folder / "sweep.log")
    sim.command(f"osdi {osdi}")
    rows = []
    for code in trim.CODES:
        sim.source(model.model_deck(folder, corner, params, vdd, code))
        sim.command(f"option temp={temp:g}")
        for side in ("p", "n"):
            sim.command(f"alter @rport{side}[dtemp]={16.85 - temp:g}")
        freqs, gain, s11, nf = Swept(sim, temp).sweep(f"model, code {code}")
        rows += [(code, f, g, s, n) for f, g, s, n in zip(freqs, gain, s11, nf)]
    write_csv(data / f"model_{corner}.csv", f"generated by python3 -m birga.sweep (make sweep) on {stamp}; "
              f"model (design/model/birga.va) with parameters from the block benches on the extracted core at "
              f"{corner} ({params_path})", rows)


def part_transistors(corner, data, stamp):
    """The whole circuit (extracted core) trimmed, then at codes 0, the picked code and 15 over the grid."""
    from . import bench
    folder = data / f"transistors-{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    setting = bench.Setting("sweep", corner, None, cells_file(folder))
    setting.folder = folder
    die, picked = bench.prepare(setting)
    die.corner_op()
    rows = []
    for code in sorted({0, picked.code, 15}):
        die.set_code(code)
        freqs, gain, s11, nf = Swept(die.sim, die.temp).sweep(f"transistors, code {code}")
        rows += [(code, f, g, s, n) for f, g, s, n in zip(freqs, gain, s11, nf)]
    write_csv(data / f"transistors_{corner}.csv", f"generated by python3 -m birga.sweep (make sweep) on {stamp}; "
              f"transistors, extracted core with the bias, buffer and wake schematics, at {corner}; trimmed code "
              f"{picked.code}", rows)
    print(f"picked = {picked.code}")


def part_bench(corner, data):
    """The model bench at one corner, by hand, on the extracted core: its figures and its parameters."""
    folder = data / f"bench-{corner}"
    cells = cells_file(folder)
    done = subprocess.run([sys.executable, "-m", "birga.bench", "model", "--corner", corner, "--netlist", str(cells)],
                          capture_output=True, text=True, cwd=ROOT)
    (folder / "model.out").write_text(done.stdout + done.stderr)
    figures = {m[1]: float(m[2]) for line in done.stdout.splitlines() if (m := FIGURE.match(line.strip()))
               and _number(m[2])}
    if done.returncode != 0:
        reason = next((line for line in done.stdout.splitlines() if "failed" in line), done.stderr.strip()[-300:])
        raise BenchError(reason)
    params = ROOT / "build" / "bench" / f"model-{corner}" / "model.params"
    if not params.is_file():
        raise BenchError(f"the model bench wrote no {params}")
    return figures, params


def _number(text):
    try:
        float(text)
        return True
    except ValueError:
        return False


def _child(argv):
    """A part run as its own process: python3 -m birga.sweep --part KIND CORNER DATA STAMP [PARAMS]."""
    kind, corner, data, stamp = argv[:4]
    try:
        if kind == "model":
            part_model(corner, Path(argv[4]), Path(data), stamp)
        elif kind == "transistors":
            part_transistors(corner, Path(data), stamp)
        else:
            raise BenchError(f"no part {kind}")
    except (BenchError, SimulationError, measure.MeasureError, trim.TrimError) as error:
        print(f"sweep part {kind} {corner} failed: {error}")
        return 1
    return 0


def _spawn(args):
    done = subprocess.run([sys.executable, "-m", "birga.sweep", "--part", *args], capture_output=True, text=True, cwd=ROOT)
    out = done.stdout + done.stderr
    if done.returncode != 0:
        reason = next((line for line in out.splitlines() if "failed" in line), out.strip()[-300:])
        raise BenchError(reason)
    return out


# ---------------------------------------------------------------------------------------------
# The record

def _interp(rows, code, key, freqs):
    pick = sorted((row for row in rows if row["code"] == code), key=lambda row: row["freq_hz"])
    return np.interp(np.log(freqs), np.log([row["freq_hz"] for row in pick]), [row[key] for row in pick])


def record(stamp, corners, benches, failures, data, out, picked_tt):
    lines = [f"# The full band at every code: the model beside the transistors",
             "",
             f"Generated by `python3 -m birga.sweep` (make sweep) on {stamp}; do not edit. The model is "
             "design/model/birga.va with the parameters that the model bench (`python3 -m birga.bench model`) "
             "fitted from block benches at each corner, on the extracted core (Magic, parasitics c) with the "
             "bias, buffer and wake schematics; the transistor figures are the whole circuit on the same cells. "
             "Gain is vout / vpad, S11 is differential with the outputs on 0.5 pF, NF has the port at 290 K. "
             "The model's figures are model figures; only the transistor columns are extracted-core figures.",
             "", "## The model bench at each corner (gain at 1 GHz at the trimmed code)", "",
             "| corner | code | transistors dB | model dB | error dB | S11 transistors / model dB | NF transistors / model dB |",
             "|---|---|---|---|---|---|---|"]
    for corner in corners:
        if corner in failures.get("bench", {}):
            lines.append(f"| {corner} | FAILED: {failures['bench'][corner]} | | | | | |")
            continue
        f = benches[corner]
        lines.append(f"| {corner} | {int(f['code'])} | {f['gain_transistors_db']:.3f} | {f['gain_model_db']:.3f} | "
                     f"{f['gain_error_signed_db']:+.3f} | {f['s11_transistors_db']:.2f} / {f['s11_model_db']:.2f} | "
                     f"{f['nf_transistors_db']:.2f} / {f['nf_model_db']:.2f} |")
    lines += ["", "## The model at every code (model figures)", "",
              "Gain at 0.1, 1.0 and 1.5 GHz; the worst S11 from 0.1 to 1.5 GHz; NF at 0.1, 1.0 and 1.5 GHz (1.5 GHz "
              "read log-interpolated between the grid's 1.41 and 1.58 GHz); "
              "the frequency where the gain has fallen 3 dB under its 1 GHz value (above 1 GHz).", ""]
    for corner in corners:
        path = data / f"model_{corner}.csv"
        if corner in failures.get("model", {}) or not path.is_file():
            lines += [f"### {corner}: FAILED: {failures.get('model', {}).get(corner, 'no sweep')}", ""]
            continue
        rows = read_csv(path)
        code_picked = int(benches[corner]["code"]) if corner in benches else None
        lines += [f"### {corner}" + (f" (trimmed code {code_picked})" if code_picked is not None else ""), "",
                  "| code | gain 0.1 / 1.0 / 1.5 GHz dB | worst S11 in band dB | NF 0.1 / 1.0 / 1.5 GHz dB | -3 dB above 1 GHz |",
                  "|---|---|---|---|---|"]
        for code in trim.CODES:
            # 0.1 and 1.0 GHz lie on the decade grid; 1.5 GHz does not (1.41 and 1.58 GHz do), so
            # every column is read log-interpolated at its exact frequency, never at a nearest point.
            g = [float(v) for v in _interp(rows, code, "gain_db", np.array(BAND_POINTS))]
            n = [float(v) for v in _interp(rows, code, "nf_db", np.array(BAND_POINTS))]
            fine = np.geomspace(BAND[0], BAND[1], 200)
            s11 = float(np.max(_interp(rows, code, "s11_db", fine)))
            hi = np.geomspace(1e9, 1e10, 400)
            gh = _interp(rows, code, "gain_db", hi)
            below = np.nonzero(gh < g[1] - 3)[0]
            f3 = f"{hi[below[0]] / 1e9:.2f} GHz" if len(below) else "over 10 GHz"
            mark = " (picked)" if code == code_picked else ""
            lines.append(f"| {code}{mark} | {g[0]:.2f} / {g[1]:.2f} / {g[2]:.2f} | {s11:.2f} | "
                         f"{n[0]:.2f} / {n[1]:.2f} / {n[2]:.2f} | {f3} |")
        lines.append("")
    lines += ["## Model against transistors at tt (codes 0, the picked code and 15)", ""]
    model_path, tr_path = data / "model_tt.csv", data / "transistors_tt.csv"
    if "tt" in failures.get("transistors", {}) or not tr_path.is_file() or not model_path.is_file():
        lines.append(f"FAILED: {failures.get('transistors', {}).get('tt', 'a sweep is missing')}")
    else:
        m_rows, t_rows = read_csv(model_path), read_csv(tr_path)
        lines += ["Largest |model - transistors| over 0.1 to 1.5 GHz, and over 10 MHz to 10 GHz (at the frequency given).", "",
                  "| code | gain dB, band | gain dB, 10 MHz-10 GHz | S11 dB, band | S11 dB, 10 MHz-10 GHz | NF dB, band | NF dB, 10 MHz-10 GHz |",
                  "|---|---|---|---|---|---|---|"]
        for code in sorted({row["code"] for row in t_rows}):
            cells = []
            for key in ("gain_db", "s11_db", "nf_db"):
                for lo, hi in (BAND, (1e7, 1e10)):
                    freqs = np.array([row["freq_hz"] for row in t_rows if row["code"] == code])
                    keep = (freqs >= lo * 0.999) & (freqs <= hi * 1.001)
                    tr = np.array([row[key] for row in t_rows if row["code"] == code])[keep]
                    mo = _interp(m_rows, code, key, freqs[keep])
                    worst = int(np.argmax(np.abs(mo - tr)))
                    cells.append(f"{mo[worst] - tr[worst]:+.2f} at {freqs[keep][worst] / 1e9:.3g} GHz")
            mark = " (picked)" if code == picked_tt else ""
            lines.append(f"| {int(code)}{mark} | " + " | ".join(cells[i] for i in (0, 1, 2, 3, 4, 5)) + " |")
        lines += ["", "The model's y parameters are G + jwC fitted over 0.1 to 1.5 GHz (birga.model), and its noise "
                  "at the input is white, taken at 1 GHz. Outside the band it carries neither the transistors' "
                  "coupling networks, which roll the gain off below 0.1 GHz (Cc with Rg, CCa with RB, the "
                  "fixture's DC blocks), nor their poles above 1.5 GHz; and in the band the transistors' noise "
                  "figure rises toward both edges where the model's stays flat. These differences are the "
                  "model's stated limits, not figures of the circuit."]
    if any(failures.values()):
        lines += ["", "## Failures", ""]
        for kind, found in failures.items():
            for corner, reason in found.items():
                lines.append(f"- {kind} at {corner}: {reason}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")


def record_again(args):
    """The record from the last run's files: each corner's model bench output and the sweeps' CSVs;
    the stamp is the last run's (the CSVs' first lines)."""
    data = args.data.resolve()
    corners = args.corner or list(kit.corners())
    failures = {"bench": {}, "model": {}, "transistors": {}}
    benches = {}
    for corner in corners:
        out = data / f"bench-{corner}" / "model.out"
        if not out.is_file():
            failures["bench"][corner] = f"{out} is missing"
            continue
        benches[corner] = {m[1]: float(m[2]) for line in out.read_text().splitlines()
                           if (m := FIGURE.match(line.strip())) and _number(m[2])}
        if not (data / f"model_{corner}.csv").is_file():
            failures["model"][corner] = "no model sweep"
    head = (data / "transistors_tt.csv").read_text().split("\n", 1)[0] if (data / "transistors_tt.csv").is_file() else ""
    stamp = re.search(r"on (\d{4}-\d\d-\d\d \d\d:\d\d UTC)", head)
    picked = re.search(r"trimmed code (\d+)", head)
    if not stamp:
        raise SystemExit(f"{data}/transistors_tt.csv holds no run stamp: run make sweep")
    record(stamp[1], corners, benches, failures, data, args.out, int(picked[1]) if picked else None)
    print(f"sweep: written {args.out} from the run of {stamp[1]}")
    return 1 if any(failures.values()) else 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--part"]:
        return _child(argv[1:])
    parser = argparse.ArgumentParser(prog="birga.sweep", description=__doc__.split("\n\n")[0])
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "sweep.md")
    parser.add_argument("--data", type=Path, default=ROOT / "build" / "sweep")
    parser.add_argument("--corner", action="append", help="only these corners (default: every corner)")
    parser.add_argument("--record-only", action="store_true",
                        help="write the record again from the data of the last run (build/sweep), running nothing")
    args = parser.parse_args(argv)
    if args.record_only:
        return record_again(args)
    corners = args.corner or list(kit.corners())
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    data = args.data.resolve()
    failures = {"bench": {}, "model": {}, "transistors": {}}
    benches, params = {}, {}
    picked_tt = None
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        jobs = {pool.submit(part_bench, corner, data): ("bench", corner) for corner in corners}
        if "tt" in corners:
            jobs[pool.submit(_spawn, ["transistors", "tt", str(data), stamp])] = ("transistors", "tt")
        while jobs:
            done, _ = concurrent.futures.wait(jobs, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in done:
                kind, corner = jobs.pop(future)
                try:
                    result = future.result()
                except (BenchError, OSError) as error:
                    failures[kind][corner] = str(error)
                    print(f"sweep: {kind} {corner}: FAILED: {error}", flush=True)
                    continue
                print(f"sweep: {kind} {corner}: done", flush=True)
                if kind == "bench":
                    benches[corner], params[corner] = result
                    jobs[pool.submit(_spawn, ["model", corner, str(data), stamp, str(params[corner])])] = ("model", corner)
                elif kind == "transistors":
                    found = re.search(r"^picked = (\d+)$", result, re.M)
                    picked_tt = int(found[1]) if found else None
    record(stamp, corners, benches, failures, data, args.out, picked_tt)
    print(f"sweep: written {args.out}")
    return 1 if any(failures.values()) else 0


if __name__ == "__main__":
    raise SystemExit(main())
