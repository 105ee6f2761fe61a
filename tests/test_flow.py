import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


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
