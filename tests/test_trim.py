"""Known answers for birga.trim: synthetic dies whose best code is known, and readings it must refuse."""

import math
from pathlib import Path

import pytest

from birga import trim
from birga.trim import TrimError

CASES = Path(__file__).parent / "cases"
EMF = 0.2   # differential source EMF of the reader, V


def rin_falling(code):
    """Input resistance per side that falls as the code raises the pair's gm: 62 ohm at code 0, 33.5 at 15."""
    return 62.0 - 1.9 * code


def response(a, b, rin=None, codes=trim.CODES):
    """{code: (pad, output)} for gain over the pad a + b code dB.

    The pad amplitude is the EMF's share across Rin from a 50 ohm half-port, EMF Rin / (Rin + 50),
    or EMF / 2 (a matched pad) when rin is None.
    """
    readings = {}
    for code in codes:
        pad = EMF * rin(code) / (rin(code) + 50.0) if rin else EMF / 2
        readings[code] = (pad, pad * 10 ** ((a + b * code) / 20))
    return readings


def test_known_best_code():
    # 14.0 + 0.4 code reaches 16.0 dB at code 5; its neighbours are 0.4 dB away.
    result = trim.pick(response(14.0, 0.4))
    assert result.code == 5
    assert result.gain_db == pytest.approx(16.0, abs=1e-9)
    assert result.error_db == pytest.approx(0.0, abs=1e-9)
    assert result.gains_db[8] == pytest.approx(17.2, abs=1e-9)   # the untrimmed code is there too
    # Falling gain with code, 20.0 - 0.4 code: 16.0 dB at code 10, but every code past the peak at
    # code 0 (R34): refused, the codes that reach 16 dB named as past the peak.
    with pytest.raises(trim.TrimRefused, match=r"peak \(code 0.*only past the peak"):
        trim.pick(response(20.0, -0.4))
    # The closer code on either side of 16 dB, not the first below or above it:
    # 14.15 + 0.4 code: code 4 gives 15.75, code 5 16.15: code 5, above.
    # 13.85 + 0.4 code: code 5 gives 15.85, code 6 16.25: code 5, below.
    assert trim.pick(response(14.15, 0.4)).code == 5
    assert trim.pick(response(13.85, 0.4)).code == 5
    # 14.25 + 0.4 code: code 4 gives 15.85, code 5 16.25: code 4.
    assert trim.pick(response(14.25, 0.4)).code == 4


def test_tie_goes_to_the_lower_code():
    # 13.8 + 0.4 code: code 5 gives 15.8, code 6 16.2, both 0.2 dB off: the lower code, 5.
    assert trim.pick(response(13.8, 0.4)).code == 5
    # 14.2 + 0.4 code with the pad moving with the code: code 4 gives 15.8, code 5 16.2: the lower, 4.
    assert trim.pick(response(14.2, 0.4, rin_falling)).code == 4


def test_codes_in_either_order_pick_the_same():
    for a, b in ((14.0, 0.4), (13.8, 0.4), (14.2, 0.4), (14.3, 0.37)):
        readings = response(a, b, rin_falling)
        backwards = dict(reversed(list(readings.items())))
        assert list(backwards) != list(readings)
        assert trim.pick(backwards) == trim.pick(readings)
    # a falling die is refused in either order
    readings = response(18.2, -0.4, rin_falling)
    for order in (readings, dict(reversed(list(readings.items())))):
        with pytest.raises(trim.TrimRefused, match="past the peak"):
            trim.pick(order)


def test_pad_that_moves_with_the_code_changes_the_pick():
    # True gain over the pad: 14.0 + 0.4 code, 16.0 dB at code 5; Rin falls with the code.
    truth = response(14.0, 0.4, rin_falling)
    assert trim.pick(truth).code == 5
    # A reader that assumes a fixed, matched input (pad = EMF/2 at every code) sees
    # gain + 20 log10(2 Rin / (Rin + 50)): code 4 (Rin 54.4) 15.6 + 0.359 = 15.959 dB,
    # code 5 (Rin 52.5) 16.0 + 0.209 = 16.209 dB: it picks code 4, whose true gain is 15.6 dB.
    fixed_input = {code: (EMF / 2, out) for code, (pad, out) in truth.items()}
    wrong = trim.pick(fixed_input)
    assert wrong.code == 4
    assert wrong.gain_db == pytest.approx(15.6 + 20 * math.log10(2 * 54.4 / 104.4), abs=1e-9)
    assert trim.gains(truth)[wrong.code] == pytest.approx(15.6, abs=1e-9)


