import numpy as np
import pytest

from model import channel as ch, ffe, measure

UI = 400e-12


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    ladder = ch.write_spice(folder / "channel.sp")
    return folder, ladder


def line_loss_db(line, f=ch.NYQUIST):
    return ch.insertion_loss_db(line.network(ch.frequency_axis([f])), f)


def group_delay(network_of, f):
    pair = ch.frequency_axis([f * 0.999, f * 1.001])
    s21 = network_of(pair).s[:, 1, 0]
    return -np.angle(s21[1] / s21[0]) / (2 * np.pi * f * 0.002)


# NETWORK

def test_channel_loss_at_nyquist():
    assert ch.channel_loss_db() == pytest.approx(8.0, abs=0.1)


def test_skin_coefficient_is_the_one_solved_for():
    assert ch.skin_for_loss() == pytest.approx(ch.Stripline().skin, rel=0.01)


def test_skin_against_smooth_copper():
    line = ch.Stripline()
    assert line.smooth_skin * np.sqrt(1e9) == pytest.approx(32.4, rel=0.01)
    assert 3.0 < line.skin / line.smooth_skin < 4.0


def test_line_loss_follows_attenuation_formula():
    line = ch.Stripline()
    f = ch.NYQUIST
    alpha = line.resistance(f) / (2 * line.z0) + line.conductance(f) * line.z0 / 2
    assert line_loss_db(line) == pytest.approx(20 / np.log(10) * alpha * line.length, rel=0.03)


def test_dielectric_loss_alone():
    line = ch.Stripline(skin=0.0, thickness=1.0)
    alpha = np.pi * ch.NYQUIST * np.sqrt(line.er) * line.tan_delta / ch.LIGHT
    assert line_loss_db(line) == pytest.approx(20 / np.log(10) * alpha * line.length, rel=0.03)


def test_lossless_line_delay():
    line = ch.Stripline(skin=0.0, tan_delta=0.0, thickness=1.0)
    expected = 0.5 * 2.0 / ch.LIGHT
    assert group_delay(line.network, 1e9) == pytest.approx(expected, rel=0.002)


def test_double_length_doubles_loss():
    short = line_loss_db(ch.Stripline(length=0.5))
    long = line_loss_db(ch.Stripline(length=1.0))
    assert long / short == pytest.approx(2.0, rel=0.03)


# PULSE RESPONSE

def test_pulse_through_matched_lossless_line():
    line = ch.Stripline(skin=0.0, tan_delta=0.0)
    bare = ch.Package(inductance=0.0, capacitance=0.0)
    pulse = ch.pulse_response(pad_f=0.0, rise=40e-12, line=line, package=bare)
    half = 50.0 / (100.0 + line.dc_resistance * line.length)
    middle = np.argmin(np.abs(pulse.time - line.delay - (UI + 40e-12) / 2))
    assert pulse.volts[middle] == pytest.approx(half, rel=0.01)

    crossing = pulse.time[np.argmax(pulse.volts > half / 2)]
    assert crossing == pytest.approx(line.delay + 20e-12, abs=10e-12)
    assert np.max(np.abs(pulse.volts[pulse.time < line.delay - 100e-12])) < 1e-3


def test_pulse_area_is_dc_gain_times_ui():
    pulse = ch.pulse_response()
    step = pulse.time[1] - pulse.time[0]
    dc = ch.transfer([0.0])[0].real
    assert dc == pytest.approx(50.0 / (100.0 + ch.Stripline().dc_resistance * 0.5))
    assert np.sum(pulse.volts) * step == pytest.approx(dc * UI, rel=0.005)


def test_pulse_is_causal_and_positive():
    pulse = ch.pulse_response()
    peak = pulse.volts[pulse.main]
    assert 0.2 < peak < 0.45
    assert ch.Stripline().delay < pulse.time[pulse.main] < ch.Stripline().delay + 3 * UI
    assert np.max(np.abs(pulse.volts[pulse.time < ch.Stripline().delay - 100e-12])) < 1e-3 * peak


# LADDER

def test_ladder_size(deck):
    _, ladder = deck
    assert 20 <= ladder.sections <= 40
    assert ladder.delay < ch.Stripline().delay
    assert "eq" not in (deck[0] / "channel.sp").read_text().split()


def test_ladder_ac_matches_network(deck):
    folder, _ = deck
    f, s21 = ch.ladder_ac(folder, 0.1e9, 2.5e9, 97)
    error = 20 * np.log10(np.abs(s21)) - ch.channel(ch.frequency_axis(f)).s_db[:, 1, 0]
    nyquist = np.argmin(np.abs(f - ch.NYQUIST))
    assert f[nyquist] == pytest.approx(ch.NYQUIST)
    assert abs(error[nyquist]) < 0.3
    assert np.max(np.abs(error)) < 1.0


def test_ladder_network_matches_ngspice(deck):
    folder, ladder = deck
    f, s21 = ch.ladder_ac(folder, 0.1e9, 5e9, 50)
    model = ladder.network(ch.frequency_axis(f)).s_db[:, 1, 0]
    assert np.max(np.abs(20 * np.log10(np.abs(s21)) - model)) < 0.02


