import itertools

import numpy as np
import pytest

from model import ffe

# PRBS

# b[n] = b[n-7] ^ b[n-6] worked by hand from seven ones
PRBS7_FIRST_20 = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0]

# b[n] = b[n-15] ^ b[n-14] from fifteen ones
PRBS15_FIRST_31 = [0] * 14 + [1] + [0] * 13 + [1, 1, 0]


def longest_runs(bits):
    runs = {0: 0, 1: 0}
    for bit, group in itertools.groupby(bits):
        runs[bit] = max(runs[bit], len(list(group)))
    return runs


def test_prbs7_first_bits():
    assert ffe.prbs7(20).tolist() == PRBS7_FIRST_20


def test_prbs7_period_and_runs():
    bits = ffe.prbs7(254)
    assert bits[:127].tolist() == bits[127:].tolist()
    assert bits[:127].sum() == 64
    assert longest_runs(bits[:127]) == {0: 6, 1: 7}
    assert bits[120:127].tolist() == [1] * 7


def test_prbs15_first_bits_and_period():
    bits = ffe.prbs15(2 * 32767)
    assert bits[:31].tolist() == PRBS15_FIRST_31
    assert np.array_equal(bits[:32767], bits[32767:])
    assert bits[:32767].sum() == 16384
    assert longest_runs(bits[:32767]) == {0: 14, 1: 15}


def test_prbs_seed_sets_start():
    # state 0b0000001 holds b[-1] = 1, so b[5] = b[-2] ^ b[-1] = 1 and b[6] = b[-1] ^ b[0] = 1
    assert ffe.prbs7(8, seed=0x01).tolist() == [0, 0, 0, 0, 0, 1, 1, 0]


@pytest.mark.parametrize("seed", [0, 0x80, -1, 1.5])
def test_prbs_rejects_bad_seed(seed):
    with pytest.raises(ValueError):
        ffe.prbs7(10, seed=seed)


# GRAY MAP

def test_gray_pairs():
    bits = [0, 0, 0, 1, 1, 1, 1, 0, 1, 0, 0, 0]
    assert ffe.gray_symbols(bits).tolist() == [0, 1, 2, 3, 3, 0]


@pytest.mark.parametrize("bits", [[0, 1, 1], [0, 2], [[0, 1], [1, 0]]])
def test_gray_rejects_garbled(bits):
    with pytest.raises(ValueError):
        ffe.gray_symbols(bits)


# LUT

def test_plain_taps_delay_levels_one_symbol():
    levels = (1, 22, 41, 62)
    table = ffe.lut((0, 64, 0), levels)
    for index, code in enumerate(table):
        assert code == levels[(index >> 2) & 3]

    symbols = [3, 0, 2, 1, 1, 3]
    assert ffe.ffe_codes(symbols, (0, 64, 0), levels) == [1, 62, 1, 41, 22, 22]


def test_lut_hand_worked():
    levels = (0, 20, 43, 63)
    table = ffe.lut((-5, 47, -12), levels)
    assert table[0 * 16 + 2 * 4 + 1] == 45   # 315 + 2021 + 516 = 2852
    assert table[3 * 16 + 1 * 4 + 2] == 18   # 0 + 940 + 240 = 1180
    assert table[1 * 16 + 0 * 4 + 3] == 3    # 215 + 0 + 0 = 215

    # 504 + 2064 + 344 = 2912 = 45.5 * 64, rounded up
    assert ffe.lut((-8, 48, -8), levels)[9] == 46


def test_ffe_codes_hand_worked():
    codes = ffe.ffe_codes([3, 1, 2, 0], (-5, 47, -12), (0, 20, 43, 63))
    assert codes == [12, 61, 16, 45]


