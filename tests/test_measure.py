"""Known answers for birga.measure: each tight enough to catch a factor of 2, a swapped sign or a swapped edge."""

import cmath
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from birga import measure
from birga.measure import MeasureError

CASES = Path(__file__).parent / "cases"
K_BOLTZMANN = 1.380649e-23


def uneven_grid(stop, low, high, seed):
    """Times from 0 to stop with random steps in [low, high] (ngspice's steps are not uniform)."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(low, high, int(stop / low) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < stop]
    return np.append(t, stop)


# ---------------------------------------------------------------------------------------------
# tone, phasor

def tone_record():
    t = uneven_grid(12e-9, 2e-12, 5e-12, seed=1)   # 100 to 250 points a period of 2 GHz: interpolation error < 2e-4
    w = 2 * np.pi * 1e9
    v = 0.2 + 0.3 * np.cos(w * t + 0.4) + 0.7 * np.sin(2 * w * t) + 0.05 * np.cos(3 * w * t - 1.0)
    return t, v


def test_tone_reads_each_component_of_a_sum_on_an_uneven_grid():
    t, v = tone_record()
    # [2 ns, 10 ns] holds 8, 16, 24 and 12 periods of 1, 2, 3 and 1.5 GHz.
    assert measure.tone(t, v, 1e9, 2e-9, 10e-9) == pytest.approx(0.3, rel=1e-3)
    assert measure.tone(t, v, 2e9, 2e-9, 10e-9) == pytest.approx(0.7, rel=1e-3)
    assert measure.tone(t, v, 3e9, 2e-9, 10e-9) == pytest.approx(0.05, rel=5e-3)
    assert measure.tone(t, v, 1.5e9, 2e-9, 10e-9) < 1e-4  # nothing there, and the 0.2 V DC does not leak in


def test_phasor_gives_phase_referred_to_t0():
    t, v = tone_record()
    # 0.3 cos(wt + 0.4) -> 0.3 e^{j0.4};  0.7 sin(2wt) = 0.7 cos(2wt - pi/2) -> -0.7j
    assert abs(measure.phasor(t, v, 1e9, 2e-9, 10e-9) - 0.3 * cmath.exp(0.4j)) < 1e-3
    assert abs(measure.phasor(t, v, 2e9, 2e-9, 10e-9) - (-0.7j)) < 2e-3
    # Another window of whole periods gives the same phasor.
    assert abs(measure.phasor(t, v, 1e9, 1e-9, 11e-9) - 0.3 * cmath.exp(0.4j)) < 1e-3


def test_tone_window_must_hold_whole_periods():
    t, v = tone_record()
    with pytest.raises(MeasureError, match="whole number"):
        measure.tone(t, v, 1e9, 2e-9, 9.5e-9)           # 7.5 periods
    with pytest.raises(MeasureError, match="whole number"):
        measure.tone(t, v, 1e9, 2e-9, 2e-9 + 8e-9 * (1 + 2e-6))   # 2 ppm off: beyond 1e-6
    assert measure.tone(t, v, 1e9, 2e-9, 2e-9 + 8e-9 * (1 + 5e-7)) == pytest.approx(0.3, rel=1e-3)


def test_tone_refuses_a_window_outside_the_record_or_reversed():
    t, v = tone_record()
    with pytest.raises(MeasureError, match="cover"):
        measure.tone(t, v, 1e9, 5e-9, 13e-9)
    with pytest.raises(MeasureError, match="empty or reversed"):
        measure.tone(t, v, 1e9, 10e-9, 2e-9)


def test_tone_refuses_a_record_too_coarse_to_interpolate():
    t = np.linspace(0, 10e-9, 101)          # 100 ps steps: 10 a period of 1 GHz, fewer than 20
    v = np.cos(2 * np.pi * 1e9 * t)
    with pytest.raises(MeasureError, match="too coarse"):
        measure.tone(t, v, 1e9, 0, 10e-9)
    t = np.linspace(0, 10e-9, 201)          # 50 ps: 20 a period, accepted, read within 0.8 %
    assert measure.tone(t, np.cos(2 * np.pi * 1e9 * t), 1e9, 0, 10e-9) == pytest.approx(1.0, rel=0.01)


@pytest.mark.parametrize("change", ["t_none", "v_none", "empty", "text", "nan", "inf", "short", "ragged",
                                    "not_increasing", "freq_nan", "freq_text", "freq_zero", "start_none"])
def test_tone_refuses_a_garbled_or_missing_input(change):
    t, v = tone_record()
    args = [t, v, 1e9, 2e-9, 10e-9]
    if change == "t_none":
        args[0] = None
    elif change == "v_none":
        args[1] = None
    elif change == "empty":
        args[0], args[1] = [], []
    elif change == "text":
        args[1] = [str(one) for one in v[:-1]] + ["abc"]
    elif change == "nan":
        args[1] = v.copy(); args[1][len(v) // 2] = np.nan
    elif change == "inf":
        args[0] = t.copy(); args[0][-1] = np.inf
    elif change == "short":
        args[1] = v[:-1]
    elif change == "ragged":
        args[1] = [[1.0, 2.0], [3.0]]
    elif change == "not_increasing":
        args[0] = t.copy(); args[0][100] = args[0][99]
    elif change == "freq_nan":
        args[2] = float("nan")
    elif change == "freq_text":
        args[2] = "1e9"
    elif change == "freq_zero":
        args[2] = 0
    elif change == "start_none":
        args[3] = None
    with pytest.raises(MeasureError):
        measure.tone(*args)


# ---------------------------------------------------------------------------------------------
# available power

def test_available_power():
    # 1 V peak EMF on 100 ohm: (1/2)^2 / (2 * 100) = 1/800 W = 1.25 mW = 0.969 dBm.
    assert measure.available_power_dbm(1.0) == pytest.approx(0.9691, abs=1e-4)
    assert measure.available_power_dbm(1.0, 100.0) == pytest.approx(0.9691, abs=1e-4)
    assert measure.available_power_dbm(2.0) == pytest.approx(0.9691 + 6.0206, abs=1e-4)  # EMF, not power
    assert measure.available_power_dbm(1.0, 50.0) == pytest.approx(0.9691 + 3.0103, abs=1e-4)


@pytest.mark.parametrize("emf, r", [(0.0, 100.0), (-1.0, 100.0), (None, 100.0), ("1", 100.0), (float("nan"), 100.0),
                                    (1.0, 0.0), (1.0, None), (True, 100.0)])
def test_available_power_refuses(emf, r):
    with pytest.raises(MeasureError):
        measure.available_power_dbm(emf, r)


# ---------------------------------------------------------------------------------------------
# IIP3: a known cubic behind the port
#
# The port is matched, so the pad voltage of each tone is half its EMF: x = (e/2)(cos w1 t + cos w2 t),
# and the cubic y = a1 x + a3 x^3 follows the pad. For two equal tones of pad amplitude A the IM3
# product is (3/4)|a3| A^3 and the fundamental a1 A, equal at A_IIP3 = sqrt(4/3 |a1/a3|) per tone.
# Referred to the port as available power: EMF = 2 A_IIP3, IIP3 = available_power_dbm(2 A_IIP3, 100).

F1, F2 = 1.00e9, 1.05e9
WINDOW = (2e-9, 22e-9)   # 20 ns: 20, 21, 19 and 22 periods of f1, f2, 2f1-f2, 2f2-f1
A1 = 6.3                 # 16 dB
IIP3_TARGET = -8.0       # dBm


def cubic_a3(a1, iip3_dbm, sign=-1.0):
    emf = math.sqrt(8 * 100.0 * 1e-3 * 10 ** (iip3_dbm / 10))
    a_iip3 = emf / 2
    return sign * 4.0 / 3.0 * a1 / a_iip3 ** 2


def closed_form_iip3(a1, a3):
    return measure.available_power_dbm(2 * math.sqrt(4.0 / 3.0 * abs(a1 / a3)), 100.0)


TIMES = uneven_grid(24e-9, 1e-12, 3e-12, seed=2)


def two_tone_level(pin_dbm, a1, a3, floor=0.0):
    emf = math.sqrt(8 * 100.0 * 1e-3 * 10 ** (pin_dbm / 10))
    t = TIMES
    x = emf / 2 * (np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t))
    y = a1 * x + a3 * x ** 3
    y = y + floor * (np.cos(2 * np.pi * (2 * F1 - F2) * t + 1) + np.cos(2 * np.pi * (2 * F2 - F1) * t + 2))
    read = lambda f: measure.tone(t, y, f, *WINDOW)
    return {"pin_dbm": measure.available_power_dbm(emf), "fund": (read(F1), read(F2)),
            "im3": (read(2 * F1 - F2), read(2 * F2 - F1))}


@pytest.fixture(scope="module")
def cubic_levels():
    a3 = cubic_a3(A1, IIP3_TARGET)
    return a3, [two_tone_level(-40.0, A1, a3), two_tone_level(-30.0, A1, a3)]


def test_iip3_of_a_known_cubic(cubic_levels):
    a3, levels = cubic_levels
    expected = closed_form_iip3(A1, a3)
    assert expected == pytest.approx(IIP3_TARGET, abs=1e-9)
    value, sides = measure.iip3(levels)
    assert value == pytest.approx(expected, abs=0.5)
    assert sides["low"] == pytest.approx(expected, abs=0.5)
    assert sides["high"] == pytest.approx(expected, abs=0.5)
    assert value == min(sides.values())


def test_iip3_levels_in_either_order(cubic_levels):
    _, levels = cubic_levels
    assert measure.iip3(levels) == measure.iip3(levels[::-1])


def test_iip3_expansive_cubic_gives_the_same_magnitude(cubic_levels):
    a3, levels = cubic_levels
    expansive = [two_tone_level(-40.0, A1, -a3), two_tone_level(-30.0, A1, -a3)]
    up, _ = measure.iip3(expansive)
    down, _ = measure.iip3(levels)
    assert up == pytest.approx(closed_form_iip3(A1, -a3), abs=0.5)
    assert up == pytest.approx(down, abs=0.05)


def test_iip3_refuses_a_level_near_compression():
    # 7 and 17 dB below the intercept: the fundamental compresses (1 - 3 (A/A_IIP3)^2), slope ~0.25.
    a3 = cubic_a3(A1, IIP3_TARGET)
    levels = [two_tone_level(-25.0, A1, a3), two_tone_level(-15.0, A1, a3)]
    with pytest.raises(MeasureError, match="fundamental slope"):
        measure.iip3(levels)


def test_iip3_refuses_a_numerical_floor():
    # 52 and 62 dB below the intercept the IM3 products (~1e-9 V) sit under a 1e-7 V floor: slope ~0.
    a3 = cubic_a3(A1, IIP3_TARGET)
    levels = [two_tone_level(-70.0, A1, a3, floor=1e-7), two_tone_level(-60.0, A1, a3, floor=1e-7)]
    with pytest.raises(MeasureError, match="IM3 slope at 2f1-f2"):
        measure.iip3(levels)


def test_iip3_unequal_sides_pick_the_worst_in_both_orders(cubic_levels):
    _, levels = cubic_levels
    _, even = measure.iip3(levels)
    louder = 10 ** (1 / 20)   # one side's IM3 1 dB higher at both levels: its IIP3 is 0.5 dB lower

    def raise_side(side):
        changed = []
        for level in levels:
            im3 = list(level["im3"])
            im3[side] *= louder
            changed.append({**level, "im3": tuple(im3)})
        return changed

    for side, name, other in ((1, "high", "low"), (0, "low", "high")):
        for order in (1, -1):
            value, sides = measure.iip3(raise_side(side)[::order])
            assert sides[name] == pytest.approx(even[name] - 0.5, abs=1e-9)
            assert sides[other] == pytest.approx(even[other], abs=1e-9)
            assert value == pytest.approx(sides[name], abs=1e-12)


def ideal_level(pin_dbm, gain=6.3, c3=100.0):
    """Amplitudes without compression: fund = g A, im3 = c3 A^3 (A the pad amplitude per tone)."""
    a = math.sqrt(8 * 100.0 * 1e-3 * 10 ** (pin_dbm / 10)) / 2
    return {"pin_dbm": pin_dbm, "fund": (gain * a, gain * a), "im3": (c3 * a ** 3, c3 * a ** 3)}


def test_iip3_levels_must_be_10_db_apart():
    measure.iip3([ideal_level(-40.0), ideal_level(-29.6)])     # 10.4 dB: inside +/- 0.5
    measure.iip3([ideal_level(-40.0), ideal_level(-30.4)])     # 9.6 dB
    with pytest.raises(MeasureError, match="apart"):
        measure.iip3([ideal_level(-40.0), ideal_level(-29.4)])
    with pytest.raises(MeasureError, match="apart"):
        measure.iip3([ideal_level(-40.0), ideal_level(-40.0)])


def test_iip3_is_read_at_the_lower_level_with_the_mean_fundamental_power():
    # Fundamentals 0.1 and 0.2 V (mean power 0.025 V^2: -16.02 dB), IM3 1e-4 V (-80 dB) at -40 dBm;
    # at -30 dBm the fundamentals rise 10 dB and the IM3 32 dB (slope 3.2, accepted). At the lower level
    # IIP3 = -40 + (-16.0206 + 80) / 2 = -8.0103 dBm; read at the upper one it would be 1 dB lower.
    low = {"pin_dbm": -40.0, "fund": (0.1, 0.2), "im3": (1e-4, 1e-4)}
    up = 10 ** (10 / 20)
    high = {"pin_dbm": -30.0, "fund": (0.1 * up, 0.2 * up), "im3": (1e-4 * 10 ** (32 / 20), 1e-4 * 10 ** (32 / 20))}
    expected = -40 + (10 * math.log10((0.1 ** 2 + 0.2 ** 2) / 2) + 80) / 2
    assert expected == pytest.approx(-8.0103, abs=1e-4)
    for levels in ([low, high], [high, low]):
        value, sides = measure.iip3(levels)
        assert value == pytest.approx(expected, abs=1e-9)
        assert sides == pytest.approx({"low": expected, "high": expected}, abs=1e-9)


def test_iip3_slope_edges():
    low = ideal_level(-40.0)
    high = ideal_level(-30.0)
    # A fundamental rising 1.08 dB/dB passes, 1.12 fails; an IM3 rising 3.25 passes, 3.35 fails.
    for factor, passes in ((10 ** (0.8 / 20), True), (10 ** (1.2 / 20), False)):
        changed = {**high, "fund": (high["fund"][0], high["fund"][1] * factor)}
        if passes:
            measure.iip3([low, changed])
        else:
            with pytest.raises(MeasureError, match="fundamental slope at f2"):
                measure.iip3([low, changed])
    for factor, passes in ((10 ** (2.5 / 20), True), (10 ** (3.5 / 20), False)):
        changed = {**high, "im3": (high["im3"][0], high["im3"][1] * factor)}
        if passes:
            measure.iip3([low, changed])
        else:
            with pytest.raises(MeasureError, match="IM3 slope at 2f2-f1"):
                measure.iip3([low, changed])


@pytest.mark.parametrize("garble", ["one_level", "none", "missing_key", "pin_text", "amp_nan", "amp_zero",
                                    "amp_negative", "fund_single", "not_dict"])
def test_iip3_refuses_garbled_levels(garble):
    levels = [ideal_level(-40.0), ideal_level(-30.0)]
    if garble == "one_level":
        levels = levels[:1]
    elif garble == "none":
        levels = None
    elif garble == "missing_key":
        del levels[0]["im3"]
    elif garble == "pin_text":
        levels[0]["pin_dbm"] = "abc"
    elif garble == "amp_nan":
        levels[1]["im3"] = (float("nan"), 1e-6)
    elif garble == "amp_zero":
        levels[1]["fund"] = (0.0, 1.0)
    elif garble == "amp_negative":
        levels[0]["im3"] = (-1e-6, 1e-6)
    elif garble == "fund_single":
        levels[0]["fund"] = 0.1
    elif garble == "not_dict":
        levels[0] = "level"
    with pytest.raises(MeasureError):
        measure.iip3(levels)


# ---------------------------------------------------------------------------------------------
# Noise figure: a 6 dB T-pad (16.667 / 66.667 / 16.667 ohm) between a 50 ohm source and a
# noiseless 50 ohm load, the pad at 125 C, the source at 290 K.
#
# Node m (after R1) sees three 66.667 ohm branches (source + R1, R2, R3 + load), so a noise EMF e
# in the source branch or in R2 gives e/3 at m and (50/66.667) e/3 = e/4 at the output; R3's EMF
# sees 33.333 + 16.667 + 50 = 100 ohm and gives e/2 across the load. With e = sqrt(4 k T R):
# F = 1 + 3 T/290 K = 5.1188 at T = 398.15 K: NF = 7.0917 dB.

T_PAD = 398.15
NF_PAD = 10 * math.log10(1 + 3 * T_PAD / 290.0)


def pad_contributions():
    e = measure.thermal_density
    return {"rsrc": e(50.0, 290.0) / 4, "r1": e(50 / 3, T_PAD) / 4, "r2": e(200 / 3, T_PAD) / 4,
            "r3": e(50 / 3, T_PAD) / 2}


def test_noise_figure_of_a_hot_pad_from_its_contributions():
    assert NF_PAD == pytest.approx(7.09, abs=0.005)
    nf, shares = measure.noise_figure(pad_contributions(), ["rsrc"])
    assert nf == pytest.approx(NF_PAD, abs=1e-9)
    ratio = T_PAD / 290.0
    # Shares: R1 (16.667/50) T/T0, R2 (66.667/50) T/T0, R3 4 (16.667/50) T/T0.
    assert shares == pytest.approx({"r1": ratio / 3, "r2": 4 * ratio / 3, "r3": 4 * ratio / 3}, rel=1e-9)
    assert 10 * math.log10(1 + sum(shares.values())) == pytest.approx(nf, abs=1e-9)


def test_noise_figure_with_a_two_resistor_port_and_pairs():
    c = pad_contributions()
    half = c["rsrc"] / math.sqrt(2)
    pairs = [("Rportp", half), ("Rportn", half), ("R1", c["r1"]), ("R2", c["r2"]), ("R3", c["r3"])]
    nf, shares = measure.noise_figure(pairs, ["rportp", "RPORTN"])   # names without case, as in SPICE
    assert nf == pytest.approx(NF_PAD, abs=1e-9)
    assert set(shares) == {"R1", "R2", "R3"}


@pytest.mark.parametrize("garble", ["missing_source", "no_sources", "value_text", "value_nan", "value_negative",
                                    "value_none", "duplicate", "duplicate_source_name", "source_silent", "total",
                                    "contributions_none", "contributions_empty", "source_names_none"])
def test_noise_figure_refuses(garble):
    c = pad_contributions()
    sources = ["rsrc"]
    if garble == "missing_source":
        sources = ["rport"]
    elif garble == "no_sources":
        sources = []
    elif garble == "value_text":
        c["r2"] = "3.0e-10"
    elif garble == "value_nan":
        c["r2"] = float("nan")
    elif garble == "value_negative":
        c["r1"] = -1e-10
    elif garble == "value_none":
        c["r3"] = None
    elif garble == "duplicate":
        c = list(c.items()) + [("R1", 1e-10)]
    elif garble == "duplicate_source_name":
        sources = ["rsrc", "Rsrc"]
    elif garble == "source_silent":
        c["rsrc"] = 0.0
    elif garble == "total":
        c["onoise_spectrum"] = 5e-10
    elif garble == "contributions_none":
        c = None
    elif garble == "contributions_empty":
        c = {}
    elif garble == "source_names_none":
        sources = None
    with pytest.raises(MeasureError):
        measure.noise_figure(c, sources)


def run_pad_deck(tmp_path, text=None):
    """Run tests/cases/pad_noise.sp with batch ngspice in tmp_path; {vector: value} of its noise1 plot."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    deck = tmp_path / "pad_noise.sp"
    deck.write_text(text if text is not None else (CASES / "pad_noise.sp").read_text())
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env={**os.environ, "HOME": str(tmp_path)})
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not re.search(r"(?im)^\s*(error|fatal)\b", log), log
    assert re.search(r"Doing analysis at TEMP = 125\.0", log), log
    return {name: float(value) for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", log)}


def device_totals(vectors):
    """{device: onoise_<device>} without the total and without a device's parts (<device>_thermal, ...)."""
    names = {name[len("onoise_"):] for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = {name for name in names if not any(name.startswith(other + "_") for other in names)}
    return {name: vectors["onoise_" + name] for name in devices}


def test_noise_figure_of_a_hot_pad_from_ngspice(tmp_path):
    vectors = run_pad_deck(tmp_path)
    assert vectors["frequency"] == pytest.approx(1e9)
    contributions = device_totals(vectors)
    assert set(contributions) == {"rsrc", "r1", "r2", "r3"}   # the load is noiseless
    total = math.sqrt(sum(value ** 2 for value in contributions.values()))
    assert total == pytest.approx(vectors["onoise_spectrum"], rel=1e-6)   # nothing counted twice or left out
    # The source is at 290 K (dtemp), the pad resistors at 125 C.
    assert contributions["rsrc"] == pytest.approx(measure.thermal_density(50.0, 290.0) / 4, rel=1e-5)
    assert contributions["r1"] == pytest.approx(measure.thermal_density(50 / 3, T_PAD) / 4, rel=1e-5)
    nf, shares = measure.noise_figure(contributions, ["rsrc"])
    assert nf == pytest.approx(NF_PAD, abs=0.01)
    assert nf == pytest.approx(7.09, abs=0.01)


def test_ngspice_instance_temp_quirk_in_noise(tmp_path):
    # The reason the deck and the port fixture use dtemp: temp=16.85 on the source reads as 317 K.
    text = (CASES / "pad_noise.sp").read_text()
    line = "Rsrc src a 50 dtemp={16.85-125}"
    assert line in text
    vectors = run_pad_deck(tmp_path, text.replace(line, "Rsrc src a 50 temp=16.85"))
    kelvin = (4 * vectors["onoise_rsrc"]) ** 2 / (4 * K_BOLTZMANN * 50.0)
    assert kelvin == pytest.approx(290.0 + 27.0, abs=0.1)


# ---------------------------------------------------------------------------------------------
# Settling

DESIGN = 50e-6      # A
RAMP_END = 10e-6
TAU = 0.1e-6


def settling_record(tau=TAU, final=DESIGN, length=3e-6, seed=3, bump=None):
    """A linear ramp to 0.2 final by RAMP_END, then final (1 - 0.8 exp(-x/tau)), x = t - RAMP_END."""
    t = uneven_grid(RAMP_END + length, 1e-9, 5e-9, seed)
    x = t - RAMP_END
    v = np.where(x < 0, 0.2 * final * t / RAMP_END, final * (1 - 0.8 * np.exp(-np.maximum(x, 0) / tau)))
    if bump is not None:
        v = v + final * bump(x)
    return t, v


def exponential_settle(tau=TAU, length=3e-6, tol=0.01):
    # |v - v_end| = 0.8 F (exp(-x/tau) - exp(-L/tau)) = tol * v_end, v_end = F (1 - 0.8 exp(-L/tau)).
    tail = math.exp(-length / tau)
    return -tau * math.log(tail + tol * (1 - 0.8 * tail) / 0.8)


def test_settle_time_of_an_exponential():
    t, v = settling_record()
    expected = exponential_settle()     # about tau ln 80 = 0.438 us, counted from the ramp's end
    assert measure.settle_time(t, v, DESIGN, RAMP_END) == pytest.approx(expected, rel=0.01)
    assert measure.settle_time(t, v, DESIGN, RAMP_END, tol=0.001) == pytest.approx(exponential_settle(tol=0.001), rel=0.01)


def test_settle_time_counts_the_last_exit_from_the_band():
    # A +5 % triangle between 0.6 and 0.7 us after the ramp: the value leaves the band and comes back
    # when 0.05 (0.7 - x)/0.05 us + 0.8 exp(-x/tau) - 0.8 exp(-L/tau) = 0.01 (1 - 0.8 exp(-L/tau)), x ~ 0.69 us.
    def bump(x):
        return np.clip(np.minimum(x - 0.6e-6, 0.7e-6 - x) / 0.05e-6, 0, None) * 0.05

    t, v = settling_record(bump=bump)
    tail = math.exp(-3e-6 / TAU)
    target = 0.01 * (1 - 0.8 * tail)
    f = lambda x: 0.05 * (0.7e-6 - x) / 0.05e-6 + 0.8 * (math.exp(-x / TAU) - tail) - target
    low, high = 0.65e-6, 0.7e-6
    for _ in range(100):
        mid = (low + high) / 2
        low, high = (mid, high) if f(mid) > 0 else (low, mid)
    assert measure.settle_time(t, v, DESIGN, RAMP_END) == pytest.approx(low, rel=0.01)


def test_settle_time_zero_when_always_settled():
    t = np.linspace(0, 20e-6, 2001)
    v = np.where(t < 5e-6, 0.0, DESIGN)
    assert measure.settle_time(t, v, DESIGN, RAMP_END) == 0.0


def test_settle_time_refuses_a_stuck_start_up():
    t = np.linspace(0, 20e-6, 2001)
    with pytest.raises(measure.NotSettled, match="no settling") as caught:
        measure.settle_time(t, np.zeros_like(t), DESIGN, RAMP_END)
    # It carries the span after the ramp: a stuck run has settled, if ever, later than that.
    assert caught.value.span == pytest.approx(20e-6 - RAMP_END, rel=1e-9)
    assert isinstance(caught.value, MeasureError)
    with pytest.raises(measure.NotSettled) as caught:
        measure.settle_worst({"core": (t, np.zeros_like(t), DESIGN, RAMP_END)})
    assert caught.value.span == pytest.approx(20e-6 - RAMP_END, rel=1e-9)
    assert "core" in str(caught.value)


def test_settle_time_judges_the_final_value_against_the_design():
    t, v = settling_record(final=1.15 * DESIGN)
    with pytest.raises(MeasureError, match="no settling"):
        measure.settle_time(t, v, DESIGN, RAMP_END)
    t, v = settling_record(final=0.85 * DESIGN)
    with pytest.raises(MeasureError, match="no settling"):
        measure.settle_time(t, v, DESIGN, RAMP_END)
    t, v = settling_record(final=0.91 * DESIGN)      # 9 % off: within 10 %, settles as usual
    assert measure.settle_time(t, v, DESIGN, RAMP_END) == pytest.approx(exponential_settle(), rel=0.01)


def test_settle_time_refuses_a_record_too_short():
    # Inside the band only at the last point: half the design bias until a jump at the very end.
    t = np.linspace(0, 20e-6, 2001)
    v = np.where(t < 20e-6, 0.5 * DESIGN, DESIGN)
    with pytest.raises(MeasureError, match="too short"):
        measure.settle_time(t, v, DESIGN, RAMP_END)
    # Cut 0.3 us after the ramp, the final value is F (1 - 0.8 e^-3) and the band is entered at
    # 0.278 us: inside for the last 7 % only, fewer than 10 %.
    t, v = settling_record(length=0.3e-6)
    with pytest.raises(MeasureError, match="too short"):
        measure.settle_time(t, v, DESIGN, RAMP_END)
    # Cut at 0.4 us: entered at 0.349 us, inside for the last 13 %: judged.
    t, v = settling_record(length=0.4e-6)
    assert measure.settle_time(t, v, DESIGN, RAMP_END) == pytest.approx(exponential_settle(length=0.4e-6), rel=0.01)


@pytest.mark.parametrize("garble", ["none", "unequal", "nan", "design_zero", "design_text", "ramp_after_record",
                                    "not_increasing", "text"])
def test_settle_time_refuses_garbled_input(garble):
    t, v = settling_record()
    args = [t, v, DESIGN, RAMP_END]
    if garble == "none":
        args[1] = None
    elif garble == "unequal":
        args[1] = v[:-3]
    elif garble == "nan":
        args[1] = v.copy(); args[1][-10] = np.nan
    elif garble == "design_zero":
        args[2] = 0.0
    elif garble == "design_text":
        args[2] = "50u"
    elif garble == "ramp_after_record":
        args[3] = 20e-6
    elif garble == "not_increasing":
        args[0] = t[::-1]
    elif garble == "text":
        args[1] = ["abc"] * len(v)
    with pytest.raises(MeasureError):
        measure.settle_time(*args)


def test_settle_worst_in_both_orders():
    records = {}
    for name, tau, seed in (("core", 0.05e-6, 4), ("buffer", 0.2e-6, 5), ("reference", 0.1e-6, 6)):
        t, v = settling_record(tau=tau, seed=seed)
        records[name] = (t, v, DESIGN, RAMP_END)
    for order in (1, -1):
        ordered = dict(list(records.items())[::order])
        worst, name, times = measure.settle_worst(ordered)
        assert name == "buffer"
        assert worst == pytest.approx(exponential_settle(tau=0.2e-6), rel=0.01)
        assert times["core"] == pytest.approx(exponential_settle(tau=0.05e-6), rel=0.01)
        assert set(times) == set(records)


def test_settle_worst_names_the_quantity_that_does_not_settle():
    t, v = settling_record()
    records = {"core": (t, v, DESIGN, RAMP_END), "buffer": (t, np.zeros_like(v), DESIGN, RAMP_END)}
    with pytest.raises(MeasureError, match="buffer: no settling"):
        measure.settle_worst(records)
    with pytest.raises(MeasureError):
        measure.settle_worst({})
    with pytest.raises(MeasureError):
        measure.settle_worst({"core": (t, v)})


# ---------------------------------------------------------------------------------------------
# Two-ports

PAD_S = np.array([[0, 0.5], [0.5, 0]], dtype=complex)
# T-pad 16.667 / 66.667 / 16.667 ohm: Z11 = Z22 = 16.667 + 66.667, Z12 = Z21 = 66.667.
PAD_Z = np.array([[250 / 3, 200 / 3], [200 / 3, 250 / 3]])


def test_matched_pad_k_and_mu():
    # D = -0.25: K = (1 + 0.0625) / (2 * 0.25) = 2.125; mu = 1 / (0 + 0.25) = 4.
    k, mu = measure.stability(PAD_S)
    assert k == pytest.approx(2.125, rel=1e-12)
    assert mu == pytest.approx(4.0, rel=1e-12)


def test_k_and_mu_of_a_complex_s():
    # S11 = 0.3j, S12 = 0.1, S21 = 2, S22 = 0.2: D = -0.2 + 0.06j, |D|^2 = 0.0436,
    # K = (1 - 0.09 - 0.04 + 0.0436) / (2 * 0.2) = 2.284;
    # D conj(S11) = 0.018 + 0.06j, |S22 - D conj(S11)| = |0.182 - 0.06j| = 0.191635,
    # mu = 0.91 / (0.191635 + 0.2) = 2.32358 (without the conjugate it would be 2.1356).
    k, mu = measure.stability([[0.3j, 0.1], [2.0, 0.2]])
    assert k == pytest.approx(0.9136 / 0.4, rel=1e-9)
    assert mu == pytest.approx(0.91 / (math.hypot(0.182, 0.06) + 0.2), rel=1e-9)


def test_s_from_z_of_the_pad():
    assert np.allclose(measure.s_from_z(PAD_Z, 50.0), PAD_S, atol=1e-12)
    stacked = measure.s_from_z(np.stack([PAD_Z, PAD_Z]), 50)
    assert stacked.shape == (2, 2, 2) and np.allclose(stacked, PAD_S, atol=1e-12)


def test_s_from_z_of_a_non_reciprocal_network():
    # Against the textbook conversion: D = (Z11 + z0)(Z22 + z0) - Z12 Z21,
    # S11 = ((Z11 - z0)(Z22 + z0) - Z12 Z21)/D, S12 = 2 z0 Z12/D, S21 = 2 z0 Z21/D,
    # S22 = ((Z11 + z0)(Z22 - z0) - Z12 Z21)/D. Z12 != Z21 catches a transposed result.
    z0 = 50.0
    z11, z12, z21, z22 = 80 - 20j, 5 + 2j, 300 - 40j, 60 + 30j
    d = (z11 + z0) * (z22 + z0) - z12 * z21
    expected = np.array([[((z11 - z0) * (z22 + z0) - z12 * z21) / d, 2 * z0 * z12 / d],
                         [2 * z0 * z21 / d, ((z11 + z0) * (z22 - z0) - z12 * z21) / d]])
    assert np.allclose(measure.s_from_z([[z11, z12], [z21, z22]], z0), expected, atol=1e-12)


def test_unilateral_amplifier_has_infinite_k():
    # S12 = 0: K is +inf (returned, not refused); mu = (1 - |S11|^2) / (|S22| (1 - |S11|^2)) = 1/|S22| = 2.5.
    k, mu = measure.stability([[0.3, 0], [3.0, 0.4]])
    assert k == math.inf
    assert mu == pytest.approx(2.5, rel=1e-12)
    k_min, _, mu_min, _ = measure.stability_worst([1e9, 2e9], np.array([[[0.3, 0], [3.0, 0.4]]] * 2))
    assert k_min == math.inf and mu_min == pytest.approx(2.5)


def test_stability_worst_in_both_orders():
    # A: S11 0.5, S12 = S21 = 0.5: D = -0.25, K = (1 - 0.25 + 0.0625)/0.5 = 1.625, mu = 0.75/(0.125 + 0.25) = 2
    # B: S12 = S21 = 0.6: K = (1 + 0.1296)/0.72 = 1.5689, mu = 1/0.36 = 2.778
    # C: the pad: K = 2.125, mu = 4. So K is least at B, mu at A.
    a = [[0.5, 0.5], [0.5, 0]]
    b = [[0, 0.6], [0.6, 0]]
    freqs = np.array([1e7, 1e8, 1e9, 1e10])
    s = np.array([PAD_S, a, b, PAD_S], dtype=complex)
    for order in (slice(None), slice(None, None, -1)):
        k_min, f_k, mu_min, f_mu = measure.stability_worst(freqs[order], s[order])
        assert k_min == pytest.approx(1.12960 / 0.72, rel=1e-9) and f_k == 1e9
        assert mu_min == pytest.approx(2.0, rel=1e-9) and f_mu == 1e8


@pytest.mark.parametrize("garble", ["none", "shape", "text", "nan", "freq_count", "freq_twice", "freq_negative"])
def test_stability_refuses_garbled_input(garble):
    freqs, s = [1e8, 1e9], np.array([PAD_S, PAD_S])
    if garble == "none":
        s = None
    elif garble == "shape":
        s = np.zeros((2, 2, 3))
    elif garble == "text":
        s = [[["a", "b"], ["c", "d"]]]
    elif garble == "nan":
        s = s.copy(); s[1, 0, 1] = np.nan
    elif garble == "freq_count":
        freqs = [1e8]
    elif garble == "freq_twice":
        freqs = [1e8, 1e8]
    elif garble == "freq_negative":
        freqs = [-1e8, 1e9]
    with pytest.raises(MeasureError):
        measure.stability_worst(freqs, s)
    with pytest.raises(MeasureError):
        measure.s_from_z(None, 50)
    with pytest.raises(MeasureError):
        measure.s_from_z(PAD_Z, 0)
    with pytest.raises(MeasureError):
        measure.s_from_z([[-50, 0], [0, 10]], 50)     # Z + z0 I singular


def test_s11_max_db_over_the_band_with_its_edges():
    freqs = np.array([1e7, 9e7, 1e8, 5e8, 1.5e9, 1.6e9, 1e10])
    s11 = np.array([0.99, 0.95, 0.2, 0.25j, -0.3, 0.9, 0.99])
    # Both edges (100 MHz, 1.5 GHz) are in the band; 90 MHz and 1.6 GHz are not.
    assert measure.s11_max_db(freqs, s11, 1e8, 1.5e9) == pytest.approx(20 * math.log10(0.3), abs=1e-12)
    assert measure.s11_max_db(freqs[::-1], s11[::-1], 1e8, 1.5e9) == pytest.approx(20 * math.log10(0.3), abs=1e-12)
    assert measure.s11_max_db(freqs, s11, 1e8, 5e8) == pytest.approx(20 * math.log10(0.25), abs=1e-12)
    s11[2] = 0.35    # now the largest in band sits on the lower edge
    assert measure.s11_max_db(freqs, s11, 1e8, 1.5e9) == pytest.approx(20 * math.log10(0.35), abs=1e-12)


def test_s11_max_db_refuses():
    freqs = np.array([1e7, 1e10])
    with pytest.raises(MeasureError, match="no point at the band's edge"):
        measure.s11_max_db(freqs, [0.1, 0.1], 1e8, 1.5e9)
    # A decade sweep of 20 points passes over 1.5 GHz (1.41 and 1.58 GHz) and must be refused,
    # even though the largest |S11| it holds in the band would look like a worst case.
    decade = 10 ** np.arange(7, 10.01, 0.05)
    with pytest.raises(MeasureError, match="edge 1.5e[+]09"):
        measure.s11_max_db(decade, np.full(decade.size, 0.3), 1e8, 1.5e9)
    with pytest.raises(MeasureError, match="does not reach"):
        measure.s11_max_db([1e9, 2e9], [0.1, 0.1], 1e8, 1.5e9)
    with pytest.raises(MeasureError):
        measure.s11_max_db(freqs, [0.1], 1e8, 1.5e9)
    with pytest.raises(MeasureError):
        measure.s11_max_db(freqs, [0.1, "x"], 1e8, 1.5e9)
    with pytest.raises(MeasureError):
        measure.s11_max_db(freqs, [0.1, 0.1], 1.5e9, 1e8)
    with pytest.raises(MeasureError):
        measure.s11_max_db([1e7, 1e9, 1e10], [0.1, 0.0, 0.1], 1e8, 1.5e9)   # |S11| = 0: no dB value


# ---------------------------------------------------------------------------------------------
# Gain

def test_gain_db():
    assert measure.gain_db(10.0, 1.0) == pytest.approx(20.0, abs=1e-12)
    assert measure.gain_db(0.5, 1.0) == pytest.approx(-6.0206, abs=1e-4)
    assert measure.gain_db(6.31, 1.0) == pytest.approx(16.0, abs=0.01)


@pytest.mark.parametrize("out, inp", [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0), (None, 1.0), ("abc", 1.0),
                                      (float("nan"), 1.0), (1.0, float("inf")), (1 + 1j, 1.0)])
def test_gain_db_refuses(out, inp):
    with pytest.raises(MeasureError):
        measure.gain_db(out, inp)


# ---------------------------------------------------------------------------------------------
# The band's gain, worst figure and the drain's shunt RC

BAND = np.linspace(1e8, 1.5e9, 57)


def test_gain_band_db_finds_least_and_most_in_both_orders():
    # a one-pole response with 10x gain at DC and its pole at 1 GHz: known least and most
    h = 10.0 / (1 + 1j * BAND / 1e9)
    pad = np.full(BAND.size, 0.5 + 0j)
    out = h * pad
    least, f_least, most, f_most = measure.gain_band_db(BAND, out, pad, 1e8, 1.5e9)
    assert least == pytest.approx(20 - 10 * math.log10(1 + 1.5 ** 2), abs=1e-9)
    assert f_least == pytest.approx(1.5e9)
    assert most == pytest.approx(20 - 10 * math.log10(1.01), abs=1e-9)
    assert f_most == pytest.approx(1e8)
    # reversed order, and a response that rises: the extremes swap ends
    assert measure.gain_band_db(BAND[::-1], out[::-1], pad, 1e8, 1.5e9)[0] == pytest.approx(least)
    rising = measure.gain_band_db(BAND, pad * 10 * (BAND / 1e9), pad, 1e8, 1.5e9)
    assert rising[1] == pytest.approx(1e8) and rising[3] == pytest.approx(1.5e9)
    # a factor of 2 shows as 6 dB
    assert measure.gain_band_db(BAND, 2 * out, pad, 1e8, 1.5e9)[0] == pytest.approx(least + 20 * math.log10(2))


def test_gain_band_db_refuses():
    pad = np.ones(BAND.size)
    with pytest.raises(measure.MeasureError):
        measure.gain_band_db(BAND[1:], pad[1:], pad[1:], 1e8, 1.5e9)        # no point at 0.1 GHz
    with pytest.raises(measure.MeasureError):
        measure.gain_band_db(BAND, pad, pad[:-1], 1e8, 1.5e9)               # unequal lengths
    with pytest.raises(measure.MeasureError):
        measure.gain_band_db(BAND, np.zeros(BAND.size), pad, 1e8, 1.5e9)    # no output
    with pytest.raises(measure.MeasureError):
        measure.gain_band_db(BAND, ["x"] * BAND.size, pad, 1e8, 1.5e9)      # garbled
    with pytest.raises(measure.MeasureError):
        measure.gain_band_db(BAND, None, pad, 1e8, 1.5e9)                   # missing


def test_band_worst_in_both_orders_and_refuses():
    freqs = np.linspace(1e8, 1.5e9, 15)
    nf = np.full(15, 4.0)
    nf[0], nf[-1] = 4.9, 5.1
    assert measure.band_worst(freqs, nf, 1e8, 1.5e9) == (pytest.approx(5.1), pytest.approx(1.5e9))
    nf2 = nf[::-1].copy()
    assert measure.band_worst(freqs, nf2, 1e8, 1.5e9) == (pytest.approx(5.1), pytest.approx(1e8))
    assert measure.band_worst(freqs[::-1], nf[::-1], 1e8, 1.5e9)[0] == pytest.approx(5.1)
    with pytest.raises(measure.MeasureError):
        measure.band_worst(freqs[:-1], nf[:-1], 1e8, 1.5e9)                 # no point at 1.5 GHz
    with pytest.raises(measure.MeasureError):
        measure.band_worst(freqs, np.append(nf[:-1], np.nan), 1e8, 1.5e9)   # not finite
    with pytest.raises(measure.MeasureError):
        measure.band_worst(freqs, [], 1e8, 1.5e9)                          # missing


def test_shunt_rc_reads_a_known_rc():
    # each side 470 ohm in parallel with 280 fF: a 1 A differential current gives v = 2 / Y
    f = 1e9
    y = 1 / 470 + 2j * math.pi * f * 280e-15
    r, c = measure.shunt_rc(f, 2 / y)
    assert r == pytest.approx(470, rel=1e-12) and c == pytest.approx(280e-15, rel=1e-12)
    r2, c2 = measure.shunt_rc(f, 2 / y / 2, 0.5)           # half the current, half the voltage
    assert r2 == pytest.approx(470) and c2 == pytest.approx(280e-15)
    r3, c3 = measure.shunt_rc(f, 1 / y)                    # twice the admittance: a factor of 2 shows
    assert r3 == pytest.approx(235) and c3 == pytest.approx(560e-15)


def test_shunt_rc_refuses():
    for bad in (None, "1+1j", 0, complex(float("nan"), 0), True):
        with pytest.raises(measure.MeasureError):
            measure.shunt_rc(1e9, bad)
    with pytest.raises(measure.MeasureError):
        measure.shunt_rc(1e9, -1 + 0j)                     # a negative resistance
    with pytest.raises(measure.MeasureError):
        measure.shunt_rc(0, 1 + 0j)
