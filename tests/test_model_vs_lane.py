import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blocks  # noqa: E402
import model_vs_lane as mvl  # noqa: E402
from model import channel  # noqa: E402


def log_text(**changes):
    values = {name: 1.0 for name in mvl.WANTED}
    values.update(changes)
    lines = ["replica table: tx_replica"]
    lines += [f"{name} = {value:.6g}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def test_lane_figures_reads_every_figure():
    figures = mvl.lane_figures(log_text(model_eye_height_mv=108.4, eye_height_mv=112.4,
                                        tap_post=-16))
    assert figures["model_eye_height_mv"] == pytest.approx(108.4)
    assert figures["eye_height_mv"] == pytest.approx(112.4)
    assert figures["tap_post"] == -16


@pytest.mark.parametrize("text", [
    "",
    log_text().replace("symbol_errors = 1\n", ""),
    log_text() + "eye_height_mv = 3\n",
    log_text().replace("cpu_s = 1", "cpu_s = fast"),
    log_text().replace("eye_height_mv = 1", "eye_height_mv = nan"),
])
def test_lane_figures_refuses_a_garbled_log(text):
    with pytest.raises(ValueError):
        mvl.lane_figures(text)


def test_old_row_judged_one_prbs7_period_from_every_slice_off():
    assert len(mvl.old_symbols()) == blocks.FIRST_JUDGED + mvl.OLD_JUDGED + 1


def test_table_puts_each_channel_in_its_column():
    spec = dict(mvl.lane_figures(log_text(channel_loss_db=8.0039, model_eye_height_mv=108.4,
                                          symbol_errors=0, symbols=130)),
                old_height_mv=94.6, old_width_ui=0.52)
    longer = dict(spec, channel_loss_db=12.0, model_eye_height_mv=60.1, symbol_errors=2)
    text = mvl.table({None: spec, 12.0: longer})
    assert "| Figure | spec | 12db |" in text
    assert "| Channel loss at 1.25 GHz (dB) | 8.00 | 12.00 |" in text
    assert "| Blocks row, lane's start-up, height (mV) | 108.4 | 60.1 |" in text
    assert "| Old row, every slice off before, height (mV) | 94.6 | 94.6 |" in text
    assert "| Transistor lane, symbol errors of judged | 0 of 130 | 2 of 130 |" in text


# CHANNEL LOSS OUTSIDE SIGN-OFF

def test_channel_line_keeps_the_specification_channel_by_default(monkeypatch):
    monkeypatch.delenv(blocks.LOSS_VARIABLE, raising=False)
    assert blocks.channel_line() == channel.Stripline()
    assert blocks.channel_line("") == channel.Stripline()


def test_channel_line_fits_the_loss_given(monkeypatch):
    monkeypatch.setenv(blocks.LOSS_VARIABLE, "12")
    longer = blocks.channel_line()
    assert channel.channel_loss_db(line=longer) == pytest.approx(12.0, abs=1e-3)
    assert longer.skin > channel.Stripline().skin
    assert channel.channel_loss_db(line=blocks.channel_line("6")) == pytest.approx(6.0, abs=1e-3)


@pytest.mark.parametrize("given", ["abc", "nan", "inf", "-3", "1", "100", "12 dB"])
def test_channel_line_refuses_a_garbled_loss(monkeypatch, given):
    monkeypatch.setenv(blocks.LOSS_VARIABLE, given)
    with pytest.raises(ValueError):
        blocks.channel_line()


def test_lane_stream_is_whole_cycles_past_the_last_symbol():
    assert len(blocks.lane_stream()) == 152
    assert np.array_equal(blocks.lane_stream(), blocks.symbol_stream(152))
    assert len(blocks.lane_stream(41)) == 56
