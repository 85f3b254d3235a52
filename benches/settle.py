#!/usr/bin/env python3
"""Pad settling after a new held DAC code, the driver into the lane's channel.

python3 benches/settle.py driver   the segments at the corner's trim code
python3 benches/settle.py ideal    a linear Thevenin DAC of the legs' conductances in their place
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import blocks_decks  # noqa: E402
import spice  # noqa: E402
import trim  # noqa: E402
from model import channel  # noqa: E402

UI = 400e-12
CK625 = 4 * UI
EDGE = 40e-12                 # clock and data edges
SOURCE_OHM = 50.0             # clock sources
DATA_OHM = 1000.0             # q and qb sources
FIRST_EDGE = 1.6e-9
STEP = 2e-9                   # first code change
WINDOW = 2000e-9              # from one code change to the next
AVERAGE = 4 * UI              # the held pads ripple at the UI rate
CODES = (0, 63, 0, 42)        # start, then one step a window
SEGMENTS = [("b0", "tx_seg_b1", 0), ("b1", "tx_seg_b2", 1), ("b2", "tx_seg_b4", 2),
            ("b3", "tx_seg_b8", 3), ("t0", "tx_seg_t", 4), ("t1", "tx_seg_t", 5),
            ("t2", "tx_seg_t", 6)]


def slice_bit(code, slice_index):
    if slice_index < 4:
        return (code >> slice_index) & 1
    return int((code >> 4) > slice_index - 4)


def pwl(times, values):
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in zip(times, values)) + ")"


def held_pwl(levels, high):
    """A static source that takes levels[m] at STEP + (m - 1)*WINDOW."""
    times, values = [0.0], [levels[0] * high]
    for m in range(1, len(levels)):
        t = STEP + (m - 1) * WINDOW
        times += [t, t + EDGE]
        values += [levels[m - 1] * high, levels[m] * high]
    return pwl(times, values)


def clock_source(name, delay, vdd):
    width = CK625 / 2 - EDGE
    return [f"v{name} {name}_src 0 pulse(0 {vdd} {delay:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{width:.6e} {CK625:.6e})",
            f"r{name} {name}_src {name} {SOURCE_OHM}"]


def load_lines():
    return [".include channel.sp",
            "xcnp padp 0 cparasitic C=200f",
            "xcnn padn 0 cparasitic C=200f",
            "xchan padp padn outp outn channel",
            "xcfp outp 0 cparasitic C=200f",
            "xcfn outn 0 cparasitic C=200f",
            "rterm outp outn 100"]


def driver_deck(zpu, zpd, t_stop, vdd, cells_text=None):
    lines = ["* settle: held DAC codes through the segments into the channel",
             ".include header.spice",
             ".include cells.spice"]
    lines += blocks_decks.level_includes(cells_text, ["tx_mux41", "tx_seg_t", "tx_seg_b"])
    lines.append("vdd vdd 0 {vdd}")

    # CLOCKS
    # Buffered and loaded as tx_top buffers and loads them.
    for k, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        lines += clock_source(name, FIRST_EDGE + k * UI, vdd)
        lines.append(f"xbuf{name} {name} c{name} vdd 0 tx_clkbuf")
        lines.append(f"xcc{name} c{name} 0 cparasitic C=60f")

    # TRIM
    for side, code in (("zpu", zpu), ("zpd", zpd)):
        for b in range(5):
            lines.append(f"v{side}{b} {side}{b} 0 {vdd if (code >> b) & 1 else 0}")
    zpins = " ".join([f"zpu{b}" for b in range(5)] + [f"zpd{b}" for b in range(5)])

    # SEGMENTS
    # q and qb are held through each window, so every phase of the 4:1 stage
    # passes the same bit and the pads sit at the held code.
    for name, cell, index in SEGMENTS:
        bits = [slice_bit(code, index) for code in CODES]
        lines.append(f"vq{name} q{name}_src 0 " + held_pwl(bits, vdd))
        lines.append(f"rq{name} q{name}_src q{name} {DATA_OHM}")
        lines.append(f"vqb{name} qb{name}_src 0 " + held_pwl([1 - b for b in bits], vdd))
        lines.append(f"rqb{name} qb{name}_src qb{name} {DATA_OHM}")
        q = " ".join([f"q{name}"] * 4 + [f"qb{name}"] * 4)
        lines.append(f"x{name} {q} cck0 cck90 cck180 cck270 {zpins} padp padn vdd 0 {cell}")

    lines += load_lines()
    lines.append(".options klu rshunt=1e12")
    lines += control_lines(t_stop)
    return "\n".join(lines) + "\n"


def thevenin(code, pull_up, pull_down, vdd):
    """Open-circuit voltage and conductance of one pad at a held code, legs linear."""
    conductance = (code * pull_up + (63 - code) * pull_down) / 63
    return vdd * code * pull_up / 63 / conductance, conductance


def ideal_deck(t_stop, vdd, pull_up=0.02, pull_down=0.02, dead_start=False):
    """Each pad a Thevenin source of the held code, from the legs' conductances at vdd/2.

    With dead_start the pads are undriven until the first step, as the driver's
    are before its clocks run, so the two decks can be compared edge for edge.
    """
    lines = ["* settle: held DAC codes through a linear Thevenin DAC into the channel",
             ".include header.spice",
             ".include cells.spice"]
    for pad, codes in (("p", CODES), ("n", [63 - c for c in CODES])):
        sources = [thevenin(c, pull_up, pull_down, vdd) for c in codes]
        if dead_start:
            sources[0] = (0.0, 0.0)
        lines.append(f"vopen{pad} open{pad} 0 " + held_pwl([v for v, _ in sources], 1.0))
        lines.append(f"vgout{pad} gout{pad} 0 " + held_pwl([g for _, g in sources], 1.0))
        # current into the pad
        lines.append(f"bdac{pad} 0 pad{pad} I = v(gout{pad})*(v(open{pad}) - v(pad{pad}))")
    lines += load_lines()
    lines += control_lines(t_stop)
    return "\n".join(lines) + "\n"


def control_lines(t_stop):
    return [".control",
            "set num_threads=1",
            "save padp padn",
            f"tran 5p {t_stop:.6e} 0 20p",
            "wrdata settle.dat v(padp) v(padn)",
            ".endc",
            ".end"]


# FIGURES

def settling_time(t, v, t_step, t_end, tolerance, final=None, average=AVERAGE):
    """Time from t_step until v, averaged over `average`, stays within tolerance of final.

    Without a final value the mean over the last `average` before t_end is
    taken, which reads short where the tail outlasts the window. Raises when
    v is still outside at t_end - 2 average, so a window too short is a
    failure rather than a figure.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(t) < 10 or len(t) != len(v) or not np.all(np.isfinite(v)):
        raise ValueError("no usable waveform")
    if not (t[0] <= t_step < t_end - 2 * average <= t[-1] - average):
        raise ValueError("step and window do not fit the waveform")
    step = average / 80
    grid = np.arange(t_step, t_end, step)
    on_grid = np.interp(grid, t, v)
    width = int(round(average / step))
    kernel = np.ones(width) / width
    smooth = np.convolve(on_grid, kernel, mode="valid")
    centres = grid[:len(smooth)] + average / 2
    if final is None:
        final = smooth[-1]
    outside = np.nonzero(np.abs(smooth - final) > tolerance)[0]
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    if centres[last] > t_end - 2 * average:
        raise ValueError("still moving at the end of the window")
    return centres[last + 1] - t_step, final


