from typing import NamedTuple

import numpy as np
from scipy.special import ndtr, ndtri

from model import ffe, measure, pulse

TARGET = 1e-12                          # probability that a symbol crosses the eye's edge
JITTER_RMS = 1.5e-12                    # s
NOISE_RMS = 2e-3                        # V
PHASES = 32                             # sampling phases per UI
JITTER_POINTS = 15                      # phase offsets each side of zero, half a sigma apart
BIN = 0.1e-3                            # V, width of the ISI histogram bins


# DETERMINISTIC EYE

def symbol_timing(pulses, first, ui=pulse.UI):
    """Sample time of symbol `first` in code_waveform's time.

    The main tap is one symbol late, so symbol n is sent as the main cursor of code n+1.
    """
    full = pulse.full_scale(pulses)
    step = pulses[ffe.SLICE_NAMES[0]].time[1] - pulses[ffe.SLICE_NAMES[0]].time[0]
    return main_index(full) * step + (first + 1) * ui


def main_index(volts):
    """Peak of a pulse, the middle of its top where that is flat."""
    return measure.plateau_centre(volts, 1e-9 * np.max(np.abs(volts)))


def deterministic_eye(pulses, symbols, taps, levels=ffe.NOMINAL_LEVELS, first=8, ui=pulse.UI):
    """Eye of a given symbol sequence at the far end, from the slices' pulses, every slice off before it.

    The first symbols fill the FFE's history and are not judged, nor is the
    last, whose main cursor is never sent. The lane never starts from every
    slice off, and the channel's tail carries that start well past symbol 8,
    so the benches judge start_up_eye. This eye stays as the all-off figure
    that make model-vs-lane prints beside it.
    """
    symbols = ffe.check_symbols(symbols)
    if not 0 <= first < len(symbols) - 2:
        raise ValueError(f"need more than {first + 2} symbols")
    codes = ffe.ffe_codes(symbols, taps, levels)
    t, far = pulse.code_waveform(pulses, codes, ui)
    judged = symbols[first:-1]
    t_first = symbol_timing(pulses, first, ui)

    # The equalised eye need not centre on the pulse's peak, so search again
    # half a UI either side of the first search's best phase.
    rough = measure.eye_metrics(t, far, judged, t_first, ui)
    return measure.eye_metrics(t, far, judged, t_first + rough.phase * ui, ui)


# LANE START-UP
# At the operating point every clock is low, so no pulse window is open and both
# pads sit at the same level. Once the clocks run, the serialiser sends code 0
# for a cycle and a half (its power-up state, then the word held on d before the
# first launch), and then code 0 of the stream.

START_UP = (0,) * 12
FFE_LAG = 1                             # symbol n is the main cursor of code n + 1


def start_up_wave(pulses, codes, start_up=START_UP, ui=pulse.UI):
    """Far end for codes sent after the lane's start-up, and the time of code 0.

    The pads held at the same level are the mean of every slice on and every
    slice off, each held for the whole pulse record.
    """
    start_up = np.asarray(start_up)
    if start_up.ndim != 1 or (start_up.size and not np.issubdtype(start_up.dtype, np.integer)):
        raise ValueError("start-up codes must be a flat integer sequence")
    if np.any((start_up < 0) | (start_up > ffe.CODE_MAX)):
        raise ValueError(f"start-up codes must be within 0..{ffe.CODE_MAX}")
    history = pulse.SPAN_UI
    lead = start_up.tolist() + list(codes)
    t, high = pulse.code_waveform(pulses, [ffe.CODE_MAX] * history + lead, ui)
    _, low = pulse.code_waveform(pulses, [0] * history + lead, ui)
    return t, (high + low) / 2, (history + len(start_up)) * ui


def start_up_eye(pulses, sent, taps, levels, first, last, start_up=START_UP, ui=pulse.UI,
                 coder=ffe.ffe_codes):
    """Far-end eye of sent[first:last], the whole of sent going out after the lane's start-up.

    The channel's tail carries the history far, so the blocks bench's row and
    the lane's own model figure both come from here, on the lane's stream and
    judged symbols. coder(sent, taps, levels) gives the codes, the lane's LUT unless
    another FFE is asked for.
    """
    sent = ffe.check_symbols(sent)
    if not 0 <= first < last <= len(sent) - FFE_LAG:
        raise ValueError(f"judged symbols {first}..{last} do not fit {len(sent)} sent")
    codes = coder(sent, taps, levels)
    t, far, t_zero = start_up_wave(pulses, codes, start_up, ui)
    judged = sent[first:last]
    t_first = t_zero + symbol_timing(pulses, first, ui)
    rough = measure.eye_metrics(t, far, judged, t_first, ui)
    return measure.eye_metrics(t, far, judged, t_first + rough.phase * ui, ui)


