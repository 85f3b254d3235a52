#!/usr/bin/env python3
"""tx_pgen's discharge pull-down seen at the pad: two T segment sides with and without it.

python3 benches/padpd.py typ|slow|fast|slow_cold|fast_hot_low|ss_bcs|ff_wcs|sf_low_cold|...
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import spice  # noqa: E402
from crossed import SETTINGS  # noqa: E402
from model import ffe  # noqa: E402

UI = 400e-12
CLOCK_START = 180e-12          # first ck0 source edge starts, 50 % at 200 ps
FIRST_SLOT = 600e-12           # bit 0's window opens at the ck90 source edge
DATA_LEAD = 500e-12            # d changes this long before its window opens
EDGE = 40e-12
DATA_OHM = 100.0
PREAMBLE = 4                   # zeros while the clock trunks settle
POSTAMBLE = 4                  # zeros, so every pulse line ends low within the run
SYMBOLS = 64
TAIL = 1.2e-9                  # the chain's delay and the last edge
LANES = 4
VARIANTS = ("pd", "nopd")
SIDES = ("p", "n")

# tb_leg's codes for 50 ohm a pad (pull-up, pull-down), at the crossings from its
# runs there (design review, Crossed corners), and at the skewed corners from
# python3 benches/crossed.py --bench tb_leg --skewed
TRIM = {"typ": (15, 14), "slow": (25, 25), "fast": (6, 6),
        "slow_cold": (22, 21), "fast_hot_low": (9, 11), "ss_bcs": (12, 12), "ff_wcs": (19, 19),
        "sf_low_cold": (13, 14), "sf_low_hot": (16, 18), "sf_high_cold": (13, 13),
        "sf_high_hot": (15, 17), "fs_low_cold": (15, 14), "fs_low_hot": (18, 17),
        "fs_high_cold": (14, 13), "fs_high_hot": (17, 16)}


# PATTERN

def segment_bits(symbols=SYMBOLS):
    """T0's bit (level 1 or more) of PRBS7 PAM4 symbols."""
    levels = ffe.gray_symbols(ffe.prbs7(2 * symbols))
    return (levels >= 1).astype(int)


def side_bits(bits, side):
    """padp carries the bits and padn their complement, each between the same zeros."""
    bits = np.asarray(bits, dtype=int)
    return np.concatenate([np.zeros(PREAMBLE, dtype=int), bits if side == "p" else 1 - bits,
                           np.zeros(POSTAMBLE, dtype=int)])


def lane_pwl(bits, lane, high):
    """d of one pulse generator: bit n on lane n mod 4, changing DATA_LEAD before its window."""
    times, values = [0.0], [0.0]
    level = 0
    for n in range(lane, len(bits), LANES):
        if bits[n] != level:
            centre = FIRST_SLOT + n * UI - DATA_LEAD
            times += [centre - EDGE / 2, centre + EDGE / 2]
            values += [level * high, bits[n] * high]
            level = bits[n]
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in zip(times, values)) + ")"


def pulse_slots(bits, lane):
    """The pulse line of one lane, slot by slot: high only in its own ones."""
    return np.array([b if n % LANES == lane else 0 for n, b in enumerate(bits)], dtype=int)


# NETLIST VARIANT

def without_pulldown(cells, mux_text):
    """tx_pgen_nopd and tx_mux41_nopd: Mdis kept with its gate on vss, so node a keeps its load."""
    start = cells.find(".subckt tx_pgen ")
    end = cells.find(".ends", start)
    if start < 0 or end < 0:
        raise spice.SimulationError("no tx_pgen in the cell netlist")
    body = cells[start:end] + ".ends\n"
    body = body.replace(".subckt tx_pgen ", ".subckt tx_pgen_nopd ", 1)
    body, count = re.subn(r"^(XMMdis a) ckn vss ", r"\1 vss vss ", body, flags=re.M)
    if count != 1:
        raise spice.SimulationError("tx_pgen has no single Mdis from a to vss gated by ckn")
    mux, count = re.subn(r"\btx_pgen$", "tx_pgen_nopd", mux_text, flags=re.M)
    if count != LANES:
        raise spice.SimulationError(f"tx_mux41 calls tx_pgen {count} times, not {LANES}")
    mux = mux.replace(".subckt tx_mux41 ", ".subckt tx_mux41_nopd ", 1)
    if "tx_mux41_nopd" not in mux:
        raise spice.SimulationError("no tx_mux41 subcircuit to copy")
    return body + "\n" + mux


