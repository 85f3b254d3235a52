#!/usr/bin/env python3
"""PRBS7 PAM4 through the lane and the channel, decoded at the far end.

python3 benches/lane.py lane          the transistor lane at $SIGNOFF_CORNER
python3 benches/lane.py behavioural   an ideal 50 ohm DAC in place of tx_top
"""

import argparse
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import spice  # noqa: E402
from model import channel, ffe, measure  # noqa: E402

UI = 400e-12
CK312 = 8 * UI
CK625 = 4 * UI
EDGE = 40e-12                 # bench clock and data edges
SOURCE_OHM = 50.0             # clock sources
FIRST_EDGE = 1.6e-9           # first ck0 and ck312 rising edge
NOMINAL_LEVELS = (0, 21, 42, 63)
NOMINAL_TRIM = 15             # zpu and zpd nearest 50 ohm at typical (tb_leg)
FIRST_JUDGED = 8              # the first ck312 cycle is start-up
JUDGED = 130                  # at least 127 judged symbols
ARRIVAL = 13e-9               # first symbol at the far end, with margin: flops, 8:4,
                              # 4:1, pre-driver and legs about 6 ns, channel 3.7 ns
SPICE_LEVELS = ["tx_ser84", "tx_mux41", "tx_seg_t", "tx_seg_b", "tx_slice", "tx_top"]


# STIMULUS

def symbol_stream(n_symbols):
    bits = ffe.prbs7(2 * n_symbols)
    return np.asarray(ffe.gray_symbols(bits), dtype=int)


def trained_taps(pulse, vdd):
    # code 0 to 63 moves the differential source from -vdd to +vdd
    training = ffe.train_taps(pulse.volts, pulse.samples_per_ui, pulse.main, swing=2 * vdd)
    return tuple(int(t) for t in training.taps), training.height


def pwl(times, values):
    points = " ".join(f"{t:.6e} {v}" for t, v in zip(times, values))
    return f"pwl({points})"


def bit_pwl(bits, t_change, period, high):
    """A data source that takes bits[c] at t_change + c*period with real edges."""
    times, values = [0.0], [high if bits[0] else 0.0]
    for c in range(1, len(bits)):
        if bits[c] != bits[c - 1]:
            t = t_change + c * period
            times += [t, t + EDGE]
            values += [high if bits[c - 1] else 0.0, high if bits[c] else 0.0]
    return pwl(times, values)


def clock_source(name, node, delay, period, vdd):
    width = period / 2 - EDGE
    return (f"v{name} {node}_src 0 pulse(0 {vdd} {delay:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{width:.6e} {period:.6e})\n"
            f"r{name} {node}_src {node} {SOURCE_OHM}\n")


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


def transistor_deck(words, t_stop, vdd):
    lines = ["* lane: PRBS7 PAM4 through tx_top and the channel"]
    lines += common_lines(vdd)
    lines.append(f".include {spice.STDCELLS}")
    for level in SPICE_LEVELS:
        lines.append(f".include $ROOT/spice/{level}.sp")

    # CLOCKS
    for k, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        lines.append(clock_source(name, name, FIRST_EDGE + k * UI, CK625, vdd))
    lines.append(clock_source("ck312", "ck312", FIRST_EDGE, CK312, vdd))

    # SLICE WORDS FROM KIT FLOPS
    # The flops sit on their own supply so the lane's power leaves them out.
    # Their clock comes through a buffer tree and a delay gate, standing in for
    # the routed tree's insertion delay.
    lines.append("vddd vdd_d 0 {vdd}")
    lines.append("xckd0 ckd0 ck312 vdd_d 0 sg13g2_dlygate4sd3_1")
    lines.append("xckd1 ckd1 ckd0 vdd_d 0 sg13g2_buf_4")
    for g in range(7):
        lines.append(f"xckd2_{g} ckd2_{g} ckd1 vdd_d 0 sg13g2_buf_4")
    bits = np.array([[(w >> i) & 1 for i in range(56)] for w in words])
    # D changes half a cycle before the flops' edge
    t_change = FIRST_EDGE - CK312 / 2
    for i in range(56):
        lines.append(f"vd{i} dsrc{i} 0 " + bit_pwl(bits[:, i], t_change, CK312, vdd))
        lines.append(f"xfd{i} d{i} dn{i} ckd2_{i // 8} dsrc{i} vdd_d vdd_d 0 sg13g2_dfrbp_1")

    # DUT
    trim = [(NOMINAL_TRIM >> b) & 1 for b in range(5)]
    for side in ("zpu", "zpd"):
        for b in range(5):
            lines.append(f"v{side}{b} {side}{b} 0 {vdd if trim[b] else 0}")
    dpins = " ".join(f"d{i}" for i in range(56))
    zpins = " ".join([f"zpu{b}" for b in range(5)] + [f"zpd{b}" for b in range(5)])
    lines.append(f"xtop ck0 ck90 ck180 ck270 ck312 {dpins} {zpins} padp padn vdd 0 tx_top")
    lines.append("xchan padp padn outp outn channel")
    lines += control_lines(t_stop)
    return "\n".join(lines) + "\n"


