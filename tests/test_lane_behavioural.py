import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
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
    assert figures["symbols"] >= 127
    # 8 dB at Nyquist with three taps leaves roughly 100 to 160 mV an eye
    assert 90 < figures["eye_height_mv"] < 170
    assert 0.4 < figures["eye_width_ui"] < 0.8
    assert (figures["tap_pre"], figures["tap_main"], figures["tap_post"]) != (0, 64, 0)


def test_lane_counts_a_wrong_symbol(run_folder, monkeypatch):
    codes_of = lane.ffe.ffe_codes

    def one_wrong(symbols, taps, levels):
        codes = list(codes_of(symbols, taps, levels))
        # symbol 100 goes out as main cursor in code 101: push it two levels
        codes[101] = 63 - codes[101] if abs(2 * codes[101] - 63) > 30 else codes[101] + 30
        return codes

    monkeypatch.setattr(lane.ffe, "ffe_codes", one_wrong)
    figures = lane.run("behavioural")
    assert figures["symbol_errors"] >= 1
    assert figures["symbols"] >= 127


def test_lane_fails_on_missing_waveform(run_folder):
    (run_folder / "lane.dat").write_text("0 0\n")
    with pytest.raises(lane.spice.SimulationError):
        lane.read_waves(run_folder / "lane.dat")
    with pytest.raises(OSError):
        lane.read_waves(run_folder / "missing.dat")
