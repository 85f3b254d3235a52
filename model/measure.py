from typing import NamedTuple

import numpy as np

PHASE_STEPS = 200                       # phase points per UI


# INPUT CHECKS

def check_waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError(f"t and v must be flat and of equal length, got {t.shape} and {v.shape}")
    if len(t) < 2:
        raise ValueError("waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform contains NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must be strictly increasing")
    return t, v


def check_symbols(symbols, name="symbols"):
    symbols = np.asarray(symbols)
    if symbols.ndim != 1 or len(symbols) == 0:
        raise ValueError(f"{name} must be a non-empty flat sequence")
    if not np.issubdtype(symbols.dtype, np.integer) or np.any((symbols < 0) | (symbols > 3)):
        raise ValueError(f"{name} must be PAM4 levels 0..3")
    return symbols.astype(int)


def check_timing(t_first, ui):
    if not (np.isfinite(t_first) and np.isfinite(ui)) or ui <= 0:
        raise ValueError(f"need a finite t_first and a positive ui, got {t_first!r}, {ui!r}")


def check_rising(values, count, name):
    values = np.asarray(values, dtype=float)
    if values.shape != (count,) or not np.all(np.isfinite(values)):
        raise ValueError(f"expected {count} finite {name}, got {values!r}")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} must rise, got {values!r}")
    return values


def sample(t, v, times):
    """Linear interpolation of v at times, all of which must lie within t."""
    if times.size == 0 or times.min() < t[0] or times.max() > t[-1]:
        raise ValueError(f"sample times {times.min():.4g} to {times.max():.4g} "
                         f"leave the waveform's {t[0]:.4g} to {t[-1]:.4g}")
    return np.interp(times, t, v)


# DECODE

def decode(t, v, t_first, ui, thresholds, count=None):
    """Levels 0..3 sampled at t_first + n*ui.

    Without a count, every symbol whose sample time lies within t is decoded.
    """
    t, v = check_waveform(t, v)
    check_timing(t_first, ui)
    thresholds = check_rising(thresholds, 3, "thresholds")
    if count is None:
        count = int(np.floor((t[-1] - t_first) / ui + 1e-9)) + 1
    if count < 1:
        raise ValueError("no symbol fits in the waveform")

    times = t_first + ui * np.arange(count)
    return np.searchsorted(thresholds, sample(t, v, times), side="right")


def align_and_count(received, sent, max_lag, min_compared=None):
    """Lag, errors and symbols compared, where received[n + lag] matches sent[n].

    Every lag from 0 to max_lag that compares at least min_compared symbols
    (all of sent by default) is tried, and the fewest errors per symbol wins.
    """
    received = check_symbols(received, "received")
    sent = check_symbols(sent, "sent")
    if not isinstance(max_lag, (int, np.integer)) or max_lag < 0:
        raise ValueError(f"max_lag must be a non-negative integer, got {max_lag!r}")
    if min_compared is None:
        min_compared = len(sent)

    best = None
    for lag in range(max_lag + 1):
        compared = min(len(sent), len(received) - lag)
        if compared < max(min_compared, 1):
            continue
        errors = int(np.count_nonzero(received[lag:lag + compared] != sent[:compared]))
        if best is None or errors * best[2] < best[1] * compared:
            best = (lag, errors, compared)
    if best is None:
        raise ValueError("received is too short to compare at any lag")
    return best


# ALIGNMENT

class Alignment(NamedTuple):
    t_symbol0: float           # time at which sent symbol 0 is sampled
    first_symbol: int          # first sent symbol sampled within the window
    last_symbol: int           # last one
    correlation: float


def best_alignment(t, v, sent, ui, t_lo, t_hi, steps=16, min_symbols=127):
    """Where the sent sequence lies in the waveform, by correlation.

    Every arrival time of symbol 0 from t[0] onwards is tried on a grid of ui/steps,
    correlating the samples at t0 + n*ui inside [t_lo, t_hi] with the sent levels.
    A best correlation under 0.5 means the waveform does not carry the sequence.
    """
    t, v = check_waveform(t, v)
    sent = check_symbols(sent, "sent")
    check_timing(t_lo, ui)
    if not t[0] <= t_lo < t_hi <= t[-1]:
        raise ValueError(f"window {t_lo:.4g} to {t_hi:.4g} is not inside the waveform")

    symbol = np.arange(len(sent))
    starts, correlations = [], []
    for t0 in t[0] + (ui / steps) * np.arange(int((t_hi - t[0]) / ui * steps)):
        times = t0 + ui * symbol
        inside = (times >= t_lo) & (times <= t_hi)
        if np.count_nonzero(inside) < min_symbols:
            continue
        samples = np.interp(times[inside], t, v)
        levels = sent[inside].astype(float)
        if samples.std() == 0 or levels.std() == 0:
            continue
        starts.append(t0)
        correlations.append(float(np.corrcoef(samples, levels)[0, 1]))
    if not starts:
        raise ValueError(f"fewer than {min_symbols} symbols fit in the window")

    # middle of the best plateau, since a clean eye correlates equally across its top
    best = plateau_centre(np.array(correlations), 1e-6)
    t0, correlation = starts[best], correlations[best]
    if correlation < 0.5:
        raise ValueError(f"the waveform does not carry the sequence (correlation {correlation:.2f})")
    times = t0 + ui * symbol
    inside = np.flatnonzero((times >= t_lo) & (times <= t_hi))
    return Alignment(float(t0), int(inside[0]), int(inside[-1]), correlation)


