"""Tests of birga.netlist: devices found by their nets in a schematic and in a flat extraction; the
drawn RF arrays read from a layout script and written as one kit instance each."""

from pathlib import Path

import pytest

from birga import netlist
from birga.netlist import NetlistError

OTHER_BLOCKS = (Path(__file__).parent / "cases" / "buffer_wake_blocks.spice").read_text()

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
""" + OTHER_BLOCKS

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
""" + OTHER_BLOCKS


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
    assert netlist.find(found, "wake", d="ispare")[0].path == "n.xdut.xwake.xmb.nsg13_lv_nmos"
    assert len(found) == 6      # M1b is there too; resistors are not MOS


def test_bus_copies_keep_their_brackets():
    # xschem writes a bus instance (name=Mr2[1:0]) as one instance a copy, XMr2[1] and XMr2[0]
    text = SCHEMATIC.replace("XMbs vbs vbs sbs vss sg13_lv_nmos w=3u l=0.3u",
                             "XMbs vbs vbs sbs vss sg13_lv_nmos w=3u l=0.3u\n"
                             "XMr2[1] vx vn vr vss sg13_lv_nmos w=8u l=0.13u ng=16 m=1\n"
                             "XMr2[0] vx vn vr vss sg13_lv_nmos w=8u l=0.13u ng=16 m=1")
    copies = netlist.find(netlist.devices(text), "bias", d="vx", g="vn", s="vr")
    assert [dev.name for dev in copies] == ["xmr2[1]", "xmr2[0]"]
    assert [dev.path for dev in copies] == ["n.xdut.xbias.xmr2[1].nsg13_lv_nmos", "n.xdut.xbias.xmr2[0].nsg13_lv_nmos"]
    assert all(dev.m == 1 for dev in copies)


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
    with pytest.raises(NetlistError, match="no .subckt wake"):
        netlist.devices(SCHEMATIC.replace(".subckt wake", ".subckt waken"))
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
    with pytest.raises(NetlistError, match="wake has no .ends"):
        netlist.devices(SCHEMATIC.rstrip().rsplit(".ends", 1)[0])
    with pytest.raises(NetlistError):
        netlist.devices(None)
    with pytest.raises(NetlistError, match="no MOS of core sits on d dq"):
        netlist.find(netlist.devices(SCHEMATIC), "core", d="dq")
    with pytest.raises(NetlistError, match="gives 6 nodes to boost, which has 7 ports"):
        netlist.devices(SCHEMATIC.replace("xboost inp inn dp dn vbp vdd vss boost", "xboost inp inn dp dn vbp vdd boost"))


# ---------------------------------------------------------------------------------------------
# The drawn RF arrays: the layout script's split, one kit instance per array

CASES = Path(__file__).parent / "cases"
TCL = (CASES / "arrays_core.tcl").read_text()
CELLS = (CASES / "arrays_cells.spice").read_text()


def test_array_junctions_known_answers():
    # 6 fingers of 6u: the kit's own formulas for w=36u ng=6 give these (its model's as, ad, ps, pd
    # read back from ngspice for that instance): sources on the 4 even strips with both ends
    assert netlist.array_junctions(6, 6e-6) == pytest.approx((8.64e-12, 6.84e-12, 50.88e-6, 38.28e-6), rel=1e-9)
    # 11 fingers of 2u: 6 strips each, one end each (the kit: 4.48e-12, 28.48e-6 both)
    assert netlist.array_junctions(11, 2e-6) == pytest.approx((4.48e-12, 4.48e-12, 28.48e-6, 28.48e-6), rel=1e-9)
    # 4 fingers of 5u: sources 0.34 + 0.38 + 0.34 um, drains 2 x 0.38 um; the source side is the larger
    assert netlist.array_junctions(4, 5e-6) == pytest.approx((5.3e-12, 3.8e-12, 32.12e-6, 21.52e-6), rel=1e-9)
    # one finger: one end strip each side
    assert netlist.array_junctions(1, 2e-6) == pytest.approx((0.68e-12, 0.68e-12, 4.68e-6, 4.68e-6), rel=1e-9)
    for nf, wf in ((0, 2e-6), (2.5, 2e-6), (4, 0.0), ("4", 2e-6)):
        with pytest.raises(NetlistError, match="an array of"):
            netlist.array_junctions(nf, wf)


def test_spice_numbers():
    assert netlist.spice_number("6u") == pytest.approx(6e-6)
    assert netlist.spice_number("0.13u") == pytest.approx(0.13e-6)
    assert netlist.spice_number("1.29e-12") == pytest.approx(1.29e-12)
    assert netlist.spice_number("2meg") == pytest.approx(2e6)
    assert netlist.spice_number("3m") == pytest.approx(3e-3)
    for text in ("six", "6uu", "", "1e"):
        with pytest.raises(NetlistError, match="not a number"):
            netlist.spice_number(text)


