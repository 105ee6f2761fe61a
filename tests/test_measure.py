import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())


def uneven_time(stop, points, seed=7):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, points)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


# spectrum

def test_tone_amplitude_and_phase_on_uneven_steps():
    time = uneven_time(4e-9, 30000)
    value = 0.3 * np.cos(2 * np.pi * 1e9 * time) - 0.1 * np.sin(2 * np.pi * 3e9 * time) + 0.05
    first = measure.tone(time, value, 1e9, 1e-9, 4e-9)
    third = measure.tone(time, value, 3e9, 1e-9, 4e-9)
    assert abs(first - 0.3) < 1e-4
    assert abs(third - 0.1j) < 1e-4
    assert abs(measure.tone(time, value, 2e9, 1e-9, 4e-9)) < 1e-4


def test_tone_rejects_partial_cycles_and_bad_input():
    time = uneven_time(4e-9, 2000)
    value = np.cos(2 * np.pi * 1e9 * time)
    with pytest.raises(measure.MeasureError):
        measure.tone(time, value, 1e9, 1e-9, 3.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.tone(time, value[:-1], 1e9, 1e-9, 4e-9)
    with pytest.raises(measure.MeasureError):
        measure.tone(time[::-1], value, 1e9, 1e-9, 4e-9)
    with pytest.raises(measure.MeasureError):
        measure.tone(time, value, 1e9, 1e-9, 5e-9)


# raw files

def test_raw_round_trip_and_truncation(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "a.raw", {"time": time, "v(x1.n)": 2 * time})
    vectors = measure.read_raw(tmp_path / "a.raw")
    assert np.allclose(vectors["v(x1.n)"], 2 * time)
    data = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "b.raw").write_bytes(data[:-8])
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "b.raw")
    (tmp_path / "c.raw").write_bytes(data.replace(b"Binary:\n", b"Binery:\n"))
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "c.raw")


