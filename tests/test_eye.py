import itertools

import numpy as np
import pytest
from scipy.special import ndtr

from model import channel, eye, ffe, measure, pulse
from test_pulse import LAUNCH, block_run

UI = pulse.UI
SPU = pulse.SAMPLES_PER_UI
STEP = UI / SPU
COUNT = 24 * SPU

# every run of three symbols once, so the worst ISI of three cursors is in the sequence
DE_BRUIJN = [0, 0, 0, 1, 0, 0, 2, 0, 0, 3, 0, 1, 1, 0, 1, 2, 0, 1, 3, 0, 2, 1, 0, 2, 2, 0, 2,
             3, 0, 3, 1, 0, 3, 2, 0, 3, 3, 1, 1, 1, 2, 1, 1, 3, 1, 2, 2, 1, 2, 3, 1, 3, 2, 1,
             3, 3, 2, 2, 2, 3, 2, 3, 3, 3]
SENT = [1, 2, 3, 0, 1, 2, 3, 0] + DE_BRUIJN + DE_BRUIJN[:2] + [0]


def slices_of(shape, floor=0.0):
    time = np.arange(len(shape)) * STEP
    return {name: pulse.SlicePulse(time, np.asarray(shape) * weight / 63, floor)
            for name, weight in zip(ffe.SLICE_NAMES, ffe.SLICE_WEIGHTS)}


def rectangle(amplitude=0.3, lead=2):
    """Ideal channel: the full-scale pulse holds amplitude over one UI."""
    shape = np.zeros(COUNT)
    shape[lead * SPU:(lead + 1) * SPU] = amplitude
    return shape


def single_pole(amplitude=0.3, tau=UI / 3, lead=2):
    """A one-UI rectangle through a single pole of time constant tau."""
    t = np.arange(COUNT) * STEP - lead * UI
    rising = amplitude * (1 - np.exp(-np.clip(t, 0, UI) / tau))
    falling = amplitude * (1 - np.exp(-UI / tau)) * np.exp(-np.clip(t - UI, 0, None) / tau)
    return np.where(t < 0, 0.0, np.where(t <= UI, rising, falling))


def single_pole_eye(amplitude=0.3, tau=UI / 3):
    """By hand: main cursor h0 at the pulse's end, each later cursor r times the one before.

    The worst level i sample has all ones before it and the best level i+1 all zeros,
    so eye = h0/3 - (h0 r + h0 r^2 + ...) = h0 (1/3 - r/(1 - r)).
    """
    r = np.exp(-UI / tau)
    h0 = amplitude * (1 - r)
    return h0 * (1 / 3 - r / (1 - r))


# DETERMINISTIC EYE

def test_ideal_channel_eye():
    result = eye.deterministic_eye(slices_of(rectangle()), SENT, (0, 64, 0))
    assert result.heights == pytest.approx([0.1] * 3, abs=1e-9)
    assert result.width > 0.95


def test_single_pole_eye_by_hand():
    result = eye.deterministic_eye(slices_of(single_pole()), SENT, (0, 64, 0))
    assert result.height == pytest.approx(single_pole_eye(), abs=2e-4)


def test_eye_matches_the_network_path():
    # An ideal 1.14 V DAC through the channel, once by the slices' pulses and once by the
    # network on the same codes, aligned by correlation. The equalised eye sits about a
    # third of a UI before the pulse's peak, so this also checks the search is centred.
    vdd = 1.14
    load = pulse.Load(50.0, 200e-15)
    t, v = block_run(2 * vdd, -vdd, 50.0, load, span=20e-9)
    whole = pulse.far_end_pulse(t, v, LAUNCH, 50.0, load)
    pulses = {name: pulse.SlicePulse(whole.time, whole.volts * weight / 63, whole.floor)
              for name, weight in zip(ffe.SLICE_NAMES, ffe.SLICE_WEIGHTS)}
    taps = pulse.train(pulses).taps
    sent = np.asarray(ffe.gray_symbols(ffe.prbs7(2 * 152)))
    result = eye.deterministic_eye(pulses, sent, taps)

    codes = [0] + ffe.ffe_codes(sent, taps)
    t, far = channel.network_codes(codes, vdd)
    alignment = measure.best_alignment(t, far, sent, UI, 1.6e-9 + 9 * UI, t[-1] - UI)
    network = measure.eye_metrics(t, far, sent[8:-1], alignment.t_symbol0 + 8 * UI, UI)
    assert result.heights == pytest.approx(network.heights, abs=0.5e-3)
    assert result.widths == pytest.approx(network.widths, abs=0.005)


