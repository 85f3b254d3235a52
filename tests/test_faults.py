import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))
# levels that stay schematic once the MSB segment is drawn
SCHEMATIC_LEVELS = {"spice/tx_slice.sp", "spice/tx_ser84.sp", "spice/tx_top.sp"}


def touched(patch):
    return re.findall(r"^\+\+\+ b/(\S+)$", patch.read_text(), re.M)


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_patch_says_it_is_a_test_bug_and_applies_cleanly(patch, tmp_path):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    files = touched(patch)
    assert files
    for name in files:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    git = shutil.which("git")
    assert git, "git is needed to apply the fault patches"
    done = subprocess.run([git, "apply", "--whitespace=nowarn", str(patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert any((tmp_path / name).read_text() != (ROOT / name).read_text() for name in files)


def test_model_row_fault_is_planted_above_the_drawn_segment():
    # a patch to a leaf of the drawn segment would no longer reach the lane's slices
    patch = ROOT / "tests" / "faults" / "trunk_section_kohm.patch"
    assert set(touched(patch)) <= SCHEMATIC_LEVELS


def drawn_cells():
    netlist = ROOT / "build" / "layout" / "tx_seg_t.spice"
    assert netlist.exists(), "make layout writes the drawn segment's schematic netlist"
    return {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.M | re.I)}


@pytest.mark.parametrize("name", ["trunk_section_kohm", "replica_zq_half"])
def test_circuit_faults_stay_off_the_drawn_segment(name):
    drawn = drawn_cells()
    assert "tx_seg_t" in drawn and "tx_pgen" in drawn
    for path in touched(ROOT / "tests" / "faults" / f"{name}.patch"):
        cells = {Path(path).stem.lower()}
        if path.endswith(".sp"):
            cells = {c.lower() for c in re.findall(r"^\.subckt\s+(\S+)", (ROOT / path).read_text(), re.M | re.I)}
        assert cells and not cells & drawn, f"{path} reaches the drawn segment"
