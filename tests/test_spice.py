import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402

LVS_NETLIST = """** sch_path: leg.sch
.subckt leg in pad vdd vss
*.PININFO in:I pad:B vdd:B vss:B
MM1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
MM2 mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
RR1 mid pad expr_eng( ( 70.0e-6 / 1e-6 + 260.0 * 2e-6 / 1e-6 ) / 1
+ ) $SUB=vss $[rppd] w=1e-6 l=2e-6 b=0 m=1
XC1 pad vss cparasitic C=5f
.ends
"""


def test_kit_calls_rewrites_devices():
    text = spice.kit_calls(LVS_NETLIST)
    assert "XMM1 mid in vdd vdd sg13_lv_pmos w=2u" in text
    assert "XMM2 mid in vss vss sg13_lv_nmos w=1u" in text
    assert "XRR1 mid pad vss rppd w=1e-6 l=2e-6 b=0 m=1" in text
    assert "XC1 pad vss cparasitic C=5f" in text
    assert "$SUB" not in text and "\n+" not in text


def test_corner_header_moves_with_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    slow = spice.header_text("slow")
    fast = spice.header_text("fast")
    assert "mos_ss" in slow and "res_wcs" in slow and ".temp 125" in slow
    assert "mos_ff" in fast and "cap_bcs" in fast and ".temp -40" in fast
    assert ".param vdd=1.14" in slow and ".param vdd=1.26" in fast


def test_run_reads_figures(tmp_path):
    deck = "* figures\nv1 a 0 1.5\nr1 a 0 3\n.control\nop\necho \"current_ma = 500\"\n.endc\n.end\n"
    figures = spice.run(deck, tmp_path, "figures")
    assert figures == {"current_ma": 500.0}


def test_run_fails_on_broken_deck(tmp_path):
    deck = "* broken\nv1 a 0 1\nr1 a b\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "broken")


def test_run_fails_on_failed_measure(tmp_path):
    deck = ("* failed measure\nv1 a 0 1\nr1 a 0 1\nc1 a 0 1p\n.control\ntran 1n 10n\n"
            "meas tran x find v(missing) at=5n\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "measure")
