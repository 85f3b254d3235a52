import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
LATCH_CELLS = "t:$*latch* t:$_DLATCH* t:$sr t:$_SR_*"


def synthesise(sources, top, tmp_path):
    """Cells of each latch kind after a generic synthesis, from Yosys's own count."""
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not installed")
    script = (f"read_slang {' '.join(map(str, sources))} --top {top}; synth -top {top}; "
              f"select -count {LATCH_CELLS}")
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM", "xterm"))
    done = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, env=env,
                          cwd=tmp_path, timeout=900)
    if done.returncode:
        raise RuntimeError(f"yosys failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    found = re.findall(r"(\d+) objects\.", done.stdout)
    if not found:
        raise RuntimeError("yosys printed no count of latch cells")
    return int(found[-1])


def test_tx_logic_has_no_latch(tmp_path):
    assert synthesise(RTL, "tx_logic", tmp_path) == 0


def test_an_enable_latch_is_found(tmp_path):
    assert synthesise([ROOT / "tests" / "cases" / "latch_example.sv"], "latch_example", tmp_path) > 0


def test_missing_source_fails(tmp_path):
    with pytest.raises(RuntimeError):
        synthesise([tmp_path / "absent.sv"], "absent", tmp_path)
