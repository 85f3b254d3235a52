import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ser84_hold as hold  # noqa: E402

VDD = 1.2
STOP = 17e-9


def step(time, at, start, end):
    """start until at, then end."""
    return np.where(time < at, start, end)


def run_table(lost=None, end=STOP + 20.1e-6):
    """A written run: clocks that last cross at STOP, outputs held but for lost
    (name: seconds after STOP at which it flips)."""
    time = np.concatenate([np.linspace(0, 30e-9, 3001), np.linspace(31e-9, end, 2000)])
    columns = {}
    for k, name in enumerate(hold.CLOCKS):
        # a falling edge at STOP - k*0.4 ns, ck312 the last
        columns[name] = step(time, STOP - k * 0.4e-9, VDD, 0.0)
    for k, name in enumerate(hold.OUTPUTS):
        level = VDD if k % 2 else 0.0
        if lost and name in lost:
            columns[name] = step(time, STOP + lost[name], level, VDD - level)
        else:
            columns[name] = np.full_like(time, level)
    return time, columns


def write(path, time, columns):
    names = ["time"] + [f"v({name})" for name in columns]
    rows = np.column_stack([time] + list(columns.values()))
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


# LAST CLOCK EDGE

def test_last_edge_known_answer():
    time, columns = run_table()
    clocks = {name: columns[name] for name in hold.CLOCKS}
    assert hold.last_edge(time, clocks, VDD / 2) == pytest.approx(STOP, abs=20e-12)


def test_last_edge_is_the_latest_in_both_orders():
    time = np.linspace(0, 10e-9, 1001)
    early = step(time, 3e-9, 0.0, VDD)
    late = step(time, 7e-9, VDD, 0.0)
    for clocks in ({"a": early, "b": late}, {"a": late, "b": early}):
        assert hold.last_edge(time, clocks, VDD / 2) == pytest.approx(7e-9, abs=20e-12)


def test_last_edge_fails_for_a_clock_that_never_moves():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(hold.HoldError):
        hold.last_edge(time, {"a": np.zeros_like(time)}, VDD / 2)


# LOSSES

def test_losses_time_a_fall_and_a_rise():
    time, columns = run_table(lost={"q1": 0.46e-6, "qb2": 5e-6})
    outputs = {name: columns[name] for name in hold.OUTPUTS}
    found = hold.losses(time, outputs, VDD / 2, STOP + hold.SETTLE)
    # q1 starts high and falls, qb2 starts low and rises
    assert found["q1"] - STOP == pytest.approx(0.46e-6, rel=0.03)
    assert found["qb2"] - STOP == pytest.approx(5e-6, rel=0.01)
    assert [name for name, at in found.items() if at is not None] == ["q1", "qb2"]


def test_losses_read_the_level_after_the_settle():
    time, columns = run_table(lost={"q0": 1e-9})
    found = hold.losses(time, {"q0": columns["q0"]}, VDD / 2, STOP + hold.SETTLE)
    assert found == {"q0": None}


def test_losses_fail_on_a_short_run():
    time, columns = run_table(end=STOP + 10e-6)
    with pytest.raises(hold.HoldError):
        hold.losses(time, {"q0": columns["q0"]}, VDD / 2, STOP + hold.SETTLE)


# WRITTEN RUNS

@pytest.mark.parametrize("first", [0, 1])
def test_figures_count_both_runs(tmp_path, first):
    # the earliest loss in either run
    second = 1 - first
    write(tmp_path / f"hold_{first}.txt", *run_table(lost={"q1": 0.46e-6}))
    write(tmp_path / f"hold_{second}.txt", *run_table(lost={"q3": 2e-6, "qb0": 0.9e-6}))
    found, lost = hold.figures(tmp_path, VDD)
    assert found["outputs_watched"] == 16
    assert found["outputs_lost"] == 3
    assert found["held_us"] == pytest.approx(0.46, rel=0.03)
    assert found["watched_us"] == pytest.approx(20.1, rel=0.001)
    assert {(run, name) for run, name, _ in lost} == {(first, "q1"), (second, "q3"), (second, "qb0")}


def test_figures_with_nothing_lost_hold_for_the_whole_watch(tmp_path):
    for run in hold.RUNS:
        write(tmp_path / f"hold_{run}.txt", *run_table())
    found, lost = hold.figures(tmp_path, VDD)
    assert found["outputs_lost"] == 0 and lost == []
    assert found["held_us"] == found["watched_us"]


def test_figures_fail_on_a_missing_run_or_output(tmp_path):
    write(tmp_path / "hold_0.txt", *run_table())
    with pytest.raises(hold.HoldError):
        hold.figures(tmp_path, VDD)
    time, columns = run_table()
    del columns["qb3"]
    write(tmp_path / "hold_1.txt", time, columns)
    with pytest.raises(hold.HoldError):
        hold.figures(tmp_path, VDD)


HEADER = "time " + " ".join(f"v({name})" for name in hold.CLOCKS + hold.OUTPUTS)


def row(time, value="0.1"):
    return " ".join([time] + [value] * (len(hold.CLOCKS) + len(hold.OUTPUTS)))


@pytest.mark.parametrize("text", [
    "",
    f"{HEADER}\n{row('0')}\n{row('1e-9', 'nan')}\n",
    f"{HEADER}\n{row('0')}\n{row('1e-9')} 0.3\n",
    f"{HEADER}\n{row('0')}\n{row('1e-9', 'oops')}\n",
    f"{HEADER}\n{row('1e-9')}\n{row('1e-9')}\n",
    f"{HEADER.replace('time ', '')} time\n{row('0')}\n{row('1e-9')}\n",
    f"{HEADER}\n{row('0')}\n",
])
def test_read_run_fails_on_a_garbled_file(tmp_path, text):
    path = tmp_path / "hold_0.txt"
    path.write_text(text)
    with pytest.raises(hold.HoldError):
        hold.read_run(path)


def test_read_run_fails_on_a_missing_file(tmp_path):
    with pytest.raises(hold.HoldError):
        hold.read_run(tmp_path / "hold_0.txt")


def test_read_run_reads_a_good_file_by_name(tmp_path):
    path = tmp_path / "hold_0.txt"
    path.write_text(f"{HEADER}\n{row('0')}\n{row('1e-9', '0.7')}\n")
    time, columns = hold.read_run(path)
    assert list(time) == [0, 1e-9]
    assert list(columns) == hold.CLOCKS + hold.OUTPUTS
    assert columns["qb3"][1] == pytest.approx(0.7)