# EYE

class Eye(NamedTuple):
    heights: np.ndarray        # per eye, bottom to top, waveform units
    widths: np.ndarray         # per eye, UI
    phases: np.ndarray         # per eye, best phase from t_first, UI
    height: float              # smallest eye
    width: float
    phase: float               # phase that maximises the smallest eye, UI
    thresholds: np.ndarray     # eye centres at that phase


def eye_bounds(samples, sent, phases):
    """Lower and upper edge of each eye at every phase, shape (3, phases)."""
    lower = np.empty((3, len(phases)))
    upper = np.empty((3, len(phases)))
    for i in range(3):
        lower[i] = samples[:, sent == i].max(axis=1)
        upper[i] = samples[:, sent == i + 1].min(axis=1)
    return lower, upper


def plateau_centre(values, tolerance):
    """Index of the middle of the flat top around the maximum.

    A clean waveform has a flat eye top, on which argmax alone would return
    its first phase rather than its centre.
    """
    best = int(np.argmax(values))
    top = values[best] - tolerance
    left = right = best
    while left > 0 and values[left - 1] >= top:
        left -= 1
    while right < len(values) - 1 and values[right + 1] >= top:
        right += 1
    return (left + right) // 2


def open_span(phases, height, best):
    """Width of the open region around index best, edges interpolated."""
    if height[best] <= 0:
        return 0.0
    step = phases[1] - phases[0]

    left = best
    while left > 0 and height[left - 1] > 0:
        left -= 1
    start = phases[left]
    if left > 0:
        start -= step * height[left] / (height[left] - height[left - 1])
    else:
        start -= step / 2

    right = best
    while right < len(phases) - 1 and height[right + 1] > 0:
        right += 1
    stop = phases[right]
    if right < len(phases) - 1:
        stop += step * height[right] / (height[right] - height[right + 1])
    else:
        stop += step / 2
    return stop - start


def eye_metrics(t, v, sent_levels, t_first, ui, steps=PHASE_STEPS):
    """The three PAM4 eyes of a known, aligned symbol sequence.

    Symbol n is sampled at t_first + (n + phase)*ui for phases from -0.5 to
    0.5 UI, so the waveform must cover half a UI either side of the symbols.
    Eye i lies between levels i and i+1, and its height at a phase is the
    lowest level i+1 sample less the highest level i sample.
    """
    t, v = check_waveform(t, v)
    sent = check_symbols(sent_levels, "sent_levels")
    check_timing(t_first, ui)
    missing = sorted(set(range(4)) - set(sent.tolist()))
    if missing:
        raise ValueError(f"sent_levels never visits level(s) {missing}")
    if steps < 4:
        raise ValueError("need at least four phase steps")

    phases = -0.5 + np.arange(steps) / steps
    times = t_first + ui * (np.arange(len(sent))[None, :] + phases[:, None])
    samples = sample(t, v, times.ravel()).reshape(times.shape)
    lower, upper = eye_bounds(samples, sent, phases)
    height = upper - lower

    tolerance = 1e-9 * (v.max() - v.min())
    best = np.array([plateau_centre(height[i], tolerance) for i in range(3)])
    heights = height.max(axis=1)
    widths = np.array([open_span(phases, height[i], best[i]) for i in range(3)])

    common = plateau_centre(height.min(axis=0), tolerance)
    thresholds = (lower[:, common] + upper[:, common]) / 2
    return Eye(heights, widths, phases[best], float(heights.min()), float(widths.min()),
               float(phases[common]), thresholds)


# AVERAGES

def time_average(t, v, start, stop):
    """Mean of v over [start, stop], weighted by time, so dense steps at edges do not bias it."""
    t, v = check_waveform(t, v)
    if not (np.isfinite(start) and np.isfinite(stop)) or not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start!r} to {stop!r} is not inside the waveform")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.interp(times, t, v)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / (stop - start))


# LEVEL MISMATCH

def level_samples(t, v, sent_levels, t_first, ui, phase=0.0):
    """The samples of each of the four levels at one phase."""
    t, v = check_waveform(t, v)
    sent = check_symbols(sent_levels, "sent_levels")
    check_timing(t_first, ui)
    if set(sent.tolist()) != {0, 1, 2, 3}:
        raise ValueError("sent_levels must visit all four levels")
    values = sample(t, v, t_first + ui * (np.arange(len(sent)) + phase))
    return [values[sent == i] for i in range(4)]


