import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import ser84_window as window  # noqa: E402
import spice  # noqa: E402

EARLIEST, LATEST = 173, 3412


def window_of(calls):
    def decoded(launch):
        calls.append(launch)
        return EARLIEST <= launch <= LATEST
    return decoded


def log(launch=250, **changed):
    figures = dict(checked_bits="96", wrong_bits="0", capture_margin="4.5E-10", hold_droop="0.0171",
                   tap_delay="2.15E-10", feed_skew="3E-12", launch_min="2.52E-10",
                   launch_max="2.53E-10")
    figures.update(changed)
    lines = ["Circuit: * tx_ser84 bit order, latency and capture margins"]
    lines += [f"{name}_{launch}ps = {value}" for name, value in figures.items() if value is not None]
    return "\n".join(lines) + "\n"


# SEARCH

def test_earliest_edge_of_a_known_window():
    calls = []
    passing, failing = window.bisect(window_of(calls), 1000, 0)
    assert failing < EARLIEST <= passing
    assert passing - failing <= 10
    assert calls[:2] == [0, 1000]


def test_latest_edge_of_a_known_window():
    calls = []
    passing, failing = window.bisect(window_of(calls), 1000, 4000, resolution=5)
    assert passing <= LATEST < failing
    assert failing - passing <= 5
    assert calls[:2] == [4000, 1000]


def test_bracket_without_an_edge_fails():
    with pytest.raises(window.SearchError, match="no edge between 1000 and 0 ps"):
        window.bisect(lambda launch: True, 1000, 0)
    with pytest.raises(window.SearchError, match="launch 1000 ps gave False"):
        window.bisect(lambda launch: False, 1000, 4000)
    # sides given the wrong way round
    with pytest.raises(window.SearchError):
        window.bisect(window_of([]), 0, 1000)


def test_run_that_fails_to_simulate_ends_the_search():
    def decoded(launch):
        if launch not in (0, 1000):
            raise spice.SimulationError("ngspice failed")
        return launch == 1000
    with pytest.raises(spice.SimulationError):
        window.bisect(decoded, 1000, 0)


def test_answer_that_is_not_a_verdict_fails():
    with pytest.raises(window.SearchError):
        window.bisect(lambda launch: None if launch == 500 else launch > 300, 1000, 0)


# LOGS

def test_figures_of_one_launch():
    found = window.figures_at(log(), 250)
    assert found["launch_min"] == pytest.approx(2.52e-10)
    assert found["tap_delay"] == pytest.approx(2.15e-10)
    assert window.decodes(found) is True
    assert window.decodes(window.figures_at(log(wrong_bits="3"), 250)) is False


def test_figures_of_another_launch_are_missing():
    with pytest.raises(window.SearchError, match="no checked_bits_260ps"):
        window.figures_at(log(), 260)


@pytest.mark.parametrize("text", [
    "",
    log(wrong_bits=None),
    log(wrong_bits="***"),
    log(launch_min="nan"),
    log(launch_min="1", launch_max="-1"),
    log() + "Error: Transient op failed, timestep too small\n",
    log() + "doAnalyses: TRAN:  Timestep too small; time = 1e-09\n",
], ids=["empty", "no wrong bits", "garbled", "nan", "no d edge", "error line", "timestep"])
def test_broken_log_fails(text):
    with pytest.raises(window.SearchError):
        window.figures_at(text, 250)


def test_missing_log_fails(tmp_path):
    with pytest.raises(window.SearchError, match="no log"):
        window.read_log(tmp_path, 250)
    (tmp_path / "tb_ser84.log").write_text(log())
    assert window.read_log(tmp_path, 250)["wrong_bits"] == 0


@pytest.mark.parametrize("changed", [dict(checked_bits="95"), dict(wrong_bits="-1"),
                                     dict(wrong_bits="0.5")])
def test_impossible_counts_fail(changed):
    with pytest.raises(window.SearchError):
        window.decodes(window.figures_at(log(**changed), 250))


# DECK

def test_bench_runs_one_launch_of_its_own():
    text = window.deck(window.BENCH.read_text(), 250)
    assert "set launches = ( 250 )" in text.splitlines()
    assert "set fixed = 0" in text.splitlines()
    assert "set fixed = 1" not in text


def test_deck_without_its_launch_lines_fails():
    with pytest.raises(window.SearchError):
        window.deck("* no launches\n.end\n", 250)
    with pytest.raises(window.SearchError):
        window.deck(window.BENCH.read_text(), 250.5)


