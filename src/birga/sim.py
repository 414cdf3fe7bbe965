"""Run Birga's benches at one corner side by side and judge the specification's rows on them (make sim).

    python3 -m birga.sim --corner tt --out build/sim/tt.md [--jobs N] [--bench ac --bench noise ...]
                         [--seed N] [--netlist FILE] [--runs-only]

Every bench of the configurations signoff/birga.toml and signoff/birga-cases.toml (or those named
with --bench) runs as its own process, as signoff runs it: a command bench as `python3 -m birga.bench
BENCH [its flags] --corner C`, one ngspice session of one thread in its own run folder
build/bench/BENCH-C; a plain deck (the wake-up detector's leaf decks) with `python3 -m birga.run DECK
--corner C` in build/run/DECK-C, on the leaves of build/netlist. At most --jobs of them run at once
(default: the machine's cores), and a line is printed as each one ends: bench, seconds, ok or failed
with its reason.

Then one table: each row of the specification (signoff/birga.limits.toml) and of the project's own
rows (signoff/birga-cases.toml, marked "own") with its figure, limit, margin and view. A figure is a
bench's line 'name = number'; the margin is in the row's unit and positive when met (the smaller of
the two for a row with a min and a max); the view is what the bench says it simulated (its line
'bench X: corner ..., VIEW, in FOLDER', or a line 'view = ...'): on the leaf netlists of
build/netlist it is the schematic; --netlist FILE hands the benches other cells (an extraction).
A row whose corners leave out this corner is not judged; a mismatch row (samples) is a sign-off
row, run here on one sample only when --seed is given; a row at other parameters (at = {...}, the
detector's margins) is signoff's alone and is shown as not run here; a stretch row is shown and
gates nothing.

The command exits non-zero when a bench fails, a figure a row needs is missing or not a number, or
a judged row that is not a stretch row is unmet; with --runs-only an unmet row is shown in the table
and leaves the exit alone (CI runs make sim so: every bench must run and print its figures, and the
rows are signoff's to judge). The table goes to --out (and the screen), every
bench's whole output to the same name with .log. This is a design aid; sign-off is
`signoff run signoff/birga.toml` and `signoff run signoff/birga-cases.toml`.
"""

import argparse
import concurrent.futures
import datetime
import math
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

SPEC_FILES = (("spec", kit.LIMITS), ("own", kit.ROOT / "signoff" / "birga-cases.toml"))
CONFIGS = (kit.CONFIG, kit.ROOT / "signoff" / "birga-cases.toml")
PRINTED = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (.+)$")
BENCH_LINE = re.compile(r"^bench (\S+): corner .*, seed \S+, (.+), in (.+)$")
FAILED_LINE = re.compile(r"^bench \S+ failed: (.+)$")


class SimError(RuntimeError):
    """The rows can't be read or the run can't start."""


# ---------------------------------------------------------------------------------------------
# The rows and their limits

@dataclass(frozen=True)
class Row:
    name: str
    source: str                 # "spec" (the locked limits) or "own" (the project's own rows)
    bench: str
    figure: str
    min: float | None
    max: float | None
    unit: str = ""
    corners: tuple | None = None
    stretch: bool = False
    samples: int = 0
    at: tuple = ()              # (name, value) pairs of the row's at = {...}: a run at other parameters


def _number(entry, key, where):
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SimError(f"{where}: {key} = {value!r} is not a number")
    return float(value)


def parse_rows(text, source):
    """The [[spec]] rows of one limits file's text."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SimError(f"{source}: {error}") from None
    rows = []
    for entry in data.get("spec", []):
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise SimError(f"{source}: a [[spec]] row has no name")
        where = f"{source} row {name}"
        bench, dot, figure = str(entry.get("figure", "")).partition(".")
        if not (dot and bench and figure):
            raise SimError(f"{where}: figure {entry.get('figure')!r} is not 'bench.name'")
        low, high = _number(entry, "min", where), _number(entry, "max", where)
        if low is None and high is None:
            raise SimError(f"{where}: neither min nor max")
        if low is not None and high is not None and low > high:
            raise SimError(f"{where}: min {low:g} is above max {high:g}")
        corners = entry.get("corners")
        if corners is not None and not (isinstance(corners, list) and all(isinstance(c, str) for c in corners)):
            raise SimError(f"{where}: corners {corners!r} is not a list of names")
        samples = entry.get("samples", 0)
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
            raise SimError(f"{where}: samples {samples!r} is not a count")
        at = entry.get("at", {})
        if not isinstance(at, dict):
            raise SimError(f"{where}: at {at!r} is not a table")
        rows.append(Row(name, source, bench, figure, low, high, str(entry.get("unit", "")),
                        tuple(corners) if corners is not None else None, bool(entry.get("stretch", False)), samples,
                        tuple(sorted((str(key), str(value)) for key, value in at.items()))))
    if not rows:
        raise SimError(f"{source}: no [[spec]] rows")
    return rows


def load_rows(files=SPEC_FILES):
    rows = []
    for source, path in files:
        if not path.is_file():
            raise SimError(f"{path} is missing")
        rows += parse_rows(path.read_text(), source)
    names = [row.name for row in rows]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise SimError(f"rows named twice: {', '.join(twice)}")
    return rows


def margin(row, value):
    """How far the value is inside the row's limits, in its unit: positive when met; the smaller of two."""
    sides = []
    if row.min is not None:
        sides.append(value - row.min)
    if row.max is not None:
        sides.append(row.max - value)
    return min(sides)


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.min is not None and row.max is not None:
        return f"{row.min:g} to {row.max:g}{unit}"
    if row.min is not None:
        return f">= {row.min:g}{unit}"
    return f"<= {row.max:g}{unit}"


