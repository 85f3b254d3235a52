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
import spice  # noqa: E402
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


CALIBRATION_PORTS = (["cal_en", "cal_sel0", "cal_sel1"] + [f"tap_sel{b}" for b in range(8)]
                     + ["cmp_swap", "cmp_clk", "cmp_out", "zq"])


def top_text(ports):
    lines = [".subckt tx_top " + " ".join(ports[:5])]
    lines += ["+ " + " ".join(ports[k:k + 12]) for k in range(5, len(ports), 12)]
    lines += [f"x{k} zq vdd vss {cell}" for k, cell in enumerate(decks.IDLE_IN_PULSES)]
    return "\n".join(lines + [".ends tx_top", ""])


def top_line(deck):
    words = []
    for line in deck.splitlines():
        if line.startswith("xtop "):
            words = line.split()
    assert words and words[-1] == "tx_top"
    return words[1:-1]


def test_pulse_records_leave_room_for_a_late_slice():
    # 6 UI apart, so a record of 1 UI before launch and 5.5 after holds a slice
    # more than a UI late without the next slice's pulse
    ui = decks.UI
    for k in range(len(ffe.SLICE_NAMES) - 1):
        assert decks.launch_time(k + 1) - decks.launch_time(k) >= 6 * ui - 1e-15
    assert decks.pulse_stop() >= decks.launch_time(6) + 5.5 * ui


def test_launch_counts_the_pipeline_from_the_clock_pins():
    # B0 at symbol 0 of the second word, captured on the second ck312 edge (3.6 ns):
    # 5 UI to its window 0, plus half the 40 ps pin edge
    assert decks.launch_time(0) == pytest.approx(0.4e-9 + 13 * 400e-12 + 20e-12, abs=1e-15)
    # B1 at symbol 6 of that word
    assert decks.launch_time(1) == pytest.approx(0.4e-9 + 19 * 400e-12 + 20e-12, abs=1e-15)
    assert decks.launch_time(6) - decks.launch_time(0) == pytest.approx(36 * 400e-12, abs=1e-15)


def test_pulse_words_send_one_symbol_of_each_slice_on_its_own_d_pin():
    words = decks.pulse_words()
    assert sum(bin(word).count("1") for word in words) == len(ffe.SLICE_NAMES)
    for k, name in enumerate(ffe.SLICE_NAMES):
        symbol = decks.pulse_symbol(k)
        # the slice's d bit is the one that its code adds to the code below it
        codes = [0] * (8 * len(words))
        below = list(codes)
        codes[symbol] = 2 ** k if k < 4 else 16 * (k - 3)
        below[symbol] = 0 if k < 5 else 16 * (k - 4)
        own = [a ^ b for a, b in zip(ffe.slice_words(codes), ffe.slice_words(below))]
        assert [word & mask for word, mask in zip(words, own)] == own, name
    # the first word carries no pulse
    assert words[0] == 0 and words[1] == 1 << 0 | 1 << 14


def test_d_sources_change_each_word_half_a_cycle_after_its_launch_edge():
    lines = decks.d_sources(decks.pulse_words(), 1.2)
    source = {line.split()[0]: line for line in lines}
    # d0 (B0, symbol 0 of word 1) is high for that word alone, from half a cycle after
    # the first edge, and so is d14 (B1, symbol 6 of word 1)
    for pin in ("vd0", "vd14"):
        assert source[pin].endswith("pwl(0.000000e+00 0.0 2.000000e-09 0.0 2.040000e-09 1.2 "
                                    "5.200000e-09 1.2 5.240000e-09 0.0)")
    assert source["vd4"].endswith("pwl(0.000000e+00 0.0)")
    assert "rd55 dsrc55 d55 1000" in lines


