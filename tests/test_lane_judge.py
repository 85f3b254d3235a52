import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blocks  # noqa: E402
import lane  # noqa: E402
from model import channel, ffe  # noqa: E402

UI = lane.UI
VDD = 1.2
PULSE = channel.pulse_response(ui=UI)
TAPS = (0, 48, -16)                     # the trained taps at typical
SENT = blocks.symbol_stream(144)
CODES = ffe.ffe_codes(SENT, TAPS)
LAUNCH = 7.3e-9                         # code 0 at the pads


def far_end(sent, launch=LAUNCH, lag_ui=0.2, scale=0.8, offset=0.01):
    """The model's far end for sent, smaller, offset and late as a transistor lane's would be."""
    t, v = lane.reference_wave(ffe.ffe_codes(sent, TAPS), VDD, PULSE)
    step = t[1] - t[0]
    smoothing = np.exp(-np.arange(0, 60e-12, step) / 20e-12)
    v = np.convolve(v, smoothing / smoothing.sum())[:len(v)]
    return t + launch + lag_ui * UI, scale * v + offset


def judge(t, v, launch=LAUNCH):
    return lane.judge(t, v, SENT, CODES, launch, VDD, PULSE, t[-1] - UI)


def wrong(changes):
    sent = SENT.copy()
    for n, level in changes.items():
        assert sent[n] != level
        sent[n] = level
    return sent


# REFERENCE

def test_reference_levels_and_delay():
    # a steady code settles at the pulse summed over whole UI: half the source, less the DC loss
    dc = PULSE.volts[::PULSE.samples_per_ui].sum()
    assert 0.45 < dc < 0.5
    t, v = lane.reference_wave([63] * 200, VDD, PULSE)
    assert v[-len(PULSE.volts) - 1] == pytest.approx(VDD * dc, rel=1e-3)
    t, v = lane.reference_wave([0] * 200, VDD, PULSE)
    assert v[-len(PULSE.volts) - 1] == pytest.approx(-VDD * dc, rel=1e-3)
    t, v = lane.reference_wave([63] + [0] * 199, VDD, PULSE)
    step = lane.reference_wave([0] * 200, VDD, PULSE)[1]
    peak = np.argmax(v - step)
    assert t[peak] == pytest.approx(PULSE.time[PULSE.main], abs=UI / 16)


@pytest.mark.parametrize("codes", [[], [0, 64], [-1, 3], [[1, 2]]])
def test_reference_rejects_garbled_codes(codes):
    with pytest.raises(ValueError):
        lane.reference_wave(codes, VDD, PULSE)


# JUDGE

def test_clean_stream_decodes():
    t, v = far_end(SENT)
    result = judge(t, v)
    assert result["errors"] == 0
    assert result["symbols"] == lane.JUDGED
    assert result["level_counts"].tolist() == [32, 32, 32, 34]
    assert result["pair_counts"].min() == 7
    assert result["delay"] == pytest.approx(LAUNCH + 0.2 * UI, abs=UI / 16)
    assert result["eye"].height > 0.05


def prbs15_far_end(judged):
    sent = blocks.lane_stream(lane.FIRST_JUDGED + judged + 2, 15)
    codes = ffe.ffe_codes(sent, TAPS)
    t, v = lane.reference_wave(codes, VDD, PULSE)
    return sent, codes, t + LAUNCH + 0.2 * UI, 0.8 * v


def test_prbs15_over_130_symbols_fails_the_counts():
    sent, codes, t, v = prbs15_far_end(lane.JUDGED)
    with pytest.raises(ValueError, match="level 1 3 times"):
        lane.judge(t, v, sent, codes, LAUNCH, VDD, PULSE, t[-1] - UI, lane.JUDGED)


def test_prbs15_over_the_shortest_window_decodes():
    judged = lane.shortest_judged(15)
    sent, codes, t, v = prbs15_far_end(judged)
    result = lane.judge(t, v, sent, codes, LAUNCH, VDD, PULSE, t[-1] - UI, judged)
    assert result["errors"] == 0
    assert result["symbols"] == judged
    assert result["level_counts"].tolist() == [152, 30, 72, 75]
    assert result["pair_counts"].min() == lane.PAIR_MIN
    # the same waveform cut short of the counts fails
    with pytest.raises(ValueError, match="pair"):
        lane.judge(t, v, sent, codes, LAUNCH, VDD, PULSE, t[-1] - UI, judged - 1)