def test_deterministic_eye_doubles_and_flips():
    shape = single_pole()
    one = eye.deterministic_eye(slices_of(shape), SENT, (0, 64, 0))
    two = eye.deterministic_eye(slices_of(2 * shape), SENT, (0, 64, 0))
    flipped = eye.deterministic_eye(slices_of(-shape), SENT, (0, 64, 0))
    assert two.height == pytest.approx(2 * one.height, rel=1e-6)
    assert np.all(flipped.heights < -0.05)


def test_deterministic_eye_uses_the_taps():
    # a post tap against the single pole's tail opens the eye
    shape = single_pole(tau=UI / 1.5)
    plain = eye.deterministic_eye(slices_of(shape), SENT, (0, 64, 0))
    equalised = eye.deterministic_eye(slices_of(shape), SENT, (0, 48, -16))
    assert equalised.height > plain.height + 0.01


# EYE AFTER THE LANE'S START-UP

PRBS = np.asarray(ffe.gray_symbols(ffe.prbs7(96)))


def tail_pulse(main=0.3, tail=1e-3, tail_ui=30, lead=2):
    """A one-UI rectangle of main, then tail held for tail_ui UI."""
    shape = np.zeros((lead + 1 + tail_ui + 2) * SPU)
    shape[lead * SPU:(lead + 1) * SPU] = main
    shape[(lead + 1) * SPU:(lead + 1 + tail_ui) * SPU] = tail
    return shape


def tail_eye_by_hand(codes, judged, first, before, main=0.3, tail=1e-3, tail_ui=30):
    """Smallest eye of a rectangle with a flat tail, summed code by code.

    Symbol n is the main cursor of code n + 1, and the tail adds the codes n + 1 - tail_ui
    to n. before(m) is the share of full scale that code m < 0 held.
    """
    share = np.asarray(codes) / 63
    samples = []
    for n in range(first, first + len(judged)):
        earlier = [share[m] if m >= 0 else before(m) for m in range(n + 1 - tail_ui, n + 1)]
        samples.append(main * share[n + 1] + tail * sum(earlier))
    samples = np.array(samples)
    return min(samples[judged == i + 1].min() - samples[judged == i].max() for i in range(3))


def test_start_up_eye_by_hand_against_the_all_off_eye():
    # a 30 UI tail still holds the pads' held level at symbol 8: 12 start-up codes of 0
    # and before them half of full scale, where the all-off eye has every slice off
    pulses = slices_of(tail_pulse())
    codes = ffe.ffe_codes(PRBS, (0, 64, 0))
    last = len(PRBS) - 1
    judged = PRBS[8:last]
    started = tail_eye_by_hand(codes, judged, 8, lambda m: 0.0 if m >= -12 else 0.5)
    all_off = tail_eye_by_hand(codes, judged, 8, lambda m: 0.0)
    assert abs(started - all_off) > 1e-3

    result = eye.start_up_eye(pulses, PRBS, (0, 64, 0), ffe.NOMINAL_LEVELS, 8, last)
    assert result.height == pytest.approx(started, abs=1e-9)
    old = eye.deterministic_eye(pulses, PRBS, (0, 64, 0), ffe.NOMINAL_LEVELS, 8)
    assert old.height == pytest.approx(all_off, abs=1e-9)

    # judged from symbol 20 the tail reaches no code before the stream, and both agree
    later = eye.start_up_eye(pulses, PRBS, (0, 64, 0), ffe.NOMINAL_LEVELS, 20, last)
    assert later.height == pytest.approx(tail_eye_by_hand(codes, PRBS[20:last], 20,
                                                          lambda m: 0.0), abs=1e-9)


