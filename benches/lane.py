#!/usr/bin/env python3
"""PRBS PAM4 through the lane and the channel, decoded at the far end.

python3 benches/lane.py lane          the blocks, the RTL and the transistor lane at $SIGNOFF_CORNER
python3 benches/lane.py behavioural   an ideal 50 ohm DAC in place of tx_top
python3 benches/lane.py shortest      the fewest judged symbols of $LANE_PRBS that meet the counts
"""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import blocks  # noqa: E402
import blocks_decks  # noqa: E402
import spice  # noqa: E402
from model import calib, channel, eye, ffe, measure, pulse  # noqa: E402

UI = 400e-12
CK312 = 8 * UI
CK625 = 4 * UI
EDGE = 40e-12                 # bench clock and data edges
DATA_OHM = 1000.0             # slice-word sources
FIRST_EDGE = 1.6e-9           # first ck0 and ck312 rising edge
NOMINAL_LEVELS = (0, 21, 42, 63)
NOMINAL_TRIM = 15             # zpu and zpd nearest 50 ohm at typical (tb_leg)
FIRST_JUDGED = blocks.FIRST_JUDGED
JUDGED = blocks.JUDGED
FFE_LAG = eye.FFE_LAG          # the main tap acts on a[m-1], so symbol n leaves in code n+1

# STREAM
# Sign-off sends PRBS7, judges JUDGED symbols and never sets the two variables below.
PRBS_VARIABLE = "LANE_PRBS"    # 7 or 15
JUDGED_VARIABLE = "LANE_JUDGED"
PRBS = blocks.PRBS
BLOCKS_PRBS = 7               # the blocks bench's model row, whatever the lane sends

# The judged symbols must hold every level and every level pair (symbol k-1, symbol k)
# this often, or a clean run says little about the eyes beside a rare level. The
# first post-cursor is the largest ISI term, hence the pairs. Each threshold sits
# between two levels' medians, and a median of 24 samples stays within the span of
# the good ones with up to 11 bad.
LEVEL_MIN = 24
PAIR_MIN = 4

# PIPELINE
# From the ck312 pin edge that launches word c to the pulse window of its first
# symbol: tx_ser84 captures the word on the next ck312 edge, d0 to d3 pass the
# ck180 capture 2 UI later, lane 0 is retimed on the following ck0 edge, and its
# pulse window opens when ck90 rises while ck0 is high.
CAPTURE_UI = 8                # one ck312 cycle
SELECT_UI = 2                 # ck312 rise to ck180 rise
RETIME_UI = 2                 # ck180 rise to ck0 rise
PULSE_UI = 1                  # ck0 rise to ck90 rise
PIPELINE_UI = CAPTURE_UI + SELECT_UI + RETIME_UI + PULSE_UI
LATENCY_WORD = FIRST_JUDGED // ffe.SYMBOLS_PER_CYCLE
LATENCY_MARKER = 1 << 63      # host word whose first symbol is level 3 and the rest level 0

SPICE_LEVELS = blocks_decks.TOP_LEVELS

# STIMULUS

def stream_choice(environ=None):
    """(prbs, judged) from $LANE_PRBS and $LANE_JUDGED, PRBS7 and JUDGED where unset or blank."""
    environ = os.environ if environ is None else environ
    prbs_text = environ.get(PRBS_VARIABLE, "").strip()
    judged_text = environ.get(JUDGED_VARIABLE, "").strip()
    try:
        prbs = int(prbs_text) if prbs_text else BLOCKS_PRBS
    except ValueError:
        prbs = None
    if prbs not in PRBS:
        raise ValueError(f"{PRBS_VARIABLE}={prbs_text!r} is not one of {sorted(PRBS)}")
    try:
        judged = int(judged_text) if judged_text else JUDGED
    except ValueError:
        judged = 0
    if judged < 2:
        raise ValueError(f"{JUDGED_VARIABLE}={judged_text!r} is no count of judged symbols")
    return prbs, judged


def coverage(levels):
    """Counts of each level and of each level pair (symbol k-1, symbol k), pairs[k-1][k]."""
    levels = ffe.check_symbols(levels)
    if len(levels) < 2:
        raise ValueError(f"{len(levels)} judged symbols hold no level pair")
    counts = np.bincount(levels, minlength=4)
    pairs = np.zeros((4, 4), dtype=int)
    np.add.at(pairs, (levels[:-1], levels[1:]), 1)
    return counts, pairs


def check_coverage(levels):
    """Fail unless every level reaches LEVEL_MIN and every level pair PAIR_MIN."""
    counts, pairs = coverage(levels)

    def times(n):
        return {0: "never", 1: "once"}.get(n, f"{n} times")

    short = [f"level {k} {times(n)}" for k, n in enumerate(counts) if n < LEVEL_MIN]
    short += [f"pair ({a}, {b}) {times(pairs[a, b])}" for a in range(4) for b in range(4)
              if pairs[a, b] < PAIR_MIN]
    if short:
        raise ValueError(f"the {len(levels)} judged symbols send {', '.join(short)}, against "
                         f"at least {LEVEL_MIN} of every level and {PAIR_MIN} of every pair")
    return counts, pairs