# ---------------------------------------------------------------------------------------------
# The benches: those of the configurations, as signoff runs them

@dataclass(frozen=True)
class Bench:
    name: str
    args: tuple = ()            # a command bench: python3 -m birga.bench NAME ARGS...
    deck: str | None = None     # a plain deck, run with birga.run (the corner's header, $ROOT)


def read_benches(texts):
    """{name: Bench} of the [[bench]] entries of the configurations' texts, in their order. A command
    bench is `... -m birga.bench NAME [FLAGS]`, or `... -m birga.run DECK` for a plain deck (the
    detector's leaf decks: the same run as a deck entry); a bench in two configurations with other
    flags runs with the longer set, which must hold the other (bench noise, and noise --band for nf_band)."""
    found = {}
    for source, text in texts:
        try:
            data = tomllib.loads(text)
        except tomllib.TOMLDecodeError as error:
            raise SimError(f"{source}: {error}") from None
        for entry in data.get("bench", []):
            name = entry.get("name")
            if not isinstance(name, str) or not name:
                raise SimError(f"{source}: a [[bench]] has no name")
            if "deck" in entry:
                one = Bench(name, deck=str(entry["deck"]))
            else:
                words = shlex.split(str(entry.get("command", "")))
                if "birga.run" in words and words.index("birga.run") + 1 < len(words):
                    one = Bench(name, deck=words[words.index("birga.run") + 1])
                elif "birga.bench" not in words or words.index("birga.bench") + 1 >= len(words) \
                        or words[words.index("birga.bench") + 1] != name:
                    raise SimError(f"{source}: bench {name} is neither a deck, python -m birga.run DECK "
                                   f"nor python -m birga.bench {name}")
                else:
                    one = Bench(name, tuple(words[words.index("birga.bench") + 2:]))
            had = found.get(name)
            if had is None or had == one:
                found[name] = one
            elif had.deck is None and one.deck is None and set(had.args) <= set(one.args):
                found[name] = one
            elif not (had.deck is None and one.deck is None and set(one.args) <= set(had.args)):
                raise SimError(f"{source}: bench {name} differs from its entry in another configuration")
    if not found:
        raise SimError("the configurations hold no [[bench]]")
    return found


def load_benches(files=CONFIGS):
    texts = []
    for path in files:
        if not path.is_file():
            raise SimError(f"{path} is missing")
        texts.append((path, path.read_text()))
    return read_benches(texts)


# ---------------------------------------------------------------------------------------------
# One bench's run

@dataclass
class Result:
    bench: str
    seed: int | None = None
    seconds: float = 0.0
    ok: bool = False
    reason: str = ""
    figures: dict = field(default_factory=dict)    # name: number
    texts: dict = field(default_factory=dict)      # name: text, for 'name = words' lines (view = ...)
    view: str | None = None
    folder: str = ""
    command: list = field(default_factory=list)
    log: str = ""

    @property
    def label(self):
        return self.bench + (f" seed {self.seed}" if self.seed else "")


def parse_output(result, stdout):
    """Fill a result's figures, texts, view and folder from the bench's printed lines."""
    for raw in stdout.splitlines():
        line = raw.strip()
        found = BENCH_LINE.match(line)
        if found:
            result.view, result.folder = found[2], found[3]
            continue
        found = PRINTED.match(line)
        if not found:
            continue
        name, value = found[1], found[2].strip()
        try:
            result.figures[name] = float(value)
        except ValueError:
            result.texts[name] = value
    if "view" in result.texts:
        result.view = result.texts["view"]
    return result


