import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import zcal_error  # noqa: E402
from model import calib  # noqa: E402
from model.calib import Calibration, Comparator  # noqa: E402


def flat(part, up_share, down_share):
    """Every code of each leg at a share of the precision resistor's conductance."""
    unit = np.ones(32) / calib.R_PRECISION
    return part.changed(pull_up=up_share * unit, pull_down=down_share * unit)


def test_zdiff_change_is_zero_at_the_resistor_and_follows_a_weak_leg():
    part = Calibration.nominal("typ")
    assert np.allclose(zcal_error.zdiff_change(flat(part, 1.0, 1.0), 3, 3), 0, atol=1e-9)
    # both legs 1.5 % weak raise Zdiff by 1.5 % at every code
    weak = zcal_error.zdiff_change(flat(part, 0.985, 0.985), 3, 3)
    assert weak == pytest.approx(np.full(4, 32 * calib.R_PRECISION / 63 * (1 / 0.985 - 1)), rel=1e-6)
    assert weak[0] == pytest.approx(1.52, abs=0.01)
    # a strong pull-up alone lowers it at every code, alike at complementary codes
    strong_up = zcal_error.zdiff_change(flat(part, 1.03, 1.0), 3, 3)
    assert np.all(strong_up < -1.4) and np.all(strong_up > -1.5)
    assert strong_up[0] == pytest.approx(strong_up[3]) and strong_up[1] == pytest.approx(strong_up[2])


def test_errors_at_a_known_crossing():
    part = Calibration.nominal("typ")
    model = part.replica_placed(15.3).pull_up_placed(16.3, 15).changed(comparator=Comparator(0.0))
    found = zcal_error.errors(model)
    # codes 17 and 15 on two half codes
    assert found["pull_down"] == pytest.approx(15 - 15.3)
    assert found["pull_up_own"] == pytest.approx(17 - 16.3)
    assert found["pull_up"] == pytest.approx(17 - model.pull_up_target())
    assert found["zdiff_low"] <= found["zdiff_high"]


def test_search_keeps_the_stated_bound_on_the_nominal_tables():
    part = Calibration.nominal("slow")
    worst = zcal_error.search(part, [0.0, 0.002, -0.002], pull_down_steps=8, pull_up_steps=3)
    assert -1 < worst["pull_down"][0] <= worst["pull_down"][1] < 0.65
    assert -1.1 <= worst["pull_up"][0] and worst["pull_up"][1] <= 1.1
    lines = zcal_error.figures(worst)
    assert len(lines) == 8 and all(" = " in line for line in lines)


def test_missing_or_garbled_tables_fail(tmp_path, capsys):
    assert zcal_error.main(["--tables", str(tmp_path / "none.json")]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"typ\": ")
    assert zcal_error.main(["--tables", str(garbled)]) == 1
    part = Calibration.nominal("typ")
    short = dict(pull_up=part.pull_up.tolist(), pull_down=part.pull_down.tolist(), vdd=1.2)
    garbled.write_text(json.dumps({"typ": short}))
    assert zcal_error.main(["--tables", str(garbled)]) == 1
    assert "ladder" in capsys.readouterr().err
    assert zcal_error.main(["--tables", str(garbled), "--corner", "nokit"]) == 1
