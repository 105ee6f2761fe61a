import cmath
import math
import sys
import tempfile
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


def tanh_points(v_sat, drives):
    return [(drive, model.tanh_fundamental(drive, v_sat)) for drive in drives]


@pytest.mark.parametrize("v_sat", [0.05, 0.3, 2.0])
def test_fit_tanh_points_recovers(v_sat):
    drives = [0.3 * v_sat, 0.6 * v_sat, 0.9 * v_sat, 1.4 * v_sat]
    assert model.fit_tanh_points(tanh_points(v_sat, drives), "test") == pytest.approx(v_sat, rel=1e-3)
    assert model.fit_tanh_points(tanh_points(v_sat, drives)[::-1], "test") == pytest.approx(v_sat, rel=1e-3)


def test_fit_tanh_points_least_squares():
    # one point 0.2 dB too compressed and one 0.2 dB too little: the fit stays near the tanh
    drives = [0.4, 0.8, 1.2]
    points = tanh_points(1.0, drives)
    points[0] = (points[0][0], points[0][1] * 10 ** (-0.2 / 20))
    points[2] = (points[2][0], points[2][1] * 10 ** (0.2 / 20))
    v_sat = model.fit_tanh_points(points, "test")
    assert 0.9 < v_sat < 1.1
    assert model.fit_tanh_points(tanh_points(2.0, drives), "test") > 1.9


def test_fit_tanh_points_linear_and_rejects():
    assert model.fit_tanh_points([(0.1, 0.1), (0.2, 0.19999)], "test") == pytest.approx(20)
    with pytest.raises(model.ModelError):
        model.fit_tanh_points([], "test")
    with pytest.raises(model.ModelError):
        model.fit_tanh_points([(0.1, 0.09), (0.2, -0.18)], "test")
    with pytest.raises(model.ModelError):
        model.fit_tanh_points([(0.1, 0.09), (float("nan"), 0.18)], "test")


def test_compression_db():
    assert model.compression_db(1e-4, 1.0) == pytest.approx(0.0, abs=1e-6)
    assert model.compression_db(1.0, 1.0) > 1.0
    assert model.compression_db(0.5, 1.0) < model.compression_db(1.0, 1.0)


# agreement

def test_worst_difference_either_order():
    model_drop = {-27.0: 0.40, -23.0: 1.30}
    transistor_drop = {-27.0: 0.50, -23.0: 1.05}
    assert model.worst_difference(model_drop, transistor_drop) == (pytest.approx(0.25), -23.0)
    assert model.worst_difference(transistor_drop, model_drop) == (pytest.approx(0.25), -23.0)
    swapped = {-27.0: 1.30, -23.0: 0.40}
    assert model.worst_difference(swapped, {-27.0: 1.05, -23.0: 0.50}) == (pytest.approx(0.25), -27.0)
    with pytest.raises(model.ModelError):
        model.worst_difference({-27.0: 0.4}, transistor_drop)
    with pytest.raises(model.ModelError):
        model.worst_difference({}, {})
    with pytest.raises(model.ModelError):
        model.worst_difference({-27.0: float("nan")}, {-27.0: 0.4})


CHANNEL = (CASES / "channel_deck.sp").read_text()


def test_channel_deck_sets_vrf_amplitude():
    deck = model.channel_deck(CHANNEL, -27, 6e-9)
    line = next(line for line in deck.splitlines() if line.startswith("vrf "))
    assert f"sin(0 {model.emf_of_dbm(-27):.8g} 60.25g)" in line
    assert "tran 0.5p 6e-09 0 0.5p" in deck
    assert "save rf_src xdut.ifm_p xdut.ifm_n" in deck
    assert deck.count(".control") == 1 and "10n" not in deck.split(".control")[1]
    assert deck.rstrip().endswith(".end")


def test_channel_deck_sets_param():
    text = CHANNEL.replace("* antenna", ".param rf_dbm=-40 rf_hz=60.25e9 lo_dbm=0 lo_hz=20e9\n* antenna")
    deck = model.channel_deck(text, -23, 6e-9)
    assert ".param rf_dbm=-23 rf_hz=60.25e9 lo_dbm=0 lo_hz=20e9" in deck
    assert "sin(0 6.3246m 60.25g)" in deck


def test_channel_deck_with_included_body():
    body = CHANNEL.split("\n", 1)[1].replace("sin(0 6.3246m 60.25g)", "sin(0 {sqrt(0.4 * pow(10, rf_dbm / 10))} {rf_hz})")
    text = "* channel\n.param rf_dbm=-40 rf_hz=60.25e9 lo_dbm=0 lo_hz=20e9\n.include benches/body.sp\n.end\n"
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "benches").mkdir()
        (Path(folder) / "benches" / "body.sp").write_text(body)
        deck = model.channel_deck(model.inline_benches(text, Path(folder)), -27, 6e-9)
        with pytest.raises(model.ModelError):
            model.inline_benches(text.replace("body.sp", "nobody.sp"), Path(folder))
    assert ".param rf_dbm=-27 " in deck and ".include benches" not in deck
    assert deck.count(".control") == 1 and "write channel.raw" in deck
    assert deck.count("\n.end\n") == 1 and deck.rstrip().endswith(".end")


def test_channel_deck_rejects():
    with pytest.raises(model.ModelError):
        model.channel_deck(CHANNEL.replace("vrf rf_src", "vsig rf_src"), -27, 6e-9)
    twice = CHANNEL.replace("rrf rf_src rf_in 50", "rrf rf_src rf_in 50\nvrf rf_src2 0 dc 0 sin(0 1m 60.25g)")
    with pytest.raises(model.ModelError):
        model.channel_deck(twice, -27, 6e-9)
    with pytest.raises(model.ModelError):
        model.channel_deck(CHANNEL.replace(".endc", ""), -27, 6e-9)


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


def test_with_loop_state():
    deck = "lo chain\nxloop det ib ctl vcc vdd_if 0 lo_loop\n.control\nsave lo_p\ntran 1p 2n\n.endc\n.end\n"
    text = model.with_loop_state(deck)
    assert text.index("save xloop.int xloop.o1 xloop.zero") < text.index("tran 1p 2n")
    assert text.index('echo "loop_zero_v = $&loop_zero"') < text.index(".endc")
    assert model.with_loop_state(deck.replace("xloop", "xother")) == deck.replace("xloop", "xother")


def test_channel_deck_starts_the_loop():
    text = CHANNEL.replace(".control", ".ic v(xdut.xloop.int)=0.5 v(xdut.xloop.o1)=0.7\n.control")
    deck = model.channel_deck(text, -27, 6e-9, {"int": 0.31, "o1": 0.69, "zero": 0.69})
    assert ".ic v(xdut.xloop.int)=0.31 v(xdut.xloop.o1)=0.69 v(xdut.xloop.zero)=0.69" in deck
    assert "xloop.int)=0.5" not in deck
    with pytest.raises(model.ModelError):
        model.channel_deck(CHANNEL, -27, 6e-9, {"int": 0.31})
