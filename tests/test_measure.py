import numpy as np
import pytest

from model import measure

UI = 400e-12
RISE = 0.6 * UI
STEP = 0.2                                          # volts between uniform levels
UNIFORM = np.array([-1.5, -0.5, 0.5, 1.5]) * STEP

# every ordered pair of levels once, so each eye sees its worst edges
DE_BRUIJN = [0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3]
SENT = DE_BRUIJN * 3 + [0]


def nrz_waveform(symbols, volts, rise=RISE, points_per_ui=400):
    """Symbol n held over [n, n+1) UI, raised-cosine edges centred on the boundaries."""
    values = np.asarray(volts)[np.asarray(symbols)]
    t = np.arange(len(symbols) * points_per_ui + 1) * UI / points_per_ui
    v = np.full_like(t, values[0])
    for n in range(1, len(symbols)):
        x = np.clip((t - n * UI + rise / 2) / rise, 0, 1)
        v += (values[n] - values[n - 1]) * (1 - np.cos(np.pi * x)) / 2
    return t, v


def expected_width(volts, i, rise=RISE):
    """Eye i opens where a rise from level 0 clears a fall from level 3."""
    v0, low, high, v3 = volts[0], volts[i], volts[i + 1], volts[3]
    threshold = (v3 - v0) / (high - v0 + v3 - low)
    x = np.arccos(1 - 2 * threshold) / np.pi
    return 1 - (2 * x - 1) * rise / UI


def mid_thresholds(volts):
    return (np.asarray(volts[:-1]) + np.asarray(volts[1:])) / 2


# DECODE

def test_decode_clean():
    t, v = nrz_waveform(SENT, UNIFORM)
    received = measure.decode(t, v, UI / 2, UI, mid_thresholds(UNIFORM))
    assert received.tolist() == SENT


def test_decode_counts_injected_errors():
    wrong = {0: 3, 5: 1, 17: 2, 48: 2}
    sent_with_errors = [wrong.get(n, a) for n, a in enumerate(SENT)]
    lead = [2, 1, 3]
    t, v = nrz_waveform(lead + sent_with_errors + [0, 0], UNIFORM)
    received = measure.decode(t, v, UI / 2, UI, mid_thresholds(UNIFORM))
    assert measure.align_and_count(received, SENT, 8) == (3, 4, len(SENT))


def test_decode_inverted_is_all_errors():
    t, v = nrz_waveform(SENT, UNIFORM)
    received = measure.decode(t, -v, UI / 2, UI, mid_thresholds(UNIFORM))
    assert measure.align_and_count(received, SENT, 0) == (0, len(SENT), len(SENT))


def test_decode_on_edges_makes_errors():
    t, v = nrz_waveform(SENT, UNIFORM)
    received = measure.decode(t, v, UI, UI, mid_thresholds(UNIFORM), count=len(SENT) - 1)
    lag, errors, compared = measure.align_and_count(received, SENT[:-1], 0)
    assert errors > compared // 4


def test_decode_count_and_span():
    t, v = nrz_waveform(SENT, UNIFORM)
    assert len(measure.decode(t, v, UI / 2, UI, mid_thresholds(UNIFORM))) == len(SENT)
    with pytest.raises(ValueError):
        measure.decode(t, v, UI / 2, UI, mid_thresholds(UNIFORM), count=len(SENT) + 1)


GOOD_T, GOOD_V = nrz_waveform(SENT, UNIFORM)


@pytest.mark.parametrize("t, v", [
    ([], []),
    (GOOD_T[:1], GOOD_V[:1]),
    (GOOD_T, GOOD_V[:-1]),
    (GOOD_T, np.where(np.arange(len(GOOD_V)) == 500, np.nan, GOOD_V)),
    (np.where(np.arange(len(GOOD_T)) == 500, np.nan, GOOD_T), GOOD_V),
    (GOOD_T[::-1], GOOD_V),
    (np.concatenate((GOOD_T[:500], GOOD_T[499:-1])), GOOD_V),
    (np.vstack((GOOD_T, GOOD_T)), np.vstack((GOOD_V, GOOD_V))),
])
def test_decode_rejects_garbled_waveform(t, v):
    with pytest.raises(ValueError):
        measure.decode(t, v, UI / 2, UI, mid_thresholds(UNIFORM))


