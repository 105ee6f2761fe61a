import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# source levels

def test_emf_of_dbm():
    assert model.emf_of_dbm(-40) == pytest.approx(6.3246e-3, rel=1e-4)
    assert model.emf_of_dbm(0) == pytest.approx(0.63246, rel=1e-4)
    assert model.dbm_of_emf(model.emf_of_dbm(-27)) == pytest.approx(-27)


# tanh compression

def test_tanh_fundamental_limits():
    assert model.tanh_fundamental(1e-3, 1.0) == pytest.approx(1e-3, rel=1e-5)
    assert model.tanh_fundamental(1e3, 1.0) == pytest.approx(4 / math.pi, rel=1e-3)


@pytest.mark.parametrize("v_sat", [0.2, 1.0, 3.0])
def test_fit_tanh_saturation_recovers(v_sat):
    linear = 0.8 * v_sat
    compressed = model.tanh_fundamental(linear, v_sat)
    assert model.fit_tanh_saturation(linear, compressed) == pytest.approx(v_sat, rel=1e-4)


def test_fit_tanh_saturation_rejects():
    with pytest.raises(model.ModelError):
        model.fit_tanh_saturation(0.5, 0.6)
    with pytest.raises(model.ModelError):
        model.fit_tanh_saturation(-0.5, 0.4)
    with pytest.raises(model.ModelError):
        model.fit_tanh_saturation(1.0, 0.5)


def test_saturation_or_linear():
    assert model.saturation_or_linear(0.5, 0.5, "test") == pytest.approx(50)
    v_sat = model.saturation_or_linear(0.5, model.tanh_fundamental(0.5, 0.4), "test")
    assert v_sat == pytest.approx(0.4, rel=1e-4)


def test_nearest_1db_either_order():
    gentle = (1.0, 1.0 * 10 ** (-0.3 / 20))
    near = (2.0, 2.0 * 10 ** (-1.1 / 20))
    hard = (3.0, 3.0 * 10 ** (-3.0 / 20))
    assert model.nearest_1db([gentle, near, hard]) == near
    assert model.nearest_1db([hard, near, gentle]) == near
    flat = [(1.0, 1.0), (2.0, 1.9999)]
    assert model.nearest_1db(flat) == (2.0, 1.9999)
    assert model.nearest_1db(flat[::-1]) == (2.0, 1.9999)
    with pytest.raises(model.ModelError):
        model.nearest_1db([])
    with pytest.raises(model.ModelError):
        model.nearest_1db([(1.0, -1.0)])


# mixer switching

def test_fit_switching_voltage_recovers():
    v_lo, high = 0.06, 0.37
    ratio = model.tanh_fundamental(high / v_lo, 1.0) / model.tanh_fundamental(high / 2 / v_lo, 1.0)
    assert model.fit_switching_voltage(ratio, high, high / 2) == pytest.approx(v_lo, rel=1e-4)


def test_fit_switching_voltage_rejects():
    with pytest.raises(model.ModelError):
        model.fit_switching_voltage(1.1, 0.2, 0.4)
    with pytest.raises(model.ModelError):
        model.fit_switching_voltage(0.95, 0.4, 0.2)
    with pytest.raises(model.ModelError):
        model.fit_switching_voltage(2.5, 0.4, 0.2)


# if amplifier response

