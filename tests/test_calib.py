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


# CASES ON A PART'S TABLES

def skewed_part():
    """Nominal replica and ladder with pads 5 % wider and 12 mV low, as a block run might give."""
    good = Calibration.nominal("typ")
    codes = np.arange(64)
    padp = VDD / 4 - 0.012 + 1.05 * VDD * codes / 126
    padn = 3 * VDD / 4 - 0.012 - 1.05 * VDD * codes / 126
    return Calibration(good.pull_up, good.pull_down, good.ladder, padp, padn, Comparator(0.002))


def test_part_lsb_is_its_own_span():
    assert skewed_part().lsb() == pytest.approx(1.05 * VDD / 63)
    assert Calibration.nominal("typ").lsb() == pytest.approx(VDD / 63, rel=5e-3)


def test_levels_moved_in_the_part_lsb_both_ways():
    part = skewed_part()
    up = part.levels_moved({21: 0.6})
    down = part.levels_moved({42: -0.6})
    assert up.level_error((0, 21, 42, 63)) == pytest.approx(0.6, abs=1e-9)
    assert down.level_error((0, 21, 42, 63)) == pytest.approx(0.6, abs=1e-9)
    assert (up.padp - part.padp)[21] == pytest.approx(0.3 * part.lsb())
    assert (up.padn - part.padn)[21] == pytest.approx(-0.3 * part.lsb())
    assert (down.padp - part.padp)[42] < 0
    assert np.array_equal(up.padp[:21], part.padp[:21])


def test_level_placed_on_the_part_grid():
    part = skewed_part().levels_moved({21: -0.2})
    placed = part.level_placed(21, 21.6)
    level = (placed.padp - placed.padn) - (placed.padp[0] - placed.padn[0])
    assert level[21] / placed.lsb() == pytest.approx(21.6)
    # the common mode stays
    assert placed.padp[21] + placed.padn[21] == pytest.approx(part.padp[21] + part.padn[21])


def test_replica_placed_puts_the_target_where_asked():
    part = Calibration.nominal("typ")
    assert part.replica_placed(30.18).pull_down_target() == pytest.approx(30.18)
    assert part.replica_placed(3.5).pull_down_target() == pytest.approx(3.5)
    weak = part.replica_placed(31, share=0.92)
    assert weak.pull_down[31] * calib.R_PRECISION == pytest.approx(0.92)
    assert weak.pull_up[20] / weak.pull_down[20] == pytest.approx(part.pull_up[20] / part.pull_down[20])
    with pytest.raises(ValueError):
        part.replica_placed(32)
    with pytest.raises(ValueError):
        part.replica_scaled(0.0)


def test_pull_up_placed_meets_the_given_pull_down_code():
    part = Calibration.nominal("slow").replica_placed(15.3)
    placed = part.pull_up_placed(16.3, 15)
    assert placed.pull_up_target(15) == pytest.approx(16.3)
    assert placed.pull_up_target(16) > 16.3
    assert np.array_equal(placed.pull_down, part.pull_down)
    assert part.pull_up_placed(4.7, 20).pull_up_target(20) == pytest.approx(4.7)
    with pytest.raises(ValueError):
        part.pull_up_placed(-0.5, 15)


def test_pull_up_placed_on_the_precision_resistor():
    part = Calibration.nominal("fast").replica_placed(9.8)
    placed = part.pull_up_placed(12.6)
    assert placed.pull_up_target() == pytest.approx(12.6)
    conductance = np.interp(12.6, np.arange(32), placed.pull_up)
    assert conductance * calib.R_PRECISION == pytest.approx(1.0)
    # pull-down code 9 is weaker than the resistor, so the pull-up meets it lower
    assert placed.pull_up_target(9) < 12.6 < placed.pull_up_target(10)
    assert np.array_equal(placed.pull_down, part.pull_down)


