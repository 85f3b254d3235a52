from itertools import product

import numpy as np

from model import eye, ffe, pulse

MAIN = 1                                # taps run (pre, main, post 1, post 2, ...)


# TAPS AND CODES

def codes(symbols, taps, levels=ffe.NOMINAL_LEVELS):
    """DAC code per symbol, tap k on a[m - k], every symbol before the sequence at level 0.

    With three taps these are exactly the codes of the lane's LUT (ffe.ffe_codes).
    """
    symbols = ffe.check_symbols(symbols)
    taps = ffe.check_fir_taps(taps)
    levels = ffe.check_levels(levels)
    history = np.concatenate((np.zeros(len(taps) - 1, dtype=int), symbols))
    result = []
    for m in range(len(symbols)):
        now = m + len(taps) - 1
        total = sum(ffe.tap_term(tap, levels[history[now - k]]) for k, tap in enumerate(taps))
        result.append((total + ffe.TAP_UNITS // 2) >> 6)
    return result


# TRAINING

def heights(h, main, candidates, levels, swing):
    """Peak-distortion smallest eye for each row of candidate taps, as ffe.peak_distortion_height."""
    weights = np.asarray(candidates, dtype=float) / ffe.TAP_UNITS
    count = weights.shape[1]
    shifted = np.zeros((count, len(h) + count - 1))
    for k in range(count):
        shifted[k, k:k + len(h)] = h
    g = weights @ shifted
    values = np.asarray(levels, dtype=float) / ffe.CODE_MAX
    centre = main + MAIN
    isi = np.sum(np.abs(g), axis=1) - np.abs(g[:, centre])
    return swing * (g[:, centre] * np.min(np.diff(values)) - (values[3] - values[0]) * isi)


def climb(h, main, count, levels, swing):
    """Integer taps with a locally largest peak-distortion eye, from the plain taps up.

    Each step moves every tap but the main by -1, 0 or +1, gives the main tap what
    is left of 64 and takes the best of those moves. The climb stops where no move
    gains, which is a local best only, so callers compare it with the grid's three taps.
    """
    others = [k for k in range(count) if k != MAIN]
    moves = np.array([m for m in product((-1, 0, 1), repeat=len(others)) if any(m)])
    current = np.zeros(count, dtype=int)
    current[MAIN] = ffe.TAP_UNITS
    best = heights(h, main, current[None, :], levels, swing)[0]
    while True:
        candidates = np.repeat(current[None, :], len(moves), axis=0)
        candidates[:, others] += moves
        candidates[:, MAIN] = ffe.TAP_UNITS - np.sum(np.abs(candidates[:, others]), axis=1)
        candidates = candidates[candidates[:, MAIN] > 0]
        found = heights(h, main, candidates, levels, swing)
        pick = int(np.argmax(found))
        if found[pick] <= best + 1e-15:
            return tuple(int(t) for t in current), float(best)
        current, best = candidates[pick], found[pick]


def phase_cursors(volts, samples_per_ui, cursor_index):
    """(offset, cursors, main index) at every sample phase within half a UI of cursor_index."""
    for offset in range(-(samples_per_ui // 2), samples_per_ui - samples_per_ui // 2):
        index = cursor_index + offset
        if 0 <= index < len(volts):
            yield (offset, *ffe.cursors(volts, samples_per_ui, index))


def train_taps(volts, samples_per_ui, cursor_index, count, levels=ffe.NOMINAL_LEVELS, swing=1.0):
    """Taps of the given count with the largest smallest-eye, phases within half a UI searched.

    The arguments are those of ffe.train_taps, which searches a grid of three taps.
    """
    volts = np.asarray(volts, dtype=float)
    if volts.ndim != 1 or not np.all(np.isfinite(volts)):
        raise ValueError("pulse must be a flat finite sequence")
    if not isinstance(samples_per_ui, (int, np.integer)) or samples_per_ui < 1:
        raise ValueError(f"samples_per_ui must be a positive integer, got {samples_per_ui!r}")
    if not 0 <= cursor_index < len(volts) or len(volts) < 2 * samples_per_ui:
        raise ValueError("pulse too short or cursor_index outside it")
    if not isinstance(count, (int, np.integer)) or not 2 <= count <= 8:
        raise ValueError(f"tap count must be 2 to 8, got {count!r}")
    levels = ffe.check_levels(levels)

    best = None
    for offset, h, main in phase_cursors(volts, samples_per_ui, cursor_index):
        taps, height = climb(h, main, count, levels, swing)
        if best is None or height > best.height:
            best = ffe.Training(taps, height, offset)
    return best


def best_in_box(h, main, taps, reach, levels=ffe.NOMINAL_LEVELS, swing=1.0):
    """Best taps within reach units of the given taps on every tap but the main, and their height.

    An exhaustive check of a climb's end, which the climb itself cannot give.
    """
    taps = ffe.check_fir_taps(taps)
    others = [k for k in range(len(taps)) if k != MAIN]
    steps = np.array(list(product(range(-reach, reach + 1), repeat=len(others))))
    candidates = np.repeat(np.array(taps)[None, :], len(steps), axis=0)
    candidates[:, others] += steps
    candidates[:, MAIN] = ffe.TAP_UNITS - np.sum(np.abs(candidates[:, others]), axis=1)
    candidates = candidates[candidates[:, MAIN] > 0]
    found = heights(h, main, candidates, levels, swing)
    pick = int(np.argmax(found))
    return tuple(int(t) for t in candidates[pick]), float(found[pick])


def worst_case_height(volts, samples_per_ui, cursor_index, taps, levels=ffe.NOMINAL_LEVELS,
                      swing=1.0):
    """Peak-distortion smallest eye of given taps at their best phase within half a UI."""
    volts = np.asarray(volts, dtype=float)
    taps = ffe.check_fir_taps(taps)
    best = None
    for offset, h, main in phase_cursors(volts, samples_per_ui, cursor_index):
        height = float(heights(h, main, [taps], levels, swing)[0])
        if best is None or height > best.height:
            best = ffe.Training(taps, height, offset)
    return best


def train(pulses, count, levels=ffe.NOMINAL_LEVELS, ui=pulse.UI):
    """Taps of the given count trained on this corner's summed full-scale pulse, as pulse.train."""
    volts = pulse.full_scale(pulses)
    step = pulses[ffe.SLICE_NAMES[0]].time[1] - pulses[ffe.SLICE_NAMES[0]].time[0]
    samples_per_ui = int(round(ui / step))
    main = int(np.argmax(volts))
    training = train_taps(volts, samples_per_ui, main, count, levels=levels)
    return pulse.Taps(training.taps, training.height, main + training.phase)


# EYE AFTER THE LANE'S START-UP

def start_up_eye(pulses, sent, taps, levels, first, last, start_up=eye.START_UP, ui=pulse.UI):
    """eye.start_up_eye for any number of post taps; with three taps the two agree exactly."""
    return eye.start_up_eye(pulses, sent, taps, levels, first, last, start_up, ui, coder=codes)
