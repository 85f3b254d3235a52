import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blocks  # noqa: E402
import lane  # noqa: E402


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    return tmp_path


def test_ideal_dac_lane_decodes(run_folder):
    figures = lane.run("behavioural")
    assert figures["symbol_errors"] == 0
    assert figures["symbols"] == lane.JUDGED
    assert figures["launch_to_pad_ns"] == pytest.approx(lane.EDGE / 2 * 1e9, abs=0.01)
    # 8 dB at Nyquist with three taps leaves roughly 100 to 160 mV an eye
    assert 90 < figures["eye_height_mv"] < 170
    assert 0.4 < figures["eye_width_ui"] < 0.8
    assert (figures["tap_pre"], figures["tap_main"], figures["tap_post"]) != (0, 64, 0)


def send_instead(monkeypatch, change):
    """The ideal DAC sends the FFE codes of a changed stream; the bench still expects the PRBS."""
    taps = {}
    taps_of = lane.trained_taps
    deck_of = lane.behavioural_deck

    def keep_taps(pulse, vdd):
        taps["taps"], height = taps_of(pulse, vdd)
        return taps["taps"], height

    def changed_deck(codes, *args):
        symbols = change(blocks.symbol_stream(len(codes)))
        return deck_of(lane.ffe.ffe_codes(symbols, taps["taps"], lane.NOMINAL_LEVELS), *args)

    monkeypatch.setattr(lane, "trained_taps", keep_taps)
    monkeypatch.setattr(lane, "behavioural_deck", changed_deck)


def test_lane_counts_one_wrong_symbol_once(run_folder, monkeypatch):
    def one_wrong(symbols):
        symbols[100] = (symbols[100] + 1) % 4
        return symbols

    send_instead(monkeypatch, one_wrong)
    figures = lane.run("behavioural")
    assert figures["symbol_errors"] == 1
    assert figures["symbols"] == lane.JUDGED


@pytest.mark.parametrize("shift", [-1, 1])
def test_lane_fails_on_a_stream_one_symbol_off(run_folder, monkeypatch, shift):
    send_instead(monkeypatch, lambda symbols: np.roll(symbols, shift))
    with pytest.raises(ValueError):
        lane.run("behavioural")


def test_lane_fails_on_missing_waveform(run_folder):
    (run_folder / "lane.dat").write_text("0 0\n")
    with pytest.raises(lane.spice.SimulationError):
        lane.read_waves(run_folder / "lane.dat")
    with pytest.raises(OSError):
        lane.read_waves(run_folder / "missing.dat")
