"""Birga's production trim: one code a die, picked at 27 C and 1.2 V.

For each of the 16 codes on trim3..trim0 the tester reads two amplitudes of a known 1 GHz
input: the differential pad voltage and the differential output voltage. The pad reading is
needed because the pad voltage moves with the code (the input resistance does), and gain is
output over pad voltage. The output reading is referred to the specified load, 0.5 pF per
output: a tester that reads into another load (50 ohm, say) states the correction from its
reading to the 0.5 pF one, in dB, and passes it as `load_correction_db`; it is 0 for a reading
taken on the specified load, as in simulation.

    gain(code) = 20 log10(out / pad) + load_correction_db
    peak       = the lowest code at which the gain is highest
    code       = of the codes up to the peak, the one whose gain is closest to 16 dB; of two equally
                 close, the lower one (it draws less current)

Only the codes up to the peak are candidates (R34): the gain rises with the code while the code's
current raises M1's gm, and falls once R1's drop takes M1's Vds under its Vdsat; past the peak the
gain may read 16 dB again, but M1 is out of saturation there and the input match is lost (a die
whose gain peaks at 17.07 dB at code 9 reads 15.97 dB at code 15 with S11 at -9.15 dB). A die whose
gain falls from code 0 has its peak at code 0.

A die is refused, never guessed at, when a reading is missing, unreadable, non-finite or not
positive, and when even its best candidate is further from 16 dB than TOLERANCE_DB, which is larger
than half of any step the trim is designed for: such a die lies beyond the trim's range, or reaches
16 dB only past its peak.

The tester need not read all 16 codes (search): it reads codes 0 and 15, then halves the codes
between the last two that lie on either side of 16 dB until they are neighbours, six readings a
die where sixteen would take the time of ten more. It brackets only a rising die: code 0 under
16 dB and code 15 at or over it. The gain rises with the code by design (the row trim_rises judges
it on every die a bench trims with all codes read); on a die whose gain rises to a single peak and
then falls, or rises throughout, the halving keeps g(low) < 16 dB <= g(high) with low < high, so the
pair it ends on lies on the rising side, up to the peak, and holds the candidate closest to 16 dB:
the search picks what pick() picks from all 16. A die whose codes 0 and 15 do not bracket 16 dB that
way (beyond the range, falling, or peaking between them), or whose readings at the codes read are
not monotonic (the halving met the falling side), is read in full and picked as pick() does.
"""

import collections.abc
import dataclasses
import math
import numbers
import re

CODES = range(16)
TARGET_DB = 16.0
TOLERANCE_DB = 0.5


class TrimError(ValueError):
    """The readings can't give a code, or the best code misses 16 dB by more than the tolerance."""


class TrimRefused(TrimError):
    """Every reading is good, but the best code lies beyond the tolerance: the die is refused."""


@dataclasses.dataclass(frozen=True)
class Trim:
    code: int
    gain_db: float
    gains_db: dict  # code: gain in dB, for every code
    target_db: float = TARGET_DB

    @property
    def error_db(self):
        return self.gain_db - self.target_db


def bits(code):
    """(trim3, trim2, trim1, trim0) of a code, each 0 or 1."""
    if code not in CODES:
        raise TrimError(f"code {code!r} is not one of 0 to 15")
    return tuple((code >> bit) & 1 for bit in (3, 2, 1, 0))


