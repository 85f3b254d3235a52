import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blocks  # noqa: E402
import lane  # noqa: E402
from model import eye, ffe, pulse  # noqa: E402

UI = lane.UI
SPU = pulse.SAMPLES_PER_UI
STEP = UI / SPU


def slices(amplitude=0.3, tau=UI / 3, lead=2, count=24 * SPU):
    """A one-UI rectangle through a single pole, split over the slices by weight."""
    t = np.arange(count) * STEP - lead * UI
    rising = amplitude * (1 - np.exp(-np.clip(t, 0, UI) / tau))
    falling = amplitude * (1 - np.exp(-UI / tau)) * np.exp(-np.clip(t - UI, 0, None) / tau)
    shape = np.where(t < 0, 0.0, np.where(t <= UI, rising, falling))
    time = np.arange(count) * STEP
    return {name: pulse.SlicePulse(time, shape * weight / 63, 0.0)
            for name, weight in zip(ffe.SLICE_NAMES, ffe.SLICE_WEIGHTS)}


# RTL CYCLES

def test_rtl_cycles_known_answer():
    text = "capture_edge 424\nlaunch_edge 427\nlane_latency_tb.sv:70: $finish called\n"
    assert lane.rtl_cycles(text) == 3
    assert lane.rtl_cycles("launch_edge 431\ncapture_edge 424\n") == 7


@pytest.mark.parametrize("text", [
    "",
    "no data step\n",
    "capture_edge 424\n",
    "launch_edge 427\n",
    "capture_edge 424\nlaunch_edge x\n",
    "capture_edge -1\nlaunch_edge 427\n",
    "capture_edge 424\nlaunch_edge 424\n",
    "capture_edge 424\nlaunch_edge 421\n",
    "capture_edge 424\ncapture_edge 428\nlaunch_edge 431\n",
])
def test_rtl_cycles_refuses_garbled_output(text):
    with pytest.raises(ValueError):
        lane.rtl_cycles(text)


def test_rtl_counts_three_cycles_from_capture_to_launch(tmp_path):
    # the logic bench compares d three ck312 edges after each capture
    assert lane.measure_rtl_cycles(tmp_path, (0, 48, -16), (0, 21, 42, 63)) == 3
    assert lane.measure_rtl_cycles(tmp_path, (-4, 44, -16), (0, 20, 41, 61)) == 3


def test_latency_adds_cycles_main_cursor_and_transistors():
    assert lane.latency_ns(3, 5.75e-9) == pytest.approx(9.6 + 0.4 + 5.75, abs=1e-9)
    assert lane.latency_ns(4, 5.75e-9) - lane.latency_ns(3, 5.75e-9) == pytest.approx(3.2)
    for cycles, delay in ((0, 5.75e-9), (3, -1e-9), (3, float("nan"))):
        with pytest.raises(ValueError):
            lane.latency_ns(cycles, delay)


# MODEL AGAINST TRANSISTORS

def near_end(start_up=eye.START_UP, before=0.0, vdd=1.2, t_launch=8e-9):
    """Near end vp - vn with the pads level, then start_up codes, then code 63, one UI each."""
    step = UI / 20
    t = np.arange(0, t_launch + 4 * UI, step)
    near = np.full(len(t), before)
    for m, code in enumerate(list(start_up) + [63] * 4):
        inside = t >= t_launch + (m - len(start_up)) * UI
        near[inside] = vdd * (code / 63 - 0.5)
    return t, near


def test_start_up_check_passes_the_lane_start_up():
    lane.check_start_up(*near_end(), 8e-9, 1.2)
    lane.check_start_up(*near_end(vdd=1.14), 8e-9, 1.14)


@pytest.mark.parametrize("start_up, before, t_launch", [
    ((0,) * 8 + (63,) * 4, 0.0, 8e-9),
    ((63,) * 4 + (0,) * 8, 0.0, 8e-9),
    ((63,) * 12, 0.0, 8e-9),
    (eye.START_UP, -0.6, 8e-9),
    (eye.START_UP, 0.0, 8e-9 + UI),
    (eye.START_UP, 0.0, 4.8e-9),
])
def test_start_up_check_fails_another_start(start_up, before, t_launch):
    t, near = near_end(start_up, before, t_launch=min(t_launch, 8e-9))
    with pytest.raises(ValueError):
        lane.check_start_up(t, near, t_launch, 1.2)