def run_bench(bench, corner, seed=None, netlist=None):
    """One bench (a Bench) as its own process; its result, failed with a reason when it did not finish
    cleanly. A plain deck runs on the leaves of build/netlist (birga.run) whatever --netlist says."""
    if bench.deck:
        command = [sys.executable, "-m", "birga.run", str(kit.ROOT / bench.deck), "--corner", corner]
    else:
        command = [sys.executable, "-m", "birga.bench", bench.name, *bench.args, "--corner", corner]
        if netlist:
            command += ["--netlist", str(netlist)]
    if seed:
        command += ["--seed", str(seed)]
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join([str(kit.ROOT / "src")] + ([env["PYTHONPATH"]] if env.get("PYTHONPATH") else []))
    result = Result(bench.name, seed, command=command)
    start = time.monotonic()
    try:
        done = subprocess.run(command, capture_output=True, text=True, cwd=kit.ROOT, env=env)
    except OSError as error:
        result.seconds, result.reason = time.monotonic() - start, f"could not start: {error}"
        return result
    result.seconds = time.monotonic() - start
    result.log = done.stdout + (f"\n--- stderr\n{done.stderr}" if done.stderr.strip() else "")
    parse_output(result, done.stdout)
    if bench.deck:
        result.view = f"schematic leaves, plain deck {bench.deck}"
    if done.returncode != 0:
        said = [FAILED_LINE.match(line.strip()) for line in done.stdout.splitlines()]
        said = [found[1] for found in said if found]
        last = [line for line in done.stderr.splitlines() if line.strip()]
        result.reason = said[-1] if said else (last[-1].strip() if last else f"exit {done.returncode}")
    elif result.view is None:
        result.reason = "printed no 'bench X: corner ..., VIEW, in FOLDER' line: its view is unknown"
    else:
        result.ok = True
    return result


# ---------------------------------------------------------------------------------------------
# Judging the rows

@dataclass
class Verdict:
    row: Row
    state: str
    value: float | None = None
    margin: float | None = None
    view: str = ""
    fails: bool = False          # makes the command exit non-zero
    judged: bool = False


def judge(row, corner, results, ran, partial=False, seed=None):
    """One row's verdict at a corner from {(bench, seed or None): Result}. ran: the benches run;
    partial: only some were asked for (--bench), so a row on another bench is not run rather than failed."""
    if row.corners is not None and corner not in row.corners:
        return Verdict(row, "not judged at this corner")
    if row.samples and not seed:
        return Verdict(row, "mismatch row: signoff run only")
    if row.at:
        # the bench runs here at its own parameters only; the row's run is signoff's
        return Verdict(row, "not run here (at " + ", ".join(f"{key} = {value}" for key, value in row.at) + "): signoff run only")
    if row.bench not in ran:
        if partial:
            return Verdict(row, "not run (--bench)")
        return Verdict(row, f"failed: birga.bench has no bench {row.bench}", fails=True)
    result = results.get((row.bench, seed if row.samples else None))
    if result is None:
        return Verdict(row, f"failed: bench {row.bench} did not run", fails=True)
    if not result.ok:
        return Verdict(row, f"failed: bench {result.label} failed", view=result.view or "", fails=True)
    view = result.view
    if row.bench == "model" and view:
        # the model bench's figures are the Verilog-A model's (or its difference from the transistors),
        # with parameters from block benches on this view
        view = f"model, parameters from blocks on the {view}"
    value = result.figures.get(row.figure)
    if value is None:
        said = result.texts.get(row.figure)
        why = f"{row.figure} = {said!r} is not a number" if said is not None else f"{row.bench}.{row.figure} missing"
        return Verdict(row, f"failed: {why}", view=view, fails=True)
    if not math.isfinite(value):
        return Verdict(row, f"failed: {row.bench}.{row.figure} = {value}", view=view, fails=True)
    left = margin(row, value)
    met = left >= 0
    state = "met" if met else "UNMET"
    if row.stretch:
        state += ", stretch"
    if row.samples:
        state += f", one sample (seed {seed}) of {row.samples}"
    return Verdict(row, state, value, left, view, fails=not met and not row.stretch, judged=True)


def exit_status(failed, verdicts, runs_only=False):
    """1 where a bench run failed or a row failed; with runs_only an unmet row (judged, with its figure)
    does not count, while a row with no figure still does."""
    return 1 if failed or any(verdict.fails and not (runs_only and verdict.judged) for verdict in verdicts) else 0


def table(verdicts):
    lines = ["| row | figure | limit | value | margin | view | state |", "|---|---|---|---|---|---|---|"]
    for verdict in verdicts:
        row = verdict.row
        unit = f" {row.unit}" if row.unit else ""
        value = "" if verdict.value is None else f"{verdict.value:.4g}"
        left = "" if verdict.margin is None else f"{verdict.margin:+.3g}{unit}"
        name = row.name + (" (own)" if row.source == "own" else "")
        cells = [name, f"{row.bench}.{row.figure}", limit_text(row), value, left, verdict.view, verdict.state]
        lines.append("| " + " | ".join(cell.replace("|", "/") for cell in cells) + " |")
    return lines


