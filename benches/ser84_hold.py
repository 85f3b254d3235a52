"""tx_ser84's outputs with every clock stopped low, counted where they cross vdd/2."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = spice.ROOT
BENCH = ROOT / "benches" / "tb_ser84_hold.sp"
CLOCKS = ["ck312", "ck0", "ck90", "ck180", "ck270"]
OUTPUTS = ["q0", "q1", "q2", "q3", "qb0", "qb1", "qb2", "qb3"]
RUNS = (0, 1)

# The outputs are read one ck312 cycle after the last clock edge at the block,
# once every latch that the last edges moved has settled, and watched from there.
SETTLE = 3.2e-9
WATCH = 20e-6


class HoldError(RuntimeError):
    pass


# WAVEFORMS

def read_run(path):
    """Time and the clock and output columns of one run's wrdata file, by name."""
    try:
        time, data = spice.read_wrdata(path, [f"v({name})" for name in CLOCKS + OUTPUTS])
    except spice.SimulationError as error:
        raise HoldError(str(error)) from None
    if len(time) < 2 or not np.all(np.isfinite(data)) or not np.all(np.isfinite(time)):
        raise HoldError(f"{Path(path).name} holds no finite table")
    if np.any(np.diff(time) <= 0):
        raise HoldError(f"{Path(path).name}: time does not rise")
    return time, dict(zip(CLOCKS + OUTPUTS, data.T))


def last_edge(time, clocks, mid):
    """The last time any of the clocks crosses mid."""
    last = None
    for name, trace in clocks.items():
        above = trace > mid
        crossings = np.nonzero(above[1:] != above[:-1])[0]
        if crossings.size == 0:
            raise HoldError(f"{name} never crosses {mid:.3f} V")
        at = time[crossings[-1] + 1]
        last = at if last is None else max(last, at)
    return last


def losses(time, outputs, mid, start, watch=WATCH):
    """The first time after start at which each output lies on the other side of mid
    than at start, or None for one that stays. The run must reach start + watch."""
    if time[-1] < start + watch:
        raise HoldError(f"the run ends {(time[-1] - start) * 1e6:.3f} us after the outputs are read, "
                        f"short of {watch * 1e6:g} us")
    inside = (time >= start) & (time <= start + watch)
    found = {}
    for name, trace in outputs.items():
        level = np.interp(start, time, trace) > mid
        after = trace[inside] > mid
        flipped = np.nonzero(after != level)[0]
        found[name] = time[inside][flipped[0]] if flipped.size else None
    return found


# RUN

def figures(folder, vdd):
    """Outputs lost over both data runs, the shortest watch and the earliest loss."""
    mid = vdd / 2
    lost = []
    watched = math.inf
    for run in RUNS:
        time, columns = read_run(Path(folder) / f"hold_{run}.txt")
        stop = last_edge(time, {name: columns[name] for name in CLOCKS}, mid)
        found = losses(time, {name: columns[name] for name in OUTPUTS}, mid, stop + SETTLE)
        watched = min(watched, time[-1] - stop)
        lost += [(run, name, at - stop) for name, at in found.items() if at is not None]
    held = min((after for _, _, after in lost), default=watched)
    return {
        "outputs_watched": len(RUNS) * len(OUTPUTS),
        "outputs_lost": len(lost),
        "watched_us": watched * 1e6,
        "held_us": held * 1e6,
    }, lost


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / f"ser84_hold-{spice.corner_name()}"))
    spice.prepare(folder)
    for run in RUNS:
        (folder / f"hold_{run}.txt").unlink(missing_ok=True)
    spice.run(BENCH.read_text(), folder, "tb_ser84_hold")
    found, lost = figures(folder, spice.corner_vdd())
    for run, name, after in lost:
        print(f"lost: data run {run}, {name} crosses vdd/2 {after * 1e6:.3f} us after the last clock edge")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {spice.cpu_seconds():.6g}")


if __name__ == "__main__":
    try:
        main()
    except (HoldError, spice.SimulationError) as error:
        print(f"error: {error}")
        sys.exit(1)
