"""Known answers for the supply current split by block (birga.bench.supply_split), from made-up
operating-point readings on the made-up cells file tests/cases/split_cells.spice (no simulator)."""

import math
import types
from pathlib import Path

import pytest

from birga import bench, netlist

CELLS = Path(__file__).parent / "cases" / "split_cells.spice"
CORE, BIAS, BUF, WAKE = "@n.xdut.xcore", "@n.xdut.xbias", "@n.xdut.xbuf", "@n.xdut.xwake"
NMOS, PMOS, RES = "nsg13_lv_nmos", "nsg13_lv_pmos", "nr1"
# Made-up readings (A). ids of a PMOS may come signed either way; ibody is per resistor copy.
READINGS = {
    (f"{CORE}.x1.{NMOS}", "ids"): 0.50e-3, (f"{CORE}.x2.{NMOS}", "ids"): 0.52e-3,      # M1a, 1.02 mA
    (f"{CORE}.x3.{NMOS}", "ids"): 1.03e-3,                                             # M1b
    (f"{CORE}.x4.{PMOS}", "ids"): 0.20e-3, (f"{CORE}.x5.{PMOS}", "ids"): -0.25e-3,     # M2a, 0.45 mA
    (f"{CORE}.x6.{PMOS}", "ids"): 0.46e-3,                                             # M2b
    (f"{BUF}.xmfa.{NMOS}", "ids"): 1.30e-3, (f"{BUF}.xmfb.{NMOS}", "ids"): 1.29e-3,
    (f"{BIAS}.xmr3.{PMOS}", "ids"): -10e-6,
    (f"{BIAS}.xmpx.{PMOS}", "ids"): 60e-6,
    (f"{BIAS}.xrtop.{RES}", "ibody"): -4e-6,
    (f"{BIAS}.xrbp.{RES}", "ibody"): -80e-6,        # m=2: 160 uA, so that dropping m fails the 1% check
    (f"{WAKE}.xmq.{PMOS}", "ids"): -30e-6,          # the detector's load on vdd
    (f"{WAKE}.xmb.{NMOS}", "ids"): 60e-6,           # the spare leg's current, already the bias block's
}
CORE_A, BUFFER_A, WAKE_A, BIAS_A = 2.05e-3, 2.59e-3, 30e-6, 234e-6
SUPPLY_A = CORE_A + BUFFER_A + WAKE_A + BIAS_A      # 4.904 mA


class Readings(bench.Die):
    """A die whose operating point is a table of made-up readings; a reading it lacks is an error."""

    def __init__(self, readings=READINGS, idd=SUPPLY_A, cells=CELLS):
        # a seed: the cells as written, with no merged copies (bench.nominal_cells)
        self.setting = types.SimpleNamespace(netlist=Path(cells), seed="1")
        self.devices = netlist.devices("\n".join(path.read_text() for path in bench.sources(self.setting)))
        self.readings, self.idd = dict(readings), idd

    def op(self, step="operating point"):
        return 0.36, self.idd

    def device(self, probe, value):
        return self.readings[(probe, value)]


def test_the_split_of_made_up_readings():
    split = bench.supply_split(Readings())
    assert list(split) == ["core", "buffer", "wake", "bias"]
    assert split["core"] == pytest.approx(CORE_A, rel=1e-9)        # M1 (= R1 + M2) on both sides
    assert split["buffer"] == pytest.approx(BUFFER_A, rel=1e-9)    # the followers, not the sinks
    assert split["wake"] == pytest.approx(WAKE_A, rel=1e-9)        # its devices on vdd only
    assert split["bias"] == pytest.approx(BIAS_A, rel=1e-9)        # the rest
    assert sum(split.values()) == pytest.approx(SUPPLY_A, rel=1e-12)


def test_a_current_the_blocks_miss_fails():
    # 2% more supply current than the blocks carry: a path is missed
    with pytest.raises(bench.BenchError, match="not the supply"):
        bench.supply_split(Readings(idd=SUPPLY_A * 1.02))
    # and 2% less: a current counted twice
    with pytest.raises(bench.BenchError, match="not the supply"):
        bench.supply_split(Readings(idd=SUPPLY_A * 0.98))
    # within 1% it holds, the difference left in the bias block's share
    split = bench.supply_split(Readings(idd=SUPPLY_A + 0.4e-5))
    assert split["bias"] == pytest.approx(BIAS_A + 0.4e-5, rel=1e-9)


def test_m2_over_m1_and_a_garbled_reading_fail():
    more = {**READINGS, (f"{CORE}.x6.{PMOS}", "ids"): 1.2e-3}        # M2b over M1b (its sum with M2a still under M1): R1b would carry less than none
    with pytest.raises(bench.BenchError, match="R1b would carry"):
        bench.supply_split(Readings(more))
    garbled = {**READINGS, (f"{BIAS}.xrtop.{RES}", "ibody"): math.nan}
    with pytest.raises(bench.BenchError, match="not a finite"):
        bench.supply_split(Readings(garbled))
    with pytest.raises(KeyError):                                   # a device not read is never a zero
        bench.supply_split(Readings({key: value for key, value in READINGS.items() if "xmpx" not in key[0]}))


def test_an_element_on_vdd_whose_current_is_not_read_fails(tmp_path):
    for line in ("XD1 vdd vx diodemodel", "Xother vx vdd vss somecell"):
        cells = tmp_path / "cells.spice"
        cells.write_text(CELLS.read_text().replace("XCw1 vbs vss cparasitic C=5f", line))
        with pytest.raises(bench.BenchError, match="not read"):
            bench.supply_split(Readings(cells=cells))


def test_the_split_is_written_by_block_and_a_bad_cell_leaves_no_file(tmp_path):
    from birga import curves
    path = tmp_path / "supply_tt.csv"
    curves.write_csv(path, ["# made up"], ("block", "current_ma"), [("core", 2.05), ("buffer", 2.59), ("bias", 0.304)])
    assert path.read_text() == "# made up\nblock,current_ma\ncore,2.05\nbuffer,2.59\nbias,0.304\n"
    for bad in (("core,pair", 2.05), ("core", math.nan), ("", 1.0), ("core",)):
        path.unlink(missing_ok=True)
        with pytest.raises(curves.CurveError):
            curves.write_csv(path, ["# made up"], ("block", "current_ma"), [("buffer", 2.59), bad])
        assert not path.exists() and not path.with_suffix(".csv.part").exists()