# ---------------------------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    try:
        configured = load_benches()
    except SimError as error:
        print(f"birga.sim: {error}", file=sys.stderr)
        return 2
    known = list(configured)
    parser = argparse.ArgumentParser(prog="birga.sim", description=__doc__.split("\n\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--bench", action="append", choices=known, help="run only this bench (again for more)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="benches at once (default: the cores)")
    parser.add_argument("--seed", type=int, help="also run the mismatch rows' benches on this one sample (1 or more)")
    parser.add_argument("--netlist", type=Path, help="hand the benches these cells in place of build/netlist's leaves")
    parser.add_argument("--out", type=Path, help="the table; the benches' output goes to the same name with .log "
                                                  "(default build/sim/CORNER.md)")
    parser.add_argument("--runs-only", action="store_true", help="exit non-zero only where a bench failed or a row "
                                                                     "has no figure; unmet rows are shown, not gated")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    if args.seed is not None and args.seed < 1:
        parser.error("--seed must be 1 or more (0 is the nominal die)")
    try:
        setting = kit.corner(args.corner)
        rows = load_rows()
    except (RuntimeError, SimError) as error:
        print(f"birga.sim: {error}", file=sys.stderr)
        return 2
    netlist = None
    if args.netlist:
        netlist = args.netlist.resolve()
        if not netlist.is_file():
            print(f"birga.sim: {args.netlist} is missing", file=sys.stderr)
            return 2
    out = args.out or kit.ROOT / "build" / "sim" / f"{args.corner}.md"
    ran = [name for name in known if not args.bench or name in args.bench]
    jobs = [(name, None) for name in ran]
    if args.seed:
        mismatch = [row.bench for row in rows if row.samples and row.bench in ran
                    and (row.corners is None or args.corner in row.corners)]
        jobs += [(name, args.seed) for name in ran if name in mismatch]

    command = "python3 -m birga.sim " + shlex.join(argv)
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    print(f"birga.sim: {len(jobs)} bench runs at {args.corner}, {min(args.jobs, len(jobs))} at once")
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        running = {pool.submit(run_bench, configured[name], args.corner, seed, netlist): (name, seed) for name, seed in jobs}
        for future in concurrent.futures.as_completed(running):
            result = future.result()
            results[running[future]] = result
            state = "ok" if result.ok else f"failed: {result.reason}"
            print(f"  {result.label:<14} {result.seconds:7.1f} s  {state}", flush=True)

    verdicts = [judge(row, args.corner, results, ran, bool(args.bench), args.seed) for row in rows]
    failed = [results[job] for job in jobs if not results[job].ok]
    views = sorted({result.view for result in results.values() if result.view})
    cells = str(netlist) if netlist else "build/netlist leaves"
    judged = [verdict for verdict in verdicts if verdict.judged]
    unmet = [verdict for verdict in judged if verdict.margin < 0]
    broken = [verdict for verdict in verdicts if verdict.fails and not verdict.judged]
    log = out.with_suffix(".log")
    lines = [f"# Birga at {args.corner}: rows of the specification and own rows",
             "",
             f"Run `{command}` on {stamp}; corner {args.corner} ({setting['temp']} C, {setting['vdd']} V"
             + (f", mismatch seed {args.seed}" if args.seed else "") + f"); cells: {cells}; "
             f"view: {'; '.join(views) or 'none (no bench finished)'}. Output of each bench: {log}.",
             "Benches: " + ", ".join(f"{results[job].label} {results[job].seconds:.0f} s "
                                     f"{'ok' if results[job].ok else 'FAILED'}" for job in jobs) + ".",
             "",
             *table(verdicts),
             ""]
    for result in failed:
        lines.append(f"Bench {result.label} failed: {result.reason}")
    status = exit_status(failed, verdicts, args.runs_only)
    lines.append(f"{len(judged)} rows judged: {len(judged) - len(unmet)} met, {len(unmet)} unmet "
                 f"({sum(v.row.stretch for v in unmet)} of them stretch); {len(broken)} rows without a figure; "
                 f"{len(failed)} of {len(jobs)} bench runs failed. Exit {status}"
                 + (" (--runs-only: unmet rows do not set it)." if args.runs_only else "."))
    text = "\n".join(lines) + "\n"
    print()
    print(text, end="")

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    parts = []
    for job in jobs:
        result = results[job]
        parts.append(f"===== {result.label} at {args.corner}: {shlex.join(result.command)}\n"
                     f"===== {result.seconds:.1f} s, {'ok' if result.ok else 'failed: ' + result.reason}, "
                     f"run folder {result.folder or '?'}\n{result.log}")
    log.write_text(f"birga.sim output of each bench, run `{command}` on {stamp}\n\n" + "\n".join(parts))
    return status


if __name__ == "__main__":
    raise SystemExit(main())