def shortest_judged(prbs, limit=4096):
    """The fewest symbols from FIRST_JUDGED on that meet the level and pair counts."""
    sent = blocks.lane_stream(FIRST_JUDGED + limit, prbs)
    counts = np.zeros(4, dtype=int)
    pairs = np.zeros((4, 4), dtype=int)
    for n in range(limit):
        level = sent[FIRST_JUDGED + n]
        counts[level] += 1
        if n:
            pairs[sent[FIRST_JUDGED + n - 1], level] += 1
        if counts.min() >= LEVEL_MIN and pairs.min() >= PAIR_MIN:
            return n + 1
    raise ValueError(f"PRBS{prbs} does not meet the counts within {limit} symbols")


def trained_taps(pulse, vdd):
    # code 0 to 63 moves the differential source from -vdd to +vdd
    training = ffe.train_taps(pulse.volts, pulse.samples_per_ui, pulse.main, swing=2 * vdd)
    return tuple(int(t) for t in training.taps), training.height


def bit_pwl(bits, t_change, period, high):
    """A data source that takes bits[c] at t_change + c*period with real edges."""
    times, values = [0.0], [high if bits[0] else 0.0]
    for c in range(1, len(bits)):
        if bits[c] != bits[c - 1]:
            t = t_change + c * period
            times += [t, t + EDGE]
            values += [high if bits[c - 1] else 0.0, high if bits[c] else 0.0]
    return blocks_decks.pwl(times, values)


def launch_pwl(bits, flop, vdd):
    """d of one slice bit: word c launched from ck312 pin edge c with the flop's own edges.

    d starts low, as the kit flops power up, so the start-up word is the same.
    """
    times, values = [0.0], [0.0]
    bits = [0] + list(bits)
    for c in range(1, len(bits)):
        if bits[c] != bits[c - 1]:
            rising = bool(bits[c])
            delay = flop["launch_rise_ps" if rising else "launch_fall_ps"] * 1e-12
            # a linear ramp's 10-90 % time is 0.8 of its length
            ramp = flop["d_rise_ps" if rising else "d_fall_ps"] * 1e-12 / 0.8
            middle = FIRST_EDGE + (c - 1) * CK312 + delay
            times += [middle - ramp / 2, middle + ramp / 2]
            values += [vdd if bits[c - 1] else 0.0, vdd if rising else 0.0]
    return blocks_decks.pwl(times, values)


# DECKS

def common_lines(vdd):
    return [
        ".include header.spice",
        ".include cells.spice",
        ".include channel.sp",
        "vdd vdd 0 {vdd}",
        # far-end pads and termination
        "xcfp outp 0 cparasitic C=200f",
        "xcfn outn 0 cparasitic C=200f",
        "rterm outp outn 100",
    ]


def trim_lines(trim, vdd):
    lines = []
    for side, code in zip(("zpu", "zpd"), trim):
        for b in range(5):
            lines.append(f"v{side}{b} {side}{b} 0 {vdd if (code >> b) & 1 else 0}")
    return lines


def transistor_deck(words, flop, t_stop, vdd, solver="klu", trim=(NOMINAL_TRIM, NOMINAL_TRIM),
                    cells_text=None, prbs=7):
    lines = [f"* lane: PRBS{prbs} PAM4 through tx_top and the channel"]
    lines += common_lines(vdd)
    lines += blocks_decks.level_includes(cells_text, SPICE_LEVELS)

    # CLOCKS
    for k, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        lines.append(blocks_decks.clock_source(name, FIRST_EDGE + k * UI, CK625, vdd))
    lines.append(blocks_decks.clock_source("ck312", FIRST_EDGE, CK312, vdd))

    # SLICE WORDS
    # PWL sources stand in for the 56 launch flops: each d edge sits at the
    # flop's own clock-to-q after the ck312 pin and has its own 10-90 % time,
    # measured at this corner by flop_deck.
    bits = np.array([[(w >> i) & 1 for i in range(56)] for w in words])
    for i in range(56):
        lines.append(f"vd{i} dsrc{i} 0 " + launch_pwl(bits[:, i], flop, vdd))
        lines.append(f"rd{i} dsrc{i} d{i} {DATA_OHM}")

    # DUT
    lines += trim_lines(trim, vdd)
    # the logic holds every calibration control low outside calibration
    ports = blocks_decks.subckt_ports((spice.ROOT / "spice" / "tx_top.sp").read_text(), "tx_top")
    lines.append(f"rzq zq vdd {calib.R_PRECISION}")
    lines.append(blocks_decks.instance("xtop", "tx_top", ports, blocks_decks.top_nets(ports)))
    lines.append("xchan padp padn outp outn channel")
    # KLU alone finds a singular matrix at a floating serialiser node in the op;
    # rshunt ties every node to ground through 1 Tohm to avoid it. At slow the op's
    # first Newton pass still warned of one at the internal noise node of an open
    # pad switch in tx_calmux, which rshunt does not reach, so the op starts with
    # gmin stepping, which it needed anyway (same node voltages).
    if solver == "klu":
        lines.append(".options klu rshunt=1e12 noopiter")
    lines += control_lines(t_stop, "v(ck312)")
    return "\n".join(lines) + "\n"


