#!/usr/bin/env python3
"""Verilog-A channel model: block runs at the corner, the fits that turn them into model parameters,
and the model and agreement benches."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BLOCK_DECKS = ROOT / "benches" / "model"
MODULES = ("lna", "lo_chain", "mixer", "ifamp", "detector", "test_switch")

SOURCE_OHM = 50.0
RF_HZ = 60.25e9
LO_HZ = 20e9
IF_HZ = 250e6
CHANNEL_IF_HZ = 20e6
RF_DBM = -40.0
LO_DBM = 0.0
FIT_DBM = (-30.0, -27.0, -24.0, -21.0)
AGREEMENT_DBM = (-27.0, -23.0)
CHANNEL_WINDOW = (2e-9, 6e-9)


class ModelError(Exception):
    pass


def emf_of_dbm(dbm, resistance=SOURCE_OHM):
    """Peak EMF of a source that makes dbm available into a matched load."""
    return 2 * math.sqrt(2 * resistance * 1e-3 * 10 ** (dbm / 10))


def dbm_of_emf(emf, resistance=SOURCE_OHM):
    return 10 * math.log10((emf / 2) ** 2 / (2 * resistance) / 1e-3)


# fits

def tanh_fundamental(amplitude, v_sat):
    """Peak of the fundamental of v_sat * tanh(amplitude * cos(t) / v_sat)."""
    theta = (np.arange(512) + 0.5) * 2 * math.pi / 512
    wave = v_sat * np.tanh(amplitude * np.cos(theta) / v_sat)
    return 2 * float(np.mean(wave * np.cos(theta)))


def compression_db(linear, v_sat):
    return -20 * math.log10(tanh_fundamental(linear, v_sat) / linear)


def fit_tanh_points(points, block):
    """v_sat of the tanh whose compression in dB fits (linear, compressed) peaks best in least squares.
    Where no point shows 0.02 dB the tanh is left linear, at 100 times the largest drive."""
    if not points:
        raise ModelError(f"{block}: no compression points")
    for linear, compressed in points:
        if not (linear > 0 and compressed > 0 and math.isfinite(linear) and math.isfinite(compressed)):
            raise ModelError(f"{block}: compression point {linear:g}, {compressed:g} is not positive")
    measured = [(linear, -20 * math.log10(compressed / linear)) for linear, compressed in points]
    if max(loss for _, loss in measured) < 0.02:
        print(f"note: {block} shows no compression up to {max(points)[0]:.4g} V, its tanh is left linear")
        return 100 * max(points)[0]

    def cost(log_v):
        return sum((compression_db(linear, math.exp(log_v)) - loss) ** 2 for linear, loss in measured)

    # coarse grid, then a golden-section search inside the best cell
    low = math.log(min(linear for linear, _ in points)) - 4
    high = math.log(max(linear for linear, _ in points)) + 6
    grid = np.linspace(low, high, 121)
    costs = [cost(value) for value in grid]
    best = int(np.argmin(costs))
    left, right = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        inner_left = right - ratio * (right - left)
        inner_right = left + ratio * (right - left)
        if cost(inner_left) < cost(inner_right):
            right = inner_right
        else:
            left = inner_left
    return math.exp((left + right) / 2)


def worst_difference(model, transistor):
    """Largest |model - transistor| over matching keys, with its key."""
    if not model or set(model) != set(transistor):
        raise ModelError(f"model drives {sorted(model)} against transistor drives {sorted(transistor)}")
    worst = None
    for key in sorted(model):
        difference = abs(model[key] - transistor[key])
        if not math.isfinite(difference):
            raise ModelError(f"difference at {key} is {difference}")
        if worst is None or difference > worst[0]:
            worst = (difference, key)
    return worst


def fit_switching_voltage(ratio, amplitude_high, amplitude_low):
    """v_lo of tanh(v / v_lo) whose fundamental grows by ratio from amplitude_low to amplitude_high."""
    if not (amplitude_high > amplitude_low > 0):
        raise ModelError("switching fit needs a high and a low LO amplitude, in that order")
    def growth(v_lo):
        return tanh_fundamental(amplitude_high / v_lo, 1.0) / tanh_fundamental(amplitude_low / v_lo, 1.0)
    limit = amplitude_high / amplitude_low
    if not (1.0 < ratio < limit):
        raise ModelError(f"conversion gain grows by {ratio:.4f} over an LO step of {limit:.3f}, "
                         "outside what a tanh switching function can give")
    low, high = math.log(amplitude_low) - 12, math.log(amplitude_high) + 12
    for _ in range(100):
        middle = (low + high) / 2
        if growth(math.exp(middle)) < ratio:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


def fit_two_poles(frequency, magnitude, f_stop):
    """Two real poles of |H| / |H(0)|, least squares in dB up to f_stop."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    chosen = frequency <= f_stop
    if chosen.sum() < 4:
        raise ModelError("too few points for the pole fit")
    target = 20 * np.log10(magnitude[chosen])
    grid = np.logspace(math.log10(frequency[chosen][0]), math.log10(1e3 * f_stop), 400)
    best = (math.inf, None, None)
    for index, first in enumerate(grid):
        second = grid[index:]
        model = (-10 * np.log10(1 + (frequency[chosen] / first) ** 2)[:, None]
                 - 10 * np.log10(1 + (frequency[chosen][:, None] / second[None, :]) ** 2))
        error = np.sum((model - target[:, None]) ** 2, axis=0)
        pick = int(np.argmin(error))
        if error[pick] < best[0]:
            best = (float(error[pick]), float(first), float(second[pick]))
    return best[1], best[2]


