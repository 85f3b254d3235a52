"""tb_cmp at typical with the kit's mismatch models, one fixed seed a sample."""

import math
import sys
from pathlib import Path

import spice

SEEDS = (1, 2, 3, 4, 5)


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


def main(seeds=SEEDS):
    deck = (spice.ROOT / "benches" / "tb_cmp.sp").read_text()
    samples = {}
    for seed in seeds:
        folder = spice.ROOT / "build" / "runs" / f"tb_cmp-mismatch{seed}"
        spice.prepare(folder)
        (folder / "header.spice").write_text(mismatch_header(seed))
        figures = spice.run(deck, folder, "tb_cmp")
        for key, value in figures.items():
            print(f"seed{seed}_{key} = {value:.6g}")
            samples.setdefault(key, []).append(value)
    for key, values in samples.items():
        if key.startswith("offset_"):
            mean, sigma = spread(values)
            print(f"{key}_mean = {mean:.6g}")
            print(f"{key}_sigma = {sigma:.6g}")


if __name__ == "__main__":
    main([int(s) for s in sys.argv[1:]] or SEEDS)