# STATISTICAL EYE

class StatisticalEye(NamedTuple):
    heights: np.ndarray     # per eye at its best phase, V
    widths: np.ndarray      # per eye, UI, where its height stays above 0
    height: float           # smallest eye
    width: float
    phases: np.ndarray      # best phase of each eye from the response's peak, UI


def symbol_response(pulses, taps, ui=pulse.UI):
    """Far-end response to one symbol of value 1 (level 63), through the taps.

    code m = (pre a[m] + main a[m-1] + post a[m-2]) / 64 in full-scale units, so a
    symbol goes out at the pre tap first and at the main tap one code later. Further
    post taps follow a code apart (model/fir.py). A negative tap on the complement
    code adds only a constant, and LUT rounding is left out.
    """
    full = pulse.full_scale(pulses)
    step = pulses[ffe.SLICE_NAMES[0]].time[1] - pulses[ffe.SLICE_NAMES[0]].time[0]
    shift = int(round(ui / step))
    taps = ffe.check_fir_taps(taps)
    response = np.zeros(len(full) + (len(taps) - 1) * shift)
    for k, tap in enumerate(taps):
        response[k * shift:k * shift + len(full)] += tap / ffe.TAP_UNITS * full
    return np.arange(len(response)) * step, response


def cursors_at(time, response, t_main, ui, before=4, after=200):
    """Samples at t_main + k*ui for k from -before to after; index before is the main cursor."""
    times = t_main + ui * np.arange(-before, after + 1)
    return np.interp(times, time, response, left=0.0, right=0.0)


def worst_case_centre(time, response, t_main, ui, values, steps=64):
    """Offset from t_main, in UI, of the largest smallest eye under worst-case ISI."""
    offsets = -0.5 + np.arange(steps) / steps
    heights = []
    for offset in offsets:
        c = cursors_at(time, response, t_main + offset * ui, ui)
        isi = np.sum(np.abs(c)) - abs(c[4])
        heights.append(c[4] * np.min(np.diff(values)) - (values[-1] - values[0]) * isi)
    return offsets[int(np.argmax(heights))]


def isi_histogram(cursors, values, grid):
    """Probability of each ISI sum on grid, symbols independent and equally likely."""
    first, span = isi_span(cursors, values, grid[1] - grid[0])
    start = int(np.argmin(np.abs(grid))) + first
    if start < 0 or start + len(span) > len(grid):
        raise ValueError("ISI sums reach beyond the grid; widen it")
    histogram = np.zeros(len(grid))
    histogram[start:start + len(span)] = span
    return histogram


def isi_span(cursors, values, bin_width):
    """First bin from zero and the probabilities of the ISI sums from there to the largest.

    Each cursor moves the sum by round(c * value / bin_width) bins. The smallest
    cursors go in first, so the array stays short until the few large ones.
    """
    order = np.argsort(np.abs(cursors), kind="stable")
    shifts = np.round(np.outer(np.asarray(cursors)[order], values) / bin_width).astype(int)
    shifts = shifts[np.any(shifts != 0, axis=1)]
    low = shifts.min(axis=1)
    shifts = shifts - low[:, None]
    widths = shifts.max(axis=1)

    # A kernel much wider than the number of levels is mostly zeros, so those
    # cursors add shifted copies instead of convolving.
    narrow = widths < 2 * len(values)
    kernels = np.zeros((np.count_nonzero(narrow), 2 * len(values)))
    np.add.at(kernels, (np.arange(len(kernels))[:, None], shifts[narrow]), 1 / len(values))

    # NARROW CURSORS
    span = np.ones(1)
    for kernel, width in zip(kernels, widths[narrow].tolist()):
        span = np.convolve(span, kernel[:width + 1])

    # WIDE CURSORS
    for row, width in zip(shifts[~narrow].tolist(), widths[~narrow].tolist()):
        spread = np.zeros(len(span) + width)
        for shift in row:
            spread[shift:shift + len(span)] += span
        span = spread / len(values)
    return int(low.sum()), span


def add_shifted(total, histogram, shift):
    """total[j + shift] += histogram[j]; the grid is wide enough that nothing falls off."""
    if shift >= 0:
        total[shift:] += histogram[:len(histogram) - shift]
    else:
        total[:shift] += histogram[-shift:]


