import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import blocks_decks as decks  # noqa: E402
from model import ffe  # noqa: E402

ONE_INPUT = ("in pad zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd vss").split()
SPLIT = ("up_base up0 up1 up2 up3 up4 down_base down0 down1 down2 down3 down4 pad vdd vss").split()


def evaluate(expression, code):
    """An ngspice bit expression in Python, with v(code) at the given code."""
    text = expression.replace("v(code)", str(code))
    return eval(text, {"floor": math.floor, "u": lambda x: 1.0 if x > 0 else 0.0})


def test_swept_gates_give_every_code_its_slice_bits():
    for code in range(64):
        bits = [evaluate(decks.bit_expression(i), code) for i in range(7)]
        assert bits == list(ffe.slice_bits(code)), code


def test_one_input_leg_takes_codes_on_its_pins():
    nets = decks.leg_nets(ONE_INPUT, "g", "padp", zpu=0b10110, zpd=0b00001)
    assert nets[:2] == ["g", "padp"]
    assert nets[2:7] == ["0", "vdd", "vdd", "0", "vdd"]
    assert nets[7:12] == ["vdd", "0", "0", "0", "0"]
    assert nets[12:] == ["vdd", "0"]


def test_split_leg_holds_disabled_switches_off():
    nets = dict(zip(SPLIT, decks.leg_nets(SPLIT, "g", "padn", zpu=0b00011, zpd=0b10000)))
    assert nets["up_base"] == nets["down_base"] == "g"
    # an enabled pull-up follows the data, a disabled one sits at vdd (pmos off)
    assert [nets[f"up{b}"] for b in range(5)] == ["g", "g", "vdd", "vdd", "vdd"]
    # an enabled pull-down follows the data, a disabled one sits at ground (nmos off)
    assert [nets[f"down{b}"] for b in range(5)] == ["0", "0", "0", "0", "g"]
    assert nets["pad"] == "padn"


def test_unknown_leg_port_fails():
    with pytest.raises(ValueError, match="enable"):
        decks.leg_nets(ONE_INPUT + ["enable"], "g", "padp", 0, 0)


def test_segment_legs_of_the_lane():
    legs = decks.segment_legs(decks.segment_text(ROOT))
    assert set(legs) == set(decks.SEGMENT.values())
    assert legs["tx_seg_t"][1] == 2
    assert all(cell.startswith("tx_leg") for cell, _ in legs.values())


def test_segment_legs_refuses_a_segment_without_legs():
    text = decks.segment_text(ROOT)
    text = re.sub(r"^(X\S+ .*) padp (.*)$", r"\1 padq \2", text, flags=re.M)
    with pytest.raises(ValueError, match="no legs"):
        decks.segment_legs(text)


def test_subckt_ports_and_has_cell():
    text = ".subckt tx_leg in pad\n+ vdd vss\nM1 a b c d nmos\n.ends\n"
    assert decks.subckt_ports(text, "tx_leg") == ["in", "pad", "vdd", "vss"]
    assert decks.has_cell(text, "tx_leg") and not decks.has_cell(text, "tx_ladder")
    with pytest.raises(ValueError):
        decks.subckt_ports(text, "tx_leg2")


def test_pulse_records_do_not_overlap():
    # each slice's record ends before the next slice's window opens
    ui = decks.UI
    for k in range(len(ffe.SLICE_NAMES) - 1):
        assert decks.launch_time(k + 1) - decks.launch_time(k) >= 4 * ui - 1e-15
    assert decks.pulse_stop() >= decks.launch_time(6) + 4.5 * ui


def test_binary_expression_counts_every_tap_sel():
    for code in range(256):
        bits = [evaluate(decks.binary_expression(b), code) for b in range(8)]
        assert sum(int(bit) << b for b, bit in enumerate(bits)) == code


def test_instance_follows_the_cells_port_order():
    line = decks.instance("x1", "tx_ladder", ["tap", "vss", "cal_en"],
                          {"cal_en": "en", "tap": "t", "vss": "0"})
    assert line == "x1 t 0 en tx_ladder"
    with pytest.raises(ValueError, match="tap_sel8"):
        decks.instance("x1", "tx_ladder", ["tap", "tap_sel8"], {"tap": "t"})


