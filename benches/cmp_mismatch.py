"""tb_cmp at typical with the kit's mismatch models, one fixed seed a sample."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor

from scipy import stats

import spice

SEEDS = tuple(range(1, 31))
CONFIDENCE = 0.95                   # one-sided, for the upper bound of a sigma


def mismatch_header(seed):
    models = spice.MODELS
    return "\n".join([
        f"* typ with mismatch, seed {seed}",
        f".lib {models}/cornerMOSlv.lib mos_tt_mismatch",
        f".lib {models}/cornerMOShv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ_mismatch",
        f".lib {models}/cornerCAP.lib cap_typ",
        ".temp 25",
        ".param vdd=1.2",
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


def run_seed(deck, seed):
    folder = spice.ROOT / "build" / "runs" / f"tb_cmp-mismatch{seed}"
    spice.prepare(folder)
    (folder / "header.spice").write_text(mismatch_header(seed))
    return spice.run(deck, folder, "tb_cmp")


def main(seeds=SEEDS, workers=1):
    deck = (spice.ROOT / "benches" / "tb_cmp.sp").read_text()
    seeds = list(seeds)
    if len(set(seeds)) != len(seeds):
        raise ValueError(f"a seed is given twice in {seeds}")

    # Each seed runs in its own folder, one ngspice thread a run.
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {seed: pool.submit(run_seed, deck, seed) for seed in seeds}
    failed = []
    samples = {}
    for seed in seeds:
        try:
            figures = futures[seed].result()
        except spice.SimulationError as error:
            failed.append(seed)
            print(error, file=sys.stderr)
            continue
        for key, value in figures.items():
            print(f"seed{seed}_{key} = {value:.6g}")
            samples.setdefault(key, []).append(value)
    print(f"cpu_s = {spice.cpu_seconds():.0f}")
    if failed:
        raise spice.SimulationError(f"seeds {failed} gave no figures")

    for key, values in samples.items():
        if key.startswith("offset_"):
            mean, sigma = spread(values)
            print(f"{key}_mean = {mean:.6g}")
            print(f"{key}_sigma = {sigma:.6g}")
            print(f"{key}_sigma_upper = {sigma_upper(sigma, len(values)):.6g}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("seeds", nargs="*", type=int, default=list(SEEDS))
    parser.add_argument("--workers", type=int, default=1)
    arguments = parser.parse_args()
    if arguments.workers < 1:
        parser.error("--workers must be 1 or more")
    main(arguments.seeds, arguments.workers)
