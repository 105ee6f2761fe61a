#!/usr/bin/env python3
"""Takes the serial test port through the kit's OpenROAD flow, then prints its routing, DRC and
antenna violations and its worst setup and hold slack at the slow and fast corners."""

import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
STAGES = "results/ihp-sg13g2/test_port/base"
REPORTS = "reports/ihp-sg13g2/test_port/base"


class FlowError(Exception):
    pass


# reports

def count_route_drc(text):
    """Violations in the detailed router's DRC report, which is empty when it is clean."""
    count = sum(1 for line in text.splitlines() if line.startswith("violation type:"))
    if count == 0 and text.strip():
        raise FlowError("route DRC report has text but no violation entries")
    return count


def count_lyrdb(text):
    """Findings of a KLayout report database by category, each item counted once for every
    instance of its cell."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"KLayout report does not parse ({error})")
    if root.tag != "report-database" or root.find("items") is None:
        raise FlowError("KLayout report has no items section")
    counts = {}
    for item in root.find("items").findall("item"):
        category = (item.findtext("category") or "").strip().strip("'")
        multiplicity = (item.findtext("multiplicity") or "1").strip()
        if not category or not multiplicity.isdigit():
            raise FlowError("KLayout report item without a category or a count")
        counts[category] = counts.get(category, 0) + int(multiplicity)
    return counts


def count_antenna(text):
    counts = {}
    for kind in ("net", "pin"):
        found = re.findall(rf"Found (\d+) {kind} violations", text)
        if len(found) != 1:
            raise FlowError(f"antenna check: {len(found)} lines of {kind} violations")
        counts[kind] = int(found[0])
    if (counts["net"] == 0) != (counts["pin"] == 0):
        raise FlowError(f"antenna check: {counts['net']} nets but {counts['pin']} pins")
    return counts["net"]


def section(text, name):
    match = re.search(rf"^== {name}\n(.*?)^== end {name}$", text, re.M | re.S)
    if not match:
        raise FlowError(f"timing log has no {name} section")
    return match.group(1)


def parse_timing(text):
    """Worst setup and hold slack of one corner, and its slew, load and fanout violations."""
    unchecked = section(text, "check_setup").strip()
    if unchecked:
        raise FlowError("constraints leave something unchecked:\n" + unchecked)
    electrical = sum(1 for line in section(text, "electrical").splitlines() if line.rstrip().endswith("(VIOLATED)"))
    slack = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"timing log: {len(found)} lines of worst {kind} slack")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"worst {kind} slack is not a number: {found[0]!r}")
        if not abs(value) < 1e6:
            raise FlowError(f"worst {kind} slack is {found[0]}, so no path was timed")
        slack[kind] = value
    return slack["max"], slack["min"], electrical


def split_density(plain, density):
    """DRC findings and density findings, from the runs without and with the density rules."""
    for category, count in plain.items():
        if density.get(category) != count:
            raise FlowError(f"{category}: {count} findings without the density rules, {density.get(category, 0)} with them")
    return sum(plain.values()), sum(density.values()) - sum(plain.values())


def worst_corner(slacks):
    """Smallest slack and the corner that has it."""
    if not slacks:
        raise FlowError("no corner was timed")
    corner = min(slacks, key=slacks.get)
    return slacks[corner], corner


# steps

def run(command, log, env=None):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env, cwd=log.parent)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}\n" + "\n".join(tail))
    return log.read_text(errors="replace")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def fill(source, folder):
    """The kit's fill on a copy of the final GDS."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    filler = kit / "libs.tech" / "klayout" / "tech" / "scripts" / "filler.py"
    if not filler.is_file():
        raise FlowError(f"missing {filler}")
    frame = ["klayout", "-b", "-r", str(ROOT / "flow" / "seal_frame.py")]
    framed, filled, result = folder / "fill_framed.gds", folder / "fill_framed_filled.gds", folder / "filled.gds"

    # The kit's scripts fill only the holes of EdgeSeal, so the copy gets an EdgeSeal frame around
    # the die while it is filled. filler.py finds its macros through PDK, which may name another kit.
    run(frame + ["-rd", "action=draw", "-rd", f"in_gds={source}", "-rd", f"out_gds={framed}"], folder / "fill_frame.log")
    run(["klayout", "-b", "-r", str(filler), "-rd", f"output_file={filled}", str(framed)], folder / "fill.log",
        env=dict(os.environ, PDK_ROOT=str(kit.parent), PDK=kit.name))
    read_gds(filled)
    run(frame + ["-rd", "action=erase", "-rd", f"in_gds={filled}", "-rd", f"out_gds={result}"], folder / "fill_unframe.log")
    return read_gds(result)


def read_gds(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"missing {path}")
    return path


def flow(folder):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))

    # make runs from the work folder with -f rather than -C, so that files the stock steps keep in their
    # working directory, such as the final step's test_port.totCap, stay out of the flow's install.
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
            f"WORK_HOME={folder}", f"PROJECT_ROOT={ROOT}", "NUM_CORES=2"]
    stages = folder / STAGES
    reports = folder / REPORTS
    figures = {}

    # place and route
    run(make + ["finish"], folder / "flow.log")
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        read(stages / name)

    # router and antenna
    route = count_route_drc(read(reports / "5_route_drc.rpt"))
    antenna = count_antenna(run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "antenna.tcl")],
                                folder / "antenna.log", env=dict(os.environ, ODB=str(stages / "6_final.odb"))))

    # KLayout DRC of the filled GDS
    filled = fill(stages / "6_final.gds", folder)
    deck = flow_home / "platforms" / "ihp-sg13g2" / "drc" / "sg13g2_minimal.lydrc"
    drc = {}
    for density in ("false", "true"):
        report = folder / f"drc_density_{density}.lyrdb"
        run(["klayout", "-b", "-zz", "-rd", f"in_gds={filled}", "-rd", f"report_file={report}",
             "-rd", f"densityRules={density}", "-rd", "threads=1", "-r", str(deck)], folder / f"drc_density_{density}.log")
        drc[density] = count_lyrdb(read(report))

    figures["route_violations"] = route
    figures["antenna_violations"] = antenna
    figures["drc_violations"], figures["density_violations"] = split_density(drc["false"], drc["true"])
    figures["violations"] = route + antenna + figures["drc_violations"] + figures["density_violations"]

    # timing, one corner a session
    setup, hold, electrical = {}, {}, 0
    for corner in CORNERS:
        variable = f"{corner.upper()}_LIB_FILES"
        printed = run(make + ["-s", f"print-{variable}"], folder / f"{corner}_libraries.log")
        found = re.findall(rf"^{variable}: (.+)$", printed, re.M)
        if len(found) != 1 or not found[0].split():
            raise FlowError(f"the flow gives no {variable}")
        env = dict(os.environ, LIBERTY=found[0], ODB=str(stages / "6_final.odb"), SDC=str(ROOT / "flow" / "test_port.sdc"),
                   SPEF=str(stages / "6_final.spef"), REPORT=str(folder / f"timing_{corner}.rpt"))
        text = run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "timing.tcl")],
                   folder / f"timing_{corner}.log", env=env)
        setup[corner], hold[corner], count = parse_timing(text)
        electrical += count
        figures[f"setup_slack_{corner}_ns"] = setup[corner]
        figures[f"hold_slack_{corner}_ns"] = hold[corner]

    figures["electrical_violations"] = electrical
    figures["setup_slack_ns"] = worst_corner(setup)[0]
    figures["hold_slack_ns"] = worst_corner(hold)[0]
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build").resolve() / "flow"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    try:
        figures = flow(folder)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
