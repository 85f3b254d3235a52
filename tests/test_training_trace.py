import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import training_trace as trace_plot  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
GOOD = CASES / "training_trace.csv"


def test_reads_the_hand_made_trace():
    trace = trace_plot.read_trace(GOOD)
    assert len(trace["strobe"]) == 19
    assert trace["time_ns"][[0, -1]] == pytest.approx([323.2, 8428.8])
    assert list(trace["zpd"][:6]) == [0, 0, 1, 1, 2, 2]
    assert list(trace["zpu"][6:12]) == [0, 0, 1, 1, 2, 2]
    assert list(trace["tap_sel"][16:]) == [192, 192, 193]
    assert np.count_nonzero(trace["cal_sel"] == 3) == 3
    # the codes after the loop, not those of its last strobe
    assert trace_plot.codes_in_use(trace) == {"zpu": 2, "zpd": 1}


def test_plots_the_hand_made_trace(tmp_path):
    png = tmp_path / "trace.png"
    trace_plot.plot(trace_plot.read_trace(GOOD), png, "hand-made trace")
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 5_000 < png.stat().st_size < 60_000


def test_garbled_case_fails():
    with pytest.raises(ValueError, match="line 10"):
        trace_plot.read_trace(CASES / "training_trace_garbled.csv")
    assert trace_plot.main(["plot", str(CASES / "training_trace_garbled.csv"), "/nonexistent.png"]) == 1


def changed(tmp_path, edit):
    lines = GOOD.read_text().splitlines()
    edit(lines)
    path = tmp_path / "trace.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("edit", [
    lambda lines: lines.__setitem__(0, lines[0].replace("zpu,zpd", "zpd,zpu")),
    lambda lines: lines.__setitem__(3, lines[3].replace(",1,0,1", ",x,0,1")),
    lambda lines: lines.__delitem__(5),
    lambda lines: lines.__setitem__(4, lines[4].replace("515.2", "387.2")),
    lambda lines: lines.__setitem__(2, lines[2].replace(",15,0,", ",32,0,")),
    lambda lines: lines.__setitem__(3, lines[3].replace("451.2,0,63", "451.2,4,63")),
    lambda lines: lines.__delitem__(slice(13, None)),
    lambda lines: lines.__delitem__(slice(1, None)),
    lambda lines: lines.clear(),
], ids=["columns_swapped", "not_a_number", "strobe_missing", "time_back", "code_range",
        "cal_sel_range", "no_pad_strobes", "no_strobes", "empty"])
def test_garbled_traces_fail(tmp_path, edit):
    with pytest.raises(ValueError):
        trace_plot.read_trace(changed(tmp_path, edit))


def test_missing_trace_fails(tmp_path):
    with pytest.raises(OSError):
        trace_plot.read_trace(tmp_path / "absent.csv")
