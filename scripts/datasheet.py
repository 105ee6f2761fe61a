"""Curves and the figure table of the datasheet, from the run folders of `signoff run`."""

import argparse
import csv
import datetime
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
FLOOR_DB = -80
LOGIC_BENCHES = {"logic": "RTL around the model, no corner", "reset": "RTL, no corner",
                 "flow": "routed layout at its own slow and fast corners"}


class DataError(Exception):
    pass


def load_rows(config):
    """Rows of the configuration, the included (locked) file's first, each tagged with its file."""
    chain = []
    path = Path(config)
    while path:
        data = tomllib.loads(path.read_text())
        chain.append((path, data))
        path = Path(data["include"]) if "include" in data else None
    rows = {}
    benches = {}
    for depth, (path, data) in enumerate(reversed(chain)):
        for spec in data.get("spec", []):
            rows[spec["name"]] = dict(spec, locked=depth == 0)
        for bench in data.get("bench", []):
            benches[bench["name"]] = bench
    return rows, benches


def load_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except ValueError as error:
                raise DataError(f"{path}: row {record['row']} has no number: {record['value']!r}") from error
            values.setdefault(record["row"], []).append((record["where"], value))
    return values


def worst(values, spec):
    """The sample or corner furthest on the failing side of the row's limit."""
    numbers = [value for _, value in values]
    if "min" in spec:
        return min(numbers)
    return max(numbers)


def source(bench, spec_dir, benches):
    if bench in ("model",):
        return "model"
    if bench == "agreement":
        return "model and transistors (extracted LO core)"
    if bench in LOGIC_BENCHES:
        return LOGIC_BENCHES[bench]
    # a row with supply or temperature points runs in tt_temp_..._vdd_... folders
    folders = sorted(spec_dir.glob(f"{bench}/tt/cells.spice")) or sorted(spec_dir.glob(f"{bench}/tt_*/cells.spice"))
    if not folders:
        raise DataError(f"no netlist for bench {bench} under {spec_dir / bench}")
    netlist = folders[0]
    text = netlist.read_text()
    if re.search(r"^\.subckt (tripler|lo_amp) ", text, re.M):
        return "extracted LO core, schematic elsewhere"
    return "schematic"


def corner_worst(values, spec):
    """Worst figure at each corner, over the supply and temperature points where a row has them."""
    cells = {}
    for corner in CORNERS:
        found = [(where, value) for where, value in values if where == corner or where.startswith(corner + " ")]
        cells[corner] = worst(found, spec) if found else None
    return cells


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return ", ".join(parts)


def number(value):
    if value is None:
        return ""
    if value == int(value) and abs(value) < 1e4:
        return str(int(value))
    if abs(value) >= 100 or value == 0:
        return f"{value:.1f}" if abs(value) < 1e4 else f"{value:.3g}"
    return f"{value:.3g}"


def table_lines(rows, values, spec_dir, benches):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 16 36 9 9 9 9 6 20",
        "",
        "   * - row",
        "     - figure",
        "     - tt",
        "     - slow_cold",
        "     - fast_hot",
        "     - limit",
        "     - unit",
        "     - from",
    ]
    for name, spec in rows:
        found = values.get(name)
        bench = spec["figure"].split(".")[0]
        if found and spec.get("samples"):
            cells = [f"{number(worst(found, spec))} (worst of {len(found)} samples)", "", ""]
        elif found:
            by_corner = corner_worst(found, spec)
            cells = [number(by_corner[corner]) for corner in CORNERS]
        else:
            cells = ["not run", "", ""]
        about = spec.get("about", "")
        if spec.get("stretch"):
            about += " (stretch row)"
        origin = f"{source(bench, spec_dir, benches)}, bench {bench}" if found else f"bench {bench}"
        lines += [
            f"   * - {name}",
            f"     - {about}",
            *[f"     - {cell}" for cell in cells],
            f"     - {limit_text(spec)}",
            f"     - {spec.get('unit', '')}",
            f"     - {origin}",
        ]
    return lines


def figure_table(config, spec_dir, out, run_date, noise_dir):
    rows, benches = load_rows(config)
    values = load_values(spec_dir / "values.csv")
    locked = [(name, spec) for name, spec in rows.items() if spec["locked"]]
    own = [(name, spec) for name, spec in rows.items() if not spec["locked"]]
    lines = [
        ".. Generated by scripts/datasheet.py from the run folders of `signoff run "
        f"{config}` of {run_date}; remake it with `make datasheet`, never by hand.",
        "",
        "Specification rows",
        "~~~~~~~~~~~~~~~~~~",
        "",
        *table_lines(locked, values, spec_dir, benches),
        "",
        "Project rows",
        "~~~~~~~~~~~~",
        "",
        *table_lines(own, values, spec_dir, benches),
        "",
        "Noise estimate",
        "~~~~~~~~~~~~~~",
        "",
        *noise_lines(spec_dir, noise_dir, values),
    ]
    out.write_text("\n".join(lines) + "\n")