def test_start_up_eye_of_an_ideal_channel():
    result = eye.start_up_eye(slices_of(single_pole(tau=1e-15)), PRBS, (0, 64, 0),
                              ffe.NOMINAL_LEVELS, 8, 40)
    assert result.heights == pytest.approx([0.1] * 3, abs=1e-6)


def test_start_up_eye_judges_the_given_symbols_only():
    # the last judged symbol's main cursor is the last code that deterministic_eye sends
    whole = eye.start_up_eye(slices_of(single_pole()), PRBS, (0, 48, -16), ffe.NOMINAL_LEVELS, 8, 40)
    cut = eye.deterministic_eye(slices_of(single_pole()), PRBS[:41], (0, 48, -16),
                                ffe.NOMINAL_LEVELS, 8)
    assert whole.height == pytest.approx(cut.height, abs=1e-9)
    assert whole.width == pytest.approx(cut.width, abs=1e-9)
    doubled = eye.start_up_eye(slices_of(single_pole(0.6)), PRBS, (0, 48, -16),
                               ffe.NOMINAL_LEVELS, 8, 40)
    assert doubled.height == pytest.approx(2 * whole.height, rel=1e-6)


def test_start_up_eye_depends_on_what_was_sent_before():
    # the same judged symbols after another start give another eye on a long tail
    other = PRBS.copy()
    other[:8] = 3
    tail = slices_of(single_pole(tau=3 * UI))
    first = eye.start_up_eye(tail, PRBS, (0, 64, 0), ffe.NOMINAL_LEVELS, 8, 30)
    second = eye.start_up_eye(tail, other, (0, 64, 0), ffe.NOMINAL_LEVELS, 8, 30)
    assert abs(first.height - second.height) > 1e-3


def test_start_up_wave_sends_the_lane_start_up():
    # ideal slices: code 63 holds 0.3 V two UI after its launch, code 0 holds 0,
    # and the pads held level read half of it
    t, far, t_zero = eye.start_up_wave(slices_of(single_pole(tau=1e-15)), [63, 0, 21])
    assert t_zero == pytest.approx((pulse.SPAN_UI + 12) * UI)

    def at(m):
        return np.interp(t_zero + (m + 2.5) * UI, t, far)

    assert at(-40) == pytest.approx(0.15, abs=1e-9)
    assert [at(m) for m in range(-12, 0)] == pytest.approx([0.0] * 12, abs=1e-9)
    assert [at(m) for m in range(3)] == pytest.approx([0.3, 0.0, 0.1], abs=1e-9)


@pytest.mark.parametrize("first, last, sent, start_up", [
    (8, 48, PRBS[:48], eye.START_UP),
    (8, 8, PRBS, eye.START_UP),
    (-1, 20, PRBS, eye.START_UP),
    (8, 20, np.append(PRBS, 4), eye.START_UP),
    (8, 20, PRBS.astype(float), eye.START_UP),
    (8, 20, PRBS, (0,) * 11 + (64,)),
    (8, 20, PRBS, (-1,) + (0,) * 11),
    (8, 20, PRBS, (0.5,) * 12),
])
def test_start_up_eye_refuses_garbled_input(first, last, sent, start_up):
    with pytest.raises(ValueError):
        eye.start_up_eye(slices_of(single_pole()), sent, (0, 48, -16), ffe.NOMINAL_LEVELS,
                         first, last, start_up)


