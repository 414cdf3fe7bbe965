"""Tests of the model's fit and of design/model/birga.va against its own equations.

The Verilog-A tests compile the model with OpenVAF and run it in the port fixture in batch ngspice
(no kit is needed; both tools must be on PATH, or the tests fail), with made-up parameters, and compare its gain, input admittance and noise
figure at 1 GHz with the equations in the file's header, worked here by hand in numpy.
"""

import math
import subprocess

import numpy as np
import pytest

from birga import model
from birga.bench import BenchError

F = 1e9
W = 2 * math.pi * F
K = 1.380649e-23

PARAMS = {
    "icore_0": 0.4e-3, "icore_step": 0.02e-3, "icore_ref": 0.56e-3, "idd_0": 4.0e-3, "idd_step": 0.1e-3,
    "g11_ref": 0.012, "g11_1": 0.8, "g11_2": -0.2, "c11_ref": 0.27e-12, "c11_1": 0.05, "c11_2": 0.0,
    "g12_ref": -0.4e-3, "g12_1": 0.9, "g12_2": 0.3, "c12_ref": -0.03e-12, "c12_1": 0.0, "c12_2": 0.0,
    "g21_ref": -0.013, "g21_1": 0.7, "g21_2": -0.1, "c21_ref": -0.02e-12, "c21_1": -0.1, "c21_2": 0.0,
    "g22_ref": 1.3e-3, "g22_1": 0.3, "g22_2": 0.5, "c22_ref": 0.1e-12, "c22_1": 0.0, "c22_2": 0.0,
    "b11_g": 2e-5, "b11_c": 0.07e-12, "b12_g": -2e-6, "b12_c": -0.025e-12,
    "b21_g": -5.6e-3, "b21_c": -0.01e-12, "b22_g": 7.3e-3, "b22_c": 0.04e-12,
    "en_ref": 0.8e-18, "en_1": -0.5, "en_2": 0.1, "in_ref": 1.1e-22, "in_1": 0.3, "in_2": 0.0, "c_en_in": 0.35,
    "k3c": 30.0, "k3b": 0.0, "v_in_dc": 0.35, "v_out_dc": 0.55,
}


# ---------------------------------------------------------------------------------------------
# The fit

def test_fit_gc_recovers_g_and_c():
    freqs = np.linspace(0.1e9, 1.5e9, 15)
    y = 3e-3 + 1j * 2 * np.pi * freqs * 0.2e-12
    g, c, misfit = model.fit_gc(freqs, y)
    assert g == pytest.approx(3e-3) and c == pytest.approx(0.2e-12) and misfit < 1e-12


def test_fit_quadratic_recovers_and_reports_misfit():
    u = np.array([-0.4, -0.2, 0.0, 0.2, 0.35])
    values = -0.013 * (1 + 0.7 * u - 0.1 * u * u)
    ref, k1, k2, misfit = model.fit_quadratic(u, values)
    assert (ref, k1, k2) == pytest.approx((-0.013, 0.7, -0.1))
    assert misfit < 1e-12
    bent = values.copy()
    bent[-1] *= 1.05
    assert model.fit_quadratic(u, bent)[3] > 0.005


def test_fit_quadratic_refuses_two_points():
    with pytest.raises(BenchError):
        model.fit_quadratic([0.0, 0.1], [1.0, 1.1])


def test_model_card_round_trip(tmp_path):
    path = tmp_path / "model.params"
    path.write_text("* made-up parameters\n" + model.model_card(PARAMS))
    assert model.read_params(path) == pytest.approx(PARAMS)


def test_read_params_refuses_a_file_without_a_card(tmp_path):
    path = tmp_path / "model.params"
    path.write_text("* nothing here\n")
    with pytest.raises(BenchError):
        model.read_params(path)


# ---------------------------------------------------------------------------------------------
# The Verilog-A model against its equations

def _chain(p, code):
    """The header's equations by hand: (gain vout/vpad, differential input admittance at the pads)."""
    icore = p["icore_0"] + p["icore_step"] * code
    u = icore / p["icore_ref"] - 1

    def y(n):
        return (p[f"g{n}_ref"] * (1 + p[f"g{n}_1"] * u + p[f"g{n}_2"] * u * u)
                + 1j * W * p[f"c{n}_ref"] * (1 + p[f"c{n}_1"] * u + p[f"c{n}_2"] * u * u))

    b = {n: p[f"b{n}_g"] + 1j * W * p[f"b{n}_c"] for n in ("11", "12", "21", "22")}
    load = 1j * W * 0.25e-12                    # 0.5 pF on each output, differential
    yb_in = b["11"] - b["12"] * b["21"] / (b["22"] + load)
    a_core = -y("21") / (y("22") + yb_in)
    a_buf = -b["21"] / (b["22"] + load)
    y_in = y("11") + y("12") * a_core
    return a_core * a_buf, y_in, u


