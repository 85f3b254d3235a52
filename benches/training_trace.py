#!/usr/bin/env python3
"""Calibration's training trace at typical.

python3 benches/training_trace.py run FOLDER        typ tables and the logic bench's nominal_typ case
python3 benches/training_trace.py plot CSV PNG      the trace as two panels

make plots generates doc/training_trace.png with it.
"""

import argparse
import csv
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import blocks  # noqa: E402
import logic  # noqa: E402
import spice  # noqa: E402

CORNER = "typ"
CASE = "nominal_typ"
COLUMNS = ("strobe", "time_ns", "cal_sel", "tap_sel", "cmp_swap", "zpu", "zpd", "held_code", "cmp_out")
RANGES = {"cal_sel": 3, "tap_sel": 255, "cmp_swap": 1, "zpu": 31, "zpd": 31, "held_code": 63, "cmp_out": 1}
IMPEDANCE = (0, 1)              # cal_sel of zq and rpu
PADS = (2, 3)                   # cal_sel of padp and padn


# RUN

def run(folder):
    """The typical tables from block runs, then the one cocotb case on them; the trace's path."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    tables_path = folder / "tables.json"
    tables_path.write_text(json.dumps(logic.build_tables(folder, (CORNER,))))
    trace = folder / f"trace_{CASE}.csv"
    results = folder / f"results_{CORNER}.json"
    for stale in (trace, results):
        stale.unlink(missing_ok=True)

    os.environ["LOGIC_CASES"] = CASE
    log = folder / f"bench_{CORNER}.log"
    failed = logic.start("bench", folder, log, "--tables", str(tables_path), "--corner", CORNER).wait()
    if failed or not results.exists():
        raise RuntimeError(f"the {CASE} case did not finish (exit {failed}); see {log}")
    found = json.loads(results.read_text())
    if [row[0] for row in found["cases"]] != [CASE] or found["failures"]:
        raise RuntimeError(f"the {CASE} case gave {found['failures']} failures in {found['cases']}; see {log}")
    print(f"case {CASE}: checks {found['checks']}, failures {found['failures']}")
    return trace


# TRACE

def read_trace(path):
    """Columns of a strobe trace as integer arrays, time_ns as floats; anything garbled fails."""
    with open(path, newline="") as file:
        rows = list(csv.reader(file))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise ValueError(f"{path}: the header is not {','.join(COLUMNS)}")
    if len(rows) < 2:
        raise ValueError(f"{path}: no strobes")
    columns = {name: [] for name in COLUMNS}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise ValueError(f"{path}, line {number}: {len(row)} fields")
        for name, word in zip(COLUMNS, row):
            try:
                columns[name].append(float(word) if name == "time_ns" else int(word))
            except ValueError:
                raise ValueError(f"{path}, line {number}: {name} {word!r} is no number") from None
    trace = {name: np.array(values) for name, values in columns.items()}
    if not np.array_equal(trace["strobe"], np.arange(len(rows) - 1)):
        raise ValueError(f"{path}: strobes are not counted from 0 in order")
    if not np.all(np.isfinite(trace["time_ns"])) or np.any(np.diff(trace["time_ns"]) <= 0):
        raise ValueError(f"{path}: strobe times do not rise")
    for name, top in RANGES.items():
        if np.any((trace[name] < 0) | (trace[name] > top)):
            raise ValueError(f"{path}: {name} outside 0..{top}")
    for what, selection in (("impedance", IMPEDANCE), ("pad", PADS)):
        if not np.any(np.isin(trace["cal_sel"], selection)):
            raise ValueError(f"{path}: no {what} strobes")
    return trace


def codes_in_use(trace):
    """zpu and zpd at the first strobe after the impedance loop's last, or at its last."""
    impedance = np.flatnonzero(np.isin(trace["cal_sel"], IMPEDANCE))
    after = impedance[-1] + 1 if impedance[-1] + 1 < len(trace["strobe"]) else impedance[-1]
    return {name: int(trace[name][after]) for name in ("zpu", "zpd")}


def plot(trace, png, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    strobe = trace["strobe"]
    impedance = np.isin(trace["cal_sel"], IMPEDANCE)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 3.5), dpi=90)

    # IMPEDANCE LOOP
    for name, colour in (("zpd", "tab:blue"), ("zpu", "tab:orange")):
        upper.step(strobe[impedance], trace[name][impedance], where="post", color=colour,
                   linewidth=0.9, label=f"{name}, {codes_in_use(trace)[name]} in use")
    upper.set_ylabel("code", fontsize=8)
    upper.set_ylim(-1, 40)
    upper.set_yticks([0, 8, 16, 24, 32])
    upper.set_title("impedance loop (tx_zcal)", fontsize=8)
    upper.legend(fontsize=7, loc="upper right", ncol=2)

    # LEVEL TRIM
    for cal_sel, name, colour in ((2, "padp", "tab:green"), (3, "padn", "tab:red")):
        chosen = trace["cal_sel"] == cal_sel
        lower.plot(strobe[chosen], trace["tap_sel"][chosen], ".", markersize=1.5, color=colour,
                   label=name)
    lower.set_ylabel("tap_sel", fontsize=8)
    lower.set_ylim(-8, 320)
    lower.set_yticks([0, 64, 128, 192, 256])
    lower.set_xlabel("strobe", fontsize=8)
    lower.set_title("level trim (tx_ltrim)", fontsize=8)
    lower.legend(fontsize=7, loc="upper left", ncol=2, markerscale=4)

    for axes in (upper, lower):
        axes.tick_params(labelsize=7)
        axes.grid(alpha=0.3)
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/training_trace.py")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("run").add_argument("folder")
    drawing = commands.add_parser("plot")
    drawing.add_argument("csv")
    drawing.add_argument("png")
    drawing.add_argument("--title", default=f"calibration at typical, logic bench case {CASE}")
    args = parser.parse_args(argv)
    try:
        if args.command == "run":
            print(f"trace = {run(args.folder)}")
        else:
            plot(read_trace(args.csv), args.png, args.title)
    except (RuntimeError, ValueError, OSError, logic.BenchError, blocks.BenchError,
            spice.SimulationError) as error:
        print(f"training trace failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
