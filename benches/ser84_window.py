"""Earliest and latest launch of d at which tx_ser84 captures every bit, by corner."""

import argparse
import math
import re
import sys
import threading
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import crossed  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
BENCH = ROOT / "benches" / "tb_ser84.sp"
RUNS = ROOT / "build" / "runs" / "ser84_window"

# fast and slow first, as they bound the logic's hold and setup
CORNERS = {name: spice.CORNERS[name] for name in ("fast", "slow")}
CORNERS.update({name: crossed.CROSSINGS[name] for name in ("fast_hot_low", "slow_cold")})
CORNERS["typ"] = spice.CORNERS["typ"]

CK312_PS = 3200
CHECKED_BITS = 96  # 12 words of 8 bits, each on q and qb
NOMINAL = 1000  # passing side of both wide brackets
FIGURES = ["checked_bits", "wrong_bits", "capture_margin", "hold_droop", "tap_delay",
           "feed_skew", "launch_min", "launch_max"]

# BRACKETS
# Passing and failing launch in ps. The narrow ones sit either side of the tap B0
# edge that the launch races. Where one holds no edge, its run that did not fit and
# the wide bracket's far side make the next. A launch of 0 changes d with the pin
# edge, before any tap closes its latches, and one of 4 ns changes it after every
# tap has captured.
NARROW = {"earliest": (60, -40), "latest": (-160, 0)}
WIDE = {"earliest": (NOMINAL, 0), "latest": (NOMINAL, 4000)}

# A capture that leaves a held node part way between the rails can still decode in
# this bench, so the settled edge also asks that every held node be within a tenth
# of the supply of its rail 20 ps before its latch reopens (8 to 20 mV at 1 ns).
DROOP_SHARE = 0.1


class SearchError(RuntimeError):
    pass


class NoEdge(SearchError):
    pass


# DECK AND LOG

def deck(text, launch):
    """tb_ser84 running one launch of d, in ps, in place of its fixed points."""
    if launch != int(launch):
        raise SearchError(f"launch {launch} ps is not a whole number of ps")
    text, count = re.subn(r"^set launches = \(.*\)$", f"set launches = ( {int(launch)} )", text,
                          flags=re.M)
    if count != 1:
        raise SearchError(f"the bench has {count} 'set launches' lines, not one")
    text, count = re.subn(r"^set fixed = 1$", "set fixed = 0", text, flags=re.M)
    if count != 1:
        raise SearchError(f"the bench has {count} 'set fixed = 1' lines, not one")
    return text


def figures_at(log, launch):
    """The figures of one launch from a tb_ser84 log; any error, nan or missing one raises."""
    figures, error = crossed.outcome(log)
    if error is not None:
        raise SearchError(f"launch {launch} ps: {error}")
    found = {}
    for name in FIGURES:
        key = f"{name}_{launch}ps"
        if key not in figures:
            raise SearchError(f"launch {launch} ps: no {key}")
        if not math.isfinite(figures[key]):
            raise SearchError(f"launch {launch} ps: {key} = {figures[key]}")
        found[name] = figures[key]
    # the bench leaves launch_min above launch_max when it timed no d edge
    if found["launch_min"] > found["launch_max"]:
        raise SearchError(f"launch {launch} ps: no d edge timed from the pin")
    return found


def read_log(folder, launch):
    path = Path(folder) / "tb_ser84.log"
    if not path.exists():
        raise SearchError(f"launch {launch} ps: no log in {folder}")
    return figures_at(path.read_text(errors="replace"), launch)


def decodes(found):
    """True when every bit of every word decoded, False when one did not."""
    if found["checked_bits"] != CHECKED_BITS:
        raise SearchError(f"{found['checked_bits']:g} bits checked, not {CHECKED_BITS}")
    wrong = found["wrong_bits"]
    if wrong < 0 or wrong != int(wrong) or wrong > CHECKED_BITS * 2:
        raise SearchError(f"{wrong:g} wrong bits")
    return wrong == 0


def settles(found, vdd):
    """Every bit decoded and every held node near its rail."""
    return decodes(found) and found["hold_droop"] <= DROOP_SHARE * vdd


# SEARCH

def bisect(passes, passing, failing, resolution=10):
    """Passing and failing launches at most resolution apart, around the edge between them.

    Both given launches are run first, and the search stops unless the first
    passes and the second does not. passes(launch) returns True or False, and a
    run that fails to simulate raises, which ends the search. The pass region is
    taken to have one edge inside the bracket.
    """
    if resolution < 1:
        raise SearchError(f"resolution {resolution} ps is below 1 ps")
    for launch, wanted in ((failing, False), (passing, True)):
        got = passes(launch)
        if got is not wanted:
            raise NoEdge(f"no edge between {passing} and {failing} ps: "
                         f"launch {launch} ps gave {got}, not {wanted}")
    while abs(failing - passing) > resolution:
        middle = (passing + failing) // 2
        got = passes(middle)
        if got is True:
            passing = middle
        elif got is False:
            failing = middle
        else:
            raise SearchError(f"launch {middle} ps gave {got}")
    return passing, failing


