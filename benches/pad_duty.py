"""The bit's duty cycle at the pad and at the 4:1 stage, at every corner, crossing and skew."""

import argparse
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import crossed  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
CORNERS = list(spice.CORNERS) + list(crossed.CROSSINGS) + list(crossed.SKEWED)

# TABLE
# (heading, bench, figure, scale)
COLUMNS = [
    ("p", "padpd", "pd_p_dcd_ps", 1),
    ("n", "padpd", "pd_n_dcd_ps", 1),
    ("diff", "padpd", "pd_diff_dcd_ps", 1),
    ("spread", "padpd", "pd_diff_edge_spread_ps", 1),
    ("se_spread", "padpd", "pd_edge_spread_ps", 1),
    ("cm_mv", "padpd", "pd_common_mode_pp_mv", 1),
    ("p_nopd", "padpd", "nopd_p_dcd_ps", 1),
    ("n_nopd", "padpd", "nopd_n_dcd_ps", 1),
    ("diff_nopd", "padpd", "nopd_diff_dcd_ps", 1),
    ("spread_nopd", "padpd", "nopd_diff_edge_spread_ps", 1),
    ("mux_dcd", "tb_mux41", "dcd", 1e12),
    ("mux_spread", "tb_mux41", "edge_spread", 1e12),
    ("wrong", "tb_mux41", "wrong_bits", 1),
]
BENCHES = ("padpd", "tb_mux41")


def timed(command):
    """Exit code, output, error and CPU seconds of a command and the children it waited for."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    env.pop("SIGNOFF_HEADER", None)
    env.pop("SIGNOFF_NETLIST", None)
    with tempfile.TemporaryFile() as out, tempfile.TemporaryFile() as err:
        proc = subprocess.Popen(command, cwd=ROOT, env=env, stdout=out, stderr=err)
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        return (proc.returncode, out.read().decode(errors="replace"),
                err.read().decode(errors="replace"), usage.ru_utime + usage.ru_stime)


def wanted(bench):
    return [figure for _, name, figure, _ in COLUMNS if name == bench]


def judged(bench, code, output, error):
    """The bench's figures for the table, or None and the reason the run failed."""
    if code != 0:
        lines = error.strip().splitlines()
        return None, lines[-1] if lines else f"exit {code}"
    if bench == "padpd":
        figures, reason = crossed.outcome(output)
    else:
        figures, reason = output, None
    if reason is not None:
        return None, reason
    for name in wanted(bench):
        if name not in figures:
            return None, f"no {name}"
    return {name: figures[name] for name in wanted(bench)}, None


def run(bench, corner):
    """One bench at one corner in its own run folder: (figures, reason, CPU seconds)."""
    if bench == "padpd":
        code, output, error, cpu = timed([sys.executable, str(ROOT / "benches" / "padpd.py"), corner])
        folder = ROOT / "build" / "runs" / f"padpd-{corner}"
        if folder.is_dir():
            (folder / "figures.txt").write_text(output)
        figures, reason = judged(bench, code, output, error)
        return figures, reason, cpu
    code, output, error, cpu = timed([sys.executable, str(ROOT / "benches" / "crossed.py"),
                                      "--bench", bench, "--crossing", corner, "--jobs", "1"])
    if code == 0:
        found, reason = crossed.read(bench, corner)
        if reason is not None:
            return None, reason, cpu
        output = found
    figures, reason = judged(bench, code, output, error)
    return figures, reason, cpu


def table(results, corners):
    """One line a corner, in ps unless named; a failed run shows its reason. Returns lines, failures."""
    headings = ["corner"] + [heading for heading, *_ in COLUMNS] + ["cpu_pad_s", "cpu_mux_s"]
    lines = [" ".join(f"{h:>11s}" if i else f"{h:14s}" for i, h in enumerate(headings))]
    failures = []
    for corner in corners:
        cells = [f"{corner:14s}"]
        for _, bench, figure, scale in COLUMNS:
            figures, reason, _ = results[(bench, corner)]
            cells.append(f"{'failed':>11s}" if figures is None else f"{scale * figures[figure]:11.2f}")
        for bench in BENCHES:
            cells.append(f"{results[(bench, corner)][2]:11.1f}")
        lines.append(" ".join(cells))
        for bench in BENCHES:
            figures, reason, _ = results[(bench, corner)]
            if figures is None:
                failures.append(f"{bench} at {corner}: {reason}")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--corner", action="append", choices=CORNERS)
    args = parser.parse_args(argv)
    corners = args.corner or CORNERS

    jobs = [(bench, corner) for corner in corners for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        results = dict(zip(jobs, pool.map(lambda job: run(*job), jobs)))

    lines, failures = table(results, corners)
    print("\n".join(lines))
    for failure in failures:
        print(f"failed: {failure}")
    cpu = sum(result[2] for result in results.values())
    print(f"{len(failures)} of {len(jobs)} runs failed, {cpu:.0f} CPU s")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