def test_pre_and_post_not_swapped():
    levels = ffe.NOMINAL_LEVELS
    assert ffe.lut((-16, 48, 0), levels)[3 * 16] == 0
    assert ffe.lut((0, 48, -16), levels)[3 * 16] == 16
    assert ffe.lut((-16, 48, 0), levels)[3] == 16
    assert ffe.lut((0, 48, -16), levels)[3] == 0


@pytest.mark.parametrize("levels", [(0, 21, 42, 63), (0, 20, 43, 61), (2, 23, 40, 62)])
def test_lut_range_over_tap_grid(levels):
    for taps in ffe.tap_grid() + [(8, 48, 8), (-32, 32, 0), (0, 1, -63), (63, 1, 0)]:
        table = ffe.lut(taps, levels)
        assert len(table) == 64
        assert all(0 <= code <= 63 for code in table)


def test_lut_extremes_reach_rails():
    table = ffe.lut((-16, 32, -16), ffe.NOMINAL_LEVELS)
    assert table[ffe.lut_index(0, 3, 0)] == 63
    assert table[ffe.lut_index(3, 0, 3)] == 0


@pytest.mark.parametrize("taps", [
    (0, 63, 0), (-8, 48, -9), (8, 0, -56), (-32, -32, 0), (0, 64.0, 0),
    (0, 64), (True, 63, 0), ("0", 64, 0),
])
def test_lut_rejects_garbled_taps(taps):
    with pytest.raises(ValueError):
        ffe.lut(taps, ffe.NOMINAL_LEVELS)


@pytest.mark.parametrize("levels", [(0, 21, 42), (0, 42, 21, 63), (0, 21, 42, 64), (-1, 21, 42, 63),
                                    (0, 21.0, 42, 63)])
def test_lut_rejects_garbled_levels(levels):
    with pytest.raises(ValueError):
        ffe.lut((0, 64, 0), levels)


@pytest.mark.parametrize("symbols", [[0, 4], [-1], [[0, 1]], [0.0, 1.0]])
def test_ffe_codes_rejects_garbled_symbols(symbols):
    with pytest.raises(ValueError):
        ffe.ffe_codes(symbols, (0, 64, 0))


# DAC SLICES

def test_slice_bits_known():
    assert ffe.slice_bits(0) == (0, 0, 0, 0, 0, 0, 0)
    assert ffe.slice_bits(16) == (0, 0, 0, 0, 1, 0, 0)
    assert ffe.slice_bits(37) == (1, 0, 1, 0, 1, 1, 0)
    assert ffe.slice_bits(63) == (1, 1, 1, 1, 1, 1, 1)


def test_slice_weights_sum_to_code():
    for code in range(64):
        bits = ffe.slice_bits(code)
        assert sum(w * b for w, b in zip(ffe.SLICE_WEIGHTS, bits)) == code
        assert list(bits[4:]) == sorted(bits[4:], reverse=True)


@pytest.mark.parametrize("code", [-1, 64, 3.0])
def test_slice_bits_rejects_bad_code(code):
    with pytest.raises(ValueError):
        ffe.slice_bits(code)


def test_slice_word_layout():
    words = ffe.slice_words([63, 0, 0, 0, 0, 0, 0, 16, 1, 0, 0, 0, 0, 0, 0, 32])
    first = sum(1 << b for b in (0, 8, 16, 24, 32, 39, 40, 48))
    second = sum(1 << b for b in (0, 39, 47))
    assert words == [first, second]


@pytest.mark.parametrize("codes", [[], [0] * 7, [0] * 7 + [64]])
def test_slice_words_rejects_garbled(codes):
    with pytest.raises(ValueError):
        ffe.slice_words(codes)


# TAP TRAINING

def sampled_pulse(values, samples_per_ui, lead=2):
    """Piecewise linear pulse through the given cursors, lead UI of zeros before."""
    cursors = np.concatenate((np.zeros(lead), values, [0.0, 0.0]))
    fine = np.arange((len(cursors) - 1) * samples_per_ui + 1) / samples_per_ui
    return np.interp(fine, np.arange(len(cursors)), cursors)