def corner_from_low(frequency, magnitude, mid):
    """Lower -3 dB frequency of a band-pass magnitude, interpolated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    level = mid / math.sqrt(2)
    above = np.nonzero(magnitude >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise ModelError("the lower corner lies outside the swept band")
    index = above[0]
    f0, f1 = math.log(frequency[index - 1]), math.log(frequency[index])
    m0, m1 = magnitude[index - 1], magnitude[index]
    return math.exp(f0 + (level - m0) / (m1 - m0) * (f1 - f0))


def phasor(figures, harmonic, node, where=""):
    """Complex peak phasor P of a line re cos(wt) + im sin(wt), so that the line is Re(P exp(jwt))."""
    re_part, im_part = need(figures, f"h{harmonic}_re_{node}", f"h{harmonic}_im_{node}", where=where)
    return complex(re_part, -im_part)


def chebyshev_levels(lines_p, lines_n, drive):
    """Signed levels of T1 to T3 at each side. Each line keeps its magnitude. The p side takes the sign of
    its projection on the k-th power of the drive's phase, and the n side the sign of its own projection
    on the p side's line, so that differential and common-mode lines keep their senses."""
    if abs(drive) == 0:
        raise ModelError("no drive at the lo chain input")
    unit = drive / abs(drive)
    levels_p, levels_n = {}, {}
    for harmonic in (1, 2, 3):
        line_p, line_n = lines_p[harmonic], lines_n[harmonic]
        sign_p = 1.0 if (line_p * unit.conjugate() ** harmonic).real >= 0 else -1.0
        sign_n = sign_p if (line_n * line_p.conjugate()).real >= 0 else -sign_p
        levels_p[harmonic] = sign_p * abs(line_p)
        levels_n[harmonic] = sign_n * abs(line_n)
    return levels_p, levels_n


# ngspice

class Figures(dict):
    """Last value of each name, and every value in order for names printed more than once."""

    def __init__(self):
        super().__init__()
        self.all = {}

    def series(self, name):
        if name not in self.all:
            raise ModelError(f"no series {name}")
        return np.array(self.all[name])


def figures_of(text):
    """'name = number' lines of an ngspice log, which must all parse."""
    figures = Figures()
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise ModelError(f"unparsed figure line: {line.strip()}")
        if not math.isfinite(value):
            raise ModelError(f"figure {match[1]} is {value}")
        figures[match[1]] = value
        figures.all.setdefault(match[1], []).append(value)
    return figures