def mean_levels(t, v, sent_levels, t_first, ui, phase=0.0):
    """Mean sample of each level at one phase."""
    return np.array([s.mean() for s in level_samples(t, v, sent_levels, t_first, ui, phase)])


def rlm(levels):
    """1 - 2*delta/d, d = (v3 - v0)/3 and delta the worst inner-level error."""
    levels = check_rising(levels, 4, "levels")

    step = (levels[3] - levels[0]) / 3
    ideal = levels[0] + step * np.array([1, 2])
    delta = np.max(np.abs(levels[1:3] - ideal))
    return float(1 - 2 * delta / step)


# CROSSINGS

def crossing(t, v, level, t_lo, t_hi, rising):
    """Time at which v crosses level in one direction inside [t_lo, t_hi].

    Exactly one such crossing must lie in the window; none or several means the
    window or the edge asked for is wrong, so both raise.
    """
    t, v = check_waveform(t, v)
    if not (np.isfinite(level) and np.isfinite(t_lo) and np.isfinite(t_hi)):
        raise ValueError(f"need a finite level and window, got {level!r}, {t_lo!r}, {t_hi!r}")
    if not t[0] <= t_lo < t_hi <= t[-1]:
        raise ValueError(f"window {t_lo:.4g} to {t_hi:.4g} is not inside the waveform")

    times = np.concatenate([[t_lo], t[(t > t_lo) & (t < t_hi)], [t_hi]])
    values = np.interp(times, t, v) - level
    before, after = values[:-1], values[1:]
    if rising:
        found = np.flatnonzero((before < 0) & (after >= 0))
    else:
        found = np.flatnonzero((before > 0) & (after <= 0))
    edge = "rising" if rising else "falling"
    if len(found) != 1:
        raise ValueError(f"{len(found)} {edge} crossings of {level:.4g} "
                         f"between {t_lo:.4g} and {t_hi:.4g}, expected one")
    k = found[0]
    return float(times[k] + (times[k + 1] - times[k]) * before[k] / (before[k] - after[k]))


def transition_time(t, v, low, high, t_lo, t_hi, rising):
    """10 to 90 % time of the one edge between the settled levels low and high."""
    if not (np.isfinite(low) and np.isfinite(high)) or high <= low:
        raise ValueError(f"need finite levels with high above low, got {low!r}, {high!r}")
    ten = low + 0.1 * (high - low)
    ninety = low + 0.9 * (high - low)
    first, last = (ten, ninety) if rising else (ninety, ten)
    return (crossing(t, v, last, t_lo, t_hi, rising)
            - crossing(t, v, first, t_lo, t_hi, rising))


# ARRIVAL

class Arrival(NamedTuple):
    delay: float               # shift of the reference that matches the waveform best
    correlation: float


def arrival(t, v, t_ref, ref, expected, ui, t_lo, t_hi, steps=32, min_correlation=0.9):
    """Delay of v against a reference waveform, searched within half a UI of expected.

    The samples of v inside [t_lo, t_hi] are correlated with ref shifted by each
    trial delay. A best correlation under min_correlation, or a best at either end
    of the search, means the waveform arrives elsewhere or carries another
    sequence, and raises.
    """
    t, v = check_waveform(t, v)
    t_ref, ref = check_waveform(t_ref, ref)
    check_timing(expected, ui)
    if not t[0] <= t_lo < t_hi <= t[-1]:
        raise ValueError(f"window {t_lo:.4g} to {t_hi:.4g} is not inside the waveform")
    inside = (t >= t_lo) & (t <= t_hi)
    times, values = t[inside], v[inside]
    if len(times) < 16 or values.std() == 0:
        raise ValueError("the window holds no usable waveform")

    delays = expected + ui * (np.arange(steps + 1) / steps - 0.5)
    if times[0] - delays.max() < t_ref[0] or times[-1] - delays.min() > t_ref[-1]:
        raise ValueError("the reference does not cover the window at every trial delay")
    correlations = np.array([np.corrcoef(values, np.interp(times - d, t_ref, ref))[0, 1]
                             for d in delays])
    best = int(np.nanargmax(correlations))
    if correlations[best] < min_correlation:
        raise ValueError(f"no arrival within half a UI of {expected:.4g} "
                         f"(best correlation {correlations[best]:.2f})")
    if best in (0, steps):
        raise ValueError(f"the best arrival lies at the edge of the search, "
                         f"{delays[best] - expected:+.3g} s from {expected:.4g}")
    return Arrival(float(delays[best]), float(correlations[best]))


def median_levels(t, v, sent_levels, t_first, ui, phase=0.0):
    """Median sample of each level at one phase, which a few wrong symbols do not move."""
    return np.array([np.median(s) for s in level_samples(t, v, sent_levels, t_first, ui, phase)])