def two_pole(frequency, first, second):
    return 1 / np.abs((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_fit_two_poles_recovers():
    frequency = np.logspace(6, 8.5, 26)
    first, second = model.fit_two_poles(frequency, two_pole(frequency, 100e6, 400e6), 300e6)
    assert first == pytest.approx(100e6, rel=0.03)
    assert second == pytest.approx(400e6, rel=0.05)
    first, second = model.fit_two_poles(frequency, two_pole(frequency, 400e6, 100e6), 300e6)
    assert first == pytest.approx(100e6, rel=0.03)
    with pytest.raises(model.ModelError):
        model.fit_two_poles(frequency[:3], two_pole(frequency[:3], 1e8, 4e8), 300e6)


def test_corner_from_low():
    frequency = np.logspace(2, 6, 81)
    corner = 10e3
    magnitude = 5 * (frequency / corner) / np.sqrt(1 + (frequency / corner) ** 2)
    assert model.corner_from_low(frequency, magnitude, 5.0) == pytest.approx(corner, rel=0.02)
    with pytest.raises(model.ModelError):
        model.corner_from_low(frequency[40:], magnitude[40:], 5.0)


# lo chain lines

def test_phasor_matches_line():
    figures = model.Figures()
    omega_t = np.linspace(0, 2 * math.pi, 9)
    figures.update({"h3_re_lo_p": 0.12, "h3_im_lo_p": -0.05})
    line = model.phasor(figures, 3, "lo_p")
    wave = 0.12 * np.cos(omega_t) - 0.05 * np.sin(omega_t)
    assert np.allclose((line * np.exp(1j * omega_t)).real, wave)
    with pytest.raises(model.ModelError):
        model.phasor(figures, 2, "lo_p")


def test_chebyshev_levels_senses():
    drive = cmath.rect(0.3, 0.4)
    lines_p = {1: cmath.rect(0.001, 0.4), 2: cmath.rect(0.002, 0.8), 3: cmath.rect(0.19, 1.2 + math.pi)}
    lines_n = {1: -lines_p[1], 2: cmath.rect(0.0018, 0.8), 3: cmath.rect(0.17, 1.2)}
    levels_p, levels_n = model.chebyshev_levels(lines_p, lines_n, drive)
    assert levels_p[1] == pytest.approx(0.001) and levels_n[1] == pytest.approx(-0.001)
    assert levels_p[2] == pytest.approx(0.002) and levels_n[2] == pytest.approx(0.0018)
    assert levels_p[3] == pytest.approx(-0.19) and levels_n[3] == pytest.approx(0.17)
    swapped_p, swapped_n = model.chebyshev_levels(lines_n, lines_p, drive)
    assert swapped_p[3] == pytest.approx(0.17) and swapped_n[3] == pytest.approx(-0.19)
    with pytest.raises(model.ModelError):
        model.chebyshev_levels(lines_p, lines_n, 0j)


# channel compression

def test_compression_point():
    powers = [-40, -30, -26, -22, -18]
    gains = [28.0, 27.9, 27.5, 26.5, 24.0]
    assert model.compression_point(powers, gains) == pytest.approx(-24.0)
    with pytest.raises(model.ModelError):
        model.compression_point(powers, [28.0, 27.9, 27.8, 27.7, 27.6])
    with pytest.raises(model.ModelError):
        model.compression_point(powers[::-1], gains)
    with pytest.raises(model.ModelError):
        model.compression_point(powers[:2], gains[:2])


# logs

def test_figures_of_case():
    figures = model.figures_of((CASES / "model_block.log").read_text())
    assert figures["lo_dc_v"] == pytest.approx(-0.002183)
    assert figures["h1_im_lo_p"] == pytest.approx(-0.00084)
    assert list(figures.series("ac_f")) == [1000, 2000]
    assert list(figures.series("ac_gain")) == [1.25, 2.5]
    assert "dc_level" not in figures
    with pytest.raises(model.ModelError):
        figures.series("nothing")


def test_figures_of_garbled():
    with pytest.raises(model.ModelError):
        model.figures_of("gain = 2.0x\n")
    with pytest.raises(model.ModelError):
        model.figures_of("gain = nan\n")
    with pytest.raises(model.ModelError):
        model.need(model.figures_of("gain = 2\n"), "gain", "phase", where="test")


def test_corner_needs_signoff():
    with pytest.raises(model.ModelError):
        model.Corner({"SIGNOFF_DIR": "/tmp"})
