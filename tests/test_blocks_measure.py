import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import blocks_measure as bm  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# REPLICA

def replica_figures(pull_up, pull_down, vdd):
    figures = {}
    for code, (up, down) in enumerate(zip(pull_up, pull_down)):
        figures[f"izq_{code}"] = -down * vdd / 2
        figures[f"irpu_{code}"] = (up - down) * vdd / 2
    return figures


def test_replica_tables_known_conductances():
    codes = np.arange(32)
    down = (1 + 0.015 * (codes - 15.5)) / 196.9
    up = (1 + 0.016 * (codes - 16.0)) / 196.9
    got_up, got_down = bm.replica_tables(replica_figures(up, down, 1.14), 1.14)
    assert np.allclose(got_down, down, rtol=1e-12)
    assert np.allclose(got_up, up, rtol=1e-12)


def test_replica_tables_refuse_garbled_runs():
    codes = np.arange(32)
    down = (1 + 0.015 * codes) / 200
    figures = replica_figures(down, down, 1.2)
    del figures["irpu_31"]
    with pytest.raises(ValueError, match="irpu_31"):
        bm.replica_tables(figures, 1.2)
    # currents of the wrong sign give negative conductances
    flipped = {key: -value for key, value in replica_figures(down, down, 1.2).items()}
    with pytest.raises(ValueError, match="positive"):
        bm.replica_tables(flipped, 1.2)
    # a code order reversed on the trim bus
    with pytest.raises(ValueError, match="rise"):
        bm.replica_tables(replica_figures(down[::-1], down[::-1], 1.2), 1.2)


# PAD LEVELS

def levels_file(path):
    """wrdata columns of a levels sweep: an ideal DAC from 0.3 to 0.9 V on padp."""
    codes = np.arange(64)
    padp = 0.3 + 0.6 * codes / 63
    np.savetxt(path, np.column_stack([codes, padp, codes, 1.2 - padp]))
    return path


def test_read_levels_known_file(tmp_path):
    padp, padn = bm.read_levels(levels_file(tmp_path / "levels.dat"))
    assert padp[0] == pytest.approx(0.3) and padp[63] == pytest.approx(0.9)
    assert padn[0] == pytest.approx(0.9) and padn[63] == pytest.approx(0.3)
    assert padp[21] == pytest.approx(0.3 + 0.6 * 21 / 63)


def test_read_levels_refuses_garbled_files(tmp_path):
    data = np.loadtxt(levels_file(tmp_path / "levels.dat"))
    short = tmp_path / "short.dat"
    np.savetxt(short, data[:63])
    with pytest.raises(ValueError, match="64 codes"):
        bm.read_levels(short)
    skipped = tmp_path / "skipped.dat"
    bad = data.copy()
    bad[10, 0] = 11
    np.savetxt(skipped, bad)
    with pytest.raises(ValueError, match="codes 0 to 63"):
        bm.read_levels(skipped)
    broken = tmp_path / "nan.dat"
    bad = data.copy()
    bad[5, 1] = np.nan
    np.savetxt(broken, bad)
    with pytest.raises(ValueError, match="finite"):
        bm.read_levels(broken)
    with pytest.raises(OSError):
        bm.read_levels(tmp_path / "missing.dat")


def ideal_pads(step=0.01, errors=None):
    """Pads of an ideal DAC, with level errors in volts added to the difference."""
    codes = np.arange(64)
    padp = 0.6 + step * (codes - 31.5) / 2
    padn = 0.6 - step * (codes - 31.5) / 2
    for code, error in (errors or {}).items():
        padp[code] += error / 2
        padn[code] -= error / 2
    return padp, padn


def test_rlm_of_ideal_levels_is_one():
    padp, padn = ideal_pads()
    assert bm.level_rlm(padp, padn, (0, 21, 42, 63)) == pytest.approx(1.0)


