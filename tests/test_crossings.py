"""The crossings' reading of a bench's output and their table's judgement (birga.crossings), on
made-up bench outputs: the limits' edges on the right side, a missing or garbled figure a failure."""

import pytest

from birga import crossings

STARTUP_OUT = """bench startup: corner ss_cold_hv, -40 C, 1.32 V, seed none, schematic core, in build/x
code = 8
idd_ma = 3.9
ref_current_ua = 10.5
startup_branch_ua = 6.2e-20
startup_branch_frac = {frac}
settle idd: 0.1236 us
settle_us = {settle}
settle: the slowest is idd
"""
IIP3_OUT = "bench iip3: corner ss_cold_hv, ...\ncode = 8\niip3_dbm = {iip3}\niip3_low_dbm = -5.2\n"


def startup(frac="5.9e-21", settle="0.12361"):
    return crossings.read_output("startup", STARTUP_OUT.format(frac=frac, settle=settle), 0)


def test_the_start_up_figures_are_read():
    figures, notes, failure = startup()
    assert failure is None and notes == {}
    assert figures["startup_branch_frac"] == pytest.approx(5.9e-21)
    assert figures["settle_us"] == pytest.approx(0.12361)
    assert crossings.misses(figures) == []


@pytest.mark.parametrize("frac, settle, missed", [
    ("0.0009", "0.99", []),
    ("0.001", "1.0", []),                                  # on the limits: met
    ("0.0011", "0.5", ["startup_branch_frac"]),            # a branch a tenth over 0.1 %
    ("0.104", "0.5", ["startup_branch_frac"]),
    ("1e-20", "1.2", ["settle_us"]),
    ("0.0312", "3.00000", ["settle_us", "startup_branch_frac"]),
])
def test_the_start_up_limits(frac, settle, missed):
    figures, _, failure = startup(frac, settle)
    assert failure is None
    assert sorted(crossings.misses(figures)) == missed


@pytest.mark.parametrize("iip3, missed", [("-11.99", []), ("-12", []), ("-12.01", ["iip3_dbm"]), ("-4.3", [])])
def test_the_iip3_limit_is_a_floor(iip3, missed):
    figures, _, failure = crossings.read_output("iip3", IIP3_OUT.format(iip3=iip3), 0)
    assert failure is None
    assert crossings.misses(figures) == missed


def test_a_stuck_start_up_is_noted_as_a_lower_bound_and_missed():
    out = STARTUP_OUT.format(frac="0.104", settle="3.00000").replace(
        "settle: the slowest is idd", "settle: not settled by the end of the record; the figure is a lower bound")
    figures, notes, failure = crossings.read_output("startup", out, 0)
    assert failure is None and "lower bound" in notes["settle_us"]
    line, bad = crossings.row("ss_cold_hv", figures, notes, [])
    assert bad and "MISS" in line and "3.000 (a lower bound" in line
    assert "| 10 |" in line                                # the branch in percent: 0.104 of the reference


def test_a_missing_figure_fails_the_bench():
    out = STARTUP_OUT.format(frac="1e-20", settle="0.1").replace("startup_branch_frac = 1e-20\n", "")
    _, _, failure = crossings.read_output("startup", out, 0)
    assert failure == "printed no startup_branch_frac"
    _, _, failure = crossings.read_output("iip3", "bench iip3: corner tt\n", 0)
    assert failure == "printed no iip3_dbm"
    _, _, failure = crossings.read_output("startup", "", 0)
    assert failure == "printed no settle_us, startup_branch_frac"


@pytest.mark.parametrize("value", ["nan", "0.1.2", "-"])
def test_a_garbled_figure_fails_the_bench(value):
    _, _, failure = startup(frac=value)
    assert failure is not None and "startup_branch_frac is not a number" in failure


def test_a_bench_that_exits_non_zero_fails_with_its_reason():
    out = "bench startup: corner tt\nbench startup failed: the design point's reference carries 0 uA\n"
    figures, _, failure = crossings.read_output("startup", out, 1)
    assert failure == "bench startup failed: the design point's reference carries 0 uA"
    _, _, failure = crossings.read_output("iip3", "", 1, "Traceback ...\nKeyError: 'x'")
    assert "KeyError" in failure
    _, _, failure = crossings.read_output("iip3", "", 1)
    assert failure == "exit 1"
    line, bad = crossings.row("tt_hot", figures, {}, ["startup: " + "bench startup failed: x"])
    assert bad and "FAILED startup" in line


def test_a_met_row_shows_every_column():
    figures, notes, _ = startup()
    more, _, _ = crossings.read_output("iip3", IIP3_OUT.format(iip3="-5.3"), 0)
    line, bad = crossings.row("ss_cold_hv", {**figures, **more}, notes, [])
    assert not bad and line.endswith("| met |")
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert len(cells) == len(crossings.COLUMNS) + 3
    assert cells[2] == "8" and cells[6] == "-5.30" and cells[9] == "0.124" and cells[10] == "5.9e-19"


def test_the_code_is_the_first_benchs_and_another_pick_is_noted_in_either_order():
    ac = ("ac", {"code": 8.0, "gain_db": 16.1}, {}, None)
    iip3 = ("iip3", {"code": 11.0, "iip3_dbm": -3.6}, {}, None)
    figures, notes, fails = crossings.merge([ac, iip3])
    assert figures == {"code": 8.0, "gain_db": 16.1, "iip3_dbm": -3.6} and notes == {"code": "iip3 11"} and fails == []
    figures, notes, _ = crossings.merge([iip3, ac])
    assert figures["code"] == 11.0 and notes == {"code": "ac 8"}
    figures, notes, _ = crossings.merge([ac, ("startup", {"code": 8.0, "settle_us": 0.1}, {}, None)])
    assert figures["code"] == 8.0 and "code" not in notes
    line, _ = crossings.row("ss_cold_hv", *crossings.merge([ac, iip3]))
    assert "| 8 (iip3 11) |" in line


def test_every_failure_of_a_crossing_is_kept():
    figures, _, fails = crossings.merge([("startup", {}, {}, "printed no settle_us, startup_branch_frac"),
                                         ("iip3", {}, {}, "bench iip3 failed: x")])
    assert figures == {} and fails == ["startup: printed no settle_us, startup_branch_frac", "iip3: bench iip3 failed: x"]
