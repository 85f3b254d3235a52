import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trim  # noqa: E402


def table(base=0.016, step=0.0003):
    return [base + step * code for code in range(32)]


def test_nearest_code_known_answer():
    # 0.016 + 0.0003 * 13.33 = 0.02
    assert trim.nearest_code(table()) == 13
    assert trim.nearest_code(table(step=0.00015)) == 27


def test_nearest_code_picks_the_closer_side_in_both_orders():
    values = table()
    assert trim.nearest_code(values, target=values[9] + 0.0001) == 9
    assert trim.nearest_code(values, target=values[10] - 0.0001) == 10


def test_nearest_code_rejects_a_short_or_falling_table():
    with pytest.raises(ValueError):
        trim.nearest_code(table()[:31])
    falling = table()
    falling[20], falling[21] = falling[21], falling[20]
    with pytest.raises(ValueError):
        trim.nearest_code(falling)


def test_conductances_read_in_code_order():
    figures = {f"gup{code}": 0.01 + code * 1e-4 for code in range(32)}
    values = trim.conductances(figures, "gup")
    assert values[0] == pytest.approx(0.01) and values[31] == pytest.approx(0.0131)


def test_conductances_missing_or_garbled_fail():
    figures = {f"gup{code}": 0.01 for code in range(32)}
    del figures["gup17"]
    with pytest.raises(ValueError):
        trim.conductances(figures, "gup")
    figures["gup17"] = float("nan")
    with pytest.raises(ValueError):
        trim.conductances(figures, "gup")
    figures["gup17"] = -0.01
    with pytest.raises(ValueError):
        trim.conductances(figures, "gup")


def test_bit_sources_drive_opposite_gates():
    text = trim.bit_sources()
    assert "Bu4 u4 0 V = {vdd}*(1 - (floor((v(code) + 0.5)/16)" in text
    assert "Bd0 d0 0 V = {vdd}*(floor((v(code) + 0.5)/1) - 2*floor((v(code) + 0.5)/2))" in text


def test_find_codes_rise_from_typical_to_slow(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    codes = {}
    for corner in ("typ", "slow"):
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
        codes[corner] = trim.find_codes(tmp_path / corner)
    for zpu, zpd in codes.values():
        assert 5 <= zpu <= 26 and 5 <= zpd <= 26
    assert codes["slow"][0] > codes["typ"][0] + 5
    assert codes["slow"][1] > codes["typ"][1] + 5
