import numpy as np
import pytest

from model import channel, ffe, pulse

UI = pulse.UI
STEP = UI / pulse.SAMPLES_PER_UI
LAUNCH = 1e-9
RISE = 40e-12
SPAN = 256                      # UI, enough for these checks and quicker


def rectangle_pulses(amplitude=1.0, floor=-0.5, count=512):
    """Ideal slices: weight/63 of amplitude over exactly one UI from launch."""
    shape = np.zeros(count)
    shape[:pulse.SAMPLES_PER_UI] = amplitude
    time = np.arange(count) * STEP
    return {name: pulse.SlicePulse(time, shape * weight / 63, floor)
            for name, weight in zip(ffe.SLICE_NAMES, ffe.SLICE_WEIGHTS)}


def block_run(amplitude, base, source_ohm, load, span=40e-9):
    """Pad vp - vn of a trapezoid source behind source_ohm into load, pulse launched at LAUNCH."""
    count = int(round(span / STEP))
    f = np.fft.rfftfreq(count, STEP)
    source = amplitude * channel.pulse_spectrum(f, UI, RISE) * np.exp(-2j * np.pi * f * LAUNCH)
    pad = np.fft.irfft(pulse.pad_voltage(f, source, source_ohm, load), count) / STEP
    dc = base * load.resistance / (source_ohm + load.resistance)
    return np.arange(count) * STEP, pad + dc


# THEVENIN

def test_thevenin_closed_form():
    load = pulse.Load(50.0, 200e-15)
    corner = 1 / (2 * np.pi * 50.0 * 200e-15)
    assert pulse.pad_voltage([0.0], [1.0], 50.0, load)[0] == pytest.approx(0.5)
    assert pulse.pad_voltage([corner], [1.0], 50.0, load)[0] == pytest.approx(1 / (2 + 1j))
    assert pulse.thevenin([corner], [1 / (2 + 1j)], 50.0, load)[0] == pytest.approx(1.0)


def test_thevenin_round_trip():
    load = pulse.Load.differential(100.0, 200e-15)
    assert load.resistance == 50.0
    f = np.linspace(0, 20e9, 101)
    source = np.random.default_rng(3).normal(size=101) * np.exp(1j * f / 1e9)
    pad = pulse.pad_voltage(f, source, 47.0, load)
    assert pulse.thevenin(f, pad, 47.0, load) == pytest.approx(source, rel=1e-12)
    assert not np.allclose(pulse.thevenin(f, pad, 94.0, load), source)


def test_far_end_of_known_source():
    # a 0.4 V trapezoid behind 50 ohm gives 0.4 times the channel's own pulse response
    load = pulse.Load(50.0, 200e-15)
    t, v = block_run(0.4, 0.3, 50.0, load)
    far = pulse.far_end_pulse(t, v, LAUNCH, 50.0, load, span_ui=SPAN)
    expected = channel.pulse_response(UI, pulse.SAMPLES_PER_UI, SPAN, rise=RISE)
    peak = 0.4 * expected.volts.max()
    assert np.max(np.abs(far.volts - 0.4 * expected.volts)) < 0.005 * peak
    assert far.floor == pytest.approx(0.3 * channel.transfer([0.0])[0].real, rel=1e-3)


def test_far_end_scales_and_flips():
    load = pulse.Load(50.0, 200e-15)
    t, v = block_run(0.4, 0.0, 50.0, load)
    one = pulse.far_end_pulse(t, v, LAUNCH, 50.0, load, span_ui=SPAN).volts
    two = pulse.far_end_pulse(t, 2 * v, LAUNCH, 50.0, load, span_ui=SPAN).volts
    flipped = pulse.far_end_pulse(t, -v, LAUNCH, 50.0, load, span_ui=SPAN).volts
    assert two == pytest.approx(2 * one, abs=1e-12)
    assert flipped == pytest.approx(-one, abs=1e-12)
    assert np.argmax(one) == np.argmin(flipped)


def test_far_end_needs_the_right_source_resistance():
    # a light load shows the source resistance, a matched one hides most of it
    light = pulse.Load(1000.0, 200e-15)
    t, v = block_run(0.4, 0.0, 25.0, light)
    right = pulse.far_end_pulse(t, v, LAUNCH, 25.0, light, span_ui=SPAN).volts
    wrong = pulse.far_end_pulse(t, v, LAUNCH, 50.0, light, span_ui=SPAN).volts
    expected = 0.4 * channel.pulse_response(UI, pulse.SAMPLES_PER_UI, SPAN, 25.0,
                                            rise=RISE).volts
    assert np.max(np.abs(right - expected)) < 0.005 * expected.max()
    assert np.max(np.abs(wrong - expected)) > 0.1 * expected.max()

    matched = pulse.Load(50.0, 200e-15)
    t, v = block_run(0.4, 0.0, 25.0, matched)
    wrong = pulse.far_end_pulse(t, v, LAUNCH, 50.0, matched, span_ui=SPAN).volts
    assert np.max(np.abs(wrong - expected)) < 0.05 * expected.max()


def test_far_end_pulses_from_runs():
    load = pulse.Load(50.0, 200e-15)
    runs = {name: block_run(0.8 * weight / 63, 0.0, 50.0, load)
            for name, weight in zip(ffe.SLICE_NAMES, ffe.SLICE_WEIGHTS)}
    pulses = pulse.far_end_pulses(runs, 50.0, load, LAUNCH, span_ui=SPAN)
    full = pulse.full_scale(pulses)
    expected = 0.8 * channel.pulse_response(UI, pulse.SAMPLES_PER_UI, SPAN,
                                            rise=RISE).volts
    assert np.max(np.abs(full - expected)) < 0.005 * expected.max()
    assert pulses["B0"].volts.max() == pytest.approx(full.max() / 63, rel=1e-6)


