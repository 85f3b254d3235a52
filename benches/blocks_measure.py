"""Figures of the blocks bench from its block runs."""

from pathlib import Path

import numpy as np

from model import calib, measure

TRIM_CODES = 32
DAC_CODES = 64


# REPLICA

def replica_tables(figures, vdd):
    """Pull-up and pull-down conductance (S) against trim code from the replica run.

    izq_c is the current into the zq source (the pull-down replica draws it out),
    irpu_c the one into the rpu source: the pull-up's current less the second
    pull-down's, which carries the same code as the first.
    """
    half = vdd / 2
    try:
        izq = np.array([figures[f"izq_{c}"] for c in range(TRIM_CODES)], dtype=float)
        irpu = np.array([figures[f"irpu_{c}"] for c in range(TRIM_CODES)], dtype=float)
    except KeyError as missing:
        raise ValueError(f"replica run did not print {missing}") from None
    pull_down = -izq / half
    pull_up = irpu / half + pull_down
    for name, table in (("pull-down", pull_down), ("pull-up", pull_up)):
        if not np.all(np.isfinite(table)) or np.any(table <= 0):
            raise ValueError(f"replica {name} conductance is not positive at every code")
        if np.any(np.diff(table) <= 0):
            raise ValueError(f"replica {name} conductance does not rise with code")
    return pull_up, pull_down


# LADDER

LADDER_TAPS = 256
HALF_TAP = 63


def ladder_table(figures, vdd):
    """Tap voltage against tap_sel from the string nodes that the ladder's operating point printed."""
    table = np.empty(LADDER_TAPS)
    for code in range(LADDER_TAPS):
        name = "tap_mid" if code % 64 == HALF_TAP else f"tap_{code}"
        if name not in figures:
            raise ValueError(f"ladder run did not print {name}")
        table[code] = figures[name]
    if not np.all(np.isfinite(table)) or np.any(table <= 0) or np.any(table >= vdd):
        raise ValueError("a ladder tap lies outside the supply")
    groups = table.reshape(4, 64)[:, :HALF_TAP]
    if np.any(np.diff(groups, axis=1) <= 0) or np.any(np.diff(groups[:, 0]) <= 0):
        raise ValueError("ladder taps do not rise with tap_sel")
    return table


def decode_check(path, codes, hold, table, vdd, read):
    """Worst deviation of the tap from its code's string node, read after each change of the decode run.

    Each code is held for hold and read read seconds after its change. A wrong
    selection lands at least one step (vdd/1008) away, so a tap more than half a
    step from its node fails the check.
    """
    if not 0 < read <= hold:
        raise ValueError(f"a read {read} s after the change must fall within the {hold} s hold")
    codes = list(codes)
    data = np.loadtxt(Path(path), ndmin=2)
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 2 * len(codes):
        raise ValueError(f"{path}: expected rows of time and tap voltage, got {data.shape}")
    t, v = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)) or np.any(np.diff(t) <= 0):
        raise ValueError(f"{path}: not a finite rising time record")
    late = np.arange(len(codes)) * hold + read
    if t[-1] < late[-1]:
        raise ValueError(f"{path}: the record stops before the last code")
    deviation = np.interp(late, t, v) - np.asarray(table)[codes]
    misses = [code for code, d in zip(codes, deviation) if abs(d) > vdd / 2016]
    if misses:
        raise ValueError(f"tap_sel {misses} do not select their string node: deviations "
                         + " ".join(f"{1e3 * d:.3f}" for d in deviation) + " mV")
    return float(deviation[np.argmax(np.abs(deviation))])


# COMPARATOR

