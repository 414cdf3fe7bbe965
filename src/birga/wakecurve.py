"""The wake-up detector's wake time against port power, for the datasheet, and its trip power at
every corner (make wakecurve).

    python3 -m birga.wakecurve [--corners tt ss_hot ff_hot] [--trip-corners tt ss_hot ss_cold ff_cold ff_hot]
                               [--out doc/figures/wake.png] [--jobs 3]

Runs the leaf deck benches/blocks/wake_detect.sp (bias, buffer and wake leaves, the buffer driven
through the core's output impedance) at each port power of POWERS_DBM: the deck sets each output's
amplitude to 66.8 mV peak (.param aout), what -25 dBm available at the port gives at the gain rows'
floor of 14.5 dB; here that amplitude is scaled by 10^((P + 25) / 20) for P dBm, and by
10^((G - 14.5) / 20) for a gain of G dB. One batch ngspice run a point, one thread, in
build/wakecurve/CORNER-GAIN-P/.
The trip power is the lowest port power that wakes within TRIP_US (the row wake_detect's 2 us), at
the gain rows' floor (14.5 dB) and ceiling (17.5 dB), at every corner of --trip-corners: a bisection
on port power (trip_search) to TRIP_STEP_DB, which starts from the curve's points where it has them.
It prints each trip as the bracket [highest power that did not wake in 2 us, lowest that did] and
writes build/wakecurve/trip.csv. A point where wake stays low over the 3 us record is
drawn at the top of the axis as "no wake" (its measure fails by design: the deck prints an ERROR and
no figure); any other failed run stops the curve. Writes build/wakecurve/wake_time.csv and the plot.
The figures are the schematic leaves'; the whole macro's own detect time at tt is the row
wake_macro_detect.
"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

from . import kit, plots

ROOT = kit.ROOT
DECK = ROOT / "benches" / "blocks" / "wake_detect.sp"
AMPLITUDE = "66.8e-3"                   # the deck's amplitude an output at -25 dBm, written once in it
POWERS_DBM = (-32, -30, -29, -28, -27, -26, -25, -22, -20, -15)
FLOOR_DB, CEILING_DB = 14.5, 17.5       # the gain rows' limits: the curve is drawn at the floor
TRIP_US = 2.0                           # the row wake_detect's limit on the wake time
TRIP_STEP_DB = 0.5                      # the trip's bracket, at most this wide
TRIP_START_DBM = (-30.0, -24.0)         # the first bracket at the floor; the ceiling's is 3 dB lower
TRIP_WIDEN_DB = 3.0                     # a bracket that does not hold the trip moves by this much
TRIP_LIMITS_DBM = (-50.0, -5.0)         # and no further
FIGURE = re.compile(r"^wake_time_us = (\S+)$", re.M)
NO_WAKE = re.compile(r"^\s*ERROR: wake did not cross vdd/2 upward", re.M)


class CurveError(RuntimeError):
    """A point of the curve could not be read."""


def amplitude(dbm, gain_db=FLOOR_DB):
    """Each output's peak amplitude (V) for dbm available at the port at a gain of gain_db (the
    14.5 dB floor unless given)."""
    return 66.8e-3 * 10 ** ((dbm + 25.0) / 20.0) * 10 ** ((gain_db - FLOOR_DB) / 20.0)


def deck_text(dbm, corner, gain_db=FLOOR_DB):
    text = DECK.read_text()
    if text.count(AMPLITUDE) != 1:
        raise CurveError(f"{DECK} must hold its amplitude {AMPLITUDE} exactly once")
    body = text.replace(AMPLITUDE, f"{amplitude(dbm, gain_db):.6g}").replace("$ROOT", str(ROOT)).split("\n", 1)
    return "\n".join([f"{body[0]} ({corner}, {dbm:g} dBm, gain {gain_db:g} dB)", kit.header(corner), body[1]])


def trip_search(wakes, start=TRIP_START_DBM, step=TRIP_STEP_DB, known=None,
                widen=TRIP_WIDEN_DB, limits=TRIP_LIMITS_DBM):
    """(lo, hi): hi - lo <= step, wakes(hi) true, wakes(lo) false. wakes(dbm) says whether that port
    power wakes within TRIP_US; it is taken to rise with power. known maps powers already run to
    their verdicts: the bracket starts from the highest known power that did not wake and the lowest
    that did, where there are both, else from start, moved by widen until it holds the trip.
    A trip outside limits raises CurveError."""
    seen = dict(known or {})

    def ask(dbm):
        dbm = round(dbm, 4)
        if dbm not in seen:
            seen[dbm] = bool(wakes(dbm))
        return seen[dbm]

    low = [d for d, w in seen.items() if not w]
    high = [d for d, w in seen.items() if w]
    if low and high and max(low) < min(high):
        lo, hi = max(low), min(high)
    else:
        lo, hi = start
        while ask(hi) is False:
            lo, hi = hi, hi + widen
            if hi > limits[1]:
                raise CurveError(f"no wake within {TRIP_US:g} us up to {limits[1]:g} dBm")
        while ask(lo) is True:
            lo, hi = lo - widen, lo
            if lo < limits[0]:
                raise CurveError(f"wakes within {TRIP_US:g} us down to {limits[0]:g} dBm")
    while hi - lo > step + 1e-9:
        mid = (lo + hi) / 2
        if ask(mid):
            hi = mid
        else:
            lo = mid
    return lo, hi


def point(corner, dbm, gain_db=FLOOR_DB):
    """(corner, dbm, wake time in us or None for no wake in the record)."""
    tag = "" if gain_db == FLOOR_DB else f"-g{gain_db:g}"
    folder = ROOT / "build" / "wakecurve" / f"{corner}{tag}-{dbm:g}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(kit.spiceinit_lines()) + "\n")
    (folder / "deck.sp").write_text(deck_text(dbm, corner, gain_db))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2"})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    found = FIGURE.search(log)
    if found:
        return corner, dbm, float(found[1])
    if NO_WAKE.search(log):
        return corner, dbm, None
    raise CurveError(f"{corner}, {dbm:g} dBm: no wake time and no 'no wake' verdict; see {folder}/run.log")


def draw(points, out):
    fig, ax = plots.figure()
    top = max((t for _, _, t in points if t is not None), default=1.0) * 1.5
    for corner in sorted({c for c, _, _ in points}, key=lambda c: (c != "tt", c)):
        mine = sorted((p for p in points if p[0] == corner), key=lambda p: p[1])
        ax.plot([d for _, d, t in mine if t is not None], [t for _, _, t in mine if t is not None], marker="o",
                label=f"{corner}")
        lost = [d for _, d, t in mine if t is None]
        if lost:
            ax.plot(lost, [top] * len(lost), linestyle="none", marker="x", color=ax.lines[-1].get_color(),
                    label=f"{corner}: no wake in 3 us")
    ax.axvline(-25, color="0.5", linestyle="--", linewidth=0.8, label="wake_detect: -25 dBm, at most 2 us")
    ax.set_yscale("log")
    ax.set_xlabel("available power at the port, dBm (1 GHz)")
    ax.set_ylabel("wake time from the tone's start, us")
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=7)
    plots.finish(fig, out, "Birga wake-up detector: wake time against port power",
                 ["python3 -m birga.wakecurve: benches/blocks/wake_detect.sp scaled in amplitude, schematic "
                  "leaves (bias, buffer, wake), the gain rows' floor of 14.5 dB"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="birga.wakecurve")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_hot", "ff_hot"])
    parser.add_argument("--trip-corners", nargs="*", default=["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"])
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "figures" / "wake.png")
    parser.add_argument("--jobs", type=int, default=min(3, os.cpu_count() or 1))
    args = parser.parse_args(argv)
    tasks = [(corner, dbm) for corner in args.corners for dbm in POWERS_DBM]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        points = list(pool.map(lambda task: point(*task), tasks))
    table = ROOT / "build" / "wakecurve" / "wake_time.csv"
    table.write_text("# generated by python3 -m birga.wakecurve (schematic leaves)\ncorner,dbm,wake_time_us\n"
                     + "".join(f"{c},{d:g},{'' if t is None else f'{t:.5g}'}\n" for c, d, t in points))
    for c, d, t in points:
        print(f"{c:7s} {d:6g} dBm  " + ("no wake in 3 us" if t is None else f"{t:.4g} us"))
    draw(points, args.out)
    print(f"wrote {args.out} and {table}")
    known = {}
    for c, d, t in points:
        known.setdefault((c, FLOOR_DB), {})[round(d, 4)] = t is not None and t <= TRIP_US

    def search(task):
        corner, gain = task
        start = tuple(d - (gain - FLOOR_DB) for d in TRIP_START_DBM)
        return corner, gain, trip_search(lambda dbm: _wakes(corner, dbm, gain), start=start,
                                         known=known.get((corner, gain)))

    tasks = [(corner, gain) for corner in args.trip_corners for gain in (FLOOR_DB, CEILING_DB)]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        trips = list(pool.map(search, tasks))
    trip_table = ROOT / "build" / "wakecurve" / "trip.csv"
    trip_table.write_text(f"# generated by python3 -m birga.wakecurve (schematic leaves): the lowest port power that wakes "
                          f"within {TRIP_US:g} us lies in (lo, hi]\ncorner,gain_db,lo_dbm,hi_dbm\n"
                          + "".join(f"{c},{g:g},{lo:g},{hi:g}\n" for c, g, (lo, hi) in trips))
    for c, g, (lo, hi) in trips:
        print(f"trip {c:7s} gain {g:4.1f} dB: wakes within {TRIP_US:g} us from {hi:g} dBm, not at {lo:g} dBm")
    print(f"wrote {trip_table}")
    return 0


def _wakes(corner, dbm, gain):
    _, _, t = point(corner, dbm, gain)
    return t is not None and t <= TRIP_US


if __name__ == "__main__":
    sys.exit(main())
