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
