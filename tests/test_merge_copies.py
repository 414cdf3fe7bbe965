"""Matched copies merged for a run that draws no mismatch (birga.netlist.merge_copies, bench.nominal_cells):
which buses merge, which stay, and that the bias block merged gives the same operating point as with
every copy (one ngspice run of each at tt, batch mode)."""

import re
import subprocess
import types
from pathlib import Path

import pytest

from birga import bench, kit, netlist

BIAS = """* a made-up block
.subckt bias vn vx vr vpg vdd vss
XMr2[2] vx vn vr vss sg13_lv_nmos w=8u l=0.13u ng=16 m=1 as=1e-12
XMr2[1] vx vn vr vss sg13_lv_nmos w=8u l=0.13u ng=16 m=1 as=1e-12
XMr2[0] vx vn vr vss sg13_lv_nmos w=8u l=0.13u ng=16 m=1 as=1e-12
XMp1[1] vx vpg vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
XMp1[0] vr vpg vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
XRb[1] vr vss vss rppd w=1e-6 l=50.6e-6 m=1 b=0
XRb[0] vr vss vss rppd w=1e-6 l=50.6e-6 m=1 b=0
XMone vn vn vss vss sg13_lv_nmos w=1u l=1u
.ends
"""


def lines_of(text):
    return [line for line in text.split("\n") if line and not line.startswith("*")]


def test_a_bus_of_identical_copies_becomes_one_instance_of_m():
    text, gone = netlist.merge_copies(BIAS)
    assert gone == 2
    assert "XMr2 vx vn vr vss sg13_lv_nmos w=8u l=0.13u ng=16 as=1e-12 m=3" in text.split("\n")
    assert not re.search(r"XMr2\[", text)


def test_copies_that_differ_resistors_and_single_instances_stay_as_written():
    text, _ = netlist.merge_copies(BIAS)
    for line in ("XMp1[1] vx vpg vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1",
                 "XMp1[0] vr vpg vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1",
                 "XRb[1] vr vss vss rppd w=1e-6 l=50.6e-6 m=1 b=0",
                 "XMone vn vn vss vss sg13_lv_nmos w=1u l=1u"):
        assert line in text.split("\n")


def test_a_copy_continued_on_a_plus_line_or_a_taken_name_keeps_the_bus():
    continued = BIAS.replace("XMr2[0] vx vn vr vss sg13_lv_nmos w=8u l=0.13u ng=16 m=1 as=1e-12",
                             "XMr2[0] vx vn vr vss sg13_lv_nmos w=8u l=0.13u ng=16 m=1\n+ as=1e-12")
    text, gone = netlist.merge_copies(continued)
    assert gone == 0 and text == continued
    taken = BIAS.replace("XMone", "XMr2")
    text, gone = netlist.merge_copies(taken)
    assert gone == 0 and text == taken


def test_copies_with_an_m_of_their_own_stay():
    text = BIAS.replace("ng=16 m=1 as", "ng=16 m=2 as")
    assert netlist.merge_copies(text) == (text, 0)


def setting_in(tmp_path, header, seed=None):
    cells = tmp_path / "cells.spice"
    cells.write_text(BIAS)
    (tmp_path / "header.spice").write_text(header)
    return types.SimpleNamespace(netlist=cells, header=tmp_path / "header.spice", seed=seed, folder=tmp_path)


def test_a_run_with_a_mismatch_sample_keeps_every_copy(tmp_path):
    assert bench.nominal_cells(setting_in(tmp_path, ".lib x/cornerMOSlv.lib mos_tt\n", seed="3")).name == "cells.spice"
    assert bench.nominal_cells(setting_in(tmp_path, ".lib x/cornerMOSlv.lib mos_tt_mismatch\n")).name == "cells.spice"
    merged = bench.nominal_cells(setting_in(tmp_path, ".lib x/cornerMOSlv.lib mos_tt\n"))
    assert merged.name == "cells-merged.spice"
    assert "merge_copies" in merged.read_text().split("\n")[0]
    assert "XMr2 vx vn vr" in merged.read_text()


PROBES = ("v(vbs)", "v(vg)", "v(vbp)", "v(vbb)", "v(xbias.vn)", "vdd#branch", "vs1#branch", "vp1#branch", "vb1#branch")


def bias_op(folder, bias_netlist):
    """The operating point of benches/blocks/bias.sp's circuit at tt on this bias netlist."""
    circuit = (kit.ROOT / "benches" / "blocks" / "bias.sp").read_text().split("\n.control", 1)[0]
    circuit = circuit.replace("$ROOT/build/netlist/bias.spice", str(bias_netlist)).replace("$ROOT", str(kit.ROOT))
    folder.mkdir()
    (folder / ".spiceinit").write_text("\n".join(kit.spiceinit_lines()) + "\n")
    control = ".control\nop\n" + "\n".join(f"print {probe}" for probe in PROBES) + "\n.endc\n.end\n"
    (folder / "deck.sp").write_text(circuit + "\n" + kit.header("tt") + control)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    found = {}
    for probe in PROBES:
        hit = re.search(rf"^{re.escape(probe)} = (\S+)$", done.stdout, re.M)
        assert hit, f"ngspice printed no {probe}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}"
        found[probe] = float(hit.group(1))
    return found


def test_the_bias_block_merged_has_the_operating_point_of_every_copy(tmp_path):
    source = kit.ROOT / "build" / "netlist" / "bias.spice"
    if not source.is_file():
        pytest.fail(f"{source} is missing: make netlist comes before the tests (make pytest does it)")
    text, gone = netlist.merge_copies(source.read_text())
    assert gone > 100                    # the reference's 15 copies a device and the mirrors' units
    merged = tmp_path / "bias-merged.spice"
    merged.write_text(text)
    every, one = bias_op(tmp_path / "every", source), bias_op(tmp_path / "merged", merged)
    for probe in PROBES:
        assert one[probe] == pytest.approx(every[probe], rel=1e-6, abs=1e-12), probe