def test_raw_written_by_ngspice(tmp_path):
    deck = (CASES / "raw_sine.sp").read_text()
    (tmp_path / "raw_sine.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "raw_sine.sp"], cwd=tmp_path, check=True, capture_output=True)
    vectors = measure.read_raw(tmp_path / "raw_sine.raw")
    amplitude = measure.tone(vectors["time"], vectors["v(x1.mid)"], 1e9, 1e-9, 3e-9)
    assert abs(abs(amplitude) - 0.25) < 2e-3


# netlist walk

NETLIST = """
.subckt pair a b tail gnd
xq1 a in tail gnd npn13G2 Nx=2
xq2 b ref tail gnd npn13G2 Nx=2
r1 in ref 1k
.ends pair
.subckt top out_p out_n vee
xp out_p out_n e vee pair
xq3 e bias vee vee npn13G2
.ends top
x1 o1 o2 0 top
"""


def test_hbts_follow_ports_down_the_hierarchy():
    subcircuits, top = measure.read_netlist([NETLIST])
    found = sorted(measure.hbts(subcircuits, top))
    assert found == [
        ("x1.xp.xq1", "o1", "x1.xp.in", "x1.e"),
        ("x1.xp.xq2", "o2", "x1.xp.ref", "x1.e"),
        ("x1.xq3", "x1.e", "x1.bias", "0"),
    ]


def test_hbts_refuse_a_port_count_mismatch():
    subcircuits, top = measure.read_netlist([NETLIST.replace("x1 o1 o2 0 top", "x1 o1 0 top")])
    with pytest.raises(measure.MeasureError):
        measure.hbts(subcircuits, top)


# channel figures

def channel_run(tmp_path, worst_first):
    time = uneven_time(10e-9, 60000, seed=3)
    rf = 6.3246e-3 * np.sin(2 * np.pi * 60.25e9 * time)
    gain = 10 ** (9.0 / 20)
    intermediate = gain * 3.1623e-3 * np.cos(2 * np.pi * 250e6 * time)
    high, low = (1.45, 1.20) if worst_first else (1.20, 1.45)
    vectors = {
        "time": time,
        "v(rf_src)": rf,
        "v(ifm_p)": 1.7 + intermediate / 2,
        "v(ifm_n)": 1.7 - intermediate / 2,
        "v(c1)": np.full_like(time, high), "v(e1)": np.zeros_like(time), "v(b1)": np.full_like(time, 0.9),
        "v(c2)": np.full_like(time, low), "v(b2)": np.full_like(time, 1.0),
        "v(if_p)": 0.6 + 2.5 * intermediate, "v(if_n)": 0.58 - 2.5 * intermediate,
        "v(vcc)": np.full_like(time, 1.8), "i(vvcc)": np.full_like(time, -0.02),
        "v(vdd_if)": np.full_like(time, 1.2), "i(vvdd_if)": np.full_like(time, -0.003),
    }
    write_raw(tmp_path / "channel.raw", vectors)
    (tmp_path / "run.sp").write_text("* test\nxa c1 b1 e1 0 npn13G2\nxb c2 b2 0 0 npn13G2\n.end\n")
    (tmp_path / "cells.spice").write_text("* none\n")
    return measure.channel(tmp_path, "channel.raw", 60.25e9, 250e6, (2e-9, 10e-9), "rf_src",
                           ["ifm_p", "ifm_n"], [("vvcc", "vcc"), ("vvdd_if", "vdd_if")], ["if_p", "if_n"])


@pytest.mark.parametrize("worst_first", [True, False])
def test_channel_figures_have_known_answers(tmp_path, worst_first):
    figures, _ = channel_run(tmp_path, worst_first)
    assert abs(figures["cg_mixer_db"] - 9.0) < 0.01
    assert figures["vce_max_v"] == pytest.approx(1.45)
    high, low = (1.45, 1.20) if worst_first else (1.20, 1.45)
    assert figures["vbc_max_v"] == pytest.approx(max(0.9 - high, 1.0 - low))
    assert figures["power_mw"] == pytest.approx(1.8 * 20 + 1.2 * 3)
    assert abs(figures["cg_if_db"] - (9.0 + 20 * math.log10(5))) < 0.01
    assert figures["if_cm_v"] == pytest.approx(0.59, abs=1e-6)


def test_channel_fails_on_a_missing_vector(tmp_path):
    channel_run(tmp_path, True)
    vectors = measure.read_raw(tmp_path / "channel.raw")
    del vectors["v(ifm_n)"]
    write_raw(tmp_path / "channel.raw", vectors)
    with pytest.raises(measure.MeasureError):
        measure.channel(tmp_path, "channel.raw", 60.25e9, 250e6, (2e-9, 10e-9), "rf_src",
                        ["ifm_p", "ifm_n"], [("vvcc", "vcc")])


def test_command_line_exits_nonzero_without_a_run(tmp_path):
    code = measure.main(["channel", "--dir", str(tmp_path), "--rf-hz", "60.25e9", "--if-hz", "250e6",
                         "--window", "2e-9", "10e-9", "--source", "rf_src", "--outputs", "a", "b",
                         "--supply", "vvcc", "vcc"])
    assert code == 1


# save lines of the channel decks

def test_saves_list_every_hbt_terminal_once(tmp_path):
    (tmp_path / "run.sp").write_text("* test\n" + NETLIST + ".end\n")
    (tmp_path / "cells.spice").write_text("* none\n")
    lines = measure.saves(tmp_path, ["rf_src", "o1"], ["vvcc"])
    saved = [word for line in lines for word in line.split()[1:]]
    assert all(line.startswith("save ") for line in lines)
    assert sorted(saved) == sorted(["v(o1)", "v(o2)", "v(x1.xp.in)", "v(x1.xp.ref)", "v(x1.e)", "v(x1.bias)",
                                    "v(rf_src)", "i(vvcc)"])


def test_saves_fail_without_hbts(tmp_path):
    (tmp_path / "run.sp").write_text("* test\nr1 a 0 1k\n.end\n")
    (tmp_path / "cells.spice").write_text("* none\n")
    with pytest.raises(measure.MeasureError):
        measure.saves(tmp_path, [], [])
