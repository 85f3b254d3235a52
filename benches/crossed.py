"""Block benches at the crossings that the specification's ranges allow."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = spice.ROOT
RUNS = ROOT / "build" / "runs"

# CROSSINGS
# Slow and cold, fast and hot at low supply, and the passives against the transistors.
CROSSINGS = {
    "slow_cold": dict(process="ss", vdd=1.14, temp=-40, res="wcs", cap="wcs"),
    "fast_hot_low": dict(process="ff", vdd=1.14, temp=125, res="bcs", cap="bcs"),
    "ss_bcs": dict(process="ss", vdd=1.14, temp=125, res="bcs", cap="bcs"),
    "ff_wcs": dict(process="ff", vdd=1.26, temp=-40, res="wcs", cap="wcs"),
}

# SKEWED PROCESS CORNERS
# NMOS against PMOS at both supplies and both temperatures. The passives stay typical,
# because the kit skews them apart from the transistors and the crossings above already
# move them. Not run by default, so make crossed-corners keeps its four crossings.
SKEWED = {
    f"{process}_{supply}_{heat}": dict(process=process, vdd=vdd, temp=temp, res="typ", cap="typ")
    for process in ("sf", "fs")
    for supply, vdd in (("low", 1.14), ("high", 1.26))
    for heat, temp in (("cold", -40), ("hot", 125))
}
SETTINGS = {**spice.CORNERS, **CROSSINGS, **SKEWED}

# KEY FIGURES OF EACH BENCH
FIGURES = {
    "tb_clkbuf": ["window_error", "trunk_skew", "delay_mismatch"],
    "tb_cmp": ["decision_max_ps", "held_min_fraction"] + [f"offset_cm{level}_{order}_mv" for level in (25, 50, 75)
                                                          for order in ("straight", "swapped")],
    "tb_calmux": ["ron_max_ohm", "settle_sampler_max_ns", "step_residue_max_uv", "leak_error_max_taps",
                  "kick_pad_uv"],
    "tb_driver": ["swing_vppd", "rlm_untrimmed", "slice_skew_rise_ps", "slice_skew_fall_ps"],
    "tb_ladder": ["tap_err_high_lsb", "tap_err_low_lsb", "decode_misses", "decode_mid_err_max_mv",
                  "settle_max_ns"],
    "tb_leg": ["zpu_cal", "zpd_cal", "code_spare_after_offset"],
    "tb_mux41": ["wrong_bits", "edge_spread", "glitch_pct", "dcd"],
    "tb_pgen": ["pd_width", "pd_tfall", "nopd_tfall"],
    "tb_replica": ["zq_code", "rpu_code", "replica_error_down_pct", "replica_error_up_pct"],
    "tb_ser84": ["wrong_bits_1000ps", "capture_margin_1000ps", "hold_droop_1000ps"],
}

ERROR = re.compile(spice.FAILURE.pattern + r"|(?<![\w.])[-+]?nan(?![\w.])", re.M | re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(?:\s|$)")
RAMP = "pwl(0 0 200p {vdd})"


def ramped(deck):
    """The deck without rshunt, its supplies ramped from zero and no operating point."""
    deck = re.sub(r"^\.options rshunt=\S+\n", "", deck, flags=re.M | re.I)
    deck = re.sub(r"^(v\w+ \w+ 0) \{vdd\}$", rf"\1 {RAMP}", deck, flags=re.M | re.I)
    deck = re.sub(r"^(tran .+)$", r"\1 uic", deck, flags=re.M)
    return deck.replace("v(vdd)[0]", "vecmax(v(vdd))")


def outcome(log):
    """Figures that a log printed, or None and the first line that shows a failure."""
    found = ERROR.search(log)
    if found:
        start = log.rfind("\n", 0, found.start()) + 1
        end = log.find("\n", found.end())
        return None, log[start:end if end >= 0 else len(log)].strip()
    figures = {}
    for line in log.splitlines():
        m = FIGURE.match(line)
        if not m:
            continue
        try:
            figures[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            continue
    if not figures:
        return None, "no figure printed"
    return figures, None


def key_figures(bench, figures):
    """The bench's key figures, or None and the first one missing."""
    wanted = FIGURES.get(bench)
    if wanted is None:
        return None, f"no key figures listed for {bench}"
    for name in wanted:
        if name not in figures:
            return None, f"no {name}"
    return {name: figures[name] for name in wanted}, None


