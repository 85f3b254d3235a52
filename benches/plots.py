#!/usr/bin/env python3
"""The datasheet's figures from lane runs and from the logic bench's training trace.

python3 benches/plots.py [PART ...] [--workers N] [--read]

PART is typ, slow, fast (the lane at that corner and its far-end eye; slow also gives
the model's bathtub) or training. Every part runs when none is given. --read plots
from the last runs under build/plots without running them again.

make plots generates doc/eye_typ.png, doc/eye_slow.png, doc/eye_fast.png,
doc/bathtub_slow.png and doc/training_trace.png with it.
"""

import argparse
import json
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import eye_plot  # noqa: E402
import model_vs_lane  # noqa: E402
import spice  # noqa: E402
import training_trace  # noqa: E402
from model import eye, pulse  # noqa: E402

ROOT = spice.ROOT
OUT = ROOT / "build" / "plots"
DOC = ROOT / "doc"
CORNERS = ("typ", "slow", "fast")
PARTS = CORNERS + ("training",)
BATHTUB_CORNER = "slow"
AGREE_MV = 0.05                 # statistical eye recomputed against the printed one, 6 digits


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


def record(folder, **source):
    (folder / "source.json").write_text(json.dumps(source, indent=1))


def source_of(folder):
    source = json.loads((folder / "source.json").read_text())
    if source["exit"] != 0:
        raise RuntimeError(f"the run in {folder} exited {source['exit']}")
    return source


# LANE

def lane_folder(corner):
    return OUT / f"lane-{corner}" / "spec" / "lane" / corner


def run_lane(corner, version):
    """The lane bench at one corner through signoff, in an empty folder."""
    status, cpu, folder = spice.signoff_lane(corner, OUT / f"lane-{corner}",
                                             OUT / f"lane-{corner}.log")
    record(folder, commit=version, exit=status, cpu_s=cpu)


LANE_WANTED = model_vs_lane.WANTED + ("eye_height_1e12_mv", "eye_width_1e12_ui")


def lane_figures(folder):
    return spice.printed_figures((folder / "command.log").read_text(errors="replace"), LANE_WANTED,
                                 f"lane in {folder}")


def eye_png(corner):
    folder = lane_folder(corner)
    source = source_of(folder)
    figures = lane_figures(folder)
    png = DOC / f"eye_{corner}.png"
    title = (f"far-end eye at {corner}: lane bench on {source['commit']},\n"
             f"schematic with extracted T segments, {figures['symbols']:.0f} PRBS7 symbols judged,\n"
             f"{figures['symbol_errors']:.0f} errors, smallest eye {figures['eye_height_mv']:.1f} mV, "
             f"{figures['eye_width_ui']:.3f} UI")
    eye_plot.main(["eye_plot", str(folder), str(png), title])
    return (f"{png.relative_to(ROOT)}: lane at {corner} on {source['commit']}, "
            f"{figures['symbol_errors']:.0f} errors of {figures['symbols']:.0f}, eye "
            f"{figures['eye_height_mv']:.1f} mV, {figures['eye_width_ui']:.3f} UI, lane cpu_s "
            f"{figures['cpu_s']:.0f}, signoff sim {source['cpu_s']:.0f} CPU s")


# BATHTUB