def noise_kernel(sigma, bin_width):
    """Gaussian noise as bin probabilities, out to 9 sigma."""
    if sigma == 0:
        return np.ones(1)
    half = int(np.ceil(9 * sigma / bin_width))
    edges = (np.arange(-half, half + 2) - 0.5) * bin_width
    return np.diff(ndtr(edges / sigma))


def tail_crossing(histogram, grid, probability, upper):
    """Voltage beyond which only `probability` of the distribution lies, on the upper or lower side.

    The tail is known at bin edges and interpolated in its log between them. A
    distribution that ends in a bin, as one without noise does, ends at its centre.
    """
    bin_width = grid[1] - grid[0]
    if upper:
        tail = np.cumsum(histogram[::-1])[::-1]          # P(V >= lower edge of bin)
        edges = grid - bin_width / 2
    else:
        tail = np.cumsum(histogram)                       # P(V <= upper edge of bin)
        edges = grid + bin_width / 2
    beyond = tail > probability
    if not np.any(beyond) or beyond.all():
        raise ValueError("eye edge outside the histogram; widen the grid")
    if upper:
        index = np.flatnonzero(beyond)[-1]                # last bin still above probability
        p_in, p_out = tail[index], tail[index + 1]
        x_in, x_out = edges[index], edges[index + 1]
    else:
        index = np.flatnonzero(beyond)[0]
        p_in, p_out = tail[index], tail[index - 1]
        x_in, x_out = edges[index], edges[index - 1]
    if p_out <= 0:
        return grid[index]
    share = np.log(p_in / probability) / np.log(p_in / p_out)
    return x_in + share * (x_out - x_in)


def level_histograms(time, response, t_sample, ui, values, grid, jitter_rms, noise_rms):
    """Distribution of the sample for each sent level, over ISI, jitter and noise."""
    if jitter_rms > 0:
        offsets = jitter_rms * 0.5 * np.arange(-JITTER_POINTS, JITTER_POINTS + 1)
        weights = np.exp(-0.5 * (offsets / jitter_rms) ** 2)
    else:
        offsets, weights = np.zeros(1), np.ones(1)
    weights = weights / weights.sum()
    bin_width = grid[1] - grid[0]

    # JITTER AS A MIX OF SAMPLING PHASES
    levels = np.zeros((len(values), len(grid)))
    for offset, weight in zip(offsets, weights):
        c = cursors_at(time, response, t_sample + offset, ui)
        main, rest = c[4], np.delete(c, 4)
        isi = isi_histogram(rest, values, grid)
        for i, value in enumerate(values):
            add_shifted(levels[i], weight * isi, int(round(main * value / bin_width)))

    # NOISE
    kernel = noise_kernel(noise_rms, bin_width)
    return np.array([np.convolve(level, kernel, mode="same") for level in levels])


