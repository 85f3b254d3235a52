#!/usr/bin/env python3
import argparse
import json
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import calib, ffe  # noqa: E402

OFFSET_LIMIT = 10.8e-3         # V, past the 10.57 mV (slow) that tx_zcal's stuck limit lets through
OFFSET_STEP = 0.2e-3
PULL_DOWN_STEP = 0.02          # codes, over two codes
PULL_UP_STEP = 0.05            # codes, over one code


def part_of(table):
    """A calibration model on one corner's tables from benches/logic.py."""
    try:
        return calib.Calibration(table["pull_up"], table["pull_down"], table["ladder"], table["padp"],
                                 table["padn"], vdd=table["vdd"])
    except KeyError as missing:
        raise ValueError(f"no {missing} in the table") from None


def zdiff(unit_up, unit_down, code):
    """Differential DC impedance of the two pads at DAC code `code`, from per-unit conductances."""
    padp = code * unit_up + (calib.UNITS - code) * unit_down
    padn = (calib.UNITS - code) * unit_up + code * unit_down
    return 1 / padp + 1 / padn


def zdiff_change(model, zpu, zpd, codes=ffe.NOMINAL_LEVELS):
    """Zdiff at the given trim codes less Zdiff with both legs at the precision resistor's
    conductance, at each DAC code, in ohm."""
    unit = 1 / (model.r_precision * calib.SEGMENT_UNITS)
    up = model.pull_up[zpu] / calib.SEGMENT_UNITS
    down = model.pull_down[zpd] / calib.SEGMENT_UNITS
    return np.array([zdiff(up, down, code) - zdiff(unit, unit, code) for code in codes])


def errors(model):
    """Codes the loop takes and their errors: zpd against its crossing, zpu against its crossing
    of the precision resistor and of the pull-down at zpd, and the Zdiff change."""
    zpu, zpd = model.impedance_codes()
    change = zdiff_change(model, zpu, zpd)
    return dict(pull_down=zpd - model.pull_down_target(), pull_up=zpu - model.pull_up_target(),
                pull_up_own=zpu - model.pull_up_target(zpd),
                zdiff_low=float(change.min()), zdiff_high=float(change.max()))


def search(part, offsets, pull_down_steps=round(2 / PULL_DOWN_STEP),
           pull_up_steps=round(1 / PULL_UP_STEP)):
    """Worst errors over crossings placed across two pull-down codes and one pull-up code
    around the part's own, at every offset; returns {name: (lowest, highest)}."""
    centre_down = round(part.pull_down_target())
    centre_up = round(part.pull_up_target())
    worst = {}
    for k in range(pull_down_steps):
        placed_down = part.replica_placed(centre_down - 1 + (k + 0.5) * PULL_DOWN_STEP)
        for j in range(pull_up_steps):
            placed = placed_down.pull_up_placed(centre_up - 0.5 + (j + 0.5) * PULL_UP_STEP)
            for offset in offsets:
                found = errors(placed.changed(comparator=calib.Comparator(offset)))
                for name, value in found.items():
                    low, high = worst.get(name, (value, value))
                    worst[name] = (min(low, value), max(high, value))
    return worst


def figures(worst):
    """name = value lines of one corner's worst errors."""
    lines = []
    for name in ("pull_down", "pull_up", "pull_up_own"):
        low, high = worst[name]
        lines += [f"{name}_error_min_codes = {low:.3f}", f"{name}_error_max_codes = {high:.3f}"]
    lines += [f"zdiff_change_min_ohm = {worst['zdiff_low'][0]:.3f}",
              f"zdiff_change_max_ohm = {worst['zdiff_high'][1]:.3f}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--tables", help="tables.json from benches/logic.py; default: build them")
    parser.add_argument("--corner", action="append", help="a corner of the tables, repeatable; default all")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    wall = time.time()

    # TABLES
    if args.tables:
        try:
            tables = json.loads(Path(args.tables).read_text())
        except (OSError, ValueError) as error:
            print(f"zcal_error: {error}", file=sys.stderr)
            return 1
    else:
        import logic
        folder = logic.ROOT / "build" / "runs" / "zcal-error"
        folder.mkdir(parents=True, exist_ok=True)
        tables = logic.build_tables(folder)
        (folder / "tables.json").write_text(json.dumps(tables))
    corners = args.corner or list(tables)
    steps = int(round(OFFSET_LIMIT / OFFSET_STEP))
    offsets = [step * OFFSET_STEP for step in range(-steps, steps + 1)]

    # WORST ERRORS OF EACH TABLE
    parts = {}
    for corner in corners:
        try:
            parts[corner] = part_of(tables[corner])
        except (KeyError, ValueError) as error:
            print(f"zcal_error: corner {corner}: {error}", file=sys.stderr)
            return 1
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        found = dict(zip(parts, pool.map(search, parts.values(), [offsets] * len(parts))))
    for corner, worst in found.items():
        print(corner)
        for line in figures(worst):
            print(f"  {line}")
    print(f"zcal_error: {len(corners)} corners, offsets to {1e3 * OFFSET_LIMIT:g} mV, "
          f"wall {time.time() - wall:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