# curves

def read_columns(path, count):
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise DataError(f"{path}: unreadable line {line!r}") from error
    if not rows or any(len(row) < count for row in rows):
        raise DataError(f"{path}: expected {count} columns")
    return list(zip(*rows))


def loop_gain_plot(spec_dir, out):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    for corner in CORNERS:
        columns = read_columns(spec_dir / "ifamp_loop" / corner / "loop_gain.txt", 4)
        frequency, gain, phase = columns[0], columns[1], columns[3]
        gain_axis.semilogx(frequency, gain, color=COLOURS[corner], label=corner)
        phase_axis.semilogx(frequency, phase, color=COLOURS[corner])
    gain_axis.axhline(0, color="grey", linewidth=0.5)
    gain_axis.set_ylabel("loop gain (dB)")
    gain_axis.set_ylim(-40, 80)
    gain_axis.legend(fontsize=8)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_xlim(1e5, 1e10)
    gain_axis.set_title("IF amplifier differential loop gain (schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def harmonics(log):
    match = re.search(r"^harmonics at lo_p \(V\): (\S+) (\S+) (\S+)", log.read_text(), re.M)
    if not match:
        raise DataError(f"{log}: no harmonics line")
    return [float(value) for value in match.groups()]


def harmonics_plot(spec_dir, out):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    width = 0.25
    for index, corner in enumerate(CORNERS):
        levels = harmonics(spec_dir / "lochain" / corner / "run.log")
        decibels = [20 * math.log10(level) for level in levels]
        axis.bar([position + (index - 1) * width for position in range(3)],
                 [level - FLOOR_DB for level in decibels], width, bottom=FLOOR_DB,
                 color=COLOURS[corner], label=corner)
    axis.set_xticks(range(3), ["20 GHz", "40 GHz", "60 GHz"])
    axis.set_ylabel("level at lo_p (dBV peak)")
    axis.set_title("LO port harmonics, single-ended (extracted LO core)", fontsize=10)
    axis.set_ylim(FLOOR_DB, 0)
    axis.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def read_csv(path, columns):
    with open(path, newline="") as handle:
        records = list(csv.DictReader(handle))
    if not records:
        raise DataError(f"{path}: no data")
    try:
        return [[float(record[column]) for record in records] for column in columns]
    except (KeyError, TypeError, ValueError) as error:
        raise DataError(f"{path}: unreadable column: {error}") from error


def conversion_gain_plot(spec_dir, out):
    figure, (if_axis, rf_axis) = plt.subplots(1, 2, figsize=(8, 3.5))
    for corner in CORNERS:
        folder = spec_dir / "model" / corner
        frequency, gain = read_csv(folder / "channel_gain.csv", ["if_hz", "gain_db"])
        if_axis.semilogx(frequency, gain, color=COLOURS[corner], label=corner)
        frequency, gain = read_csv(folder / "conversion_gain_rf.csv", ["rf_hz", "gain_db"])
        rf_axis.plot([value / 1e9 for value in frequency], gain, color=COLOURS[corner])
    for axis in (if_axis, rf_axis):
        axis.axhline(20, color="grey", linewidth=0.5, linestyle="--")
        axis.set_ylabel("channel gain (dB)")
        axis.grid(True, linewidth=0.3)
    if_axis.axvspan(1e5, 2e7, color="grey", alpha=0.1)
    if_axis.set_xlabel("IF frequency (Hz)")
    if_axis.set_title("against IF, LO at 60 GHz (model)", fontsize=10)
    if_axis.legend(fontsize=8)
    rf_axis.set_xlabel("RF frequency (GHz)")
    rf_axis.set_title("against RF, 20 MHz IF (model, LNA shape)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def compression_plot(spec_dir, out):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        power, _, gain = read_csv(spec_dir / "model" / corner / "compression.csv",
                                  ["rf_dbm", "if_out_v_peak", "gain_db"])
        axis.plot(power, gain, marker="o", markersize=3, color=COLOURS[corner], label=corner)
    axis.axvline(-27, color="grey", linewidth=0.5, linestyle="--")
    axis.set_xlabel("input power at rf_in (dBm)")
    axis.set_ylabel("channel gain at 20 MHz (dB)")
    axis.set_title("Compression (model)", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


# noise estimate

BOLTZMANN = 1.380649e-23


def log_figure(log, name):
    found = re.findall(rf"^{name} = (\S+)$", Path(log).read_text(), re.M)
    if len(found) != 1:
        raise DataError(f"{log}: {len(found)} lines of {name}")
    try:
        return float(found[0])
    except ValueError as error:
        raise DataError(f"{log}: {name} is not a number: {found[0]!r}") from error


def channel_noise_figure(lna_nf_db, ota_noise_nv, closed_loop_gain, mixer_gain_db, temp_c, source_ohm=50.0):
    """Noise figure of the channel, double and single sideband, in dB.

    The OTA's input noise is referred to the mixer output through the capacitive feedback
    (1 + Cf / Cin) and from there to the available source voltage through the mixer-output
    gain. The source and the LNA are converted from both sidebands."""
    if min(ota_noise_nv, closed_loop_gain) <= 0:
        raise DataError("noise and gain must be positive")
    lna = 10 ** (lna_nf_db / 10)
    source = math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * source_ohm) / 2
    at_mixer = ota_noise_nv * 1e-9 * (1 + 1 / closed_loop_gain)
    referred = (at_mixer / 10 ** (mixer_gain_db / 20) / source) ** 2
    double = lna + referred / 2
    return 10 * math.log10(double), 10 * math.log10(2 * double)


def noise_lines(spec_dir, noise_dir, values):
    temps = {"tt": 27, "slow_cold": -20, "fast_hot": 85}
    mixer_gain = {where: value for where, value in values["cg_mixer"]}
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - LNA NF (dB)",
        "     - OTA input noise at 1 MHz (nV/rtHz)",
        "     - mixer-output gain (dB)",
        "     - channel NF, DSB (dB)",
        "     - channel NF, SSB (dB)",
    ]
    for corner in CORNERS:
        lna = log_figure(spec_dir / "lna" / corner / "run.log", "nf_db")
        ota = log_figure(noise_dir / "ifamp_noise" / corner / "run.log", "noise_nv")
        params = Path(spec_dir / "model" / corner / "model_params.spice").read_text()
        found = re.findall(r"^\.param if_gain=(\S+)$", params, re.M)
        if len(found) != 1:
            raise DataError(f"{corner}: no if_gain in the model's parameters")
        double, single = channel_noise_figure(lna, ota, float(found[0]), mixer_gain[corner], temps[corner])
        lines += [f"   * - {corner}", f"     - {lna:.1f}", f"     - {ota:.1f}", f"     - {mixer_gain[corner]:.1f}",
                  f"     - {double:.1f}", f"     - {single:.1f}"]
    return lines


