"""Tests of birga.netlist: devices found by their nets in a schematic and in a flat extraction."""

import pytest

from birga import netlist
from birga.netlist import NetlistError

SCHEMATIC = """
* leaf cells as xschem writes them
.subckt pair inp inn dp dn vbs vg vdd vss
XM1a dp g1a inp vss sg13_lv_nmos w=6u l=0.13u ng=1 m=10 rfmode=1
XM1b dn g1b inn vss sg13_lv_nmos w=6u l=0.13u ng=1 m=10 rfmode=1
XRga vg g1a vss rppd w=1e-6 l=57.8e-6 m=1 b=0
.ends
.subckt boost inp inn dp dn vbp vdd vss
XM2a dp g2a s2a vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ m=20 rfmode=1
.ends
.subckt core inp inn dp dn vbs vg vbp vdd vss
xpair inp inn dp dn vbs vg vdd vss pair
xboost inp inn dp dn vbp vdd vss boost
.ends core
.subckt bias trim3 vbs vdd vss
XMbs vbs vbs sbs vss sg13_lv_nmos w=3u l=0.3u
.ends
.subckt buffer dp outp vdd vss
XMFa vdd ga outp vss sg13_lv_nmos w=5u l=0.13u ng=12
.ends
"""

EXTRACTED = """
.subckt core inp inn dp dn vbs vg vbp vdd vss
X0 dp xpair_g1a inp vss sg13_lv_nmos w=6u l=0.13u rfmode=1
X1 inp xpair_g1a dp vss sg13_lv_nmos w=6u l=0.13u rfmode=1
X3 vss vss vss vss sg13_lv_nmos w=6u l=0.13u
X2 dp xboost_g2a xboost_s2a vdd sg13_lv_pmos w=2u l=0.13u rfmode=1
C0 dp vss 10f
.ends
.subckt bias trim3 vbs vdd vss
XMbs vbs vbs sbs vss sg13_lv_nmos w=3u l=0.3u
.ends
.subckt buffer dp outp vdd vss
XMFa vdd ga outp vss sg13_lv_nmos w=5u l=0.13u ng=12
.ends
"""


def test_schematic_core_is_flattened_with_extraction_names():
    found = netlist.devices(SCHEMATIC)
    m1a = netlist.find(found, "core", d="dp", g="xpair_g1a", s="inp")
    assert len(m1a) == 1
    assert m1a[0].path == "n.xdut.xcore.xpair.xm1a.nsg13_lv_nmos"
    assert m1a[0].probe("vds") == "@n.xdut.xcore.xpair.xm1a.nsg13_lv_nmos[vds]"
    assert m1a[0].m == 10 and m1a[0].kind == "nmos"
    m2a = netlist.find(found, "core", d="dp", g="xboost_g2a")
    assert [dev.m for dev in m2a] == [20] and m2a[0].kind == "pmos"     # the continuation line is read
    assert m2a[0].s == "xboost_s2a" and m2a[0].b == "vdd"               # a port keeps its name
    assert netlist.find(found, "bias", d="vbs")[0].path == "n.xdut.xbias.xmbs.nsg13_lv_nmos"
    assert netlist.find(found, "buffer", g="ga")[0].path == "n.xdut.xbuf.xmfa.nsg13_lv_nmos"
    assert len(found) == 5      # M1b is there too; resistors are not MOS


def test_extracted_core_is_found_by_its_nets():
    found = netlist.devices(EXTRACTED)
    # X1 is written with drain and source the other way round: a MOS is symmetric
    m1a = netlist.find(found, "core", d="dp", g="xpair_g1a", s="inp")
    assert [dev.path for dev in m1a] == ["n.xdut.xcore.x0.nsg13_lv_nmos", "n.xdut.xcore.x1.nsg13_lv_nmos"]
    assert netlist.find(found, "core", g="xboost_g2a")[0].name == "x2"
    dummies = [dev.name for dev in found if dev.dummy]
    assert dummies == ["x3"]
    with pytest.raises(NetlistError, match="terminals d, g, s and b"):
        netlist.find(found, "core", gate="xpair_g1a")


def test_refuses_what_it_cannot_read():
    with pytest.raises(NetlistError, match="no .subckt bias"):
        netlist.devices(SCHEMATIC.replace(".subckt bias", ".subckt biass"))
    with pytest.raises(NetlistError, match="no .subckt pair"):
        netlist.devices(SCHEMATIC.replace(".subckt pair", ".subckt pears"))
    with pytest.raises(NetlistError, match="defined twice"):
        netlist.devices(SCHEMATIC + EXTRACTED)            # two .subckt core: one would silently win
    with pytest.raises(NetlistError, match="four terminals"):
        netlist.devices(SCHEMATIC.replace("XM1a dp g1a inp vss", "XM1a dp g1a inp"))
    with pytest.raises(NetlistError, match="m of this device"):
        netlist.devices(SCHEMATIC.replace("m=10", "m=ten"))
    with pytest.raises(NetlistError, match="opens inside .subckt core"):
        netlist.devices(SCHEMATIC.replace(".ends core", ""))
    with pytest.raises(NetlistError, match="buffer has no .ends"):
        netlist.devices(SCHEMATIC.rstrip().rsplit(".ends", 1)[0])
    with pytest.raises(NetlistError):
        netlist.devices(None)
    with pytest.raises(NetlistError, match="no MOS of core sits on d dq"):
        netlist.find(netlist.devices(SCHEMATIC), "core", d="dq")
    with pytest.raises(NetlistError, match="gives 6 nodes to boost, which has 7 ports"):
        netlist.devices(SCHEMATIC.replace("xboost inp inn dp dn vbp vdd vss boost", "xboost inp inn dp dn vbp vdd boost"))