def test_layout_arrays_read_the_size_table():
    arrays = netlist.layout_arrays(TCL)
    m1a = arrays["xm1a"]
    assert (m1a.kind, m1a.prefix, m1a.fingers, m1a.arrays) == ("sg13_lv_nmos", "M1", 4, 2)   # two arrays by default
    assert m1a.w == pytest.approx(5e-6) and m1a.l == pytest.approx(0.13e-6)
    assert (arrays["xmsa"].fingers, arrays["xmsa"].arrays) == (3, 3)                         # MSarr 3
    assert arrays["xmsb"].arrays == 3 and arrays["xm2b"].kind == "sg13_lv_pmos"
    assert arrays["xm2a"].l == pytest.approx(0.13e-6) and arrays["xmsa"].l == pytest.approx(0.5e-6)
    # a dummy is read by each size's own name: $DUMnf fingers of $M1w x $M1l
    assert (arrays["xdm1"].fingers, arrays["xdm1"].w) == (2, pytest.approx(5e-6))
    assert netlist.layout_sizes(TCL)["RDl"] == pytest.approx(1.68)
    assert "P" not in netlist.layout_sizes(TCL)           # after the table: not read


def test_as_arrays_writes_one_instance_per_drawn_array():
    text, done = netlist.as_arrays(CELLS, netlist.layout_arrays(TCL))
    assert [(one.device, one.cell, one.fingers, len(one.names)) for one in done] == [
        ("xm1a", "pair", 8, 2), ("xm1b", "pair", 8, 2), ("xmsa", "pair", 9, 3), ("xmsb", "pair", 9, 3),
        ("xm2a", "boost", 10, 2), ("xm2b", "boost", 10, 2)]
    lines = text.split("\n")
    m1a = [line for line in lines if line.startswith("XM1a_")]
    assert m1a == [f"XM1a_{k} dp g1a inp vss sg13_lv_nmos w=2e-05 l=1.3e-07 ng=4 m=1 rfmode=1 "
                   "as=5.3e-12 ad=3.8e-12 ps=3.212e-05 pd=2.152e-05" for k in (1, 2)]
    msa = [line for line in lines if line.startswith("XMsa_")]        # the continuation line was read
    assert len(msa) == 3 and all("w=6e-06 l=5e-07 ng=3 m=1" in line and "as=1.44e-12 ad=1.44e-12" in line for line in msa)
    # M2b was written as ng=2 m=5 of w=4u (2u a finger): the same 10 fingers as M2a's m=10
    m2 = [line for line in lines if line.startswith(("XM2a_", "XM2b_"))]
    assert len(m2) == 4 and all("w=1e-05 l=1.3e-07 ng=5 m=1 rfmode=1 as=2.2e-12 ad=2.2e-12 ps=1.42e-05 pd=1.42e-05" in line
                                for line in m2)
    # what is no RF MOS of the core stays as written: Mc, the resistors, the buffer's own XMSa
    for kept in ("XMc vbs vbs vss vss sg13_lv_nmos w=1u", "XRda ssa vss vss rppd", "XMSa outp vbb vss vss sg13_lv_nmos w=39u"):
        assert sum(line.startswith(kept) for line in lines) == 1
    found = netlist.devices(text)
    m1 = netlist.find(found, "core", d="dp", g="xpair_g1a", s="inp")
    assert [dev.name for dev in m1] == ["xpair.xm1a_1", "xpair.xm1a_2"] and [dev.m for dev in m1] == [1, 1]
    assert m1[1].path == "n.xdut.xcore.xpair.xm1a_2.nsg13_lv_nmos"
    assert len(netlist.find(found, "core", d="inp", g="vbs")) == 3


def test_as_arrays_follows_the_drawing():
    # four arrays of two fingers a side: the same 8 fingers, four instances each of ng=2
    tcl = TCL.replace("set M1nf 4 ", "set M1nf 2 ; set M1arr 4 ")
    text, done = netlist.as_arrays(CELLS, netlist.layout_arrays(tcl))
    assert done[0].names == ("XM1a_1", "XM1a_2", "XM1a_3", "XM1a_4")
    assert sum("ng=2 m=1" in line for line in text.split("\n") if line.startswith("XM1a_")) == 4
    # one array a side
    text, done = netlist.as_arrays(CELLS, netlist.layout_arrays(TCL.replace("set M1nf 4 ", "set M1nf 8 ; set M1arr 1 ")))
    assert done[0].names == ("XM1a_1",) and "w=4e-05 l=1.3e-07 ng=8 m=1" in text
    # another loop variable than $n
    assert netlist.layout_arrays(TCL.replace("mos M1a$n", "mos M1a$k"))["xm1a"].fingers == 4


