"""birga.sim's own parts that need no ngspice: reading the rows, margins, and judging a row at a corner."""

import pytest

from birga import sim
from birga.sim import Result, Row, SimError

ROWS = """
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 14.5
max = 17.5
unit = "dB"

[[spec]]
name = "idd"
figure = "startup.idd_ma"
max = 6.0
unit = "mA"
corners = ["tt"]

[[spec]]
name = "gain_mismatch"
figure = "ac.gain_db"
min = 14.5
samples = 10

[[spec]]
name = "nf_typical"
figure = "noise.nf_db"
max = 3.5
stretch = true
"""


def row(**given):
    fields = dict(name="r", source="spec", bench="ac", figure="gain_db", min=None, max=None)
    fields.update(given)
    return Row(**fields)


def done(bench, view="schematic core", **figures):
    return Result(bench, ok=True, figures=figures, view=view)


def test_rows_are_read():
    gain, idd, mismatch, stretch = sim.parse_rows(ROWS, "test")
    assert (gain.bench, gain.figure, gain.min, gain.max, gain.unit) == ("ac", "gain_db", 14.5, 17.5, "dB")
    assert gain.corners is None and not gain.stretch and gain.samples == 0
    assert idd.min is None and idd.max == 6.0 and idd.corners == ("tt",)
    assert mismatch.samples == 10 and mismatch.unit == ""
    assert stretch.stretch


def test_project_files_are_read():
    rows = sim.load_rows()
    names = {r.name for r in rows}
    assert {"gain", "nf", "model_gain", "headroom", "nf_mismatch"} <= names
    assert all(r.source == "own" for r in rows if r.name == "headroom")


@pytest.mark.parametrize("text", [
    '[[spec]]\nname = "x"\nfigure = "gain_db"\nmin = 1\n',            # no bench in the figure
    '[[spec]]\nname = "x"\nfigure = "ac.gain_db"\n',                  # no limit
    '[[spec]]\nname = "x"\nfigure = "ac.gain_db"\nmin = "1"\n',       # a limit that is text
    '[[spec]]\nname = "x"\nfigure = "ac.gain_db"\nmin = 2\nmax = 1\n',
    'kind = "models"\n',                                               # no rows at all
])
def test_bad_rows_are_refused(text):
    with pytest.raises(SimError):
        sim.parse_rows(text, "test")


def test_margin_min_max_both():
    assert sim.margin(row(min=14.5), 16.0) == pytest.approx(1.5)
    assert sim.margin(row(min=14.5), 14.0) == pytest.approx(-0.5)
    assert sim.margin(row(max=5.0), 4.2) == pytest.approx(0.8)
    assert sim.margin(row(max=-10.0), -9.0) == pytest.approx(-1.0)
    both = row(min=14.5, max=17.5)
    assert sim.margin(both, 17.0) == pytest.approx(0.5)      # the nearer limit
    assert sim.margin(both, 15.0) == pytest.approx(0.5)
    assert sim.margin(both, 18.0) == pytest.approx(-0.5)
    assert sim.limit_text(row(min=14.5, max=17.5, unit="dB")) == "14.5 to 17.5 dB"
    assert sim.limit_text(row(max=-10.0, unit="dB")) == "<= -10 dB"
    assert sim.limit_text(row(min=1.0)) == ">= 1"


def test_met_and_unmet():
    results = {("ac", None): done("ac", gain_db=16.0)}
    met = sim.judge(row(min=14.5, max=17.5), "tt", results, ["ac"])
    assert met.judged and not met.fails and met.state == "met" and met.view == "schematic core"
    unmet = sim.judge(row(max=15.0), "tt", results, ["ac"])
    assert unmet.fails and unmet.margin == pytest.approx(-1.0)
    stretch = sim.judge(row(max=15.0, stretch=True), "tt", results, ["ac"])
    assert not stretch.fails and "stretch" in stretch.state


def test_missing_figure_fails():
    results = {("ac", None): done("ac", gain_db=16.0)}
    verdict = sim.judge(row(figure="headroom_v", min=0.05), "tt", results, ["ac"])
    assert verdict.fails and not verdict.judged and "missing" in verdict.state
    # a figure printed as text ('view = ...' style) is not a number, and does not crash
    results = {("model", None): Result("model", ok=True, texts={"gain_error_db": "n/a"}, view="model against schematic")}
    verdict = sim.judge(row(bench="model", figure="gain_error_db", max=0.5), "tt", results, ["model"])
    assert verdict.fails and "not a number" in verdict.state


def test_failed_bench_and_absent_bench_fail():
    failed = {("ac", None): Result("ac", ok=False, reason="ngspice error")}
    assert sim.judge(row(min=1), "tt", failed, ["ac"]).fails
    # a row on a bench birga.bench does not have fails a whole run, and is only 'not run' under --bench
    assert sim.judge(row(bench="model", max=0.5), "tt", {}, ["ac"]).fails
    assert not sim.judge(row(bench="model", max=0.5), "tt", {}, ["ac"], partial=True).fails