@pytest.mark.parametrize("changes", [{60: 0}, {60: 3}, {101: 1}, {101: 2}])
def test_one_wrong_symbol_counts_one(changes):
    changes = {n: level if level != SENT[n] else (level + 1) % 4 for n, level in changes.items()}
    t, v = far_end(wrong(changes))
    assert judge(t, v)["errors"] == 1


def test_two_wrong_symbols_count_two():
    changes = {60: (SENT[60] + 1) % 4, 101: (SENT[101] + 2) % 4}
    t, v = far_end(wrong(changes))
    assert judge(t, v)["errors"] == 2


@pytest.mark.parametrize("shift", [-1, 1])
def test_stream_one_symbol_off_fails(shift):
    sent = np.roll(SENT, shift)
    t, v = far_end(sent)
    with pytest.raises(ValueError):
        judge(t, v)


@pytest.mark.parametrize("shift_ui", [-1, 1])
def test_stream_arriving_one_ui_off_fails(shift_ui):
    t, v = far_end(SENT, launch=LAUNCH + shift_ui * UI)
    with pytest.raises(ValueError):
        judge(t, v)


# LATENCY

def near_end(codes, launch, edge=40e-12):
    """Ideal 50 ohm source into the line, code m from launch + m*UI with linear edges."""
    levels = VDD * (2 * np.asarray(codes) / 63 - 1) / 2
    t = np.arange(0, launch + (len(codes) + 1) * UI, 1e-12)
    v = np.full_like(t, levels[0])
    for m in range(1, len(codes)):
        x = np.clip((t - launch - m * UI + edge / 2) / edge, 0, 1)
        v += (levels[m] - levels[m - 1]) * x
    return t, v


def test_pad_crossing_known_time():
    t, v = near_end(CODES[:40], 6e-9)
    word = lane.LATENCY_WORD
    start = 6e-9 + word * lane.CK312
    found = lane.pad_crossing(t, v, CODES, start - UI / 2, VDD)
    assert found == pytest.approx(start, abs=1e-12)
    t, v = near_end(CODES[:40], 12e-9)
    found = lane.pad_crossing(t, v, CODES, start + 6e-9 - UI / 2, VDD)
    assert found == pytest.approx(start + 6e-9, abs=1e-12)


@pytest.mark.parametrize("shift", [-1, 1])
def test_pad_crossing_fails_one_symbol_off(shift):
    codes = np.roll(CODES, shift)
    t, v = near_end(codes[:40], 6e-9)
    start = 6e-9 + lane.LATENCY_WORD * lane.CK312
    with pytest.raises(ValueError):
        lane.pad_crossing(t, v, CODES, start - UI / 2, VDD)


def test_pad_crossing_fails_on_swapped_pads():
    t, v = near_end(CODES[:40], 6e-9)
    start = 6e-9 + lane.LATENCY_WORD * lane.CK312
    with pytest.raises(ValueError):
        lane.pad_crossing(t, -v, CODES, start - UI / 2, VDD)


def test_pad_crossing_rejects_close_codes():
    codes = list(CODES)
    codes[lane.LATENCY_WORD * 8] = codes[lane.LATENCY_WORD * 8 - 1] + 1
    t, v = near_end(codes[:40], 6e-9)
    with pytest.raises(ValueError):
        lane.pad_crossing(t, v, codes, 6e-9 + lane.CK312 - UI / 2, VDD)


def test_pipeline_from_the_clocking():
    assert lane.PIPELINE_UI == 13
    assert lane.LATENCY_WORD * ffe.SYMBOLS_PER_CYCLE == lane.FIRST_JUDGED


def slice_waves(delay, width=UI, stop=12e-9):
    """ck312 from its 50 ohm source and a pad pulse of one UI once a cycle, word 1's at delay."""
    t = np.arange(0, stop, 1e-12)
    phase = np.mod(t - lane.FIRST_EDGE, lane.CK312)
    ck312 = VDD * np.clip(np.minimum(phase, lane.CK312 / 2 - phase + lane.EDGE) / lane.EDGE, 0, 1)
    ck312[t < lane.FIRST_EDGE] = 0
    start = lane.FIRST_EDGE + lane.CK312 + lane.EDGE / 2 + 5 * UI + delay
    pad = np.full_like(t, -0.3)
    for k in (-1, 0, 1):
        inside = (t >= start + k * lane.CK312) & (t < start + k * lane.CK312 + width)
        pad[inside] = 0.3
    return t, ck312, pad