def bathtub_png(corner=BATHTUB_CORNER):
    folder = lane_folder(corner)
    source = source_of(folder)
    figures = lane_figures(folder)
    pulses, taps, levels = pulse.load_pulses(folder / "lane_pulses.npz")

    # the saved pulses must give the statistical eye that the run printed
    statistical = eye.statistical_eye(pulses, taps, levels)
    if abs(1e3 * statistical.height - figures["eye_height_1e12_mv"]) > AGREE_MV:
        raise ValueError(f"lane_pulses.npz gives {1e3 * statistical.height:.3f} mV at 1e-12, the run "
                         f"printed {figures['eye_height_1e12_mv']:.3f} mV")
    tub = eye.bathtub(pulses, taps, levels)
    widths = eye.bathtub_widths(tub, eye.TARGET)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    png = DOC / f"bathtub_{corner}.png"
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=90)
    # the three eyes nearly coincide, so each has its own line style
    for i, (colour, style) in enumerate((("tab:blue", "-"), ("tab:orange", "--"), ("tab:green", ":"))):
        axes.semilogy(tub.phases - tub.centre, tub.probabilities[i], color=colour, linestyle=style,
                      linewidth=1.2, label=f"eye {i}, {widths[i]:.3f} UI")
    axes.axhline(eye.TARGET, color="grey", linestyle="--", linewidth=0.8)
    axes.set_ylim(1e-17, 1)
    axes.set_xlim(-0.5, 0.5)
    axes.set_xlabel("sampling phase from the worst-case eye centre (UI)", fontsize=8)
    axes.set_ylabel("symbol error probability", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.set_title(f"model bathtub at {corner}: slice pulses and taps of the lane run on "
                   f"{source['commit']},\n{1e12 * eye.JITTER_RMS:g} ps rms jitter, "
                   f"{1e3 * eye.NOISE_RMS:g} mV rms noise, symbols independent; eye at 1e-12 "
                   f"{1e3 * statistical.height:.1f} mV", fontsize=8)
    axes.legend(fontsize=7, loc="lower center", title="width at 1e-12", title_fontsize=7)
    axes.grid(alpha=0.3, which="both", linewidth=0.4)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)
    return (f"{png.relative_to(ROOT)}: model on the slice pulses of the lane at {corner} on "
            f"{source['commit']}, taps {taps}, levels {levels}, eye at 1e-12 "
            f"{1e3 * statistical.height:.1f} mV, {statistical.width:.3f} UI, bathtub widths at 1e-12 "
            + ", ".join(f"{w:.3f}" for w in widths) + " UI")


# TRAINING TRACE

def training_folder():
    return OUT / "training"


def run_training(version):
    folder = training_folder()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    command = [sys.executable, str(ROOT / "benches" / "training_trace.py"), "run", str(folder)]
    status, cpu = spice.child(command, OUT / "training.log")
    record(folder, commit=version, exit=status, cpu_s=cpu)


def training_png():
    folder = training_folder()
    source = source_of(folder)
    trace = training_trace.read_trace(folder / f"trace_{training_trace.CASE}.csv")
    png = DOC / "training_trace.png"
    training_trace.plot(trace, png, f"calibration at typical: logic bench case "
                        f"{training_trace.CASE} on {source['commit']},\nRTL in Icarus on the "
                        f"typical tables")
    codes = training_trace.codes_in_use(trace)
    return (f"{png.relative_to(ROOT)}: logic bench case {training_trace.CASE} on {source['commit']}, "
            f"{len(trace['strobe'])} strobes, zpu {codes['zpu']}, zpd {codes['zpd']}, "
            f"{source['cpu_s']:.0f} CPU s")


# PARTS

def part(name, version, read):
    """Run one part unless reading, then draw its figures; the lines that name their sources."""
    if name == "training":
        if not read:
            run_training(version)
        return [training_png()]
    if not read:
        run_lane(name, version)
    lines = [eye_png(name)]
    if name == BATHTUB_CORNER:
        lines.append(bathtub_png(name))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/plots.py")
    parser.add_argument("parts", nargs="*", help=f"any of {', '.join(PARTS)}; all when none is given")
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--read", action="store_true", help="plot from the last runs in build/plots")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("need one worker or more")
    unknown = [name for name in args.parts if name not in PARTS]
    if unknown:
        parser.error(f"no part {', '.join(unknown)}; the parts are {', '.join(PARTS)}")
    OUT.mkdir(parents=True, exist_ok=True)
    version = commit()

    def attempt(name):
        try:
            return part(name, version, args.read), None
        except (RuntimeError, ValueError, OSError, KeyError) as error:
            return [], f"{name}: {error}"

    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(attempt, dict.fromkeys(args.parts or PARTS)))
    failed = [error for _, error in results if error]
    for lines, _ in results:
        for line in lines:
            print(line)
    for error in failed:
        print(f"plots failed on {error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