def test_start_up_eye_refuses_a_missing_slice():
    pulses = slices_of(single_pole())
    del pulses["T2"]
    with pytest.raises(ValueError):
        eye.start_up_eye(pulses, PRBS, (0, 48, -16), ffe.NOMINAL_LEVELS, 8, 40)


# STATISTICAL EYE

def test_q_of_1e12():
    assert eye.q_inverse(1e-12) == pytest.approx(7.034, abs=0.001)


# 0.008 and 0.028 round to uneven steps of 0 1 2 2 and 0 3 6 8 bins
ISI_CURSORS = (0.3, -0.1, 0.05, 0.0, 0.008, -0.02, 0.028)
FOUR_LEVELS = np.array([0, 1, 2, 3]) / 3
FINE_BIN = 1 / 300


def full_grid_histogram(cursors, values, grid):
    """Each cursor's own distribution convolved in across the whole grid."""
    bin_width = grid[1] - grid[0]
    zero = int(np.argmin(np.abs(grid)))
    histogram = np.zeros(len(grid))
    histogram[zero] = 1.0
    for c in cursors:
        step = np.zeros(len(grid))
        for value in values:
            step[zero + int(np.round(c * value / bin_width))] += 1 / len(values)
        histogram = np.convolve(histogram, step)[zero:zero + len(grid)]
    return histogram


def test_isi_histogram_matches_full_grid_convolution():
    grid = FINE_BIN * np.arange(-50, 121)
    direct = full_grid_histogram(ISI_CURSORS, FOUR_LEVELS, grid)
    for cursors in [ISI_CURSORS, ISI_CURSORS[::-1]]:
        result = eye.isi_histogram(np.array(cursors), FOUR_LEVELS, grid)
        assert result == pytest.approx(direct, abs=1e-15)

        # the lowest sum has one combination of the live cursors, the highest two
        reached = np.flatnonzero(result)
        assert grid[reached[[0, -1]]] == pytest.approx([-36 * FINE_BIN, 115 * FINE_BIN])
        assert result[reached[[0, -1]]] == pytest.approx([1 / 4096, 2 / 4096], rel=1e-12)
        assert np.sum(result) == pytest.approx(1.0, abs=1e-12)
        assert np.sum(grid * result) == pytest.approx(40 * FINE_BIN, abs=1e-12)


def test_isi_histogram_refuses_a_narrow_grid():
    for grid in [FINE_BIN * np.arange(-50, 100), FINE_BIN * np.arange(-30, 121)]:
        with pytest.raises(ValueError, match="beyond the grid"):
            eye.isi_histogram(np.array(ISI_CURSORS), FOUR_LEVELS, grid)


def test_statistical_ideal_channel():
    result = eye.statistical_eye(slices_of(rectangle()), (0, 64, 0), jitter_rms=0.0,
                                 noise_rms=0.0)
    assert result.heights == pytest.approx([0.1] * 3, abs=2e-4)


def test_noise_alone_shrinks_by_two_q_sigma():
    sigma = 2e-3
    clean = eye.statistical_eye(slices_of(rectangle()), (0, 64, 0), jitter_rms=0.0,
                                noise_rms=0.0, phases=4)
    noisy = eye.statistical_eye(slices_of(rectangle()), (0, 64, 0), jitter_rms=0.0,
                                noise_rms=sigma, phases=4)
    shrink = 2 * eye.q_inverse(1e-12) * sigma
    assert shrink == pytest.approx(28.1e-3, abs=0.1e-3)
    assert clean.height - noisy.height == pytest.approx(shrink, abs=0.1e-3)


def test_noise_shrink_follows_probability():
    sigma = 2e-3
    loose = eye.statistical_eye(slices_of(rectangle()), (0, 64, 0), jitter_rms=0.0,
                                noise_rms=sigma, probability=1e-3, phases=4)
    assert 0.1 - loose.height == pytest.approx(2 * eye.q_inverse(1e-3) * sigma, abs=0.1e-3)