# DECK

def code_lines(trim, vdd):
    zpu, zpd = trim
    lines = []
    for b in range(5):
        lines.append(f"vzpu{b} zpu{b} 0 {vdd if (zpu >> b) & 1 else 0}")
        lines.append(f"vzpd{b}_n zpd{b}_n 0 {0 if (zpd >> b) & 1 else vdd}")
    return lines


def chain_lines(variant, side):
    tag = f"{side}_{variant}"
    mux = "tx_mux41" if variant == "pd" else "tx_mux41_nopd"
    q = " ".join(f"q{side}{k}_{variant}" for k in range(LANES))
    zpins = " ".join([f"zpu{b}" for b in range(5)] + [f"zpd{b}_n" for b in range(5)])
    gates = ["up_base"] + [f"up{b}" for b in range(5)] + ["down_base"] + [f"down{b}" for b in range(5)]
    gates = " ".join(f"{g}_{tag}" for g in gates)
    lines = [f"* {side.upper()} SIDE, {'WITH' if variant == 'pd' else 'WITHOUT'} THE PULL-DOWN"]
    for k in range(LANES):
        lines.append(f"rq{side}{k}_{variant} q{side}{k}s q{side}{k}_{variant} {DATA_OHM}")
        lines.append(f"XCq{side}{k}_{variant} q{side}{k}_{variant} 0 cparasitic C=4f")
    lines += [f"xmux{tag} {q} ck0 ck90 ck180 ck270 data_{tag} vmux_{variant} 0 {mux}",
              f"XCdata_{tag} data_{tag} 0 cparasitic C=18f",
              f"xpredrv_{tag} data_{tag} drive_{tag} vdd 0 tx_predrv_l",
              f"XCdrive_{tag} drive_{tag} 0 cparasitic C=190f",
              f"xgates_{tag} drive_{tag} drive_{tag} {zpins} {gates} vdd 0 tx_gates_l",
              f"xleg_{tag} {gates} pad{tag} vdd 0 tx_leg8 m=2",
              f"XCpad{tag} pad{tag} 0 cparasitic C=200f",
              f"rterm_{tag} pad{tag} vterm 50"]
    return lines


def deck(bits, trim, vdd, cells, mux_text):
    t_stop = FIRST_SLOT + len(side_bits(bits, "p")) * UI + TAIL
    lines = ["* tx_pgen's pull-down at the pad",
             ".include header.spice",
             ".include cells.spice",
             ".include $ROOT/spice/tx_mux41.sp",
             ".include $ROOT/spice/tx_top.sp",
             ".include $ROOT/benches/clock_tree.sp",
             without_pulldown(cells, mux_text),
             "vdd vdd 0 {vdd}",
             "vterm vterm 0 {vdd/2}",
             "vmux_pd vmux_pd 0 {vdd}",
             "vmux_nopd vmux_nopd 0 {vdd}",
             "",
             "* CLOCKS",
             "* All four chains hang on tap B0, twice a segment's pulse load there, so both",
             "* variants see the same edges.",
             f"xclocks ck312 ck0 ck90 ck180 ck270 vdd 0 bench_clocks tstart={CLOCK_START * 1e12:.0f}p",
             "xserialiser ck312 ck0 ck90 ck180 ck270 vdd 0 ser84_clock_load",
             "",
             "* DATA",
             "* padp carries T0's bit and padn its complement between the same zeros, both",
             "* variants from one source.",
             ]
    for side in SIDES:
        for k in range(LANES):
            lines.append(f"vq{side}{k} q{side}{k}s 0 " + lane_pwl(side_bits(bits, side), k, vdd))
    lines += ["", "* TRIM"] + code_lines(trim, vdd) + [""]
    for variant in VARIANTS:
        for side in SIDES:
            lines += chain_lines(variant, side) + [""]
    pads = " ".join(f"v(pad{side}_{variant})" for variant in VARIANTS for side in SIDES)
    pulses = " ".join(f"v(xmux{side}_{variant}.p{k})" for variant in VARIANTS
                      for side in SIDES for k in range(LANES))
    merged = " ".join(f"v(data_{side}_{variant})" for variant in VARIANTS for side in SIDES)
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran 1p {t_stop:.6e} 0 5p",
              f"wrdata pads.dat {pads}",
              f"wrdata pulses.dat {pulses}",
              f"wrdata merged.dat {merged}",
              "meas tran i_pd avg i(vmux_pd) from=2n to={:.6e}".format(t_stop - TAIL),
              "meas tran i_nopd avg i(vmux_nopd) from=2n to={:.6e}".format(t_stop - TAIL),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# EDGES

def checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(t) < 3 or len(t) != len(v) or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise ValueError("no usable waveform")
    return t, v


def crossings(t, v, threshold):
    """Times where v crosses threshold, linearly interpolated, and +1 rising or -1 falling."""
    t, v = checked(t, v)
    above = v > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    times = t[index] + fraction * (t[index + 1] - t[index])
    return times, np.where(above[index + 1], 1, -1)


def slot_edges(t, v, slots, threshold, t_first=FIRST_SLOT, ui=UI):
    """Crossing of every change between slots, as {n: (time, direction)} for the change into slot n.

    Every crossing after t_first must belong to a change of the pattern, in
    order and in its direction, and all must sit within half a UI of one
    common delay; otherwise the waveform does not carry the pattern and this
    fails.
    """
    slots = np.asarray(slots, dtype=int)
    if len(slots) < 2 or not np.all((slots == 0) | (slots == 1)):
        raise ValueError("slots must be a sequence of 0 and 1")
    t = np.asarray(t, dtype=float)
    times, directions = crossings(t, v, threshold)
    keep = times > t_first
    return pattern_edges(times[keep], directions[keep], slots, t[-1], t_first, ui)


def pattern_edges(times, directions, slots, t_end, t_first=FIRST_SLOT, ui=UI):
    """Crossings matched one to one, in order and direction, to the changes of slots."""
    changes = [n for n in range(1, len(slots)) if slots[n] != slots[n - 1]]
    if len(times) != len(changes):
        raise ValueError(f"{len(times)} crossings for {len(changes)} changes of the pattern")
    if len(changes) == 0:
        raise ValueError("the pattern has no change")
    expected = np.array([1 if slots[n] else -1 for n in changes])
    if np.any(directions != expected):
        raise ValueError("a crossing runs against the pattern")
    errors = times - (t_first + np.array(changes) * ui)
    if errors.max() - errors.min() > ui / 2:
        raise ValueError("crossings do not follow the pattern's timing")
    if t_end < t_first + len(slots) * ui + errors.mean():
        raise ValueError("waveform ends before the pattern")
    return {n: (time, direction) for n, time, direction in zip(changes, times, directions)}


def edge_figures(edges, t_first=FIRST_SLOT, ui=UI):
    """Delay, total spread, spread of rising and of falling edges, and fall less rise (s)."""
    rises = [time - (t_first + n * ui) for n, (time, d) in edges.items() if d > 0]
    falls = [time - (t_first + n * ui) for n, (time, d) in edges.items() if d < 0]
    if len(rises) < 2 or len(falls) < 2:
        raise ValueError("need two or more rising and falling edges")
    every = rises + falls
    return {"delay": float(np.mean(every)),
            "edge_spread": max(every) - min(every),
            "rise_spread": max(rises) - min(rises),
            "fall_spread": max(falls) - min(falls),
            "ddj": max(max(rises) - min(rises), max(falls) - min(falls)),
            "dcd": float(np.mean(falls) - np.mean(rises))}


def levels(t, v, slots, delay, t_first=FIRST_SLOT, ui=UI):
    """Pad voltage at the middle of every slot, after the chain's delay."""
    centres = t_first + (np.arange(len(slots)) + 0.5) * ui + delay
    if centres[-1] > t[-1]:
        raise ValueError("waveform ends before the last slot")
    return np.interp(centres, t, v)


