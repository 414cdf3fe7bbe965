"""Tests of the core's wire loads: the generator (design/layout/wireloads.py) on a made-up extraction
with known answers, its refusals, the benches' placing of them (bench.core_wires, wiring_digest), the
committed file, and ngspice's naming of a node inside a subcircuit instance."""

import importlib.util
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from birga import bench
from birga.bench import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
_spec = importlib.util.spec_from_file_location("wireloads", ROOT / "design" / "layout" / "wireloads.py")
wireloads = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(wireloads)
WireError = wireloads.WireError

EXTRACTED = (CASES / "wires_extracted.spice").read_text()
SCHEMATIC = (CASES / "wires_schematic.spice").read_text()
# the header's known answers, fF (tests/cases/wires_extracted.spice)
KEPT = {("dp", "vss"): 11.5, ("dn", "vss"): 3.0, ("dn", "dp"): 1.05, ("xpair.g1a", "vss"): 20.0,
        ("dp", "xboost.s2a"): 4.5, ("inn", "inp"): 0.5}
LEFT = {("vbs", "vss"): 0.2, ("vg", "vss"): 0.4}


def as_table(elements):
    return {tuple(sorted((a, b))): value * 1e15 for a, b, value in elements}


def test_known_answers():
    loads = wireloads.wire_loads(EXTRACTED, SCHEMATIC)
    kept, left = as_table(loads["kept"]), as_table(loads["left"])
    assert kept.keys() == {tuple(sorted(k)) for k in KEPT}
    for pair, value in KEPT.items():
        assert kept[tuple(sorted(pair))] == pytest.approx(value, rel=1e-9)
    assert left == pytest.approx({tuple(sorted(k)): v for k, v in LEFT.items()}, rel=1e-9)
    assert loads["pieces"] == ["net_1_2", "net_3_4"]
    assert loads["read"] == 13 and loads["read_ff"] == pytest.approx(55.9, rel=1e-9)
    # ground and supply are written second; an inner net of a leaf as ngspice names it inside core
    for a, b, _ in loads["kept"]:
        assert a not in ("vss", "0")
    assert all("_" not in n for a, b, _ in loads["kept"] for n in (a, b))


def test_what_each_net_sees():
    table = wireloads.per_net(wireloads.wire_loads(EXTRACTED, SCHEMATIC)["kept"])
    assert table["dp"] == pytest.approx([11.5, 0.0, 1.05 + 4.5])
    assert table["dn"] == pytest.approx([3.0, 0.0, 1.05])
    assert "vss" not in table


def test_floor_and_largest_left_out_in_both_orders():
    swapped = EXTRACTED.replace("Cw11 vbs vss 2e-16\nCw12 vg vss 4e-16", "Cw11 vg vss 4e-16\nCw12 vbs vss 2e-16")
    assert swapped != EXTRACTED
    for text in (EXTRACTED, swapped):
        loads = wireloads.wire_loads(text, SCHEMATIC)
        out = wireloads.render(loads, "x.spice", "s.spice", "o.spice", "cmd")
        assert "left out 2 elements, 0.60 fF in all" in out
        assert "(the largest 0.400 fF)" in out
    # a higher floor leaves the 0.5 fF element out too
    assert ("inn", "inp") in as_table(wireloads.wire_loads(EXTRACTED, SCHEMATIC, floor_ff=0.6)["left"])


def test_rendered_file_is_placed_by_the_bench():
    loads = wireloads.wire_loads(EXTRACTED, SCHEMATIC)
    out = wireloads.render(loads, "x.spice", "s.spice", "o.spice", "cmd")
    assert out.startswith("* o.spice: GENERATED")
    core = SCHEMATIC.split(".subckt pair")[0]
    leaves = ".subckt pair" + SCHEMATIC.split(".subckt pair")[1]
    lines = bench.core_wires(core, leaves, out)
    assert len(lines) == len(KEPT)
    values = {tuple(sorted(line.split()[1:3])): float(line.split()[3][:-1]) for line in lines}
    assert values == pytest.approx({tuple(sorted(k)): v for k, v in KEPT.items()}, rel=1e-4)
    # the digest in the header is the one the bench computes on the same extraction
    digest = re.search(r"extraction wiring digest: (\w+)", out).group(1)
    core_lines = EXTRACTED.split("\n")
    assert bench.wiring_digest(core_lines) == digest
    changed = EXTRACTED.replace("Cw6 xboost_s2a dp 4.5e-15", "Cw6 xboost_s2a dp 9e-15").split("\n")
    assert bench.wiring_digest(changed) != digest
    # element names and the order of lines and of each element's nets do not change it
    reordered = [line.replace("Cw0 dp vss", "Cw99 vss dp") for line in reversed(core_lines)]
    assert bench.wiring_digest(reordered) == digest


