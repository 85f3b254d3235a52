from typing import NamedTuple

import numpy as np

CODE_MAX = 63
TAP_UNITS = 64
NOMINAL_LEVELS = (0, 21, 42, 63)
GRAY = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}
SLICE_NAMES = ("B0", "B1", "B2", "B3", "T0", "T1", "T2")
SLICE_WEIGHTS = (1, 2, 4, 8, 16, 16, 16)
SYMBOLS_PER_CYCLE = 8                   # symbols per ck312 cycle
PRE_RANGE = range(-16, 1)
POST_RANGE = range(-24, 1)


# PRBS

def lfsr_bits(nbits, order, tap, seed):
    """Fibonacci LFSR b[n] = b[n-order] ^ b[n-tap].

    The state holds the last `order` bits, b[n-order] in its MSB and b[n-1]
    in its LSB. The seed is that state before the first output, and the first
    bit returned is the new bit b[0], not a seed bit.
    """
    if not isinstance(nbits, (int, np.integer)) or nbits < 0:
        raise ValueError(f"bit count must be a non-negative integer, got {nbits!r}")
    mask = (1 << order) - 1
    if not isinstance(seed, (int, np.integer)) or not 0 < seed <= mask:
        raise ValueError(f"seed must be a non-zero {order}-bit integer, got {seed!r}")

    state = int(seed)
    bits = np.empty(nbits, dtype=np.uint8)
    for n in range(nbits):
        bit = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits[n] = bit
    return bits


def prbs7(nbits, seed=0x7F):
    return lfsr_bits(nbits, 7, 6, seed)


def prbs15(nbits, seed=0x7FFF):
    return lfsr_bits(nbits, 15, 14, seed)


# GRAY MAP

def gray_symbols(bits):
    """Bit pairs to levels 0..3, the first bit of each pair as the MSB."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) % 2:
        raise ValueError("bits must be a flat sequence of even length")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    pairs = bits.reshape(-1, 2).astype(int)
    return np.array([GRAY[tuple(pair)] for pair in pairs], dtype=int)


# TAPS AND LEVELS

def check_taps(taps):
    if len(taps) != 3:
        raise ValueError(f"expected (pre, main, post) taps, got {taps!r}")
    if not all(isinstance(t, (int, np.integer)) and not isinstance(t, bool) for t in taps):
        raise ValueError(f"taps must be integers in 1/64 units, got {taps!r}")
    pre, main, post = (int(t) for t in taps)
    if main <= 0:
        raise ValueError(f"main tap must be positive, got {main}")
    if abs(pre) + main + abs(post) != TAP_UNITS:
        raise ValueError(f"|pre| + main + |post| must be {TAP_UNITS}, got {taps!r}")
    return pre, main, post


def check_fir_taps(taps):
    """One pre tap, the main tap and any number of post taps, in 1/64 units; three taps are the LUT's."""
    if len(taps) < 2:
        raise ValueError(f"expected (pre, main, post...) taps, got {taps!r}")
    if not all(isinstance(t, (int, np.integer)) and not isinstance(t, bool) for t in taps):
        raise ValueError(f"taps must be integers in 1/64 units, got {taps!r}")
    taps = tuple(int(t) for t in taps)
    if taps[1] <= 0:
        raise ValueError(f"main tap must be positive, got {taps[1]}")
    if sum(abs(t) for t in taps) != TAP_UNITS:
        raise ValueError(f"the taps' magnitudes must sum to {TAP_UNITS}, got {taps!r}")
    return taps


def check_levels(levels):
    if len(levels) != 4:
        raise ValueError(f"expected four level codes, got {levels!r}")
    if not all(isinstance(x, (int, np.integer)) and not isinstance(x, bool) for x in levels):
        raise ValueError(f"level codes must be integers, got {levels!r}")
    levels = tuple(int(x) for x in levels)
    if levels[0] < 0 or levels[3] > CODE_MAX or any(b <= a for a, b in zip(levels, levels[1:])):
        raise ValueError(f"level codes must rise within 0..{CODE_MAX}, got {levels!r}")
    return levels


def check_symbols(symbols):
    symbols = np.asarray(symbols)
    if symbols.ndim != 1 or not np.issubdtype(symbols.dtype, np.integer):
        raise ValueError("symbols must be a flat integer sequence")
    if np.any((symbols < 0) | (symbols > 3)):
        raise ValueError("symbols must be levels 0..3")
    return symbols.astype(int)


# LUT

def tap_term(tap, level_code):
    """One tap's share of the LUT sum, in 1/64 code units.

    A negative tap works on the complement code so that no sum goes below 0.
    """
    if tap >= 0:
        return tap * level_code
    return -tap * (CODE_MAX - level_code)


def lut_index(current, previous, before):
    return current * 16 + previous * 4 + before


