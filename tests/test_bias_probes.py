"""The bias block's devices as the benches read them: found by their nets, its matched copies as bus
instances (xmr2[15] .. xmr2[0]) read through ngspice's `show`, since ngspice parses @xmr2[3][ids] as an
index (birga.bench.not_source, reference_current, Die.device; birga.ngspice.Session.show). No simulator."""

import types
from pathlib import Path

import pytest

from birga import bench, netlist
from birga.ngspice import Session, SimulationError

CELLS = """
.subckt core inp inn dp dn vbs vg vbp vdd vss
XM1 dp g1a inp vss sg13_lv_nmos w=6u l=0.13u
.ends
.subckt bias trim0 en vbs vdd vss
XMr2[1] vx vn vr vss sg13_lv_nmos w=8u l=0.13u ng=16 m=1
XMr2[0] vx vn vr vss sg13_lv_nmos w=8u l=0.13u ng=16 m=1
XMc2[0] vpg vn vx vss sg13_lv_nmos w=96u l=0.5u ng=48 m=1
XMp1[0] vbs gp1 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
XMgp1 gp1 trim1 vpg vss sg13_lv_nmos w=0.5u l=0.13u
XMhp1 vpg tb1 gp1 vdd sg13_lv_pmos w=0.5u l=0.13u
XMsn vst vn vss vss sg13_lv_nmos w=0.5u l=0.13u
XMst vpg vst vn vss sg13_lv_nmos w=0.5u l=0.5u
XMpd_n vn enb vss vss sg13_lv_nmos w=1u l=0.13u
XMie_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends
""" + (Path(__file__).parent / "cases" / "buffer_wake_blocks.spice").read_text()


def test_switches_and_start_up_are_found_by_their_nets():
    found = netlist.devices(CELLS)
    left_out = sorted(dev.name for dev in found if bench.not_source(dev))
    assert left_out == ["xmgp1", "xmhp1", "xmie_p", "xmpd_n", "xmsn", "xmst"]
    judged = sorted(dev.name for dev in found if dev.block == "bias" and not bench.not_source(dev))
    assert judged == ["xmc2[0]", "xmp1[0]", "xmr2[0]", "xmr2[1]"]


class FakeSim:
    """ngspice's show table for a bracketed instance; a let on a bracketed probe is an error."""

    def __init__(self, table):
        self.table = table

    def show(self, device, params):
        return {param: self.table[(device, param)] for param in params}

    def command(self, text):
        raise AssertionError(f"ngspice can't probe a bracketed copy with {text!r}")

    def value(self, name):
        raise AssertionError("the bracketed copies are read by show")


def test_reference_current_sums_the_copies():
    die = bench.Die.__new__(bench.Die)
    die.devices = netlist.devices(CELLS)
    die.sim = FakeSim({("n.xdut.xbias.xmr2[1].nsg13_lv_nmos", "ids"): 13.0e-6,
                       ("n.xdut.xbias.xmr2[0].nsg13_lv_nmos", "ids"): 14.0e-6})
    assert bench.reference_current(die) == pytest.approx(27.0e-6)


def test_show_table_is_read_and_a_missing_figure_is_an_error():
    sim = Session.__new__(Session)
    printed = ["PSP103VA: A simulator independent device loaded with OSDI",
               "     device n.xdut.xbias.xmr2[3].nsg13", "      model xdut.xbias.xmr2[3]:sg13g2_",
               "        ids           1.37881e-05", "        vds              0.222663"]
    sim.exited, sim.log = None, types.SimpleNamespace(name="log", flush=lambda: None)
    sim._lib = types.SimpleNamespace(ngSpice_Command=lambda text: sim.lines.extend(printed))
    assert sim.show("n.xdut.xbias.xmr2[3].nsg13_lv_nmos", ["ids", "vds"]) == {"ids": 1.37881e-05, "vds": 0.222663}
    with pytest.raises(SimulationError, match="gave no vdss"):
        sim.show("n.xdut.xbias.xmr2[3].nsg13_lv_nmos", ["ids", "vdss"])