def pad_figures(t, v, slots, t_first=FIRST_SLOT, ui=UI):
    """Edges at the middle of the pad's two levels, eye at the middle of the UI, dip in runs.

    A first pass at the middle of the waveform's range finds the delay; the
    threshold is then set halfway between the median levels and the edges are
    found again.
    """
    slots = np.asarray(slots, dtype=int)
    t, v = checked(t, v)
    rough = 0.5 * (np.percentile(v, 5) + np.percentile(v, 95))
    first = edge_figures(slot_edges(t, v, slots, rough, t_first, ui), t_first, ui)
    sampled = levels(t, v, slots, first["delay"], t_first, ui)
    high, low = np.median(sampled[slots == 1]), np.median(sampled[slots == 0])
    if high <= low:
        raise ValueError("pad's ones are not above its zeros")
    threshold = 0.5 * (high + low)
    figures = edge_figures(slot_edges(t, v, slots, threshold, t_first, ui), t_first, ui)
    sampled = levels(t, v, slots, figures["delay"], t_first, ui)
    figures["eye_height"] = sampled[slots == 1].min() - sampled[slots == 0].max()
    figures["eye_width"] = ui - figures["edge_spread"]
    figures["swing"] = high - low

    # largest dip across a slot boundary inside a run of ones
    dip = 0.0
    for n in range(1, len(slots)):
        if slots[n] and slots[n - 1]:
            near = t_first + n * ui + figures["delay"]
            window = (t > near - ui / 2) & (t < near + ui / 2)
            dip = max(dip, high - v[window].min())
    figures["run_dip"] = dip
    return figures


def handover_gaps(t, lines, bits, threshold, t_first=FIRST_SLOT, ui=UI):
    """From one pulse's fall to the next lane's rise, at every boundary inside a run of ones (s)."""
    if len(lines) != LANES:
        raise ValueError(f"need {LANES} pulse lines")
    edges = [slot_edges(t, lines[k], pulse_slots(bits, k), threshold, t_first, ui)
             for k in range(LANES)]
    gaps = []
    for n in range(1, len(bits)):
        if bits[n] and bits[n - 1]:
            fall, _ = edges[(n - 1) % LANES][n]
            rise, _ = edges[n % LANES][n]
            gaps.append(rise - fall)
    if not gaps:
        raise ValueError("the pattern has no run of ones")
    return gaps


def differential_figures(t, vp, vn, bits, t_first=FIRST_SLOT + PREAMBLE * UI, ui=UI):
    """Edges of padp less padn at zero over the bits, and the common mode's excursion there.

    Both pads rest low before and after the bits, where the difference sits at
    zero and its noise would cross it. An edge is therefore the one zero crossing
    between an excursion past half the low level and one past half the high level.
    """
    bits = np.asarray(bits, dtype=int)
    if len(bits) < 2 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a sequence of 0 and 1")
    t, vp = checked(t, vp)
    if len(vn) != len(t):
        raise ValueError("padp and padn have different lengths")
    _, vn = checked(t, vn)
    difference = vp - vn
    high, low = np.percentile(difference, 95), np.percentile(difference, 5)
    if not high > 0 > low:
        raise ValueError("padp less padn does not swing both ways")

    # one zero crossing between opposite excursions, none inside a run
    state = np.where(difference > high / 2, 1, np.where(difference < low / 2, -1, 0))
    settled = np.nonzero(state)[0]
    above = difference > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    after = np.searchsorted(settled, index, side="right")
    inside = (after > 0) & (after < len(settled))
    index, after = index[inside], after[inside]
    if np.any(state[settled[after - 1]] == state[settled[after]]):
        raise ValueError("padp less padn crosses zero inside a run")
    if len(np.unique(after)) != len(after):
        raise ValueError("padp less padn crosses zero more than once in an edge")
    fraction = -difference[index] / (difference[index + 1] - difference[index])
    times = t[index] + fraction * (t[index + 1] - t[index])
    directions = np.where(above[index + 1], 1, -1)
    edges = pattern_edges(times, directions, bits, t[-1], t_first, ui)
    result = edge_figures(edges, t_first, ui)

    # common mode from the middle of the first bit to the middle of the last
    start = t_first + 0.5 * ui + result["delay"]
    end = t_first + (len(bits) - 0.5) * ui + result["delay"]
    inside = (t >= start) & (t <= end)
    common = 0.5 * (vp[inside] + vn[inside])
    result["common_mode_pp"] = common.max() - common.min()
    return result