def test_ladder_pulse_matches_fft(deck):
    folder, _ = deck
    rise = 10e-12
    time, volts = ch.ladder_pulse(folder, UI, rise=rise, stop=16e-9)
    pulse = ch.pulse_response(UI, samples_per_ui=64, rise=rise)
    peak = pulse.volts[pulse.main]
    spice = np.interp(pulse.time, time, volts)

    # main cursor within 5 % and 10 ps, RMS error under 3 % of the peak over 20 UI
    assert np.max(volts) == pytest.approx(peak, rel=0.05)
    assert time[np.argmax(volts)] == pytest.approx(pulse.time[pulse.main], abs=10e-12)
    window = (pulse.time >= pulse.time[pulse.main] - 3 * UI) & \
             (pulse.time < pulse.time[pulse.main] + 17 * UI)
    assert pulse.time[window][-1] < time[-1]
    rms = np.sqrt(np.mean((spice[window] - pulse.volts[window]) ** 2))
    assert rms < 0.03 * peak


# GARBLED INPUT

def test_negative_length_raises():
    with pytest.raises(ValueError):
        ch.Stripline(length=-0.5)


def test_bad_pulse_arguments_raise():
    with pytest.raises(ValueError):
        ch.pulse_response(ui=-400e-12)
    with pytest.raises(ValueError):
        ch.pulse_response(termination_ohm=0.0)


def test_missing_deck_raises(tmp_path):
    with pytest.raises(RuntimeError):
        ch.ladder_ac(tmp_path, deck="absent.sp")


def test_missing_or_garbled_output_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        ch.read_columns(tmp_path / "absent.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2 3\n4 5 6\n")
    with pytest.raises(ValueError):
        ch.read_columns(garbled, 2)


# CODE SEQUENCES

def lane_codes(vdd=1.2, count=152):
    pulse = ch.pulse_response(ui=UI)
    taps = ffe.train_taps(pulse.volts, pulse.samples_per_ui, pulse.main, swing=2 * vdd).taps
    sent = np.asarray(ffe.gray_symbols(ffe.prbs7(2 * count)))
    return sent, ffe.ffe_codes(sent, taps)


def test_codes_through_matched_lossless_line():
    line = ch.Stripline(skin=0.0, tan_delta=0.0, thickness=1.0)
    bare = ch.Package(inductance=0.0, capacitance=0.0)
    codes = [0, 63, 21, 42, 42, 0]
    t, far = ch.network_codes(codes, 1.0, pad_f=0.0, line=line, package=bare)

    # half the source, one line delay late, each code held from t_first + m*UI + rise
    settled = 1.6e-9 + np.arange(len(codes)) * UI + 40e-12 + line.delay + 100e-12
    source = (2 * np.asarray(codes) - 63) / 63
    assert np.interp(settled, t, far) == pytest.approx(source / 2, abs=0.005)
    middle = 1.6e-9 + 2 * UI + 20e-12 + line.delay
    assert np.interp(middle, t, far) == pytest.approx((source[1] + source[2]) / 4, abs=0.01)


def test_codes_reject_garbled():
    with pytest.raises(ValueError):
        ch.network_codes([0, 64, 21], 1.0)
    with pytest.raises(ValueError):
        ch.network_codes([21], 1.0)
    with pytest.raises(ValueError):
        ch.network_codes([0, 63], 1.0, t_first=1.601e-9)


def test_ladder_low_frequency_matches_network(deck):
    # down to the 76 kHz at which a PRBS15 of 400 ps symbols repeats
    folder, _ = deck
    f, s21 = ch.ladder_ac(folder, 76e3, 40e6, 60)
    error = 20 * np.log10(np.abs(s21)) - ch.channel(ch.frequency_axis(f)).s_db[:, 1, 0]
    assert np.max(np.abs(error)) < 0.03


def test_ladder_eye_matches_network(deck):
    folder, _ = deck
    vdd = 1.2
    sent, codes = lane_codes(vdd)
    t, network = ch.network_codes(codes, vdd)
    spice_t, spice_v = ch.ladder_codes(folder, codes, vdd)
    ladder = np.interp(t, spice_t, spice_v)

    alignment = measure.best_alignment(t, network, sent, UI, 1.6e-9 + 8 * UI, t[-1] - UI)
    judged = sent[8:-2]
    t_first = alignment.t_symbol0 + 8 * UI
    eye = measure.eye_metrics(t, network, judged, t_first, UI)
    eye_ladder = measure.eye_metrics(t, ladder, judged, t_first, UI)
    window = (t >= t_first - UI / 2) & (t <= t_first + len(judged) * UI)
    offset = np.mean(ladder[window] - network[window])

    assert 0.09 < eye.height < 0.15
    assert abs(eye_ladder.height - eye.height) < 0.02 * eye.height
    assert abs(offset) < 0.02 * eye.height
    assert abs(eye_ladder.width - eye.width) < 0.02
