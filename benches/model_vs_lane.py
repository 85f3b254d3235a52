#!/usr/bin/env python3
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import blocks  # noqa: E402
import spice  # noqa: E402
from model import eye, ffe  # noqa: E402

ROOT = spice.ROOT
OUT = ROOT / "build" / "model-vs-lane"
CORNER = "slow"
LOSSES = (None, 12.0)                   # the specification's channel, and a longer one
OLD_JUDGED = 127                        # the blocks row's judged symbols before it took the lane's start-up
WANTED = ("channel_loss_db", "source_ohm", "tap_pre", "tap_main", "tap_post",
          "level_code0", "level_code1", "level_code2", "level_code3",
          "model_eye_height_mv", "model_eye_width_ui", "model_height_mv", "model_width_ui",
          "eye_height_mv", "eye_width_ui", "symbol_errors", "symbols", "cpu_s")
AGREE_MV = 0.05                         # the row recomputed from pulses.dat, source_ohm printed to 6 digits


def label(loss):
    return "spec" if loss is None else f"{loss:g}db"


def lane_figures(text):
    """Every 'name = number' line of a lane log; a name printed twice or a value that is no finite number fails."""
    return spice.printed_figures(text, WANTED, "lane")


def old_symbols():
    return ffe.gray_symbols(ffe.prbs7(2 * (blocks.FIRST_JUDGED + OLD_JUDGED + 1)))


def model_eyes(folder, figures, line):
    """The row's eye recomputed from the run's pulses, and the all-off eye of the old row."""
    runs = blocks.read_pulses(folder)
    pulses = blocks.far_end_pulses(runs, figures["source_ohm"], line)
    taps = tuple(int(figures[f"tap_{name}"]) for name in ("pre", "main", "post"))
    levels = tuple(int(figures[f"level_code{k}"]) for k in range(4))
    row = eye.start_up_eye(pulses, blocks.lane_stream(), taps, levels, blocks.FIRST_JUDGED,
                           blocks.FIRST_JUDGED + blocks.JUDGED)
    if abs(1e3 * row.height - figures["model_eye_height_mv"]) > AGREE_MV:
        raise ValueError(f"pulses.dat gives a row of {1e3 * row.height:.3f} mV, the run printed "
                         f"{figures['model_eye_height_mv']:.3f} mV")
    return eye.deterministic_eye(pulses, old_symbols(), taps, levels, blocks.FIRST_JUDGED)


def run_lane(loss):
    """The lane at the corner through signoff, on the specification's channel or one of loss dB."""
    out = OUT / label(loss)
    env = dict(os.environ)
    env.pop(blocks.LOSS_VARIABLE, None)
    if loss is not None:
        env[blocks.LOSS_VARIABLE] = f"{loss:g}"
    # The exit status is not judged, since a longer channel may fail a row while the run
    # is valid; a missing or garbled figure fails instead.
    _, _, folder = spice.signoff_lane(CORNER, out, OUT / f"{label(loss)}.log", env)
    return folder


def result_of(loss, folder):
    stripline = blocks.channel_line("" if loss is None else f"{loss:g}")
    figures = lane_figures((folder / "command.log").read_text(errors="replace"))
    if loss is not None and abs(figures["channel_loss_db"] - loss) > 0.01:
        raise ValueError(f"the run's channel has {figures['channel_loss_db']:.3f} dB, not {loss:g}")
    old = model_eyes(folder, figures, stripline)
    return dict(figures, old_height_mv=1e3 * old.height, old_width_ui=old.width)


def table(results):
    rows = [
        ("Channel loss at 1.25 GHz (dB)", "channel_loss_db", "{:.2f}"),
        ("FFE taps (pre, main, post)", None, None),
        ("Blocks row, lane's start-up, height (mV)", "model_eye_height_mv", "{:.1f}"),
        ("Blocks row, lane's start-up, width (UI)", "model_eye_width_ui", "{:.3f}"),
        ("Old row, every slice off before, height (mV)", "old_height_mv", "{:.1f}"),
        ("Old row, every slice off before, width (UI)", "old_width_ui", "{:.3f}"),
        ("Lane's model figure, height (mV)", "model_height_mv", "{:.1f}"),
        ("Lane's model figure, width (UI)", "model_width_ui", "{:.3f}"),
        ("Transistor lane, height (mV)", "eye_height_mv", "{:.1f}"),
        ("Transistor lane, width (UI)", "eye_width_ui", "{:.3f}"),
        ("Transistor lane, symbol errors of judged", None, None),
        ("CPU of the lane run (s)", "cpu_s", "{:.0f}"),
    ]
    lines = ["| Figure | " + " | ".join(label(loss) for loss in results) + " |",
             "|---|" + "---|" * len(results)]
    for title, name, form in rows:
        cells = []
        for figures in results.values():
            if title.startswith("FFE"):
                cells.append(", ".join(f"{figures[f'tap_{k}']:.0f}" for k in ("pre", "main", "post")))
            elif title.startswith("Transistor lane, symbol"):
                cells.append(f"{figures['symbol_errors']:.0f} of {figures['symbols']:.0f}")
            else:
                cells.append(form.format(figures[name]))
        lines.append(f"| {title} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/model_vs_lane.py")
    parser.add_argument("--read", action="store_true", help="read the last runs in build/model-vs-lane")
    args = parser.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    if args.read:
        folders = [OUT / label(loss) / "spec" / "lane" / CORNER for loss in LOSSES]
    else:
        with ThreadPoolExecutor(max_workers=len(LOSSES)) as pool:
            folders = list(pool.map(run_lane, LOSSES))
    results, failed = {}, []
    for loss, folder in zip(LOSSES, folders):
        try:
            results[loss] = result_of(loss, folder)
        except (OSError, ValueError) as error:
            failed.append(f"{label(loss)}: {error}")
    if results:
        print(table(results))
    for line in failed:
        print(f"model-vs-lane failed on {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