def layout_picture(gds_files, out, width=1400, height=900):
    """Tripler above lo_amp in the kit's layer colours, from the GDS that `make layout` writes."""
    import klayout.db as db
    import klayout.lay as lay

    # Both files hold the kit's npn13G2 and generated cells of the same names and contents.
    layout = db.Layout()
    for path in gds_files:
        if not Path(path).exists():
            raise DataError(f"no layout {path}: run make layout")
        layout.read(str(path))
    top = layout.create_cell("lo_core")
    y = 0.0
    for path in gds_files:
        cell = layout.cell(Path(path).stem)
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(-box.left, y - box.top)))
        y -= box.height() + 10.0

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/sustrio.toml")
    parser.add_argument("--run", default="build/signoff/sustrio", help="the folder of a signoff run")
    parser.add_argument("--noise-run", default="build/datasheet/noise",
                        help="the folder of a signoff sim of the ifamp_noise bench, which has no row")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--gds", nargs="+", default=["build/layout/tripler.gds", "build/layout/lo_amp.gds"],
                        help="the drawn cells, top to bottom")
    args = parser.parse_args()

    spec_dir = Path(args.run) / "spec"
    report = Path(args.run) / "report.json"
    if not report.exists():
        raise DataError(f"no signoff run in {args.run}")
    run_date = datetime.date.fromtimestamp(report.stat().st_mtime).isoformat()
    doc = Path(args.doc)

    figure_table(args.config, spec_dir, doc / "datasheet_figures.rst", run_date, Path(args.noise_run) / "spec")
    loop_gain_plot(spec_dir, doc / "ifamp_loop_gain.png")
    harmonics_plot(spec_dir, doc / "lo_harmonics.png")
    conversion_gain_plot(spec_dir, doc / "conversion_gain.png")
    compression_plot(spec_dir, doc / "compression.png")
    layout_picture(args.gds, doc / "lo_core.png")


if __name__ == "__main__":
    try:
        main()
    except (DataError, OSError) as error:
        sys.exit(f"datasheet: {error}")