def test_statistical_single_pole_matches_worst_case():
    # three cursors carry all but 1e-5 of the tail, and their worst case is 1 in 64
    result = eye.statistical_eye(slices_of(single_pole()), (0, 64, 0), jitter_rms=0.0,
                                 noise_rms=0.0, phases=32)
    assert result.height == pytest.approx(single_pole_eye(), abs=0.5e-3)


def test_statistical_eye_doubles_and_flips():
    shape = single_pole()
    one = eye.statistical_eye(slices_of(shape), (0, 64, 0), jitter_rms=0.0, noise_rms=0.0,
                              phases=8)
    two = eye.statistical_eye(slices_of(2 * shape), (0, 64, 0), jitter_rms=0.0, noise_rms=0.0,
                              phases=8)
    flipped = eye.statistical_eye(slices_of(-shape), (0, 64, 0), jitter_rms=0.0,
                                  noise_rms=0.0, phases=8)
    assert two.height == pytest.approx(2 * one.height, abs=0.5e-3)
    assert flipped.height < 0


def test_jitter_leaves_a_flat_top_and_closes_an_edge():
    flat = eye.statistical_eye(slices_of(rectangle()), (0, 64, 0), jitter_rms=1.5e-12,
                               noise_rms=0.0, phases=8)
    assert flat.height == pytest.approx(0.1, abs=2e-4)

    shape = single_pole()
    still = eye.statistical_eye(slices_of(shape), (0, 64, 0), jitter_rms=0.0, noise_rms=0.0,
                                phases=16)
    shaken = eye.statistical_eye(slices_of(shape), (0, 64, 0), jitter_rms=5e-12,
                                 noise_rms=0.0, phases=16)
    assert shaken.height < still.height - 1e-3
    assert shaken.width < still.width


# GARBLED INPUT

def test_statistical_eye_rejects_garbled():
    pulses = slices_of(rectangle())
    for options in [dict(probability=0.0), dict(probability=0.7), dict(noise_rms=-1e-3),
                    dict(jitter_rms=-1e-12)]:
        with pytest.raises(ValueError):
            eye.statistical_eye(pulses, (0, 64, 0), **options)
    with pytest.raises(ValueError):
        eye.statistical_eye(pulses, (0, 60, 0))
    del pulses["B3"]
    with pytest.raises(ValueError):
        eye.statistical_eye(pulses, (0, 64, 0))


def test_deterministic_eye_rejects_garbled():
    pulses = slices_of(rectangle())
    for symbols in [[0, 1, 2, 4] * 8, [0, 1, 2], [[0, 1], [2, 3]]]:
        with pytest.raises(ValueError):
            eye.deterministic_eye(pulses, symbols, (0, 64, 0))
    with pytest.raises(ValueError):
        eye.deterministic_eye(pulses, [0, 1, 2] * 12, (0, 64, 0))       # level 3 never sent


# BATHTUB

def crowned(amplitude=0.3, lead=2):
    """A one-UI rectangle with a slight crown, so that its centre is one phase."""
    shape = rectangle(amplitude, lead)
    k = np.arange(SPU)
    shape[lead * SPU:(lead + 1) * SPU] *= 1 + 1e-4 * (1 - ((k - (SPU - 1) / 2) / (SPU / 2)) ** 2)
    return shape