# EDGES OF A CORNER

class Synthetic(window.Corner):
    """A corner whose bench is a known window: tap B0 150 ps after the pin."""

    def __init__(self, decoding, settled):
        super().__init__("fast", "", "")
        self.decoding, self.settling = decoding, settled
        self.simulated = []

    def simulate(self, launch):
        self.simulated.append(launch)
        decodes = self.decoding[0] <= launch <= self.decoding[1]
        settles = self.settling[0] <= launch <= self.settling[1]
        return dict(checked_bits=96, wrong_bits=0 if decodes else 50, tap_delay=150e-12,
                    hold_droop=0.008 if settles else 0.6, launch_min=launch * 1e-12,
                    launch_max=launch * 1e-12)


def launches(found):
    return tuple(round(figures["launch_min"] * 1e12) for figures in found)


def test_settled_edges_lie_inside_the_decoding_ones():
    corner = Synthetic(decoding=(152, 3323), settled=(180, 3290))
    early = window.search(corner, "earliest", 10)
    late = window.search(corner, "latest", 10)
    passing, failing = launches(early["settled"])
    assert failing < 180 <= passing <= failing + 10
    passing, failing = launches(early["decodes"])
    assert failing < 152 <= passing <= failing + 10
    passing, failing = launches(late["settled"])
    assert passing <= 3290 < failing <= passing + 10
    passing, failing = launches(late["decodes"])
    assert passing <= 3323 < failing <= passing + 10
    # narrow brackets around tap B0's edges, and no launch run twice
    assert {110, 210, 3190, 3350} <= set(corner.simulated)
    assert not {0, 4000} & set(corner.simulated)
    assert len(corner.simulated) == len(set(corner.simulated))


def test_settled_edges_alone():
    corner = Synthetic(decoding=(152, 3323), settled=(180, 3290))
    early = window.search(corner, "earliest", 10, decoding=False)
    assert list(early) == ["settled"]
    passing, failing = launches(early["settled"])
    assert failing < 180 <= passing <= failing + 10
    assert min(corner.simulated) == 110


def test_bracket_moves_inward_where_the_narrow_one_holds_no_edge():
    corner = Synthetic(decoding=(400, 3323), settled=(450, 3290))
    early = window.search(corner, "earliest", 10)
    passing, failing = launches(early["settled"])
    assert failing < 450 <= passing <= failing + 10
    # 210 ps did not settle, so the search went on between it and 1000 ps
    assert corner.simulated[:4] == [1000, 110, 210, 605]


def test_bracket_moves_outward_where_the_narrow_one_holds_no_edge():
    corner = Synthetic(decoding=(20, 3323), settled=(60, 3290))
    early = window.search(corner, "earliest", 10)
    passing, failing = launches(early["settled"])
    assert failing < 60 <= passing <= failing + 10
    assert corner.simulated[:4] == [1000, 110, 0, 55]
    passing, failing = launches(early["decodes"])
    assert failing < 20 <= passing <= failing + 10


def test_decoding_edge_beyond_the_narrow_bracket():
    corner = Synthetic(decoding=(60, 3323), settled=(180, 3290))
    early = window.search(corner, "earliest", 10)
    passing, failing = launches(early["decodes"])
    assert failing < 60 <= passing <= failing + 10
    assert 0 in corner.simulated


def test_settling_needs_the_held_nodes_near_their_rails():
    found = dict(checked_bits=96, wrong_bits=0, hold_droop=0.12)
    assert window.settles(found, 1.26) is True
    assert window.settles(found, 1.14) is False
    assert window.settles(dict(found, wrong_bits=2, hold_droop=0.01), 1.26) is False


# REPORT

def test_row_takes_hold_and_setup_from_tap_b0():
    nominal = dict(tap_delay=215e-12, feed_skew=3e-12, capture_margin=450e-12, hold_droop=0.017)
    early = (dict(launch_min=180e-12, hold_droop=0.02), dict(launch_min=170e-12))
    late = (dict(launch_max=3450e-12, hold_droop=0.018), dict(launch_max=3460e-12))
    fields = window.row("fast", "settled", nominal, early, late).split()
    assert fields[:6] == ["fast", "settled", "180", "(170)", "3450", "(3460)"]
    # hold 180 - 215 ps after tap B0, setup 3200 + 215 - 3450 ps before it
    assert fields[6:9] == ["-35", "-35", "20"]
    assert fields[9:] == ["215", "3", "450", "17.0"]
