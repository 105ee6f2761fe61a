import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import logic_bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def uneven_time(stop, points, seed=3):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, points)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


def sample(serial, line, time):
    points = np.array(serial.lines[line])
    return np.interp(time, points[:, 0], points[:, 1])


# measurements

def test_tone_amplitude_on_uneven_steps():
    time = uneven_time(10e-6, 40000)
    value = 0.02 * np.sin(2 * np.pi * 1e6 * time + 0.4) + 0.005 * np.cos(2 * np.pi * 3e6 * time) + 0.6
    assert abs(logic_bench.tone_amplitude(time, value, 1e6, 2e-6, 7e-6) - 0.02) < 2e-5
    assert abs(logic_bench.tone_amplitude(time, value, 3e6, 2e-6, 7e-6) - 0.005) < 2e-5
    assert logic_bench.tone_amplitude(time, value, 2e6, 2e-6, 7e-6) < 2e-5


def test_tone_amplitude_needs_whole_cycles_inside_the_run():
    time = uneven_time(10e-6, 2000)
    value = np.sin(2 * np.pi * 1e6 * time)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.tone_amplitude(time, value, 1e6, 2e-6, 6.5e-6)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.tone_amplitude(time, value, 1e6, 8e-6, 13e-6)


def test_average_of_a_step():
    time = uneven_time(10e-6, 5000)
    value = np.where(time < 4e-6, 0.0, 0.8)
    assert abs(logic_bench.average(time, value, 5e-6, 9e-6) - 0.8) < 1e-9
    assert abs(logic_bench.average(time, value, 2e-6, 6e-6) - 0.4) < 2e-3


def test_read_word_msb_first_at_the_read_times():
    reads = [1e-6 * (index + 0.5) for index in range(8)]
    time = np.linspace(0, 8e-6, 8001)
    bits = [1, 1, 0, 1, 0, 0, 0, 0]
    value = 1.2 * np.array([bits[min(int(t / 1e-6), 7)] for t in time])
    assert logic_bench.read_word(time, value, reads, 1.2) == 0xD0
    assert logic_bench.read_word(time, value, reads[::-1], 1.2) == 0x0B
    assert logic_bench.read_word(time, 0.6 + 0 * value, reads, 1.2) is None


# tester waveforms

def test_frame_shifts_the_word_on_rising_sclk_while_sen_is_low():
    for word, frequency in ((0xA3, 1e6), (0x5A, 10e6)):
        serial = logic_bench.Serial(1.2)
        end, reads = serial.frame(word, 2e-6, frequency)
        time = np.linspace(0, end + 1e-6, 400001)
        sclk = sample(serial, "sclk", time)
        rising = np.flatnonzero((sclk[:-1] < 0.6) & (sclk[1:] >= 0.6))
        assert len(rising) == 8
        assert np.all(sample(serial, "sen", time[rising]) < 0.1)
        taken = [int(level > 0.6) for level in sample(serial, "sdi", time[rising])]
        assert int("".join(map(str, taken)), 2) == word
        assert sample(serial, "sen", end) > 1.1
        assert np.all(np.array(reads) < time[rising] + 1e-12)
        assert np.all(np.array(reads[1:]) > time[rising[:-1]])


def test_reset_in_a_frame_holds_until_sen_is_high():
    serial = logic_bench.Serial(1.2)
    end, _ = serial.frame(0xA1, 0.0, 1e6, reset_at=4)
    time = np.linspace(0, end, 200001)
    rst_n = sample(serial, "rst_n", time)
    sen = sample(serial, "sen", time)
    low = time[rst_n < 0.6]
    assert 4e-6 < low[0] < 4.5e-6
    assert sen[np.searchsorted(time, low[-1])] > 1.1


def test_serial_refuses_an_edge_back_in_time():
    serial = logic_bench.Serial(1.2)
    serial.frame(0xA1, 5e-6, 1e6)
    with pytest.raises(logic_bench.BenchError):
        serial.frame(0xA1, 1e-6, 1e6)


# checks

def fake_run(steps, stop, reference, wrong=None):
    time = np.arange(0, stop, 5e-9)
    det_en = np.zeros_like(time)
    tone_en = np.zeros_like(time)
    atest = np.full_like(time, reference["atest_off"])
    gain = np.zeros_like(time)
    sdo = np.zeros_like(time)
    for step in steps:
        start, stop_window = step["window"]
        inside = (time >= start - 1e-6) & (time <= stop_window)
        detector, tone = step["expect"]
        if wrong == step["name"]:
            tone = 1 - tone
        det_en[inside] = 1.2 * detector
        tone_en[inside] = 1.2 * tone
        atest[inside] = reference["atest_on"] if detector else reference["atest_off"]
        gain[inside] = tone
        for index, when in enumerate(step["reads"]):
            near = np.abs(time - when) < 10e-9
            sdo[near] = 1.2 * ((step["readback"] >> (7 - index)) & 1)
    output = (gain * reference["tone_on"] + (1 - gain) * reference["tone_off"]) * np.sin(2 * np.pi * 1e6 * time)
    return {"time": time, "det_en": det_en, "tone_en": tone_en, "atest": atest,
            "if_p": 0.6 + output / 2, "if_n": 0.6 - output / 2, "sdo": sdo}