def test_rlm_from_known_levels_both_inner_levels():
    # d = 21 steps = 0.21 V, an inner level 0.021 V off gives 1 - 2*0.1
    for code in (21, 42):
        for sign in (1, -1):
            padp, padn = ideal_pads(errors={code: sign * 0.021})
            assert bm.level_rlm(padp, padn, (0, 21, 42, 63)) == pytest.approx(0.8)
    # the worse of two inner errors counts, in either order
    padp, padn = ideal_pads(errors={21: 0.0105, 42: -0.021})
    assert bm.level_rlm(padp, padn, (0, 21, 42, 63)) == pytest.approx(0.8)
    padp, padn = ideal_pads(errors={21: -0.021, 42: 0.0105})
    assert bm.level_rlm(padp, padn, (0, 21, 42, 63)) == pytest.approx(0.8)


def test_rlm_uses_the_given_codes():
    padp, padn = ideal_pads(errors={21: 0.021})
    assert bm.level_rlm(padp, padn, (0, 20, 42, 63)) == pytest.approx(1 - 2 / 21)
    assert bm.level_rlm(padp, padn, (0, 22, 43, 63)) < 1


def test_rlm_refuses_garbled_levels():
    padp, padn = ideal_pads()
    with pytest.raises(ValueError):
        bm.level_rlm(padn, padp, (0, 21, 42, 63))        # pads swapped: levels fall
    with pytest.raises(ValueError):
        bm.level_rlm(padp, padn, (0, 21, 63))
    with pytest.raises(ValueError):
        bm.level_rlm(padp, padn, (0, 21, 42, 64))
    with pytest.raises(ValueError):
        bm.level_rlm(padp[:63], padn[:63], (0, 21, 42, 62))


def test_swing_from_known_levels():
    padp, padn = ideal_pads(step=0.018)
    assert bm.swing(padp, padn) == pytest.approx(63 * 0.018)
    with pytest.raises(ValueError):
        bm.swing(padn, padp)


# OUTPUT IMPEDANCE

def test_driver_impedance_from_resistor_network():
    # a 90 ohm driver in parallel with the 100 ohm load
    assert bm.driver_impedance(90 * 100 / 190, 100.0) == pytest.approx(90)
    assert bm.driver_impedance(110 * 100 / 210, 100.0) == pytest.approx(110)
    # an RC driver at 1 GHz
    s = 2j * np.pi * 1e9
    driver = 100 / (1 + s * 100 * 100e-15)
    total = 1 / (1 / driver + 1 / 100)
    assert bm.driver_impedance(total, 100.0) == pytest.approx(driver)


def test_driver_impedance_refuses_garbled_input():
    with pytest.raises(ValueError):
        bm.driver_impedance(120.0, 100.0)        # above the load alone
    with pytest.raises(ValueError):
        bm.driver_impedance(np.nan, 100.0)
    with pytest.raises(ValueError):
        bm.driver_impedance(45.0, 0.0)
    with pytest.raises(ValueError):
        bm.driver_impedance(-45.0, 100.0)


def test_return_loss_of_known_impedances():
    # 150 and 66.7 ohm both reflect 0.2 against 100 ohm
    assert bm.return_loss_db(150.0) == pytest.approx(-20 * np.log10(0.2))
    assert bm.return_loss_db(100 / 1.5) == pytest.approx(-20 * np.log10(0.2))
    assert bm.return_loss_db(300.0) == pytest.approx(-20 * np.log10(0.5))
    # 100 ohm with 100 fF across it: |reflection| = wRC / sqrt(4 + (wRC)^2)
    f = np.array([1e6, 1.25e9])
    w_rc = 2 * np.pi * f * 100 * 100e-15
    z = 100 / (1 + 1j * w_rc)
    expected = -20 * np.log10(w_rc / np.sqrt(4 + w_rc ** 2))
    assert bm.return_loss_db(z) == pytest.approx(expected)


