import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lane  # noqa: E402

FLOP = dict(launch_rise_ps=600.0, launch_fall_ps=650.0, d_rise_ps=80.0, d_fall_ps=70.0)
ORDER = (["ck0", "ck90", "ck180", "ck270", "ck312"] + [f"d{i}" for i in range(56)]
         + [f"zpu{b}" for b in range(5)] + [f"zpd{b}" for b in range(5)]
         + ["cal_en", "cal_sel0", "cal_sel1"] + [f"tap_sel{b}" for b in range(8)]
         + ["cmp_swap", "cmp_clk", "cmp_out", "zq", "padp", "padn", "vdd", "vss"])


def joined(text):
    return re.sub(r"\n\+", " ", text).splitlines()


def top_ports():
    for line in joined((ROOT / "spice" / "tx_top.sp").read_text()):
        words = line.split()
        if words[:2] == [".subckt", "tx_top"]:
            return words[2:]
    raise AssertionError("no .subckt tx_top in spice/tx_top.sp")


def top_instances(deck):
    return [line.split()[1:-1] for line in joined(deck)
            if line.split() and line.split()[0][0] in "xX" and line.split()[-1].lower() == "tx_top"]


def lane_decks():
    words = [(0x0123456789ABCD * (k + 1)) & ((1 << 56) - 1) for k in range(4)]
    return {
        "transistor": lane.transistor_deck(words, FLOP, 20e-9, 1.2),
        "transistor_default": lane.transistor_deck(words, FLOP, 20e-9, 1.2, solver="default"),
        "flop": lane.flop_deck(20e-9, 1.2),
        "slice": lane.slice_deck(20e-9, 1.2),
        "behavioural": lane.behavioural_deck([0, 21, 42, 63] * 4, 1.6e-9, 20e-9, 1.2),
    }


def test_tx_top_keeps_its_port_order():
    assert top_ports() == ORDER


@pytest.mark.parametrize("name", list(lane_decks()))
def test_every_tx_top_instance_has_a_net_for_each_port(name):
    deck = lane_decks()[name]
    for nets in top_instances(deck):
        assert len(nets) == len(top_ports())


def test_the_transistor_lane_holds_calibration_in_mission_mode():
    deck = lane_decks()["transistor"]
    (nets,) = top_instances(deck)
    port = dict(zip(top_ports(), nets))
    lines = deck.splitlines()
    for name in ["cal_en", "cal_sel0", "cal_sel1", "cmp_swap", "cmp_clk"] + [f"tap_sel{b}" for b in range(8)]:
        assert port[name] == "0"
    assert f"rzq {port['zq']} vdd 196.9" in lines
    assert port["cmp_out"] == "cmp_out" and port["padp"] == "padp" and port["vss"] == "0"


def test_a_missing_net_is_caught():
    deck = lane_decks()["transistor"].replace(" cmp_out zq ", " zq ")
    (nets,) = top_instances(deck)
    assert len(nets) == len(top_ports()) - 1


def test_lane_decks_take_the_segment_from_the_netlist():
    words = [0] * 4
    given = (ROOT / "tests" / "cases" / "netlist_extracted.spice").read_text()
    for deck in (lane.transistor_deck(words, FLOP, 20e-9, 1.2, cells_text=given),
                 lane.slice_deck(20e-9, 1.2, cells_text=given)):
        assert ".include $ROOT/spice/tx_seg_t.sp" not in deck
        assert ".include $ROOT/spice/tx_seg_b.sp" in deck
    assert ".include $ROOT/spice/tx_seg_t.sp" in lane.slice_deck(20e-9, 1.2, cells_text="")