def test_pulse_deck_drives_tx_top_by_port_name():
    ports = decks.subckt_ports((ROOT / "spice" / "tx_top.sp").read_text(), "tx_top")
    deck = decks.pulse_deck(15, 15, 1.2, (ROOT / "spice" / "tx_top.sp").read_text())
    nets = dict(zip(ports, top_line(deck)))
    assert len(nets) == len(ports)
    assert all(nets[f"d{i}"] == f"d{i}" for i in range(56))
    assert nets["ck312"] == "ck312" and nets["ck90"] == "ck90"
    assert nets["vss"] == "0" and nets["padn"] == "padn"
    assert "vck312 ck312_src 0 pulse(0 1.2 4.000000e-10 4.000e-11 4.000e-11 " \
           "1.560000e-09 3.200000e-09)" in deck
    assert "vck90 ck90_src 0 pulse(0 1.2 8.000000e-10 " in deck
    assert nets["cal_en"] == "0" and nets["zq"] == "zq"


def test_pulse_deck_holds_the_calibration_pins_of_tx_top():
    ports = (["ck0", "ck90", "ck180", "ck270", "ck312"] + [f"d{i}" for i in range(56)]
             + [f"zpu{b}" for b in range(5)] + [f"zpd{b}" for b in range(5)]
             + CALIBRATION_PORTS + ["padp", "padn", "vdd", "vss"])
    deck = decks.pulse_deck(15, 15, 1.2, top_text(ports))
    nets = dict(zip(ports, top_line(deck)))
    assert all(nets[port] == "0" for port in CALIBRATION_PORTS[:13])
    assert nets["cmp_out"] == "cmp_out" and nets["zq"] == "zq"
    assert "rzq vdd zq 196.9" in deck.splitlines()
    assert nets["zpd4"] == "zpd4" and nets["padp"] == "padp" and nets["vss"] == "0"

    # the same ports in another order follow the subcircuit
    shuffled = ports[::-1]
    nets = dict(zip(shuffled, top_line(decks.pulse_deck(15, 15, 1.2, top_text(shuffled)))))
    assert nets["cal_sel1"] == "0" and nets["d55"] == "d55" and nets["vdd"] == "vdd"


def test_pulse_deck_leaves_out_the_idle_calibration_cells_and_keeps_the_mux():
    deck = decks.pulse_deck(15, 15, 1.2, (ROOT / "spice" / "tx_top.sp").read_text())
    calls = [line.split()[-1] for line in deck.splitlines() if line[:1] in "xX" and line.split()]
    assert "tx_calmux" in calls and calls.count("tx_clkbuf") == 5
    assert not set(decks.IDLE_IN_PULSES) & set(calls)
    assert ".include $ROOT/spice/tx_top.sp" not in deck and ".subckt tx_top " in deck
    assert "xcalmux zq rpu padp padn cal_sel0 cal_sel1 node vdd vss tx_calmux" in deck
    assert "reltol=0.002" in deck


def test_without_calls_drops_only_the_named_cells_of_the_named_subcircuit():
    text = (".subckt top a b\nx1 a b tx_ladder\nx2 a\n+ b tx_cmp\nx3 a b tx_calmux\nc1 a 0 1f\n.ends\n"
            ".subckt other a\nx4 a tx_ladder\n.ends\n")
    kept = decks.without_calls(text, "top", ("tx_ladder", "tx_cmp"))
    assert "x1 " not in kept and "x2 " not in kept
    assert "x3 a b tx_calmux" in kept and "c1 a 0 1f" in kept and "x4 a tx_ladder" in kept
    with pytest.raises(ValueError, match="tx_swap"):
        decks.without_calls(text, "top", ("tx_ladder", "tx_swap"))
    with pytest.raises(ValueError, match="tx_ladder"):
        decks.without_calls(text, "missing", ("tx_ladder",))


