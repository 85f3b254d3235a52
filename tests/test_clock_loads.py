import re
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PHASES = ["ck0", "ck90", "ck180", "ck270"]


def subckt(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, flags=re.M | re.S)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    return match.group(0)


def phase_wire(body):
    """Clock wire on each phase in fF, a capacitor between two phases counted on both."""
    total = defaultdict(float)
    for line in body.splitlines():
        words = line.split()
        if len(words) < 5 or words[3] != "cparasitic":
            continue
        value = re.fullmatch(r"C=([0-9.]+)f", words[4])
        if not value:
            raise ValueError(f"unread capacitor: {line}")
        for node in words[1:3]:
            if node in PHASES:
                total[node] += float(value.group(1))
    return dict(total)


def test_phase_wire_counts_coupling_on_both_phases():
    body = "XA ck0 vss cparasitic C=10f\nXB ck0 ck90 cparasitic C=4f\nXC p0 vss cparasitic C=7f\n"
    assert phase_wire(body) == {"ck0": 14.0, "ck90": 4.0}


def test_phase_wire_refuses_an_unread_value():
    with pytest.raises(ValueError):
        phase_wire("XA ck0 vss cparasitic C=1p\n")


def test_bench_slice_carries_both_4to1_stages_of_wire():
    stage = phase_wire(subckt((ROOT / "spice" / "tx_mux41.sp").read_text(), "tx_mux41"))
    slice_load = phase_wire(subckt((ROOT / "benches" / "clock_tree.sp").read_text(),
                                   "slice_clock_load"))
    for phase in PHASES:
        assert slice_load[phase] == pytest.approx(2 * stage[phase], abs=1.0)


def test_4to1_stage_carries_the_drawn_clock_wire():
    # tx_seg_t's extraction: 116, 120, 118 and 103 fF a phase over its two 4:1 stages
    stage = phase_wire(subckt((ROOT / "spice" / "tx_mux41.sp").read_text(), "tx_mux41"))
    for phase, drawn in zip(PHASES, [116.2, 119.6, 118.3, 102.6]):
        assert stage[phase] == pytest.approx(drawn / 2, abs=1.5)
