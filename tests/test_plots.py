import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_vs_lane as mvl  # noqa: E402
import plots  # noqa: E402
from model import eye, pulse  # noqa: E402
from test_eye import single_pole, slices_of  # noqa: E402

UI = pulse.UI
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"


@pytest.fixture
def tree(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "ROOT", tmp_path)
    monkeypatch.setattr(plots, "OUT", tmp_path / "build" / "plots")
    monkeypatch.setattr(plots, "DOC", tmp_path / "doc")
    (tmp_path / "doc").mkdir()
    return tmp_path


def lane_run(corner, exit=0, **printed):
    """A lane run folder as the lane bench and plots.py leave it, with a sine for the far end."""
    folder = plots.lane_folder(corner)
    folder.mkdir(parents=True)
    values = {name: 1.0 for name in mvl.WANTED}
    values.update(symbols=130, symbol_errors=0, eye_height_mv=112.4, eye_width_ui=0.502,
                  eye_height_1e12_mv=77.5, eye_width_1e12_ui=0.43)
    values.update(printed)
    (folder / "command.log").write_text("".join(f"{name} = {value:.6g}\n"
                                                for name, value in values.items()))
    t = np.arange(0, 140 * UI, UI / 32)
    np.savez(folder / "lane_waves.npz", t=t, far=0.3 * np.sin(np.pi * t / UI), near=0 * t,
             sent=np.zeros(140, dtype=int), t_first=2 * UI, phase_ui=0.5, symbols=130)
    plots.record(folder, commit="abc1234", exit=exit, cpu_s=700.0)
    return folder


def test_eye_png_names_its_run(tree):
    lane_run("slow")
    line = plots.eye_png("slow")
    png = tree / "doc" / "eye_slow.png"
    assert png.read_bytes()[:8] == PNG_MAGIC and png.stat().st_size < 60_000
    assert line.startswith("doc/eye_slow.png: lane at slow on abc1234")
    assert "eye 112.4 mV, 0.502 UI" in line


def test_a_failed_run_gives_no_png(tree):
    lane_run("fast", exit=1)
    with pytest.raises(RuntimeError, match="exited 1"):
        plots.eye_png("fast")
    assert not (tree / "doc" / "eye_fast.png").exists()


def test_a_log_without_the_model_eye_fails(tree):
    folder = lane_run("typ")
    log = folder / "command.log"
    log.write_text(log.read_text().replace("eye_height_1e12_mv = 77.5\n", ""))
    with pytest.raises(ValueError, match="eye_height_1e12_mv"):
        plots.lane_figures(folder)


def saved_pulses(folder):
    pulses = slices_of(single_pole())
    pulse.save_pulses(folder / "lane_pulses.npz", pulses, (0, 64, 0), (0, 21, 42, 63))
    return 1e3 * eye.statistical_eye(pulses, (0, 64, 0)).height


def test_bathtub_png_from_the_saved_pulses(tree):
    folder = lane_run("slow")
    height = saved_pulses(folder)
    lane_run_log = folder / "command.log"
    lane_run_log.write_text(lane_run_log.read_text().replace("eye_height_1e12_mv = 77.5",
                                                             f"eye_height_1e12_mv = {height:.6g}"))
    line = plots.bathtub_png("slow")
    png = tree / "doc" / "bathtub_slow.png"
    assert png.read_bytes()[:8] == PNG_MAGIC and png.stat().st_size < 60_000
    assert f"eye at 1e-12 {height:.1f} mV" in line


def test_bathtub_refuses_pulses_that_are_not_the_run_s(tree):
    # the run printed 77.5 mV, and these pulses give another eye
    saved_pulses(lane_run("slow"))
    with pytest.raises(ValueError, match="printed 77.500 mV"):
        plots.bathtub_png("slow")
    assert not (tree / "doc" / "bathtub_slow.png").exists()


def test_training_png_from_a_trace(tree):
    folder = plots.training_folder()
    folder.mkdir(parents=True)
    case = Path(__file__).resolve().parent / "cases" / "training_trace.csv"
    (folder / "trace_nominal_typ.csv").write_text(case.read_text())
    plots.record(folder, commit="abc1234", exit=0, cpu_s=20.0)
    line = plots.training_png()
    assert (tree / "doc" / "training_trace.png").read_bytes()[:8] == PNG_MAGIC
    assert "zpu 2, zpd 1" in line


def test_unknown_part_and_no_workers_are_refused():
    for argv in (["bogus"], ["--workers", "0"]):
        with pytest.raises(SystemExit):
            plots.main(argv)


def test_source_must_be_recorded(tree):
    folder = tree / "empty"
    folder.mkdir()
    with pytest.raises(OSError):
        plots.source_of(folder)
    (folder / "source.json").write_text(json.dumps({"commit": "abc1234"}))
    with pytest.raises(KeyError):
        plots.source_of(folder)