def _run(tmp_path, code, lines, edit=lambda deck: deck):
    """Run the model's fixture deck (edited by edit) with these control lines; {name: value} printed."""
    osdi = model.compile_model(tmp_path)
    deck = edit(model.model_deck(tmp_path, "tt", PARAMS, 1.2, code).read_text()).replace(".end\n", "")
    control = [".control", f"pre_osdi {osdi}", *lines, ".endc", ".end"]
    (tmp_path / "run.sp").write_text(deck + "\n".join(control) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    values = {}
    for line in done.stdout.splitlines():
        words = line.replace("=", " ").split()
        if len(words) >= 2 and words[0] in ("gr", "gi", "zr", "zi", "nf", "idd", "v(outp)"):
            values[words[0]] = float(words[1].rstrip(","))
    return values


@pytest.mark.parametrize("code", [3, 8, 14])
def test_model_gain_and_input_follow_its_equations(tmp_path, code):
    gain, y_in, _ = _chain(PARAMS, code)
    got = _run(tmp_path, code, [
        "ac lin 1 1e9 1e9", "let g = v(outp,outn)/v(inp,inn)", "let gr = real(g)", "let gi = imag(g)", "print gr gi",
        "alter rportp r=1e12", "alter rportn r=1e12", "alter @iip[acmag]=1", "alter @iin[acmag]=-1",
        "ac lin 1 1e9 1e9", "let z = v(inp,inn)", "let zr = real(z)", "let zi = imag(z)", "print zr zi"])
    assert complex(got["gr"], got["gi"]) == pytest.approx(gain, rel=1e-4)
    # z across the pads holds the fixture's 100 fF pads (50 fF across) beside the model
    y_pads = y_in + 1j * W * 50e-15
    assert 1 / complex(got["zr"], got["zi"]) == pytest.approx(y_pads, rel=1e-4)


def test_model_noise_figure_follows_en_in_and_correlation(tmp_path):
    code = 8
    gain, y_in, u = _chain(PARAMS, code)
    en2 = PARAMS["en_ref"] * (1 + PARAMS["en_1"] * u + PARAMS["en_2"] * u * u)
    in2 = PARAMS["in_ref"] * (1 + PARAMS["in_1"] * u + PARAMS["in_2"] * u * u)
    # the port: 100 ohm and the 1 nF DC blocks in series, then the 100 fF pads (50 fF across) in
    # shunt: Thevenin at the pads, z = zs / (1 + zs yp), with the resistors' EMF divided by (1 + zs yp)
    zs = 100.0 + 2 / (1j * W * 1e-9)
    yp = 1j * W * 50e-15
    z = zs / (1 + zs * yp)
    emf2 = en2 + in2 * abs(z) ** 2 + 2 * PARAMS["c_en_in"] * math.sqrt(en2 * in2) * z.real
    source = 4 * K * 290 * 100.0 / abs(1 + zs * yp) ** 2
    expected = 10 * math.log10(1 + emf2 / source)
    got = _run(tmp_path, code, [
        "noise v(outp,outn) vp1 lin 1 1e9 1e9 1", "setplot noise1",
        "let s = onoise_rportp^2 + onoise_rportn^2", "let nf = 10*log10(onoise_spectrum^2/s)", "print nf"])
    assert got["nf"] == pytest.approx(expected, abs=0.05)


def test_model_supply_current_follows_the_code(tmp_path):
    got = _run(tmp_path, 5, ["op", "let idd = -i(vdd)", "print idd"])
    assert got["idd"] == pytest.approx(PARAMS["idd_0"] + 5 * PARAMS["idd_step"], rel=1e-6)


def test_model_off_has_no_gain_and_draws_idd_off(tmp_path):
    """en = 0: the model passes no signal (only g_off's leak), keeps its outputs at v_out_dc and
    draws idd_off; en = 1 gives the gain of its equations (a swapped sense of en fails both)."""
    code = 8
    gain, _, _ = _chain(PARAMS, code)
    on = _run(tmp_path, code, ["ac lin 1 1e9 1e9", "let g = v(outp,outn)/v(inp,inn)", "let gr = real(g)",
                               "let gi = imag(g)", "print gr gi"])
    assert complex(on["gr"], on["gi"]) == pytest.approx(gain, rel=1e-4)
    on_line = "Nbirga inp inn outp outn trim3 trim2 trim1 trim0 vdd wake_m vdd vss birga_corner"
    assert on_line in (tmp_path / "model_fixture.sp").read_text()

    def off(deck):
        assert deck.count(on_line) == 1
        return deck.replace(on_line, on_line.replace("trim0 vdd wake_m", "trim0 0 wake_m"))

    values = _run(tmp_path, code, ["op", "let idd = -i(vdd)", "print idd", "print v(outp)", "ac lin 1 1e9 1e9",
                                   "let g = v(outp,outn)/v(inp,inn)", "let gr = real(g)", "let gi = imag(g)",
                                   "print gr gi"], edit=off)
    assert abs(complex(values["gr"], values["gi"])) < 1e-3 * abs(gain)
    assert values["idd"] == pytest.approx(40e-9, rel=0.05)
    assert values["v(outp)"] == pytest.approx(PARAMS["v_out_dc"], abs=1e-3)