@pytest.mark.parametrize("wires, why", [
    ("Cwire1 xpair.g1x vss 1f", "neither a port"),          # a misspelt inner node
    ("Cwire1 xpair.inp vss 1f", "neither a port"),          # a port of the leaf is no inner node
    ("Cwire1 xother.g1a vss 1f", "neither a port"),         # an instance core does not hold
    ("Rwire1 dp vss 1k", "not a capacitor"),
    ("Cwire1 dp vss", "not a capacitor"),
    ("Cwire1 dp vss lots", "not a capacitor"),
    ("* only a header", "no wire loads"),
])
def test_bench_refuses_bad_wire_loads(wires, why):
    core = SCHEMATIC.split(".subckt pair")[0]
    leaves = ".subckt pair" + SCHEMATIC.split(".subckt pair")[1]
    with pytest.raises(BenchError, match=why):
        bench.core_wires(core, leaves, wires)
    assert bench.core_wires(core, leaves, "Cwire1 xpair.g1a vss 1f\nCwire2 xboost.s2a dp 2f") == [
        "Cwire1 xpair.g1a vss 1f", "Cwire2 xboost.s2a dp 2f"]


def test_bench_refuses_an_unreadable_extracted_value():
    with pytest.raises(BenchError, match="unreadable"):
        bench.wiring_digest(["Cw0 dp vss 1.2.3f"])


@pytest.mark.parametrize("edit, why", [
    (lambda t: t.replace(".subckt core", ".subckt kore").replace(".ends core", ".ends kore"), "no .subckt core"),
    (lambda t: t.replace("Cw5 dp dn 3e-16", "Cw5 dp dn 3e-1x6"), "unreadable value"),
    (lambda t: t.replace("Cw5 dp dn 3e-16", "Cw5 dp dn -3e-16"), "negative"),
    (lambda t: t.replace("Cw5 dp dn 3e-16", "R5 dp dn 12.5"), "neither a device"),       # an rc extraction
    (lambda t: t.replace("Cw5 dp dn 3e-16", "C5 dp dn 2.4p"), "neither a device"),       # a capacitor device
    (lambda t: t.replace("X1 dn xpair_g1b", "X1 dn xpair_gx"), "schematic has no such net"),
    (lambda t: t.replace("vbp vdd vss\nX0", "vdd vbp vss\nX0"), "ports"),
    (lambda t: re.sub(r"(?m)^Cw.*\n", "", t), "no wiring capacitance"),
    (lambda t: t.replace("Rfloat1 net_3_4 0 1e15", "Rfloat1 net_3_4 0 1e3"), "high resistance"),
    (lambda t: t + "\n.subckt core a\n.ends\n", "defined twice"),
    (lambda t: t.replace(".ends core", ""), "no .ends"),
])
def test_generator_refuses_garbled_extractions(edit, why):
    text = edit(EXTRACTED)
    assert text != EXTRACTED
    with pytest.raises(WireError, match=why):
        wireloads.wire_loads(text, SCHEMATIC)


def test_generator_refuses_a_schematic_without_the_net():
    with pytest.raises(WireError, match="schematic has no such net"):
        wireloads.wire_loads(EXTRACTED, SCHEMATIC.replace("g2a s2a vdd", "g2a s2x vdd"))


def test_generator_command_fails_on_a_missing_input_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "core_wires.spice"
    assert wireloads.main([str(tmp_path / "missing.spice"), str(CASES / "wires_schematic.spice"), "--out", str(out)]) == 1
    assert not out.exists()
    assert "wireloads:" in capsys.readouterr().err
    assert wireloads.main([str(CASES / "wires_extracted.spice"), str(CASES / "wires_schematic.spice"),
                           "--out", str(out)]) == 0
    assert "extraction wiring digest:" in out.read_text()


