"""Design study: the production trim read into a tester's 50 ohm load instead of 0.5 pF.

    PYTHONPATH=src python3 benches/blocks/tester_load.py [--corner tt]

The trim's readings are defined on the specified load, 0.5 pF per output; a tester that reads into
another load states a correction from its reading to that one and passes it to birga.trim.pick as
load_correction_db. This study takes the 16 codes' readings from the schematic on both loads (one
ngspice session each, so one process each: libngspice holds one session a process), and prints each
code's gain on both, the correction, and the pick on each load with and without the correction.
"""

import argparse
import json
import subprocess
import sys

from birga import bench, trim

TESTER_LOAD = ["Rtestp outp 0 50", "Rtestn outn 0 50"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--load", choices=("spec", "50ohm"), help="take one load's readings (the study runs both)")
    args = parser.parse_args()
    if args.load:
        die = bench.Die(bench.Setting(f"tester-{args.load}", args.corner),
                        extra=TESTER_LOAD if args.load == "50ohm" else ())
        print(json.dumps(die.readings()))
        return 0
    table = {}
    for load in ("spec", "50ohm"):
        done = subprocess.run([sys.executable, __file__, "--load", load, "--corner", args.corner],
                              capture_output=True, text=True, check=True)
        table[load] = {int(code): tuple(pair) for code, pair in json.loads(done.stdout.splitlines()[-1]).items()}
    on_spec, on_tester = trim.gains(table["spec"]), trim.gains(table["50ohm"])
    correction = {code: on_spec[code] - on_tester[code] for code in trim.CODES}
    for code in trim.CODES:
        print(f"code {code:2d}: {on_spec[code]:7.3f} dB on 0.5 pF, {on_tester[code]:7.3f} dB into 50 ohm, "
              f"correction {correction[code]:6.3f} dB")
    picked = trim.pick(table["spec"])
    print(f"pick on the specified load: code {picked.code}, {picked.gain_db:.3f} dB")
    try:
        wrong = trim.pick(table["50ohm"])
        print(f"pick into 50 ohm, no correction: code {wrong.code}, {on_spec[wrong.code]:.3f} dB on 0.5 pF")
    except trim.TrimError as error:
        print(f"pick into 50 ohm, no correction: refused: {error}")
    stated = correction[8]
    fixed = trim.pick(table["50ohm"], load_correction_db=stated)
    print(f"pick into 50 ohm with the stated correction {stated:.3f} dB (code 8's): code {fixed.code}, "
          f"{on_spec[fixed.code]:.3f} dB on 0.5 pF")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
