import json
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))
import test_tx_logic as bench                   # noqa: E402
from model import calib, ffe                    # noqa: E402


def test_held_code_reads_every_slice_weight():
    for code in (0, 1, 21, 42, 47, 63):
        assert bench.held_code(ffe.slice_words([code] * 8)[0]) == code


def test_held_code_takes_symbol_zero():
    word = ffe.slice_words([5, 60, 60, 60, 60, 60, 60, 60])[0]
    assert bench.held_code(word) == 5


def test_capture_edges_are_rising_clk_word():
    samples = [(0, 0, 0), (1, 0, 0), (1, 0, 0), (0, 0, 0), (0, 0, 0), (1, 0, 0)]
    assert bench.capture_edges(samples) == [1, 5]


def test_word_symbols_first_bit_is_msb():
    # bits 0b01 then 0b11 then 0b10 then 0b00 at the top of the word
    word = 0b01111000 << 56
    assert bench.word_symbols([word])[:4].tolist() == [1, 2, 3, 0]


def test_level_words_round_trip():
    assert bench.unpack_levels(bench.levels_word((0, 20, 41, 61))) == (0, 20, 41, 61)
    assert bench.unpack_levels(bench.levels_word((3, 9, 33, 50))) != (50, 33, 9, 3)


def test_taps_word_packs_signed_taps():
    word = bench.taps_word(-8, 40, -16)
    assert word & 0x7F == 0x78 and (word >> 8) & 0x7F == 40 and (word >> 16) & 0x7F == 0x70


def test_record_too_short_is_a_failure():
    class Recorder:
        checks, failures = 0, []

        def check(self, condition, what):
            self.checks += 1
            if not condition:
                self.failures.append(what)
            return condition

    recorder = Recorder()
    bench.compare_words(recorder, [(0, 0, 0)] * 4, 0, [0] * 32, (0, 64, 0), ffe.NOMINAL_LEVELS)
    assert recorder.failures


def test_reset_figure_read_and_refused():
    logic = logic_module()
    assert logic.reset_figure("reset_unknown_bits = 3\nend\n") == 3
    with pytest.raises(ValueError):
        logic.reset_figure("reset_unknown_bits = x\n")
    with pytest.raises(ValueError):
        logic.reset_figure("reset_unknown_bits = 0\nreset_unknown_bits = 0\n")


# CORNER TABLES AND THE BENCH'S RUNS

def logic_module():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import logic
    return logic


def test_trim_codes_take_the_nearest_code_of_each_leg():
    logic = logic_module()
    codes = np.arange(32)
    pull_down = (1 + 0.015 * (codes - 12.3)) / calib.R_PRECISION
    pull_up = (1 + 0.015 * (codes - 14.0)) / calib.R_PRECISION
    # the pull-up meets pull-down code 12 at code 13.7, so the order shows
    assert logic.trim_codes(pull_up, pull_down) == (14, 12)
    assert logic.trim_codes(pull_up * 0.5, pull_down * 0.5)[1] == 31
    assert logic.trim_codes(pull_up * 2, pull_down * 2)[1] == 0