def test_committed_wire_loads_are_well_formed():
    """design/spice/core_wires.spice as the benches read it: generated, with its digest, each element
    a capacitor at least as large as the floor it states."""
    text = bench.CORE_WIRES.read_text()
    assert text.startswith("* design/spice/core_wires.spice: GENERATED")
    assert bench.WIRE_DIGEST.search(text)
    floor = float(re.search(r"^\* Floor (\S+) fF", text, re.M).group(1))
    elements = [line.split() for line in text.split("\n") if line and not line.startswith("*")]
    assert elements
    for words in elements:
        assert len(words) == 4 and words[0].startswith("Cwire") and words[3].endswith("f")
        assert float(words[3][:-1]) >= floor


def _ngspice_mid(tmp_path, text):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    deck = tmp_path / "hier_node.sp"
    deck.write_text(text)
    done = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    found = re.search(r"vm\(xt\.xl\.mid\) = (\S+)", done.stdout)
    assert found, done.stdout
    return float(found.group(1))


def test_ngspice_connects_a_node_named_inside_an_instance(tmp_path):
    text = (CASES / "hier_node.sp").read_text()
    assert _ngspice_mid(tmp_path, text) == pytest.approx(1 / math.sqrt(5), rel=1e-6)
    # the same capacitor at top level, naming xt.xl.mid, connects too
    top = text.replace("Cin xl.mid 0 1p\n", "").replace("Rt xt.xl.mid probe 1", "Ct xt.xl.mid 0 1p\nRt xt.xl.mid probe 1")
    assert top != text
    assert _ngspice_mid(tmp_path, top) == pytest.approx(1 / math.sqrt(5), rel=1e-6)
    # and without it the divider reads one half: the known answer tells the two apart
    bare = text.replace("Cin xl.mid 0 1p\n", "")
    assert _ngspice_mid(tmp_path, bare) == pytest.approx(0.5, rel=1e-6)


def test_as_drawn_sets_pre_layout_0_on_each_mos_only():
    leaf = ("* a leaf\n.subckt boost dp g2a s2a vdd\n"
            "XM2a dp g2a s2a vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=22 rfmode=1\n"
            "XM2b dp g2a s2a vdd sg13_lv_pmos w=2u l=0.13u pre_layout=1 m=22\n"
            "XR2a vbp g2a vss rppd w=1e-6 l=57.8e-6 m=1 b=0\n.ends\n")
    out = bench.as_drawn(leaf).split("\n")
    assert out[2].endswith("rfmode=1 pre_layout=0")
    assert out[3].count("pre_layout") == 1 and out[3].endswith("pre_layout=0")
    assert out[4] == "XR2a vbp g2a vss rppd w=1e-6 l=57.8e-6 m=1 b=0"
    assert out[0] == "* a leaf" and out[5] == ".ends"
    with pytest.raises(BenchError, match="continuation"):
        bench.as_drawn("XM2a dp g2a s2a vdd sg13_lv_pmos w=2u\n+ l=0.13u pre_layout=1")


JOINTED = EXTRACTED.replace(
    "X4 vg xpair_g1a vss rppd l=57.8u w=1u",
    "X4 vg net_5_6 vss rppd l=28.9u w=1u\nX5 net_5_6 xpair_g1a vss rppd l=86.7u w=1u").replace(
    "Cw12 vg vss 4e-16", "Cw12 vg vss 4e-16\nCw13 net_5_6 vss 4e-15")


@pytest.mark.parametrize("text", [
    JOINTED,
    # the same chain written the other way round: the segments' order and each one's ends swapped
    JOINTED.replace("X4 vg net_5_6 vss rppd l=28.9u w=1u\nX5 net_5_6 xpair_g1a vss rppd l=86.7u w=1u",
                    "X5 xpair_g1a net_5_6 vss rppd l=86.7u w=1u\nX4 net_5_6 vg vss rppd l=28.9u w=1u"),
])
def test_a_joint_of_resistor_segments_lumps_onto_the_chain_ends(text):
    """The joint lies a quarter of the chain's resistance from vg: 3 of its 4 fF go to vg, 1 to xpair.g1a."""
    loads = wireloads.wire_loads(text, SCHEMATIC)
    kept = as_table(loads["kept"])
    assert kept[("vg", "vss")] == pytest.approx(0.4 + 3.0, rel=1e-9)
    assert kept[("vss", "xpair.g1a")] == pytest.approx(20.0 + 1.0, rel=1e-9)
    assert loads["joints"] == ["net_5_6"] and loads["joint_ff"] == pytest.approx(4.0, rel=1e-9)