def test_read_impedance_case_and_garbled(tmp_path):
    f, z = bm.read_impedance(CASES / "blocks_impedance.dat")
    assert f[0] == pytest.approx(1e6) and z[0] == pytest.approx(50.0 - 0.01j)
    two = tmp_path / "two.dat"
    np.savetxt(two, np.loadtxt(CASES / "blocks_impedance.dat")[:, :2])
    with pytest.raises(ValueError):
        bm.read_impedance(two)
    backwards = tmp_path / "backwards.dat"
    np.savetxt(backwards, np.loadtxt(CASES / "blocks_impedance.dat")[::-1])
    with pytest.raises(ValueError):
        bm.read_impedance(backwards)


def test_worst_from_picks_furthest_in_either_order():
    assert bm.worst_from([95.0, 108.0], 100) == 108.0
    assert bm.worst_from([108.0, 95.0], 100) == 108.0
    assert bm.worst_from([93.0, 104.0, 101.0, 99.0], 100) == 93.0
    assert bm.worst_from([99.0, 101.0, 104.0, 93.0], 100) == 93.0
    with pytest.raises(ValueError):
        bm.worst_from([], 100)
    with pytest.raises(ValueError):
        bm.worst_from([100.0, np.nan], 100)


# LADDER

VDD = 1.2


def string_figures(table):
    figures = {f"tap_{code}": value for code, value in enumerate(table) if code % 64 != 63}
    figures["tap_mid"] = table[63]
    return figures


def ideal_table():
    code = np.arange(256)
    group, step = code // 64, code % 64
    return np.where(step == 63, VDD / 2, VDD * (0.25 + group / 6 + (step - 31) / 1008))


def test_ladder_table_from_string_nodes():
    ideal = ideal_table()
    table = bm.ladder_table(string_figures(ideal), VDD)
    assert table == pytest.approx(ideal)
    assert table[63] == table[127] == pytest.approx(0.6)
    assert table[31] == pytest.approx(0.3) and table[223] == pytest.approx(0.9)


def test_ladder_table_refuses_missing_or_garbled_nodes():
    figures = string_figures(ideal_table())
    del figures["tap_200"]
    with pytest.raises(ValueError, match="tap_200"):
        bm.ladder_table(figures, VDD)
    figures = string_figures(ideal_table())
    del figures["tap_mid"]
    with pytest.raises(ValueError, match="tap_mid"):
        bm.ladder_table(figures, VDD)
    swapped = ideal_table()
    swapped[[10, 11]] = swapped[[11, 10]]
    with pytest.raises(ValueError, match="rise"):
        bm.ladder_table(string_figures(swapped), VDD)
    groups = ideal_table()
    groups[64:127], groups[128:191] = groups[128:191].copy(), groups[64:127].copy()
    with pytest.raises(ValueError, match="rise"):
        bm.ladder_table(string_figures(groups), VDD)
    high = ideal_table()
    high[254] = 1.3
    with pytest.raises(ValueError, match="supply"):
        bm.ladder_table(string_figures(high), VDD)


CODES = (0, 73, 146, 219, 36, 109, 182, 255)
HOLD = 64e-9
READ = 54.4e-9