def test_impedance_codes_keep_the_lower_pull_down_code_and_add_its_half_code():
    part = Calibration.nominal("typ")
    # no offset: both bands empty, so each crossing sits on a half code
    model = part.replica_placed(15.3).pull_up_placed(16.3, 15).changed(comparator=Comparator(0.0))
    assert model.impedance_codes() == (17, 15)
    model = part.replica_placed(15.7).pull_up_placed(16.2, 15).changed(comparator=Comparator(0.0))
    assert model.impedance_codes() == (17, 15)
    # a one-code band splits the pull-down, and the pull-up keeps its own nearest code
    for offset in (0.003, -0.003):
        model = part.replica_placed(15.7).pull_up_placed(16.2, 16).changed(comparator=Comparator(offset))
        assert model.band(0) == ([16], 17)
        assert model.impedance_codes() == (16, 16)
    # no crossing keeps the end code
    assert part.replica_placed(31, share=0.9).impedance_codes()[1] == 31
    assert part.replica_placed(0, share=1.2).impedance_codes()[1] == 0


def test_slices_changed_matches_the_nominal_cases():
    part = Calibration.nominal("typ")
    # nominal() takes the slice units at codes 15 and 16, the codes nearest its targets
    for options, nominal in (({"imbalance": 0.03}, {"imbalance": 0.03}),
                             ({"scale": 0.6}, {"slice_scale": 0.6})):
        moved = part.slices_changed(16, 15, **options)
        assert np.allclose(moved.padp, Calibration.nominal("typ", **nominal).padp, atol=1e-6)
    stronger = part.slices_changed(16, 15, imbalance=0.03)
    assert np.all(stronger.padp[1:] > part.padp[1:])
    assert stronger.level_error((0, 21, 42, 63)) < 0.01


def test_changed_keeps_the_rest_and_refuses_unknown_tables():
    part = skewed_part()
    stuck = part.changed(comparator=Comparator(stuck=1))
    assert stuck.comparator.stuck == 1 and part.comparator.stuck is None
    assert np.array_equal(stuck.padp, part.padp) and stuck.vdd == part.vdd
    with pytest.raises(ValueError):
        part.changed(pads=np.zeros(64))
    with pytest.raises(ValueError):
        part.changed(padp=np.zeros(63))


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


def test_band_spans_twice_the_offset_in_codes():
    # 1.5 % a code moves zq 4.5 mV at vdd/2, so 6 mV either side of 15.5 spans 14.17 to 16.83
    part = Calibration.nominal("typ").replica_placed(15.5)
    assert part.changed(comparator=Comparator()).band(0) == ([], 16)
    down, past = part.changed(comparator=Comparator(offset=0.006)).band(0)
    assert down == [15, 16] and past == 17
    # the other sign of offset flips the other order first, over the same codes
    assert part.changed(comparator=Comparator(offset=-0.006)).band(0) == (down, past)
    up, past = part.changed(comparator=Comparator(offset=0.006)).band(1, zpd=15)
    assert len(up) in (2, 3) and past == up[-1] + 1
    stuck = part.changed(comparator=Comparator(stuck=1)).band(0)
    assert stuck == (list(range(32)), None)
    with pytest.raises(ValueError):
        part.band(2)


def test_offset_covering_is_half_the_shortest_span():
    part = Calibration.nominal("typ")
    step = VDD / 1008
    assert part.offset_covering(29) == pytest.approx(28 * step / 2)
    assert part.offset_covering(2) == pytest.approx(step / 2)

    # a short step near the start of group 0 and one near the end of group 3, each the shorter
    early, late = part.ladder.copy(), part.ladder.copy()
    early[3:63] -= 0.2 * step
    late[(3 << 6) + 60:(3 << 6) + 63] -= 0.4 * step
    assert part.changed(ladder=early).offset_covering(29) == pytest.approx(27.8 * step / 2)
    assert part.changed(ladder=late).offset_covering(29) == pytest.approx(27.6 * step / 2)
    both = early.copy()
    both[(3 << 6) + 60:(3 << 6) + 63] -= 0.4 * step
    assert part.changed(ladder=both).offset_covering(29) == pytest.approx(27.6 * step / 2)
    both = late.copy()
    both[3:63] -= 0.6 * step
    assert part.changed(ladder=both).offset_covering(29) == pytest.approx(27.4 * step / 2)


def test_offset_covering_refuses_garbled_input():
    part = Calibration.nominal("typ")
    for taps in (1, 64, 28.5, None):
        with pytest.raises(ValueError):
            part.offset_covering(taps)
    falling = part.ladder.copy()
    falling[(2 << 6) + 10] = falling[(2 << 6) + 12]
    with pytest.raises(ValueError):
        part.changed(ladder=falling).offset_covering(29)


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
