"""Run one of the project's plain block decks at a corner: python3 -m birga.run DECK [--corner tt] [--seed N].

The deck holds no model lines. Its .include lines of the leaf netlists ($ROOT/build/netlist/X.spice,
written by `make netlist`) name the cells it needs; this writes them into one cells file beside the
run, each bus of identical MOS copies merged into one instance of m copies unless the run draws a
mismatch sample (birga.netlist.merge_copies: exact without mismatch, design note 81), adds the
corner's header, puts the project's root in place of $ROOT for its other includes, and runs batch
ngspice. It prints the log and exits non-zero where ngspice reports an error or the deck echoes an
ERROR line.

By hand it runs in build/run/DECK-CORNER[-sSEED]/ with the corner's header from the locked limits
and the leaves of build/netlist. Under signoff (a [[bench]] command: SIGNOFF_HEADER, _NETLIST and
_DIR set) it takes signoff's header and cells and works in its folder; a row's parameter (at =
{aout = ...}, SIGNOFF_AOUT) takes the place of the deck's own .param line of that name.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import kit, netlist

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector", re.M)
LEAF = re.compile(r"^\s*\.include\s+\$ROOT/build/netlist/(\w+)\.spice\s*$", re.I | re.M)
PARAM = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*\S+\s*$", re.I | re.M)


class RunError(RuntimeError):
    """The deck can't be run as asked."""


def cells_text(deck_text, netlist_path=None):
    """The cells the deck runs on: signoff's netlist where given, else the leaves its includes name."""
    leaves = LEAF.findall(deck_text)
    if not leaves:
        raise RunError("the deck includes no leaf netlist ($ROOT/build/netlist/X.spice)")
    if netlist_path is not None:
        path = Path(netlist_path)
        if not path.is_file():
            raise RunError(f"{path} is missing")
        text = path.read_text()
        missing = [leaf for leaf in leaves if leaf.lower() not in netlist.subcircuits(text)]
        if missing:
            raise RunError(f"{path} holds no .subckt {', '.join(missing)}, which the deck needs")
        return text
    parts = []
    for leaf in leaves:
        path = kit.ROOT / "build" / "netlist" / f"{leaf}.spice"
        if not path.is_file():
            raise RunError(f"{path} is missing: run make netlist")
        parts.append(path.read_text())
    return "\n".join(parts)


def assemble(deck_text, header, cells_file, params=None):
    """The deck as run: its title, the header, one include of the cells in place of the leaf
    includes, $ROOT resolved, and each given parameter in place of the deck's .param line."""
    title, _, body = deck_text.partition("\n")
    body = LEAF.sub("", body)
    for name, value in (params or {}).items():
        line = re.compile(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*\S+\s*$", re.I | re.M)
        if not line.search(body):
            raise RunError(f"the deck has no .param {name} line for the row's parameter")
        body = line.sub(f".param {name}={value}", body)
    body = body.replace("$ROOT", str(kit.ROOT))
    return f"{title}\n{header.rstrip()}\n.include {cells_file}\n{body}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="birga.run")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=None, help="a mismatch sample")
    args = parser.parse_args(argv)
    env = os.environ
    deck_text = args.deck.resolve().read_text()
    try:
        if env.get("SIGNOFF_HEADER"):
            folder = Path(env["SIGNOFF_DIR"])
            header = Path(env["SIGNOFF_HEADER"]).read_text()
            seed = env.get("SIGNOFF_SEED") or None
            cells = cells_text(deck_text, env["SIGNOFF_NETLIST"])
            params = {name: env[f"SIGNOFF_{name.upper()}"] for name in PARAM.findall(deck_text)
                      if env.get(f"SIGNOFF_{name.upper()}") and name.lower() != "vdd"}
            where = f"corner {env.get('SIGNOFF_CORNER', '?')}"
        else:
            folder = kit.ROOT / "build" / "run" / (f"{args.deck.stem}-{args.corner}" + ("" if args.seed is None else f"-s{args.seed}"))
            header = kit.header(args.corner, args.seed)
            seed = args.seed
            cells = cells_text(deck_text)
            params = {}
            where = f"corner {args.corner}"
    except (RunError, RuntimeError, OSError, KeyError) as error:
        print(f"birga.run: {error}", file=sys.stderr)
        return 1
    folder.mkdir(parents=True, exist_ok=True)
    mismatch = bool(seed) or "_mismatch" in header
    note = "every copy its own instance (a mismatch sample)"
    if not mismatch:
        cells, gone = netlist.merge_copies(cells)
        note = f"each bus of identical MOS copies merged ({gone} instances merged away; no mismatch drawn)"
    (folder / "cells-run.spice").write_text(f"* the cells of {args.deck.name}, {where}: {note}\n{cells}\n")
    (folder / ".spiceinit").write_text("\n".join(kit.spiceinit_lines()) + "\n")
    try:
        text = assemble(deck_text, header, folder / "cells-run.spice", params)
    except RunError as error:
        print(f"birga.run: {error}", file=sys.stderr)
        return 1
    (folder / "deck.sp").write_text(text.rstrip("\n") + "\n")
    print(f"birga.run: {args.deck.name}, {where}, seed {seed or 'none'}, schematic leaves; {note}; in {folder}")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2"})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    print(log)
    bad = ERROR.search(log)
    if done.returncode or bad:
        print(f"birga.run: ngspice failed ({bad[0] if bad else 'exit ' + str(done.returncode)}); see {folder}/run.log", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