def worst(per_side):
    """Worst of the two sides: largest spread, jitter, dip and gap, smallest eye."""
    smallest = {"eye_height", "eye_width", "swing", "gap_min"}
    keys = set.intersection(*(set(f) for f in per_side))
    result = {}
    for key in sorted(keys):
        values = [f[key] for f in per_side]
        if key in smallest:
            result[key] = min(values)
        elif key in ("delay", "dcd"):
            continue
        else:
            result[key] = max(values)
    return result


# RUN

def read_columns(path, names):
    """wrdata columns checked by name, of a whole run."""
    t, data = spice.read_wrdata(path, names)
    if len(data) < 1000:
        raise spice.SimulationError(f"{path}: unexpected shape {data.shape}")
    return t, data


def figures(folder, bits, vdd, current):
    pad_names = [f"v(pad{side}_{variant})" for variant in VARIANTS for side in SIDES]
    pulse_names = [f"v(xmux{side}_{variant}.p{k})" for variant in VARIANTS
                   for side in SIDES for k in range(LANES)]
    t, pads = read_columns(Path(folder) / "pads.dat", pad_names)
    t_pulse, pulses = read_columns(Path(folder) / "pulses.dat", pulse_names)
    merged_names = [f"v(data_{side}_{variant})" for variant in VARIANTS for side in SIDES]
    t_merged, merged = read_columns(Path(folder) / "merged.dat", merged_names)
    results = {}
    for v_index, variant in enumerate(VARIANTS):
        per_side = []
        for s_index, side in enumerate(SIDES):
            slots = side_bits(bits, side)
            pad = pad_figures(t, pads[:, v_index * len(SIDES) + s_index], slots)
            first = (v_index * len(SIDES) + s_index) * LANES
            lines = [pulses[:, first + k] for k in range(LANES)]
            gaps = handover_gaps(t_pulse, lines, slots, vdd / 2)
            pad["gap_min"], pad["gap_max"] = min(gaps), max(gaps)
            per_side.append(pad)
            for key in ("delay", "dcd"):
                results[f"{variant}_{side}_{key}_ps"] = 1e12 * pad[key]
            at_merge = edge_figures(slot_edges(t_merged, merged[:, v_index * len(SIDES) + s_index],
                                               slots, vdd / 2))
            for key in ("dcd", "edge_spread"):
                results[f"{variant}_{side}_merged_{key}_ps"] = 1e12 * at_merge[key]
        difference = differential_figures(t, pads[:, v_index * len(SIDES)],
                                          pads[:, v_index * len(SIDES) + 1], bits)
        for key in ("delay", "dcd", "edge_spread", "rise_spread", "fall_spread"):
            results[f"{variant}_diff_{key}_ps"] = 1e12 * difference[key]
        results[f"{variant}_common_mode_pp_mv"] = 1e3 * difference["common_mode_pp"]
        for key, value in worst(per_side).items():
            scale = 1e3 if key in ("eye_height", "swing", "run_dip") else 1e12
            unit = "mv" if scale == 1e3 else "ps"
            results[f"{variant}_{key}_{unit}"] = scale * value
        results[f"{variant}_mux_power_uw"] = -1e6 * vdd * current[variant]
    return results


def main(argv):
    corner = argv[1] if len(argv) > 1 else "typ"
    if corner not in TRIM:
        raise SystemExit(f"corner must be one of {', '.join(TRIM)}")
    vdd = SETTINGS[corner]["vdd"]
    folder = spice.prepare(spice.ROOT / "build" / "runs" / f"padpd-{corner}",
                           header=spice.model_header(corner, SETTINGS[corner]))
    bits = segment_bits()
    cells = (folder / "cells.spice").read_text()
    mux_text = (spice.ROOT / "spice" / "tx_mux41.sp").read_text()
    printed = spice.run(deck(bits, TRIM[corner], vdd, cells, mux_text), folder, "padpd")
    current = {variant: printed[f"i_{variant}"] for variant in VARIANTS}
    print(f"corner {corner}")
    print(f"slots = {len(side_bits(bits, 'p'))}")
    for key, value in figures(folder, bits, vdd, current).items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    main(sys.argv)