def test_missing_code_fails():
    readings = response(14.0, 0.4)
    del readings[7]
    with pytest.raises(TrimError, match=r"missing for codes \[7\]"):
        trim.pick(readings)
    readings = response(14.0, 0.4)
    readings[16] = readings[15]
    with pytest.raises(TrimError, match="not trim codes"):
        trim.pick(readings)
    with pytest.raises(TrimError):
        trim.pick({})
    with pytest.raises(TrimError):
        trim.pick(None)


@pytest.mark.parametrize("bad", ["abc", "nan", "-1", "0", None, "inf", "", float("nan"), -0.1, 0.0, True])
@pytest.mark.parametrize("which", [0, 1])
def test_garbled_reading_fails(bad, which):
    readings = response(14.0, 0.4)
    pair = list(readings[9])
    pair[which] = bad
    readings[9] = tuple(pair)
    with pytest.raises(TrimError, match="code 9"):
        trim.pick(readings)


@pytest.mark.parametrize("bad", [None, (0.1,), (0.1, 0.5, 0.7), "0.1 0.5", 0.5])
def test_reading_that_is_not_a_pair_fails(bad):
    readings = response(14.0, 0.4)
    readings[3] = bad
    with pytest.raises(TrimError, match="code 3"):
        trim.pick(readings)


def test_readings_as_text_are_read():
    readings = {code: (f"{pad:.9e}", f"{out:.9e}") for code, (pad, out) in response(14.0, 0.4).items()}
    assert trim.pick(readings).code == 5


def test_best_code_beyond_the_tolerance_fails():
    # 10.0 + 0.3 code: the best, code 15, gives 14.5 dB, 1.5 dB short.
    with pytest.raises(TrimError, match="beyond"):
        trim.pick(response(10.0, 0.3))
    # Flat gains: every code ties, code 0 is the pick; 0.49 dB off passes on either side, 0.51 fails.
    assert trim.pick(response(16.49, 0.0)).code == 0
    assert trim.pick(response(15.51, 0.0)).code == 0
    for a in (16.51, 15.49):
        with pytest.raises(TrimError, match="beyond"):
            trim.pick(response(a, 0.0))


def test_load_correction_shifts_the_pick():
    readings = response(14.0, 0.4)
    # The reading plus the correction is the gain on 0.5 pF: +0.8 dB makes code 3 (15.2 + 0.8) the
    # 16 dB code, -0.8 dB code 7 (16.8 - 0.8).
    assert trim.pick(readings, load_correction_db=0.0).code == 5
    assert trim.pick(readings, load_correction_db=0.8).code == 3
    assert trim.pick(readings, load_correction_db=-0.8).code == 7
    assert trim.pick(readings, load_correction_db=0.8).gain_db == pytest.approx(16.0, abs=1e-9)
    for bad in (float("nan"), float("inf"), None, "0.8"):
        with pytest.raises(TrimError):
            trim.pick(readings, load_correction_db=bad)


def test_read_log_parses_a_good_log():
    readings = trim.read_log((CASES / "trim_good.log").read_text())
    assert sorted(readings) == list(trim.CODES)
    result = trim.pick(readings)
    # The log is the moving-pad die of test_pad_that_moves_with_the_code_changes_the_pick, to 7 digits.
    assert result.code == 5
    assert result.gain_db == pytest.approx(16.0, abs=1e-4)


@pytest.mark.parametrize("name, message", [("trim_garbled.log", "unreadable"), ("trim_unreadable.log", "code 9"),
                                           ("trim_twice.log", "read twice")])
def test_read_log_refuses_a_garbled_log(name, message):
    with pytest.raises(TrimError, match=message):
        trim.pick(trim.read_log((CASES / name).read_text()))
    assert trim.main([str(CASES / name)]) == 1


def test_read_log_refuses_what_is_not_text():
    with pytest.raises(TrimError):
        trim.read_log(None)
    with pytest.raises(TrimError):
        trim.read_log(b"5 0.1 0.6")


def test_command_line(capsys):
    assert trim.main([str(CASES / "trim_good.log")]) == 0
    assert "code = 5" in capsys.readouterr().out
    # +0.8 dB from the reader's load to 0.5 pF: code 3.
    assert trim.main([str(CASES / "trim_good.log"), "--load-correction", "0.8"]) == 0
    assert "code = 3" in capsys.readouterr().out
    assert trim.main([str(CASES / "no_such.log")]) == 1


def test_bits():
    assert trim.bits(5) == (0, 1, 0, 1)
    assert trim.bits(8) == (1, 0, 0, 0)
    for bad in (16, -1, None):
        with pytest.raises(TrimError):
            trim.bits(bad)


