import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))
import test_tx_logic as bench                   # noqa: E402
from model import ffe                           # noqa: E402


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
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import logic
    assert logic.reset_figure("reset_unknown_bits = 3\nend\n") == 3
    with pytest.raises(ValueError):
        logic.reset_figure("reset_unknown_bits = x\n")
    with pytest.raises(ValueError):
        logic.reset_figure("reset_unknown_bits = 0\nreset_unknown_bits = 0\n")
