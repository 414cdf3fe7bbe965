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