@pytest.mark.parametrize("t_first, ui, thresholds", [
    (UI / 2, UI, [0.1, 0.0, 0.2]),
    (UI / 2, UI, [0.0, 0.1]),
    (UI / 2, UI, [0.0, np.nan, 0.2]),
    (UI / 2, 0.0, [-0.2, 0.0, 0.2]),
    (UI / 2, np.nan, [-0.2, 0.0, 0.2]),
    (-UI, UI, [-0.2, 0.0, 0.2]),
    (1.0, UI, [-0.2, 0.0, 0.2]),
])
def test_decode_rejects_garbled_timing(t_first, ui, thresholds):
    with pytest.raises(ValueError):
        measure.decode(GOOD_T, GOOD_V, t_first, ui, thresholds)


# ALIGNMENT

def test_align_picks_fewest_errors_in_either_order():
    sent = [0, 1, 2, 3, 3, 2, 1, 0]
    early = sent + [0, 0, 0]
    late = [3, 3, 3] + sent
    assert measure.align_and_count(early, sent, 3) == (0, 0, 8)
    assert measure.align_and_count(late, sent, 3) == (3, 0, 8)


def test_align_partial_overlap():
    sent = [0, 1, 2, 3, 3, 2, 1, 0]
    assert measure.align_and_count([3, 3] + sent[:5], sent, 4, min_compared=4) == (2, 0, 5)


@pytest.mark.parametrize("received, sent, max_lag", [
    ([], [0, 1], 0), ([0, 1], [], 0), ([0, 1], [0, 1, 2], 0), ([0, 1], [0, 1], -1),
    ([0, 4], [0, 1], 0), ([0.0, 1.0], [0, 1], 0), ([[0, 1]], [0, 1], 0),
])
def test_align_rejects_garbled(received, sent, max_lag):
    with pytest.raises(ValueError):
        measure.align_and_count(received, sent, max_lag)



# ALIGNMENT

def prbs_levels(count):
    from model import ffe
    return np.asarray(ffe.gray_symbols(ffe.prbs7(2 * count)), dtype=int)


@pytest.mark.parametrize("delay_ui", [3.0, 17.25])
def test_alignment_finds_known_delay(delay_ui):
    sent = prbs_levels(160)
    t, v = nrz_waveform(np.concatenate([np.zeros(40, int), sent]), UNIFORM)
    t = t + (delay_ui - 40) * UI
    keep = t >= 0
    found = measure.best_alignment(t[keep], v[keep], sent, UI, 10 * UI, t[-1] - UI)
    # symbol n is held over [n, n+1) UI after the delay, so its centre is half a UI on
    assert abs(found.t_symbol0 - (delay_ui + 0.5) * UI) <= UI / 16
    assert found.correlation > 0.95
    assert found.last_symbol - found.first_symbol + 1 >= 127


def test_alignment_rejects_inverted_waveform():
    sent = prbs_levels(160)
    t, v = nrz_waveform(sent, UNIFORM)
    with pytest.raises(ValueError):
        measure.best_alignment(t, -v, sent, UI, 2 * UI, t[-1] - UI)


def test_alignment_rejects_unrelated_waveform():
    sent = prbs_levels(160)
    other = np.random.default_rng(7).integers(0, 4, 160)
    t, v = nrz_waveform(other, UNIFORM)
    with pytest.raises(ValueError):
        measure.best_alignment(t, v, sent, UI, 2 * UI, t[-1] - UI)


def test_alignment_rejects_short_window():
    sent = prbs_levels(160)
    t, v = nrz_waveform(sent, UNIFORM)
    with pytest.raises(ValueError):
        measure.best_alignment(t, v, sent, UI, 2 * UI, 100 * UI)
    with pytest.raises(ValueError):
        measure.best_alignment(t, v, sent, UI, -UI, t[-1])


# EYE

def test_eye_clean_uniform():
    t, v = nrz_waveform(SENT, UNIFORM)
    eye = measure.eye_metrics(t, v, SENT, UI / 2, UI)
    assert eye.heights == pytest.approx([STEP] * 3, rel=0.02)
    assert eye.widths == pytest.approx([1 - RISE / 3 / UI] * 3, abs=0.02)
    assert eye.height == pytest.approx(STEP, rel=0.02)
    assert eye.width == pytest.approx(0.8, abs=0.02)
    assert eye.phase == pytest.approx(0.0, abs=0.02)
    assert eye.phases == pytest.approx([0.0] * 3, abs=0.02)
    assert eye.thresholds == pytest.approx(mid_thresholds(UNIFORM), abs=0.002)


def test_eye_slow_edges_narrow():
    rise = 0.9 * UI
    t, v = nrz_waveform(SENT, UNIFORM, rise=rise)
    eye = measure.eye_metrics(t, v, SENT, UI / 2, UI)
    assert eye.width == pytest.approx(0.7, abs=0.02)