def _amplitude(value, what):
    if isinstance(value, str):
        # A plain decimal or exponent form only: float() would also take '1_0' and 'infinity'.
        if not re.fullmatch(r"\s*[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?\s*", value):
            raise TrimError(f"{what} is unreadable: {value!r}")
        try:
            value = float(value)
        except ValueError:
            raise TrimError(f"{what} is unreadable: {value!r}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TrimError(f"{what} is not a number: {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise TrimError(f"{what} must be finite and positive, not {value!r}")
    return float(value)


def gains(readings, load_correction_db=0.0):
    """{code: gain in dB} from {code: (pad amplitude, output amplitude)}; every code must be read."""
    if not isinstance(load_correction_db, numbers.Real) or not math.isfinite(load_correction_db):
        raise TrimError(f"the load correction must be a finite number of dB, not {load_correction_db!r}")
    if not isinstance(readings, collections.abc.Mapping):
        raise TrimError(f"the readings must map each code to (pad, output), not {readings!r}")
    missing = [code for code in CODES if code not in readings]
    extra = [code for code in readings if code not in CODES]
    if missing or extra:
        raise TrimError(f"readings are missing for codes {missing}" if missing else f"codes {extra} are not trim codes")
    return {code: _gain(code, readings[code], load_correction_db) for code in CODES}


def _gain(code, reading, load_correction_db):
    if reading is None or not isinstance(reading, (tuple, list)) or len(reading) != 2:
        raise TrimError(f"code {code}: a reading is a pair (pad, output), not {reading!r}")
    pad = _amplitude(reading[0], f"code {code}: the pad reading")
    out = _amplitude(reading[1], f"code {code}: the output reading")
    return 20 * math.log10(out / pad) + load_correction_db


def pick(readings, load_correction_db=0.0, target_db=TARGET_DB, tolerance_db=TOLERANCE_DB):
    """The die's code: closest to the target, the lower code on a tie; refused beyond the tolerance."""
    for name, bound in (("target", target_db), ("tolerance", tolerance_db)):
        if isinstance(bound, bool) or not isinstance(bound, (int, float)) or not math.isfinite(bound):
            raise TrimError(f"the {name} must be a finite number, not {bound!r}")
    if tolerance_db <= 0:
        raise TrimError(f"the tolerance must be positive, not {tolerance_db!r}")
    table = gains(readings, load_correction_db)
    top = peak(table)
    # Ties are judged on a 1e-9 dB grid, so that equal gains computed in another order still tie.
    code = min((one for one in CODES if one <= top), key=lambda one: (round(abs(table[one] - target_db), 9), one))
    if abs(table[code] - target_db) > tolerance_db:
        past = [one for one in CODES if one > top and abs(table[one] - target_db) <= tolerance_db]
        raise TrimRefused(f"the best code {code} up to the gain's peak (code {top}, {table[top]:.3f} dB) gives "
                          f"{table[code]:.3f} dB, {abs(table[code] - target_db):.3f} dB from {target_db:g} dB, beyond the "
                          f"{tolerance_db:g} dB tolerance: " + (f"codes {past} reach it only past the peak" if past else
                                                                 "the trim range does not reach this die"))
    return Trim(code, table[code], table, target_db)


def peak(table):
    """The lowest code at which the gain is highest (on the 1e-9 dB grid of the ties), of {code: gain}."""
    return min(table, key=lambda one: (-round(table[one], 9), one))


def search(read, load_correction_db=0.0, target_db=TARGET_DB, tolerance_db=TOLERANCE_DB):
    """The die's code from as few readings as the bracket takes. read(code) -> (pad, output), as one
    reading of the log; returns a Trim whose gains_db holds the codes read (all 16 where the readings
    are not monotonic). Refusals as pick()."""
    for name, bound in (("target", target_db), ("tolerance", tolerance_db)):
        if isinstance(bound, bool) or not isinstance(bound, (int, float)) or not math.isfinite(bound):
            raise TrimError(f"the {name} must be a finite number, not {bound!r}")
    if tolerance_db <= 0:
        raise TrimError(f"the tolerance must be positive, not {tolerance_db!r}")
    if not isinstance(load_correction_db, numbers.Real) or not math.isfinite(load_correction_db):
        raise TrimError(f"the load correction must be a finite number of dB, not {load_correction_db!r}")
    readings, found = {}, {}

    def gain(code):
        if code not in found:
            readings[code] = read(code)
            found[code] = _gain(code, readings[code], load_correction_db)
        return found[code]

    def full():
        for c in CODES:
            gain(c)
        return pick(readings, load_correction_db, target_db, tolerance_db)

    low, high = CODES[0], CODES[-1]
    if not gain(low) < target_db <= gain(high):
        # The ends do not bracket the target on a rising gain: a die beyond the trim's range, a
        # falling die, or one whose gain peaks between the ends. Every code is read, as pick() reads.
        return full()
    while high - low > 1:                            # g(low) short of the target, g(high) at or past it
        middle = (low + high) // 2
        if gain(middle) >= target_db:
            high = middle
        else:
            low = middle
    code = min((low, high), key=lambda one: (round(abs(gain(one) - target_db), 9), one))
    read_gains = {c: gain(c) for c in sorted(readings)}
    ordered = [read_gains[c] for c in sorted(read_gains)]
    steps = [b - a for a, b in zip(ordered, ordered[1:])]
    if any(step < 0 for step in steps):
        return full()                                # not rising: the halving met the falling side
    if abs(read_gains[code] - target_db) > tolerance_db:
        raise TrimRefused(f"the best code {code} gives {read_gains[code]:.3f} dB, {abs(read_gains[code] - target_db):.3f} dB from "
                          f"{target_db:g} dB, beyond the {tolerance_db:g} dB tolerance: the trim range does not reach this die")
    return Trim(code, read_gains[code], read_gains, target_db)


LINE = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s*$")


def read_log(text):
    """A tester's log, one line a code: 'CODE PAD_V OUT_V' ('#' starts a comment). Any other line is an error."""
    if not isinstance(text, str):
        raise TrimError(f"the log must be text, not {type(text).__name__}")
    readings = {}
    for number, line in enumerate(text.split("\n"), 1):
        line = line.split("#", 1)[0]
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise TrimError(f"line {number} of the log is unreadable: {line.strip()!r}")
        code = int(match[1])
        if code in readings:
            raise TrimError(f"line {number}: code {code} is read twice")
        readings[code] = (match[2], match[3])
    return readings


def main(argv=None):
    """python3 -m birga.trim LOG [--load-correction DB]: print the code of one die from its log."""
    import argparse
    import sys
    parser = argparse.ArgumentParser(prog="birga.trim")
    parser.add_argument("log")
    parser.add_argument("--load-correction", type=float, default=0.0, help="dB from the tester's load to 0.5 pF a side")
    args = parser.parse_args(argv)
    try:
        with open(args.log) as stream:
            trim = pick(read_log(stream.read()), args.load_correction)
    except (OSError, TrimError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"code = {trim.code}\ngain_db = {trim.gain_db:.4f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
