"""Known answers for the start-up branch's figure (birga.bench.branch_fraction): Mst's current at the
end of the start-up transient over the design point's reference current."""

import math

import numpy as np
import pytest

from birga import bench
from birga.measure import MeasureError

REF = 13.7e-6            # a reference current of the order of the bias block's at tt
STOP = 13e-6             # a record as the bench's: 10 us ramp, 3 us after


def uneven_grid(stop, low, high, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(low, high, int(stop / low) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


def branch_record(early, late, at=None):
    """Mst's current: `early` up to 11 us (the ramp and the first microsecond after it), `late`
    from there on, or `late` only at the one time `at` if given; 2 to 5 ns steps."""
    t = uneven_grid(STOP, 2e-9, 5e-9, seed=3)
    if at is None:
        i = np.where(t < 11e-6, early, late)
    else:
        i = np.full_like(t, early)
        i[int(np.argmin(np.abs(t - at)))] = late
    return t, i


def test_a_constant_branch_gives_its_share_of_the_reference():
    t = uneven_grid(STOP, 2e-9, 5e-9, seed=1)
    largest, fraction = bench.branch_fraction(t, np.full_like(t, 2.74e-9), REF)
    assert largest == pytest.approx(2.74e-9, rel=1e-12)
    assert fraction == pytest.approx(2e-4, rel=1e-9)          # 2.74 nA of 13.7 uA: 0.02 %
    # the reference is the denominator: twice the reference, half the fraction
    assert bench.branch_fraction(t, np.full_like(t, 2.74e-9), 2 * REF)[1] == pytest.approx(1e-4, rel=1e-9)


def test_the_start_up_pulse_before_the_window_is_not_counted():
    # 5 uA while the reference comes up, 1 fA once it runs: the figure is the running branch's
    t, i = branch_record(early=5e-6, late=1e-15)
    largest, fraction = bench.branch_fraction(t, i, REF)
    assert largest == pytest.approx(1e-15, rel=1e-12)
    assert fraction == pytest.approx(1e-15 / REF, rel=1e-9)


def test_the_largest_in_the_window_is_taken_in_either_order():
    # a branch that stays on (1.4 uA) late, with a small one early: the late one counts
    t, i = branch_record(early=1e-12, late=1.4e-6)
    assert bench.branch_fraction(t, i, REF)[0] == pytest.approx(1.4e-6, rel=1e-12)
    # one high sample inside the window, early in it or at the very end, is the figure either way
    for at in (12.1e-6, STOP):
        t, i = branch_record(early=1e-12, late=3e-7, at=at)
        assert bench.branch_fraction(t, i, REF)[0] == pytest.approx(3e-7, rel=1e-12), at
    # and one just before the window (at 11.99 us, the window opening at 12 us) is not
    t, i = branch_record(early=1e-12, late=3e-7, at=11.99e-6)
    assert bench.branch_fraction(t, i, REF)[0] == pytest.approx(1e-12, rel=1e-12)


def test_the_branch_counts_by_its_magnitude():
    t = uneven_grid(STOP, 2e-9, 5e-9, seed=2)
    i = np.where(t < 12.5e-6, 1e-9, -4e-9)         # the sign of ids turns: -4 nA is the larger
    assert bench.branch_fraction(t, i, REF)[0] == pytest.approx(4e-9, rel=1e-12)
    assert bench.branch_fraction(t, -i, REF)[0] == pytest.approx(4e-9, rel=1e-12)


def test_the_window_is_the_last_microsecond():
    t = np.linspace(0, STOP, 13001)                # 1 ns steps: the window holds 1001 samples
    i = np.where(t >= STOP - 1e-6, 1e-9, 1e-6)
    assert bench.branch_fraction(t, i, REF)[0] == pytest.approx(1e-9, rel=1e-12)
    i = np.where(t >= STOP - 0.5e-6, 1e-9, 1e-6)     # 1 uA until 0.5 us before the end
    assert bench.branch_fraction(t, i, REF)[0] == pytest.approx(1e-6, rel=1e-12)
    assert bench.branch_fraction(t, i, REF, tail=0.4e-6)[0] == pytest.approx(1e-9, rel=1e-12)


@pytest.mark.parametrize("t, i, ref, tail, match", [
    (None, [0.0, 1.0], REF, 1e-6, "missing"),
    ([0.0, 2e-6], None, REF, 1e-6, "missing"),
    ("0 2e-6", [0.0, 1.0], REF, 1e-6, "text"),
    ([0.0, 1e-6, 2e-6], [0.0, float("nan"), 1.0], REF, 1e-6, "not finite"),
    ([0.0, 1e-6, 2e-6], [0.0, 1.0], REF, 1e-6, "3 times but 2 values"),
    ([0.0, 2e-6, 1e-6], [0.0, 1.0, 2.0], REF, 1e-6, "does not increase"),
    ([0.0, 1e-6, 2e-6], [0.0, 1.0, 2.0], None, 1e-6, "missing"),
    ([0.0, 1e-6, 2e-6], [0.0, 1.0, 2.0], "13.7u", 1e-6, "not a real number"),
    ([0.0, 1e-6, 2e-6], [0.0, 1.0, 2.0], 0.0, 1e-6, "positive"),
    ([0.0, 1e-6, 2e-6], [0.0, 1.0, 2.0], -REF, 1e-6, "positive"),
    ([0.0, 1e-6, 2e-6], [0.0, 1.0, 2.0], math.inf, 1e-6, "not finite"),
    ([0.0, 1e-6, 2e-6], [0.0, 1.0, 2.0], REF, 0.0, "positive"),
    ([0.0, 0.5e-6], [0.0, 1.0], REF, 1e-6, "shorter than"),
    ([0.0, 1e-6, 2e-6], [0.0, 1.0, 2.0], REF, 0.5e-6, "fewer than two"),
])
def test_a_missing_or_garbled_record_is_refused(t, i, ref, tail, match):
    with pytest.raises(MeasureError, match=match):
        bench.branch_fraction(t, i, ref, tail)


# The detector's qualifier as a reading (bench.print_wake_ready): the time after which rdyb stays low.
def test_the_qualifier_is_ready_when_it_stays_low(capsys):
    t = np.linspace(0, 4e-6, 401)
    rdyb = np.where((t < 1.0e-6) | ((t > 1.5e-6) & (t < 2.0e-6)), 1.2, 0.0)   # a glitch low, then high again
    bench.print_wake_ready(t, rdyb, 0.05e-6, 1.2, "enable_wake_ready_us", "after en rises")
    out = capsys.readouterr().out
    assert "enable_wake_ready_us = 1.95000" in out


def test_a_qualifier_still_high_gives_no_figure(capsys):
    t = np.linspace(0, 4e-6, 401)
    bench.print_wake_ready(t, np.full_like(t, 1.2), 0.0, 1.2, "startup_wake_ready_us", "after the ramp")
    out = capsys.readouterr().out
    assert "startup_wake_ready_us" not in out and "still holds wake low" in out
    with pytest.raises(bench.BenchError, match="qualifier"):
        bench.print_wake_ready(t, np.full_like(t, np.nan), 0.0, 1.2, "startup_wake_ready_us", "after the ramp")


def test_the_qualifier_is_judged_against_the_supply_as_it_ramps(capsys):
    t = np.linspace(0, 13e-6, 1301)
    vdd = 1.2 * np.minimum(t / 10e-6, 1.0)
    rdyb = np.where(t < 7e-6, vdd, 0.0)          # follows the ramp, then falls at 7 us (0.84 V)
    bench.print_wake_ready(t, rdyb, 0.0, vdd, "startup_wake_ready_us", "after the ramp's start")
    assert "startup_wake_ready_us = 7.00000" in capsys.readouterr().out
