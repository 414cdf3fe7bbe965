"""Known answers for the wake curve's amplitude and deck (birga.wakecurve) and the macro's tone (birga.bench)."""

import math

import pytest

from birga import bench, wakecurve


def test_amplitude_follows_port_power():
    assert wakecurve.amplitude(-25) == pytest.approx(66.8e-3, rel=1e-12)
    assert wakecurve.amplitude(-45) == pytest.approx(6.68e-3, rel=1e-12)     # 20 dB: a tenth, not a hundredth
    assert wakecurve.amplitude(-19) == pytest.approx(66.8e-3 * 10 ** 0.3, rel=1e-12)


def test_tone_emf_gives_its_available_power():
    # -25 dBm into the 100 ohm port: a^2 / (8 * 100) W, so a = sqrt(800 * 3.162e-6) = 50.3 mV
    assert bench.tone_emf(-25.0) == pytest.approx(math.sqrt(800 * 10 ** -5.5), rel=1e-12)
    assert bench.tone_emf(-40.0) == pytest.approx(8.944e-3, rel=1e-3)
    assert bench.tone_emf(-20.0) / bench.tone_emf(-40.0) == pytest.approx(10.0, rel=1e-12)


def test_deck_scales_its_one_amplitude(monkeypatch, tmp_path):
    text = wakecurve.deck_text(-31, "tt")
    assert f"{wakecurve.amplitude(-31):.6g}" in text and wakecurve.AMPLITUDE not in text
    garbled = tmp_path / "deck.sp"
    garbled.write_text("* a deck with two amplitudes\nlet a = 66.8e-3\nlet b = 66.8e-3\n")
    monkeypatch.setattr(wakecurve, "DECK", garbled)
    with pytest.raises(wakecurve.CurveError, match="exactly once"):
        wakecurve.deck_text(-25, "tt")
    garbled.write_text("* a deck without it\n")
    with pytest.raises(wakecurve.CurveError, match="exactly once"):
        wakecurve.deck_text(-25, "tt")


def test_amplitude_at_the_gain_ceiling():
    # the ceiling is 3 dB over the floor: -40 dBm there is the quiet rows' 16.8 mV, -39 dBm their margin's 18.85 mV
    assert wakecurve.amplitude(-40, wakecurve.CEILING_DB) == pytest.approx(16.8e-3, rel=2e-3)
    assert wakecurve.amplitude(-39, wakecurve.CEILING_DB) == pytest.approx(18.85e-3, rel=2e-3)
    assert wakecurve.amplitude(-26) == pytest.approx(59.5e-3, rel=2e-3)


def test_deck_at_the_ceiling_carries_its_amplitude():
    text = wakecurve.deck_text(-30, "tt", wakecurve.CEILING_DB)
    assert f"{wakecurve.amplitude(-30, wakecurve.CEILING_DB):.6g}" in text and "gain 17.5 dB" in text


@pytest.mark.parametrize("trip", [-27.3, -26.0, -31.9, -22.2, -41.0])
def test_trip_search_brackets_the_trip(trip):
    asked = []

    def wakes(dbm):
        asked.append(dbm)
        return dbm >= trip

    lo, hi = wakecurve.trip_search(wakes)
    assert lo < trip <= hi and hi - lo <= wakecurve.TRIP_STEP_DB
    assert len(asked) == len(set(asked))            # no power is run twice


def test_trip_search_starts_from_known_points():
    asked = []

    def wakes(dbm):
        asked.append(dbm)
        return dbm >= -26.2

    known = {-32: False, -30: False, -27: False, -26: True, -25: True}
    lo, hi = wakecurve.trip_search(wakes, known=known)
    assert (lo, hi) == (-26.5, -26.0) and asked == [-26.5]


def test_trip_search_refuses_a_trip_out_of_reach():
    with pytest.raises(wakecurve.CurveError, match="no wake"):
        wakecurve.trip_search(lambda dbm: False)
    with pytest.raises(wakecurve.CurveError, match="down to"):
        wakecurve.trip_search(lambda dbm: True)