class Corner:
    """tb_ser84 at one corner; every launch is simulated once, in a folder of its own."""

    def __init__(self, name, bench_text, cells):
        self.name = name
        self.bench_text = bench_text
        self.cells = cells
        self.header = spice.model_header(name, CORNERS[name])
        self.lock = threading.Lock()
        self.runs = {}

    def figures(self, launch):
        with self.lock:
            future = self.runs.get(launch)
            owner = future is None
            if owner:
                future = self.runs[launch] = Future()
        if owner:
            try:
                future.set_result(self.simulate(launch))
            except BaseException as error:
                future.set_exception(error)
        return future.result()

    def simulate(self, launch):
        folder = spice.prepare(RUNS / self.name / f"{launch}ps", header=self.header,
                               cells=self.cells)
        (folder / "tb_ser84.log").unlink(missing_ok=True)
        spice.run(deck(self.bench_text, launch), folder, "tb_ser84")
        found = read_log(folder, launch)
        print(f"  {self.name} {launch} ps: {found['wrong_bits']:g} wrong bits", flush=True)
        return found

    def decoded(self, launch):
        return decodes(self.figures(launch))

    def settled(self, launch):
        return settles(self.figures(launch), CORNERS[self.name]["vdd"])

    def done(self):
        with self.lock:
            return [launch for launch, future in self.runs.items()
                    if future.done() and future.exception() is None]


def search(corner, side, resolution, decoding=True):
    """Settled and decoding edges of one side, each as the figures of its passing and failing run."""
    tap = round(corner.figures(NOMINAL)["tap_delay"] * 1e12)
    edge = tap if side == "earliest" else CK312_PS + tap
    passing, failing = (edge + offset for offset in NARROW[side])
    try:
        settled = bisect(corner.settled, passing, failing, resolution)
    except NoEdge:
        if corner.settled(failing):
            settled = bisect(corner.settled, failing, WIDE[side][1], resolution)
        else:
            settled = bisect(corner.settled, WIDE[side][0], passing, resolution)

    if not decoding:
        return {"settled": tuple(map(corner.figures, settled))}

    # the decoding edge lies at or beyond the settled one, so it starts from the runs made
    outward = -1 if side == "earliest" else 1
    runs = [launch for launch in corner.done() if (launch - NOMINAL) * outward >= 0]
    passing = max((launch for launch in runs if corner.decoded(launch)),
                  key=lambda launch: launch * outward)
    beyond = [launch for launch in runs
              if (launch - passing) * outward > 0 and not corner.decoded(launch)]
    failing = min(beyond, key=lambda launch: launch * outward) if beyond else WIDE[side][1]
    decoding = bisect(corner.decoded, passing, failing, resolution)
    return {"settled": tuple(map(corner.figures, settled)),
            "decodes": tuple(map(corner.figures, decoding))}


# REPORT

def ps(seconds):
    return f"{seconds * 1e12:.0f}"


def row(name, criterion, nominal, earliest, latest):
    """One corner's line: launches from the pin in ps, passing side first."""
    early_pass, early_fail = earliest
    late_pass, late_fail = latest
    hold = early_pass["launch_min"] - nominal["tap_delay"]
    setup = CK312_PS * 1e-12 + nominal["tap_delay"] - late_pass["launch_max"]
    droop = max(early_pass["hold_droop"], late_pass["hold_droop"])
    return (f"{name:13s} {criterion:8s}"
            f" {ps(early_pass['launch_min']):>5s} {'(' + ps(early_fail['launch_min']) + ')':>7s}"
            f" {ps(late_pass['launch_max']):>6s} {'(' + ps(late_fail['launch_max']) + ')':>7s}"
            f" {ps(hold):>5s} {ps(setup):>5s} {1e3 * droop:6.0f}"
            f" {ps(nominal['tap_delay']):>5s} {ps(nominal['feed_skew']):>4s}"
            f" {ps(nominal['capture_margin']):>6s} {1e3 * nominal['hold_droop']:6.1f}")


HEADING = ("                         earliest         latest      at tap B0      droop  tap feed   at 1 ns\n"
           "corner        edge       (fails)         (fails)    hold setup  at edge   B0   T1 margin droop\n"
           "                         ps from the pin             ps    ps       mV   ps   ps     ps    mV")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--resolution", type=int, default=10, help="ps between the last pass and fail")
    parser.add_argument("--settled-only", action="store_true",
                        help="search the settled edges alone, not the decoding ones beyond them")
    args = parser.parse_args(argv)
    names = args.corner or list(CORNERS)

    text = BENCH.read_text()
    cells = spice.cells_text()
    corners = {name: Corner(name, text, cells) for name in names}
    nominal, edges = {}, {}
    print(HEADING, flush=True)
    failed = 0
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        # each corner's nominal run goes ahead of the searches that share it
        for index, name in enumerate(names + [None]):
            if name is not None:
                nominal[name] = pool.submit(corners[name].figures, NOMINAL)
            if index > 0:
                before = names[index - 1]
                for side in ("earliest", "latest"):
                    edges[before, side] = pool.submit(search, corners[before], side, args.resolution,
                                                      not args.settled_only)

        for name in names:
            results = [nominal[name]] + [edges[name, side] for side in ("earliest", "latest")]
            errors = [future.exception() for future in results if future.exception() is not None]
            if errors:
                failed += 1
                print(f"{name:13s} failed: {errors[0]}", flush=True)
                continue
            figures, earliest, latest = (future.result() for future in results)
            for criterion in earliest:
                print(row(name, criterion, figures, earliest[criterion], latest[criterion]), flush=True)

    runs = sum(len(corner.runs) for corner in corners.values())
    print(f"{runs} runs, {spice.cpu_seconds():.0f} CPU s, {failed} of {len(names)} corners failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
