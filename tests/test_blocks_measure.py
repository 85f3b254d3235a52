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

STARTS = 5e-9 * np.arange(257)


def ladder_record(path, taps, tau=0.0, starts=STARTS, points=40):
    """A count of taps with first-order settling of time constant tau."""
    t = np.concatenate([np.linspace(a, b, points, endpoint=False)
                        for a, b in zip(starts[:-1], starts[1:])] + [[starts[-1]]])
    k = np.minimum(np.searchsorted(starts, t, side="right") - 1, len(taps) - 1)
    before = np.where(k > 0, np.asarray(taps)[np.maximum(k - 1, 0)], taps[0])
    age = t - starts[k]
    decay = np.exp(-age / tau) if tau else np.zeros_like(t)
    v = np.asarray(taps)[k] + (before - np.asarray(taps)[k]) * decay
    np.savetxt(path, np.column_stack([t, v]))
    return path


def test_ladder_taps_known_count(tmp_path):
    taps = 0.3 + np.arange(256) / 1000
    got = bm.ladder_taps(ladder_record(tmp_path / "ladder.dat", taps), STARTS)
    assert got == pytest.approx(taps, abs=1e-9)
    assert got[100] == pytest.approx(0.4)
    # a long hold after a jump lets a slow tap settle
    starts = np.concatenate([[0.0], np.cumsum([40e-9 if k == 128 else 5e-9 for k in range(256)])])
    jump = taps.copy()
    jump[128:] += 0.2
    got = bm.ladder_taps(ladder_record(tmp_path / "jump.dat", jump, tau=2e-9, starts=starts),
                         starts)
    assert got[128] == pytest.approx(jump[128], abs=1e-5)


def test_ladder_taps_refuse_unsettled_and_garbled(tmp_path):
    taps = 0.3 + np.arange(256) / 1000
    # 10 mV steps settling with 1 ns move 0.2 mV in the last quarter of a 5 ns step
    slow = ladder_record(tmp_path / "slow.dat", 10 * taps, tau=1e-9)
    with pytest.raises(ValueError, match="settled"):
        bm.ladder_taps(slow, STARTS)
    short = tmp_path / "short.dat"
    np.savetxt(short, np.loadtxt(ladder_record(tmp_path / "full.dat", taps))[:-30])
    with pytest.raises(ValueError, match="stops"):
        bm.ladder_taps(short, STARTS)
    three = tmp_path / "three.dat"
    np.savetxt(three, np.column_stack([np.arange(300), np.arange(300), np.arange(300)]))
    with pytest.raises(ValueError):
        bm.ladder_taps(three, STARTS)
    with pytest.raises(ValueError, match="rising start"):
        bm.ladder_taps(ladder_record(tmp_path / "again.dat", taps), STARTS[::-1])


# COMPARATOR

def staircase(path, offset, strobe=4e-9, steps=81, vdd=1.2, inverted=False, points=40):
    """Decisions of an ideal comparator with an offset on a -20..20 mV staircase."""
    t = np.arange(steps * points) * strobe / points
    k = np.floor(t / strobe)
    step = -20e-3 + 0.5e-3 * k
    high = step + offset > 0
    out = vdd * (~high if inverted else high)
    np.savetxt(path, np.column_stack([t, out, t, step]))
    return path


def test_flip_point_known_in_both_signs(tmp_path):
    # an offset of +2.7 mV flips between steps at -3.0 and -2.5 mV
    flip, band = bm.flip_point(staircase(tmp_path / "a.dat", 2.7e-3), 4e-9, 1.2)
    assert flip == pytest.approx(-2.75e-3) and band == 0
    flip, band = bm.flip_point(staircase(tmp_path / "b.dat", -6.2e-3), 4e-9, 1.2)
    assert flip == pytest.approx(6.25e-3) and band == 0
    # swapped, the decision falls as the node climbs
    flip, band = bm.flip_point(staircase(tmp_path / "c.dat", -1.2e-3, inverted=True), 4e-9, 1.2,
                               rising=False)
    assert flip == pytest.approx(1.25e-3) and band == 0


def test_flip_point_of_a_mixed_band(tmp_path):
    path = staircase(tmp_path / "mixed.dat", 0.0)
    data = np.loadtxt(path)
    step = data[:, 3]
    # decisions alternate from -12 to -9 mV: first 1 at -12, last 0 at -9.5 mV
    mixed = (step >= -12e-3 - 1e-9) & (step <= -9e-3 + 1e-9)
    index = np.round((step + 20e-3) / 0.5e-3).astype(int)
    data[:, 1] = np.where(step > -9e-3 + 1e-9, 1.2, np.where(mixed & (index % 2 == 0), 1.2, 0.0))
    np.savetxt(path, data)
    flip, band = bm.flip_point(path, 4e-9, 1.2)
    assert flip == pytest.approx(-10.75e-3) and band == pytest.approx(2.5e-3)


def test_comparator_model_splits_offset_from_tap_shift():
    # offset 2 mV and a tap shift of -10 mV: straight flips at -12, swapped at -8 mV
    offset, shift = bm.comparator_model(-12e-3, -8e-3)
    assert offset == pytest.approx(2e-3) and shift == pytest.approx(-10e-3)
    offset, shift = bm.comparator_model(-8e-3, -12e-3)
    assert offset == pytest.approx(-2e-3) and shift == pytest.approx(-10e-3)


def test_flip_point_refuses_wrong_direction_or_out_of_range(tmp_path):
    with pytest.raises(ValueError, match="rise with the input"):
        bm.flip_point(staircase(tmp_path / "inv.dat", 1e-3, inverted=True), 4e-9, 1.2)
    with pytest.raises(ValueError, match="fall with the input"):
        bm.flip_point(staircase(tmp_path / "up.dat", 1e-3), 4e-9, 1.2, rising=False)
    with pytest.raises(ValueError, match="rise with the input"):
        bm.flip_point(staircase(tmp_path / "far.dat", 30e-3), 4e-9, 1.2)
    half = np.loadtxt(staircase(tmp_path / "half.dat", 1e-3))
    half[:, 1] = 0.6
    np.savetxt(tmp_path / "half.dat", half)
    with pytest.raises(ValueError, match="between the rails"):
        bm.flip_point(tmp_path / "half.dat", 4e-9, 1.2)
