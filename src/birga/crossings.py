"""Birga's crossings: the shortest whole-circuit benches at corners the specification's ranges allow
but its five locked corners do not hold, run outside CI (make crossings).

    python3 -m birga.crossings [--view extracted|schematic] [--out doc/crossings.md]

Each crossing is a process, a supply, a temperature and a passives corner (rppd and cap_cmim at
bcs, typ or wcs): slow and cold at high supply, fast and hot at low and high supply, and passives
set against the transistors (a fast die with low-resistance passives, a slow die with them). At each,
the ac, sparam and noise benches of src/birga/bench.py run as in sign-off (trim at 27 C and 1.2 V,
then the crossing), one process and one ngspice thread each, and the table records every figure,
failures too. The view is the extracted core (build/extracted/core.spice from `signoff extract`)
with the bias and buffer schematics, or the schematics alone. A crossing that misses a row is kept
as a corner of signoff/birga-cases.toml or listed in signoff/pending.
"""

import argparse
import concurrent.futures
import datetime
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

CROSSINGS = {
    # name: the crossing; what it stands for is in REASON
    "ff_hot": {"name": "ff_hot", "process": "ff", "vdd": 1.08, "temp": 125, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "ff_hot_hv": {"name": "ff_hot_hv", "process": "ff", "vdd": 1.32, "temp": 125, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "ff_hot_lr": {"name": "ff_hot_lr", "process": "ff", "vdd": 1.08, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "tt_hot": {"name": "tt_hot", "process": "tt", "vdd": 1.08, "temp": 125},
    "tt_hot_hr": {"name": "tt_hot_hr", "process": "tt", "vdd": 1.08, "temp": 125, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "ss_cold_hv": {"name": "ss_cold_hv", "process": "ss", "vdd": 1.32, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "ff_cold_lv": {"name": "ff_cold_lv", "process": "ff", "vdd": 1.08, "temp": -40, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "ss_hot_lr": {"name": "ss_hot_lr", "process": "ss", "vdd": 1.08, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "ff_cold_hr": {"name": "ff_cold_hr", "process": "ff", "vdd": 1.32, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
}
REASON = {
    "ff_hot": "fast, hot, low supply, high-resistance passives (a locked corner: the first crossing found)",
    "ff_hot_hv": "as ff_hot at the high supply",
    "ff_hot_lr": "as ff_hot with low-resistance passives: the 27 C trim picks a lower code",
    "tt_hot": "typical die, hot, low supply",
    "tt_hot_hr": "typical die, hot, low supply, high-resistance passives",
    "ss_cold_hv": "slow and cold at the high supply",
    "ff_cold_lv": "fast and cold at the low supply",
    "ss_hot_lr": "slow and hot at low supply with low-resistance passives (passives against transistors)",
    "ff_cold_hr": "fast and cold at the high supply with high-resistance passives (passives against transistors)",
}
BENCHES = ("ac", "sparam", "noise")
SHOWN = {"ac": ("code", "gain_db", "gain_untrimmed_db", "headroom_v", "m2_share", "trim_error_27c_db"),
         "sparam": ("s11_max_db", "k_min"), "noise": ("nf_db",)}
LIMITS = {"gain_db": (14.5, 17.5), "s11_max_db": (None, -10.0), "nf_db": (None, 5.0), "headroom_v": (0.05, None),
          "k_min": (1.0, None), "m2_share": (0.25, None)}
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def cells(view):
    """The cells file of a view: the extracted core with the bias and buffer schematics, or the schematics."""
    folder = ROOT / "build" / "crossings"
    folder.mkdir(parents=True, exist_ok=True)
    if view == "extracted":
        parts = [ROOT / "build/extracted/core.spice", ROOT / "build/netlist/bias.spice", ROOT / "build/netlist/buffer.spice"]
    else:
        parts = [ROOT / f"build/netlist/{cell}.spice" for cell in ("pair", "boost", "bias", "buffer")]
    for part in parts:
        if not part.is_file():
            raise SystemExit(f"{part} is missing: run make netlist layout extract")
    path = folder / f"cells-{view}.spice"
    path.write_text("\n".join(part.read_text() for part in parts))
    return path


def run(bench, crossing, netlist):
    command = [sys.executable, "-m", "birga.bench", bench, "--corner", crossing, "--netlist", str(netlist)]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT,
                          env={**os.environ, "PYTHONPATH": str(ROOT / "src")})
    figures, notes = {}, []
    for line in done.stdout.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            figures[found[1]] = float(found[2])
        elif line.startswith("headroom: least at"):
            notes.append(line.split("least at ", 1)[1])
    failure = None
    if done.returncode:
        failure = next((line for line in done.stdout.splitlines() if "failed" in line), done.stderr.strip()[-200:] or "exit non-zero")
    return bench, crossing, figures, notes, failure


def misses(figures):
    out = []
    for name, (low, high) in LIMITS.items():
        if name in figures and ((low is not None and figures[name] < low) or (high is not None and figures[name] > high)):
            out.append(name)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="birga.crossings")
    parser.add_argument("--view", choices=("extracted", "schematic"), default="extracted")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "crossings.md")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    args = parser.parse_args(argv)
    netlist = cells(args.view)
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    jobs = [(bench, crossing) for crossing in CROSSINGS for bench in BENCHES]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for bench, crossing, figures, notes, failure in pool.map(lambda job: run(*job, netlist), jobs):
            results[(bench, crossing)] = (figures, notes, failure)
            print(f"crossing {crossing}: {bench} {'FAILED: ' + failure if failure else 'done'}", flush=True)
    lines = [f"# Birga at the crossings ({args.view} core)", "",
             f"Generated by `python3 -m birga.crossings --view {args.view}` (make crossings) on {stamp}; every",
             f"figure is from the {args.view} core" + (" (build/extracted/core.spice, parasitics c) with the bias and buffer"
                                                       " schematics" if args.view == "extracted" else " and schematics") +
             ", after the production trim at 27 C and 1.2 V on the crossing's process. A figure past its",
             "limit is marked MISS; a bench that failed is marked FAILED with its reason.", "",
             "| crossing | process, supply, temperature, passives | code | gain dB | S11 dB | NF dB | headroom V (device) | K | state |",
             "|---|---|---|---|---|---|---|---|---|"]
    failed = False
    for crossing, table in CROSSINGS.items():
        figures, notes, fails = {}, [], []
        for bench in BENCHES:
            got, more, failure = results[(bench, crossing)]
            figures.update(got)
            notes += more
            if failure:
                fails.append(f"{bench}: {failure}")
        miss = misses(figures)
        state = "FAILED " + "; ".join(fails) if fails else ("MISS " + ", ".join(miss) if miss else "met")
        failed |= bool(fails or miss)
        where = f"{table['process']}, {table['vdd']:g} V, {table['temp']:g} C, {table.get('res', 'typ')}"
        value = lambda key, fmt="{:.2f}": fmt.format(figures[key]) if key in figures else "-"
        lines.append(f"| {crossing} | {where} | {value('code', '{:.0f}')} | {value('gain_db')} | {value('s11_max_db')} | "
                     f"{value('nf_db')} | {value('headroom_v', '{:.3f}')} ({notes[0] if notes else '-'}) | "
                     f"{value('k_min', '{:.1f}')} | {state.replace('|', '/')} |")
    lines += ["", "Why each crossing:", ""] + [f"- {name}: {REASON[name]}" for name in CROSSINGS]
    text = "\n".join(lines) + "\n"
    args.out.write_text(text)
    print(text)
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