@pytest.mark.parametrize("volts, smallest", [
    (np.array([0.0, 1.0, 2.0, 2.6]) * STEP, 2),
    (np.array([0.0, 0.6, 1.6, 2.6]) * STEP, 0),
    (np.array([0.0, 1.0, 1.6, 2.6]) * STEP, 1),
])
def test_eye_finds_smallest(volts, smallest):
    t, v = nrz_waveform(SENT, volts)
    eye = measure.eye_metrics(t, v, SENT, UI / 2, UI)
    expected = np.diff(volts)
    assert eye.heights == pytest.approx(expected, rel=0.02)
    assert int(np.argmin(eye.heights)) == smallest
    assert eye.height == pytest.approx(0.6 * STEP, rel=0.02)
    widths = [expected_width(volts, i) for i in range(3)]
    assert eye.widths == pytest.approx(widths, abs=0.02)
    assert eye.width == pytest.approx(min(widths), abs=0.02)


def test_eye_half_amplitude_half_height():
    t, v = nrz_waveform(SENT, UNIFORM)
    full = measure.eye_metrics(t, v, SENT, UI / 2, UI)
    half = measure.eye_metrics(t, v / 2, SENT, UI / 2, UI)
    assert half.height == pytest.approx(full.height / 2, rel=0.01)
    assert half.width == pytest.approx(full.width, abs=0.01)


def test_eye_inverted_is_closed():
    t, v = nrz_waveform(SENT, UNIFORM)
    eye = measure.eye_metrics(t, -v, SENT, UI / 2, UI)
    assert np.all(eye.heights < -STEP)
    assert np.all(eye.widths == 0)


def test_eye_half_ui_late_is_a_different_eye():
    t, v = nrz_waveform(SENT + [0], UNIFORM)
    eye = measure.eye_metrics(t, v, SENT, UI, UI)
    assert eye.width == pytest.approx(0.4, abs=0.02)
    assert eye.phase == pytest.approx(-0.4, abs=0.02)


def test_eye_wrong_symbols_close_it():
    t, v = nrz_waveform(SENT, UNIFORM)
    shifted = SENT[1:] + SENT[:1]
    eye = measure.eye_metrics(t, v, shifted, UI / 2, UI)
    assert eye.height < 0


@pytest.mark.parametrize("sent", [[], [0, 1, 2], SENT[:-1] + [4], SENT + [0] * 10, [[0, 1, 2, 3]]])
def test_eye_rejects_garbled_symbols(sent):
    with pytest.raises(ValueError):
        measure.eye_metrics(GOOD_T, GOOD_V, sent, UI / 2, UI)


def test_eye_rejects_garbled_waveform():
    nan_v = GOOD_V.copy()
    nan_v[100] = np.nan
    for t, v in [(GOOD_T, nan_v), (GOOD_T[::-1], GOOD_V), (GOOD_T[:1], GOOD_V[:1]), ([], [])]:
        with pytest.raises(ValueError):
            measure.eye_metrics(t, v, SENT, UI / 2, UI)
    with pytest.raises(ValueError):
        measure.eye_metrics(GOOD_T, GOOD_V, SENT, 0.0, UI)


# LEVEL MISMATCH

def test_mean_levels_of_clean_waveform():
    t, v = nrz_waveform(SENT, UNIFORM)
    assert measure.mean_levels(t, v, SENT, UI / 2, UI) == pytest.approx(UNIFORM)


def test_rlm_exact_levels():
    assert measure.rlm([0.0, 1.0, 2.0, 3.0]) == pytest.approx(1.0)
    assert measure.rlm(UNIFORM) == pytest.approx(1.0)


@pytest.mark.parametrize("levels", [
    [0.0, 1.1, 2.0, 3.0], [0.0, 0.9, 2.0, 3.0], [0.0, 1.0, 2.1, 3.0], [0.0, 1.0, 1.9, 3.0],
    [0.0, 1.05, 2.1, 3.0], [0.0, 1.1, 2.05, 3.0],
])
def test_rlm_worst_inner_level(levels):
    assert measure.rlm(levels) == pytest.approx(0.8)
    assert measure.rlm(np.asarray(levels) * 0.5 - 0.3) == pytest.approx(0.8)


def test_rlm_half_lsb_of_21():
    assert measure.rlm([0, 21.5, 42, 63]) == pytest.approx(1 - 1 / 21)


@pytest.mark.parametrize("levels", [
    [0.0, 1.0, 2.0], [0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 2.0, 1.0, 3.0], [3.0, 2.0, 1.0, 0.0],
    [0.0, 1.0, 1.0, 3.0], [0.0, np.nan, 2.0, 3.0], [], [[0.0, 1.0], [2.0, 3.0]],
])
def test_rlm_rejects_garbled(levels):
    with pytest.raises(ValueError):
        measure.rlm(levels)