def test_leaf_cells_need_the_calibration_blocks(tmp_path, monkeypatch):
    logic = logic_module()
    given = tmp_path / "cells.spice"
    given.write_text(".subckt tx_replica a b\n.ends\n.subckt tx_ladder a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(given))
    monkeypatch.setattr(logic.spice, "cells_text", lambda: ".subckt tx_replica a b\n.ends\n")
    assert "tx_ladder" in logic.leaf_cells()
    with pytest.raises(logic.BenchError, match="tx_leg8"):
        logic.leaf_cells(("tx_replica", "tx_leg8"))
    given.write_text("* The cells of bench logic\n")
    with pytest.raises(logic.BenchError, match="tx_ladder"):
        logic.leaf_cells()
    assert os.environ["SIGNOFF_NETLIST"] == str(given)


class FakeJob:
    def __init__(self, code):
        self.code = code

    def wait(self):
        return self.code


def test_bench_runs_add_the_corners_and_fail_on_a_missing_result(tmp_path, monkeypatch):
    logic = logic_module()
    figures = {"typ": (0, 600, 6), "slow": (1, 300, 5), "fast": (2, 200, 4),
               "slow_cold": (0, 70, 2), "fast_hot_low": (1, 30, 1)}

    def start(part, build_dir, log, *options):
        corner = options[options.index("--corner") + 1]
        failures, checks, unfit = figures[corner]
        result = {"failures": failures, "checks": checks, "unfit_flagged": unfit,
                  "cases": [[f"nominal_{corner}", checks, failures]],
                  "missed": [f"{corner} miss"] * failures}
        if corner != "fast" or not missing:
            (build_dir / f"results_{corner}.json").write_text(json.dumps(result))
        return FakeJob(0)

    missing = False
    monkeypatch.setattr(logic, "start", start)
    merged = logic.bench_runs(tmp_path, tmp_path / "tables.json")
    assert (merged["failures"], merged["checks"], merged["unfit_flagged"]) == (4, 1200, 18)
    assert merged["missed"] == ["slow miss", "fast miss", "fast miss", "fast_hot_low miss"]
    missing = True
    with pytest.raises(logic.BenchError, match="fast"):
        logic.bench_runs(tmp_path, tmp_path / "tables.json")


def test_corner_tables_take_supply_and_temperature_from_the_conditions(tmp_path, monkeypatch):
    logic = logic_module()
    codes = np.arange(32)
    table = (1 + 0.015 * (codes - 15.5)) / calib.R_PRECISION
    supplies = []

    def replica_run(folder, vdd, cells):
        supplies.append(vdd)
        return table, table

    def ladder_table(folder, vdd, cells):
        return calib.nominal_ladder(vdd), None

    def levels_run(folder, trim, vdd, cells, segments):
        return np.zeros(64), np.zeros(64)

    monkeypatch.setattr(logic.blocks, "replica_run", replica_run)
    monkeypatch.setattr(logic.blocks, "ladder_table", ladder_table)
    monkeypatch.setattr(logic.blocks, "levels_run", levels_run)
    expected = {"slow_cold": (1.14, -40, "mos_ss", "res_wcs", True),
                "fast_hot_low": (1.14, 125, "mos_ff", "res_bcs", True),
                "fast": (1.26, -40, "mos_ff", "res_bcs", False)}
    for corner, (vdd, temp, mos, res, crossing) in expected.items():
        tables = logic.corner_tables(corner, tmp_path / corner, "", "", "* channel\n")
        header = (tmp_path / corner / "header.spice").read_text()
        assert (tables["vdd"], tables["temp"], tables["crossing"]) == (vdd, temp, crossing)
        assert supplies[-1] == vdd
        assert f".temp {temp}\n" in header and f".param vdd={vdd}\n" in header
        assert f" {mos}\n" in header and f" {res}\n" in header
    with pytest.raises(KeyError):
        logic.corner_tables("nokit", tmp_path / "nokit", "", "", "* channel\n")


def test_crossings_run_only_their_listed_cases():
    names = [name for name, _ in bench.CALIBRATION_CASES]
    assert bench.CROSSING_CASES <= set(names)
    part = calib.Calibration.nominal("typ")
    crossed = bench.selected_cases(bench.Corner("slow_cold", part, (15, 15), crossing=True), False)
    assert sorted(name for name, _ in crossed) == sorted(f"{name}_slow_cold" for name in bench.CROSSING_CASES)
    full = bench.selected_cases(bench.Corner("slow", part, (15, 15)), True)
    assert len(full) == len(bench.DATAPATH_CASES) + len(names)


def test_a_failed_block_run_fails_the_bench(tmp_path, monkeypatch, capsys):
    logic = logic_module()

    def corner_tables(corner, folder, cells, segments, channel_text):
        if corner == "slow":
            raise logic.spice.SimulationError("ngspice failed on replica.sp")
        return {"trim": [15, 15]}

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "leaf_cells", lambda needed: "")
    monkeypatch.setattr(logic.channel, "write_spice", lambda path: Path(path).write_text("* channel\n"))
    monkeypatch.setattr(logic, "corner_tables", corner_tables)
    monkeypatch.setattr(logic, "bench_runs", lambda *args: pytest.fail("the bench ran on no tables"))
    assert logic.main() == 1
    assert "replica.sp" in capsys.readouterr().err
    assert not (tmp_path / "tables.json").exists()


