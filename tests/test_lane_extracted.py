import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lane  # noqa: E402

CASES = ROOT / "tests" / "cases"

FLAT = """* tx_zinv, extracted by Magic
.subckt tx_zinv a y vdd vss
X0 y a vss vss sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X1 y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u pre_layout=0
Cw0 a vss 1.1e-16
.ends tx_zinv
"""


def test_flat_cell_with_wiring_counts():
    assert lane.extracted_blocks((CASES / "netlist_extracted.spice").read_text()) == 1


def test_schematics_count_nothing():
    assert lane.extracted_blocks((CASES / "netlist_schematic.spice").read_text()) == 0
    leaves = "\n".join(path.read_text() for path in sorted((ROOT / "build" / "xschem").glob("*.spice")))
    assert lane.extracted_blocks(leaves) == 0


def test_each_extracted_cell_counts_once():
    text = (CASES / "netlist_extracted.spice").read_text()
    assert lane.extracted_blocks(text + FLAT) == 2
    assert lane.extracted_blocks(text + FLAT + FLAT) == 2


def test_flat_cell_without_wiring_does_not_count():
    assert lane.extracted_blocks(FLAT.replace("Cw0 a vss 1.1e-16\n", "")) == 0


def test_capacitors_in_a_cell_that_calls_defined_cells_do_not_count():
    text = FLAT + ".subckt pair a y vdd vss\nx1 a m vdd vss tx_zinv\nx2 m y vdd vss tx_zinv\nC1 m vss 1f\n.ends\n"
    assert lane.extracted_blocks(text) == 1


def test_empty_netlist_counts_nothing():
    assert lane.extracted_blocks("") == 0
