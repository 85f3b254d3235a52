import numpy as np
import pytest

from model import calib
from model.calib import Calibration, Comparator

VDD = calib.VDD


# LADDER

def test_ladder_taps_sit_on_the_pad_levels():
    ladder = calib.nominal_ladder()
    assert ladder[(1 << 6) | 31] == pytest.approx(VDD * (1 / 4 + 1 / 6))
    assert ladder[(3 << 6) | 31] == pytest.approx(VDD * 3 / 4)
    assert ladder[(0 << 6) | 31] == pytest.approx(VDD / 4)
    assert ladder[(2 << 6) | 32] - ladder[(2 << 6) | 31] == pytest.approx(VDD / 1008)


def test_ladder_half_tap_in_every_group():
    ladder = calib.nominal_ladder()
    for group in range(4):
        assert ladder[(group << 6) | 63] == pytest.approx(VDD / 2)


# REPLICA

def test_replica_crossing_moves_with_the_rppd_spread():
    # code 15.5 + 0.85 * 0.123 / 0.015 at slow, 15.5 - 0.85 * 0.108 / 0.015 at fast
    assert Calibration.nominal("typ").pull_down_target() == pytest.approx(15.5)
    assert Calibration.nominal("slow").pull_down_target() == pytest.approx(22.47)
    assert Calibration.nominal("fast").pull_down_target() == pytest.approx(9.38)


def test_zq_falls_as_the_pull_down_code_rises():
    model = Calibration.nominal("typ")
    assert model.node(0, 0, 10, 0) > VDD / 2 > model.node(0, 0, 20, 0)
    assert model.node(1, 10, 15, 0) < VDD / 2 < model.node(1, 20, 15, 0)


def test_crossing_rejects_a_falling_table():
    with pytest.raises(ValueError):
        calib.crossing([3.0, 2.0, 1.0], 2.5)


# PAD LEVELS

def test_balanced_pads_sit_on_the_ladder_grid():
    padp, padn = calib.pad_levels(1 / (63 * 50), 1 / (63 * 50))
    codes = np.arange(64)
    assert np.allclose(padp, VDD * (1 / 4 + codes / 126))
    assert np.allclose(padn, VDD * (3 / 4 - codes / 126))


def test_imbalance_moves_one_pad_and_not_the_difference():
    model = Calibration.nominal("typ", imbalance=0.03)
    assert model.padp[21] / (VDD / 126) - 31.5 == pytest.approx(22.05, abs=0.02)
    assert model.level_error((0, 21, 42, 63)) < 0.01


def test_level_error_of_an_inner_code_both_ways():
    high = Calibration.nominal("typ", level_error={21: 0.6})
    low = Calibration.nominal("typ", level_error={42: -0.6})
    assert high.level_error((0, 21, 42, 63)) == pytest.approx(0.6, abs=0.01)
    assert low.level_error((0, 21, 42, 63)) == pytest.approx(0.6, abs=0.01)
    assert high.level_error((0, 20, 41, 61)) == pytest.approx(1 / 3, abs=0.02)


# COMPARATOR

def test_offset_splits_straight_and_swapped():
    good = Calibration.nominal("typ")
    padp, padn = calib.pad_levels(1 / (63 * 50), 1 / (63 * 50))
    model = Calibration(good.pull_up, good.pull_down, good.ladder, padp, padn, Comparator(offset=0.003))
    tap = (1 << 6) | 31
    node = model.padp[21]
    assert model.ladder[tap] == pytest.approx(node)
    assert model.decision(2, tap, 0, 0, 0, 21) == 1
    assert model.decision(2, tap, 1, 0, 0, 21) == 1
    above = (1 << 6) | 40
    assert model.decision(2, above, 0, 0, 0, 21) == 0
    assert model.decision(2, above, 1, 0, 0, 21) == 1


def test_stuck_comparator_ignores_its_inputs():
    comparator = Comparator(stuck=1)
    assert comparator.decide(0.0, 1.0) == 1 and comparator.decide(1.0, 0.0) == 1


# GARBLED INPUT

def test_short_or_broken_tables_fail():
    good = Calibration.nominal("typ")
    with pytest.raises(ValueError):
        Calibration(good.pull_up[:31], good.pull_down, good.ladder, good.padp, good.padn)
    broken = good.ladder.copy()
    broken[5] = np.nan
    with pytest.raises(ValueError):
        Calibration(good.pull_up, good.pull_down, broken, good.padp, good.padn)
    with pytest.raises(ValueError):
        Calibration(-good.pull_up, good.pull_down, good.ladder, good.padp, good.padn)


def test_unknown_corner_and_selection_fail():
    with pytest.raises(ValueError):
        Calibration.nominal("nocorner")
    with pytest.raises(ValueError):
        Calibration.nominal("typ").node(4, 0, 0, 0)


def test_noisy_comparator_is_seeded_and_centred():
    first = Comparator(noise=0.001, seed=3)
    second = Comparator(noise=0.001, seed=3)
    draws = [first.decide(0.6, 0.6) for _ in range(2000)]
    assert draws == [second.decide(0.6, 0.6) for _ in range(2000)]
    assert 0.45 < np.mean(draws) < 0.55
    # 3 sigma away the decision no longer moves
    assert all(Comparator(noise=0.001).decide(0.6035, 0.6) for _ in range(200))