# LANE FROM SLICES

def test_code_waveform_of_ideal_slices():
    pulses = rectangle_pulses()
    codes = [0, 63, 21, 42, 1, 16, 8, 0]
    t, far = pulse.code_waveform(pulses, codes)
    middle = (np.arange(len(codes)) + 0.5) * UI
    assert np.interp(middle, t, far) == pytest.approx(-0.5 + np.asarray(codes) / 63)


def test_train_post_cursor():
    # cursors 1 and 0.25 full scale: the grid's best is (0, 51, -13), as in the FFE's own test
    count = 512
    shape = np.interp(np.arange(count) / pulse.SAMPLES_PER_UI, [0, 2, 3, 4, 5], [0, 0, 1, 0.25, 0])
    time = np.arange(count) * STEP
    pulses = {name: pulse.SlicePulse(time, shape * weight / 63, 0.0)
              for name, weight in zip(ffe.SLICE_NAMES, ffe.SLICE_WEIGHTS)}
    result = pulse.train(pulses)
    assert result.taps == (0, 51, -13)
    assert result.height == pytest.approx(13.5 / 64)
    assert result.main == 3 * pulse.SAMPLES_PER_UI


# GARBLED INPUT

@pytest.mark.parametrize("change", ["late", "short", "unsettled", "nan", "flat", "reversed"])
def test_far_end_rejects_garbled_run(change):
    load = pulse.Load(50.0, 200e-15)
    t, v = block_run(0.4, 0.0, 50.0, load)
    if change == "late":
        t, v = t[t > LAUNCH], v[t > LAUNCH]
    elif change == "short":
        t, v = t[t < LAUNCH + 2 * UI], v[t < LAUNCH + 2 * UI]
    elif change == "unsettled":
        v = v + 0.1 * (t > LAUNCH)
    elif change == "nan":
        v = v.copy()
        v[100] = np.nan
    elif change == "flat":
        v = np.zeros_like(v)
    else:
        t = t[::-1]
    with pytest.raises(ValueError):
        pulse.far_end_pulse(t, v, LAUNCH, 50.0, load, span_ui=SPAN)


def test_rejects_bad_load_source_and_slices():
    with pytest.raises(ValueError):
        pulse.Load(-50.0, 200e-15)
    with pytest.raises(ValueError):
        pulse.Load(50.0, np.nan)
    with pytest.raises(ValueError):
        pulse.thevenin([0.0], [1.0], 0.0, pulse.Load())
    pulses = rectangle_pulses()
    del pulses["T2"]
    with pytest.raises(ValueError):
        pulse.code_waveform(pulses, [0, 63])
    with pytest.raises(ValueError):
        pulse.far_end_pulses({"B0": ([0, 1], [0, 1])}, 50.0, pulse.Load(), 0.5)


# SAVED PULSES

def unequal_pulses():
    """Slices that differ from one another, so that a mixed-up order shows."""
    pulses = rectangle_pulses()
    return {name: pulse.SlicePulse(p.time, p.volts * (1 + 0.01 * k), p.floor - 0.001 * k)
            for k, (name, p) in enumerate(pulses.items())}


def test_saved_pulses_read_back(tmp_path):
    pulses = unequal_pulses()
    pulse.save_pulses(tmp_path / "pulses.npz", pulses, (0, 48, -16), (0, 21, 42, 63))
    read, taps, levels = pulse.load_pulses(tmp_path / "pulses.npz")
    assert taps == (0, 48, -16) and levels == (0, 21, 42, 63)
    assert list(read) == list(ffe.SLICE_NAMES)
    for name in ffe.SLICE_NAMES:
        assert np.array_equal(read[name].volts, pulses[name].volts)
        assert np.array_equal(read[name].time, pulses[name].time)
        assert read[name].floor == pulses[name].floor


def test_save_refuses_bad_taps_levels_and_slices(tmp_path):
    pulses = unequal_pulses()
    with pytest.raises(ValueError):
        pulse.save_pulses(tmp_path / "a.npz", pulses, (0, 40, -16), (0, 21, 42, 63))
    with pytest.raises(ValueError):
        pulse.save_pulses(tmp_path / "b.npz", pulses, (0, 48, -16), (0, 42, 21, 63))
    del pulses["T1"]
    with pytest.raises(ValueError):
        pulse.save_pulses(tmp_path / "c.npz", pulses, (0, 48, -16), (0, 21, 42, 63))


@pytest.mark.parametrize("change", ["missing", "short", "nan", "float_taps", "time_back", "no_file",
                                    "not_npz"])
def test_load_refuses_garbled_files(tmp_path, change):
    pulses = unequal_pulses()
    path = tmp_path / "pulses.npz"
    pulse.save_pulses(path, pulses, (0, 48, -16), (0, 21, 42, 63))
    fields = dict(np.load(path))
    if change == "missing":
        del fields["floors"]
    elif change == "short":
        fields["volts"] = fields["volts"][:6]
    elif change == "nan":
        fields["volts"][3, 10] = np.nan
    elif change == "float_taps":
        fields["taps"] = fields["taps"] + 0.5
    elif change == "time_back":
        fields["time"][5] = fields["time"][4]
    if change == "no_file":
        path = tmp_path / "absent.npz"
    elif change == "not_npz":
        path.write_bytes(b"PK\x03\x04 truncated")
    else:
        np.savez(path, **fields)
    with pytest.raises((ValueError, OSError)):
        pulse.load_pulses(path)