FINGERS = """.subckt seg a b vdd vss
X0 a g vdd vdd sg13_lv_pmos ad=0.3p pd=2u as=0.5p ps=3u w=1.5u l=0.13u pre_layout=0
X1 vdd g a vdd sg13_lv_pmos ad=0.2p pd=1u as=0.4p ps=2.5u w=1.5u l=0.13u pre_layout=0
X2 a g vdd vdd sg13_lv_pmos ad=0.3p pd=2u as=0.5p ps=3u w=1.5u l=0.13u pre_layout=0 m=2
X3 a g vdd vdd sg13_lv_pmos ad=0.3p pd=2u as=0.5p ps=3u w=1u l=0.13u pre_layout=0
X4 b g vss vss sg13_lv_nmos w=1u l={lmin} ng=1 m=1
X5 b g vss vss sg13_lv_nmos w=1u l={lmin} ng=1 m=1
C0 a vss 1f
.ends
"""


def finger_calls(text):
    return [decks.transistor_call(line) for line in text.splitlines() if decks.transistor_call(line)]


def test_parallel_fingers_become_one_call_that_keeps_their_junctions():
    merged = decks.merge_parallel(FINGERS)
    calls = {call[0]: call for call in finger_calls(merged)}
    # X1 is X0 with drain and source swapped, so its ad and as swap too
    name, nets, model, params = calls["X0"]
    assert sorted(calls) == ["X0", "X3"] and nets == ["a", "g", "vdd", "vdd"]
    assert float(params["m"]) == 4
    assert decks.spice_number(params["ad"]) * 4 == pytest.approx((0.3 + 0.4 + 2 * 0.3) * 1e-12)
    assert decks.spice_number(params["as"]) * 4 == pytest.approx((0.5 + 0.2 + 2 * 0.5) * 1e-12)
    assert decks.spice_number(params["ps"]) * 4 == pytest.approx((3 + 1 + 2 * 3) * 1e-6)
    assert params["w"] == "1.5u" and params["pre_layout"] == "0"
    # another width stays apart, written as it came; expressions are left alone
    assert "X3 a g vdd vdd sg13_lv_pmos ad=0.3p pd=2u as=0.5p ps=3u w=1u l=0.13u pre_layout=0" in merged
    assert "X4 b g vss vss sg13_lv_nmos w=1u l={lmin} ng=1 m=1" in merged
    assert "X5 b g vss vss sg13_lv_nmos w=1u l={lmin} ng=1 m=1" in merged
    assert "C0 a vss 1f" in merged and merged.index("X0") < merged.index("X3") < merged.index("C0")
    with pytest.raises(ValueError, match="ends"):
        decks.merge_parallel(".subckt seg a\nX0 a g vdd vdd sg13_lv_pmos w=1u l=0.13u\n")


FINGER_PAIR = """.subckt pair d g vdd
X0 d g vdd vdd sg13_lv_pmos ad=0.3p pd=2u as=0.5p ps=3u w=1.5u l=0.13u
X1 vdd g d vdd sg13_lv_pmos ad=0.2p pd=1u as=0.6p ps=3.5u w=1.5u l=0.13u
X2 d g vdd vdd sg13_lv_pmos ad=0.4p pd=2.5u as=0.5p ps=3u w=1.5u l=0.13u
.ends
"""


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_merged_fingers_draw_the_same_current_and_charge(tmp_path, corner):
    # three fingers with unequal junctions, one of them turned round, against their one call
    # the first copy conducts into 0 V, the second is off and charges through 20 kohm
    deck = ("* fingers\n.include header.spice\n.include cells.spice\nvdd vdd 0 1.2\nvg g 0 0.4\n"
            "vd d 0 0\nx1 d g vdd pair\nvs src 0 pulse(0 1.2 1n 50p 50p 1 2)\nrs src s 20k\n"
            "x2 s vdd vdd pair\n.control\nop\nlet idc = i(vd)\necho \"idc = $&idc\"\n"
            "tran 2p 1.6n\nmeas tran vmid find v(s) at=1.08n\n.endc\n.end\n")
    figures = {}
    for name, cells in (("split", FINGER_PAIR), ("merged", decks.merge_parallel(FINGER_PAIR))):
        folder = spice.prepare(tmp_path / name, corner=corner, cells=cells)
        figures[name] = spice.run(deck, folder, "fingers")
    assert figures["merged"]["idc"] == pytest.approx(figures["split"]["idc"], rel=1e-6)
    assert figures["merged"]["vmid"] == pytest.approx(figures["split"]["vmid"], rel=1e-5)
    assert 1e-4 < figures["split"]["idc"] and 0.05 < figures["split"]["vmid"] < 1.15


