"""Design study: the production trim read into a tester's 50 ohm load instead of 0.5 pF.

    PYTHONPATH=src python3 benches/blocks/tester_load.py [--corner tt]

A tester reads 1 GHz into 50 ohm per output. The trim's readings are defined on the specified load,
0.5 pF per output: the tester states a correction from its reading to that load and passes it to
birga.trim.pick as load_correction_db. This study takes both sets of readings from the schematic
(one ngspice session each, same corner), shows the pick on each load with and without the
correction, and prints the correction, code by code (it is not constant over the codes: the
followers' output resistance moves with nothing trimmed, the core's drain pole with the code).
"""

import json
import subprocess
import sys

from birga import bench, trim


def readings(corner, load):
    setting = bench.Setting(f"tester-{load}", corner)
    extra = ["Rtestp outp 0 50", "Rtestn outn 0 50"] if load == "50ohm" else []
    die = bench.Die(setting, extra=extra)
    return die.readings()


if __name__ == "__main__":
    if "--load" in sys.argv:
        load = sys.argv[sys.argv.index("--load") + 1]
        corner = sys.argv[sys.argv.index("--corner") + 1] if "--corner" in sys.argv else "tt"
        print(json.dumps({code: list(pair) for code, pair in readings(corner, load).items()}))
        raise SystemExit(0)
    corner = sys.argv[sys.argv.index("--corner") + 1] if "--corner" in sys.argv else "tt"
    table = {}
    for load in ("spec", "50ohm"):
        done = subprocess.run([sys.executable, __file__, "--load", load, "--corner", corner],
                              capture_output=True, text=True, check=True)
        table[load] = {int(code): tuple(pair) for code, pair in json.loads(done.stdout.splitlines()[-1]).items()}
    on_spec = trim.gains(table["spec"])
    on_tester = trim.gains(table["50ohm"])
    correction = {code: on_spec[code] - on_tester[code] for code in trim.CODES}
    for code in trim.CODES:
        print(f"code {code:2d}: {on_spec[code]:7.3f} dB on 0.5 pF, {on_tester[code]:7.3f} dB into 50 ohm, "
              f"correction {correction[code]:6.3f} dB")
    picked = trim.pick(table["spec"])
    print(f"pick on the specified load: code {picked.code}, {picked.gain_db:.3f} dB")
    try:
        wrong = trim.pick(table["50ohm"])
        print(f"pick into 50 ohm, no correction: code {wrong.code}, {wrong.gain_db:.3f} dB (read on 0.5 pF: "
              f"{on_spec[wrong.code]:.3f} dB)")
    except trim.TrimError as error:
        print(f"pick into 50 ohm, no correction: refused: {error}")
    stated = correction[8]
    fixed = trim.pick(table["50ohm"], load_correction_db=stated)
    print(f"pick into 50 ohm with the stated correction {stated:.3f} dB (code 8's): code {fixed.code}, "
          f"{on_spec[fixed.code]:.3f} dB on 0.5 pF")
