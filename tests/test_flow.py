import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


# router and KLayout reports

def test_route_drc_entries():
    assert flow.count_route_drc((CASES / "flow_route_drc.rpt").read_text()) == 2
    assert flow.count_route_drc("") == 0


def test_route_drc_with_unknown_text_fails():
    with pytest.raises(flow.FlowError):
        flow.count_route_drc("[ERROR DRT-0000] report cut short\n")


def test_lyrdb_counts_by_category_and_instance():
    assert flow.count_lyrdb((CASES / "flow_drc.lyrdb").read_text()) == {"M1.b": 4, "M2.j/k": 1}


@pytest.mark.parametrize("change", [
    lambda text: text[: len(text) // 2],
    lambda text: text.replace("<items>", "<things>").replace("</items>", "</things>"),
    lambda text: text.replace("<category>'M2.j/k'</category>", ""),
    lambda text: text.replace("<multiplicity>3</multiplicity>", "<multiplicity>three</multiplicity>"),
    lambda text: "",
])
def test_broken_lyrdb_fails(change):
    with pytest.raises(flow.FlowError):
        flow.count_lyrdb(change((CASES / "flow_drc.lyrdb").read_text()))


def test_density_findings_apart():
    plain = flow.count_lyrdb((CASES / "flow_drc.lyrdb").read_text())
    assert flow.split_density(plain, dict(plain, **{"M3.j/k": 1, "AFil.g/g1": 1})) == (5, 2)
    assert flow.split_density({}, {}) == (0, 0)


@pytest.mark.parametrize("density", [
    {"M1.b": 4},
    {"M1.b": 3, "M2.j/k": 1, "M3.j/k": 1},
    {"M1.b": 4, "M2.j/k": 2},
])
def test_runs_that_differ_outside_density_fail(density):
    with pytest.raises(flow.FlowError):
        flow.split_density({"M1.b": 4, "M2.j/k": 1}, density)


def test_antenna_counts():
    clean = "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"
    assert flow.count_antenna(clean) == 0
    assert flow.count_antenna(clean.replace("0 net", "2 net").replace("0 pin", "3 pin")) == 2


@pytest.mark.parametrize("text", [
    "",
    "[INFO ANT-0002] Found 0 net violations.\n",
    "[INFO ANT-0002] Found 1 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n",
])
def test_broken_antenna_log_fails(text):
    with pytest.raises(flow.FlowError):
        flow.count_antenna(text)


# timing

def test_timing_log():
    setup, hold, electrical = flow.parse_timing((CASES / "flow_timing.log").read_text())
    assert setup == pytest.approx(14.9913)
    assert hold == pytest.approx(0.4316)
    assert electrical == 2


def test_timing_lines_in_either_order():
    text = (CASES / "flow_timing.log").read_text()
    swapped = text.replace("worst slack max 14.9913\nworst slack min 0.4316", "worst slack min -0.2500\nworst slack max 3.0000")
    setup, hold, _ = flow.parse_timing(swapped)
    assert (setup, hold) == (3.0, -0.25)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("worst slack min 0.4316\n", ""),
    lambda text: text.replace("worst slack max 14.9913", "worst slack max INF"),
    lambda text: text.replace("worst slack max 14.9913", "worst slack max 1e+30"),
    lambda text: text.replace("worst slack max 14.9913", "worst slack max 14.99 ns"),
    lambda text: text + "worst slack min 0.1000\n",
    lambda text: text.replace("== end check_setup", "Warning: There are 2 unconstrained endpoints.\n== end check_setup"),
    lambda text: text.replace("== electrical\n", ""),
])
def test_broken_timing_log_fails(change):
    with pytest.raises(flow.FlowError):
        flow.parse_timing(change((CASES / "flow_timing.log").read_text()))


def test_worst_corner_in_both_orders():
    assert flow.worst_corner({"slow": 0.43, "fast": 0.18}) == (0.18, "fast")
    assert flow.worst_corner({"slow": -0.02, "fast": 0.18}) == (-0.02, "slow")
    with pytest.raises(flow.FlowError):
        flow.worst_corner({})


# seal frame for the kit's fill

LAYOUT = """
import pya
layout = pya.Layout()
top = layout.create_cell("block")
top.shapes(layout.layer(8, 0)).insert(pya.Box(0, 0, 10000, 8000))
if seal == "yes":
    top.shapes(layout.layer(39, 0)).insert(pya.Box(0, 0, 1000, 1000))
layout.write(out_gds)
"""

AREAS = """
import pya
layout = pya.Layout()
layout.read(in_gds)
top = layout.top_cell()
for layer in (8, 39):
    index = layout.find_layer(layer, 0)
    area = 0 if index is None else pya.Region(top.begin_shapes_rec(index)).area()
    print(f"{layer} {area * layout.dbu ** 2:.2f}")
"""


def klayout(script, **variables):
    command = ["klayout", "-b", "-r", str(script)]
    for name, value in variables.items():
        command += ["-rd", f"{name}={value}"]
    return subprocess.run(command, capture_output=True, text=True)


def areas(folder, gds):
    (folder / "areas.py").write_text(AREAS)
    result = klayout(folder / "areas.py", in_gds=gds)
    assert result.returncode == 0, result.stderr
    return dict(line.split() for line in result.stdout.splitlines())


def test_seal_frame_drawn_and_erased(tmp_path):
    (tmp_path / "layout.py").write_text(LAYOUT)
    assert klayout(tmp_path / "layout.py", seal="no", out_gds=tmp_path / "block.gds").returncode == 0
    frame = ROOT / "flow" / "seal_frame.py"
    assert klayout(frame, action="draw", in_gds=tmp_path / "block.gds", out_gds=tmp_path / "framed.gds").returncode == 0
    assert areas(tmp_path, tmp_path / "framed.gds") == {"8": "80.00", "39": "88.00"}
    assert klayout(frame, action="erase", in_gds=tmp_path / "framed.gds", out_gds=tmp_path / "erased.gds").returncode == 0
    assert areas(tmp_path, tmp_path / "erased.gds") == {"8": "80.00", "39": "0.00"}


def test_seal_frame_refuses_a_sealed_layout(tmp_path):
    (tmp_path / "layout.py").write_text(LAYOUT)
    assert klayout(tmp_path / "layout.py", seal="yes", out_gds=tmp_path / "sealed.gds").returncode == 0
    frame = ROOT / "flow" / "seal_frame.py"
    assert klayout(frame, action="draw", in_gds=tmp_path / "sealed.gds", out_gds=tmp_path / "framed.gds").returncode != 0
    assert klayout(frame, action="frame", in_gds=tmp_path / "sealed.gds", out_gds=tmp_path / "framed.gds").returncode != 0
