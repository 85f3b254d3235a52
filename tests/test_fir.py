import numpy as np
import pytest

from model import eye, ffe, fir, pulse
from test_eye import PRBS, SPU, UI, rectangle, single_pole, slices_of
from test_ffe import brute_force_height, sampled_pulse

# CODES

@pytest.mark.parametrize("taps", [(0, 64, 0), (0, 48, -16), (-8, 44, -12), (-16, 24, -24)])
@pytest.mark.parametrize("levels", [ffe.NOMINAL_LEVELS, (1, 22, 41, 62)])
def test_three_taps_are_the_lut(taps, levels):
    assert fir.codes(PRBS, taps, levels) == ffe.ffe_codes(PRBS, taps, levels)


def test_third_post_tap_hand_worked():
    # post 3 at -8 works on the complement of a[m-4], three symbols after the main's a[m-1]:
    # 8 * 63 = 504 -> code 8 unless a[m-4] = 3
    assert fir.codes([3, 0, 0, 0, 0], (0, 56, 0, 0, -8)) == [8, 63, 8, 8, 0]


def test_pre_tap_leads_the_main():
    # 16 * 63 = 1008 -> 16, then 48 * 63 = 3024 -> 47
    assert fir.codes([3, 0, 0], (16, 48, 0, 0, 0)) == [16, 47, 0]


@pytest.mark.parametrize("taps", [
    (64,), (0, 0, 64), (0, -64, 0, 0), (0, 60, 0, 0), (0, 64.0, 0, 0), (True, 63, 0, 0), (0, 64, 0, 1),
])
def test_codes_refuse_garbled_taps(taps):
    with pytest.raises(ValueError):
        fir.codes(PRBS, taps)


def test_codes_refuse_garbled_symbols():
    with pytest.raises(ValueError):
        fir.codes([0, 4, 1], (0, 64, 0, 0))


# TRAINING

def same(found, grid):
    assert found.taps == grid.taps
    assert found.phase == grid.phase
    assert found.height == pytest.approx(grid.height, rel=1e-12)


def test_heights_against_every_pattern():
    h = np.array([0.1, 0.6, 0.2, 0.05, 0.02])
    taps = (-4, 44, -12, -3, -1)
    levels = (0, 20, 43, 63)
    found = fir.heights(h, 1, [taps], levels, 1.0)[0]
    assert found == pytest.approx(brute_force_height(h, 1, taps, levels))


@pytest.mark.parametrize("cursors, index, swing", [
    ([1.0, 0.25], 2 * 16, 1.0), ([0.25, 1.0], 3 * 16, 0.5), ([1.0, 0.25], 2 * 16 + 5, 1.0),
])
def test_three_taps_match_the_grid(cursors, index, swing):
    pulse = sampled_pulse(cursors, 16)
    same(fir.train_taps(pulse, 16, index, 3, swing=swing),
         ffe.train_taps(pulse, 16, index, swing=swing))


def test_three_taps_match_the_grid_on_uneven_levels():
    pulse = sampled_pulse([0.1, 0.6, 0.2, 0.05], 8, lead=1)
    levels = (0, 20, 43, 63)
    same(fir.train_taps(pulse, 8, 16, 3, levels), ffe.train_taps(pulse, 8, 16, levels=levels))


def test_third_post_cursor_needs_five_taps():
    # a lone cursor 3 UI after the main: three taps cannot reach it, and the fifth tap
    # takes it as a post tap takes a cursor 1 UI after (13.5/64, as ffe's own test)
    pulse = sampled_pulse([1.0, 0.0, 0.0, 0.25], 16)
    three = fir.train_taps(pulse, 16, 2 * 16, 3)
    assert three.taps == (0, 64, 0)
    assert three.height == pytest.approx(1 / 3 - 0.25)
    five = fir.train_taps(pulse, 16, 2 * 16, 5)
    assert five.taps == (0, 51, 0, 0, -13)
    assert five.height == pytest.approx(13.5 / 64)


def test_four_taps_best_over_a_grid():
    h = [0.05, 1.0, 0.4, 0.25]
    pulse = sampled_pulse(h, 8, lead=1)
    result = fir.train_taps(pulse, 8, 16, 4)
    start = 16 + result.phase
    cursors, main = pulse[start % 8::8], start // 8
    grid = [(pre, 64 - abs(pre) - abs(p1) - abs(p2), p1, p2)
            for pre in range(-8, 5) for p1 in range(-28, 5) for p2 in range(-16, 9)
            if 64 - abs(pre) - abs(p1) - abs(p2) > 0]
    best = max(ffe.peak_distortion_height(np.convolve(np.asarray(t) / 64, cursors), main + 1)
               for t in grid)
    assert result.height == pytest.approx(best)
    assert result.height > ffe.train_taps(pulse, 8, 16).height + 0.02


