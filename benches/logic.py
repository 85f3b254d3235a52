#!/usr/bin/env python3
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run(part, build_dir, log):
    with open(log, "w") as out:
        done = subprocess.run([sys.executable, str(ROOT / "tb" / "run.py"), part, "--build", str(build_dir)],
                              cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
    return done.returncode


def reset_figure(text):
    """The one reset_unknown_bits line of the reset test's output."""
    found = re.findall(r"^reset_unknown_bits = (\d+)$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"expected one reset_unknown_bits line, found {len(found)}")
    return int(found[0])


def main():
    build_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve() / "logic"
    build_dir.mkdir(parents=True, exist_ok=True)
    results = build_dir / "results.json"
    results.unlink(missing_ok=True)

    # COCOTB BENCH
    failed = run("bench", build_dir, build_dir / "bench.log")
    if failed or not results.exists():
        print(f"logic bench did not finish (exit {failed}); see {build_dir / 'bench.log'}", file=sys.stderr)
        return 1
    bench = json.loads(results.read_text())
    for name, checks, failures in bench["cases"]:
        print(f"case {name:20s} checks {checks:5d} failures {failures}")
    for miss in bench["missed"]:
        print(f"missed: {miss}")

    # RESET TEST
    log = build_dir / "reset.log"
    failed = run("reset", build_dir, log)
    try:
        unknown = reset_figure(log.read_text())
    except ValueError as error:
        print(f"reset test: {error}; see {log}", file=sys.stderr)
        return 1
    if failed:
        print(f"reset test exited {failed}; see {log}", file=sys.stderr)
        return 1

    print(f"failures = {bench['failures']}")
    print(f"checks = {bench['checks']}")
    print(f"unfit_flagged = {bench['unfit_flagged']}")
    print(f"reset_unknown_bits = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
