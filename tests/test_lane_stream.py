import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blocks  # noqa: E402
import lane  # noqa: E402
from model import ffe  # noqa: E402

FIRST = lane.FIRST_JUDGED


def judged_of(prbs, judged):
    return blocks.lane_stream(FIRST + judged + 2, prbs)[FIRST:FIRST + judged]


def stream_with(pairs, start=None):
    """Symbols whose (k-1, k) transitions are exactly the counts given, as an Euler path."""
    left = np.array(pairs, dtype=int)
    surplus = left.sum(axis=1) - left.sum(axis=0)
    if start is None:
        start = int(np.argmax(surplus)) if surplus.max() > 0 else int(np.flatnonzero(left.sum(axis=1))[0])
    stack, path = [start], []
    while stack:
        following = np.flatnonzero(left[stack[-1]])
        if len(following):
            left[stack[-1], following[0]] -= 1
            stack.append(int(following[0]))
        else:
            path.append(stack.pop())
    path = np.array(path[::-1])
    assert np.array_equal(pair_counts(path), pairs), "the counts admit no single path"
    return path


def pair_counts(symbols):
    counts = np.zeros((4, 4), dtype=int)
    for a, b in zip(symbols[:-1], symbols[1:]):
        counts[a, b] += 1
    return counts


# STREAMS

def test_prbs7_stream_is_the_blocks_stream():
    for last in (FIRST + lane.JUDGED + 2, 41):
        assert np.array_equal(blocks.lane_stream(last, lane.BLOCKS_PRBS), blocks.lane_stream(last))


def test_prbs15_stream_from_all_ones():
    sent = blocks.lane_stream(41, 15)
    assert len(sent) == 56
    assert np.array_equal(sent, ffe.gray_symbols(ffe.prbs15(112, 0x7FFF)))
    # fourteen zero bits, then b[14] = b[-1] ^ b[0] = 1 and b[15] = b[0] ^ b[1] = 0
    assert sent[:8].tolist() == [0] * 7 + [3]


def test_unknown_prbs_refused():
    with pytest.raises(ValueError):
        blocks.lane_stream(41, 9)
    with pytest.raises(ValueError):
        lane.shortest_judged(31)


def test_stream_choice_defaults_to_sign_off():
    assert lane.stream_choice({}) == (7, lane.JUDGED)
    assert lane.stream_choice({"LANE_PRBS": " ", "LANE_JUDGED": ""}) == (7, lane.JUDGED)
    assert lane.stream_choice({"LANE_PRBS": "15", "LANE_JUDGED": "329"}) == (15, 329)
    assert lane.stream_choice({"LANE_PRBS": "7", "LANE_JUDGED": " 200 "}) == (7, 200)


@pytest.mark.parametrize("environ", [{"LANE_PRBS": "PRBS15"}, {"LANE_PRBS": "9"}, {"LANE_PRBS": "15.0"},
                                     {"LANE_JUDGED": "0"}, {"LANE_JUDGED": "-130"},
                                     {"LANE_JUDGED": "329.5"}, {"LANE_JUDGED": "many"}])
def test_stream_choice_refuses_garbled_values(environ):
    with pytest.raises(ValueError):
        lane.stream_choice(environ)


# COUNTS ON THE STREAMS

def test_prbs7_sign_off_window_meets_the_counts_with_margin():
    counts, pairs = lane.check_coverage(judged_of(7, lane.JUDGED))
    assert counts.tolist() == [32, 32, 32, 34]
    assert pairs.min() == 7
    assert counts.min() >= lane.LEVEL_MIN + 8 and pairs.min() >= lane.PAIR_MIN + 3
    assert lane.shortest_judged(7) < lane.JUDGED


def test_prbs15_over_130_symbols_fails():
    levels = judged_of(15, lane.JUDGED)
    counts, pairs = lane.coverage(levels)
    assert counts.tolist() == [74, 3, 26, 27]
    assert np.count_nonzero(pairs == 0) == 3
    with pytest.raises(ValueError, match=r"level 1 3 times.*pair \(0, 1\) never"):
        lane.check_coverage(levels)


