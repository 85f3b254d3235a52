import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import power_split as ps  # noqa: E402

CASES = ROOT / "tests" / "cases"
CELLS = (CASES / "power_split_cells.spice").read_text()
CLASSES = list(ps.CLASSES)


def split():
    return ps.split_cells(CELLS)


def supplies_of(text, cell):
    """{element: its supply nodes} in one subcircuit of text."""
    header, lines = ps.subckts(text)[cell]
    found = {}
    for _, words, _, nodes, _ in ps.body_elements(lines):
        on = {n for n in nodes if n == "vdd" or n.startswith("vdd_")}
        if on:
            found[words[0]] = on
    return found


# NETLIST REWRITE

def test_every_element_lands_on_its_class():
    text, _ = split()
    found = ps.supply_check(text, "tx_top")
    assert found == dict(legs=6, gates=10, predrivers=6, pulse_generators=8, merges=4,
                         serialisers=4, clocks=3, calibration=5, rest=4)


def test_calls_from_levels_take_the_class_node():
    text, _ = split()
    top = supplies_of(text, "tx_top")
    assert top["Xbuf"] == {"vdd_clocks"}
    assert top["Xreplica"] == {"vdd_calibration"}
    assert top["Xcmp"] == {"vdd_calibration"}
    assert top["Xs0"] == {"vdd"}                       # a level passes vdd on
    segment = supplies_of(text, "tx_seg_b1")
    assert segment == {"Xmux": {"vdd"}, "Xpre": {"vdd_predrivers"}, "Xgates": {"vdd_gates"},
                       "Xload": {"vdd_gates"}, "Xleg": {"vdd_legs"}}


def test_the_replica_keeps_its_own_legs_and_gates():
    text, _ = split()
    assert supplies_of(text, "tx_replica") == supplies_of(CELLS, "tx_replica")


def test_flat_segment_by_nets():
    text, _ = split()
    flat = supplies_of(text, "tx_seg_t")
    assert flat == {
        "X0": {"vdd_pulse_generators"}, "X1": {"vdd_pulse_generators"}, "X2": {"vdd_merges"},
        "X3": {"vdd_predrivers"}, "X4": {"vdd_predrivers"}, "X5": {"vdd_gates"},
        "X6": {"vdd_gates"}, "X7": {"vdd_legs"}, "X10": {"vdd_gates"},
        "Cw0": {"vdd_clocks"}, "Cw1": {"vdd_legs"}, "Cw4": {"vdd_serialisers"},
        # a floating piece and the rail capacitor stay on the segment's vdd
        "Cw2": {"vdd"}, "Cw3": {"vdd"},
    }


LEVELS = ("tx_slice", "tx_seg_b1", "tx_mux1", "tx_seg_t")


def test_levels_keep_vdd_only_on_calls_to_levels():
    text, count = split()
    assert count["rest"] == 2
    for cell in ("tx_top",) + LEVELS[:-1]:
        header, lines = ps.subckts(text)[cell]
        for _, words, kind, nodes, called in ps.body_elements(lines):
            if "vdd" in nodes:
                assert kind == "call" and called in LEVELS, words


def test_a_schematic_segment_is_a_level():
    flat = CELLS[CELLS.index(".subckt tx_seg_t"):CELLS.index(".ends tx_seg_t") + len(".ends tx_seg_t")]
    schematic = (".subckt tx_seg_t q0 qb0 ck0 zpd0 padp padn vdd vss\n"
                 "Xmux q0 ck0 ck0 ck0 ck0 p0 vdd vss tx_mux1\n"
                 "Xinv zpd0 zpd0_n vdd vss tx_zinv\n"
                 "Xleg p0 zpd0_n padp vdd vss tx_leg\n"
                 ".ends tx_seg_t")
    text, count = ps.split_cells(CELLS.replace(flat, schematic))
    assert count["rest"] == 0
    assert supplies_of(text, "tx_seg_t") == {"Xmux": {"vdd"}, "Xinv": {"vdd_gates"}, "Xleg": {"vdd_legs"}}
    assert ps.supply_check(text, "tx_top") == dict(legs=4, gates=6, predrivers=2, pulse_generators=8,
                                                   merges=4, serialisers=2, clocks=1, calibration=5, rest=0)


