import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import segment  # noqa: E402
import spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RZ = 196.9
VDD = 1.2


# PAD VOLTAGES

def test_pad_voltages_at_typical():
    levels = segment.pad_voltages(VDD, "typ")
    assert levels[0] == pytest.approx((0.6 - 0.30225, 0.6 + 0.30225))
    assert levels[1] == pytest.approx((0.6 - 0.10075, 0.6 + 0.10075))
    assert levels[2] == pytest.approx((0.6 + 0.10075, 0.6 - 0.10075))
    assert levels[3] == pytest.approx((0.6 + 0.30225, 0.6 - 0.30225))


def test_pad_voltages_unknown_corner_fails():
    with pytest.raises(ValueError):
        segment.pad_voltages(VDD, "nokit")


# SEARCH

def test_first_past_rising_and_falling():
    rising = [0.5 + 0.01 * code for code in range(32)]
    assert segment.first_past(rising, 0.6, rising=True) == (10, False)
    assert segment.first_past(rising, 0.605, rising=True) == (11, False)
    falling = [0.7 - 0.01 * code for code in range(32)]
    assert segment.first_past(falling, 0.6, rising=False) == (10, False)
    assert segment.first_past(falling, 0.595, rising=False) == (11, False)


def test_first_past_leaves_the_end_codes_flagged():
    rising = [0.5 + 0.001 * code for code in range(32)]
    assert segment.first_past(rising, 0.6, rising=True) == (31, True)
    assert segment.first_past(rising, 0.4, rising=True) == (0, True)


def search_figures(up, down, supply=VDD):
    figures = {"supply_v": supply}
    figures.update({f"search_up{code}": value for code, value in enumerate(up)})
    figures.update({f"search_down{code}": value for code, value in enumerate(down)})
    return figures


def test_search_codes_known_resistances():
    up = [0.50 + 0.008 * code for code in range(32)]
    down = [0.70 - 0.006 * code for code in range(32)]
    found = segment.search_codes(search_figures(up, down))
    assert (found["zpu_code"], found["zpd_code"]) == (13, 17)
    assert found["pull_up_ohm"] == pytest.approx(RZ * (VDD - 0.604) / 0.604)
    assert found["pull_down_ohm"] == pytest.approx(RZ * 0.598 / (VDD - 0.598))
    assert found["zpu_unfit"] == 0 and found["zpd_unfit"] == 0


def test_search_missing_or_garbled_fails():
    up = [0.50 + 0.008 * code for code in range(32)]
    down = [0.70 - 0.006 * code for code in range(32)]
    figures = search_figures(up, down)
    del figures["search_down20"]
    with pytest.raises(segment.BenchError):
        segment.search_codes(figures)
    figures["search_down20"] = float("nan")
    with pytest.raises(segment.BenchError):
        segment.search_codes(figures)
    with pytest.raises(segment.BenchError):
        segment.search_codes({k: v for k, v in search_figures(up, down).items() if k != "supply_v"})


# IMPEDANCE

def linear_figures(voltages, pull_up, pull_down, swap=False):
    """Currents out of ideal linear pads, each a conductance to its rail."""
    figures = {}
    for state in segment.STATES:
        for level, (padp, padn) in enumerate(voltages):
            for side, sign in (("minus", -1), ("plus", 1)):
                vp, vn = padp + sign * segment.STEP, padn - sign * segment.STEP
                p_high = (state == "up") != swap
                ip = pull_up * (VDD - vp) if p_high else -pull_down * vp
                in_ = -pull_down * vn if p_high else pull_up * (VDD - vn)
                figures[f"ip_{state}{level}_{side}"] = ip
                figures[f"in_{state}{level}_{side}"] = in_
    return figures


def test_impedances_of_linear_pads():
    voltages = segment.pad_voltages(VDD, "typ")
    figures = linear_figures(voltages, 1 / 190.0, 1 / 210.0)
    result = segment.impedances(figures, voltages)
    assert len(result) == 8
    for value in result.values():
        assert value == pytest.approx(400.0, rel=1e-9)


def test_impedances_refuse_a_swapped_state():
    voltages = segment.pad_voltages(VDD, "typ")
    figures = linear_figures(voltages, 1 / 190.0, 1 / 210.0, swap=True)
    with pytest.raises(segment.BenchError):
        segment.impedances(figures, voltages)


def test_impedances_missing_or_garbled_fail():
    voltages = segment.pad_voltages(VDD, "typ")
    figures = linear_figures(voltages, 1 / 190.0, 1 / 210.0)
    del figures["in_down2_plus"]
    with pytest.raises(segment.BenchError):
        segment.impedances(figures, voltages)
    figures["in_down2_plus"] = float("inf")
    with pytest.raises(segment.BenchError):
        segment.impedances(figures, voltages)
    # equal currents at both points: no conductance
    figures["in_down2_plus"] = figures["in_down2_minus"]
    with pytest.raises(segment.BenchError):
        segment.impedances(figures, voltages)


