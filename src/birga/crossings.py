"""Birga's crossings: the shortest whole-circuit benches at corners the specification's ranges allow
but its five locked corners do not hold, run outside CI (make crossings).

    python3 -m birga.crossings [--view extracted|schematic] [--out doc/crossings.md]
    python3 -m birga.crossings --crossing ss_cold_hv --bench startup --out F   a part, by hand (never doc/crossings.md)

Each crossing is a process, a supply, a temperature and a passives corner (rppd and cap_cmim at
bcs, typ or wcs): slow and cold at high supply, fast and hot at low and high supply, and passives
set against the transistors (a fast die with low-resistance passives, a slow die with them). At each,
the ac, sparam, noise, startup, iip3 and powerdown benches of src/birga/bench.py run as in sign-off (trim at
27 C and 1.2 V, then the crossing), one process and one ngspice thread each, in its own run folder
(build/crossings/BENCH-CROSSING), and the table records every figure, failures too: gain, S11, NF,
IIP3, headroom, K, the start-up's settling and its branch's share of the reference current, each
with its limit. The view is the extracted core (build/extracted/core.spice from `signoff extract`)
with the bias, buffer and wake schematics, or the schematics alone. A crossing that misses a row is kept
as a corner of signoff/birga-cases.toml or listed in signoff/pending.
"""

import argparse
import concurrent.futures
import datetime
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import kit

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
BENCHES = ("ac", "sparam", "noise", "startup", "iip3", "powerdown")
# The figures each bench must print (a bench that exits 0 without one of them failed), as shown
SHOWN = {"ac": ("code", "gain_db", "gain_untrimmed_db", "headroom_v", "m2_share", "trim_error_27c_db"),
         "sparam": ("s11_max_db", "k_min"), "noise": ("nf_db",), "startup": ("settle_us", "startup_branch_frac"),
         "iip3": ("iip3_dbm",), "powerdown": ("idd_off_ua", "enable_settle_us")}
# (least, most) of each judged figure: the specification's rows and the project's own
LIMITS = {"gain_db": (14.5, 17.5), "s11_max_db": (None, -10.0), "nf_db": (None, 5.0), "iip3_dbm": (-12.0, None),
          "headroom_v": (0.05, None), "k_min": (1.0, None), "m2_share": (0.25, None), "settle_us": (None, 1.0),
          "startup_branch_frac": (None, 0.001), "enable_settle_us": (None, 1.0),
          "idd_off_ua": (None, 20.0)}          # idd_off: the hot row's limit (1 uA is the tt row's)
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
# The table's figure columns: (heading, figure, its format, scale of the shown number)
COLUMNS = (("code", "code", "{:.0f}", 1), ("gain dB (14.5 to 17.5)", "gain_db", "{:.2f}", 1),
           ("S11 dB (at most -10)", "s11_max_db", "{:.2f}", 1), ("NF dB (at most 5)", "nf_db", "{:.2f}", 1),
           ("IIP3 dBm (at least -12)", "iip3_dbm", "{:.2f}", 1),
           ("headroom V (at least 0.05) (device)", "headroom_v", "{:.3f}", 1), ("K (at least 1)", "k_min", "{:.1f}", 1),
           ("start-up settle us (at most 1)", "settle_us", "{:.3f}", 1),
           ("start-up branch % of the reference (at most 0.1)", "startup_branch_frac", "{:.2g}", 100),
           ("off current uA (at most 20)", "idd_off_ua", "{:.3g}", 1),
           ("enable settle us (at most 1)", "enable_settle_us", "{:.3f}", 1))


def cells(view, folder):
    """The cells file of a view (kit.cell_files): the drawn core extracted with the other blocks'
    schematics, or every leaf's schematic."""
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text = kit.cells_text(view)
    except RuntimeError as error:
        raise SystemExit(f"{error} (make netlist layout extract)") from None
    path = folder / f"cells-{view}.spice"
    path.write_text(text)
    return path


def read_output(bench, stdout, returncode, stderr=""):
    """(figures, notes, failure) of one bench's run: its 'name = number' lines, what the table notes
    beside them, and why it failed (None if it did not). A bench that exits non-zero, prints a figure
    that is not a number, or leaves out one of the figures SHOWN for it has failed."""
    figures, notes, failure = {}, {}, None
    lines = stdout.splitlines()
    for line in lines:
        found = FIGURE.match(line.strip())
        if found:
            try:
                value = float(found[2])
            except ValueError:
                value = None
            if value is None or math.isnan(value):
                failure = failure or f"{found[1]} is not a number: {found[2]!r}"
                continue
            figures[found[1]] = value
        elif line.startswith("headroom: least at"):
            notes["headroom_v"] = line.split("least at ", 1)[1]
        elif line.startswith("settle: not settled"):
            notes["settle_us"] = "a lower bound: not settled"
    if returncode:
        failure = next((line for line in lines if "failed" in line), stderr.strip()[-200:] or f"exit {returncode}")
    elif failure is None:
        missing = [name for name in SHOWN[bench] if name not in figures]
        if missing:
            failure = f"printed no {', '.join(missing)}"
    return figures, notes, failure


