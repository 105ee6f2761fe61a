import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402


def source_noise_nv(temp_c):
    return math.sqrt(4 * datasheet.BOLTZMANN * (temp_c + 273.15) * 50) / 2 * 1e9


def test_quiet_if_leaves_the_lna():
    double, single = datasheet.channel_noise_figure(4.5, 1e-6, 5, 15, 27)
    assert double == pytest.approx(4.5, abs=1e-6)
    assert single == pytest.approx(4.5 + 10 * math.log10(2), abs=1e-6)


def test_if_noise_equal_to_the_source_twice_over():
    # noiseless lna, unity gains, closed loop gain 1: the ota's noise doubles at the mixer, and
    # sized so that it equals twice the source noise from both sidebands, F = 1 + 1
    ota = source_noise_nv(16.85) * math.sqrt(2) / 2
    double, single = datasheet.channel_noise_figure(0, ota, 1, 0, 16.85)
    assert double == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert single == pytest.approx(10 * math.log10(4), abs=1e-6)


def test_mixer_gain_refers_the_if_noise_down():
    low = datasheet.channel_noise_figure(3, 8, 5, 10, 27)[0]
    high = datasheet.channel_noise_figure(3, 8, 5, 20, 27)[0]
    assert high < low


@pytest.mark.parametrize("ota, gain", [(0, 5), (6, 0), (-1, 5)])
def test_non_positive_inputs_fail(ota, gain):
    with pytest.raises(datasheet.DataError):
        datasheet.channel_noise_figure(4, ota, gain, 15, 27)


def test_log_figure_reads_one_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("op supply: 1 A\nnoise_nv = 6.25\n")
    assert datasheet.log_figure(log, "noise_nv") == 6.25


@pytest.mark.parametrize("text", ["", "noise_nv = nan_text\n", "noise_nv = 1\nnoise_nv = 2\n"])
def test_log_figure_missing_garbled_or_twice_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(datasheet.DataError):
        datasheet.log_figure(log, "noise_nv")


@pytest.mark.parametrize("order", [1, -1])
def test_corner_worst_takes_each_corner_over_its_points(order):
    values = [("tt temp=-20 vdd=1.71", 51.6), ("tt temp=85 vdd=1.89", 46.2), ("slow_cold temp=85 vdd=1.89", 44.8),
              ("slow_cold temp=-20 vdd=1.71", 49.1), ("fast_hot", 48.3)][::order]
    cells = datasheet.corner_worst(values, {"min": 40})
    assert cells == {"tt": 46.2, "slow_cold": 44.8, "fast_hot": 48.3}
    assert datasheet.corner_worst(values, {"max": 60})["tt"] == 51.6


def test_corner_worst_leaves_a_missing_corner_empty():
    cells = datasheet.corner_worst([("tt", 1.0), ("ttx", 3.0)], {"max": 2})
    assert cells == {"tt": 1.0, "slow_cold": None, "fast_hot": None}
