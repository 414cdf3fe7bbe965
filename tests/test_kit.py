"""The macro's one list of leaves (birga.kit, R36): what every driver reads agrees with what signoff
hands the benches and with what the macro instantiates."""

import tomllib
from pathlib import Path

import pytest

from birga import kit, run
from birga.netlist import subcircuits

ROOT = kit.ROOT


def test_the_leaves_are_the_schematics():
    assert kit.leaves() == ("pair", "boost", "bias", "buffer", "wake")
    assert set(kit.leaves()) == {path.stem for path in (ROOT / "design" / "xschem").glob("*.sch")}


def test_the_macro_instantiates_exactly_the_configuration_s_cells():
    ports, lines = subcircuits((ROOT / "design" / "spice" / "birga.spice").read_text())["birga"]
    placed = [[word for word in line.split() if "=" not in word][-1] for line in lines if line.lower().startswith("x")]
    assert sorted(placed) == sorted(kit.macro_cells())


def test_every_configuration_and_command_bench_hands_the_same_cells():
    cells = kit.macro_cells()
    for config in ("birga.toml", "birga-cases.toml"):
        data = tomllib.loads((ROOT / "signoff" / config).read_text())
        assert tuple(data["library"]["cells"]) == cells, config
        for entry in data.get("bench", []):
            if "command" in entry and "birga.run" in entry["command"]:
                # a leaf deck: the cells its leaf includes name, each a cell of the macro
                deck = (ROOT / entry["command"].split("birga.run", 1)[1].split()[0]).read_text()
                assert tuple(entry["cell"]) == tuple(run.LEAF.findall(deck)), (config, entry["name"])
                assert set(entry["cell"]) <= set(cells), (config, entry["name"])
            elif "command" in entry:
                assert tuple(entry["cell"]) == cells, (config, entry["name"])


def test_views_name_their_files():
    extracted = [path.relative_to(ROOT).as_posix() for path in kit.cell_files("extracted")]
    assert extracted == ["build/extracted/core.spice", "build/netlist/bias.spice", "build/netlist/buffer.spice",
                         "build/netlist/wake.spice"]
    schematic = [path.relative_to(ROOT).as_posix() for path in kit.cell_files("schematic")]
    assert schematic == [f"build/netlist/{leaf}.spice" for leaf in kit.leaves()]
    with pytest.raises(RuntimeError, match="no view"):
        kit.cell_files("layout")


def test_a_drawn_cell_and_a_new_block_reach_every_view(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[library]\ncells = ["core", "bias", "buffer", "wake", "extra"]\n'
                      '[[cell]]\nname = "core"\nlayout = "x.gds"\n[[cell]]\nname = "buffer"\nlayout = "y.gds"\n')
    core = tmp_path / "core.spice"
    core.write_text(".subckt core a b vdd vss\nxpair a b vdd vss pair\nxboost a b vdd vss boost w=1\n.ends core\n")
    assert kit.leaves(config, core) == ("pair", "boost", "bias", "buffer", "wake", "extra")
    files = [path.relative_to(ROOT).as_posix() for path in kit.cell_files("extracted", config, core)]
    assert files == ["build/extracted/core.spice", "build/netlist/bias.spice", "build/extracted/buffer.spice",
                     "build/netlist/wake.spice", "build/netlist/extra.spice"]


def test_a_configuration_without_cells_or_a_core_without_leaves_fails(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text("[library]\ncells = []\n")
    with pytest.raises(RuntimeError, match="no \\[library\\] cells"):
        kit.macro_cells(config)
    core = tmp_path / "core.spice"
    core.write_text(".subckt core a b\n.ends core\n")
    with pytest.raises(RuntimeError, match="instantiates no leaf"):
        kit.core_leaves(core)
    core.write_text(".subckt pair a b\n.ends pair\n")
    with pytest.raises(RuntimeError, match="no .subckt core"):
        kit.core_leaves(core)


def test_a_missing_netlist_is_named(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text("[library]\ncells = [\"nosuchblock\"]\n")
    with pytest.raises(RuntimeError, match="nosuchblock.spice is missing"):
        kit.cells_text("schematic", config)