def flop_deck(t_stop, vdd):
    """One launch flop on the lane's clock path, its q loaded as the lane loads d."""
    lines = ["* lane: launch flop clock-to-q and d edges",
             ".include header.spice",
             ".include cells.spice",
             f".include {spice.STDCELLS}",
             "vdd vdd 0 {vdd}",
             blocks_decks.clock_source("ck312", FIRST_EDGE, CK312, vdd)]

    # CLOCK PATH OF THE FIRST LANE'S FLOPS
    # The other six buf_4 load ckd1 through their inputs alone, which their
    # outputs' flops do not change, so only the flop's own buffer drives eight.
    lines.append("xckd0 ckd0 ck312 vdd 0 sg13g2_dlygate4sd3_1")
    lines.append("xckd1 ckd1 ckd0 vdd 0 sg13g2_buf_4")
    for g in range(7):
        lines.append(f"xckd2_{g} ckd2_{g} ckd1 vdd 0 sg13g2_buf_4")
    for k in range(1, 8):
        lines.append(f"xload{k} q{k} qn{k} ckd2_0 0 vdd vdd 0 sg13g2_dfrbp_1")

    # FLOP UNDER TEST
    # d goes high for word 1 and low for word 2, half a cycle ahead of each edge
    lines.append("vdsrc dsrc 0 " + bit_pwl([0, 1, 0], FIRST_EDGE - CK312 / 2, CK312, vdd))
    lines.append("xflop d dn ckd2_0 dsrc vdd vdd 0 sg13g2_dfrbp_1")

    # LOAD ON D
    # the first latch of tx_ser84 behind ck312's clock buffer, trunk and local inverter
    lines.append("xbuf312 ck312 c312 vdd 0 tx_clkbuf")
    lines.append("xcc312 c312 0 cparasitic C=60f")
    lines.append("xinv312 c312 c312b vdd 0 tx_clkinv")
    lines.append("xfirst d c312b c312 first vdd 0 tx_latch")

    lines += [".control",
              "set num_threads=1",
              f"tran 2p {t_stop:.6e} 0 10p",
              "wrdata flop.dat v(ck312) v(ckd2_0) v(d)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def flop_figures(t, ck312, clock, d, vdd):
    """Clock-to-q, launch delay from the ck312 pin and d's edges, for the rising and falling d."""
    figures = {}
    for word, rising in ((1, True), (2, False)):
        edge = FIRST_EDGE + word * CK312
        window = (edge - CK312 / 4, edge + CK312 / 2)
        pin = measure.crossing(t, ck312, vdd / 2, *window, rising=True)
        flop_clock = measure.crossing(t, clock, vdd / 2, *window, rising=True)
        launch = measure.crossing(t, d, vdd / 2, *window, rising=rising)
        name = "rise" if rising else "fall"
        figures[f"flop_{name}_ps"] = 1e12 * (launch - flop_clock)
        figures[f"launch_{name}_ps"] = 1e12 * (launch - pin)
        figures[f"d_{name}_ps"] = 1e12 * measure.transition_time(t, d, 0.0, vdd, *window, rising)
    return figures


def measure_flop(folder, vdd):
    spice.run(flop_deck(FIRST_EDGE + 2.6 * CK312, vdd), folder, "flop")
    data = np.loadtxt(folder / "flop.dat")
    if data.ndim != 2 or data.shape[1] != 6 or len(data) < 100:
        raise spice.SimulationError(f"{folder / 'flop.dat'}: unexpected wrdata shape {data.shape}")
    return flop_figures(data[:, 0], data[:, 1], data[:, 3], data[:, 5], vdd)


def slice_deck(t_stop, vdd, trim=(NOMINAL_TRIM, NOMINAL_TRIM), cells_text=None):
    """One T slice holding a word with only d0 high, into the far end's pads and 100 ohm.

    Lane 0 then pulses once a ck312 cycle, and the pulse's pad edge times the
    clock path from the ck90 pin through the pulse stage, pre-driver and legs.
    """
    lines = ["* lane: clock pin to pad delay of one slice",
             ".include header.spice",
             ".include cells.spice"]
    lines += blocks_decks.level_includes(cells_text, SPICE_LEVELS[:-1])
    lines.append("vdd vdd 0 {vdd}")

    # CLOCKS
    # The buffers see one slice instead of seven, so their edges are a little early.
    names = ["ck0", "ck90", "ck180", "ck270"]
    for k, name in enumerate(names):
        lines.append(blocks_decks.clock_source(name, FIRST_EDGE + k * UI, CK625, vdd))
    lines.append(blocks_decks.clock_source("ck312", FIRST_EDGE, CK312, vdd))
    for name in names + ["ck312"]:
        lines.append(f"xbuf{name} {name} c{name} vdd 0 tx_clkbuf")
        lines.append(f"xcc{name} c{name} 0 cparasitic C=60f")

    # WORD AND TRIM
    for i in range(8):
        lines.append(f"vd{i} dsrc{i} 0 {vdd if i == 0 else 0}")
        lines.append(f"rd{i} dsrc{i} d{i} {DATA_OHM}")
    lines += trim_lines(trim, vdd)

    dpins = " ".join(f"d{i}" for i in range(8))
    zpins = " ".join([f"zpu{b}" for b in range(5)] + [f"zpd{b}" for b in range(5)])
    lines.append(f"xslice {dpins} cck312 cck0 cck90 cck180 cck270 {zpins} "
                 "padp padn vdd 0 tx_slice_t")
    lines += ["xcpadp padp 0 cparasitic C=200f",
              "xcpadn padn 0 cparasitic C=200f",
              "rterm padp padn 100",
              ".control",
              "set num_threads=1",
              f"tran 2p {t_stop:.6e} 0 10p",
              "wrdata slice.dat v(ck312) v(padp) v(padn)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def clock_to_pad(t, ck312, pad, vdd):
    """Delay from the ck90 pin edge that opens lane 0's pulse window to that pulse's pad edge."""
    edge = FIRST_EDGE + LATENCY_WORD * CK312
    t_edge = measure.crossing(t, ck312, vdd / 2, edge - CK312 / 4, edge + CK312 / 4, rising=True)
    # one pulse a cycle, so a cycle-long search finds it alone
    t_lo = t_edge + (PIPELINE_UI - CAPTURE_UI) * UI
    t_pad = measure.crossing(t, pad, 0.0, t_lo, t_lo + CK312, rising=True)
    # the pulse must last about a UI, which swapped pads would not give
    t_end = measure.crossing(t, pad, 0.0, t_pad, min(t_pad + 1.5 * UI, t[-1]), rising=False)
    if not 0.5 * UI < t_end - t_pad < 1.5 * UI:
        raise ValueError(f"the pad pulse lasts {t_end - t_pad:.3g} s, not a UI")
    return t_pad - t_lo


def measure_clock_to_pad(folder, vdd, trim):
    t_stop = FIRST_EDGE + LATENCY_WORD * CK312 + (PIPELINE_UI - CAPTURE_UI) * UI + CK312 + UI
    cells = (Path(folder) / "cells.spice").read_text()
    spice.run(slice_deck(t_stop, vdd, trim, cells), folder, "slice")
    data = np.loadtxt(folder / "slice.dat")
    if data.ndim != 2 or data.shape[1] != 6 or len(data) < 100:
        raise spice.SimulationError(f"{folder / 'slice.dat'}: unexpected wrdata shape {data.shape}")
    return clock_to_pad(data[:, 0], data[:, 1], data[:, 3] - data[:, 5], vdd)


def behavioural_deck(codes, t_first, t_stop, vdd, prbs=7):
    """An ideal SST DAC: each pad is vdd*code/63 behind 50 ohm."""
    lines = [f"* lane: PRBS{prbs} PAM4 through an ideal DAC and the channel"]
    lines += common_lines(vdd)
    times = [0.0]
    vp, vn = [vdd * codes[0] / 63], [vdd * (63 - codes[0]) / 63]
    for m in range(1, len(codes)):
        t = t_first + m * UI
        times += [t, t + EDGE]
        vp += [vp[-1], vdd * codes[m] / 63]
        vn += [vn[-1], vdd * (63 - codes[m]) / 63]
    lines.append("vdacp dacp 0 " + blocks_decks.pwl(times, vp))
    lines.append("vdacn dacn 0 " + blocks_decks.pwl(times, vn))
    lines.append("rdacp dacp padp 50")
    lines.append("rdacn dacn padn 50")
    lines.append("xcnp padp 0 cparasitic C=200f")
    lines.append("xcnn padn 0 cparasitic C=200f")
    lines.append("xchan padp padn outp outn channel")
    lines += control_lines(t_stop)
    return "\n".join(lines) + "\n"


def control_lines(t_stop, probes=""):
    return [
        ".control",
        "set num_threads=1",
        f"save outp outn padp padn vdd#branch {probes}",
        # the time-step control refines the edges, the bound only holds the flat parts
        f"tran 5p {t_stop:.6e} 0 20p",
        f"wrdata lane.dat v(outp) v(outn) v(padp) v(padn) i(vdd) {probes}",
        ".endc",
        ".end",
    ]


# FIGURES

def read_waves(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] not in (10, 12) or len(data) < 100:
        raise spice.SimulationError(f"{path}: unexpected wrdata shape {data.shape}")
    waves = dict(t=data[:, 0], far=data[:, 1] - data[:, 3], near=data[:, 5] - data[:, 7],
                 supply=-data[:, 9])
    if data.shape[1] == 12:
        waves["ck312"] = data[:, 11]
    return waves


def reference_wave(codes, vdd, pulse):
    """Far-end vp - vn of an ideal DAC through the channel model, code 0 leaving at t = 0."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) == 0 or np.any((codes < 0) | (codes > ffe.CODE_MAX)):
        raise ValueError("codes must be a non-empty sequence within 0..63")
    impulses = np.zeros(len(codes) * pulse.samples_per_ui)
    impulses[::pulse.samples_per_ui] = vdd * (2 * codes / ffe.CODE_MAX - 1)
    wave = np.convolve(impulses, pulse.volts)
    return np.arange(len(wave)) * (UI / pulse.samples_per_ui), wave


def pad_crossing(t, near, codes, t_window, vdd, word=LATENCY_WORD):
    """Near-end crossing into the first code of a word, searched over one UI from t_window.

    The level is halfway between the two codes' ideal near-end levels, a 50 ohm
    source into the 50 ohm line.
    """
    first = ffe.SYMBOLS_PER_CYCLE * word
    before, after = int(codes[first - 1]), int(codes[first])
    if abs(after - before) < ffe.CODE_MAX // 4:
        raise ValueError(f"codes {before} and {after} around word {word} are too close to time")
    level = vdd * ((before + after) / ffe.CODE_MAX - 1) / 2
    return measure.crossing(t, near, level, t_window, t_window + UI, rising=after > before)


def stop_time(last, pulse_ideal, pipeline=PIPELINE_UI):
    """The last symbol's main cursor at the far end, with up to two UI of transistor delay."""
    return FIRST_EDGE + (pipeline + 2 + last + FFE_LAG + 1) * UI + pulse_ideal.time[pulse_ideal.main]


def launch_times(t, waves, codes, vdd, clock_to_pad=None):
    """(t_edge, t_pad, t_launch): the edge that launches word LATENCY_WORD, its pad
    crossing, and when code 0 left the pads.

    The launch edge is the ck312 pin's for the transistor lane (clock_to_pad given, in
    s) and the ideal DAC's own edge for the behavioural deck, which has no pipeline.
    The pad edge is searched within half a UI of the pipeline's count plus the slice's
    measured clock-to-pad delay, so a stream sent a symbol early or late fails. The
    transistor lane's start-up is checked too.
    """
    t_edge = FIRST_EDGE + LATENCY_WORD * CK312
    expected = t_edge
    if clock_to_pad is not None:
        t_edge = measure.crossing(t, waves["ck312"], vdd / 2, t_edge - CK312 / 4,
                                  t_edge + CK312 / 4, rising=True)
        expected = t_edge + PIPELINE_UI * UI + clock_to_pad
    t_pad = pad_crossing(t, waves["near"], codes, expected - UI / 2, vdd)
    t_launch = t_pad - LATENCY_WORD * CK312
    if clock_to_pad is not None:
        check_start_up(t, waves["near"], t_launch, vdd)
    return t_edge, t_pad, t_launch


def judge(t, far, sent, codes, t_launch, vdd, pulse, t_end, judged=JUDGED):
    """Find the far end near its expected arrival, measure the eye and count errors.

    t_launch is when code 0 is expected to leave the pads. Decoding uses the
    phase of the clean reference's eye and thresholds from median levels, so a
    wrong symbol cannot move the slicer for the others. Up to `judged` symbols
    from FIRST_JUDGED are judged, and they must meet the level and pair counts.
    """
    t_ref, ref = reference_wave(codes, vdd, pulse)
    # sent symbol n is the main cursor of code n + FFE_LAG
    cursor = pulse.time[pulse.main] + FFE_LAG * UI
    t_lo = t_launch + cursor + (FIRST_JUDGED - 0.5) * UI
    found = measure.arrival(t, far, t_ref, ref, t_launch, UI, t_lo, t_end)

    n0 = FIRST_JUDGED
    t_first = found.delay + cursor + n0 * UI
    n1 = min(n0 + int(np.floor((t_end - t_first) / UI - 0.5)), len(sent) - FFE_LAG - 1,
             n0 + judged)
    levels = np.asarray(sent[n0:n1])
    counts, pairs = check_coverage(levels)
    reference_eye = measure.eye_metrics(t_ref, ref, levels, cursor + n0 * UI, UI)
    phase = reference_eye.phase
    means = measure.median_levels(t, far, levels, t_first, UI, phase)
    thresholds = (means[:-1] + means[1:]) / 2
    received = measure.decode(t, far, t_first + phase * UI, UI, thresholds, len(levels))

    eye = measure.eye_metrics(t, far, levels, t_first, UI)
    errors = int(np.count_nonzero(received != levels))
    return dict(errors=errors, symbols=len(levels), eye=eye, t_first=t_first,
                phase=phase, delay=found.delay, correlation=found.correlation,
                level_counts=counts, pair_counts=pairs)


# RTL LATENCY

LATENCY_BENCH = """`timescale 1ps/1ps
// Counts ck312 edges from the word-capture edge to the edge that launches the word on d.
module lane_latency_tb;
    logic        ck312 = 1'b0, rst_n = 1'b0, reg_write = 1'b0, cmp_out = 1'b0;
    logic [3:0]  reg_address = 4'd0;
    logic [31:0] reg_write_data = 32'd0;
    logic [63:0] word_in = 64'd0;
    wire         clk_word, cal_en, cmp_swap, cmp_clk;
    wire [31:0]  reg_read_data;
    wire [55:0]  d;
    wire [4:0]   zpu, zpd;
    wire [1:0]   cal_sel;
    wire [7:0]   tap_sel;
    integer      edges = 0, capture = -1, launch = -1, waited = 0;
    logic        watching = 1'b0;
    logic [55:0] d_last = 56'd0;

    tx_logic dut (.*);

    always #1600 ck312 = ~ck312;

    // d is read 100 ps after each edge, once the edge's registers have settled
    always @(posedge ck312) begin
        edges = edges + 1;
        #100;
        if (watching && launch < 0 && d !== d_last)
            launch = edges;
        d_last = d;
    end

    always @(posedge clk_word)
        if (watching && capture < 0 && word_in == MARKER)
            capture = edges;

    task write(input logic [3:0] address, input logic [31:0] data);
        @(negedge ck312);
        reg_write = 1'b1;
        reg_address = address;
        reg_write_data = data;
        @(negedge ck312);
        reg_write = 1'b0;
    endtask

    initial begin
        repeat (4) @(negedge ck312);
        rst_n = 1'b1;
        repeat (4) @(negedge ck312);
        write(4'd1, TAPS);
        write(4'd2, LEVELS);
        // host words, both calibration loops overridden, start
        write(4'd0, 32'h118);
        reg_address = 4'd9;
        while (!reg_read_data[12] && waited < 20000) begin
            @(negedge ck312);
            waited = waited + 1;
        end
        if (!reg_read_data[12]) begin
            $display("no data step");
            $finish;
        end
        repeat (16) @(posedge clk_word);
        watching = 1'b1;
        @(posedge clk_word);
        #1000 word_in = MARKER;
        @(posedge clk_word);
        #1000 word_in = 64'd0;
        repeat (8) @(posedge clk_word);
        $display("capture_edge %0d", capture);
        $display("launch_edge %0d", launch);
        $finish;
    end
endmodule
"""


def latency_bench(taps, levels):
    pre, main, post = taps
    tap_word = (pre & 0x7F) | (main & 0x7F) << 8 | (post & 0x7F) << 16
    level_word = sum(code << (8 * k) for k, code in enumerate(levels))
    return (LATENCY_BENCH.replace("MARKER", f"64'h{LATENCY_MARKER:016x}")
            .replace("TAPS", f"32'h{tap_word:08x}").replace("LEVELS", f"32'h{level_word:08x}"))


def rtl_cycles(text):
    """ck312 cycles from the word-capture edge to the edge that launches the word on d."""
    found = {}
    for line in text.splitlines():
        m = re.fullmatch(r"(capture|launch)_edge (-?\d+)", line.strip())
        if m:
            if m.group(1) in found:
                raise ValueError(f"{m.group(1)}_edge printed twice")
            found[m.group(1)] = int(m.group(2))
    if set(found) != {"capture", "launch"}:
        raise ValueError(f"the latency bench printed no {'launch' if 'capture' in found else 'capture'} edge")
    if found["capture"] < 0:
        raise ValueError("the marker word was never captured")
    if found["launch"] <= found["capture"]:
        raise ValueError(f"d changed on edge {found['launch']}, not after the capture on "
                         f"edge {found['capture']}")
    return found["launch"] - found["capture"]


def measure_rtl_cycles(folder, taps, levels):
    build = Path(folder) / "latency"
    build.mkdir(parents=True, exist_ok=True)
    bench = build / "lane_latency_tb.sv"
    bench.write_text(latency_bench(taps, levels))
    image = build / "lane_latency.vvp"
    sources = sorted(str(path) for path in (spice.ROOT / "rtl").glob("*.sv"))
    steps = (["iverilog", "-g2012", "-o", str(image), "-s", "lane_latency_tb", str(bench)]
             + sources, ["vvp", "-n", str(image)])
    for command in steps:
        done = subprocess.run(command, cwd=build, capture_output=True, text=True)
        if done.returncode != 0:
            raise spice.SimulationError(f"{command[0]} failed:\n{done.stdout}{done.stderr}")
    (build / "latency.log").write_text(done.stdout)
    return rtl_cycles(done.stdout)


def latency_ns(cycles, launch_to_pad):
    """Word capture to the pad crossing of the word's first symbol.

    The crossing is into the first code of the launched slice word, and the
    word's first symbol is that code's pre-cursor, so its main cursor follows
    FFE_LAG UI later.
    """
    if cycles < 1 or not np.isfinite(launch_to_pad) or launch_to_pad <= 0:
        raise ValueError(f"bad latency parts: {cycles} cycles, {launch_to_pad} s to the pad")
    return 1e9 * (cycles * CK312 + FFE_LAG * UI + launch_to_pad)


# MODEL AGAINST TRANSISTORS

def check_start_up(t, near, t_launch, vdd):
    """Fail unless the near end held the pads level and then sent eye.START_UP before code 0."""
    tolerance = vdd / 10
    start_up = eye.START_UP
    for m, code in enumerate(start_up):
        t_sample = t_launch + (m - len(start_up) + 0.5) * UI
        level = vdd * (code / ffe.CODE_MAX - 0.5)
        got = np.interp(t_sample, t, near)
        if abs(got - level) > tolerance:
            raise ValueError(f"start-up code {m} read {got:.3f} V at the near end, not code {code}")
    before = (t >= t[0]) & (t <= t_launch - (len(start_up) + 0.5) * UI)
    if np.count_nonzero(before) < 2 or np.max(np.abs(near[before])) > tolerance:
        raise ValueError("the pads were not level before the start-up codes")


# EXTRACTED BLOCKS
# Magic writes a drawn block flat, its wiring as C elements. A schematic calls
# the cells below it, and its estimated wire loads are cparasitic calls.

def extracted_blocks(cells_text):
    """Subcircuits of the cell netlist that hold C elements and call no subcircuit it defines."""
    text = re.sub(r"\n\+", " ", cells_text)
    defined = blocks_decks.defined_subckts(text)
    found = set()
    for body in re.finditer(r"^[ \t]*\.subckt[ \t]+(\S+)[^\n]*\n(.*?)^[ \t]*\.ends\b", text,
                            re.M | re.S | re.I):
        words = [line.split() for line in body.group(2).splitlines()]
        words = [w for w in words if w and not w[0].startswith("*")]
        calls = [blocks_decks.called_cell(w).lower() for w in words
                 if w[0][0] in "xX" and len(w) > 1]
        capacitors = [w for w in words if w[0][0] in "cC"]
        if capacitors and not set(calls) & defined:
            found.add(body.group(1).lower())
    return len(found)


def model_error_pct(model, transistors):
    if not (np.isfinite(model) and np.isfinite(transistors)) or transistors <= 0:
        raise ValueError(f"cannot compare the model's {model} with the transistors' {transistors}")
    return 100.0 * abs(model - transistors) / transistors


def run(mode, solver="klu", symbols=None):
    vdd = spice.corner_vdd()
    folder = Path(os.environ.get("SIGNOFF_DIR") or
                  spice.ROOT / "build" / "runs" / f"lane-{mode}-{spice.corner_name()}")
    wall = time.time()

    # STREAM
    # A stream short of the level and pair counts fails here, before any deck runs.
    prbs, judged = stream_choice()
    last = symbols or FIRST_JUDGED + judged + 2
    sent = blocks.lane_stream(last, prbs)
    stream = dict(prbs=prbs, prbs_seed=PRBS[prbs][1], sent_symbols=len(sent), judged_symbols=judged)
    for name, value in stream.items():
        print(f"{name} = {value}")
    window = min(FIRST_JUDGED + judged, len(sent) - FFE_LAG - 1)
    check_coverage(sent[FIRST_JUDGED:window])

    # CODES FROM THE BLOCKS AND THE RTL
    # The lane first runs what the blocks bench runs at this corner: block runs,
    # the RTL's calibration on their tables, and taps trained on the slices' pulses.
    line = blocks.channel_line()
    pulse_ideal = channel.pulse_response(ui=UI, line=line)
    found = {}
    trim, levels = (NOMINAL_TRIM, NOMINAL_TRIM), NOMINAL_LEVELS
    if mode == "lane":
        block_figures = blocks.run(found)
        for name, value in block_figures.items():
            print(f"{name} = {value:.6g}")
        print(f"model_eye_prbs = {BLOCKS_PRBS}")
        trim, levels, taps = found["trim"], tuple(found["levels"]), found["taps"].taps
        cycles = measure_rtl_cycles(folder, taps, levels)
        print(f"rtl_cycles = {cycles}")
        pulse.save_pulses(folder / "lane_pulses.npz", found["pulses"], taps, levels)
    else:
        taps, predicted = trained_taps(pulse_ideal, vdd)

    spice.prepare(folder)
    # a listed cell that calls others brings their definitions twice
    cells = blocks_decks.merge_parallel(
        blocks_decks.unique_subckts((folder / "cells.spice").read_text()))
    (folder / "cells.spice").write_text(cells)
    channel.write_spice(folder / "channel.sp", line)
    if mode == "lane":
        print(f"extracted_blocks = {extracted_blocks(cells)}")

    codes = ffe.ffe_codes(sent, taps, levels)
    words = ffe.slice_words(codes)
    t_stop = stop_time(last, pulse_ideal, PIPELINE_UI if mode == "lane" else 0)

    # The model's eye is taken once on the symbols the lane should judge before
    # the long transistor run, so that a fault in it shows at once.
    if mode == "lane":
        eye.start_up_eye(found["pulses"], sent, taps, levels, FIRST_JUDGED, window)

    # the lane's CPU a bit counts its two short decks and the lane deck
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    flop = {}
    if mode == "lane":
        flop = measure_flop(folder, vdd)
        flop["d_edge_ps"] = (flop["d_rise_ps"] + flop["d_fall_ps"]) / 2
        flop["clock_to_pad_ps"] = 1e12 * measure_clock_to_pad(folder, vdd, trim)
        for name, value in flop.items():
            print(f"{name} = {value:.6g}")
        deck = transistor_deck(words, flop, t_stop, vdd, solver, trim, cells, prbs)
    else:
        deck = behavioural_deck(codes, FIRST_EDGE, t_stop, vdd, prbs)
    spice.run(deck, folder, "lane")
    cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu_after.ru_utime - cpu_before.ru_utime) + (cpu_after.ru_stime - cpu_before.ru_stime)
    bits_simulated = 2 * (t_stop / UI)

    waves = read_waves(folder / "lane.dat")
    t = waves["t"]
    np.savez(folder / "lane_raw.npz", t=t, far=waves["far"], near=waves["near"],
             cpu_s=cpu, t_stop=t_stop)

    # LATENCY
    clock_to_pad = 1e-12 * flop["clock_to_pad_ps"] if mode == "lane" else None
    t_edge, t_pad, t_launch = launch_times(t, waves, codes, vdd, clock_to_pad)

    result = judge(t, waves["far"], sent, codes, t_launch, vdd, pulse_ideal, t[-1] - UI, judged)
    lane_eye = result["eye"]

    figures = {
        "symbol_errors": result["errors"],
        "symbols": result["symbols"],
        "eye_height_mv": 1e3 * lane_eye.height,
        "eye_width_ui": lane_eye.width,
        "launch_to_pad_ns": 1e9 * (t_pad - t_edge),
        "arrival_correlation": result["correlation"],
    }
    if mode == "lane":
        span = (result["t_first"], result["t_first"] + result["symbols"] * UI)
        figures["power_mw"] = 1e3 * vdd * measure.time_average(t, waves["supply"], *span)
        figures["latency_ns"] = latency_ns(cycles, t_pad - t_edge)

        # MODEL AGAINST TRANSISTORS
        # the same codes, taps, start-up and symbols as the blocks bench's model row
        model = eye.start_up_eye(found["pulses"], sent, taps, levels, FIRST_JUDGED,
                                 FIRST_JUDGED + result["symbols"])
        figures["model_height_mv"] = 1e3 * model.height
        figures["model_width_ui"] = model.width
        figures["model_height_error_pct"] = model_error_pct(model.height, lane_eye.height)
        figures["model_width_error_pct"] = model_error_pct(model.width, lane_eye.width)
    else:
        figures.update(model_worst_case_eye_mv=1e3 * predicted, tap_pre=taps[0],
                       tap_main=taps[1], tap_post=taps[2])
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures.update(cpu_s_per_bit=cpu / bits_simulated, bits_simulated=bits_simulated,
                   cpu_s=(own.ru_utime + own.ru_stime + cpu_after.ru_utime + cpu_after.ru_stime),
                   wall_s=time.time() - wall)
    for k in range(3):
        figures[f"eye{k}_height_mv"] = 1e3 * lane_eye.heights[k]
        figures[f"eye{k}_width_ui"] = lane_eye.widths[k]
    for k in range(4):
        figures[f"level_count{k}"] = int(result["level_counts"][k])
    figures["pair_count_min"] = int(result["pair_counts"].min())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    np.savez(folder / "lane_waves.npz", t=t, far=waves["far"], near=waves["near"],
             sent=sent, t_first=result["t_first"], phase_ui=result["phase"],
             symbols=result["symbols"], prbs=prbs, pair_counts=result["pair_counts"])
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["lane", "behavioural", "shortest"])
    parser.add_argument("--solver", choices=["klu", "default"], default="klu")
    parser.add_argument("--symbols", type=int, help="a short deck of this many symbols")
    args = parser.parse_args()
    try:
        if args.mode == "shortest":
            print(shortest_judged(stream_choice()[0]))
        else:
            run(args.mode, args.solver, args.symbols)
    except (spice.SimulationError, blocks.BenchError, ValueError, OSError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
