#!/usr/bin/env python3
"""Self-checking bench of the serial test port (RTL in Icarus through d_cosim) around the channel model."""

import glob
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "test_port.sv"
MODEL_DECK = ROOT / "model" / "sustrio_model.spice"
MODEL_OSDI = ROOT / "build" / "model"

KEY_WORD = 0xA0
DETECTOR = 0x01
TONE = 0x02

TONE_HZ = 1e6
TONE_PEAK = 20e-3
SLOW_SCLK_HZ = 1e6
FAST_SCLK_HZ = 10e6
EDGE = 3e-9
# the tester's wait after tone_en, for the step on the tone node
TONE_SETTLE = 100e-6

# a tenth of the 40 mV detector step that the tester reads at atest
ATEST_TOLERANCE = 4e-3
TONE_TOLERANCE_DB = 0.5
TONE_OFF_SHARE = 0.1
CHECKS_PER_STEP = 5


class BenchError(Exception):
    pass


# serial lines

class Serial:
    """Piecewise-linear tester waveforms of sclk, sdi, sen and rst_n, and the times to read sdo."""

    def __init__(self, high):
        self.high = high
        self.lines = {"sclk": [(0.0, 0.0)], "sdi": [(0.0, 0.0)], "sen": [(0.0, high)], "rst_n": [(0.0, high)]}

    def set(self, line, time, value):
        points = self.lines[line]
        if time < points[-1][0]:
            raise BenchError(f"{line} set at {time:g} s, before its last edge at {points[-1][0]:g} s")
        if value == points[-1][1]:
            return
        points.append((time, points[-1][1]))
        points.append((time + EDGE, value))

    def reset(self, start, length):
        self.set("rst_n", start, 0.0)
        self.set("rst_n", start + length, self.high)
        return start + length

    def frame(self, word, start, frequency, bits=8, reset_at=None, reset_length=1e-6):
        """Shift a word msb first from start; sdi changes on the falling sclk edge and is taken
        on the rising one. With reset_at, rst_n falls after that many bits and is held until sen
        has risen. Returns the end of the frame and the times at which sdo holds each bit of
        the previous word."""
        period = 1.0 / frequency
        half = period / 2
        reads = []
        self.set("sen", start, 0.0)
        for index in range(bits):
            begin = start + index * period
            bit = (word >> (7 - index)) & 1
            self.set("sdi", begin, self.high if bit else 0.0)
            reads.append(begin + half / 2)
            self.set("sclk", begin + half, self.high)
            self.set("sclk", begin + period, 0.0)
            if reset_at is not None and index + 1 == reset_at:
                self.set("rst_n", begin + period + half / 2, 0.0)
        end = start + bits * period + half
        self.set("sen", end, self.high)
        if reset_at is not None:
            end = max(end + half, start + reset_at * period + half / 2 + reset_length)
            self.set("rst_n", end, self.high)
        self.set("sdi", end, 0.0)
        return end + EDGE, reads

    def pwl(self, line):
        return " ".join(f"{time:.6e} {value:.4g}" for time, value in self.lines[line])


# measurements

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no data")
    with open(path) as handle:
        names = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(names):
                raise BenchError(f"{path}:{number}: {len(fields)} columns where the header names {len(names)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise BenchError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if not names or names[0] != "time" or len(rows) < 2:
        raise BenchError(f"{path}: no time column or no rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: time runs backwards or a value is not finite")
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in names]
    return {name: data[:, index] for index, name in enumerate(names)}


def trapezoid(values, grid):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2)


def window(time, values, start, stop):
    if not (time[0] <= start < stop <= time[-1]):
        raise BenchError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return grid, np.interp(grid, time, values)


def average(time, values, start, stop):
    grid, part = window(time, values, start, stop)
    return float(trapezoid(part, grid) / (stop - start))


def tone_amplitude(time, values, frequency, start, stop):
    """Peak of the component at frequency over a window of whole cycles."""
    if round((stop - start) * frequency) < 1:
        raise BenchError(f"window of {(stop - start) * frequency:g} cycles; whole cycles are needed")
    try:
        return float(abs(measure.tone(time, values, frequency, start, stop)))
    except measure.MeasureError as error:
        raise BenchError(str(error)) from error


