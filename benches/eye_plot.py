#!/usr/bin/env python3
"""Far-end eye of a lane run: python3 benches/eye_plot.py RUN_FOLDER PNG [TITLE]

make plots generates doc/eye_typ.png, doc/eye_slow.png and doc/eye_fast.png with it
(benches/plots.py).
"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from lane import UI  # noqa: E402


def folded_traces(t, v, t_first, phase_ui, symbols, points=80):
    """Two-UI traces centred on each judged symbol's sampling instant."""
    offsets = np.linspace(-1.0, 1.0, points)
    centres = t_first + (np.arange(symbols) + phase_ui) * UI
    times = centres[:, None] + offsets[None, :] * UI
    inside = (times[:, 0] >= t[0]) & (times[:, -1] <= t[-1])
    return offsets, np.interp(times[inside], t, v)


def main(argv):
    folder, png = Path(argv[1]), Path(argv[2])
    title = argv[3] if len(argv) > 3 else "far-end eye"
    run = np.load(folder / "lane_waves.npz")
    offsets, traces = folded_traces(run["t"], run["far"], float(run["t_first"]),
                                    float(run["phase_ui"]), int(run["symbols"]))
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=90)
    axes.plot(offsets, 1e3 * traces.T, color="tab:blue", linewidth=0.4, antialiased=False)
    axes.axvline(0, color="grey", linewidth=0.8)
    axes.set_xlabel("time from sampling instant (UI)")
    axes.set_ylabel("far-end vp - vn (mV)")
    axes.set_title(title, fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main(sys.argv)
