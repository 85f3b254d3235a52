import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import settle  # noqa: E402

TAU = 10e-9
TOLERANCE = 1e-3


def exponential(rising=True, tau=TAU, t_stop=300e-9, t_step=2e-9):
    t = np.arange(0, t_stop, 5e-12)
    move = np.where(t > t_step, 1 - np.exp(-(t - t_step) / tau), 0.0)
    return t, (move if rising else 1 - move)


def test_known_answer_rising_and_falling():
    expected = TAU * math.log(1 / TOLERANCE)
    for rising in (True, False):
        t, v = exponential(rising)
        found, final = settle.settling_time(t, v, 2e-9, 300e-9, TOLERANCE)
        assert found == pytest.approx(expected, abs=1e-9)
        assert final == pytest.approx(1.0 if rising else 0.0, abs=1e-6)


def test_given_final_value_is_used():
    t, v = exponential()
    found, _ = settle.settling_time(t, v, 2e-9, 300e-9, TOLERANCE, final=1.0005)
    assert found == pytest.approx(TAU * math.log(1 / 0.0005), abs=1e-9)


def test_ripple_at_the_ui_rate_is_averaged_out():
    t, v = exponential()
    ripple = v + 0.01 * np.sin(2 * np.pi * t / 400e-12)
    found, _ = settle.settling_time(t, ripple, 2e-9, 300e-9, TOLERANCE)
    assert found == pytest.approx(TAU * math.log(1 / TOLERANCE), abs=1e-9)


def test_a_window_too_short_fails():
    t, v = exponential(tau=100e-9)
    with pytest.raises(ValueError):
        settle.settling_time(t, v, 2e-9, 300e-9, TOLERANCE, final=1.0)


def test_garbled_or_missing_waveform_fails():
    t, v = exponential()
    v[1000] = np.nan
    with pytest.raises(ValueError):
        settle.settling_time(t, v, 2e-9, 300e-9, TOLERANCE)
    with pytest.raises(ValueError):
        settle.settling_time([], [], 2e-9, 300e-9, TOLERANCE)
    with pytest.raises(ValueError):
        settle.settling_time(t, v[:-1], 2e-9, 300e-9, TOLERANCE)


def test_worst_step_in_both_orders(monkeypatch):
    monkeypatch.setattr(settle, "WINDOW", 200e-9)
    monkeypatch.setattr(settle, "CODES", (0, 63, 0))
    t = np.arange(0, 402e-9, 5e-12)
    for taus in ((5e-9, 10e-9), (10e-9, 5e-9)):
        first = np.where(t > 2e-9, 1 - np.exp(-(t - 2e-9) / taus[0]), 0.0)
        second = np.where(t > 202e-9, np.exp(-(t - 202e-9) / taus[1]) - 1, 0.0)
        padp = first + second
        results = settle.figures(t, padp, 1 - padp, 1.008, {0: (0.0, 1.0), 63: (1.0, 0.0)})
        assert results["settle_worst_ns"] == pytest.approx(1e9 * 10e-9 * math.log(1000), abs=1)


def test_residual_known_answer_on_uneven_steps():
    t = np.concatenate([np.linspace(0, 10e-9, 11), np.linspace(10.01e-9, 12e-9, 500)])
    v = np.where(t < 10e-9, 0.0, 1.0) + t * 1e6
    found = settle.residual(t, v, 12e-9, 0.5, average=1.6e-9)
    assert found == pytest.approx(0.5 + 11.2e-3, abs=1e-4)
    with pytest.raises(ValueError):
        settle.residual(t, v, 20e-9, 0.0)
    with pytest.raises(ValueError):
        settle.residual(t, v[:-1], 12e-9, 0.0)


def test_driver_deck_takes_the_segment_from_the_netlist():
    own = settle.driver_deck(15, 15, 10e-9, 1.2, cells_text="")
    assert ".include $ROOT/spice/tx_seg_t.sp" in own and ".include $ROOT/spice/tx_seg_b.sp" in own
    given = ".subckt tx_seg_t q0 padp padn vdd vss\nC1 padp vss 1f\n.ends\n"
    deck = settle.driver_deck(15, 15, 10e-9, 1.2, cells_text=given)
    assert ".include $ROOT/spice/tx_seg_t.sp" not in deck
    assert ".include $ROOT/spice/tx_mux41.sp" in deck and ".include $ROOT/spice/tx_seg_b.sp" in deck