def search_result(path, strobe, steps, vdd, toggles=2, strobe_high=3.2e-9):
    """Flip point, worst decision time and whether the comparator failed to follow the search.

    The record holds time, clk, out and the search's node offset (delta), with a
    prior strobe far to one side before every search and toggle strobe. The flip
    point is delta after the last step. Every decision is read at the end of the
    strobe's high phase and must sit at a rail. The comparator did not follow
    its input (the third value returned) where the prior decisions disagree,
    where every search decision is the same (the search ran to the end of its
    reach) or where a toggle strobe leaves out where the prior strobe put it.
    The decision time is clk at the cell's pin (half supply) to out (half
    supply) on the toggle strobes.
    """
    data = np.loadtxt(Path(path), ndmin=2)
    if data.ndim != 2 or data.shape[1] != 6 or len(data) < 10:
        raise ValueError(f"{path}: expected time, clk, out, delta columns, got {data.shape}")
    t, clk, out, delta = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    if not np.all(np.isfinite(data)) or np.any(np.diff(t) <= 0):
        raise ValueError(f"{path}: not a finite rising time record")
    count = 2 * (steps + toggles)
    if t[-1] < (count + 0.5) * strobe:
        raise ValueError(f"{path}: the record stops before the last strobe")
    rises = (np.arange(count) + 1) * strobe
    decisions = np.interp(rises + strobe_high, t, out)
    if np.any((decisions > 0.2 * vdd) & (decisions < 0.8 * vdd)):
        raise ValueError(f"{path}: a decision sits between the rails")
    high = decisions > vdd / 2
    prior, search = high[0::2], high[1:2 * steps:2]
    flip = float(np.interp(rises[2 * steps - 1] + strobe / 2, t, delta))
    lost = bool(np.any(prior != prior[0]) or np.all(search == search[0]))
    if lost:
        return flip, float("nan"), True

    half = vdd / 2
    times = []
    for k in range(2 * steps + 1, count, 2):
        window = (t >= rises[k] - 0.5 * strobe_high) & (t <= rises[k] + 2 * strobe_high)
        tw, cw, ow = t[window], clk[window], out[window]
        edge = np.flatnonzero((cw[:-1] < half) & (cw[1:] >= half))
        if len(edge) != 1:
            raise ValueError(f"{path}: no single clk rise at strobe {k}")
        start = crossing(tw, cw, edge[0], half)
        turns = np.flatnonzero(np.diff(np.sign(ow - half)) != 0)
        turns = turns[tw[turns] >= start - 1e-12]
        if not len(turns):
            return flip, float("nan"), True
        times.append(crossing(tw, ow, turns[0], half) - start)
    return flip, max(times), False


def crossing(t, v, index, level):
    """Time where v crosses level between samples index and index + 1."""
    v0, v1 = v[index], v[index + 1]
    return float(t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index]))


def order_offsets(flip, swapped):
    """Offset on the comparator's plus input from the flip point (node less tap) of one order.

    Straight, the node is on the plus input and flips at -offset; swapped, the
    tap is, and the node flips at +offset.
    """
    return flip if swapped else -flip


class OffsetCalibration(calib.Calibration):
    """The calibration model with a measured offset for each swap order against common mode.

    The offset of a decision is interpolated at its node's voltage between the
    common modes measured, and held beyond the outer two.
    """

    def __init__(self, *tables, common_modes, straight, swapped, **options):
        super().__init__(*tables, **options)
        self.common_modes = np.asarray(common_modes, dtype=float)
        self.straight = np.asarray(straight, dtype=float)
        self.swapped = np.asarray(swapped, dtype=float)
        shape = self.common_modes.shape
        if (len(shape) != 1 or shape[0] < 1 or self.straight.shape != shape
                or self.swapped.shape != shape):
            raise ValueError("need one straight and one swapped offset at each common mode")
        if not (np.all(np.isfinite(self.common_modes)) and np.all(np.isfinite(self.straight))
                and np.all(np.isfinite(self.swapped))):
            raise ValueError("comparator offsets and common modes must be finite")
        if np.any(np.diff(self.common_modes) <= 0):
            raise ValueError("common modes must rise")

    def offset(self, node, swap):
        return float(np.interp(node, self.common_modes, self.swapped if swap else self.straight))

    def decision(self, cal_sel, tap_sel, swap, zpu, zpd, code):
        if self.comparator.stuck is not None:
            return int(self.comparator.stuck)
        node = self.node(cal_sel, zpu, zpd, code)
        tap = self.ladder[tap_sel]
        plus, minus = (tap, node) if swap else (node, tap)
        return int(plus - minus + self.offset(node, swap) > 0)