def test_corner_exclusion_and_mismatch():
    results = {("startup", None): done("startup", idd_ma=9.0)}
    excluded = sim.judge(row(bench="startup", figure="idd_ma", max=6.0, corners=("tt",)), "ss_hot", results, ["startup"])
    assert excluded.state == "not judged at this corner" and not excluded.fails
    assert sim.judge(row(bench="startup", figure="idd_ma", max=6.0, corners=("tt",)), "tt", results, ["startup"]).fails
    mismatch = row(min=14.5, samples=10)
    verdict = sim.judge(mismatch, "tt", {("ac", None): done("ac", gain_db=16.0)}, ["ac"])
    assert verdict.state == "mismatch row: signoff run only" and not verdict.fails
    seeded = {("ac", None): done("ac", gain_db=10.0), ("ac", 3): done("ac", gain_db=16.0)}
    verdict = sim.judge(mismatch, "tt", seeded, ["ac"], seed=3)
    assert verdict.value == 16.0 and "seed 3" in verdict.state and not verdict.fails


def test_bench_output_is_read():
    result = sim.parse_output(Result("model"), "\n".join([
        "bench model: corner tt, 27 C, 1.2 V, seed none, schematic core, in /x/build/bench/model-tt",
        "trim: code 7 at 27 C and 1.2 V, 15.988 dB",
        "gain_error_db = 0.12",
        "view = model against schematic",
    ]))
    assert result.figures == {"gain_error_db": 0.12}
    assert result.view == "model against schematic" and result.folder == "/x/build/bench/model-tt"
    plain = sim.parse_output(Result("ac"), "bench ac: corner tt, 27 C, 1.2 V, seed none, extracted core, in /f\ngain_db = 16.03\n")
    assert plain.view == "extracted core" and plain.figures["gain_db"] == 16.03


def test_runs_only_gates_the_runs_and_the_figures_not_the_rows():
    results = {("ac", None): done("ac", gain_db=16.0)}
    met = sim.judge(row(min=14.5, max=17.5), "tt", results, ["ac"])
    unmet = sim.judge(row(max=15.0), "tt", results, ["ac"])
    missing = sim.judge(row(figure="headroom_v", min=0.05), "tt", results, ["ac"])
    assert sim.exit_status([], [met]) == sim.exit_status([], [met], runs_only=True) == 0
    assert sim.exit_status([], [met, unmet]) == 1
    assert sim.exit_status([], [unmet, met], runs_only=True) == 0
    assert sim.exit_status([], [met, missing], runs_only=True) == 1
    assert sim.exit_status([Result("iip3", ok=False, reason="unknown subckt")], [met], runs_only=True) == 1


def test_benches_are_read_from_the_configurations():
    first = '[[bench]]\nname = "noise"\ncommand = "env PYTHONPATH=src python -m birga.bench noise"\n' \
            '[[bench]]\nname = "ac"\ncommand = "python -m birga.bench ac"\n'
    second = '[[bench]]\nname = "noise"\ncommand = "python -m birga.bench noise --band"\n' \
             '[[bench]]\nname = "wake_detect"\ndeck = "benches/blocks/wake_detect.sp"\n'
    for texts in ([("a", first), ("b", second)], [("b", second), ("a", first)]):
        found = sim.read_benches(texts)
        assert found["noise"] == sim.Bench("noise", ("--band",))          # the longer set of flags, either order
        assert found["ac"] == sim.Bench("ac")
        assert found["wake_detect"].deck == "benches/blocks/wake_detect.sp"
    assert set(sim.load_benches()) >= {"function", "ac", "noise", "powerdown", "wake_detect", "wake_quiet", "wake_noise"}


@pytest.mark.parametrize("text, message", [
    ('[[bench]]\nname = "ac"\ncommand = "python -m birga.bench noise"\n', "neither a deck"),
    ('[[bench]]\ncommand = "python -m birga.bench ac"\n', "no name"),
    ('[[bench]]\nname = "ac"\ncommand = "python -m other ac"\n', "neither a deck"),
    ('[[bench]\n', "configuration"),
])
def test_a_garbled_bench_entry_is_refused(text, message):
    with pytest.raises(SimError, match=message):
        sim.read_benches([("configuration", text)])


def test_benches_that_disagree_are_refused():
    one = '[[bench]]\nname = "noise"\ncommand = "python -m birga.bench noise --band"\n'
    other = '[[bench]]\nname = "noise"\ncommand = "python -m birga.bench noise --other"\n'
    with pytest.raises(SimError, match="differs"):
        sim.read_benches([("a", one), ("b", other)])
    with pytest.raises(SimError, match="no \\[\\[bench\\]\\]"):
        sim.read_benches([("a", "")])


def test_a_row_at_other_parameters_is_not_judged_on_the_bench_s_own_run():
    results = {("wake_detect", None): done("wake_detect", wake_time_us=0.2)}
    verdict = sim.judge(row(bench="wake_detect", figure="wake_time_us", max=2.0, at=(("aout", "0.0595"),)),
                        "tt", results, ["wake_detect"])
    assert not verdict.judged and not verdict.fails and "aout = 0.0595" in verdict.state
    rows = sim.parse_rows('[[spec]]\nname = "m"\nfigure = "wake_detect.wake_time_us"\nmax = 2.0\nat = {aout = 59.5e-3}\n', "own")
    assert rows[0].at == (("aout", "0.0595"),)
    with pytest.raises(SimError, match="not a table"):
        sim.parse_rows('[[spec]]\nname = "m"\nfigure = "a.b"\nmax = 2.0\nat = 3\n', "own")