def decode_record(path, values, tau=3e-9, points=200):
    """Tap settling to each value in turn with time constant tau."""
    t = np.linspace(0, len(values) * HOLD, len(values) * points + 1)
    k = np.minimum((t // HOLD).astype(int), len(values) - 1)
    before = np.asarray([values[0]] + list(values[:-1]))[k]
    values_at = np.asarray(values)[k]
    v = values_at + (before - values_at) * np.exp(-(t - k * HOLD) / tau)
    np.savetxt(path, np.column_stack([t, v]))
    return path


def test_decode_check_known_deviation(tmp_path):
    table = ideal_table()
    values = table[list(CODES)].copy()
    values[3] += 0.2e-3
    path = decode_record(tmp_path / "decode.dat", values)
    assert bm.decode_check(path, CODES, HOLD, table, VDD, READ) == pytest.approx(0.2e-3, abs=1e-6)
    values = table[list(CODES)].copy()
    values[6] -= 0.3e-3
    path = decode_record(tmp_path / "other.dat", values)
    assert bm.decode_check(path, CODES, HOLD, table, VDD, READ) == pytest.approx(-0.3e-3, abs=1e-6)


def test_decode_check_reads_at_its_time_after_each_change(tmp_path):
    table = ideal_table()
    values = table[list(CODES)]
    tau = 7.5e-9
    path = decode_record(tmp_path / "decode.dat", values, tau=tau, points=2000)
    residue = (values[:-1] - values[1:]) * np.exp(-READ / tau)
    expected = residue[np.argmax(np.abs(residue))]
    assert abs(expected) > 0.2e-3
    found = bm.decode_check(path, CODES, HOLD, table, VDD, READ)
    assert found == pytest.approx(expected, rel=0.02)
    later = bm.decode_check(path, CODES, HOLD, table, VDD, 0.98 * HOLD)
    assert abs(later) < 0.5 * abs(expected)
    for read in (0.0, 1.5 * HOLD):
        with pytest.raises(ValueError, match="within"):
            bm.decode_check(path, CODES, HOLD, table, VDD, read)


def test_decode_check_fails_a_wrong_selection_or_garbled_record(tmp_path):
    table = ideal_table()
    values = table[list(CODES)].copy()
    values[2] = table[147]
    with pytest.raises(ValueError, match=r"\[146\]"):
        bm.decode_check(decode_record(tmp_path / "wrong.dat", values), CODES, HOLD, table, VDD, READ)
    values = table[list(CODES)]
    with pytest.raises(ValueError, match="select"):
        bm.decode_check(decode_record(tmp_path / "slow.dat", values, tau=20e-9), CODES, HOLD,
                        table, VDD, READ)
    short = np.loadtxt(decode_record(tmp_path / "full.dat", values))[:-300]
    np.savetxt(tmp_path / "short.dat", short)
    with pytest.raises(ValueError, match="stops"):
        bm.decode_check(tmp_path / "short.dat", CODES, HOLD, table, VDD, READ)
    np.savetxt(tmp_path / "three.dat", np.ones((50, 3)))
    with pytest.raises(ValueError):
        bm.decode_check(tmp_path / "three.dat", CODES, HOLD, table, VDD, READ)


# COMPARATOR

STROBE = 64e-9
HIGH = 3.2e-9
STEPS = 7
FIRST = 16e-3
PRIOR = 40e-3


def search_record(path, offset, swapped=False, prior=-1, delay=0.7e-9, memory=0.0,
                  alternate=False, points=64, steps=STEPS, start=0.0):
    """The bench's search on a model comparator with an offset on its plus input, out after delay.

    memory is added to the plus input against the last decision's sign; an
    alternating comparator answers the opposite of its last decision whatever
    its input. A search of fewer steps begins at start and ends on the same last step.
    """
    first = FIRST / 2 ** (STEPS - steps)
    count = 2 * (steps + 2)
    t = np.linspace(0, (count + 1) * STROBE, (count + 1) * points + 1)
    fine = [np.linspace(r - 0.2e-9, r + 2e-9, 221) for r in (np.arange(count) + 1) * STROBE]
    t = np.unique(np.concatenate([t] + fine))
    clk, out, delta = np.zeros_like(t), np.zeros_like(t), np.full_like(t, start)
    position, last = start, 0
    for k in range(count):
        rise = (k + 1) * STROBE
        if k % 2 == 0:
            node = prior * PRIOR
        elif k < 2 * steps:
            node = position
        else:
            node = position - prior * 1e-3
        difference = -node if swapped else node
        decision = int(difference + offset - memory * (2 * last - 1) > 0)
        if alternate:
            decision = 1 - last
        clk[(t >= rise) & (t < rise + HIGH)] = VDD
        out[t >= rise + delay] = VDD * decision
        if k % 2 and k < 2 * steps:
            position += first / 2 ** (k // 2) * (1 if decision == swapped else -1)
            delta[t >= rise + 10e-9] = position
        last = decision
    np.savetxt(path, np.column_stack([t, clk, t, out, t, delta]))
    return path


def test_search_finds_known_offsets_in_both_orders(tmp_path):
    for offset in (2.7e-3, -6.2e-3):
        for prior in (-1, 1):
            flip, decision, lost = bm.search_result(
                search_record(tmp_path / "s.dat", offset, prior=prior), STROBE, STEPS, VDD)
            assert flip == pytest.approx(-offset, abs=0.26e-3) and not lost
            assert bm.order_offsets(flip, False) == pytest.approx(offset, abs=0.26e-3)
            assert decision == pytest.approx(0.7e-9, abs=0.02e-9)
            flip, decision, lost = bm.search_result(
                search_record(tmp_path / "w.dat", offset, swapped=True, prior=prior, delay=0.9e-9),
                STROBE, STEPS, VDD)
            assert flip == pytest.approx(offset, abs=0.26e-3) and not lost
            assert bm.order_offsets(flip, True) == pytest.approx(offset, abs=0.26e-3)
            assert decision == pytest.approx(0.9e-9, abs=0.02e-9)


def test_search_splits_memory_by_prior(tmp_path):
    # 1.5 mV against the last decision: after a low prior (decision 0) the flip
    # moves down by 1.5 mV, after a high one up by 1.5 mV
    low, _, _ = bm.search_result(search_record(tmp_path / "l.dat", 0.0, memory=1.5e-3, prior=-1),
                                 STROBE, STEPS, VDD)
    high, _, _ = bm.search_result(search_record(tmp_path / "h.dat", 0.0, memory=1.5e-3, prior=1),
                                  STROBE, STEPS, VDD)
    assert low == pytest.approx(-1.5e-3, abs=0.26e-3)
    assert high == pytest.approx(1.5e-3, abs=0.26e-3)


def test_search_reports_a_comparator_that_does_not_follow(tmp_path):
    flip, _, lost = bm.search_result(search_record(tmp_path / "far.dat", 40e-3), STROBE, STEPS,
                                     VDD)
    assert lost and flip == pytest.approx(-31.75e-3, abs=0.1e-3)
    _, _, lost = bm.search_result(search_record(tmp_path / "alt.dat", 0.0, alternate=True),
                                  STROBE, STEPS, VDD)
    assert lost


def test_short_search_from_near_the_flip_ends_where_the_full_search_does(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    import blocks_decks as decks

    for offset in (2.71e-3, -0.02e-3, -6.2e-3):
        for swapped in (False, True):
            path = search_record(tmp_path / "full.dat", offset, swapped=swapped)
            full, _, _ = bm.search_result(path, STROBE, STEPS, VDD)
            # started 3.2 mV off: still within the short search's reach
            start = decks.search_start(full + 3.2e-3)
            path = search_record(tmp_path / "short.dat", offset, swapped=swapped,
                                 steps=decks.NARROW_STEPS, start=start)
            short, _, lost = bm.search_result(path, STROBE, decks.NARROW_STEPS, VDD)
            assert short == pytest.approx(full, abs=1e-9) and not lost
    # 5 mV off is out of reach, and the search says so
    start = decks.search_start(5e-3 - 2.71e-3)
    path = search_record(tmp_path / "far.dat", 2.71e-3, steps=decks.NARROW_STEPS, start=start)
    assert bm.search_result(path, STROBE, decks.NARROW_STEPS, VDD)[2]


def comparator_bench(tmp_path, monkeypatch, offsets, memory):
    """blocks.comparator_run on model comparators, one offset by common mode; the records it asked for."""
    import re

    import blocks

    runs = []

    def run(deck, folder, name, timeout=None):
        stop = float(re.search(r"tran 10p (\S+)", deck).group(1))
        steps = round(stop / STROBE - 1) // 2 - 2
        for block in deck.split("alterparam cm = ")[1:]:
            common_mode = float(block.split()[0])
            swapped = "alterparam swapped = 1" in block
            prior = -1 if "alterparam prior = -1" in block else 1
            start = float(re.search(r"alterparam start = (\S+)", block).group(1))
            record = re.search(r"wrdata (\S+)", block).group(1)
            runs.append((record, steps))
            search_record(Path(folder) / record, offsets[round(common_mode, 3)], swapped=swapped,
                          prior=prior, memory=memory, steps=steps, start=start)
        return {}

    monkeypatch.setattr(blocks.spice, "run", run)
    monkeypatch.setattr(blocks.spice, "corner_name", lambda: "typ")
    cells = "".join(f".subckt {cell} a\n.ends\n" for cell in ("tx_cmp", "tx_swap", "tx_calmux"))
    monkeypatch.setattr(blocks.decks, "subckt_ports", lambda text, cell: [])
    monkeypatch.setattr(blocks.decks, "instance", lambda *args: "")
    result = blocks.comparator_run(tmp_path, VDD, cells, [0.3, 0.5, 0.7, 0.9])
    return result, runs


def test_comparator_run_finds_known_offsets_with_short_searches(tmp_path, monkeypatch):
    offsets = {0.3: 2.3e-3, 0.5: -1.1e-3, 0.6: 0.4e-3, 0.7: -7.9e-3, 0.9: 5.0e-3}
    result, runs = comparator_bench(tmp_path, monkeypatch, offsets, memory=1e-3)
    assert result["common_modes"] == pytest.approx([0.3, 0.5, 0.6, 0.7, 0.9])
    for index, common_mode in enumerate(result["common_modes"]):
        expected = offsets[round(common_mode, 3)]
        assert result["straight"][index] == pytest.approx(expected, abs=0.26e-3)
        assert result["swapped"][index] == pytest.approx(expected, abs=0.26e-3)
        assert result["memory_straight"][index] == pytest.approx(2e-3, abs=0.5e-3)
    assert result["lost"] == 0 and result["decision"] == pytest.approx(0.7e-9, abs=0.02e-9)
    # five full searches, then fifteen short ones
    assert sorted(steps for _, steps in runs) == [4] * 15 + [7] * 5
    assert result["strobes"] == 5 * 18 + 15 * 12


def test_comparator_run_searches_again_beyond_the_short_reach(tmp_path, monkeypatch):
    # 3 mV of memory puts the high prior's flip 6 mV from the low one's
    offsets = {0.3: 2.3e-3, 0.5: -1.1e-3, 0.6: 0.4e-3, 0.7: -7.9e-3, 0.9: 5.0e-3}
    result, runs = comparator_bench(tmp_path, monkeypatch, offsets, memory=3e-3)
    for index, common_mode in enumerate(result["common_modes"]):
        expected = offsets[round(common_mode, 3)]
        assert result["straight"][index] == pytest.approx(expected, abs=0.26e-3)
        assert result["swapped"][index] == pytest.approx(expected, abs=0.26e-3)
        assert result["memory_swapped"][index] == pytest.approx(6e-3, abs=0.5e-3)
    again = sorted(record for record, steps in runs if steps == 7 and "straight_low" not in record)
    assert again == sorted(f"comparator_{index}_{run}.dat" for index in range(5)
                           for run in ("straight_high", "swapped_low"))
    assert result["lost"] == 0


def test_search_refuses_garbled_records(tmp_path):
    path = search_record(tmp_path / "a.dat", 1e-3)
    data = np.loadtxt(path)
    middle = data.copy()
    middle[:, 3] = 0.6
    np.savetxt(tmp_path / "middle.dat", middle)
    with pytest.raises(ValueError, match="between the rails"):
        bm.search_result(tmp_path / "middle.dat", STROBE, STEPS, VDD)
    np.savetxt(tmp_path / "short.dat", data[data[:, 0] < 10 * STROBE])
    with pytest.raises(ValueError, match="stops"):
        bm.search_result(tmp_path / "short.dat", STROBE, STEPS, VDD)
    np.savetxt(tmp_path / "four.dat", data[:, :4])
    with pytest.raises(ValueError):
        bm.search_result(tmp_path / "four.dat", STROBE, STEPS, VDD)
    # a comparator that ignores the last 1 mV toggle did not follow its input
    stuck = data.copy()
    late = stuck[:, 0] > (2 * STEPS + 4 - 0.5) * STROBE
    stuck[late, 3] = stuck[np.flatnonzero(late)[0] - 1, 3]
    np.savetxt(tmp_path / "stuck.dat", stuck)
    flip, decision, lost = bm.search_result(tmp_path / "stuck.dat", STROBE, STEPS, VDD)
    assert lost and np.isnan(decision) and flip == pytest.approx(-1e-3, abs=0.26e-3)


def offset_model(straight, swapped):
    from model import calib
    model = calib.Calibration.nominal("typ")
    return bm.OffsetCalibration(model.pull_up, model.pull_down, model.ladder, model.padp,
                                model.padn, common_modes=[0.3, 0.6, 0.9], straight=straight,
                                swapped=swapped)


def test_offset_calibration_uses_each_order_and_common_mode():
    model = offset_model([1e-3, 2e-3, 3e-3], [-4e-3, -5e-3, -6e-3])
    assert model.offset(0.6, False) == pytest.approx(2e-3)
    assert model.offset(0.75, False) == pytest.approx(2.5e-3)
    assert model.offset(0.6, True) == pytest.approx(-5e-3)
    assert model.offset(0.1, True) == pytest.approx(-4e-3)
    # padp at code 63, against the tap just above and just below it
    node = model.node(2, 0, 0, 63)
    above = int(np.searchsorted(model.ladder[192:255], node)) + 192
    straight = model.offset(node, False)
    assert model.decision(2, above, 0, 0, 0, 63) == int(node - model.ladder[above] + straight > 0)
    assert model.decision(2, above, 1, 0, 0, 63) == int(
        model.ladder[above] - node + model.offset(node, True) > 0)
    # the straight order at its flip point: 1 mV either side of tap - offset
    shifted = offset_model([5e-3] * 3, [0.0] * 3)
    code = 223
    tap = shifted.ladder[code]
    shifted.padp = shifted.padp.copy()
    shifted.padp[10] = tap - 5e-3 + 1e-3
    assert shifted.decision(2, code, 0, 0, 0, 10) == 1
    shifted.padp[10] = tap - 5e-3 - 1e-3
    assert shifted.decision(2, code, 0, 0, 0, 10) == 0
    assert shifted.decision(2, code, 1, 0, 0, 10) == 1


def test_offset_calibration_refuses_garbled_tables():
    with pytest.raises(ValueError, match="each common mode"):
        offset_model([1e-3, 2e-3], [0.0, 0.0, 0.0])
    with pytest.raises(ValueError, match="finite"):
        offset_model([1e-3, np.nan, 0.0], [0.0, 0.0, 0.0])
    from model import calib
    model = calib.Calibration.nominal("typ")
    with pytest.raises(ValueError, match="rise"):
        bm.OffsetCalibration(model.pull_up, model.pull_down, model.ladder, model.padp,
                             model.padn, common_modes=[0.9, 0.6, 0.3], straight=[0.0] * 3,
                             swapped=[0.0] * 3)


def test_unfinished_searches_are_the_short_missing_and_garbled_records(tmp_path):
    stop = 1.472e-6
    times = np.linspace(0, stop, 50)
    whole = np.column_stack([times, times, times, times])
    np.savetxt(tmp_path / "comparator_a_low.dat", whole)
    np.savetxt(tmp_path / "comparator_a_high.dat", whole[:30])
    (tmp_path / "comparator_b_low.dat").write_text("not a number\n")
    runs = ["a_low", "a_high", "b_low", "b_high"]
    assert bm.unfinished_searches(tmp_path, runs, stop) == ["a_high", "b_low", "b_high"]
    assert bm.unfinished_searches(tmp_path, ["a_low"], stop) == []