def test_model_error_in_both_orders():
    assert lane.model_error_pct(0.110, 0.100) == pytest.approx(10.0)
    assert lane.model_error_pct(0.090, 0.100) == pytest.approx(10.0)
    assert lane.model_error_pct(0.100, 0.110) == pytest.approx(100 / 11)
    assert lane.model_error_pct(0.55, 0.50) == pytest.approx(10.0)


@pytest.mark.parametrize("model, transistors", [
    (0.1, 0.0), (0.1, -0.05), (float("nan"), 0.1), (0.1, float("inf"))])
def test_model_error_refuses_a_closed_or_missing_eye(model, transistors):
    with pytest.raises(ValueError):
        lane.model_error_pct(model, transistors)


# BLOCKS ENTRY

def test_blocks_run_keeps_its_codes_taps_and_pulses(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    monkeypatch.delenv(blocks.LOSS_VARIABLE, raising=False)
    shapes = slices()
    codes = np.arange(64)
    padp, padn = 0.3 + 0.6 * codes / 63, 0.9 - 0.6 * codes / 63
    flags = {flag: 0 for flag in blocks.FLAGS}

    def impedance(folder, trim, codes, vdd, cells, segments):
        return {code: ((padp[code], padn[code]), np.array([1e6]), np.array([100.0 + 0j]))
                for code in codes}

    monkeypatch.setattr(blocks.spice, "prepare",
                        lambda folder: (Path(folder) / "cells.spice").write_text("* cells\n"))
    monkeypatch.setattr(blocks.channel, "write_spice", lambda path, line=None: None)
    monkeypatch.setattr(blocks, "replica_run", lambda *a: (np.ones(32), np.ones(32)))
    monkeypatch.setattr(blocks, "ladder_table", lambda *a: (np.zeros(256), None))
    monkeypatch.setattr(blocks, "comparator_run", lambda *a: None)
    monkeypatch.setattr(blocks, "levels_run", lambda *a: (padp, padn))
    monkeypatch.setattr(blocks, "rtl_calibration", lambda *a, **k: dict(
        zpu=15, zpd=15, levels=[0, 20, 41, 62], flags=flags, missed=[]))
    monkeypatch.setattr(blocks, "impedance_run", impedance)
    monkeypatch.setattr(blocks, "pulse_runs", lambda *a: {})
    monkeypatch.setattr(blocks.pulse, "far_end_pulses", lambda *a, **k: shapes)
    monkeypatch.setattr(blocks.eye, "statistical_eye",
                        lambda *a, **k: SimpleNamespace(height=0.05, width=0.4))

    kept = {}
    figures = blocks.run(kept)
    assert kept["trim"] == (15, 15)
    assert kept["levels"] == (0, 20, 41, 62)
    assert kept["pulses"] is shapes
    assert kept["source_ohm"] == pytest.approx(50.0)
    assert kept["taps"].taps == pulse.train(shapes, (0, 20, 41, 62)).taps
    assert figures["tap_main"] == kept["taps"].taps[1]
    # the row is the lane's model figure on the lane's stream and judged symbols
    row = eye.start_up_eye(shapes, blocks.lane_stream(), kept["taps"].taps, kept["levels"],
                           lane.FIRST_JUDGED, lane.FIRST_JUDGED + lane.JUDGED)
    assert figures["model_eye_height_mv"] == pytest.approx(1e3 * row.height, abs=1e-9)
    assert figures["model_eye_width_ui"] == pytest.approx(row.width, abs=1e-12)
    assert figures["channel_loss_db"] == pytest.approx(8.0, abs=0.01)
    # every figure but the CPU seconds of the stages repeats exactly
    def steady(found):
        return {name: value for name, value in found.items() if not name.startswith("cpu_")}

    again = blocks.run()
    assert steady(again) == steady(figures)
    assert {name for name in again if name.startswith("cpu_")} == {
        f"cpu_{stage}_s" for stage in ("replica", "ladder", "levels", "comparator", "rtl",
                                       "impedance", "pulses", "model")}