# Bounds and forms that the first version of trim.py let through (found by reading it).
def test_a_target_or_tolerance_that_is_not_finite_fails():
    readings = {code: (0.1, 0.1 * 10 ** ((14 + 0.4 * code) / 20)) for code in trim.CODES}
    for bad in (math.nan, math.inf, None, "16"):
        with pytest.raises(trim.TrimError):
            trim.pick(readings, target_db=bad)
        with pytest.raises(trim.TrimError):
            trim.pick(readings, tolerance_db=bad)
    with pytest.raises(trim.TrimError):
        trim.pick(readings, tolerance_db=0)


def test_error_is_taken_from_the_target_used():
    readings = {code: (0.1, 0.1 * 10 ** ((14 + 0.4 * code) / 20)) for code in trim.CODES}
    picked = trim.pick(readings, target_db=17.0)
    # codes 7 and 8 give 16.8 and 17.2 dB: a tie, so the lower code, 0.2 dB under the target
    assert picked.code == 7 and abs(picked.error_db - (-0.2)) < 1e-9


def test_a_reading_with_an_underscore_is_unreadable():
    log = "\n".join(f"{code} 0.1 {0.1 * 10 ** ((14 + 0.4 * code) / 20):.6f}" for code in trim.CODES)
    trim.pick(trim.read_log(log))
    with pytest.raises(trim.TrimError):
        trim.pick(trim.read_log(log.replace("0 0.1 ", "0 0.1_0 ", 1)))


def test_a_die_beyond_the_tolerance_is_refused_as_such():
    # every reading good, the best code 0.6 dB short: TrimRefused (a TrimError), not a garbled-input error
    readings = {code: (1.0, 10 ** ((15.4 - 0.01 * (15 - code)) / 20)) for code in trim.CODES}
    with pytest.raises(trim.TrimRefused):
        trim.pick(readings)
    garbled = dict(readings)
    garbled[3] = ("x", 1.0)
    with pytest.raises(trim.TrimError) as caught:
        trim.pick(garbled)
    assert not isinstance(caught.value, trim.TrimRefused)


class Reader:
    """A reader that reads a table code by code and counts its readings."""

    def __init__(self, readings):
        self.readings, self.read = readings, []

    def __call__(self, code):
        self.read.append(code)
        return self.readings[code]


@pytest.mark.parametrize("a, b", [(14.0, 0.4), (14.15, 0.4), (13.85, 0.4), (14.25, 0.4), (13.8, 0.4),
                                  (14.2, 0.4), (14.3, 0.37), (12.5, 0.25), (15.9, 0.01), (11.9, 0.3)])
def test_search_picks_what_the_full_read_picks_in_six_readings(a, b):
    readings = response(a, b, rin_falling)
    reader = Reader(readings)
    found = trim.search(reader)
    full = trim.pick(readings)
    assert (found.code, found.gain_db) == (full.code, pytest.approx(full.gain_db, abs=1e-12))
    assert len(reader.read) == len(set(reader.read)) <= 6            # no code read twice
    assert found.code in reader.read and set(found.gains_db) == set(reader.read)


def test_search_refuses_as_the_full_read_and_reads_all_codes_without_a_bracket():
    # 10 + 0.3 code tops out at 14.5 dB at code 15: the ends do not bracket 16 dB, every code is
    # read, and the die is refused as the full read refuses it
    reader = Reader(response(10.0, 0.3))
    with pytest.raises(trim.TrimRefused, match="best code 15"):
        trim.search(reader)
    assert sorted(set(reader.read)) == list(trim.CODES)
    # 16.1 + 0.3 code: code 0 already gives 16.1 dB, past 16 dB: read in full, code 0
    found = trim.search(Reader(response(16.1, 0.3)))
    assert found.code == 0 and set(found.gains_db) == set(trim.CODES)
    # a gain that peaks between the ends: both ends under 16 dB, the middle over it (a die the
    # planted bias fault makes): read in full and picked from all codes, not refused at an end
    table = {code: (0.1, 0.1 * 10 ** ((14.6 + 0.5 * min(code, 8) - 0.5 * max(code - 8, 0)) / 20)) for code in trim.CODES}
    reader = Reader(table)
    found = trim.search(reader)
    assert found.code == trim.pick(table).code == 3 and sorted(set(reader.read)) == list(trim.CODES)


def test_search_reads_all_codes_where_the_gain_is_not_monotonic():
    # rises to code 9 and falls after: the bracket's readings disagree with monotonic order
    table = {code: (0.1, 0.1 * 10 ** ((14.0 + 0.5 * min(code, 9) - 0.4 * max(code - 9, 0)) / 20)) for code in trim.CODES}
    reader = Reader(table)
    found = trim.search(reader)
    assert sorted(set(reader.read)) == list(trim.CODES)
    assert found.code == trim.pick(table).code