# AVERAGES

def test_time_average_ignores_step_density():
    # 1 V for the first half, 3 V for the second, sampled ten times as densely there
    t = np.concatenate([np.linspace(0, 0.5, 11), np.linspace(0.51, 1.0, 50)])
    v = np.where(t < 0.5, 1.0, 3.0)
    v[10] = 1.0
    assert measure.time_average(t, v, 0.0, 1.0) == pytest.approx(2.0, abs=0.02)
    assert v.mean() > 2.5                                # a plain mean would be biased


@pytest.mark.parametrize("start, stop, expected", [(0.0, 0.5, 0.25), (0.5, 1.0, 0.75)])
def test_time_average_of_ramp_in_both_halves(start, stop, expected):
    t = np.linspace(0, 1, 101)
    assert measure.time_average(t, t, start, stop) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(0.5, 0.5), (0.6, 0.4), (-0.1, 0.5), (0.5, 1.1),
                                         (np.nan, 0.5)])
def test_time_average_rejects_bad_window(start, stop):
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        measure.time_average(t, t, start, stop)


# CROSSINGS

def ramp(t0, length, low=0.0, high=1.0, rising=True, stop=4e-9):
    """A linear edge from t0 over length between low and high, on a 1 ps grid."""
    t = np.arange(0, stop, 1e-12)
    x = np.clip((t - t0) / length, 0, 1)
    v = low + (high - low) * (x if rising else 1 - x)
    return t, v


def test_crossing_known_time():
    t, v = ramp(1e-9, 100e-12)
    assert measure.crossing(t, v, 0.5, 0.0, 3e-9, True) == pytest.approx(1.05e-9, abs=0.5e-12)
    assert measure.crossing(t, v, 0.1, 0.0, 3e-9, True) == pytest.approx(1.01e-9, abs=0.5e-12)


def test_crossing_sees_a_doubled_delay():
    t, v = ramp(2e-9, 100e-12)
    assert measure.crossing(t, v, 0.5, 0.0, 3e-9, True) == pytest.approx(2.05e-9, abs=0.5e-12)


def test_crossing_wants_the_edge_asked_for():
    t, v = ramp(1e-9, 100e-12, rising=False)
    assert measure.crossing(t, v, 0.5, 0.0, 3e-9, False) == pytest.approx(1.05e-9, abs=0.5e-12)
    with pytest.raises(ValueError):
        measure.crossing(t, v, 0.5, 0.0, 3e-9, True)
    t, v = ramp(1e-9, 100e-12, rising=True)
    with pytest.raises(ValueError):
        measure.crossing(t, v, 0.5, 0.0, 3e-9, False)


def test_crossing_of_a_negative_level():
    t, v = ramp(1e-9, 200e-12, low=-0.5, high=0.3, rising=False)
    assert measure.crossing(t, v, -0.1, 0.0, 3e-9, False) == pytest.approx(1.1e-9, abs=0.5e-12)


def test_crossing_rejects_several_or_none():
    t = np.arange(0, 4e-9, 1e-12)
    clock = (np.sin(2 * np.pi * t / 1e-9) > 0).astype(float)
    with pytest.raises(ValueError):
        measure.crossing(t, clock, 0.5, 0.1e-9, 3.9e-9, True)
    assert measure.crossing(t, clock, 0.5, 0.9e-9, 1.5e-9, True) == pytest.approx(1e-9, abs=1e-12)
    with pytest.raises(ValueError):
        measure.crossing(t, clock, 2.0, 0.1e-9, 3.9e-9, True)


@pytest.mark.parametrize("level, t_lo, t_hi", [
    (np.nan, 0.0, 3e-9), (0.5, np.nan, 3e-9), (0.5, 2e-9, 1e-9), (0.5, -1e-9, 3e-9),
    (0.5, 0.0, 5e-9),
])
def test_crossing_rejects_garbled_window(level, t_lo, t_hi):
    t, v = ramp(1e-9, 100e-12)
    with pytest.raises(ValueError):
        measure.crossing(t, v, level, t_lo, t_hi, True)


def test_crossing_rejects_garbled_waveform():
    t, v = ramp(1e-9, 100e-12)
    broken = v.copy()
    broken[1000] = np.nan
    for times, values in [(t, broken), (t[::-1], v), (t, v[:-1]), ([], [])]:
        with pytest.raises(ValueError):
            measure.crossing(times, values, 0.5, 0.0, 3e-9, True)


