import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ffe_taps  # noqa: E402
from model import ffe  # noqa: E402
from test_eye import UI, single_pole, slices_of  # noqa: E402


def log_text(**changes):
    values = {name: 1.0 for name in ffe_taps.WANTED}
    values.update(changes)
    lines = ["ladder table: tx_ladder string nodes at the operating point"]
    lines += [f"{name} = {value:.6g}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def test_blocks_figures_reads_every_figure():
    figures = ffe_taps.blocks_figures(log_text(source_ohm=49.87, tap_post=-16, level_code1=21))
    assert figures["source_ohm"] == pytest.approx(49.87)
    assert figures["tap_post"] == -16
    assert figures["level_code1"] == 21


@pytest.mark.parametrize("text", [
    "",
    log_text().replace("source_ohm = 1\n", ""),
    log_text() + "tap_pre = 0\n",
    log_text().replace("tap_main = 1", "tap_main = many"),
    log_text().replace("model_eye_height_mv = 1", "model_eye_height_mv = inf"),
])
def test_blocks_figures_refuses_a_garbled_log(text):
    with pytest.raises(ValueError):
        ffe_taps.blocks_figures(text)


def test_trained_taps_pass_their_checks():
    pulses = slices_of(single_pole(0.2, tau=UI / 3) + single_pole(0.1, tau=2 * UI))
    three = ffe_taps.trained(pulses, 3, ffe.NOMINAL_LEVELS)
    five = ffe_taps.trained(pulses, 5, ffe.NOMINAL_LEVELS)
    assert len(three) == 3 and len(five) == 5
    assert five[2] < 0 and five[3] < 0