def lut_code(taps, levels, current, previous, before):
    """code = (sum + 32) >> 6, the sum over (pre, a[m]), (main, a[m-1]), (post, a[m-2])."""
    pre, main, post = taps
    total = (tap_term(pre, levels[current])
             + tap_term(main, levels[previous])
             + tap_term(post, levels[before]))
    return (total + TAP_UNITS // 2) >> 6


def lut(taps, levels=NOMINAL_LEVELS):
    """All 64 codes, indexed by a[m]*16 + a[m-1]*4 + a[m-2]."""
    taps = check_taps(taps)
    levels = check_levels(levels)
    table = [0] * 64
    for current in range(4):
        for previous in range(4):
            for before in range(4):
                index = lut_index(current, previous, before)
                table[index] = lut_code(taps, levels, current, previous, before)
    return table


def ffe_codes(symbols, taps, levels=NOMINAL_LEVELS):
    """DAC code per symbol, with a[-1] = a[-2] = 0 before the sequence."""
    symbols = check_symbols(symbols)
    table = lut(taps, levels)
    history = np.concatenate(([0, 0], symbols))
    return [table[lut_index(history[m + 2], history[m + 1], history[m])]
            for m in range(len(symbols))]


# DAC SLICES

def slice_bits(code):
    """Code to (B0, B1, B2, B3, T0, T1, T2)."""
    if not isinstance(code, (int, np.integer)) or not 0 <= code <= CODE_MAX:
        raise ValueError(f"code must be an integer in 0..{CODE_MAX}, got {code!r}")
    code = int(code)
    binary = tuple((code >> i) & 1 for i in range(4))
    upper = code >> 4
    thermometer = tuple(int(upper > i) for i in range(3))
    return binary + thermometer


def slice_words(codes):
    """Codes to one d[55:0] integer per ck312 cycle.

    Bit d[8*s + j] is slice s for the j-th symbol of the cycle, with j = 0
    the earliest sent.
    """
    codes = list(codes)
    if not codes or len(codes) % SYMBOLS_PER_CYCLE:
        raise ValueError(f"code count must be a non-zero multiple of {SYMBOLS_PER_CYCLE}")
    words = []
    for start in range(0, len(codes), SYMBOLS_PER_CYCLE):
        word = 0
        for j, code in enumerate(codes[start:start + SYMBOLS_PER_CYCLE]):
            for s, bit in enumerate(slice_bits(code)):
                word |= bit << (SYMBOLS_PER_CYCLE * s + j)
        words.append(word)
    return words


# TAP TRAINING

class Training(NamedTuple):
    taps: tuple          # (pre, main, post) in 1/64 units
    height: float        # smallest peak-distortion eye, pulse units
    phase: int           # sampling offset from cursor_index, samples


def cursors(pulse, samples_per_ui, index):
    """Samples one UI apart through pulse[index], and where that sample sits."""
    return pulse[index % samples_per_ui::samples_per_ui], index // samples_per_ui


def equalised_cursors(h, taps):
    """g[k] = c_pre h[k] + c_main h[k-1] + c_post h[k-2].

    The main tap is one symbol late, so the main cursor of g sits one place
    after that of h.
    """
    weights = np.asarray(taps, dtype=float) / TAP_UNITS
    return np.convolve(weights, h)


def peak_distortion_height(g, main, levels=NOMINAL_LEVELS, swing=1.0):
    """Smallest of the three eyes under worst-case ISI.

    Symbols sit at levels/63 of `swing`, so eye i opens by
    g[main] (s[i+1] - s[i]) - (s[3] - s[0]) sum |g[k != main]|.
    LUT rounding, at most half a code, is left out.
    """
    values = np.asarray(levels, dtype=float) / CODE_MAX
    isi = np.sum(np.abs(g)) - abs(g[main])
    step = np.min(np.diff(values))
    return swing * (g[main] * step - (values[3] - values[0]) * isi)


def zero_forcing_taps(h, main):
    """Taps in 1/64 units that null the cursors either side of the equalised main.

    Returned as floats scaled to |pre| + main + |post| = 64.
    """
    h = np.asarray(h, dtype=float)
    if h.ndim != 1 or not np.all(np.isfinite(h)):
        raise ValueError("cursors must be a flat finite sequence")
    if not 0 <= main < len(h):
        raise ValueError(f"main cursor index {main} outside the {len(h)} cursors")

    def at(k):
        return h[k] if 0 <= k < len(h) else 0.0

    # rows are g's pre, main and post cursors, columns (c_pre, c_main, c_post)
    matrix = np.array([[at(main + 1 - r - c) for c in range(3)] for r in (1, 0, -1)])
    target = np.array([0.0, 1.0, 0.0])
    weights = np.linalg.solve(matrix, target)
    return tuple(TAP_UNITS * weights / np.sum(np.abs(weights)))


def tap_grid(pre_range=PRE_RANGE, post_range=POST_RANGE):
    return [(pre, TAP_UNITS - abs(pre) - abs(post), post)
            for pre in pre_range for post in post_range
            if TAP_UNITS - abs(pre) - abs(post) > 0]


def train_taps(pulse, samples_per_ui, cursor_index, levels=NOMINAL_LEVELS, swing=1.0,
               pre_range=PRE_RANGE, post_range=POST_RANGE):
    """Grid taps with the largest smallest-eye at the far end.

    `pulse` is the far-end response to a one-UI pulse, and `swing` is the DAC's
    step from code 0 to code 63 in units of that pulse's height. Sampling
    offsets within half a UI of `cursor_index` are searched.
    """
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or not np.all(np.isfinite(pulse)):
        raise ValueError("pulse must be a flat finite sequence")
    if not isinstance(samples_per_ui, (int, np.integer)) or samples_per_ui < 1:
        raise ValueError(f"samples_per_ui must be a positive integer, got {samples_per_ui!r}")
    if not 0 <= cursor_index < len(pulse) or len(pulse) < 2 * samples_per_ui:
        raise ValueError("pulse too short or cursor_index outside it")
    levels = check_levels(levels)

    grid = tap_grid(pre_range, post_range)
    best = None
    for offset in range(-(samples_per_ui // 2), samples_per_ui - samples_per_ui // 2):
        index = cursor_index + offset
        if not 0 <= index < len(pulse):
            continue
        h, main = cursors(pulse, samples_per_ui, index)
        for taps in grid:
            g = equalised_cursors(h, taps)
            height = peak_distortion_height(g, main + 1, levels, swing)
            if best is None or height > best.height:
                best = Training(taps, float(height), offset)
    return best
