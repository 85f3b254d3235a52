import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cmp_mismatch  # noqa: E402


def test_spread_known_answer():
    mean, sigma = cmp_mismatch.spread([1.0, 3.0, 5.0])
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(2.0)


def test_spread_order_does_not_matter():
    assert cmp_mismatch.spread([4.0, -2.0]) == cmp_mismatch.spread([-2.0, 4.0])
    mean, sigma = cmp_mismatch.spread([-2.0, 4.0])
    assert mean == pytest.approx(1.0)
    assert sigma == pytest.approx(4.242640687)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], ["x", 1.0]])
def test_spread_refuses_missing_or_garbled(values):
    with pytest.raises(ValueError):
        cmp_mismatch.spread(values)


def test_header_holds_seed_and_mismatch_models():
    text = cmp_mismatch.mismatch_header(7)
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text
    assert ".option seed=7" in text and ".param vdd=1.2" in text