def test_an_unknown_cell_fails():
    text = CELLS + ".subckt tx_extra a vdd vss\nXMP a a vdd vdd sg13_lv_pmos w=1u l=0.13u\n.ends\n"
    with pytest.raises(ps.SplitError, match="tx_extra is in no class"):
        ps.split_cells(text)


def test_a_call_to_an_undefined_cell_on_vdd_fails():
    text = CELLS.replace("Xbuf ck c vdd vss tx_clkbuf", "Xbuf ck c vdd vss sg13g2_buf_4")
    with pytest.raises(ps.SplitError, match="sg13g2_buf_4"):
        ps.split_cells(text)


def test_a_flat_net_of_no_class_fails():
    text = CELLS.replace("Cw4 qb0 vdd 1e-15", "Cw4 strange vdd 1e-15")
    with pytest.raises(ps.SplitError, match="strange"):
        ps.split_cells(text)


def test_a_flat_element_across_two_classes_fails():
    text = CELLS.replace("X3 xpredrvp_mid datap vdd vdd", "X3 xpredrvp_mid datap padp vdd")
    with pytest.raises(ps.SplitError, match="joins vdd to nets of"):
        ps.split_cells(text)


def test_a_missing_class_fails():
    text = CELLS.replace("Xcmp padp padn cal_en cmp_out vdd vss tx_cmp\n", "").replace(
        "Xreplica cal_en zq vdd vss tx_replica\n", "")
    with pytest.raises(ps.SplitError, match="calibration"):
        ps.split_cells(text)


def test_the_check_finds_a_misplaced_element():
    text, _ = split()
    wrong = text.replace("Xbuf ck c vdd_clocks vss tx_clkbuf", "Xbuf ck c vdd_legs vss tx_clkbuf")
    with pytest.raises(ps.SplitError, match="Xbuf/XMP is on vdd_legs, not vdd_clocks"):
        ps.supply_check(wrong, "tx_top")
    left = text.replace("Xbuf ck c vdd_clocks vss tx_clkbuf", "Xbuf ck c vdd vss tx_clkbuf")
    with pytest.raises(ps.SplitError, match="on vdd, not vdd_clocks"):
        ps.supply_check(left, "tx_top")


def test_an_existing_supply_node_fails():
    with pytest.raises(ps.SplitError, match="vdd_legs"):
        ps.split_cells(CELLS + "* vdd_legs\n")


# DECK

DECK = """* lane
vdd vdd 0 {vdd}
xtop a b vdd 0 tx_top
.control
save outp outn vdd#branch v(ck312)
tran 5p 10n
wrdata lane.dat v(outp) i(vdd)
.endc
.end
"""


def test_deck_gets_a_source_and_a_probe_a_class():
    deck = ps.split_deck(DECK).splitlines()
    for name in CLASSES:
        assert f"vsplit_{name} vdd_{name} 0 {{vdd}}" in deck
    assert deck[1] == "vdd vdd 0 {vdd}"
    assert deck[2].split()[1:] == [f"vdd_{name}" for name in CLASSES]
    write = deck.index("wrdata lane.dat v(outp) i(vdd)")
    assert deck[write + 1].split()[:2] == ["wrdata", "supplies.dat"]
    assert deck[write + 1].split()[-1] == "i(vdd)"


@pytest.mark.parametrize("deck", [DECK.replace("vdd vdd 0 {vdd}\n", ""),
                                  DECK.replace("vdd vdd 0 {vdd}\n", "vdd vdd 0 {vdd}\n" * 2),
                                  DECK.replace("wrdata lane.dat", "wrdata other.dat")])
def test_deck_without_its_lines_fails(deck):
    with pytest.raises(ps.SplitError):
        ps.split_deck(deck)


# AVERAGING

VDD = 1.2
T = np.linspace(0.0, 10e-9, 1001)


def currents(**given):
    """Source currents, negative when the source delivers; 1 mA a class unless given."""
    out = {name: np.full_like(T, -1e-3) for name in CLASSES}
    out["rest"] = np.zeros_like(T)
    out.update(given)
    return out