def test_a_joint_of_three_segments_is_refused():
    text = JOINTED.replace("X5 net_5_6 xpair_g1a vss rppd l=86.7u w=1u",
                           "X5 net_5_6 xpair_g1a vss rppd l=86.7u w=1u\nX6 net_5_6 vss vss rppd l=1u w=1u")
    with pytest.raises(WireError, match="schematic has no such net"):
        wireloads.wire_loads(text, SCHEMATIC)


def test_joints_of_a_chain_of_three_segments():
    """vg - 1 - j1 - 2 - j2 - 1 - xpair.g1a (squares): j2 lies 3/4 along from vg, j1 1/4."""
    text = EXTRACTED.replace(
        "X4 vg xpair_g1a vss rppd l=57.8u w=1u",
        "X4 vg net_j1 vss rppd l=10u w=1u\nX5 net_j2 net_j1 vss rppd l=20u w=1u\nX6 net_j2 xpair_g1a vss rppd l=10u w=1u"
    ).replace("Cw12 vg vss 4e-16", "Cw12 vg vss 4e-16\nCw13 net_j2 vss 4e-15\nCw14 net_j1 vss 8e-15")
    kept = as_table(wireloads.wire_loads(text, SCHEMATIC)["kept"])
    assert kept[("vg", "vss")] == pytest.approx(0.4 + 1.0 + 6.0, rel=1e-9)
    assert kept[("vss", "xpair.g1a")] == pytest.approx(20.0 + 3.0 + 2.0, rel=1e-9)


def _placed(tmp_path, monkeypatch, extracted_text):
    """schematic_core on cells holding extracted_text's core, in a made-up tree under tmp_path whose
    leaves, core.spice and wire loads come from the test cases."""
    core, rest = SCHEMATIC.split(".subckt pair")
    pair, boost = (".subckt pair" + rest).split(".subckt boost")
    (tmp_path / "build" / "netlist").mkdir(parents=True)
    (tmp_path / "build" / "netlist" / "pair.spice").write_text(pair)
    (tmp_path / "build" / "netlist" / "boost.spice").write_text(".subckt boost" + boost)
    (tmp_path / "core.spice").write_text(core)
    wires = tmp_path / "core_wires.spice"
    wires.write_text(wireloads.render(wireloads.wire_loads(EXTRACTED, SCHEMATIC), "x", "s", "o", "cmd"))
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    monkeypatch.setattr(bench, "CORE_SPICE", tmp_path / "core.spice")
    monkeypatch.setattr(bench, "CORE_WIRES", wires)
    cells = tmp_path / "cells.spice"
    cells.write_text(extracted_text + "\n.subckt bias a b\nR1 a b 1k\n.ends\n")
    return bench.schematic_core(cells, tmp_path)


def test_schematic_core_places_the_wire_loads_inside_core(tmp_path, monkeypatch):
    text = _placed(tmp_path, monkeypatch, EXTRACTED).read_text()
    held = bench.subcircuits(text)
    assert set(held) == {"bias", "pair", "boost", "core"}
    ports, lines = held["core"]
    assert [line.split()[0] for line in lines[:2]] == ["xpair", "xboost"]
    assert len([line for line in lines if line.startswith("cwire")]) == len(KEPT)
    assert "cwire" not in text.split(".subckt core")[0].lower()
    assert all(line.endswith("pre_layout=0") for line in held["pair"][1] if "sg13_lv" in line)
    assert not any(line.startswith("cw0") for line in lines)       # the extracted core is gone


def test_schematic_core_refuses_wire_loads_of_another_extraction(tmp_path, monkeypatch):
    other = EXTRACTED.replace("Cw2 xpair_g1a vss 2e-14", "Cw2 xpair_g1a vss 3e-14")
    with pytest.raises(BenchError, match="another extraction"):
        _placed(tmp_path, monkeypatch, other)


def test_schematic_core_refuses_missing_wire_loads(tmp_path, monkeypatch):
    _placed(tmp_path, monkeypatch, EXTRACTED)
    bench.CORE_WIRES.unlink()
    with pytest.raises(BenchError, match="make wireloads"):
        bench.schematic_core(tmp_path / "cells.spice", tmp_path)
