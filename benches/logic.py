#!/usr/bin/env python3
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import blocks  # noqa: E402
import blocks_decks as decks  # noqa: E402
import spice  # noqa: E402
from crossed import CROSSINGS  # noqa: E402
from model import calib, channel  # noqa: E402

ROOT = spice.ROOT

# TABLE CORNERS
# The crossings' tables run the impedance cases only.
CROSSED = ("slow_cold", "fast_hot_low")
CONDITIONS = {**{name: spice.CORNERS[name] for name in ("typ", "slow", "fast")},
              **{name: CROSSINGS[name] for name in CROSSED}}
CORNERS = tuple(CONDITIONS)
TABLE_CELLS = ("tx_replica", "tx_ladder")      # and the legs of the segments


class BenchError(RuntimeError):
    pass


def start(part, build_dir, log, *options):
    with open(log, "w") as out:
        return subprocess.Popen([sys.executable, str(ROOT / "tb" / "run.py"), part, "--build", str(build_dir),
                                 *options], cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)


def reset_figure(text):
    """The one reset_unknown_bits line of the reset test's output."""
    found = re.findall(r"^reset_unknown_bits = (\d+)$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"expected one reset_unknown_bits line, found {len(found)}")
    return int(found[0])


# CORNER TABLES FROM BLOCK RUNS

def leaf_cells(needed=TABLE_CELLS):
    """Leaf netlists: signoff's when it gives them, else build/xschem while designing."""
    given = os.environ.get("SIGNOFF_NETLIST")
    text = Path(given).read_text() if given else spice.cells_text()
    missing = [cell for cell in needed if not decks.has_cell(text, cell)]
    if missing:
        source = given or "build/xschem"
        raise BenchError(f"no {', '.join(missing)} in {source}")
    return decks.unique_subckts(text)


def trim_codes(pull_up, pull_down):
    """Codes nearest the impedance targets, where the level table is taken."""
    pull_down_code = int(np.clip(np.rint(calib.crossing(pull_down, 1 / calib.R_PRECISION)), 0, 31))
    pull_up_code = int(np.clip(np.rint(calib.crossing(pull_up, pull_down[pull_down_code])), 0, 31))
    return pull_up_code, pull_down_code


def corner_tables(corner, folder, cells, segments, channel_text):
    """Replica, ladder and pad-level tables of one corner from short block runs."""
    conditions = CONDITIONS[corner]
    vdd = conditions["vdd"]
    spice.prepare(folder, cells=cells, header=spice.model_header(corner, conditions))
    (folder / "channel.sp").write_text(channel_text)
    pull_up, pull_down = blocks.replica_run(folder, vdd, cells)
    ladder, _ = blocks.ladder_table(folder, vdd, cells)
    trim = trim_codes(pull_up, pull_down)
    padp, padn = blocks.levels_run(folder, trim, vdd, cells, segments)
    return dict(vdd=vdd, temp=conditions["temp"], crossing=corner in CROSSED, trim=list(trim),
                pull_up=pull_up.tolist(), pull_down=pull_down.tolist(), ladder=np.asarray(ladder).tolist(),
                padp=padp.tolist(), padn=padn.tolist())


def build_tables(folder, corners=CORNERS):
    """The corners side by side, one ngspice run each at a time."""
    segments = decks.segment_text(ROOT)
    legs = sorted({cell for cell, _ in decks.segment_legs(segments).values()})
    cells = leaf_cells(TABLE_CELLS + tuple(legs))
    channel.write_spice(folder / "channel.sp")
    channel_text = (folder / "channel.sp").read_text()
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        jobs = {corner: pool.submit(corner_tables, corner, folder / corner, cells, segments, channel_text)
                for corner in corners}
        return {corner: job.result() for corner, job in jobs.items()}


def bench_runs(build_dir, tables_path):
    """The cocotb bench on each corner's tables, side by side; typ also runs the datapath cases."""
    jobs = {}
    for corner in CORNERS:
        results = build_dir / f"results_{corner}.json"
        results.unlink(missing_ok=True)
        options = ["--tables", str(tables_path), "--corner", corner] + (["--datapath"] if corner == "typ" else [])
        jobs[corner] = start("bench", build_dir, build_dir / f"bench_{corner}.log", *options)
    exits = {corner: job.wait() for corner, job in jobs.items()}
    merged = {"failures": 0, "checks": 0, "unfit_flagged": 0, "cases": [], "missed": []}
    for corner, failed in exits.items():
        results = build_dir / f"results_{corner}.json"
        if failed or not results.exists():
            raise BenchError(f"the bench on the {corner} tables did not finish (exit {failed}); "
                             f"see {build_dir / f'bench_{corner}.log'}")
        found = json.loads(results.read_text())
        for key in merged:
            merged[key] += found[key]
    return merged


def main():
    wall = time.time()
    build_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)

    # CORNER TABLES
    tables_path = build_dir / "tables.json"
    tables_path.unlink(missing_ok=True)
    try:
        tables = build_tables(build_dir)
    except (spice.SimulationError, blocks.BenchError, BenchError, ValueError, OSError) as error:
        print(f"logic bench: a block run failed: {error}", file=sys.stderr)
        return 1
    tables_path.write_text(json.dumps(tables))
    for corner, table in tables.items():
        print(f"tables {corner} ({table['vdd']:g} V, {table['temp']:g} C): level table at "
              f"zpu {table['trim'][0]} and zpd {table['trim'][1]}")
    tables_wall = time.time() - wall

    # COCOTB BENCH
    try:
        bench = bench_runs(build_dir, tables_path)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for name, checks, failures in bench["cases"]:
        print(f"case {name:24s} checks {checks:5d} failures {failures}")
    for miss in bench["missed"]:
        print(f"missed: {miss}")

    # RESET TEST
    log = build_dir / "reset.log"
    failed = start("reset", build_dir, log).wait()
    try:
        unknown = reset_figure(log.read_text())
    except ValueError as error:
        print(f"reset test: {error}; see {log}", file=sys.stderr)
        return 1
    if failed:
        print(f"reset test exited {failed}; see {log}", file=sys.stderr)
        return 1

    cpu = spice.cpu_seconds()
    print(f"logic bench: wall {time.time() - wall:.0f} s (tables {tables_wall:.0f} s), cpu {cpu:.0f} s")
    print(f"failures = {bench['failures']}")
    print(f"checks = {bench['checks']}")
    print(f"unfit_flagged = {bench['unfit_flagged']}")
    print(f"reset_unknown_bits = {unknown}")
    print(f"cpu_s = {cpu:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