def at_codes(deck, zpu, zpd):
    """tb_driver at given trim codes in place of those it picks from the supply."""
    for side, code in (("zpu", zpu), ("zpd", zpd)):
        deck, count = re.subn(rf"^\.param {side}_code = .*$", f".param {side}_code = {code:d}",
                              deck, flags=re.M)
        if count != 1:
            raise ValueError(f"no single .param {side}_code line in the deck")
    return deck


def run(bench, crossing, ramp=False):
    """One bench at one crossing in its own folder; returns (figures, first error line)."""
    name = f"{bench}_ramped" if ramp else bench
    deck = ROOT / "benches" / f"{bench}.sp"
    text = deck.read_text()
    if bench == "tb_driver":
        # the driver runs at the crossing's own calibrated codes, from tb_leg's last run there
        codes, error = read("tb_leg", crossing)
        if error is not None:
            return None, f"no tb_leg codes at {crossing}: {error}"
        text = at_codes(text, int(codes["zpu_cal"]), int(codes["zpd_cal"]))
    if ramp:
        text = ramped(text)
    if ramp or bench == "tb_driver":
        # the deck keeps its own name, which names the run folder and the log
        deck = RUNS / "decks" / crossing / f"{name}.sp"
        deck.parent.mkdir(parents=True, exist_ok=True)
        deck.write_text(text)

    folder = RUNS / f"{name}-{crossing}"
    folder.mkdir(parents=True, exist_ok=True)
    corner = SETTINGS[crossing]
    header_path = folder / "crossing.spice"
    header_path.write_text(spice.model_header(crossing, corner))
    log_path = folder / f"{name}.log"
    log_path.unlink(missing_ok=True)

    env = dict(os.environ, SIGNOFF_HEADER=str(header_path), SIGNOFF_CORNER=crossing,
               SIGNOFF_VDD=str(corner["vdd"]), SIGNOFF_TEMP=str(corner["temp"]),
               OMP_NUM_THREADS="1")
    env.pop("SIGNOFF_NETLIST", None)
    proc = subprocess.run([sys.executable, str(ROOT / "benches" / "spice.py"), str(deck),
                           crossing], cwd=ROOT, env=env, capture_output=True, text=True)

    if not log_path.exists():
        lines = proc.stderr.strip().splitlines()
        return None, lines[-1] if lines else "no log"
    figures, error = read(bench, crossing, ramp)
    if error is None and proc.returncode != 0:
        lines = proc.stderr.strip().splitlines()
        return None, lines[-1] if lines else f"exit {proc.returncode}"
    return figures, error


def read(bench, crossing, ramp=False):
    """Key figures from the log of an earlier run."""
    name = f"{bench}_ramped" if ramp else bench
    log_path = RUNS / f"{name}-{crossing}" / f"{name}.log"
    if not log_path.exists():
        return None, "no log"
    figures, error = outcome(log_path.read_text(errors="replace"))
    if error is not None:
        return None, error
    return key_figures(bench, figures)


def cell(figures, error):
    if error is not None:
        return f"failed: {error}"
    return ", ".join(f"{name} {value:.4g}" for name, value in figures.items())


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", action="append", help="tb_X, repeatable; default every tb_*.sp")
    parser.add_argument("--crossing", action="append", choices=list(SETTINGS))
    parser.add_argument("--skewed", action="store_true", help="the eight skewed process corners")
    parser.add_argument("--ramped", action="store_true",
                        help="supplies ramped from zero, no operating point and no rshunt")
    parser.add_argument("--report", action="store_true",
                        help="read the logs of the last runs and simulate nothing")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    benches = args.bench or sorted(path.stem for path in (ROOT / "benches").glob("tb_*.sp"))
    crossings = args.crossing or list(SKEWED if args.skewed else CROSSINGS)

    # tb_driver takes its codes from tb_leg, so it runs after the others
    benches = sorted(benches, key=lambda bench: bench == "tb_driver")
    jobs = [(bench, crossing) for bench in benches for crossing in crossings]
    task = read if args.report else run
    results = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        first = [job for job in jobs if job[0] != "tb_driver"]
        results.update(zip(first, pool.map(lambda job: task(*job, ramp=args.ramped), first)))
        last = [job for job in jobs if job[0] == "tb_driver"]
        results.update(zip(last, pool.map(lambda job: task(*job, ramp=args.ramped), last)))
    results = [results[job] for job in jobs]

    failed = 0
    for bench in benches:
        print(f"{bench}_ramped" if args.ramped else bench)
        for (name, crossing), (figures, error) in zip(jobs, results):
            if name == bench:
                print(f"  {crossing:14s} {cell(figures, error)}")
                failed += error is not None
    print(f"{failed} of {len(jobs)} runs failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