def test_pulse_deck_refuses_a_tx_top_it_cannot_drive():
    ports = (["ck0", "ck90", "ck180", "ck270", "ck312"] + [f"d{i}" for i in range(56)]
             + [f"zpu{b}" for b in range(5)] + [f"zpd{b}" for b in range(5)]
             + ["padp", "padn", "vdd", "vss"])
    with pytest.raises(ValueError, match="test_en"):
        decks.pulse_deck(15, 15, 1.2, top_text(ports + ["test_en"]))
    with pytest.raises(ValueError, match="d55"):
        decks.pulse_deck(15, 15, 1.2, top_text([p for p in ports if p != "d55"]))
    with pytest.raises(ValueError, match="tx_top"):
        decks.pulse_deck(15, 15, 1.2, ".subckt tx_slice_t a b\n.ends\n")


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


CALMUX = ".subckt tx_calmux zq rpu padp padn cal_sel0 cal_sel1 out vdd vss\n.ends\n"


def test_comparator_reads_the_node_through_the_mux_on_the_logic_select():
    cells = (".subckt tx_swap a b swap outp outn vdd vss\n.ends\n"
             ".subckt tx_cmp inp inn clk out vdd vss\n.ends\n" + CALMUX)
    cases = [("0_straight", 0.3, False, "pad"), ("1_straight", 0.6, False, "replica")]
    deck = decks.comparator_deck(1.2, cells, cases, 18.9e3, 98.0)
    lines = deck.splitlines()
    assert "xcalmux node mid node mid cal_sel0 cal_sel1 muxout vdd 0 tx_calmux" in lines
    assert "xswap muxout tap swap inp inn vdd 0 tx_swap" in lines
    body = deck[deck.index(".control"):]
    pad, replica = body.split("alterparam cm = 0.6")[0], body.split("alterparam cm = 0.6")[1]
    # padp is cal_sel 2, zq is cal_sel 0
    assert "alterparam select0 = 0\nalterparam select1 = 1" in pad
    assert "alterparam select0 = 0\nalterparam select1 = 0" in replica
    with pytest.raises(ValueError, match="tx_calmux"):
        decks.comparator_deck(1.2, cells.replace(CALMUX, ""), cases, 18.9e3, 98.0)


def test_comparator_deck_runs_every_case_and_refuses_unknown_source():
    cells = (".subckt tx_swap a b swap outp outn vdd vss\n.ends\n"
             ".subckt tx_cmp inp inn clk out vdd vss\n.ends\n" + CALMUX)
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
             ".subckt tx_cmp inp inn clk out vdd vss\n.ends\n" + CALMUX)
    cases = [("0_straight", 0.3, False, "pad"), ("1_swapped", 0.6, True, "replica")]
    first = decks.comparator_deck(1.2, cells, cases, 18.9e3, 98.0)
    assert ".options method=trap reltol=0.0001" in first and first.count(" 0 2e-09\n") == 4
    again = decks.comparator_deck(1.2, cells, cases, 18.9e3, 98.0, method="gear",
                                  max_step=50e-12, only=["1_swapped_high"])
    assert ".options method=gear reltol=0.0001" in again
    assert again.count("\ntran ") == 1 and " 0 5e-11\n" in again
    assert "comparator_1_swapped_high.dat" in again
    assert "comparator_0_straight_low.dat" not in again