def test_bathtub_of_jitter_alone_follows_the_gaussian_width():
    # No ISI: a level i symbol sampled past the pulse's edge reads a random neighbour, which
    # lands across the middle eye half the time and across an outer eye three times in four.
    sigma = 10e-12
    tub = eye.bathtub(slices_of(crowned()), (0, 64, 0), jitter_rms=sigma, noise_rms=0.0)
    assert tub.centre == pytest.approx(0.0, abs=1e-9)
    widths = eye.bathtub_widths(tub, 1e-12)
    for i, share in enumerate((0.75, 0.5, 0.75)):
        formula = 1 - 2 * sigma * eye.q_inverse(1e-12 / share) / UI
        assert formula == pytest.approx(0.65, abs=0.005)
        assert widths[i] == pytest.approx(formula, rel=0.03)
    doubled = eye.bathtub(slices_of(crowned()), (0, 64, 0), jitter_rms=2 * sigma, noise_rms=0.0)
    assert eye.bathtub_widths(doubled, 1e-12) == pytest.approx([0.30] * 3, abs=0.015)


def test_bathtub_of_noise_alone_at_the_centre():
    # half of the 0.1 V level spacing against 10 mV rms noise is 5 sigma
    tub = eye.bathtub(slices_of(crowned()), (0, 64, 0), jitter_rms=0.0, noise_rms=10e-3, phases=8)
    centre = int(np.argmin(np.abs(tub.phases)))
    assert tub.probabilities[:, centre] == pytest.approx([ndtr(-5.0)] * 3, rel=0.05)


def test_bathtub_widths_follow_the_narrower_eye_either_way():
    for levels, narrow in (((0, 15, 42, 63), 0), ((0, 21, 48, 63), 2)):
        tub = eye.bathtub(slices_of(single_pole()), (0, 64, 0), levels, phases=16)
        widths = eye.bathtub_widths(tub, 1e-12)
        assert int(np.argmin(widths)) == narrow
        assert widths[narrow] < widths[1] - 0.02


@pytest.mark.parametrize("tau, is_open", [(UI / 3, True), (UI, False)])
def test_bathtub_agrees_with_the_statistical_eye(tau, is_open):
    pulses = slices_of(single_pole(tau=tau))
    phases = 16
    statistical = eye.statistical_eye(pulses, (0, 64, 0), phases=phases)
    tub = eye.bathtub(pulses, (0, 64, 0), phases=phases)
    for i in range(3):
        best = int(np.argmin(np.abs(tub.phases - statistical.phases[i])))
        assert tub.phases[best] == pytest.approx(statistical.phases[i], abs=1e-12)
        assert (tub.probabilities[i, best] < 1e-12) == is_open
        assert (statistical.heights[i] > 0) == is_open
    widths = eye.bathtub_widths(tub, 1e-12)
    assert widths == pytest.approx(statistical.widths, abs=1 / phases)
    if is_open:
        assert statistical.width > 0.3


def test_bathtub_rejects_garbled():
    pulses = slices_of(single_pole())
    for options in [dict(jitter_rms=-1e-12), dict(noise_rms=-1e-3), dict(floor=0.0),
                    dict(floor=0.01), dict(phases=2)]:
        with pytest.raises(ValueError):
            eye.bathtub(pulses, (0, 64, 0), **options)
    with pytest.raises(ValueError):
        eye.bathtub(pulses, (0, 60, 0))
    with pytest.raises(ValueError):
        eye.bathtub(pulses, (0, 64, 0), (0, 42, 21, 63))
    broken = dict(pulses, B0=pulse.SlicePulse(pulses["B0"].time, np.full(COUNT, np.nan), 0.0))
    with pytest.raises(ValueError):
        eye.bathtub(broken, (0, 64, 0))
    del pulses["T0"]
    with pytest.raises(ValueError):
        eye.bathtub(pulses, (0, 64, 0))


def test_bathtub_widths_reject_garbled():
    tub = eye.bathtub(slices_of(single_pole()), (0, 64, 0), phases=8)
    with pytest.raises(ValueError):
        eye.bathtub_widths(tub, 0.7)
    with pytest.raises(ValueError):
        eye.bathtub_widths(tub._replace(probabilities=np.zeros_like(tub.probabilities)))
    with pytest.raises(ValueError):
        eye.bathtub_widths(tub._replace(probabilities=np.full_like(tub.probabilities, np.nan)))
