"""Run Birga's benches by hand at one corner and print a table of their figures (make sim).

    python3 -m birga.sim [--corner tt] [--bench ac --bench noise ...] [--out build/sim/tt.txt]

Each bench runs in its own process (one ngspice session each, one thread), one after another, on
the leaf netlists in build/netlist. The table marks every figure 'schematic': these are the leaf
schematics' netlists, not an extraction. A bench that fails is printed as failed with its reason,
and the command exits non-zero. This is a design aid; sign-off is `signoff run signoff/birga.toml`.
"""

import argparse
import datetime
import re
import subprocess
import sys
from pathlib import Path

from . import kit

ORDER = ("function", "ac", "sparam", "noise", "iip3", "startup", "cmrr")
# The figures the specification's rows read, first in the table; the rest follow.
MAIN = {"function": ["gain_db"], "ac": ["gain_db", "gain_untrimmed_db", "m2_share", "gm2_ms"],
        "sparam": ["s11_max_db", "k_min", "mu_min"], "noise": ["nf_db"], "iip3": ["iip3_dbm"],
        "startup": ["settle_us", "idd_ma", "startup_branch_ua"], "cmrr": ["cmrr_db"]}
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def run(bench, corner, seed=None):
    command = [sys.executable, "-m", "birga.bench", bench, "--corner", corner]
    if seed:
        command += ["--seed", str(seed)]
    done = subprocess.run(command, capture_output=True, text=True, cwd=kit.ROOT)
    figures = {}
    for line in done.stdout.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            figures[found[1]] = float(found[2])
    failure = None
    if done.returncode != 0:
        failure = next((line for line in done.stdout.splitlines() if "failed" in line), done.stderr.strip()[-300:])
    return figures, failure, done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="birga.sim")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--bench", action="append", choices=ORDER)
    parser.add_argument("--seed", type=int)
    parser.add_argument("--out", type=Path, help="also write the table here")
    args = parser.parse_args(argv)
    benches = args.bench or list(ORDER)
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [f"# Birga benches at {args.corner}" + (f", seed {args.seed}" if args.seed else "")
             + f", schematic netlists, run by `python3 -m birga.sim` on {stamp}",
             "", "| bench | figure | value | source |", "|---|---|---|---|"]
    failed = False
    logs = []
    for bench in benches:
        figures, failure, stdout = run(bench, args.corner, args.seed)
        logs.append(stdout)
        if failure:
            failed = True
            lines.append(f"| {bench} | FAILED | {failure.replace('|', '/')} | schematic |")
        names = MAIN[bench] + sorted(name for name in figures if name not in MAIN[bench])
        for name in names:
            if name in figures:
                lines.append(f"| {bench} | {name} | {figures[name]:.6g} | schematic |")
            elif not failure:
                failed = True
                lines.append(f"| {bench} | {name} | MISSING | schematic |")
    text = "\n".join(lines) + "\n"
    print(text)
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(text)
        args.out.with_suffix(".log").write_text("\n".join(logs))
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