@pytest.mark.parametrize("rising", [True, False])
def test_transition_time_of_a_ramp(rising):
    t, v = ramp(1e-9, 100e-12, rising=rising)
    assert measure.transition_time(t, v, 0.0, 1.0, 0.0, 3e-9, rising) == \
        pytest.approx(80e-12, abs=1e-12)
    t, v = ramp(1e-9, 200e-12, rising=rising)
    assert measure.transition_time(t, v, 0.0, 1.0, 0.0, 3e-9, rising) == \
        pytest.approx(160e-12, abs=1e-12)


def test_transition_time_rejects_bad_levels():
    t, v = ramp(1e-9, 100e-12)
    for low, high in [(1.0, 0.0), (0.5, 0.5), (np.nan, 1.0)]:
        with pytest.raises(ValueError):
            measure.transition_time(t, v, low, high, 0.0, 3e-9, True)
    with pytest.raises(ValueError):
        measure.transition_time(t, v, 0.0, 1.0, 0.0, 3e-9, False)


# ARRIVAL

def smooth_stream(levels, delay_ui, rise=RISE):
    t, v = nrz_waveform(levels, UNIFORM, rise=rise)
    return t + delay_ui * UI, v


def test_arrival_known_delay():
    sent = prbs_levels(160)
    t_ref, ref = nrz_waveform(sent, UNIFORM)
    for delay_ui in (3.0, 3.3):
        t, v = smooth_stream(sent, delay_ui)
        found = measure.arrival(t, 0.7 * v + 0.05, t_ref, ref, 3.1 * UI, UI,
                                t[0] + 10 * UI, t[-1] - 10 * UI)
        assert found.delay == pytest.approx(delay_ui * UI, abs=UI / 32)
        assert found.correlation > 0.99


@pytest.mark.parametrize("shift", [-1, 1])
def test_arrival_rejects_a_stream_one_symbol_off(shift):
    sent = prbs_levels(160)
    t_ref, ref = nrz_waveform(sent, UNIFORM)
    t, v = smooth_stream(sent, 3.0 + shift)
    with pytest.raises(ValueError):
        measure.arrival(t, v, t_ref, ref, 3.0 * UI, UI, 20 * UI, 140 * UI)


def test_arrival_rejects_a_stream_half_a_ui_off():
    sent = prbs_levels(160)
    t_ref, ref = nrz_waveform(sent, UNIFORM)
    t, v = smooth_stream(sent, 3.6)
    with pytest.raises(ValueError):
        measure.arrival(t, v, t_ref, ref, 3.0 * UI, UI, 20 * UI, 140 * UI)


def test_arrival_rejects_inverted_or_unrelated():
    sent = prbs_levels(160)
    t_ref, ref = nrz_waveform(sent, UNIFORM)
    t, v = smooth_stream(sent, 3.0)
    with pytest.raises(ValueError):
        measure.arrival(t, -v, t_ref, ref, 3.0 * UI, UI, 20 * UI, 140 * UI)
    other = np.random.default_rng(7).integers(0, 4, 160)
    t, v = smooth_stream(other, 3.0)
    with pytest.raises(ValueError):
        measure.arrival(t, v, t_ref, ref, 3.0 * UI, UI, 20 * UI, 140 * UI)


def test_arrival_rejects_garbled_input():
    sent = prbs_levels(160)
    t_ref, ref = nrz_waveform(sent, UNIFORM)
    t, v = smooth_stream(sent, 3.0)
    with pytest.raises(ValueError):
        measure.arrival(t, v, t_ref, ref, 3.0 * UI, UI, 140 * UI, 20 * UI)
    with pytest.raises(ValueError):
        measure.arrival(t, np.full_like(v, 0.1), t_ref, ref, 3.0 * UI, UI, 20 * UI, 140 * UI)
    with pytest.raises(ValueError):
        measure.arrival(t, v, t_ref[:500], ref[:500], 3.0 * UI, UI, 20 * UI, 140 * UI)
    with pytest.raises(ValueError):
        measure.arrival(t, v, t_ref, ref, np.nan, UI, 20 * UI, 140 * UI)


def test_median_levels_ignore_a_wrong_symbol():
    sent = np.array(SENT)
    wrong = sent.copy()
    wrong[5] = 3 - wrong[5]
    t, v = nrz_waveform(wrong, UNIFORM)
    medians = measure.median_levels(t, v, sent, UI / 2, UI)
    assert medians == pytest.approx(UNIFORM)
    assert not np.allclose(measure.mean_levels(t, v, sent, UI / 2, UI), UNIFORM)
    with pytest.raises(ValueError):
        measure.median_levels(t, v, [0, 1, 2] * 5, UI / 2, UI)