def test_band_offset_gives_the_asked_band_and_fails_when_none_does():
    part = calib.Calibration.nominal("typ")
    for length in (6, 7):
        offset = bench.band_offset(part, length)
        model = part.changed(comparator=calib.Comparator(offset=offset))
        down, high = model.band(0)
        up, _ = model.band(1, zpd=((down[0] if down else high) + high - 1) // 2)
        assert max(len(down), len(up)) == length
    assert bench.band_offset(part, 7) > bench.band_offset(part, 6)
    with pytest.raises(ValueError):
        bench.band_offset(part, 40)


# SEQUENCER STEPS

def test_step_runs_give_each_ended_step_its_edges():
    changes = [(1, bench.STEP_DATA, 0), (3, bench.STEP_RESET, 0), (19, bench.STEP_ZCAL, 0),
               (121, bench.STEP_WAIT, 1), (273, bench.STEP_LUT, 3), (787, bench.STEP_DATA, 3)]
    runs = bench.step_runs(changes)
    assert runs[2] == (bench.STEP_ZCAL, 102, 1)
    assert runs[3] == (bench.STEP_WAIT, 152, 3)
    assert runs[4] == (bench.STEP_LUT, 514, 3)
    assert len(runs) == 5


def test_step_runs_refuse_an_empty_or_garbled_list():
    with pytest.raises(ValueError):
        bench.step_runs([])
    with pytest.raises(ValueError):
        bench.step_runs([(120, bench.STEP_WAIT, 0), (19, bench.STEP_ZCAL, 0)])


def test_zcodes_word_puts_zpd_in_the_second_byte():
    assert bench.zcodes_word(12, 19) == 12 | 19 << 8
    assert bench.zcodes_word(19, 12) != bench.zcodes_word(12, 19)

def test_trim_bands_follow_twice_the_offset_in_taps():
    part = calib.Calibration.nominal("typ")
    step = calib.VDD / 1008
    assert bench.trim_bands(part.changed(comparator=calib.Comparator(offset=0.0))) == [0] * 8
    for taps in (10, 30):
        for sign in (1, -1):
            model = part.changed(comparator=calib.Comparator(offset=sign * (taps + 0.5) * step / 2))
            assert set(bench.trim_bands(model)) <= {taps, taps + 1}


def test_trim_bands_of_a_stuck_comparator_cover_every_tap():
    part = calib.Calibration.nominal("typ")
    for value in (0, 1):
        assert bench.trim_bands(part.changed(comparator=calib.Comparator(stuck=value))) == [63] * 8


def test_trim_bands_read_each_pad_in_its_own_group():
    # codes 0 and 63 read groups 0 and 3, codes 21 and 42 groups 1 and 2, which are moved
    part = calib.Calibration.nominal("typ")
    model = part.changed(comparator=calib.Comparator(offset=0.01))
    before = bench.trim_bands(model)
    ladder = model.ladder.copy()
    ladder[64 * 1:64 * 3] += 0.05
    after = bench.trim_bands(model.changed(ladder=ladder))
    assert after[:2] + after[6:] == before[:2] + before[6:]
    assert all(a != b for a, b in zip(after[2:6], before[2:6]))


def test_trim_band_offset_gives_the_asked_band_and_fails_when_none_does():
    part = calib.Calibration.nominal("slow")
    for length in (30, 31):
        offset = bench.trim_band_offset(part, length)
        assert max(bench.trim_bands(part.changed(comparator=calib.Comparator(offset=offset)))) == length
    assert bench.trim_band_offset(part, 31) > bench.trim_band_offset(part, 30)
    with pytest.raises(ValueError):
        bench.trim_band_offset(part, 62)


def test_trim_spare_taps_shrink_by_the_offset_in_taps():
    part = calib.Calibration.nominal("typ")
    step = calib.VDD / 1008
    clean = bench.trim_spare_taps(part.changed(comparator=calib.Comparator(offset=0.0)))
    assert clean == 13
    for taps in (5.5, 10.5):
        for sign in (1, -1):
            model = part.changed(comparator=calib.Comparator(offset=sign * taps * step))
            assert clean - bench.trim_spare_taps(model) in (int(taps), int(taps) + 1)


def test_trim_spare_taps_take_the_worst_reading():
    part = calib.Calibration.nominal("typ", comparator=calib.Comparator(offset=0.0))
    assert bench.trim_spare_taps(part, codes=(0,)) == 29
    assert bench.trim_spare_taps(part, codes=(40,)) == 13
    assert bench.trim_spare_taps(part, codes=(0, 40)) == bench.trim_spare_taps(part, codes=(40, 0)) == 13


def test_trim_spare_taps_of_a_reading_off_its_taps_are_none():
    part = calib.Calibration.nominal("typ")
    assert bench.trim_spare_taps(part.slices_changed(16, 15, scale=0.6)) is None
    for value in (0, 1):
        assert bench.trim_spare_taps(part.changed(comparator=calib.Comparator(stuck=value))) is None
    with pytest.raises(IndexError):
        bench.trim_spare_taps(part, codes=(64,))


def test_stuck_after_wait_answers_only_the_wait():
    part = calib.Calibration.nominal("typ")
    for value in (0, 1):
        stuck = bench.StuckAfterWait(part, value)
        assert stuck.decision(2, 63, 0, 0, 0, 63) == part.decision(2, 63, 0, 0, 0, 63) == 1
        assert stuck.decision(0, 63, 0, 15, 15, 0) == part.decision(0, 63, 0, 15, 15, 0)
        assert {stuck.decision(s, t, w, 0, 0, c) for s in (2, 3) for t in (0, 31, 62, 200)
                for w in (0, 1) for c in (0, 21, 63)} == {value}