def run(bench, crossing, netlist, runs):
    folder = runs / f"{bench}-{crossing}"
    command = [sys.executable, "-m", "birga.bench", bench, "--corner", crossing, "--netlist", str(netlist),
               "--folder", str(folder)]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT,
                          env={**os.environ, "PYTHONPATH": str(ROOT / "src")})
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.out").write_text(done.stdout + ("\n" + done.stderr if done.stderr else ""))
    return (bench, crossing, *read_output(bench, done.stdout, done.returncode, done.stderr))


def misses(figures):
    out = []
    for name, (low, high) in LIMITS.items():
        if name in figures and ((low is not None and figures[name] < low) or (high is not None and figures[name] > high)):
            out.append(name)
    return out


def merge(runs):
    """(figures, notes, failures) of one crossing from its benches' runs [(bench, figures, notes,
    failure)], in the order given. Each bench trims its own die, and the iip3 bench's die has the
    core's schematic: the code shown is the first bench's, and a bench that picked another is noted."""
    figures, notes, fails, codes = {}, {}, [], {}
    for bench, got, more, failure in runs:
        if "code" in got:
            codes[bench] = got["code"]
        figures.update({name: value for name, value in got.items() if name != "code"})
        notes.update(more)
        if failure:
            fails.append(f"{bench}: {failure}")
    if codes:
        first = next(iter(codes))
        figures["code"] = codes[first]
        others = [f"{bench} {code:.0f}" for bench, code in codes.items() if code != codes[first]]
        if others:
            notes["code"] = ", ".join(others)
    return figures, notes, fails


def row(crossing, figures, notes, fails):
    """(one line of the table, whether the crossing failed or missed)."""
    table = CROSSINGS[crossing]
    miss = misses(figures)
    state = "FAILED " + "; ".join(fails) if fails else ("MISS " + ", ".join(miss) if miss else "met")
    cells = [crossing, f"{table['process']}, {table['vdd']:g} V, {table['temp']:g} C, {table.get('res', 'typ')}"]
    for _, name, fmt, scale in COLUMNS:
        text = fmt.format(figures[name] * scale) if name in figures else "-"
        if name in notes:
            text += f" ({notes[name]})"
        elif name == "headroom_v":
            text += " (-)"
        cells.append(text)
    cells.append(state)
    return "| " + " | ".join(cell.replace("|", "/") for cell in cells) + " |", bool(fails or miss)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="birga.crossings")
    parser.add_argument("--view", choices=("extracted", "schematic"), default="extracted")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "crossings.md")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "crossings", help="the run folders' parent")
    parser.add_argument("--crossing", action="append", choices=sorted(CROSSINGS), help="only these crossings (by hand)")
    parser.add_argument("--bench", action="append", choices=BENCHES, help="only these benches (by hand)")
    args = parser.parse_args(argv)
    crossings = args.crossing or list(CROSSINGS)
    benches = args.bench or list(BENCHES)
    part = args.crossing or args.bench
    if part and args.out.resolve() == (ROOT / "doc" / "crossings.md").resolve():
        parser.error("a part of the crossings (--crossing, --bench) is not written over doc/crossings.md: give --out")
    runs = args.runs.resolve()
    netlist = cells(args.view, runs)
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    jobs = [(bench, crossing) for crossing in crossings for bench in benches]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for bench, crossing, figures, notes, failure in pool.map(lambda job: run(*job, netlist, runs), jobs):
            results[(bench, crossing)] = (figures, notes, failure)
            print(f"crossing {crossing}: {bench} {'FAILED: ' + failure if failure else 'done'}", flush=True)
    command = "python3 -m birga.crossings --view " + args.view + "".join(f" --crossing {name}" for name in args.crossing or ()) + \
        "".join(f" --bench {name}" for name in args.bench or ())
    lines = [f"# Birga at the crossings ({args.view} core)", "",
             f"Generated by `{command}`" + ("" if part else " (make crossings)") + f" on {stamp}; every",
             f"figure is from the {args.view} core" + (" (build/extracted/core.spice, parasitics c) with the bias, buffer and wake"
                                                       " schematics" if args.view == "extracted" else " and schematics") +
             " but IIP3, which the iip3 bench takes on the core's schematic as the specification judges it,",
             "after the production trim at 27 C and 1.2 V on the crossing's process. The benches: "
             + ", ".join(benches) + ("" if part else " (all)") + ". A figure past its limit is marked MISS;",
             "a bench that failed or left out a figure is marked FAILED with its reason; a start-up that never",
             "settled prints the record's span after the ramp as a lower bound. Each bench trims its own die: the",
             "code is the first bench's, and another bench's pick, where it differs, is noted beside it.", "",
             "| crossing | process, supply, temperature, passives | " + " | ".join(heading for heading, *_ in COLUMNS) + " | state |",
             "|" + "---|" * (len(COLUMNS) + 3)]
    failed = False
    for crossing in crossings:
        figures, notes, fails = merge([(bench, *results[(bench, crossing)]) for bench in benches])
        line, bad = row(crossing, figures, notes, fails)
        lines.append(line)
        failed |= bad
    lines += ["", "Why each crossing:", ""] + [f"- {name}: {REASON[name]}" for name in crossings]
    text = "\n".join(lines) + "\n"
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(text)
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
