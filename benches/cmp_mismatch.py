"""tb_cmp at a locked corner with the kit's mismatch models, one fixed seed a sample."""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from scipy import optimize, stats

import spice

SEEDS = tuple(range(1, 31))
CORNERS = ("typ", "slow", "fast")
COMMON_MODES = (25, 50, 75)         # tb_cmp's levels, percent of vdd
CONFIDENCE = 0.95                   # one-sided, for the upper bound of a sigma
FLAG_SHARE = 0.001                  # good parts that a stuck limit may flag
LADDER_GROUPS = 4
STROBE_HIGH_PS = 3200               # tb_cmp's high, the logic's one-cycle strobe

SEED_LINE = re.compile(r"^seed(\d+)_([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def mismatch_header(seed, corner="typ"):
    """The locked corner's process, passives, temperature and supply, with the kit's mismatch
    sections for the core transistors and the resistors. The thick-oxide devices and the
    capacitors keep the plain sections, as at typical."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}, expected one of {CORNERS}")
    setting = spice.CORNERS[corner]
    models = spice.MODELS
    return "\n".join([
        f"* {corner} with mismatch, seed {seed}",
        f".lib {models}/cornerMOSlv.lib mos_{setting['process']}_mismatch",
        f".lib {models}/cornerMOShv.lib mos_{setting['process']}",
        f".lib {models}/cornerRES.lib res_{setting['res']}_mismatch",
        f".lib {models}/cornerCAP.lib cap_{setting['cap']}",
        f".temp {setting['temp']}",
        f".param vdd={setting['vdd']}",
        f".option seed={seed}",
        "",
    ])


def spread(values):
    """Mean and sample standard deviation; needs at least two samples."""
    values = [float(v) for v in values]
    if len(values) < 2 or any(math.isnan(v) for v in values):
        raise ValueError(f"need two or more numeric samples, got {values}")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return mean, sigma


def sigma_upper(sigma, count, confidence=CONFIDENCE):
    """Upper confidence bound of a normal sigma from a sample sigma of count samples (chi-squared)."""
    if not (isinstance(count, int) and count >= 2):
        raise ValueError(f"need two or more samples, got {count!r}")
    if not (0 < confidence < 1):
        raise ValueError(f"confidence must lie between 0 and 1, got {confidence!r}")
    sigma = float(sigma)
    if not (math.isfinite(sigma) and sigma >= 0):
        raise ValueError(f"sigma must be finite and not negative, got {sigma!r}")
    freedom = count - 1
    return sigma * math.sqrt(freedom / stats.chi2.ppf(1 - confidence, freedom))


def flag_offset(mean, sigma, share=FLAG_SHARE):
    """Size of offset that a normal of this mean and sigma exceeds, either sign, in `share` of draws."""
    mean, sigma = float(mean), float(sigma)
    if not (math.isfinite(mean) and math.isfinite(sigma) and sigma > 0):
        raise ValueError(f"need a finite mean and a positive sigma, got {mean!r} and {sigma!r}")
    if not (0 < share < 1):
        raise ValueError(f"share must lie between 0 and 1, got {share!r}")

    def excess(size):
        return stats.norm.sf((size - mean) / sigma) + stats.norm.cdf((-size - mean) / sigma) - share

    return optimize.brentq(excess, abs(mean), abs(mean) + 40 * sigma, xtol=1e-9 * sigma)


def with_own_offsets(figures):
    """The seed's figures and, at each common mode, the own offset: half the difference of the
    two orders' flip points. The orders' mean moves the code a loop chooses, but the band of
    codes where the orders disagree is twice the own offset long."""
    figures = dict(figures)
    for level in COMMON_MODES:
        straight = figures[f"offset_cm{level}_straight_mv"]
        swapped = figures[f"offset_cm{level}_swapped_mv"]
        figures[f"offset_cm{level}_own_mv"] = (straight - swapped) / 2
    return figures


def parse(text):
    """{seed: {figure: value}} from the seed lines of an earlier run's output."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        seed_line = SEED_LINE.match(line.strip())
        if seed_line:
            seed, key, value = int(seed_line[1]), seed_line[2], float(seed_line[3])
            if key in found.setdefault(seed, {}):
                raise ValueError(f"seed {seed} gives {key} twice")
            found[seed][key] = value
        elif not spice.FIGURE.match(line):
            raise ValueError(f"unparsed line: {line!r}")
    if not found:
        raise ValueError("no seed lines")
    return found


def summary(by_seed):
    """Lines of mean, sigma and its upper bound for every offset figure, and the offsets that
    each loop's stuck limit must pass."""
    keys = sorted({key for figures in by_seed.values() for key in figures if key.startswith("offset_")})
    lines, spreads = [], {}
    for key in keys:
        missing = [seed for seed, figures in by_seed.items() if key not in figures]
        if missing:
            raise ValueError(f"seeds {missing} give no {key}")
        values = [figures[key] for figures in by_seed.values()]
        mean, sigma = spread(values)
        upper = sigma_upper(sigma, len(values))
        spreads[key] = mean, upper
        lines += [f"{key}_mean = {mean:.6g}", f"{key}_sigma = {sigma:.6g}",
                  f"{key}_sigma_upper = {upper:.6g}"]

    # STUCK-LIMIT OFFSETS
    # The impedance loop decides at vdd/2 only. The level trim reads at the four ladder groups'
    # common modes, so each read gets a quarter of the share, at the largest of the three
    # measured bounds.
    own = {level: spreads.get(f"offset_cm{level}_own_mv") for level in COMMON_MODES}
    if None in own.values():
        raise ValueError("no own offset at every common mode")
    zcal = flag_offset(*own[50])
    ltrim = max(flag_offset(*own[level], share=FLAG_SHARE / LADDER_GROUPS) for level in COMMON_MODES)
    lines += [f"seeds = {len(by_seed)}", f"zcal_flag_offset_mv = {zcal:.6g}",
              f"ltrim_flag_offset_mv = {ltrim:.6g}"]

    # DECISION WITHIN THE STROBE
    decisions = {seed: figures.get("decision_max_ps") for seed, figures in by_seed.items()}
    missing = [seed for seed, value in decisions.items() if value is None]
    if missing:
        raise ValueError(f"seeds {missing} give no decision_max_ps")
    late = late_seeds(by_seed)
    lines += [f"decision_max_ps_worst = {max(decisions.values()):.6g}", f"late_seeds = {len(late)}"]
    return lines


def late_seeds(by_seed, limit=STROBE_HIGH_PS):
    """Seeds whose slowest decision at 1 mV does not end within the strobe's high time."""
    late = []
    for seed, figures in sorted(by_seed.items()):
        value = figures.get("decision_max_ps")
        if value is None or not math.isfinite(value) or not 0 < value <= limit:
            late.append(seed)
    return late


def run_folder(seed, corner):
    return spice.ROOT / "build" / "runs" / f"tb_cmp-mismatch-{corner}" / f"seed{seed}"


def run_seed(deck, seed, corner):
    folder = spice.prepare(run_folder(seed, corner), header=mismatch_header(seed, corner))
    return spice.run(deck, folder, "tb_cmp")


def main(seeds=SEEDS, workers=1, corner="typ"):
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}, expected one of {CORNERS}")
    deck = (spice.ROOT / "benches" / "tb_cmp.sp").read_text()
    seeds = list(seeds)
    if len(set(seeds)) != len(seeds):
        raise ValueError(f"a seed is given twice in {seeds}")

    # Each seed runs in its own folder, one ngspice thread a run.
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {seed: pool.submit(run_seed, deck, seed, corner) for seed in seeds}
    failed = []
    by_seed = {}
    for seed in seeds:
        try:
            by_seed[seed] = with_own_offsets(futures[seed].result())
        except spice.SimulationError as error:
            failed.append(seed)
            print(error, file=sys.stderr)
            continue
        for key, value in by_seed[seed].items():
            print(f"seed{seed}_{key} = {value:.6g}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")

    # A failed seed has no figures for the spread. A failed or late seed fails the run.
    if len(by_seed) >= 2:
        print("\n".join(summary(by_seed)))
    late = late_seeds(by_seed)
    if failed or late:
        raise spice.SimulationError(f"seeds {failed} gave no figures, seeds {late} decided after the strobe")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("seeds", nargs="*", type=int, default=list(SEEDS))
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--corner", choices=CORNERS, default="typ")
    parser.add_argument("--summary", type=Path, help="summarize the output of an earlier run, without runs")
    arguments = parser.parse_args()
    if arguments.workers < 1:
        parser.error("--workers must be 1 or more")
    if arguments.summary:
        by_seed = {seed: with_own_offsets(figures)
                   for seed, figures in parse(arguments.summary.read_text()).items()}
        print("\n".join(summary(by_seed)))
    else:
        main(arguments.seeds, arguments.workers, arguments.corner)
