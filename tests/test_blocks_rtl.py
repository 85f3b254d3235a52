import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.calib import NOMINAL_OFFSET, Calibration  # noqa: E402


def write_tables(path, model, **changes):
    tables = dict(pull_up=model.pull_up.tolist(), pull_down=model.pull_down.tolist(),
                  ladder=model.ladder.tolist(), padp=model.padp.tolist(),
                  padn=model.padn.tolist(), offset=NOMINAL_OFFSET, vdd=model.vdd)
    tables.update(changes)
    path.write_text(json.dumps(tables))
    return path


def calibrate(tmp_path, tables):
    result = tmp_path / "result.json"
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "blocks_rtl.py"), str(tables),
                           str(result), str(tmp_path / "rtl")], cwd=ROOT, capture_output=True,
                          text=True)
    return done, result


def test_rtl_calibrates_known_tables(tmp_path):
    model = Calibration.nominal("slow")
    done, result = calibrate(tmp_path, write_tables(tmp_path / "tables.json", model))
    assert done.returncode == 0, done.stdout[-2000:]
    answer = json.loads(result.read_text())
    assert abs(answer["zpd"] - model.pull_down_target()) < 1
    assert abs(answer["zpu"] - model.pull_up_target(answer["zpd"])) < 1
    assert answer["levels"] == [0, 21, 42, 63]
    assert not any(answer["flags"].values()) and answer["missed"] == []


def test_rtl_writes_no_result_for_a_short_ladder(tmp_path):
    model = Calibration.nominal("typ")
    tables = write_tables(tmp_path / "tables.json", model, ladder=model.ladder.tolist()[:255])
    done, result = calibrate(tmp_path, tables)
    assert not result.exists()


def test_rtl_runs_on_measured_offsets_of_both_orders(tmp_path):
    model = Calibration.nominal("slow")
    tables = json.loads(write_tables(tmp_path / "tables.json", model).read_text())
    del tables["offset"]
    small = dict(common_modes=[0.3, 0.6, 0.9], straight=[1e-3, 0.5e-3, 1e-3],
                 swapped=[-0.5e-3, 1e-3, 0.5e-3])
    (tmp_path / "small.json").write_text(json.dumps(dict(tables, comparator=small)))
    done, result = calibrate(tmp_path, tmp_path / "small.json")
    assert done.returncode == 0, done.stdout[-2000:]
    answer = json.loads(result.read_text())
    assert answer["levels"] == [0, 21, 42, 63]
    assert not any(answer["flags"].values()) and answer["missed"] == []

    # an offset of 18 mV in both orders at the top pad level widens the band
    # between the straight and swapped flips to 30 taps, past the level trim's 29
    wide = dict(small, straight=[1e-3, 0.5e-3, 18e-3], swapped=[-0.5e-3, 1e-3, 18e-3])
    (tmp_path / "wide.json").write_text(json.dumps(dict(tables, comparator=wide)))
    done, result = calibrate(tmp_path, tmp_path / "wide.json")
    assert done.returncode == 0, done.stdout[-2000:]
    assert json.loads(result.read_text())["flags"]["ltrim_stuck"] == 1


def test_rtl_refuses_garbled_offsets(tmp_path):
    model = Calibration.nominal("typ")
    tables = json.loads(write_tables(tmp_path / "tables.json", model).read_text())
    garbled = dict(common_modes=[0.3, 0.6], straight=[1e-3], swapped=[1e-3, 1e-3])
    (tmp_path / "garbled.json").write_text(json.dumps(dict(tables, comparator=garbled)))
    done, result = calibrate(tmp_path, tmp_path / "garbled.json")
    assert not result.exists()