def read_waves(path, rows=100):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 4 or len(data) < rows:
        raise spice.SimulationError(f"{path}: unexpected wrdata shape {data.shape}")
    return data[:, 0], data[:, 1], data[:, 3]


def residual(t, v, t_end, final, average=AVERAGE):
    """Mean of v over the last `average` before t_end, less the final value."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(t) < 2 or len(t) != len(v) or not np.all(np.isfinite(v)):
        raise ValueError("no usable waveform")
    if not (t[0] <= t_end - average and t_end <= t[-1]):
        raise ValueError("window end outside the waveform")
    grid = np.linspace(t_end - average, t_end, 81)
    return float(np.mean(np.interp(grid, t, v))) - final


def figures(t, padp, padn, vdd, levels, settled=True):
    """Settling to vdd/1008 of the dc level (settled) or the residual at each window's end.

    Without levels only the pads' mean at each window's end is given.
    """
    tolerance = vdd / 1008
    results = {}
    for m in range(1, len(CODES)):
        t_step = STEP + (m - 1) * WINDOW
        t_end = t_step + WINDOW
        name = f"{CODES[m - 1]}_{CODES[m]}"
        for side, (pad, wave) in enumerate((("padp", padp), ("padn", padn))):
            if levels is None:
                results[f"end_{pad}_{name}_v"] = residual(t, wave, t_end, 0.0)
                continue
            final = levels[CODES[m]][side]
            results[f"residual_{pad}_{name}_mv"] = 1e3 * residual(t, wave, t_end, final)
            if settled:
                settle, _ = settling_time(t, wave, t_step, t_end, tolerance, final)
                results[f"settle_{pad}_{name}_ns"] = settle * 1e9
    if settled:
        results["settle_worst_ns"] = max(v for k, v in results.items() if k.startswith("settle_"))
    return results


def dc_levels(make_deck, folder):
    """padp and padn at each held code, from the operating point of a deck held there."""
    global CODES
    codes, levels = CODES, {}
    try:
        for code in sorted(set(codes)):
            CODES = (code,)
            deck = make_deck(40e-12).replace("tran 5p", "tran 1p")
            spice.run(deck, folder, f"dc{code}")
            t, padp, padn = read_waves(folder / "settle.dat", rows=2)
            levels[code] = (padp[0], padn[0])
    finally:
        CODES = codes
    return levels


def run(mode, window, codes, settled, dead_start=False):
    global WINDOW, CODES
    WINDOW = window
    CODES = tuple(codes)
    vdd = spice.corner_vdd()
    folder = Path(os.environ.get("SIGNOFF_DIR") or
                  spice.ROOT / "build" / "runs" / f"settle-{mode}-{spice.corner_name()}")
    spice.prepare(folder)
    channel.write_spice(folder / "channel.sp")
    t_stop = STEP + (len(CODES) - 1) * WINDOW
    trim_folder = spice.prepare(folder / "trim")
    legs = spice.run(trim.DECK.replace("BITS", trim.bit_sources()), trim_folder, "trim")
    pull_up, pull_down = trim.conductances(legs, "gup"), trim.conductances(legs, "gdown")
    zpu, zpd = trim.nearest_code(pull_up), trim.nearest_code(pull_down)
    print(f"zpu_code = {zpu}")
    print(f"zpd_code = {zpd}")
    print(f"pull_up_ohm = {1 / pull_up[zpu]:.3f}")
    print(f"pull_down_ohm = {1 / pull_down[zpd]:.3f}")
    # The driver's pads are undriven at the operating point, before its clocks
    # run, so it has no dc level to settle to and is compared with the
    # Thevenin deck started the same way.
    if mode == "driver":
        levels = None
        deck = driver_deck(zpu, zpd, t_stop, vdd, (folder / "cells.spice").read_text())
    else:
        def make_deck(stop, dead_start=False):
            return ideal_deck(stop, vdd, pull_up[zpu], pull_down[zpd], dead_start)
        levels = dc_levels(make_deck, folder)
        for code, (p, n) in sorted(levels.items()):
            print(f"dc_padp_{code} = {p:.6f}")
            print(f"dc_padn_{code} = {n:.6f}")
        deck = make_deck(t_stop, dead_start)
        if dead_start:
            levels = None
    spice.run(deck, folder, "settle")
    t, padp, padn = read_waves(folder / "settle.dat")
    for key, value in figures(t, padp, padn, vdd, levels, settled).items():
        print(f"{key} = {value:.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["driver", "ideal"])
    parser.add_argument("--window-ns", type=float, default=WINDOW * 1e9)
    parser.add_argument("--codes", type=int, nargs="+", default=list(CODES))
    parser.add_argument("--residual-only", action="store_true",
                        help="a window too short to settle in: print the residuals only")
    parser.add_argument("--dead-start", action="store_true",
                        help="ideal deck: pads undriven before the first step, as the driver's")
    args = parser.parse_args()
    settled = not (args.residual_only or args.dead_start or args.mode == "driver")
    try:
        run(args.mode, args.window_ns * 1e-9, args.codes, settled, args.dead_start)
    except (spice.SimulationError, ValueError) as error:
        print(f"settle bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