def test_pulse_deck_solvers():
    top = (ROOT / "spice" / "tx_top.sp").read_text()
    assert ".options klu rshunt=1e12 noopiter" in decks.pulse_deck(15, 15, 1.2, top)
    default = decks.pulse_deck(15, 15, 1.2, top, solver="default")
    assert "klu" not in default and "rshunt=1e12" in default
    with pytest.raises(ValueError, match="solver"):
        decks.pulse_deck(15, 15, 1.2, top, solver="sparse")


def pad_run(folder, late):
    """pulses.dat with a 300 mV, one-UI pulse of each slice 800 ps after its launch, plus late."""
    t = np.arange(0.0, decks.pulse_stop(), 5e-12)
    padp = np.full_like(t, 0.3)
    for k, name in enumerate(ffe.SLICE_NAMES):
        start = decks.launch_time(k) + 800e-12 + late.get(name, 0.0)
        padp[(t >= start) & (t < start + decks.UI)] += 0.3
    padn = np.full_like(t, 0.9)
    np.savetxt(folder / "pulses.dat", np.column_stack([t, padp, t, padn]))


def test_pulse_runs_keep_a_late_slice_late_and_retry_a_singular_klu_run(tmp_path, monkeypatch):
    import blocks

    calls = []

    def run(deck, folder, name, timeout=None, tolerated=None):
        calls.append((name, ".options klu" in deck, tolerated is decks.NOISE_NODE_SINGULAR))
        if name == "pulses":
            (folder / f"{name}.log").write_text("Warning: singular matrix:  check node x\n")
            raise blocks.spice.SimulationError("singular")
        pad_run(folder, {"T1": 300e-12})
        return {}

    monkeypatch.setattr(blocks.spice, "run", run)
    runs = blocks.pulse_runs(tmp_path, (15, 15), 1.2)
    assert calls == [("pulses", True, True), ("pulses_default", False, True)]
    for name, (t, v) in runs.items():
        rise = t[np.argmax(v > -0.45)]
        assert rise == pytest.approx(1.1e-9 if name == "T1" else 0.8e-9, abs=6e-12), name
        assert t[0] == pytest.approx(-decks.UI, abs=6e-12) and t[-1] > 5.4 * decks.UI


@pytest.mark.parametrize("message, tried", [
    ("Error: unknown subckt: tx_top", ["pulses"]),
    ("Warning: singular matrix:  check node x", ["pulses", "pulses_default"]),
], ids=["other error", "singular on both solvers"])
def test_pulse_runs_fail_on_another_error_or_a_second_singular_run(tmp_path, monkeypatch, message,
                                                                      tried):
    import blocks

    calls = []

    def run(deck, folder, name, timeout=None, tolerated=None):
        calls.append(name)
        (folder / f"{name}.log").write_text(message + "\n")
        raise blocks.spice.SimulationError("failed")

    monkeypatch.setattr(blocks.spice, "run", run)
    with pytest.raises(blocks.spice.SimulationError):
        blocks.pulse_runs(tmp_path, (15, 15), 1.2)
    assert calls == tried


# LEVELS FROM THE CELL NETLIST

def included(lines):
    return [line.split("/")[-1] for line in lines]


def test_every_level_included_without_a_netlist(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert included(decks.level_includes(None, decks.TOP_LEVELS)) == [
        f"{level}.sp" for level in decks.TOP_LEVELS]


def test_segment_from_the_netlist_is_not_included(tmp_path, monkeypatch):
    extracted = (ROOT / "tests" / "cases" / "netlist_extracted.spice").read_text()
    lines = included(decks.level_includes(extracted, decks.TOP_LEVELS))
    assert "tx_seg_t.sp" not in lines and "tx_mux41.sp" in lines and "tx_seg_b.sp" in lines
    # the LVS schematic also brings tx_mux41
    schematic = (ROOT / "tests" / "cases" / "netlist_schematic.spice").read_text()
    lines = included(decks.level_includes(schematic, decks.TOP_LEVELS))
    assert "tx_seg_t.sp" not in lines and "tx_mux41.sp" not in lines and "tx_top.sp" in lines
    # None reads signoff's netlist
    given = tmp_path / "cells.spice"
    given.write_text(extracted)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(given))
    assert "tx_seg_t.sp" not in included(decks.level_includes(None, decks.TOP_LEVELS))
    assert ".include $ROOT/spice/tx_seg_t.sp" not in decks.pulse_deck(
        15, 15, 1.2, (ROOT / "spice" / "tx_top.sp").read_text())


