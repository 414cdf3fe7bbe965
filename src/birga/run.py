"""Run one of the project's plain block decks at a corner, by hand: python3 -m birga.run DECK [--corner tt].

The deck holds no model lines; this adds the corner's header, puts the project's root in place of
$ROOT (so a deck includes $ROOT/build/netlist/pair.spice, written by `make netlist`), and runs batch
ngspice in build/run/DECK-CORNER/. It prints the log and
exits non-zero where ngspice reports an error. It is a design aid: sign-off runs its own benches.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import kit

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector", re.M)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="birga.run")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=None, help="a mismatch sample")
    args = parser.parse_args(argv)
    folder = kit.ROOT / "build" / "run" / (f"{args.deck.stem}-{args.corner}" + ("" if args.seed is None else f"-s{args.seed}"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(kit.spiceinit_lines()) + "\n")
    body = args.deck.resolve().read_text().replace("$ROOT", str(kit.ROOT)).split("\n", 1)
    deck = [f"{body[0]} ({args.corner})", kit.header(args.corner, args.seed), body[1] if len(body) > 1 else ""]
    (folder / "deck.sp").write_text("\n".join(line for line in deck if line) + "\n")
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