def read_word(time, values, reads, high):
    """Bits of sdo at the read times, msb first; None where a level is neither low nor high."""
    word = 0
    for when in reads:
        level = float(np.interp(when, time, values))
        if level > 0.7 * high:
            bit = 1
        elif level < 0.3 * high:
            bit = 0
        else:
            return None
        word = (word << 1) | bit
    return word


# decks

def tester(vdd_if):
    return f"""
* supplies ramp in 1 us, the controller raises vcc_ok with vdd_if
vvcc vcc 0 pwl(0 0 1u {{vdd}})
vvdd_if vdd_if 0 pwl(0 0 1u {{vdd_if}})
vok okdrv 0 pwl(0 0 1u {vdd_if:.6g})
rok okdrv vcc_ok 1k

* tester: tone at 0 V DC from 50 ohm, meter of 1 Mohm and 20 pF, antenna and synthesizer idle
vtone tone_src 0 dc 0 sin(0 {TONE_PEAK:g} {TONE_HZ:g} 0 0 0)
rtone tone_src tone 50
rmeter atest 0 1meg
cmeter atest 0 20p
rrf rf_in 0 50
rlo_p lo_in_p 0 50
rlo_n lo_in_n 0 50

* if load
rload if_p if_n 10k
cload_p if_p 0 2p
cload_n if_n 0 2p

xdut rf_in lo_in_p lo_in_n if_p if_n atest tone det_en tone_en vcc_ok vcc vdd_if 0 sustrio_model
"""


def deck_head(title, header, params):
    return f"""{title}
.include {header}
.include {MODEL_DECK}
.include {params}
.option method=gear
"""


def deck_tail(stop, vectors, data):
    return f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {' '.join(vectors)}
tran 10n {stop:.6e} 0 10n
wrdata {data} {' '.join(f'v({vector})' for vector in vectors)}
.endc
.end
"""


def forced_deck(header, params, vdd_if, data):
    """The model with the test controls driven by sources: low until 20 us, then both high."""
    body = tester(vdd_if) + f"""
* controls forced, 1 ns edge through a cell's output resistance
vcontrol control 0 pwl(0 0 20u 0 20.001u {vdd_if:.6g})
rdet_en control det_en 2k
rtone_en control tone_en 2k
"""
    return (deck_head("channel model with forced test controls", header, params) + body
            + deck_tail(125e-6, ["atest", "if_p", "if_n", "det_en", "tone_en"], data))


def logic_deck(header, params, vdd_if, serial, vvp, data, stop):
    threshold = vdd_if / 2
    body = tester(vdd_if) + f"""
* tester's serial lines from 50 ohm into the pads
vsclk sclk_src 0 pwl({serial.pwl('sclk')})
vsdi sdi_src 0 pwl({serial.pwl('sdi')})
vsen sen_src 0 pwl({serial.pwl('sen')})
vrst rst_src 0 pwl({serial.pwl('rst_n')})
rsclk sclk_src sclk 50
rsdi sdi_src sdi 50
rsen sen_src sen 50
rrst rst_src rst_n 50
csclk sclk 0 2p
csdi sdi 0 2p
csen sen 0 2p
crst rst_n 0 2p

* One threshold at vdd_if / 2 and no unknown band: an edge through an unknown level reaches the
* RTL as two edges (0 to x and x to 1) and would clock the shift register twice.
.model to_logic adc_bridge(in_low={threshold:.6g} in_high={threshold:.6g})
.model to_pin dac_bridge(out_low=0 out_high={vdd_if:.6g} t_rise=1n t_fall=1n)
.model port d_cosim simulation="ivlng" sim_args=["{vvp}"]
ainputs [sclk sdi sen rst_n] [sclk_d sdi_d sen_d rst_n_d] to_logic
aport [sclk_d sdi_d sen_d rst_n_d] [sdo_d det_en_d tone_en_d] port
aoutputs [sdo_d det_en_d tone_en_d] [sdo det_en_drv tone_en_drv] to_pin

