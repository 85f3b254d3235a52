#!/usr/bin/env python3
import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import blocks  # noqa: E402
import spice  # noqa: E402
from model import eye, ffe, fir, pulse  # noqa: E402

COUNTS = (3, 4, 5)                      # the lane's taps, one more post tap, the ported design's five
PLAIN = (0, 64, 0)
BOX = 2                                 # units each way of the exhaustive check around a climb's end
AGREE_MV = 0.05                         # the row recomputed from pulses.dat, source_ohm printed to 6 digits
WANTED = ("source_ohm", "channel_loss_db", "tap_pre", "tap_main", "tap_post",
          "level_code0", "level_code1", "level_code2", "level_code3",
          "model_eye_height_mv", "model_eye_width_ui")


def blocks_figures(text):
    """The 'name = number' lines of a blocks log; a name printed twice, a missing one or no number fails."""
    return spice.printed_figures(text, WANTED, "blocks")


def lane_eye(pulses, taps, levels):
    return fir.start_up_eye(pulses, blocks.lane_stream(), taps, levels, blocks.FIRST_JUDGED,
                            blocks.FIRST_JUDGED + blocks.JUDGED)


def trained(pulses, count, levels):
    """Climbed taps of the count, checked against the grid for three and against a box around them."""
    taps = fir.train(pulses, count, levels)
    volts = pulse.full_scale(pulses)
    samples_per_ui = int(round(pulse.UI / (pulses["B0"].time[1] - pulses["B0"].time[0])))
    h, main = ffe.cursors(volts, samples_per_ui, taps.main)
    boxed, height = fir.best_in_box(h, main, taps.taps, BOX, levels)
    if height > taps.height + 1e-12:
        raise ValueError(f"{count} taps: the climb ended at {taps.taps}, but {boxed} is better")
    if count == 3 and taps.taps != pulse.train(pulses, levels).taps:
        raise ValueError(f"three climbed taps {taps.taps} differ from the grid's "
                         f"{pulse.train(pulses, levels).taps}")
    return taps.taps


def compare(folder, figures, loss):
    """Rows of (label, taps, worst-case eye, eye at 1e-12, lane eye) on the run's pulses through the channel."""
    line = blocks.channel_line("" if loss is None else f"{loss:g}")
    pulses = blocks.far_end_pulses(blocks.read_pulses(folder), figures["source_ohm"], line)
    levels = tuple(int(figures[f"level_code{k}"]) for k in range(4))
    volts = pulse.full_scale(pulses)
    samples_per_ui = int(round(pulse.UI / (pulses["B0"].time[1] - pulses["B0"].time[0])))
    main = int(np.argmax(volts))

    if loss is None:
        printed = tuple(int(figures[f"tap_{name}"]) for name in ("pre", "main", "post"))
        row = lane_eye(pulses, printed, levels)
        if abs(1e3 * row.height - figures["model_eye_height_mv"]) > AGREE_MV:
            raise ValueError(f"pulses.dat gives a row of {1e3 * row.height:.3f} mV, the run printed "
                             f"{figures['model_eye_height_mv']:.3f} mV")

    rows = []
    for label, taps in [("FFE off", PLAIN)] + [(f"{n} taps", trained(pulses, n, levels)) for n in COUNTS]:
        worst = fir.worst_case_height(volts, samples_per_ui, main, taps, levels)
        # a model estimate: 1.5 ps rms jitter, 2 mV rms noise, symbols independent
        rare = eye.statistical_eye(pulses, taps, levels)
        seen = lane_eye(pulses, taps, levels)
        rows.append((label, taps, worst.height, rare.height, seen.height, seen.width))
    return rows, levels


def table(results):
    lines = ["| Channel | FFE | Taps (pre, main, post...) in 1/64 | Worst-case eye | Eye at 1e-12 | "
             "Eye on the lane's 130 symbols |", "|---|---|---|---|---|---|"]
    for loss, rows in results.items():
        for label, taps, worst, rare, height, width in rows:
            lines.append(f"| {loss} | {label} | {', '.join(str(t) for t in taps)} | "
                         f"{1e3 * worst:.1f} mV | {1e3 * rare:.1f} mV | "
                         f"{1e3 * height:.1f} mV, {width:.3f} UI |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/ffe_taps.py")
    parser.add_argument("folder", type=Path, help="a blocks run's folder, with pulses.dat and command.log")
    parser.add_argument("--loss", type=float, action="append", default=[],
                        help="another channel loss at 1.25 GHz in dB, besides the specification's")
    args = parser.parse_args(argv)

    start = time.process_time()
    try:
        figures = blocks_figures((args.folder / "command.log").read_text(errors="replace"))
        results = {}
        for loss in [None] + args.loss:
            rows, levels = compare(args.folder, figures, loss)
            name = f"{figures['channel_loss_db']:.2f} dB" if loss is None else f"{loss:.2f} dB"
            results[name] = rows
    except (OSError, ValueError, blocks.BenchError) as error:
        print(f"ffe_taps failed: {error}", file=sys.stderr)
        return 1
    print(f"level codes {', '.join(str(code) for code in levels)}, "
          f"source {figures['source_ohm']:.2f} ohm, model only")
    print(table(results))
    print(f"cpu_s = {time.process_time() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