def test_constant_and_periodic_currents():
    # 4 mA mean over whole 2 ns periods, and 10 mA flat
    wave = -4e-3 * (1 + np.sin(2 * np.pi * T / 2e-9))
    powers = ps.class_power(T, currents(legs=np.full_like(T, -10e-3), clocks=wave), (2e-9, 8e-9), VDD)
    assert powers["legs"] == pytest.approx(12e-3, rel=1e-9)
    assert powers["clocks"] == pytest.approx(4.8e-3, rel=1e-3)
    assert powers["gates"] == pytest.approx(1.2e-3, rel=1e-9)
    assert powers["total"] == pytest.approx(12e-3 + 4.8e-3 + 6 * 1.2e-3, rel=1e-3)


def test_span_is_weighted_by_time_not_by_samples():
    t = np.concatenate([np.linspace(0, 1e-9, 901), np.linspace(1.01e-9, 10e-9, 100)])
    step = np.where(t < 1e-9, -2e-3, -1e-3)
    given = {name: np.full_like(t, -1e-3) for name in CLASSES}
    given["rest"] = np.zeros_like(t)
    given["legs"] = step
    powers = ps.class_power(t, given, (0.0, 10e-9), VDD)
    assert powers["legs"] == pytest.approx(VDD * 1.1e-3, rel=1e-2)


def test_a_source_that_takes_current_counts_negative():
    powers = ps.class_power(T, currents(calibration=np.full_like(T, 1e-4)), (1e-9, 9e-9), VDD)
    assert powers["calibration"] == pytest.approx(-1.2e-4, rel=1e-9)


def test_a_class_without_current_fails():
    with pytest.raises(ps.SplitError, match="merges"):
        ps.class_power(T, currents(merges=np.full_like(T, 1.2e-12)), (1e-9, 9e-9), VDD)


def test_a_missing_class_current_fails():
    given = currents()
    del given["serialisers"]
    with pytest.raises(ps.SplitError, match="serialisers"):
        ps.class_power(T, given, (1e-9, 9e-9), VDD)


def test_too_much_left_on_vdd_fails():
    # 10 uA against 8 mA is 0.125 %
    with pytest.raises(ps.SplitError, match="add up"):
        ps.class_power(T, currents(rest=np.full_like(T, -10e-6)), (1e-9, 9e-9), VDD)
    powers = ps.class_power(T, currents(rest=np.full_like(T, -5e-6)), (1e-9, 9e-9), VDD)
    assert powers["rest"] == pytest.approx(6e-6, rel=1e-9)


def test_span_outside_the_run_fails():
    with pytest.raises(ValueError):
        ps.class_power(T, currents(), (5e-9, 12e-9), VDD)


# SUPPLIES FILE

def write_supplies(path, rows=200, columns=None, change=None):
    t = np.linspace(0, 1e-8, rows)
    data = []
    for k in range(len(ps.PROBES)):
        data += [t, np.full_like(t, -1e-3 * (k + 1))]
    data = np.column_stack(data)
    if columns is not None:
        data = data[:, :columns]
    if change:
        change(data)
    np.savetxt(path, data)
    return path


def test_supplies_file_reads_each_class(tmp_path):
    t, given = ps.read_supplies(write_supplies(tmp_path / "s.dat"))
    assert len(t) == 200
    assert list(given) == CLASSES + ["rest"]
    assert given["legs"][0] == pytest.approx(-1e-3)
    assert given["rest"][0] == pytest.approx(-1e-3 * len(ps.PROBES))


@pytest.mark.parametrize("kind", ["columns", "rows", "nan", "time", "truncated", "empty"])
def test_garbled_supplies_file_fails(tmp_path, kind):
    path = tmp_path / "s.dat"
    if kind == "columns":
        write_supplies(path, columns=2 * len(ps.PROBES) - 2)
    elif kind == "rows":
        write_supplies(path, rows=20)
    elif kind == "nan":
        write_supplies(path, change=lambda d: d.__setitem__((50, 3), np.nan))
    elif kind == "time":
        write_supplies(path, change=lambda d: d.__setitem__((50, 4), d[50, 4] + 1e-12))
    elif kind == "truncated":
        write_supplies(path)
        lines = path.read_text().splitlines()
        lines[100] = " ".join(lines[100].split()[:5])
        path.write_text("\n".join(lines) + "\n")
    else:
        path.write_text("")
    with pytest.raises((ps.SplitError, ValueError)):
        ps.read_supplies(path)


def test_missing_supplies_file_fails(tmp_path):
    with pytest.raises(OSError):
        ps.read_supplies(tmp_path / "none.dat")