def test_box_around_plain_taps():
    # post 3 at -x gives (64 - x)/3 - |16 - 1.25 x| - 0.25 x in 1/64, rising up to x = 13,
    # so within two units of the plain taps the best is x = 2
    h = np.array([0.0, 1.0, 0.0, 0.0, 0.25])
    taps, height = fir.best_in_box(h, 1, (0, 64, 0, 0, 0), 2)
    assert taps == (0, 62, 0, 0, -2)
    assert height == pytest.approx((62 / 3 - 13.5 - 0.5) / 64)
    assert fir.best_in_box(h, 1, (0, 51, 0, 0, -13), 2)[0] == (0, 51, 0, 0, -13)


def test_worst_case_height_of_given_taps():
    pulse = sampled_pulse([1.0, 0.25], 16)
    plain = fir.worst_case_height(pulse, 16, 2 * 16 + 3, (0, 64, 0))
    assert plain.height == pytest.approx(1 / 3 - 0.25)
    assert plain.phase == -3
    trained = fir.worst_case_height(pulse, 16, 2 * 16, (0, 51, -13, 0))
    assert trained.height == pytest.approx(13.5 / 64)
    with pytest.raises(ValueError):
        fir.worst_case_height(pulse, 16, 2 * 16, (0, 51, -12))


@pytest.mark.parametrize("pulse, samples_per_ui, index, count", [
    ([], 8, 0, 5), (np.full(32, np.nan), 8, 8, 5), (np.ones(32), 8, 40, 5), (np.ones(32), 0, 8, 5),
    (np.ones((4, 8)), 8, 8, 5), (np.ones(32), 8, 8, 1), (np.ones(32), 8, 8, 9), (np.ones(32), 8, 8, 5.0),
])
def test_train_refuses_garbled(pulse, samples_per_ui, index, count):
    with pytest.raises(ValueError):
        fir.train_taps(pulse, samples_per_ui, index, count)


# EYE

def test_start_up_eye_is_the_lane_eye_for_three_taps():
    pulses = slices_of(single_pole(tau=400e-12 / 1.5))
    for taps in [(0, 64, 0), (0, 48, -16)]:
        lane = eye.start_up_eye(pulses, PRBS, taps, ffe.NOMINAL_LEVELS, 8, 40)
        here = fir.start_up_eye(pulses, PRBS, taps, ffe.NOMINAL_LEVELS, 8, 40)
        assert here.height == lane.height
        assert here.width == lane.width
    padded = fir.start_up_eye(pulses, PRBS, (0, 48, -16, 0, 0), ffe.NOMINAL_LEVELS, 8, 40)
    assert padded.height == lane.height


def test_trained_fourth_tap_opens_a_long_tail():
    # one post tap cancels a single pole's tail whole, but not the sum of a fast and a slow pole
    pulses = slices_of(single_pole(0.2, tau=UI / 3) + single_pole(0.1, tau=2 * UI))
    three, four = fir.train(pulses, 3), fir.train(pulses, 4)
    assert three.taps == pulse.train(pulses).taps
    assert four.height > three.height
    eyes = [fir.start_up_eye(pulses, PRBS, taps.taps, ffe.NOMINAL_LEVELS, 8, 40) for taps in (three, four)]
    assert eyes[1].height > eyes[0].height + 0.003


def test_start_up_eye_refuses_garbled():
    with pytest.raises(ValueError):
        fir.start_up_eye(slices_of(single_pole()), PRBS[:20], (0, 64, 0, 0), ffe.NOMINAL_LEVELS,
                         8, 20)


def test_statistical_eye_takes_five_taps():
    # a cursor of a quarter 3 UI after the main: every ISI pattern is likelier than 1e-12,
    # so without noise or jitter the eye is the worst case, 13.5/64 against 1/3 - 1/4
    shape = rectangle()
    shape[5 * SPU:6 * SPU] = 0.3 * 0.25
    pulses = slices_of(shape)
    plain = eye.statistical_eye(pulses, (0, 64, 0), jitter_rms=0.0, noise_rms=0.0)
    five = eye.statistical_eye(pulses, (0, 51, 0, 0, -13), jitter_rms=0.0, noise_rms=0.0)
    assert plain.height == pytest.approx(0.3 * (1 / 3 - 0.25), abs=2e-4)
    assert five.height == pytest.approx(0.3 * 13.5 / 64, abs=2e-4)
    padded = eye.statistical_eye(pulses, (0, 64, 0, 0, 0), jitter_rms=0.0, noise_rms=0.0)
    assert padded.height == pytest.approx(plain.height, abs=1e-9)
    with pytest.raises(ValueError):
        eye.statistical_eye(pulses, (0, 51, 0, 0, -12))
