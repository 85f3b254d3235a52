import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import padpd  # noqa: E402

UI = padpd.UI
T0 = padpd.FIRST_SLOT
DELAY = 330e-12
RAMP = 30e-12
LOW, HIGH = 0.3, 0.9
SLOTS = np.array([0, 0, 0, 0, 1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 1, 0])


def changes(slots):
    return [n for n in range(1, len(slots)) if slots[n] != slots[n - 1]]


def wave(slots, offsets=None, low=LOW, high=HIGH, step=1e-12):
    """Linear ramps centred at T0 + n UI + DELAY + offsets[n] for every change into slot n."""
    offsets = offsets or {}
    t = np.arange(0, T0 + (len(slots) + 2) * UI, step)
    v = np.full_like(t, low if slots[0] == 0 else high)
    for n in changes(slots):
        centre = T0 + n * UI + DELAY + offsets.get(n, 0.0)
        ramp = np.clip((t - centre) / RAMP + 0.5, 0, 1)
        v = v + (high - low) * (ramp if slots[n] else -ramp)
    return t, v


def known_offsets(rise_steps, fall_steps):
    offsets, rises, falls = {}, iter(rise_steps), iter(fall_steps)
    for n in changes(SLOTS):
        offsets[n] = next(rises) if SLOTS[n] else next(falls)
    return offsets


PS = 1e-12
RISES = [0, 2 * PS, 1 * PS, 0.5 * PS, 1.5 * PS]
FALLS = [5 * PS, 8 * PS, 6 * PS, 5 * PS, 7 * PS]


def test_known_edges_and_eye():
    t, v = wave(SLOTS, known_offsets(RISES, FALLS))
    figures = padpd.pad_figures(t, v, SLOTS)
    assert figures["delay"] == pytest.approx(DELAY + np.mean(RISES + FALLS), abs=0.05 * PS)
    assert figures["edge_spread"] == pytest.approx(8 * PS, abs=0.05 * PS)
    assert figures["rise_spread"] == pytest.approx(2 * PS, abs=0.05 * PS)
    assert figures["fall_spread"] == pytest.approx(3 * PS, abs=0.05 * PS)
    assert figures["ddj"] == pytest.approx(3 * PS, abs=0.05 * PS)
    assert figures["dcd"] == pytest.approx(np.mean(FALLS) - np.mean(RISES), abs=0.05 * PS)
    assert figures["eye_width"] == pytest.approx(UI - 8 * PS, abs=0.05 * PS)
    assert figures["eye_height"] == pytest.approx(HIGH - LOW, abs=1e-6)
    assert figures["swing"] == pytest.approx(HIGH - LOW, abs=1e-6)
    assert figures["run_dip"] == pytest.approx(0.0, abs=1e-6)


def test_early_falls_give_negative_distortion_and_rise_jitter_counts():
    t, v = wave(SLOTS, known_offsets([0, 6 * PS, 1 * PS, 4 * PS, 2 * PS], [-5 * PS, -4 * PS, -5 * PS, -4 * PS, -5 * PS]))
    figures = padpd.pad_figures(t, v, SLOTS)
    assert figures["dcd"] < -7 * PS
    assert figures["rise_spread"] == pytest.approx(6 * PS, abs=0.05 * PS)
    assert figures["ddj"] == pytest.approx(6 * PS, abs=0.05 * PS)
    assert figures["edge_spread"] == pytest.approx(11 * PS, abs=0.05 * PS)


def test_swapped_pattern_fails():
    t, v = wave(SLOTS)
    with pytest.raises(ValueError):
        padpd.pad_figures(t, v, 1 - SLOTS)


def test_pattern_one_slot_late_in_the_middle_fails():
    late = SLOTS.copy()
    late[6:8] = [0, 1]
    t, v = wave(SLOTS)
    with pytest.raises(ValueError):
        padpd.pad_figures(t, v, late)


def test_glitch_in_a_run_fails_and_a_dip_is_measured():
    t, v = wave(SLOTS)
    boundary = T0 + 7 * UI + DELAY
    shallow = v - 0.05 * (np.abs(t - boundary) < 10 * PS)
    assert padpd.pad_figures(t, shallow, SLOTS)["run_dip"] == pytest.approx(0.05, abs=1e-6)
    deep = v - 0.4 * (np.abs(t - boundary) < 10 * PS)
    with pytest.raises(ValueError):
        padpd.pad_figures(t, deep, SLOTS)


