import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

CLOCKS = ["0", "90", "180", "270", "312"]
TAPS = ["b0", "b1", "t0", "t1", "t2", "b2", "b3"]
DELAY = 200e-12
RAMP = 50e-12
STOP = 5.6e-9


def measures():
    text = (ROOT / "benches" / "tb_clkbuf.sp").read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def pin_edges(clock):
    """Mid-rail crossings of a bench clock pin as (time, level after), and its level at zero."""
    if clock == "312":
        edges = []
        for k in range(2):
            edges += [(0.52e-9 + 3.2e-9 * k, 1), (2.12e-9 + 3.2e-9 * k, 0)]
        return 0, edges
    shift = 0.4e-9 if clock in ("90", "270") else 0.0
    inverted = clock in ("180", "270")
    edges = []
    for k in range(4):
        edges += [(0.52e-9 + shift + 1.6e-9 * k, 0 if inverted else 1),
                  (1.32e-9 + shift + 1.6e-9 * k, 1 if inverted else 0)]
    return (1 if inverted else 0), edges


def pwl(start, edges, vdd, ramp_for):
    points = [(0.0, start * vdd)]
    level = start
    for time, after in sorted(edges):
        ramp = ramp_for(after)
        points += [(time - ramp / 2, level * vdd), (time + ramp / 2, after * vdd)]
        level = after
    points.append((STOP + 1e-9, level * vdd))
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def deck(slow_tap, vdd=1.2):
    """Ideal clocks with known windows, spread, edges, delay match and model error.

    Every tap lags its pin by DELAY and B0 by 4 ps more. ck90 rises 3 ps late at
    T1, which shortens window 0 there to 397 ps and mismatches its rise and fall
    delay by 3 ps. ck312 falls 2 ps late at every tap, a 2 ps mismatch. The slowest edges sit at slow_tap: ck0 rising over 100 ps (60 ps from 20
    to 80 %), ck270 falling over 80 ps (48 ps) and ck312 rising over 120 ps (72 ps).
    The model's ck0 rises 1.5 ps after B0's. The buffers draw 1 mA.
    """
    lines = ["* tb_clkbuf measures on ideal clocks",
             f"vsupply vdd 0 {vdd}",
             f"vbuffers vddclk 0 {vdd}",
             f"rbuffers vddclk 0 {vdd / 1e-3:.6g}"]
    for clock in CLOCKS:
        start, edges = pin_edges(clock)
        lines.append(f"vck{clock} ck{clock} 0 " + pwl(start, edges, vdd, lambda after: 40e-12))
        for tap in TAPS:
            def late(after):
                extra = 4e-12 if tap == "b0" else 0.0
                if clock == "90" and tap == "t1" and after == 1:
                    extra += 3e-12
                if clock == "312" and after == 0:
                    extra += 2e-12
                return DELAY + extra

            def ramp(after):
                if tap == slow_tap:
                    if clock == "0" and after == 1:
                        return 100e-12
                    if clock == "270" and after == 0:
                        return 80e-12
                    if clock == "312" and after == 1:
                        return 120e-12
                return RAMP

            shifted = [(t + late(after), after) for t, after in edges]
            lines.append(f"vc{clock}_{tap} c{clock}_{tap} 0 " + pwl(start, shifted, vdd, ramp))
            if tap == "b0":
                model = [(t + late(after) + (1.5e-12 if clock == "0" and after == 1 else 0.0), after)
                         for t, after in edges]
                lines.append(f"vm{clock} m{clock} 0 " + pwl(start, model, vdd, ramp))
    return "\n".join(lines + [measures(), ".end", ""])


@pytest.mark.parametrize("slow_tap", ["b0", "b3"])
def test_known_clocks(tmp_path, slow_tap):
    figures = spice.run(deck(slow_tap), tmp_path, "clkbuf")
    assert figures["window_error"] == pytest.approx(3e-12, abs=0.2e-12)
    assert figures["window_0"] == pytest.approx(397e-12, abs=0.2e-12)
    assert figures["trunk_skew"] == pytest.approx(4e-12, abs=0.2e-12)
    assert figures["edge_rise"] == pytest.approx(60e-12, abs=0.5e-12)
    assert figures["edge_fall"] == pytest.approx(48e-12, abs=0.5e-12)
    assert figures["edge_312"] == pytest.approx(72e-12, abs=0.5e-12)
    assert figures["delay_mismatch"] == pytest.approx(3e-12, abs=0.2e-12)
    assert figures["load_model_error"] == pytest.approx(1.5e-12, abs=0.2e-12)
    assert figures["clock_power"] == pytest.approx(1.2e-3, rel=0.01)


def test_missing_tap_fails(tmp_path):
    text = "\n".join(line for line in deck("b0").splitlines() if not line.startswith("vc90_t2 "))
    with pytest.raises(spice.SimulationError):
        spice.run(text, tmp_path, "clkbuf")


def test_clock_that_never_switches_fails(tmp_path):
    lines = deck("b0").splitlines()
    lines = [f"vc0_t1 c0_t1 0 0" if line.startswith("vc0_t1 ") else line for line in lines]
    with pytest.raises(spice.SimulationError):
        spice.run("\n".join(lines), tmp_path, "clkbuf")