def brute_force_height(h, main, taps, levels=ffe.NOMINAL_LEVELS):
    """Smallest eye over every symbol pattern that reaches the decision."""
    g = np.convolve(np.asarray(taps) / 64, h)
    centre = main + 1
    values = np.asarray(levels) / 63
    reach = [k for k in range(len(g)) if k != centre and abs(g[k]) > 0]
    smallest = np.inf
    for i in range(3):
        worst = {}
        for level in (i, i + 1):
            sums = [g[centre] * values[level] + sum(g[k] * values[a] for k, a in zip(reach, pattern))
                    for pattern in itertools.product(range(4), repeat=len(reach))]
            worst[level] = (min(sums), max(sums))
        smallest = min(smallest, worst[i + 1][0] - worst[i][1])
    return smallest


def test_zero_forcing_post_only():
    taps = ffe.zero_forcing_taps([0.0, 1.0, 0.25, 0.0], 1)
    assert taps == pytest.approx((0.0, 51.2, -12.8))


def test_zero_forcing_pre_only():
    taps = ffe.zero_forcing_taps([0.0, 0.25, 1.0, 0.0], 2)
    assert taps == pytest.approx((-12.8, 51.2, 0.0))


def test_zero_forcing_nulls_neighbours():
    h = [0.1, 0.6, 0.2, 0.05]
    taps = ffe.zero_forcing_taps(h, 1)
    g = np.convolve(taps, h)
    assert g[1] == pytest.approx(0, abs=1e-12)
    assert g[3] == pytest.approx(0, abs=1e-12)
    assert g[2] > 0
    assert sum(abs(x) for x in taps) == pytest.approx(64)


def test_train_post_cursor():
    # post tap x: height*64 = (64 - x)/3 - |16 - 1.25x| - 0.25x, best at x = 13
    pulse = sampled_pulse([1.0, 0.25], 16)
    result = ffe.train_taps(pulse, 16, 2 * 16)
    assert result.taps == (0, 51, -13)
    assert result.height == pytest.approx(13.5 / 64)
    assert result.phase == 0


def test_train_pre_cursor():
    pulse = sampled_pulse([0.25, 1.0], 16)
    result = ffe.train_taps(pulse, 16, 3 * 16, swing=0.5)
    assert result.taps == (-13, 51, 0)
    assert result.height == pytest.approx(0.5 * 13.5 / 64)
    assert result.phase == 0


def test_train_finds_phase():
    pulse = sampled_pulse([1.0, 0.25], 16)
    result = ffe.train_taps(pulse, 16, 2 * 16 + 5)
    assert result.phase == -5
    assert result.taps == (0, 51, -13)


def test_train_matches_brute_force():
    h = [0.1, 0.6, 0.2, 0.05]
    pulse = sampled_pulse(h, 8, lead=1)
    levels = (0, 20, 43, 63)
    result = ffe.train_taps(pulse, 8, 2 * 8, levels=levels)
    start = 2 * 8 + result.phase
    cursors = pulse[start % 8::8]
    main = start // 8
    assert result.height == pytest.approx(brute_force_height(cursors, main, result.taps, levels))
    for taps in [(0, 64, 0), (-4, 48, -12), (-8, 44, -12)]:
        assert brute_force_height(cursors, main, taps, levels) <= result.height + 1e-12
    assert result.taps == tuple(round(x) for x in ffe.zero_forcing_taps(h, 1))


@pytest.mark.parametrize("pulse, samples_per_ui, index", [
    ([], 8, 0), (np.full(32, np.nan), 8, 8), (np.ones(32), 8, 40), (np.ones(32), 0, 8),
    (np.ones((4, 8)), 8, 8), (np.ones(8), 8, 4),
])
def test_train_rejects_garbled(pulse, samples_per_ui, index):
    with pytest.raises(ValueError):
        ffe.train_taps(pulse, samples_per_ui, index)