def test_pulse_deck_includes_the_segment_without_it_in_the_netlist():
    deck = decks.pulse_deck(15, 15, 1.2, (ROOT / "spice" / "tx_top.sp").read_text(), cells_text="")
    assert ".include $ROOT/spice/tx_seg_t.sp" in deck


def test_part_of_a_level_in_the_netlist_fails():
    text = ".subckt tx_seg_b1 a b\n.ends\n"
    with pytest.raises(ValueError, match="tx_seg_b1"):
        decks.level_includes(text, decks.TOP_LEVELS)


LOADED = ".subckt leaf a b\nr1 a b 1k\nXC1 a b cparasitic C=1f\n.ends\n"
BARE = ".subckt leaf a b\nr1 a b 1k\n.ends\n"


def test_unique_subckts_keeps_the_copy_with_wire_loads_in_both_orders():
    for text in (BARE + LOADED, LOADED + BARE):
        kept = decks.unique_subckts(text)
        assert kept.count(".subckt leaf") == 1 and "cparasitic" in kept


def test_unique_subckts_drops_an_equal_copy_and_refuses_a_different_one():
    assert decks.unique_subckts(LOADED + LOADED).count(".subckt leaf") == 1
    with pytest.raises(ValueError, match="two different"):
        decks.unique_subckts(LOADED + LOADED.replace("1k", "2k"))


def test_unique_subckts_on_the_segment_schematic():
    text = decks.unique_subckts((ROOT / "tests" / "cases" / "netlist_schematic.spice").read_text())
    assert text.count(".subckt tx_pgen") == 1 and "XCck ckn vss cparasitic" in text
    # the loaded copy takes the place of the first, ahead of the cells that call it
    assert text.index(".subckt tx_pgen") < text.index(".subckt tx_mux41")


def test_stage_clock_sums_each_stage_over_its_calls(monkeypatch):
    import blocks

    readings = iter([10.0, 12.5, 20.0, 21.0, 30.0])
    monkeypatch.setattr(blocks.spice, "cpu_seconds", lambda: next(readings))
    clock = blocks.StageClock()
    clock.lap("levels")
    clock.lap("comparator")
    clock.lap("levels")
    clock.lap("pulses")
    assert clock.figures() == {"cpu_levels_s": pytest.approx(3.5),
                               "cpu_comparator_s": pytest.approx(7.5),
                               "cpu_pulses_s": pytest.approx(9.0)}


def test_a_singular_noise_node_alone_fails_no_pulse_run():
    noise = ("Note: Starting dynamic gmin stepping\n"
             "Warning: singular matrix:  check node n.xtop.xt0.xser.xfirst7.xmm2.nsg13_lv_pmos#NOI\n"
             "Note: Dynamic gmin stepping completed\n")
    assert spice.failure(noise, decks.NOISE_NODE_SINGULAR) is None
    assert "#NOI" in spice.failure(noise)
    # a singular circuit node, or another failure beside the noise node, still fails
    other = "Warning: singular matrix:  check node xtop.xt0.xser.held3\n"
    assert spice.failure(other, decks.NOISE_NODE_SINGULAR) == other.strip()
    late = noise + "Error: timestep too small; trouble with node xtop.padp\n"
    assert spice.failure(late, decks.NOISE_NODE_SINGULAR).startswith("Error: timestep")
    assert spice.failure("Note: Simulation executed from .control section\n") is None