def test_worst_is_farthest_from_target_in_both_orders():
    assert segment.worst({"a": 380.0, "b": 400.0}) == "a"
    assert segment.worst({"b": 400.0, "a": 380.0}) == "a"
    assert segment.worst({"a": 390.0, "b": 410.0}) == "b"
    assert segment.worst({"b": 410.0, "a": 390.0}) == "b"
    with pytest.raises(segment.BenchError):
        segment.worst({})


# THROUGH NGSPICE, RESISTOR STAND-IN

def stand_in(slope, gu0, gus, gd0, gds):
    params = f".param slope={slope} gu0={gu0} gus={gus} gd0={gd0} gds={gds}\n"
    return params + (CASES / "segment_resistors.spice").read_text()


def expected(slope, gu0, gus, gd0, gds):
    """Codes and impedances of the stand-in, worked from its equations."""
    def code(base, step):
        for c in range(32):
            if (base + step * c) * (1 + slope * VDD / 2) >= 1 / RZ:
                return c
        return 31
    zpu, zpd = code(gu0, gus), code(gd0, gds)
    up, down = gu0 + gus * zpu, gd0 + gds * zpd
    result = {}
    for level, (vp, vn) in enumerate(segment.pad_voltages(VDD, "typ")):
        result[f"up_level{level}"] = (1 / (up * (1 + 2 * slope * (VDD - vp)))
                                      + 1 / (down * (1 + 2 * slope * vn)))
        result[f"down_level{level}"] = (1 / (down * (1 + 2 * slope * vp))
                                        + 1 / (up * (1 + 2 * slope * (VDD - vn))))
    return zpu, zpd, result


LOW_DROP = dict(gu0=0.72 / RZ, gus=0.0125 / RZ, gd0=0.70 / RZ, gds=0.015 / RZ)
HIGH_DROP = dict(gu0=0.95 / RZ, gus=0.0125 / RZ, gd0=0.98 / RZ, gds=0.015 / RZ)


# (0.72 + 0.0125 c) 1.12 reaches 1 at c = 13.8 and (0.70 + 0.015 c) 1.12 at c = 12.9;
# (0.95 + 0.0125 c) 0.88 at c = 14.9 and (0.98 + 0.015 c) 0.88 at c = 10.4.
@pytest.mark.parametrize("slope, gains, codes", [(0.2, LOW_DROP, (14, 13)),
                                                 (-0.2, HIGH_DROP, (15, 11))])
def test_stand_in_codes_and_worst_impedance(tmp_path, monkeypatch, slope, gains, codes):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    zpu, zpd, zdiff = expected(slope, **gains)
    assert (zpu, zpd) == codes

    result = segment.run(tmp_path, corner="typ", cells=stand_in(slope, **gains))
    assert (result["zpu_code"], result["zpd_code"]) == codes
    for name, value in zdiff.items():
        assert result[f"zdiff_{name}_ohm"] == pytest.approx(value, rel=1e-4)
    worst = max(zdiff, key=lambda name: abs(zdiff[name] - segment.TARGET_OHM))
    assert result["zdiff_ohm"] == pytest.approx(zdiff[worst], rel=1e-4)
    assert result["zdiff_min_ohm"] == pytest.approx(min(zdiff.values()), rel=1e-4)
    assert result["zdiff_max_ohm"] == pytest.approx(max(zdiff.values()), rel=1e-4)


def test_closed_window_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    text = stand_in(0.0, **LOW_DROP)
    # the stand-in's window on ck180 and ck270, which the bench holds low
    text = text.replace("u(v(ck0) - v(vdd)/2) * u(v(ck90) - v(vdd)/2)",
                        "u(v(ck180) - v(vdd)/2) * u(v(ck270) - v(vdd)/2)")
    with pytest.raises(segment.BenchError):
        segment.run(tmp_path, corner="typ", cells=text)


def test_broken_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    text = stand_in(0.0, **LOW_DROP)
    text = text.replace("bdownn padn vss", "bdownn padn")
    with pytest.raises(spice.SimulationError):
        segment.run(tmp_path, corner="typ", cells=text)


def test_main_fails_without_the_segment(tmp_path, monkeypatch, capsys):
    cells = tmp_path / "cells_given.spice"
    cells.write_text(".subckt other a b\nr1 a b 1k\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert segment.main() == 1
    assert "zdiff_ohm" not in capsys.readouterr().out


def test_segment_with_a_port_the_bench_cannot_drive_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    text = stand_in(0.0, **LOW_DROP).replace("padp padn vdd vss\n", "padp padn vdd vss test_en\n", 1)
    with pytest.raises(ValueError, match="test_en"):
        segment.run(tmp_path, corner="typ", cells=text)