# PAD LEVELS

def read_levels(path):
    """padp and padn against DAC code from the levels sweep's wrdata file."""
    data = np.loadtxt(Path(path), ndmin=2)
    if data.shape != (DAC_CODES, 4):
        raise ValueError(f"{path}: expected {DAC_CODES} codes of 4 columns, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a level is not finite")
    if np.any(np.abs(data[:, 0] - np.arange(DAC_CODES)) > 1e-6):
        raise ValueError(f"{path}: the sweep did not step codes 0 to 63")
    return data[:, 1], data[:, 3]


def differential_levels(padp, padn, codes):
    padp, padn = np.asarray(padp, dtype=float), np.asarray(padn, dtype=float)
    if padp.shape != (DAC_CODES,) or padn.shape != (DAC_CODES,):
        raise ValueError("pad tables must hold 64 codes each")
    codes = list(codes)
    if len(codes) != 4 or any(not 0 <= c < DAC_CODES for c in codes):
        raise ValueError(f"need four codes in 0..63, got {codes}")
    return padp[codes] - padn[codes]


def level_rlm(padp, padn, codes):
    """RLM of the four differential levels that the codes give."""
    return measure.rlm(differential_levels(padp, padn, codes))


def swing(padp, padn):
    """Differential peak-to-peak between codes 0 and 63."""
    low, high = differential_levels(padp, padn, (0, 21, 42, 63))[[0, 3]]
    if high <= low:
        raise ValueError("code 63 does not sit above code 0")
    return float(high - low)


# OUTPUT IMPEDANCE

def read_impedance(path):
    """Frequency and complex pad-difference impedance from an ac wrdata file."""
    data = np.loadtxt(Path(path), ndmin=2)
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 2:
        raise ValueError(f"{path}: expected rows of frequency, real and imaginary, got {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: not a finite rising frequency sweep")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def driver_impedance(z_total, load_ohm):
    """The driver's own impedance, with the load across the pads taken out."""
    if not np.isfinite(load_ohm) or load_ohm <= 0:
        raise ValueError(f"load must be a positive resistance, got {load_ohm}")
    z_total = np.asarray(z_total, dtype=complex)
    if np.any(~np.isfinite(z_total)) or np.any(z_total.real <= 0):
        raise ValueError("measured impedance must be finite with a positive real part")
    admittance = 1 / z_total - 1 / load_ohm
    if np.any(admittance.real <= 0):
        raise ValueError("measured impedance is not below the load alone")
    return 1 / admittance


def return_loss_db(z, reference_ohm=100.0):
    """-20 log10 |reflection| of z against the reference, at each point."""
    z = np.asarray(z, dtype=complex)
    reflection = np.abs((z - reference_ohm) / (z + reference_ohm))
    return -20 * np.log10(np.maximum(reflection, 1e-12))


def worst_from(values, target):
    """The value furthest from target."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("need finite values")
    return float(values[np.argmax(np.abs(values - target))])


def unfinished_searches(folder, runs, stop):
    """Comparator runs whose record is missing or ends before the deck's stop time."""
    unfinished = []
    for run in runs:
        path = Path(folder) / f"comparator_{run}.dat"
        try:
            last = np.loadtxt(path, ndmin=2)[-1, 0]
        except (OSError, ValueError, IndexError):
            unfinished.append(run)
            continue
        if last < stop * (1 - 1e-6):
            unfinished.append(run)
    return unfinished