@pytest.mark.parametrize("damage", ["nan", "short", "empty", "backwards", "flat"])
def test_missing_or_garbled_waveform_fails(damage):
    t, v = wave(SLOTS)
    if damage == "nan":
        v[5000] = np.nan
    elif damage == "short":
        t, v = t[: len(t) // 2], v[: len(v) // 2]
    elif damage == "empty":
        t, v = t[:0], v[:0]
    elif damage == "backwards":
        t = t[::-1].copy()
    elif damage == "flat":
        v = np.full_like(v, LOW)
    with pytest.raises(ValueError):
        padpd.pad_figures(t, v, SLOTS)


BITS = SLOTS[padpd.PREAMBLE:]
DATA = T0 + padpd.PREAMBLE * UI


def side_offsets(slots, rise, fall):
    """Every rising edge of a side late by rise and every falling one by fall."""
    return {n: rise if slots[n] else fall for n in changes(slots)}


def pair(p_fall, n_fall, p_rise=0.0, n_rise=0.0):
    """padp with the bits and padn with their complement, both low outside them."""
    slots_p, slots_n = padpd.side_bits(BITS, "p"), padpd.side_bits(BITS, "n")
    t, vp = wave(slots_p, side_offsets(slots_p, p_rise, p_fall))
    _, vn = wave(slots_n, side_offsets(slots_n, n_rise, n_fall))
    return t, vp, vn


def test_differential_edges_sit_midway_between_the_sides():
    # differential rise: padp rises at 0, padn falls 2 ps late; fall: padp 8 ps late, padn at 0
    t, vp, vn = pair(8 * PS, 2 * PS)
    figures = padpd.differential_figures(t, vp, vn, BITS)
    assert figures["dcd"] == pytest.approx(3 * PS, abs=0.05 * PS)
    assert figures["delay"] == pytest.approx(DELAY + 2.5 * PS, abs=0.5 * PS)
    assert figures["edge_spread"] == pytest.approx(3 * PS, abs=0.05 * PS)
    assert figures["rise_spread"] == pytest.approx(0, abs=0.05 * PS)
    # common mode rises while padp falls late: half the swing times 8 of the 30 ps ramp
    assert figures["common_mode_pp"] == pytest.approx(0.5 * (HIGH - LOW) * 8 / 30, abs=1e-3)
    single = padpd.pad_figures(t, vp, padpd.side_bits(BITS, "p"))
    assert single["dcd"] == pytest.approx(8 * PS, abs=0.05 * PS)


def test_differential_sign_follows_padp_less_padn():
    t, vp, vn = pair(2 * PS, 8 * PS)
    assert padpd.differential_figures(t, vp, vn, BITS)["dcd"] == pytest.approx(-3 * PS, abs=0.05 * PS)
    with pytest.raises(ValueError):
        padpd.differential_figures(t, vn, vp, BITS)


def test_equal_errors_cancel_in_the_difference_but_not_the_common_mode():
    t, vp, vn = pair(-6 * PS, -6 * PS)
    figures = padpd.differential_figures(t, vp, vn, BITS)
    assert figures["dcd"] == pytest.approx(0, abs=0.05 * PS)
    assert figures["delay"] == pytest.approx(DELAY - 3 * PS, abs=0.05 * PS)
    assert figures["common_mode_pp"] == pytest.approx(0.5 * (HIGH - LOW) * 6 / 30, abs=1e-3)


def test_differential_rises_late_against_falls():
    t, vp, vn = pair(0, 0, p_rise=4 * PS, n_rise=10 * PS)
    figures = padpd.differential_figures(t, vp, vn, BITS)
    # rise midway between 4 and 0 ps, fall midway between 0 and 10 ps
    assert figures["dcd"] == pytest.approx(3 * PS, abs=0.05 * PS)


@pytest.mark.parametrize("damage", ["nan", "short", "flat", "lengths", "glitch"])
def test_garbled_pair_fails(damage):
    t, vp, vn = pair(4 * PS, 4 * PS)
    if damage == "nan":
        vn[7000] = np.nan
    elif damage == "short":
        t, vp, vn = t[: len(t) // 2], vp[: len(vp) // 2], vn[: len(vn) // 2]
    elif damage == "flat":
        vn = np.full_like(vn, LOW)
    elif damage == "lengths":
        vn = vn[:-10]
    elif damage == "glitch":
        # padp dips below padn between two ones, short of padn's high level
        centre = DATA + 3 * UI + DELAY
        vp = vp - 0.7 * (np.abs(t - centre) < 10 * PS)
    with pytest.raises(ValueError):
        padpd.differential_figures(t, vp, vn, BITS)


def pulse_lines(bits, gaps):
    """Four pulse lines; the pulse of slot n opens gaps[n] after the one before it closes."""
    t = np.arange(0, T0 + (len(bits) + 2) * UI, 1e-12)
    lines = [np.zeros_like(t) for _ in range(padpd.LANES)]
    for n, bit in enumerate(bits):
        if bit:
            opens = T0 + n * UI + DELAY + gaps.get(n, 0.0)
            closes = T0 + (n + 1) * UI + DELAY
            rise = np.clip((t - opens) / RAMP + 0.5, 0, 1)
            fall = np.clip((t - closes) / RAMP + 0.5, 0, 1)
            lines[n % padpd.LANES] += 1.2 * (rise - fall)
    return t, lines


def test_handover_gaps_known_and_in_both_signs():
    runs = [n for n in range(1, len(SLOTS)) if SLOTS[n] and SLOTS[n - 1]]
    gaps = dict(zip(runs, [4 * PS, -3 * PS, 1 * PS, 0.0]))
    t, lines = pulse_lines(SLOTS, gaps)
    found = padpd.handover_gaps(t, lines, SLOTS, 0.6)
    assert found == pytest.approx([gaps[n] for n in runs], abs=0.05 * PS)


def test_handover_gaps_fail_on_a_missing_pulse_or_line():
    t, lines = pulse_lines(SLOTS, {})
    lines[2] = np.zeros_like(t)
    with pytest.raises(ValueError):
        padpd.handover_gaps(t, lines, SLOTS, 0.6)
    with pytest.raises(ValueError):
        padpd.handover_gaps(t, lines[:3], SLOTS, 0.6)


def test_worst_side_in_both_orders():
    wide = {"ddj": 5.0, "edge_spread": 6.0, "eye_height": 0.5, "gap_min": -1.0, "gap_max": 4.0,
            "delay": 1.0}
    narrow = {"ddj": 2.0, "edge_spread": 9.0, "eye_height": 0.4, "gap_min": 2.0, "gap_max": 3.0,
              "delay": 2.0}
    for order in ([wide, narrow], [narrow, wide]):
        result = padpd.worst(order)
        assert result == {"ddj": 5.0, "edge_spread": 9.0, "eye_height": 0.4, "gap_min": -1.0,
                          "gap_max": 4.0}


CELLS = """.subckt tx_other a b
XMMdis a ckn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt tx_pgen d cka ckb out vdd vss
XMM3 out ckn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMMdis a ckn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
"""


def test_variant_grounds_only_the_pulldown_gate():
    mux = (padpd.spice.ROOT / "spice" / "tx_mux41.sp").read_text()
    text = padpd.without_pulldown(CELLS, mux)
    assert ".subckt tx_pgen_nopd d cka ckb out vdd vss" in text
    assert "XMMdis a vss vss vss sg13_lv_nmos w=1u" in text
    assert "XMM3 out ckn vss vss" in text and "tx_other" not in text
    assert text.count("tx_pgen_nopd") == 5 and ".subckt tx_mux41_nopd " in text


def test_variant_fails_without_a_pulldown():
    mux = (padpd.spice.ROOT / "spice" / "tx_mux41.sp").read_text()
    with pytest.raises(padpd.spice.SimulationError):
        padpd.without_pulldown(CELLS.replace("XMMdis a ckn", "XMMdis a x"), mux)
    with pytest.raises(padpd.spice.SimulationError):
        padpd.without_pulldown(CELLS.replace("tx_pgen", "tx_pulse"), mux)


def test_data_changes_before_its_window():
    bits = np.array([0, 0, 0, 0, 1, 0, 0, 0, 1])
    text = padpd.lane_pwl(bits, 0, 1.2)
    values = [float(x) for x in text[4:-1].split()]
    times = values[0::2]
    centre = T0 + 4 * UI - padpd.DATA_LEAD
    assert times[1:3] == pytest.approx([centre - 20e-12, centre + 20e-12])
    assert len(times) == 3


def test_segment_bits_are_t0_of_prbs7_symbols():
    bits = padpd.segment_bits(8)
    levels = padpd.ffe.gray_symbols(padpd.ffe.prbs7(16))
    assert list(bits) == [int(level >= 1) for level in levels]
    sides = padpd.side_bits(bits, "n")
    assert list(sides[:padpd.PREAMBLE]) == [0] * padpd.PREAMBLE
    assert list(sides[padpd.PREAMBLE:-padpd.POSTAMBLE]) == [1 - b for b in bits]
    assert list(sides[-padpd.POSTAMBLE:]) == [0] * padpd.POSTAMBLE


def test_columns_read_by_name_and_refused_otherwise(tmp_path):
    path = tmp_path / "pads.dat"
    rows = "\n".join(f"{k * 1e-12:.3e} {0.1 * k:.3f} {0.2 * k:.3f}" for k in range(1200))
    path.write_text(" time v(a) v(b)\n" + rows + "\n")
    t, columns = padpd.read_columns(path, ["v(a)", "v(b)"])
    assert len(t) == 1200 and columns[10, 1] == pytest.approx(2.0)
    with pytest.raises(padpd.spice.SimulationError):
        padpd.read_columns(path, ["v(b)", "v(a)"])
    path.write_text(" time v(a) v(b)\n" + "\n".join(rows.splitlines()[:50]) + "\n")
    with pytest.raises(padpd.spice.SimulationError):
        padpd.read_columns(path, ["v(a)", "v(b)"])