REFERENCE = {"atest_off": 0.0, "atest_on": 0.55, "tone_off": 0.0, "tone_on": 0.02}


def test_checks_pass_a_run_that_does_what_the_sequence_expects():
    steps, stop = logic_bench.command_sequence(logic_bench.Serial(1.2))
    assert logic_bench.check_steps(fake_run(steps, stop, REFERENCE), steps, REFERENCE, 1.2) == []


def test_checks_catch_a_tone_left_on_and_a_wrong_readback():
    steps, stop = logic_bench.command_sequence(logic_bench.Serial(1.2))
    data = fake_run(steps, stop, REFERENCE, wrong="tone off")
    failed = logic_bench.check_steps(data, steps, REFERENCE, 1.2)
    assert any("tone off: tone_en" in line for line in failed)
    assert any("tone off: tone at the if output" in line for line in failed)

    data = fake_run(steps, stop, REFERENCE)
    sent = steps[2]["readback"]
    steps[2]["readback"] ^= 0x10
    failed = logic_bench.check_steps(data, steps, REFERENCE, 1.2)
    assert failed == [f"tone off: sdo read back 0x{sent:02X}, expected 0x{sent ^ 0x10:02X}"]


def test_checks_catch_atest_off_by_more_than_the_tolerance():
    steps, stop = logic_bench.command_sequence(logic_bench.Serial(1.2))
    data = fake_run(steps, stop, REFERENCE)
    shifted = dict(REFERENCE, atest_on=REFERENCE["atest_on"] + 2 * logic_bench.ATEST_TOLERANCE)
    failed = logic_bench.check_steps(data, steps, shifted, 1.2)
    detector_steps = [step["name"] for step in steps if step["expect"][0]]
    assert sorted(line.split(":")[0] for line in failed) == sorted(detector_steps)


def test_tone_gain_off_by_a_factor_of_two_fails():
    steps, stop = logic_bench.command_sequence(logic_bench.Serial(1.2))
    data = fake_run(steps, stop, REFERENCE)
    doubled = dict(REFERENCE, tone_on=2 * REFERENCE["tone_on"])
    failed = logic_bench.check_steps(data, steps, doubled, 1.2)
    tone_steps = [step["name"] for step in steps if step["expect"][1]]
    assert sorted(line.split(":")[0] for line in failed) == sorted(tone_steps)


# data files

def test_read_table(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(atest) v(sdo)\n 0 0.1 0\n 1e-9 0.2 1.2\n 2e-9 0.3 0\n")
    data = logic_bench.read_table(path)
    assert list(data) == ["time", "atest", "sdo"]
    assert data["sdo"][1] == 1.2


def test_read_table_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_table(tmp_path / "none.txt")
    cases = sorted(CASES.glob("logic_garbled_*.txt"))
    assert len(cases) == 4
    for case in cases:
        with pytest.raises(logic_bench.BenchError):
            logic_bench.read_table(case)


def test_tone_off_is_judged_against_the_forced_run_leakage():
    steps, stop = logic_bench.command_sequence(logic_bench.Serial(1.2))
    leaky = dict(REFERENCE, tone_off=0.004)
    assert logic_bench.check_steps(fake_run(steps, stop, leaky), steps, leaky, 1.2) == []
    failed = logic_bench.check_steps(fake_run(steps, stop, REFERENCE), steps, leaky, 1.2)
    off_steps = [step["name"] for step in steps if not step["expect"][1]]
    assert sorted(line.split(":")[0] for line in failed) == sorted(off_steps)


def test_reference_refuses_a_tone_that_the_switch_does_not_gate():
    time = np.linspace(0, 125e-6, 25001)
    control = np.where(time < 20e-6, 0.0, 1.2)
    tone = 0.02 * np.sin(2 * np.pi * 1e6 * time)
    data = {"time": time, "det_en": control, "tone_en": control, "atest": control / 2,
            "if_p": 0.6 + tone / 2, "if_n": 0.6 - tone / 2}
    with pytest.raises(logic_bench.BenchError):
        logic_bench.reference_levels(data, 1.2)
    data["if_p"] = 0.6 + np.where(time < 20e-6, 0.1, 1) * tone / 2
    data["if_n"] = 0.6 - np.where(time < 20e-6, 0.1, 1) * tone / 2
    levels = logic_bench.reference_levels(data, 1.2)
    assert abs(levels["tone_on"] - 0.02) < 1e-5 and abs(levels["tone_off"] - 0.002) < 1e-5
    assert abs(levels["atest_on"] - 0.6) < 1e-9 and abs(levels["atest_off"]) < 1e-9