def test_prbs15_shortest_window():
    shortest = lane.shortest_judged(15)
    assert shortest == 329
    counts, pairs = lane.check_coverage(judged_of(15, shortest))
    assert counts.tolist() == [152, 30, 72, 75]
    assert pairs.min() == lane.PAIR_MIN
    with pytest.raises(ValueError, match="pair"):
        lane.check_coverage(judged_of(15, shortest - 1))


# COUNTS ON MADE STREAMS

def test_counts_of_a_made_stream():
    pairs = np.array([[1, 2, 3, 4], [2, 5, 6, 7], [3, 6, 8, 9], [4, 7, 9, 10]])
    pairs[2, 3] += 1                    # a path from 2 to 3, unequal counts both ways
    symbols = stream_with(pairs)
    counts, found = lane.coverage(symbols)
    assert np.array_equal(found, pairs) and np.array_equal(found, pair_counts(symbols))
    assert counts.tolist() == [np.count_nonzero(symbols == k) for k in range(4)]
    assert found[2, 3] != found[3, 2]


def test_every_pair_at_the_count_passes():
    reps = max(lane.PAIR_MIN, -(-lane.LEVEL_MIN // 4))
    symbols = stream_with(np.full((4, 4), reps))
    counts, pairs = lane.check_coverage(symbols)
    assert pairs.min() == reps and counts.min() >= lane.LEVEL_MIN


@pytest.mark.parametrize("pair", [(1, 2), (3, 0), (2, 2)])
def test_one_pair_short_fails(pair):
    reps = max(lane.PAIR_MIN, -(-lane.LEVEL_MIN // 4)) + 2
    pairs = np.full((4, 4), reps)
    pairs[pair] = lane.PAIR_MIN - 1
    # the walks taken from a to b go round by a third level, so one path remains
    a, b = pair
    if a != b:
        c = min({0, 1, 2, 3} - {a, b})
        pairs[a, c] += reps - lane.PAIR_MIN
        pairs[c, b] += reps - lane.PAIR_MIN
    symbols = stream_with(pairs)
    assert pair_counts(symbols)[pair] == lane.PAIR_MIN - 1
    expected = rf"pair \({pair[0]}, {pair[1]}\) {lane.PAIR_MIN - 1} times"
    with pytest.raises(ValueError, match=expected) as error:
        lane.check_coverage(symbols)
    assert "level" not in str(error.value).split("against")[0]


def test_one_pair_missing_fails():
    pairs = np.full((4, 4), 12)
    pairs[1, 2] = pairs[2, 1] = 0
    with pytest.raises(ValueError, match=r"pair \(1, 2\) never, pair \(2, 1\) never"):
        lane.check_coverage(stream_with(pairs))


@pytest.mark.parametrize("level", [0, 1, 3])
def test_one_level_short_fails(level):
    # the short level leaves and is entered PAIR_MIN times from each level, the rest often
    assert 4 * lane.PAIR_MIN < lane.LEVEL_MIN - 1
    pairs = np.full((4, 4), 3 * lane.LEVEL_MIN)
    pairs[level, :] = pairs[:, level] = lane.PAIR_MIN
    symbols = stream_with(pairs, start=(level + 1) % 4)
    assert np.count_nonzero(symbols == level) == 4 * lane.PAIR_MIN
    with pytest.raises(ValueError, match=rf"level {level} {4 * lane.PAIR_MIN} times, against") as error:
        lane.check_coverage(symbols)
    assert "pair" not in str(error.value).split("against")[0]


@pytest.mark.parametrize("levels", [[], [2], None, "0123", [0.0, 1.0, 2.0, 3.0], [[0, 1], [2, 3]],
                                    [0, 1, 2, 4] * 40, [0, 1, -1, 3] * 40,
                                    np.array([True, False] * 80)])
def test_garbled_levels_fail(levels):
    with pytest.raises(ValueError):
        lane.check_coverage(levels)
