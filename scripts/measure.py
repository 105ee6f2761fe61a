#!/usr/bin/env python3
"""Figures of the whole-channel bench, read from the ngspice run it leaves behind."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# ngspice binary raw file

def read_raw(path):
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path}: complex data, expected a transient run")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: bad header ({error})")
    if count != len(names):
        raise MeasureError(f"{path}: {len(names)} names for {count} variables")
    body = np.frombuffer(data, dtype="<f8", offset=marker + len("Binary:\n"))
    if body.size != count * points:
        raise MeasureError(f"{path}: {body.size} values, expected {count * points}")
    table = body.reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}


# spectrum

def tone(time, value, frequency, start, stop):
    """Complex peak amplitude at one frequency over [start, stop], trapezoidal on the simulator's own steps."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 3:
        raise MeasureError("time and value differ in length or are too short")
    if not np.all(np.diff(time) >= 0):
        raise MeasureError("time is not monotonic")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run {time[0]:g} to {time[-1]:g} s")
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
        raise MeasureError(f"window holds {cycles:.4f} cycles of {frequency:g} Hz, not a whole number")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    samples = np.interp(grid, time, value)
    phasor = samples * np.exp(-2j * math.pi * frequency * grid)
    return 2.0 * np.trapezoid(phasor, grid) / (stop - start)


# flat list of HBTs

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def _strip_control(text):
    return re.sub(r"(?ims)^\s*\.control\b.*?^\s*\.endc\b", "", text)


def read_netlist(texts):
    """Subcircuits by lower-case name (ports, elements) and the top level's elements."""
    subcircuits = {}
    top = []
    stack = []
    for text in texts:
        for line in _logical_lines(_strip_control(text)):
            words = re.sub(r"\s*=\s*", "=", line).split()
            first = words[0].lower()
            if first == ".subckt":
                ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
                stack.append((words[1].lower(), ports, []))
            elif first == ".ends":
                if not stack:
                    raise MeasureError(".ends without .subckt")
                name, ports, elements = stack.pop()
                subcircuits[name] = (ports, elements)
            elif first.startswith("."):
                continue
            else:
                (stack[-1][2] if stack else top).append(words)
    if stack:
        raise MeasureError(f".subckt {stack[-1][0]} has no .ends")
    return subcircuits, top


def hbts(subcircuits, top, model="npn13g2"):
    """Each HBT as (path, collector, base, emitter), nets named as ngspice names them in its output."""
    found = []

    def walk(elements, prefix, mapping, depth):
        if depth > 20:
            raise MeasureError("subcircuits nest too deep")
        for words in elements:
            if words[0][0].lower() != "x":
                continue
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            if not nodes:
                continue
            cell, nodes = nodes[-1], nodes[:-1]
            net = [mapping.get(node, node if node in ("0", "gnd!") else prefix + node) for node in nodes]
            path = prefix + words[0].lower()
            if cell == model:
                if len(net) < 3:
                    raise MeasureError(f"{path}: an HBT with {len(net)} terminals")
                found.append((path, net[0], net[1], net[2]))
            elif cell in subcircuits:
                ports, inner = subcircuits[cell]
                if len(ports) != len(net):
                    raise MeasureError(f"{path}: {len(net)} nodes for the {len(ports)} ports of {cell}")
                walk(inner, path + ".", dict(zip(ports, net)), depth + 1)

    walk(top, "", {}, 0)
    return found


def node_voltage(vectors, node, points):
    if node == "0":
        return np.zeros(points)
    key = f"v({node})"
    if key not in vectors:
        raise MeasureError(f"no vector {key} in the run")
    return vectors[key]


# channel bench

