"""Tests of birga.technique's pure parts: the netlist edits of the variants and the study's checks."""

import pytest

from birga import technique
from birga.technique import StudyError

# The capacitor lines as xschem writes them (build/netlist/pair.spice, boost.spice), shortened.
PAIR = """** sch_path: /work/main/design/xschem/pair.sch
.subckt pair inp inn dp dn vbs vg vdd vss
XM1a dp g1a inp vss sg13_lv_nmos w=6u l=0.13u ng=1 m=12 rfmode=1
XCca g1a inn cap_cmim w=40e-6 l=40e-6 m=1
XCcb g1b inp cap_cmim w=40e-6 l=40e-6 m=1
XCxa dp inp cap_cmim w=4.47e-6 l=4.47e-6 m=1
XCna g1a dn cap_cmim w=5.44e-6 l=5.44e-6 m=1
.ends"""
BOOST = """.subckt boost inp inn dp dn vbp vdd vss
XCaca g2a inn cap_cmim w=25.8e-6 l=25.8e-6 m=1
XCacb g2b inp cap_cmim w=25.8e-6 l=25.8e-6 m=1
XCn2a g2a dn cap_cmim w=3.65e-6 l=3.65e-6 m=1
.ends"""


def edits(variant, cell):
    return technique.VARIANTS[variant][1][cell]


def test_cross_coupling_edit_moves_only_cc():
    text, lines = technique.patch(PAIR, "pair", edits("no_passive", "pair"))
    assert lines == ["XCca g1a vss cap_cmim w=40e-6 l=40e-6 m=1", "XCcb g1b vss cap_cmim w=40e-6 l=40e-6 m=1"]
    before, after = PAIR.split("\n"), text.split("\n")
    changed = [index for index, (old, new) in enumerate(zip(before, after)) if old != new]
    assert len(before) == len(after) and changed == [3, 4]
    assert "XCxa dp inp cap_cmim" in text and "XCna g1a dn cap_cmim" in text     # neutralisation kept


def test_active_edit_moves_only_cac():
    text, lines = technique.patch(BOOST, "boost", edits("no_active", "boost"))
    assert [line.split()[:3] for line in lines] == [["XCaca", "g2a", "vss"], ["XCacb", "g2b", "vss"]]
    assert "XCn2a g2a dn cap_cmim" in text


def test_built_has_no_edits():
    assert technique.VARIANTS["built"][1] == {}


@pytest.mark.parametrize("text, reason", [
    (PAIR.replace("XCcb g1b inp", "XCcb g1b inn"), "is not"),            # the wrong pad
    (PAIR.replace("XCcb g1b inp cap_cmim", "XCcb g1b inp cap_rfcmim"), "is not"),
    (PAIR.replace("XCcb g1b inp cap_cmim w=40e-6 l=40e-6 m=1\n", ""), "no line for xccb"),
    (PAIR.replace("XCxa", "XCca"), "twice"),
    (PAIR.replace("vdd vss\n", "vdd gnd\n", 1), "no port vss"),
    (PAIR.replace(".subckt pair", ".subckt pair2"), "one .subckt pair"),
    (PAIR + "\n" + BOOST, "one .subckt pair"),
])
def test_an_edit_that_misses_fails(text, reason):
    with pytest.raises(StudyError, match=reason):
        technique.patch(text, "pair", edits("no_passive", "pair"))


def figures(**changed):
    base = {name: 1.0 for name in technique.NEEDED}
    base.update(code=7, study_code=7, idd_ma=4.9, m1_ids_ma=1.0, m2_ids_ma=0.45)
    base.update(changed)
    return base


def results(**variant_figures):
    out = {"built": (figures(), {}, [])}
    for variant in ("no_active", "no_passive"):
        out[variant] = (variant_figures.get(variant, figures()), {}, ["edited"] * 2)
    return out


def test_check_takes_the_same_bias():
    technique.check(results(no_active=figures(idd_ma=4.9 * 1.009)), 7)


@pytest.mark.parametrize("changed, reason", [
    ({"m2_ids_ma": 0.45 * 1.02}, "moved the bias"),
    ({"idd_ma": 4.9 * 0.98}, "moved the bias"),
    ({"code": 8}, "not the built"),
])
def test_check_refuses(changed, reason):
    with pytest.raises(StudyError, match=reason):
        technique.check(results(no_passive=figures(**changed)), 7)


def test_check_refuses_a_missing_figure():
    short = figures()
    del short["nf_db"]
    with pytest.raises(StudyError, match="no figure nf_db"):
        technique.check(results(no_active=short), 7)


def test_control_must_agree():
    built = figures(gain_db=15.988, s11_max_db=-13.6, s11_1ghz_db=-15.7, nf_db=4.23, own_gain_db=15.988)
    technique.compare(built, dict(built))
    with pytest.raises(StudyError, match="moves gain_db"):
        technique.compare(built, {**built, "gain_db": 15.99 + 0.01})
