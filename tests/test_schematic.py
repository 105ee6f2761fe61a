import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import schematic  # noqa: E402


def test_junctions_of_odd_and_even_finger_counts():
    area, drain, perimeter, drain_perimeter = schematic.junctions(2.0, 1)
    assert area == pytest.approx(2.0 * 0.34)
    assert drain == area
    assert perimeter == pytest.approx(2 * (2.0 + 0.34))
    source, drain, source_perimeter, drain_perimeter = schematic.junctions(8.0, 4)
    assert source == pytest.approx(2.0 * (2 * 0.34 + 0.38))
    assert drain == pytest.approx(2.0 * 0.38 / 2 * 4)
    assert drain_perimeter == pytest.approx((2.0 + 0.38) * 4)
    with pytest.raises(schematic.SchematicError):
        schematic.junctions(1.0, 0)


def test_labels_sit_on_the_pins_of_each_symbol():
    sheet = schematic.Sheet("probe", [("inout", "a")])
    sheet.mos("sg13_lv_pmos", "M1", "drain", "gate", "source", "body", 2, 0.13, 1, "probe")
    labels = [line for line in sheet.lines if line.startswith("C {lab_pin.sym}")]
    assert "C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=source}" in labels
    assert "C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}" in labels
    assert "C {lab_pin.sym} 20 30 0 1 {name=l3 lab=drain}" in labels
    assert "C {lab_pin.sym} 20 0 0 1 {name=l4 lab=body}" in labels


def test_bad_tables_are_refused():
    sheet = schematic.Sheet("probe", [("inout", "a")])
    sheet.cmim("C1", "a", "b", 10, 10, "probe")
    with pytest.raises(schematic.SchematicError):
        sheet.cmim("C1", "a", "b", 10, 10, "placed twice")
    with pytest.raises(schematic.SchematicError):
        sheet.resistor("rpoly", "R1", "a", "b", 1, 1, "no such resistor")
    with pytest.raises(schematic.SchematicError):
        sheet.npn("Q1", "c", "b", "e", 1, "")


def test_xschem_netlists_a_written_sheet(tmp_path):
    table = tmp_path / "probe.py"
    table.write_text((ROOT / "tests" / "cases" / "probe_table.py").read_text())
    assert schematic.main([str(table), str(tmp_path)]) == 0
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem/xschemrc"
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl",
                    f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}",
                    "-o", str(tmp_path), "-N", "probe.spice", str(tmp_path / "probe.sch")],
                   check=True, capture_output=True, env={**os.environ, "HOME": str(home)})
    lines = (tmp_path / "probe.spice").read_text().splitlines()
    assert "**.subckt probe out vcc gnd bias" in lines
    assert "XQ1 out bias gnd gnd npn13G2 Nx=2" in lines
    assert "XR1 vcc out gnd rppd w=1e-6 l=4e-6 m=1 b=0" in lines
    assert "XL1 vcc out coil l=60p f0=60e9" in lines


def test_a_table_that_draws_another_cell_fails(tmp_path):
    table = tmp_path / "other.py"
    table.write_text((ROOT / "tests" / "cases" / "probe_table.py").read_text())
    assert schematic.main([str(table), str(tmp_path)]) == 1