* port outputs through a cell's output resistance
rdet_en det_en_drv det_en 2k
rtone_en tone_en_drv tone_en 2k
rsdo sdo 0 1meg
"""
    return (deck_head("serial test port around the channel model", header, params) + body
            + deck_tail(stop, ["atest", "if_p", "if_n", "det_en", "tone_en", "sdo"], data))


def run_ngspice(deck, folder, name, environment):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or "error" in text.lower():
        lines = [line for line in text.splitlines() if "error" in line.lower()]
        raise BenchError(f"ngspice {name}: exit {result.returncode}; " + "; ".join(lines[:5]))


# sequence

def command_sequence(serial):
    """Commands of the tester after power-up, each with what must follow it."""
    steps = []

    # d_cosim sets the RTL's inputs before its processes wait on them, so a reset held low from
    # time 0 makes no edge and leaves the outputs unknown; the tester pulses rst_n after power-up
    time = serial.reset(2e-6, 1e-6) + 2e-6

    def command(name, word, expect, readback, frequency=SLOW_SCLK_HZ, settle=10e-6, tone=False, **frame):
        nonlocal time
        end, reads = serial.frame(word, time, frequency, **frame)
        begin = end + (TONE_SETTLE if tone else settle)
        steps.append({"name": name, "reads": reads, "readback": readback, "expect": expect,
                      "window": (begin, begin + 5 / TONE_HZ)})
        time = begin + 5 / TONE_HZ + 1e-6

    command("enter test mode, detector to atest", KEY_WORD | DETECTOR, (1, 0), 0x00)
    command("tone on", KEY_WORD | DETECTOR | TONE, (1, 1), KEY_WORD | DETECTOR, tone=True)
    command("tone off", KEY_WORD | DETECTOR, (1, 0), KEY_WORD | DETECTOR | TONE)
    command("wrong key, 1010 in the low nibble", 0x5A, (0, 0), KEY_WORD | DETECTOR)
    command("wrong key, bit 4 set", 0xB3, (0, 0), 0x5A)
    command("both controls on", KEY_WORD | DETECTOR | TONE, (1, 1), 0xB3, tone=True)
    # sdo gives the first four bits of the word before, then the cleared register
    command("reset after four bits of a shift", KEY_WORD | DETECTOR, (0, 0), KEY_WORD, reset_at=4)
    command("tone on at 10 MHz", KEY_WORD | TONE, (0, 1), 0x00, frequency=FAST_SCLK_HZ, tone=True)
    command("leave test mode at 10 MHz", 0x00, (0, 0), KEY_WORD | TONE, frequency=FAST_SCLK_HZ)
    return steps, time


def reference_levels(data, vdd_if):
    time = data["time"]
    output = data["if_p"] - data["if_n"]
    off, on = (14e-6, 19e-6), (120e-6, 125e-6)
    for name, span, level in (("det_en", off, 0), ("tone_en", off, 0), ("det_en", on, 1), ("tone_en", on, 1)):
        value = float(np.interp(span[0], time, data[name]))
        if (value > 0.9 * vdd_if) != bool(level) or (value < 0.1 * vdd_if) != (not level):
            raise BenchError(f"forced run: {name} at {value:.3f} V where it is driven {'high' if level else 'low'}")
    levels = {
        "atest_off": average(time, data["atest"], *off),
        "atest_on": average(time, data["atest"], *on),
        "tone_off": tone_amplitude(time, output, TONE_HZ, *off),
        "tone_on": tone_amplitude(time, output, TONE_HZ, *on),
    }
    if not levels["tone_on"] > 2 * levels["tone_off"]:
        raise BenchError(f"forced run: tone at the if output {1e3 * levels['tone_on']:.2f} mV peak with tone_en "
                         f"high and {1e3 * levels['tone_off']:.2f} mV with it low, too close to tell apart")
    return levels


def check_steps(data, steps, reference, vdd_if):
    time = data["time"]
    output = data["if_p"] - data["if_n"]
    failed = []
    for step in steps:
        name = step["name"]
        word = read_word(time, data["sdo"], step["reads"], vdd_if)
        if word != step["readback"]:
            shown = "unknown" if word is None else f"0x{word:02X}"
            failed.append(f"{name}: sdo read back {shown}, expected 0x{step['readback']:02X}")
        start, stop = step["window"]
        for pin, wanted in zip(("det_en", "tone_en"), step["expect"]):
            level = float(np.interp(start, time, data[pin]))
            good = level > 0.9 * vdd_if if wanted else level < 0.1 * vdd_if
            if not good:
                failed.append(f"{name}: {pin} at {level:.3f} V, expected {'high' if wanted else 'low'}")
        detector, tone = step["expect"]
        atest = average(time, data["atest"], start, stop)
        atest_expected = reference["atest_on" if detector else "atest_off"]
        if abs(atest - atest_expected) > ATEST_TOLERANCE:
            failed.append(f"{name}: atest {atest:.4f} V, expected {atest_expected:.4f} V")
        amplitude = tone_amplitude(time, output, TONE_HZ, start, stop)
        if tone:
            if not amplitude > 0 or abs(20 * math.log10(amplitude / reference["tone_on"])) > TONE_TOLERANCE_DB:
                failed.append(f"{name}: tone at the if output {1e3 * amplitude:.2f} mV peak, "
                              f"expected {1e3 * reference['tone_on']:.2f} mV")
        elif abs(amplitude - reference["tone_off"]) > TONE_OFF_SHARE * (reference["tone_on"] - reference["tone_off"]):
            failed.append(f"{name}: tone at the if output {1e3 * amplitude:.2f} mV peak with tone_en low, "
                          f"expected {1e3 * reference['tone_off']:.2f} mV")
    return failed


def run_bench(folder, header, params, vdd_if, environment):
    vvp = folder / "test_port.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(RTL)], check=True)

    run_ngspice(forced_deck(header, params, vdd_if, "forced.txt"), folder, "forced", environment)
    reference = reference_levels(read_table(folder / "forced.txt"), vdd_if)

    serial = Serial(vdd_if)
    steps, stop = command_sequence(serial)
    run_ngspice(logic_deck(header, params, vdd_if, serial, vvp, "logic.txt", stop), folder, "logic", environment)
    data = read_table(folder / "logic.txt")
    if data["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"logic run stopped at {data['time'][-1]:g} s of {stop:g} s")
    return steps, reference, check_steps(data, steps, reference, vdd_if)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        Path(os.environ["SIGNOFF_NETLIST"]).resolve(strict=True)
        vdd_if = float(os.environ["SIGNOFF_VDD_IF"])
    except (KeyError, ValueError, FileNotFoundError) as error:
        print(f"logic bench: signoff environment incomplete ({error})", file=sys.stderr)
        return 2

    try:
        # model parameters from block runs at this corner; their printed values go to a log so
        # that they are not taken for this bench's figures
        with open(folder / "model_params.log", "w") as log:
            done = subprocess.run([sys.executable, str(ROOT / "scripts" / "model.py"), "params"], cwd=ROOT,
                                  stdout=log, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            tail = (folder / "model_params.log").read_text().splitlines()[-5:]
            raise BenchError(f"model parameters: exit {done.returncode}; " + "; ".join(tail))
        params = folder / "model_params.spice"
        if not params.is_file():
            raise BenchError(f"{params}: not written by the model's block runs")
        osdi = sorted(glob.glob(str(MODEL_OSDI / "*.osdi")))
        if not osdi:
            raise BenchError(f"no compiled model in {MODEL_OSDI}; run make model")

        # ngspice reads the kit's and the model's compiled devices from its own .spiceinit
        init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        shutil.copy(init, folder / ".spiceinit")
        with open(folder / ".spiceinit", "a") as handle:
            for path in osdi:
                handle.write(f"osdi '{path}'\n")
        environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))

        steps, reference, failed = run_bench(folder, header, params, vdd_if, environment)
    except (BenchError, subprocess.CalledProcessError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print(f"reference atest with the detector on {reference['atest_on']:.4f} V, off {reference['atest_off']:.4f} V; "
          f"tone at the if output {1e3 * reference['tone_on']:.2f} mV peak")
    for line in failed:
        print(f"check failed: {line}")
    print(f"checks = {CHECKS_PER_STEP * len(steps)}")
    print(f"failures = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
