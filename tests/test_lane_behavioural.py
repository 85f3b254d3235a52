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
    monkeypatch.delenv(lane.PRBS_VARIABLE, raising=False)
    monkeypatch.delenv(lane.JUDGED_VARIABLE, raising=False)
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


def test_prbs15_lane_decodes_over_the_shortest_window(run_folder, monkeypatch):
    judged = lane.shortest_judged(15)
    monkeypatch.setenv(lane.PRBS_VARIABLE, "15")
    monkeypatch.setenv(lane.JUDGED_VARIABLE, str(judged))
    figures = lane.run("behavioural")
    assert figures["symbol_errors"] == 0
    assert figures["symbols"] == judged
    assert [figures[f"level_count{k}"] for k in range(4)] == [152, 30, 72, 75]
    assert figures["pair_count_min"] == lane.PAIR_MIN
    # PRBS15 from its seed closes the ideal DAC's eye by about a tenth against PRBS7
    assert 90 < figures["eye_height_mv"] < 115
    waves = np.load(run_folder / "lane_waves.npz")
    assert int(waves["prbs"]) == 15
    assert np.array_equal(waves["sent"][:8], [0] * 7 + [3])


def test_prbs15_over_130_symbols_fails_before_any_deck(run_folder, monkeypatch):
    monkeypatch.setenv(lane.PRBS_VARIABLE, "15")
    monkeypatch.setenv(lane.JUDGED_VARIABLE, str(lane.JUDGED))
    with pytest.raises(ValueError, match="level 1 3 times"):
        lane.run("behavioural")
    assert not (run_folder / "lane.dat").exists()


def test_sign_off_stream_when_the_variables_are_unset(run_folder, capsys):
    figures = lane.run("behavioural")
    printed = capsys.readouterr().out
    assert "prbs = 7\n" in printed and f"judged_symbols = {lane.JUDGED}\n" in printed
    assert figures["symbols"] == lane.JUDGED
    assert [figures[f"level_count{k}"] for k in range(4)] == [32, 32, 32, 34]
    assert (run_folder / "lane.sp").read_text().startswith("* lane: PRBS7 ")