def test_search_refuses_a_bad_reading():
    table = response(14.0, 0.4)
    table[7] = (0.1, -1.0)
    with pytest.raises(TrimError, match="code 7"):
        trim.search(Reader(table))
    with pytest.raises(TrimError, match="load correction"):
        trim.search(Reader(response(14.0, 0.4)), load_correction_db=float("nan"))


def test_search_refuses_a_falling_die_as_the_full_read_does():
    # 20.0 - 0.4 code and 18.2 - 0.4 code reach 16 dB only past their peak at code 0: every code is
    # read and the die refused, as pick() refuses it
    for a, b in ((20.0, -0.4), (18.2, -0.4)):
        reader = Reader(response(a, b, rin_falling))
        with pytest.raises(trim.TrimRefused, match="past the peak"):
            trim.search(reader)
        assert sorted(set(reader.read)) == list(trim.CODES)


# A die that trims onto the falling side of its gain (R34, doc/design-notes.md 62): its 27 C gain
# peaks at 17.07 dB at code 9, reads 15.94 dB at code 3 and 15.97 dB at code 15 (those three typed in
# from the note); the codes between them are made up here on a smooth rise and fall through them.
PAST_PEAK_DB = (14.98, 15.33, 15.65, 15.94, 16.20, 16.44, 16.65, 16.83, 16.97, 17.07,
                17.02, 16.90, 16.71, 16.50, 16.25, 15.97)


def past_peak_log(order):
    """The die's tester log (pad from a 0.2 V EMF over Rin falling with the code), codes in `order`."""
    lines = ["# a die whose gain peaks at code 9 and falls to 15.97 dB at code 15"]
    for code in order:
        rin = rin_falling(code)
        pad = EMF * rin / (rin + 50.0)
        lines.append(f"{code:2d} {pad:.9e} {pad * 10 ** (PAST_PEAK_DB[code] / 20):.9e}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("order", [list(trim.CODES), list(reversed(trim.CODES)), [9, 15, 0, 3, 12, 6, 1, 14, 4, 8, 2, 13, 5, 11, 7, 10]])
def test_a_die_past_its_peak_trims_on_the_rising_side(order, tmp_path, capsys):
    readings = trim.read_log(past_peak_log(order))
    assert trim.peak(trim.gains(readings)) == 9
    picked = trim.pick(readings)
    # code 15 is closer to 16 dB (0.03 dB off) but past the peak; code 3 (0.06 dB off) is the pick
    assert (picked.code, round(picked.gain_db, 6)) == (3, 15.94)
    reader = Reader(readings)
    found = trim.search(reader)
    assert found.code == 3 and sorted(set(reader.read)) == list(trim.CODES)   # codes 0, 15 do not bracket
    log = tmp_path / "die.log"
    log.write_text(past_peak_log(order))
    assert trim.main([str(log)]) == 0
    assert "code = 3" in capsys.readouterr().out


def test_a_die_in_tolerance_only_past_its_peak_is_refused(tmp_path, capsys):
    # rises from 16.7 dB to a peak of 17.2 dB at code 5, then falls by 0.14 dB a code to 15.8 dB at
    # code 15: codes 10 to 15 lie within 0.5 dB of 16 dB, all past the peak; code 0 is 0.7 dB over
    gains_db = [16.7 + 0.1 * code for code in range(6)] + [17.2 - 0.14 * (code - 5) for code in range(6, 16)]
    readings = {code: (0.1, 0.1 * 10 ** (gain / 20)) for code, gain in enumerate(gains_db)}
    assert trim.peak(trim.gains(readings)) == 5
    with pytest.raises(trim.TrimRefused, match=r"best code 0 up to .* gives 16.700 dB.*codes \[10, 11, 12, 13, 14, 15\] reach it only past the peak"):
        trim.pick(readings)
    reader = Reader(readings)
    with pytest.raises(trim.TrimRefused, match="only past the peak"):
        trim.search(reader)
    log = tmp_path / "die.log"
    log.write_text("\n".join(f"{code} {pad} {out}" for code, (pad, out) in readings.items()))
    assert trim.main([str(log)]) == 1
    assert "past the peak" in capsys.readouterr().err


def test_peak_takes_the_lowest_of_equal_highest_codes():
    assert trim.peak({0: 15.0, 1: 16.0, 2: 16.0, 3: 15.5}) == 1
    assert trim.peak({3: 15.5, 2: 16.0, 1: 16.0, 0: 15.0}) == 1
    assert trim.peak({0: 17.0, 1: 16.0}) == 0