def channel(run_dir, raw_name, rf_hz, if_hz, window, source, outputs, supplies, if_outputs=None):
    run_dir = Path(run_dir)
    vectors = read_raw(run_dir / raw_name)
    if "time" not in vectors:
        raise MeasureError("the run has no time vector")
    time = vectors["time"]
    start, stop = window
    texts = [(run_dir / name).read_text(errors="replace") for name in ("run.sp", "cells.spice")]
    texts += _included(run_dir)
    subcircuits, top = read_netlist(texts)

    emf = abs(tone(time, node_voltage(vectors, source, time.size), rf_hz, start, stop))
    if emf <= 0:
        raise MeasureError("the RF source shows no tone")
    positive, negative = (node_voltage(vectors, name, time.size) for name in outputs)
    intermediate = abs(tone(time, positive - negative, if_hz, start, stop))
    figures = {"cg_mixer_db": 20 * math.log10(max(intermediate, 1e-30) / (emf / 2))}

    inside = (time >= start) & (time <= stop)
    if if_outputs:
        positive, negative = (node_voltage(vectors, name, time.size) for name in if_outputs)
        amplified = abs(tone(time, positive - negative, if_hz, start, stop))
        figures["cg_if_db"] = 20 * math.log10(max(amplified, 1e-30) / (emf / 2))
        middle = (positive + negative) / 2
        figures["if_cm_v"] = np.trapezoid(middle[inside], time[inside]) / (time[inside][-1] - time[inside][0])

    devices = hbts(subcircuits, top)
    if not devices:
        raise MeasureError("no HBT found in the netlist")
    worst_vce, worst_vbc = (-math.inf, ""), (-math.inf, "")
    for path, collector, base, emitter in devices:
        vc, vb, ve = (node_voltage(vectors, node, time.size) for node in (collector, base, emitter))
        vce, vbc = float(np.max(vc - ve)), float(np.max(vb - vc))
        worst_vce = max(worst_vce, (vce, path))
        worst_vbc = max(worst_vbc, (vbc, path))
    figures["vce_max_v"] = worst_vce[0]
    figures["vbc_max_v"] = worst_vbc[0]

    power = 0.0
    for name, node in supplies:
        key = f"i({name})"
        if key not in vectors:
            raise MeasureError(f"no vector {key} in the run")
        delivered = -vectors[key] * node_voltage(vectors, node, time.size)
        power += np.trapezoid(delivered[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    figures["power_mw"] = power * 1e3
    notes = [f"hbts read: {len(devices)}", f"largest vce at {worst_vce[1]}", f"largest vbc at {worst_vbc[1]}"]
    return figures, notes


def saves(run_dir, nodes, currents):
    """The channel decks' save lines: every HBT's terminals, one line a cell, then the nodes and
    source currents that the figures read."""
    run_dir = Path(run_dir)
    texts = [(run_dir / name).read_text(errors="replace") for name in ("run.sp", "cells.spice")]
    texts += _included(run_dir)
    devices = hbts(*read_netlist(texts))
    if not devices:
        raise MeasureError("no HBT found in the netlist")
    cells = {}
    for path, *terminals in devices:
        cell = path.rsplit(".", 1)[0] if "." in path else ""
        cells.setdefault(cell, set()).update(node for node in terminals if node != "0")
    seen = set()
    lines = []
    for group in [sorted(cells[cell]) for cell in sorted(cells)] + [nodes]:
        fresh = [node for node in group if node not in seen]
        seen.update(fresh)
        if fresh:
            lines.append("save " + " ".join(f"v({node})" for node in fresh))
    if currents:
        lines.append("save " + " ".join(f"i({name})" for name in currents))
    return lines


def _included(run_dir):
    """Project files that the deck includes, read from the project's root."""
    texts = []
    root = Path(os.environ.get("SIGNOFF_ROOT", "."))
    for line in (run_dir / "run.sp").read_text(errors="replace").splitlines():
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if match and "/libs.tech/" not in match[1] and match[1] != "cells.spice":
            path = Path(match[1]) if Path(match[1]).is_absolute() else root / match[1]
            if not path.exists():
                raise MeasureError(f"included file {match[1]} not found")
            texts.append(path.read_text(errors="replace"))
    return texts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="bench", required=True)
    bench = sub.add_parser("channel")
    bench.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    bench.add_argument("--raw", default="channel.raw")
    bench.add_argument("--rf-hz", type=float, required=True)
    bench.add_argument("--if-hz", type=float, required=True)
    bench.add_argument("--window", type=float, nargs=2, required=True, metavar=("START", "STOP"))
    bench.add_argument("--source", required=True, help="node of the RF source's EMF")
    bench.add_argument("--outputs", nargs=2, required=True, metavar=("POSITIVE", "NEGATIVE"))
    bench.add_argument("--supply", nargs=2, action="append", required=True, metavar=("SOURCE", "NODE"))
    bench.add_argument("--if-outputs", nargs=2, metavar=("POSITIVE", "NEGATIVE"))
    listing = sub.add_parser("saves")
    listing.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    listing.add_argument("--node", action="append", default=[])
    listing.add_argument("--current", action="append", default=[])
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    if args.bench == "saves":
        try:
            lines = saves(args.dir, [name.lower() for name in args.node], [name.lower() for name in args.current])
        except (MeasureError, OSError) as error:
            print(f"measure: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        return 0
    try:
        supplies = [(name.lower(), node.lower()) for name, node in args.supply]
        figures, notes = channel(args.dir, args.raw, args.rf_hz, args.if_hz, tuple(args.window),
                                 args.source.lower(), [name.lower() for name in args.outputs], supplies,
                                 [name.lower() for name in args.if_outputs] if args.if_outputs else None)
    except (MeasureError, OSError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