def sample_grid(time, response, ui, values, noise_rms, bin_width):
    """Bins wide enough for every ISI sum, the noise's tail and jitter."""
    samples_per_ui = int(round(ui / (time[1] - time[0])))
    rows = -(-len(response) // samples_per_ui)
    padded = np.zeros(rows * samples_per_ui)
    padded[:len(response)] = np.abs(response)
    reach = np.sum(padded.reshape(rows, samples_per_ui).max(axis=1))
    half = reach * values.max() + 12 * noise_rms + 0.1 * reach
    return bin_width * np.arange(-np.ceil(half / bin_width), np.ceil(half / bin_width) + 1)


def phase_distributions(pulses, taps, levels, jitter_rms, noise_rms, ui, phases, bin_width):
    """The four levels' sample distributions at `phases` phases across the UI about the
    worst-case centre: (grid, centre, offsets in UI, histograms of each phase)."""
    levels = ffe.check_levels(levels)
    values = np.asarray(levels, dtype=float) / ffe.CODE_MAX
    time, response = symbol_response(pulses, taps, ui)
    if not np.all(np.isfinite(response)):
        raise ValueError("the pulses hold values that are not finite")
    t_main = time[main_index(response)]
    grid = sample_grid(time, response, ui, values, noise_rms, bin_width)
    centre = worst_case_centre(time, response, t_main, ui, values)
    offsets = centre - 0.5 + np.arange(phases) / phases
    distributions = [level_histograms(time, response, t_main + offset * ui, ui, values, grid,
                                      jitter_rms, noise_rms) for offset in offsets]
    return grid, float(centre), offsets, distributions


def statistical_eye(pulses, taps, levels=ffe.NOMINAL_LEVELS, jitter_rms=JITTER_RMS,
                    noise_rms=NOISE_RMS, probability=TARGET, ui=pulse.UI, phases=PHASES,
                    bin_width=BIN):
    """Eyes at `probability` with Gaussian noise and jitter, symbols independent.

    At each sampling phase the ISI is the sum of the cursors times independent
    levels, jitter mixes nearby phases with Gaussian weights, and noise is
    convolved in. Eye i spans from the point that the level i distribution
    exceeds with `probability` up to the point that level i+1 stays above with
    it.
    """
    if not 0 < probability < 0.5 or jitter_rms < 0 or noise_rms < 0:
        raise ValueError("need 0 < probability < 0.5 and non-negative noise and jitter")
    grid, _, offsets, distributions = phase_distributions(pulses, taps, levels, jitter_rms,
                                                          noise_rms, ui, phases, bin_width)
    height = np.empty((3, phases))
    for p, histograms in enumerate(distributions):
        for i in range(3):
            top_of_lower = tail_crossing(histograms[i], grid, probability, upper=True)
            bottom_of_upper = tail_crossing(histograms[i + 1], grid, probability, upper=False)
            height[i, p] = bottom_of_upper - top_of_lower

    best = np.argmax(height, axis=1)
    heights = height[np.arange(3), best]
    widths = np.array([measure.open_span(offsets, height[i], best[i]) for i in range(3)])
    return StatisticalEye(heights, widths, float(heights.min()), float(widths.min()),
                          offsets[best])


def q_inverse(probability):
    """Standard normal deviate exceeded with the given probability (7.03 at 1e-12)."""
    return float(-ndtri(probability))


# BATHTUB

FLOOR = 1e-18                           # smallest probability a bathtub resolves
BISECTIONS = 40                         # halvings of the probability's log range


class Bathtub(NamedTuple):
    phases: np.ndarray          # UI from the response's peak, as in statistical_eye
    probabilities: np.ndarray   # (3, phases), error probability of a symbol beside each eye
    centre: float               # worst-case centre that the phases span, UI from the peak


def closing_probability(lower, upper, grid, floor=FLOOR):
    """Probability at which the eye between two level distributions just closes.

    The threshold that makes the lower level's upper tail and the upper level's
    lower tail equal is where the eye at that probability has no height, so the
    search halves the log of the probability until statistical_eye's two edges
    meet. An eye still open at floor gives floor, and one closed at 0.5 gives 0.5.
    """
    def opening(probability):
        return (tail_crossing(upper, grid, probability, upper=False)
                - tail_crossing(lower, grid, probability, upper=True))

    if opening(floor) > 0:
        return floor
    if opening(0.5) <= 0:
        return 0.5
    closed, opened = np.log(floor), np.log(0.5)
    for _ in range(BISECTIONS):
        middle = (closed + opened) / 2
        if opening(np.exp(middle)) > 0:
            opened = middle
        else:
            closed = middle
    return float(np.exp((closed + opened) / 2))


def bathtub(pulses, taps, levels=ffe.NOMINAL_LEVELS, jitter_rms=JITTER_RMS, noise_rms=NOISE_RMS,
            ui=pulse.UI, phases=2 * PHASES, bin_width=BIN, floor=FLOOR):
    """Symbol error probability of each eye against sampling phase across one UI.

    The distributions are statistical_eye's (ISI of independent symbols, Gaussian
    jitter and noise), on its phase grid for the same number of phases. At each phase eye i's threshold
    sits where a level i symbol is read above it as often as a level i+1 symbol
    below it, and that probability is the figure, so it lies below q exactly
    where statistical_eye's height at q is positive.
    """
    if jitter_rms < 0 or noise_rms < 0 or not 0 < floor < 1e-3 or phases < 4:
        raise ValueError("need non-negative noise and jitter, 0 < floor < 1e-3 and four phases or more")
    grid, centre, offsets, distributions = phase_distributions(pulses, taps, levels, jitter_rms,
                                                               noise_rms, ui, phases, bin_width)
    probabilities = np.empty((3, phases))
    for p, histograms in enumerate(distributions):
        for i in range(3):
            probabilities[i, p] = closing_probability(histograms[i], histograms[i + 1], grid, floor)
    return Bathtub(offsets, probabilities, centre)


def bathtub_widths(tub, probability=TARGET):
    """Width in UI of each eye's bathtub below probability, edges interpolated in its log."""
    if not tub.probabilities.min() > 0 or not 0 < probability < 0.5:
        raise ValueError("need positive probabilities and 0 < probability < 0.5")
    margin = np.log10(probability) - np.log10(tub.probabilities)
    return np.array([measure.open_span(tub.phases, row, int(np.argmax(row))) for row in margin])