def behavioural_deck(codes, t_first, t_stop, vdd):
    """An ideal SST DAC: each pad is vdd*code/63 behind 50 ohm."""
    lines = ["* lane: PRBS7 PAM4 through an ideal DAC and the channel"]
    lines += common_lines(vdd)
    times = [0.0]
    vp, vn = [vdd * codes[0] / 63], [vdd * (63 - codes[0]) / 63]
    for m in range(1, len(codes)):
        t = t_first + m * UI
        times += [t, t + EDGE]
        vp += [vp[-1], vdd * codes[m] / 63]
        vn += [vn[-1], vdd * (63 - codes[m]) / 63]
    lines.append("vdacp dacp 0 " + pwl(times, vp))
    lines.append("vdacn dacn 0 " + pwl(times, vn))
    lines.append("rdacp dacp padp 50")
    lines.append("rdacn dacn padn 50")
    lines.append("xcnp padp 0 cparasitic C=200f")
    lines.append("xcnn padn 0 cparasitic C=200f")
    lines.append("xchan padp padn outp outn channel")
    lines += control_lines(t_stop)
    return "\n".join(lines) + "\n"


def control_lines(t_stop):
    return [
        ".control",
        "set num_threads=1",
        "save outp outn padp padn vdd#branch",
        # the time-step control refines the edges, the bound only holds the flat parts
        f"tran 5p {t_stop:.6e} 0 20p",
        "wrdata lane.dat v(outp) v(outn) v(padp) v(padn) i(vdd)",
        ".endc",
        ".end",
    ]


# FIGURES

def read_waves(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 10 or len(data) < 100:
        raise spice.SimulationError(f"{path}: unexpected wrdata shape {data.shape}")
    t = data[:, 0]
    return dict(t=t, far=data[:, 1] - data[:, 3], near=data[:, 5] - data[:, 7],
                supply=-data[:, 9])


def judge(t, far, sent, first_judged, t_window):
    """Align the far end with the sent symbols, measure the eye and count errors."""
    alignment = measure.best_alignment(t, far, sent, UI, *t_window)
    n0 = max(first_judged, alignment.first_symbol)
    # the main cursor goes out one symbol late, so the last sent symbol is never whole
    n1 = min(alignment.last_symbol, len(sent) - 2)
    levels = sent[n0:n1]
    t_first = alignment.t_symbol0 + n0 * UI
    eye = measure.eye_metrics(t, far, levels, t_first, UI)
    thresholds = eye.thresholds
    if eye.height <= 0:
        # a closed eye has no centre, so slice halfway between the mean levels
        means = measure.mean_levels(t, far, levels, t_first, UI, eye.phase)
        thresholds = (means[:-1] + means[1:]) / 2
    received = measure.decode(t, far, t_first + eye.phase * UI, UI, thresholds, len(levels))
    errors = int(np.count_nonzero(received != levels))
    return dict(errors=errors, symbols=len(levels), eye=eye, t_first=t_first)


def run(mode):
    vdd = spice.corner_vdd()
    folder = Path(os.environ.get("SIGNOFF_DIR") or
                  spice.ROOT / "build" / "runs" / f"lane-{mode}-{spice.corner_name()}")
    spice.prepare(folder)
    channel.write_spice(folder / "channel.sp")

    pulse = channel.pulse_response(ui=UI)
    taps, predicted = trained_taps(pulse, vdd)
    last = FIRST_JUDGED + JUDGED + 2
    cycles = -(-(last + 8) // 8)
    sent = symbol_stream(8 * cycles)
    codes = ffe.ffe_codes(sent, taps, NOMINAL_LEVELS)
    words = ffe.slice_words(codes)

    if mode == "lane":
        t_stop = FIRST_EDGE + ARRIVAL + last * UI
        deck = transistor_deck(words, t_stop, vdd)
    else:
        t_first = FIRST_EDGE
        t_stop = t_first + (len(codes) + 12) * UI
        deck = behavioural_deck(codes, t_first, t_stop, vdd)

    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.time()
    spice.run(deck, folder, "lane")
    cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu_after.ru_utime - cpu_before.ru_utime) + (cpu_after.ru_stime - cpu_before.ru_stime)

    waves = read_waves(folder / "lane.dat")
    t = waves["t"]
    window = (FIRST_EDGE + FIRST_JUDGED * UI, t[-1] - UI)
    result = judge(t, waves["far"], sent, FIRST_JUDGED, window)
    eye = result["eye"]

    bits_simulated = 2 * (t_stop / UI)
    power = None
    if mode == "lane":
        span = (result["t_first"], result["t_first"] + result["symbols"] * UI)
        power = vdd * measure.time_average(t, waves["supply"], *span)

    figures = {
        "symbol_errors": result["errors"],
        "symbols": result["symbols"],
        "eye_height_mv": 1e3 * eye.height,
        "eye_width_ui": eye.width,
        "model_worst_case_eye_mv": 1e3 * predicted,
        "tap_pre": taps[0],
        "tap_main": taps[1],
        "tap_post": taps[2],
        "cpu_s_per_bit": cpu / bits_simulated,
        "bits_simulated": bits_simulated,
        "wall_s": time.time() - wall,
    }
    if power is not None:
        figures["power_mw"] = 1e3 * power
    for k in range(3):
        figures[f"eye{k}_height_mv"] = 1e3 * eye.heights[k]
        figures[f"eye{k}_width_ui"] = eye.widths[k]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    np.savez(folder / "lane_waves.npz", t=t, far=waves["far"], near=waves["near"],
             sent=sent, t_first=result["t_first"], phase_ui=eye.phase,
             symbols=result["symbols"])
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["lane", "behavioural"])
    args = parser.parse_args()
    try:
        run(args.mode)
    except (spice.SimulationError, ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