class Corner:
    def __init__(self, environ=os.environ):
        missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                                   "SIGNOFF_VDD_IF", "SIGNOFF_TEMP") if not environ.get(key)]
        if missing:
            raise ModelError("not run by signoff: " + ", ".join(missing) + " unset")
        self.dir = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ModelError(f"{path} is missing")
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.vdd_if = float(environ["SIGNOFF_VDD_IF"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.name = environ.get("SIGNOFF_CORNER", "")
        self.pdk_root = Path(environ.get("PDK_ROOT", "/opt/pdk"))
        self.cpu_seconds = 0.0

    def spiceinit(self, folder, osdi=()):
        kit = self.pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
        lines += [f"osdi '{kit / name}'" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
        lines += [f"osdi '{path}'" for path in osdi]
        (folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def run(self, deck, name, params=None, kit=True, osdi=(), extra=""):
        """Run a deck of benches/model (or a text) in its own folder and return its figures.
        params become .param lines, and also fill {{name}} in the control section."""
        folder = self.dir / name
        folder.mkdir(parents=True, exist_ok=True)
        text = deck.read_text() if isinstance(deck, Path) else deck
        for key, value in (params or {}).items():
            text = text.replace("{{" + key + "}}", f"{value:.10g}")
        left = re.search(r"\{\{(\w+)\}\}", text)
        if left:
            raise ModelError(f"{name}: no value for {left[1]}")
        title, body = text.split("\n", 1)
        body = re.sub(r"(?im)^(\s*\.include\s+)((?:spice|model|benches)/\S+)", lambda m: m[1] + str(ROOT / m[2]), body)
        lines = [title]
        if kit:
            lines += [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".param {key}={value:.10g}" for key, value in (params or {}).items()]
        lines += [extra, body]
        (folder / "run.sp").write_text("\n".join(lines))
        self.spiceinit(folder, osdi)
        started = time.process_time()
        begun = os.times()
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        ended = os.times()
        self.cpu_seconds += (ended.children_user - begun.children_user) + (ended.children_system - begun.children_system)
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)
        if result.returncode != 0:
            raise ModelError(f"{name}: ngspice exit {result.returncode}, see {folder / 'run.log'}")
        for line in log.splitlines():
            if re.search(r"(?i)\berror\b|timestep too small|singular matrix|no convergence", line) \
                    and "errors" not in line.lower():
                raise ModelError(f"{name}: {line.strip()}")
        return figures_of(result.stdout)


def need(figures, *names, where=""):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{where}: no figure " + ", ".join(missing))
    return [figures[name] for name in names]


# block runs

LOOP_NODES = ("int", "o1", "zero")


def with_loop_state(text):
    """The lo chain deck, printing the level loop's nodes at the end of its run where it has a loop."""
    if not re.search(r"(?im)^xloop\s", text):
        return text
    lines = ["save " + " ".join(f"xloop.{node}" for node in LOOP_NODES)]
    end = text.rindex(".endc")
    tail = ["let last = length(time) - 1"]
    for node in LOOP_NODES:
        tail += [f"let loop_{node} = v(xloop.{node})[last]", f'echo "loop_{node}_v = $&loop_{node}"']
    control = text.index(".control\n") + len(".control\n")
    return text[:control] + "\n".join(lines) + "\n" + text[control:end] + "\n".join(tail) + "\n" + text[end:]


def lochain_block(corner):
    emf = emf_of_dbm(LO_DBM)
    deck = with_loop_state((BLOCK_DECKS / "lochain.sp").read_text())
    figures = corner.run(deck, "block_lochain", {"lo_emf": emf})
    where = "lo chain block run"
    lines_p = {k: phasor(figures, k, "lo_p", where) for k in (1, 2, 3)}
    lines_n = {k: phasor(figures, k, "lo_n", where) for k in (1, 2, 3)}
    drive_p = phasor(figures, 1, "lo_in_p", where)
    drive_n = phasor(figures, 1, "lo_in_n", where)
    drive = (drive_p - drive_n) / 2
    levels_p, levels_n = chebyshev_levels(lines_p, lines_n, drive)
    v_in = abs(drive)
    if not 0 < v_in < emf:
        raise ModelError(f"{where}: input amplitude {v_in:g} V against an EMF of {emf:g} V")
    (lo_dc,) = need(figures, "lo_dc_v", where=where)
    params = {
        "lo_r_in": SOURCE_OHM * v_in / (emf - v_in),
        "lo_v_in": v_in,
        "lo_v_dc": lo_dc,
    }
    for harmonic in (1, 2, 3):
        params[f"lo_h{harmonic}_p"] = levels_p[harmonic]
        params[f"lo_h{harmonic}_n"] = levels_n[harmonic]
    phase_n = math.degrees(math.atan2((lines_n[3] / lines_p[3]).imag, (lines_n[3] / lines_p[3]).real))
    loop = {node: figures[f"loop_{node}_v"] for node in LOOP_NODES if f"loop_{node}_v" in figures}
    lo = {"amp_p": abs(lines_p[3]), "amp_n": abs(lines_n[3]), "phase_n": phase_n, "dc": lo_dc, "loop": loop,
          "harmonics": {side: {k: abs(lines[k]) for k in (1, 2, 3)}
                        for side, lines in (("lo_p", lines_p), ("lo_n", lines_n))}}
    return params, lo


def mixer_block(corner, lo):
    rf_emf = emf_of_dbm(RF_DBM)
    c_load = 1e-12
    names = [f"d{index}" for index in range(1, len(FIT_DBM) + 1)]
    scales = [10 ** ((power - RF_DBM) / 20) for power in FIT_DBM]
    deck = (BLOCK_DECKS / "mixer.sp").read_text()
    deck = deck.replace("{{drive_names}}", " ".join(names))
    deck = deck.replace("{{drive_scales}}", " ".join(f"{scale:.8g}" for scale in scales))
    deck = deck.replace("{{run_numbers}}", " ".join(str(run) for run in range(1, len(names) + 3)))
    figures = corner.run(deck, "block_mixer", {
        "rf_emf": rf_emf, "rf_scale": 1, "lo_amp_p": lo["amp_p"], "lo_amp_n": lo["amp_n"], "lo_phase_p": 0,
        "lo_phase_n": lo["phase_n"], "lo_dc": lo["dc"], "lo_scale": 1, "c_load": c_load})
    where = "mixer block run"
    small_if, small_rf, small_in, half_if, half_rf, drop = need(
        figures, "small_if_v", "small_rfm_v", "small_rf_in_v", "half_if_v", "half_rfm_v", "load_drop_v",
        where=where)
    drive_if = need(figures, *[f"{name}_if_v" for name in names], where=where)
    drive_rf = need(figures, *[f"{name}_rfm_v" for name in names], where=where)
    z_re, z_im, z_low = need(figures, "mixer_zout_re", "mixer_zout_im", "mixer_zout_low_re", where=where)

    # lna: input resistance from the rf_in swing against the 50 ohm source, gain referred to rf_in,
    # compression fitted over the drives with the input taken as linear
    if not 0 < small_in < rf_emf:
        raise ModelError(f"{where}: rf_in amplitude {small_in:g} V against an EMF of {rf_emf:g} V")
    lna_r_in = SOURCE_OHM * small_in / (rf_emf - small_in)
    lna_gain = small_rf / small_in
    lna_v_sat = fit_tanh_points([(small_rf * scale, out) for scale, out in zip(scales, drive_rf)], "lna")
    lna_z = complex(*need(figures, "lna_zout_re", "lna_zout_im", where=where))

    # mixer: output pole, switching from the two lo levels, gain scaled to the open-circuit output
    omega = 2 * math.pi * IF_HZ
    r_out = z_low / 2
    admittance = 2 / complex(z_re, z_im)
    c_out = admittance.imag / omega - c_load
    if r_out <= 0 or c_out <= 0:
        raise ModelError(f"{where}: output resistance {r_out:g} ohm and capacitance {c_out:g} F")
    load_loss = abs(1 + 1j * omega * r_out * (c_out + c_load))
    cg_small = small_if / small_rf
    cg_half = half_if / half_rf
    lo_high = lo["amp_p"] + lo["amp_n"]
    v_lo = fit_switching_voltage(cg_small / cg_half, lo_high, lo_high / 2)
    gain = 2 * cg_small * load_loss / tanh_fundamental(lo_high / v_lo, 1.0)

    # mixer compression: its own gain at each drive against the small-signal gain, over the rfm level
    mixer_v_sat = fit_tanh_points([(rf, out / cg_small) for rf, out in zip(drive_rf, drive_if)], "mixer")
    params = {
        "lna_r_in": lna_r_in, "lna_gain": lna_gain, "lna_v_sat": lna_v_sat, "lna_r_out": lna_z.real,
        "mix_gain": gain, "mix_v_lo": v_lo, "mix_v_sat": mixer_v_sat, "mix_v_drop": drop,
        "mix_r_out": r_out, "mix_c_out": c_out,
    }
    lna_curve = (figures.series("lna_ac_f"), figures.series("lna_ac_re") + 1j * figures.series("lna_ac_im"))
    compression = [(power, 20 * math.log10(rf / (small_rf * scale)), 20 * math.log10(out / rf / cg_small))
                   for power, scale, rf, out in zip(FIT_DBM, scales, drive_rf, drive_if)]
    return params, {"cg_small": cg_small, "lna_curve": lna_curve, "r_out": r_out, "drop": drop,
                    "compression": compression}


def ifamp_block(corner, mixer):
    load = 10e3
    figures = corner.run(BLOCK_DECKS / "ifamp.sp", "block_ifamp", {
        "mix_r": mixer["r_out"], "mix_drop": mixer["drop"], "source_dc": corner.vdd - mixer["drop"]})
    where = "if amplifier block run"
    frequency = figures.series("ac_f")
    response = figures.series("ac_re") + 1j * figures.series("ac_im")
    if frequency.size != response.size or frequency.size < 20:
        raise ModelError(f"{where}: garbled ac listing")
    magnitude = np.abs(response)
    middle = int(np.argmin(np.abs(np.log(frequency / 1e6))))
    gain = magnitude[middle]
    sign = 1.0 if response[middle].real >= 0 else -1.0
    f_low = corner_from_low(frequency, magnitude, gain)
    upper = frequency >= 1e6
    f_pole1, f_pole2 = fit_two_poles(frequency[upper], magnitude[upper] / gain, 300e6)
    c_in, c_tone, tone_gain, z_out, cm, gain20 = need(
        figures, "c_in_f", "c_tone_f", "tone_gain", "zout_re", "out_cm_v", "gain20", where=where)
    if z_out <= 0 or z_out >= 2 * load:
        raise ModelError(f"{where}: output impedance {z_out:g} ohm")
    r_out = 1 / (1 / z_out - 1 / load) / 2

    points = []
    for level in (1, 2, 3):
        drive, out = need(figures, f"drive{level}_in_v", f"drive{level}_out_v", where=where)
        points.append((gain20 * drive, out))
    v_sat = fit_tanh_points(points, "if amplifier")
    params = {
        "if_c_in": c_in, "if_c_tone": c_tone, "if_gain": sign * gain, "if_tone_gain": tone_gain,
        "if_f_low": f_low, "if_f_pole1": f_pole1, "if_f_pole2": f_pole2, "if_v_sat": v_sat,
        "if_v_cm": cm, "if_r_out": r_out,
    }
    return params, {"frequency": frequency, "response": response}


def detector_block(corner, lo):
    level = (lo["amp_p"] + lo["amp_n"]) / 2
    figures = corner.run(BLOCK_DECKS / "detector.sp", "block_detector", {"lo_level": level, "lo_dc": lo["dc"]})
    low, high, tau, r_out = need(figures, "det_low_v", "det_high_v", "det_tau_s", "det_r_out",
                                 where="detector block run")
    slope = (high - low) / (level / 2)
    if tau <= 0 or r_out <= 0:
        raise ModelError(f"detector block run: time constant {tau:g} s, output resistance {r_out:g} ohm")
    return {"det_offset": high - slope * level, "det_slope": slope, "det_tau": tau, "det_r_out": r_out}, high


def switch_block(corner, name, level):
    figures = corner.run(BLOCK_DECKS / "test_switch.sp", f"block_{name}_switch",
                         {"level": level, "vdd_if": corner.vdd_if, "en_step": corner.vdd_if / 120})
    r_on, r_pull, en_low, en_high = need(figures, "r_on", "r_pull", "en_low_v", "en_high_v",
                                         where=f"{name} switch block run")
    if r_on <= 0 or r_pull <= 0 or not en_high > en_low:
        raise ModelError(f"{name} switch block run: r_on {r_on:g}, r_pull {r_pull:g}, en {en_low:g} to {en_high:g}")
    return {f"{name}_sw_r_on": r_on, f"{name}_sw_r_pull": r_pull, f"{name}_sw_v_mid": (en_high + en_low) / 2,
            f"{name}_sw_v_width": (en_high - en_low) / (2 * math.atanh(0.8))}


def fit_model(corner):
    params, lo = lochain_block(corner)
    mixer_params, mixer = mixer_block(corner, lo)
    params.update(mixer_params)
    ifamp_params, ifamp = ifamp_block(corner, mixer)
    params.update(ifamp_params)
    detector_params, det_level = detector_block(corner, lo)
    params.update(detector_params)
    params.update(switch_block(corner, "det", det_level))
    params.update(switch_block(corner, "tone", 0.0))
    return params, {"lo": lo, "mixer": mixer, "ifamp": ifamp}


def write_params(corner, params):
    lines = [f"* channel model parameters at {corner.name or 'this corner'}, written by scripts/model.py params"]
    lines += [f".param {name}={value:.8g}" for name, value in params.items()]
    path = corner.dir / "model_params.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# model runs

def model_osdi():
    paths = [ROOT / "build" / "model" / f"{module}.osdi" for module in MODULES]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise ModelError("model not compiled (make model): " + ", ".join(missing))
    return paths


def model_channel(corner, params, name, rf_hz, if_hz, window, emfs):
    """The model channel at each RF EMF: IF peaks at the output and at the mixer output, over a window of
    whole IF cycles."""
    start, stop = window
    cycles = (stop - start) * if_hz
    if not (0 <= start < stop and abs(cycles - round(cycles)) < 1e-6 and round(cycles) >= 1):
        raise ModelError(f"{name}: window {start:g} to {stop:g} s holds no whole cycles of {if_hz:g} Hz")
    values = dict(params, vdd=corner.vdd, vdd_if=corner.vdd_if, rf_emf=emfs[0], rf_hz=rf_hz,
                  lo_emf=emf_of_dbm(LO_DBM), if_hz=if_hz, start=start, stop=stop)
    deck = (BLOCK_DECKS / "channel_model.sp").read_text().replace(
        "{{emf_list}}", " ".join(f"{emf:.6g}" for emf in emfs))
    figures = corner.run(deck, name, values, kit=False, osdi=model_osdi())
    outputs = figures.series("if_v")
    mixer = figures.series("mixer_v")
    driven = figures.series("emf")
    if outputs.size != len(emfs) or mixer.size != len(emfs) or driven.size != len(emfs):
        raise ModelError(f"{name}: {outputs.size} results for {len(emfs)} drives")
    return outputs, mixer


def compression_point(powers, gains):
    """Input power at which the gain falls 1 dB below the first (small-signal) point."""
    powers = np.asarray(powers, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if powers.size < 3 or np.any(np.diff(powers) <= 0):
        raise ModelError("compression needs at least three rising drive levels")
    loss = gains[0] - gains
    above = np.nonzero(loss >= 1)[0]
    if above.size == 0:
        raise ModelError(f"no 1 dB compression up to {powers[-1]:g} dBm (loss {loss[-1]:.2f} dB)")
    index = above[0]
    if index == 0:
        raise ModelError("the first drive is already compressed")
    fraction = (1 - loss[index - 1]) / (loss[index] - loss[index - 1])
    return powers[index - 1] + fraction * (powers[index] - powers[index - 1])


def write_csv(path, header, rows):
    lines = [",".join(header)]
    lines += [",".join(f"{value:.6g}" if isinstance(value, float) else str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# commands

def command_params(corner):
    params, _ = fit_model(corner)
    write_params(corner, params)
    for name, value in params.items():
        print(f"{name} = {value:.6g}")


def command_model(corner):
    params, blocks = fit_model(corner)
    write_params(corner, params)

    # gain at 20 MHz and compression: transients of the model channel, one 20 MHz cycle after 20 ns,
    # which the upper poles have long settled by. The higher drives run only where the lower ones
    # leave the 1 dB point beyond them.
    rf_hz = LO_HZ * 3 + CHANNEL_IF_HZ
    window = (20e-9, 20e-9 + 1 / CHANNEL_IF_HZ)
    powers, peaks, gains = [], [], []
    for part, chunk in enumerate(([RF_DBM, -29.0, -27.0, -25.0, -23.0, -21.0], [-19.0, -17.0, -15.0])):
        emfs = [emf_of_dbm(power) for power in chunk]
        outputs, _ = model_channel(corner, params, f"model_channel_{part + 1}", rf_hz, CHANNEL_IF_HZ, window,
                                   emfs)
        powers += chunk
        peaks += [float(out) for out in outputs]
        gains += [20 * math.log10(out / (emf / 2)) for out, emf in zip(outputs, emfs)]
        if gains[0] - gains[-1] >= 1:
            break
    channel_cg = gains[0]
    ip1db = compression_point(powers, gains)
    write_csv(corner.dir / "compression.csv", ["rf_dbm", "if_out_v_peak", "gain_db"],
              list(zip(powers, peaks, gains)))

    # gain over the if band: the 20 MHz transient figure moved along the if amplifier model's .ac,
    # since the mixer and lna are flat over 100 kHz to 20 MHz
    figures = corner.run(BLOCK_DECKS / "ifamp_model_ac.sp", "model_ifamp_ac", params, kit=False,
                         osdi=model_osdi())
    frequency = figures.series("ac_f")
    response = figures.series("ac_gain")
    if frequency.size != response.size or frequency.size < 10:
        raise ModelError("if amplifier model ac: garbled listing")
    at_if = float(np.interp(math.log(CHANNEL_IF_HZ), np.log(frequency), response))
    band = 20 * np.log10(response / at_if) + channel_cg
    inside = (frequency >= 100e3 * 0.999) & (frequency <= CHANNEL_IF_HZ * 1.001)
    write_csv(corner.dir / "channel_gain.csv", ["if_hz", "gain_db"],
              [(float(f), float(g)) for f, g in zip(frequency, band)])
    at_100k = float(np.interp(math.log(100e3), np.log(frequency), band))

    # conversion gain against rf frequency with the lo retuned: the lna's .ac shape alone, with the lo
    # chain and mixer taken as flat over the band
    rf_frequency, lna = blocks["mixer"]["lna_curve"]
    lna_db = 20 * np.log10(np.abs(lna))
    lna_at_rf = float(np.interp(rf_hz, rf_frequency, lna_db))
    write_csv(corner.dir / "conversion_gain_rf.csv", ["rf_hz", "gain_db"],
              [(float(f), float(g - lna_at_rf + channel_cg)) for f, g in zip(rf_frequency, lna_db)])

    write_csv(corner.dir / "block_compression.csv", ["rf_dbm", "lna_db", "mixer_db"],
              blocks["mixer"]["compression"])

    lo = blocks["lo"]
    write_csv(corner.dir / "lo_harmonics.csv", ["side", "harmonic", "frequency_hz", "level_v", "level_dbc"],
              [(side, k, k * LO_HZ, level, 20 * math.log10(level / lo["harmonics"][side][3]))
               for side in ("lo_p", "lo_n") for k, level in lo["harmonics"][side].items()])

    print(f"channel_cg_db = {channel_cg:.4f}")
    print(f"ip1db_dbm = {ip1db:.3f}")
    print(f"channel_100k_db = {at_100k:.4f}")
    print(f"channel_band_min_db = {float(band[inside].min()):.4f}")
    print(f"lna_r_in_ohm = {params['lna_r_in']:.2f}")


def inline_benches(text, root=ROOT):
    """The deck with every .include of a file under benches/ replaced by that file's text."""
    def body(match):
        path = root / match[2]
        if not path.is_file():
            raise ModelError(f"included bench file {match[2]} not found")
        return re.sub(r"(?im)^\.end\s*$", "", path.read_text())
    return re.sub(r"(?im)^(\s*\.include\s+)['\"]?(benches/[^'\"\s]+)['\"]?\s*$", body, text)


def channel_deck(text, rf_dbm, stop, loop=None):
    """The channel bench's text, its bench includes inline, driven at rf_dbm, saving only the rf source
    and the mixer output, stopped at stop. The drive is the rf_dbm of its .param line, or else the
    amplitude of its vrf line."""
    param = re.compile(r"(?im)^(\.param\b[^\n]*\brf_dbm\s*=\s*)(-?[\d.]+(?:e-?\d+)?)")
    source = re.compile(r"(?im)^(vrf\s+\S+\s+\S+[^\n]*?\bsin\s*\(\s*\S+\s+)(\S+)")
    if len(param.findall(text)) == 1:
        text = param.sub(lambda match: match[1] + f"{rf_dbm:g}", text)
    elif len(source.findall(text)) == 1:
        text = source.sub(lambda match: match[1] + f"{emf_of_dbm(rf_dbm):.8g}", text)
    else:
        raise ModelError("channel bench: no single rf_dbm parameter or vrf sine to set the drive")
    if loop:
        # the level loop starts where the lo chain block run left it, so that it has nothing to pull in
        start = ".ic " + " ".join(f"v(xdut.xloop.{node})={value:.6g}" for node, value in sorted(loop.items()))
        text, count = re.subn(r"(?im)^\.ic\b[^\n]*xloop[^\n]*$", lambda match: start, text)
        if count != 1:
            raise ModelError(f"channel bench: {count} .ic lines of the level loop, expected one")
    control = re.compile(r"(?ims)^\.control\b.*?^\.endc\b[^\n]*\n?")
    if len(control.findall(text)) != 1:
        raise ModelError("channel bench: no single control section")
    own = ("\n".join([".control", "set num_threads=1", "save rf_src xdut.ifm_p xdut.ifm_n",
                      f"tran 0.5p {stop:g} 0 0.5p", "set filetype=binary", "write channel.raw", ".endc"]) + "\n")
    return control.sub(lambda match: own, text)


def transistor_mixer_gains(corner, loop):
    """Gain to the mixer output at 250 MHz of the transistor channel at -40 dBm and at each agreement drive."""
    sys.path.insert(0, str(ROOT / "scripts"))
    import measure

    text = inline_benches((ROOT / "benches" / "channel.sp").read_text())
    start, stop = CHANNEL_WINDOW
    gains = {}
    for power in (RF_DBM,) + AGREEMENT_DBM:
        name = f"channel_{-power:g}dbm"
        corner.run(channel_deck(text, power, stop, loop), name)
        try:
            vectors = measure.read_raw(corner.dir / name / "channel.raw")
            time = vectors["time"]
            emf = abs(measure.tone(time, vectors["v(rf_src)"], RF_HZ, start, stop))
            output = vectors["v(xdut.ifm_p)"] - vectors["v(xdut.ifm_n)"]
            intermediate = abs(measure.tone(time, output, IF_HZ, start, stop))
        except (measure.MeasureError, KeyError) as error:
            raise ModelError(f"{name}: {error}")
        if not emf > 0 or not intermediate > 0:
            raise ModelError(f"{name}: rf EMF {emf:g} V, mixer output {intermediate:g} V")
        if abs(dbm_of_emf(emf) - power) > 0.01:
            raise ModelError(f"{name}: the source made {dbm_of_emf(emf):.3f} dBm against {power:g} dBm")
        gains[power] = 20 * math.log10(intermediate / (emf / 2))
    return gains


def command_agreement(corner):
    params, blocks = fit_model(corner)
    write_params(corner, params)

    # model: mixer output at a 250 MHz if over the window of the transistor runs, which ends at 6 ns
    powers = (RF_DBM,) + AGREEMENT_DBM
    emfs = [emf_of_dbm(power) for power in powers]
    _, mixer = model_channel(corner, params, "model_channel", RF_HZ, IF_HZ, CHANNEL_WINDOW, emfs)
    model_gains = {power: 20 * math.log10(out / (emf / 2)) for power, out, emf in zip(powers, mixer, emfs)}

    transistor_gains = transistor_mixer_gains(corner, blocks["lo"]["loop"])
    model_drop = {power: model_gains[RF_DBM] - model_gains[power] for power in AGREEMENT_DBM}
    transistor_drop = {power: transistor_gains[RF_DBM] - transistor_gains[power] for power in AGREEMENT_DBM}
    worst, at = worst_difference(model_drop, transistor_drop)

    print(f"model_cg_db = {model_gains[RF_DBM]:.4f}")
    print(f"transistor_cg_db = {transistor_gains[RF_DBM]:.4f}")
    print(f"error_db = {abs(model_gains[RF_DBM] - transistor_gains[RF_DBM]):.4f}")
    for power in AGREEMENT_DBM:
        label = f"{-power:g}dbm"
        print(f"model_drop_{label}_db = {model_drop[power]:.4f}")
        print(f"transistor_drop_{label}_db = {transistor_drop[power]:.4f}")
    print(f"compression_error_db = {worst:.4f}")
    print(f"worst compression error at {at:g} dBm")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", choices=("params", "model", "agreement"))
    args = parser.parse_args(argv)
    try:
        corner = Corner()
        if args.command == "params":
            command_params(corner)
        elif args.command == "model":
            command_model(corner)
        else:
            command_agreement(corner)
        print(f"block and model runs took {corner.cpu_seconds:.1f} CPU-seconds")
    except (ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