def test_as_arrays_refuses_a_schematic_and_layout_that_disagree():
    arrays = netlist.layout_arrays(TCL)
    with pytest.raises(NetlistError, match=r"XM1a has 10 fingers in the schematic \(m=10, ng=1\) and 2 arrays of 4"):
        netlist.as_arrays(CELLS.replace("ng=1 m=8 rfmode=1 as=1.1e-12 ad=1e-12 ps=6e-6 pd=5e-6\nXM1b",
                                        "ng=1 m=10 rfmode=1 as=1.1e-12 ad=1e-12 ps=6e-6 pd=5e-6\nXM1b"), arrays)
    with pytest.raises(NetlistError, match="has 8 fingers in the schematic .* 2 arrays of 5"):
        netlist.as_arrays(CELLS, netlist.layout_arrays(TCL.replace("set M1nf 4 ", "set M1nf 5 ")))
    with pytest.raises(NetlistError, match="has 9 fingers in the schematic .* 2 arrays of 3"):
        netlist.as_arrays(CELLS, netlist.layout_arrays(TCL.replace(" ; set MSarr 3", "")))
    with pytest.raises(NetlistError, match="XM1a's finger width is 5e-06 m in the schematic and 6e-06 m in the layout"):
        netlist.as_arrays(CELLS, netlist.layout_arrays(TCL.replace("set M1w 5.0", "set M1w 6.0")))
    with pytest.raises(NetlistError, match="XM2a's length is 1.3e-07 m in the schematic and 1.8e-07"):
        netlist.as_arrays(CELLS, netlist.layout_arrays(TCL.replace("set M2l 0.13", "set M2l 0.18")))
    with pytest.raises(NetlistError, match="XM1a is sg13_lv_nmos in the schematic and sg13_lv_pmos in the layout"):
        netlist.as_arrays(CELLS, netlist.layout_arrays(TCL.replace("mos M1a$n rfnmos", "mos M1a$n rfpmos")))
    with pytest.raises(NetlistError, match="pair's RF MOS XMsb is not drawn in the layout script"):
        netlist.as_arrays(CELLS, netlist.layout_arrays(TCL.replace("    mos Msb$n rfnmos $x $yMS $MSnf $MSw $MSl 1\n", "")))
    with pytest.raises(NetlistError, match="no .subckt boost"):
        netlist.as_arrays(CELLS.replace(".subckt boost", ".subckt boots"), arrays)
    with pytest.raises(NetlistError, match="nothing to write as arrays"):
        netlist.as_arrays(CELLS.replace("rfmode=1", "rfmode=0"), arrays)
    with pytest.raises(NetlistError, match="ng of this device"):
        netlist.as_arrays(CELLS.replace("ng=2 m=5", "ng=2.5 m=5"), arrays)
    with pytest.raises(NetlistError, match="must be text"):
        netlist.as_arrays(None, arrays)


def test_layout_arrays_refuse_what_they_cannot_read():
    with pytest.raises(NetlistError, match="not a number"):
        netlist.layout_arrays(TCL.replace("set M1nf 4 ", "set M1nf four "))
    with pytest.raises(NetlistError, match="not `set NAME NUMBER`"):
        netlist.layout_arrays(TCL.replace("set DUMnf 2", "puts DUMnf"))
    with pytest.raises(NetlistError, match="no size table"):
        netlist.layout_arrays(TCL.replace("sizes (one line each)", "table"))
    with pytest.raises(NetlistError, match="M1arr is 0, not a whole number"):
        netlist.layout_arrays(TCL.replace("set M1nf 4 ", "set M1nf 4 ; set M1arr 0 "))
    with pytest.raises(NetlistError, match="MSarr is 1.5, not a whole number"):
        netlist.layout_arrays(TCL.replace("set MSarr 3", "set MSarr 1.5"))
    with pytest.raises(NetlistError, match="does not set M2l"):
        netlist.layout_arrays(TCL.replace("; set M2l 0.13", ""))
    with pytest.raises(NetlistError, match="does not set M2nf"):
        netlist.layout_arrays(TCL.replace("set M2nf 5  ;", ""))
    with pytest.raises(NetlistError, match="draws M1a twice"):
        netlist.layout_arrays(TCL + "mos M1a$n rfnmos 0 0 $M1nf $M1w $M1l 1\n")
    with pytest.raises(NetlistError, match="draws no RF MOS array"):
        netlist.layout_arrays(TCL.replace("mos ", "place "))
    with pytest.raises(NetlistError, match="must be text"):
        netlist.layout_arrays(None)


def test_array_group_puts_sides_and_arrays_together():
    assert netlist.array_group("n.xdut.xcore.xpair.xm1a_2.nsg13_lv_nmos") == "pair_m1"
    assert netlist.array_group("n.xdut.xcore.xpair.xm1b.nsg13_lv_nmos") == "pair_m1"
    assert netlist.array_group("n.xdut.xcore.xboost.xm2b_11.nsg13_lv_pmos") == "boost_m2"
    assert netlist.array_group("n.xdut.xbuf.xmsa.nsg13_lv_nmos") == "buf_ms"
    assert netlist.array_group("xdut.xcore.xpair.xrda") == "pair_rd"
    assert netlist.array_group("rportp") == "bench_rportp"