def test_replica_deck_follows_the_cells_ports_and_needs_the_cell():
    with pytest.raises(ValueError, match="tx_replica"):
        decks.replica_deck(1.2, ".subckt tx_leg8 a b\n.ends\n")
    drawn = ".subckt tx_replica vdd vss zq rpu cal_en " + " ".join(
        [f"zpd{b}" for b in range(5)] + [f"zpu{b}" for b in range(5)]) + "\n.ends\n"
    deck = decks.replica_deck(1.2, drawn)
    line = next(l for l in deck.splitlines() if l.startswith("xreplica"))
    assert line.split()[1:6] == ["vdd", "0", "zq", "rpu", "cal_en"]


def test_decode_codes_drive_every_select_line():
    codes = decks.DECODE_CODES
    assert {code & 7 for code in codes} == set(range(8))
    for bit in range(3, 8):
        assert {code >> bit & 1 for code in codes} == {0, 1}
    assert any(code % 64 == decks.HALF_TAP for code in codes)


def test_tap_node_of_each_code():
    assert decks.tap_node(0) == "g0_0"
    assert decks.tap_node(73) == "g1_9"
    assert decks.tap_node(254) == "g3_62"
    assert decks.tap_node(127) == decks.tap_node(255) == "mid"
    with pytest.raises(ValueError):
        decks.tap_node(256)


def test_ladder_deck_holds_each_code_a_strobe_period():
    ports = " ".join([f"tap_sel{b}" for b in range(8)] + ["cal_en", "tap", "vdd", "vss"])
    deck = decks.ladder_deck(1.2, f".subckt tx_ladder {ports}\n.ends\n")
    assert decks.DECODE_HOLD >= 64e-9
    assert deck.count('echo "tap_') == 253
    # tap_sel7 goes high only for the third, fourth and last code
    line = next(l for l in deck.splitlines() if l.startswith("vsel7 "))
    assert "1.280000e-07 0.0 1.280400e-07 1.2" in line


def test_comparator_deck_runs_every_case_and_refuses_unknown_source():
    cells = (".subckt tx_swap a b swap outp outn vdd vss\n.ends\n"
             ".subckt tx_cmp inp inn clk out vdd vss\n.ends\n")
    cases = [("0_straight", 0.3, False, "pad"), ("0_swapped", 0.3, True, "pad"),
             ("1_straight", 0.6, False, "replica")]
    deck = decks.comparator_deck(1.2, cells, cases, 18.9e3, 98.0)
    assert deck.count("\ntran ") == 6
    assert "comparator_0_swapped_high.dat" in deck and "comparator_1_straight_low.dat" in deck
    assert "alterparam r_node = 98" in deck and "alterparam swapped = 1" in deck
    assert "alterparam prior = -1" in deck and "alterparam prior = 1" in deck
    assert "rtap tapsrc tap 18900" in deck
    with pytest.raises(ValueError, match="source"):
        decks.comparator_deck(1.2, cells, [("x", 0.3, False, "ladder")], 18.9e3, 98.0)


def test_comparator_search_tolerance_is_well_below_its_toggle():
    # 3 vdd/4 at the fast corner's 1.26 V is the highest node the search meets
    assert decks.SEARCH_RELTOL * 0.75 * 1.26 < decks.OVERDRIVE / 5


def test_comparator_deck_reruns_only_the_searches_asked_with_other_numerics():
    cells = (".subckt tx_swap a b swap outp outn vdd vss\n.ends\n"
             ".subckt tx_cmp inp inn clk out vdd vss\n.ends\n")
    cases = [("0_straight", 0.3, False, "pad"), ("1_swapped", 0.6, True, "replica")]
    first = decks.comparator_deck(1.2, cells, cases, 18.9e3, 98.0)
    assert ".options method=trap reltol=0.0001" in first and first.count(" 0 2e-10\n") == 4
    again = decks.comparator_deck(1.2, cells, cases, 18.9e3, 98.0, method="gear",
                                  max_step=50e-12, only=["1_swapped_high"])
    assert ".options method=gear reltol=0.0001" in again
    assert again.count("\ntran ") == 1 and " 0 5e-11\n" in again
    assert "comparator_1_swapped_high.dat" in again
    assert "comparator_0_straight_low.dat" not in again