@pytest.mark.parametrize("delay", [0.25e-9, 0.5e-9])
def test_clock_to_pad_known_delay(delay):
    t, ck312, pad = slice_waves(delay)
    assert lane.clock_to_pad(t, ck312, pad, VDD) == pytest.approx(delay, abs=2e-12)


def test_clock_to_pad_fails_on_swapped_pads_or_no_pulse():
    t, ck312, pad = slice_waves(0.5e-9)
    with pytest.raises(ValueError):
        lane.clock_to_pad(t, ck312, -pad, VDD)
    with pytest.raises(ValueError):
        lane.clock_to_pad(t, ck312, np.full_like(pad, -0.3), VDD)
    with pytest.raises(ValueError):
        lane.clock_to_pad(t, np.zeros_like(ck312), pad, VDD)


# STIMULUS

FLOP = dict(launch_rise_ps=700.0, launch_fall_ps=650.0, d_rise_ps=32.0, d_fall_ps=24.0)


def pwl_points(text):
    values = [float(x) for x in text[len("pwl("):-1].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_launch_pwl_edges_at_the_flop_delays():
    times, volts = pwl_points(lane.launch_pwl([1, 0, 0, 1], FLOP, VDD))
    assert volts[0] == 0.0
    assert len(times) == 1 + 2 * 3
    middles = (times[1::2] + times[2::2]) / 2
    edge = lane.FIRST_EDGE + lane.CK312 * np.array([0, 1, 3])
    assert middles == pytest.approx(edge + np.array([700, 650, 700]) * 1e-12, abs=1e-15)
    lengths = times[2::2] - times[1::2]
    assert lengths * 0.8 == pytest.approx(np.array([32, 24, 32]) * 1e-12, abs=1e-15)
    assert volts[1::2].tolist() == [0.0, VDD, 0.0]
    assert volts[2::2].tolist() == [VDD, 0.0, VDD]


def test_launch_pwl_holds_a_steady_bit():
    times, volts = pwl_points(lane.launch_pwl([0, 0, 0], FLOP, VDD))
    assert times.tolist() == [0.0] and volts.tolist() == [0.0]


# LAUNCH FLOP FIGURES

def flop_waves(tree, rise, fall, edge_rise, edge_fall, stop=12e-9):
    """ck312 pin, the flop's clock after the tree, and d rising after edge 1, falling after edge 2."""
    t = np.arange(0, stop, 1e-12)

    def clock(delay):
        phase = np.mod(t - lane.FIRST_EDGE - delay, lane.CK312)
        v = VDD * np.clip(np.minimum(phase, lane.CK312 / 2 - phase + lane.EDGE) / lane.EDGE, 0, 1)
        v[t < lane.FIRST_EDGE + delay] = 0
        return v

    pin = clock(0.0)
    flop_clock = clock(tree)
    half = lane.FIRST_EDGE + lane.EDGE / 2
    up = half + lane.CK312 + tree + rise
    down = half + 2 * lane.CK312 + tree + fall
    d = VDD * (np.clip((t - up) / (edge_rise / 0.8) + 0.5, 0, 1)
               - np.clip((t - down) / (edge_fall / 0.8) + 0.5, 0, 1))
    return t, pin, flop_clock, d


@pytest.mark.parametrize("tree, rise, fall", [(500e-12, 200e-12, 180e-12),
                                              (250e-12, 180e-12, 200e-12)])
def test_flop_figures_known_delays(tree, rise, fall):
    t, pin, flop_clock, d = flop_waves(tree, rise, fall, 30e-12, 24e-12)
    figures = lane.flop_figures(t, pin, flop_clock, d, VDD)
    assert figures["flop_rise_ps"] == pytest.approx(1e12 * rise, abs=0.5)
    assert figures["flop_fall_ps"] == pytest.approx(1e12 * fall, abs=0.5)
    assert figures["launch_rise_ps"] == pytest.approx(1e12 * (tree + rise), abs=0.5)
    assert figures["launch_fall_ps"] == pytest.approx(1e12 * (tree + fall), abs=0.5)
    assert figures["d_rise_ps"] == pytest.approx(30, abs=1)
    assert figures["d_fall_ps"] == pytest.approx(24, abs=1)


def test_flop_figures_fail_on_a_stuck_or_inverted_d():
    t, pin, flop_clock, d = flop_waves(500e-12, 200e-12, 180e-12, 30e-12, 24e-12)
    with pytest.raises(ValueError):
        lane.flop_figures(t, pin, flop_clock, np.zeros_like(d), VDD)
    with pytest.raises(ValueError):
        lane.flop_figures(t, pin, flop_clock, VDD - d, VDD)
