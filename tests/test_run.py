"""birga.run as signoff and a designer run the plain decks: the cells in place of the deck's leaf
includes, a row's parameter in place of the deck's .param line, and what is refused. No simulator."""

import pytest

from birga import run

DECK = """* made-up deck: a title line
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/wake.spice
.include $ROOT/benches/blocks/wake_fixture.spice
.param aout=66.8e-3
.control
echo done
.endc
.end
"""


def test_the_leaf_includes_become_one_include_of_the_cells():
    text = run.assemble(DECK, ".lib x mos_tt\n.param vdd=1.2", "/tmp/cells-run.spice")
    lines = text.split("\n")
    assert lines[0] == "* made-up deck: a title line"
    assert lines[1:4] == [".lib x mos_tt", ".param vdd=1.2", ".include /tmp/cells-run.spice"]
    assert "build/netlist" not in text and "$ROOT" not in text
    assert ".include " + str(run.kit.ROOT) + "/benches/blocks/wake_fixture.spice" in lines
    assert ".param aout=66.8e-3" in lines


def test_a_rows_parameter_takes_the_place_of_the_decks_line():
    text = run.assemble(DECK, "", "/tmp/c.spice", {"aout": "0.0595"})
    assert ".param aout=0.0595" in text.split("\n") and "66.8e-3" not in text
    with pytest.raises(run.RunError, match="no .param cload"):
        run.assemble(DECK, "", "/tmp/c.spice", {"cload": "1p"})


def test_signoffs_cells_must_hold_every_leaf_the_deck_names(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt bias a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(run.RunError, match="no .subckt wake"):
        run.cells_text(DECK, cells)
    cells.write_text(".subckt bias a b\nR1 a b 1k\n.ends\n.subckt wake a b\nR1 a b 1k\n.ends\n")
    assert ".subckt wake" in run.cells_text(DECK, cells)
    with pytest.raises(run.RunError, match="missing"):
        run.cells_text(DECK, tmp_path / "none.spice")
    with pytest.raises(run.RunError, match="no leaf netlist"):
        run.cells_text("* title\n.end\n", cells)
