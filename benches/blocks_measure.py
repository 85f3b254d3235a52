"""Figures of the blocks bench from its block runs."""

from pathlib import Path

import numpy as np

from model import measure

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


def ladder_taps(path, starts, settled=0.1e-3):
    """Tap voltage against tap_sel from the count's wrdata file, read late in each hold.

    starts holds the start of every tap and the end of the last. Each tap is
    read 95 % of the way through its hold and must lie within `settled` of its
    reading at 70 %.
    """
    starts = np.asarray(starts, dtype=float)
    if starts.shape != (LADDER_TAPS + 1,) or np.any(np.diff(starts) <= 0):
        raise ValueError("need rising start times of 256 taps and the end of the last")
    data = np.loadtxt(Path(path), ndmin=2)
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < LADDER_TAPS:
        raise ValueError(f"{path}: expected rows of time and tap voltage, got {data.shape}")
    t, v = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)) or np.any(np.diff(t) <= 0):
        raise ValueError(f"{path}: not a finite rising time record")
    holds = np.diff(starts)
    late = starts[:-1] + 0.95 * holds
    if t[-1] < late[-1]:
        raise ValueError(f"{path}: the record stops before the last tap")
    taps = np.interp(late, t, v)
    early = np.interp(late - 0.25 * holds, t, v)
    worst = int(np.argmax(np.abs(taps - early)))
    if abs(taps[worst] - early[worst]) > settled:
        raise ValueError(f"tap {worst} has not settled: {1e3 * (taps[worst] - early[worst]):.3f} mV "
                         f"in the last quarter of its step")
    return taps


# COMPARATOR

def flip_point(path, strobe, vdd, rising=True):
    """Input (node less tap) where the decisions change, and the width of the band where they mix.

    Each step's decision is read just before the input moves again. Below the
    band every decision is one value and above it every one is the other. The
    flip point is the middle of the span from the first decision of the upper
    value to the last of the lower one; a clean flip has no band and puts the
    point in the middle of its step.
    """
    data = np.loadtxt(Path(path), ndmin=2)
    if data.ndim != 2 or data.shape[1] != 4 or len(data) < 4:
        raise ValueError(f"{path}: expected time, out, time, step rows, got {data.shape}")
    t, out, step = data[:, 0], data[:, 1], data[:, 3]
    if not np.all(np.isfinite(data)) or np.any(np.diff(t) <= 0):
        raise ValueError(f"{path}: not a finite rising time record")
    count = int(np.floor(t[-1] / strobe + 1e-6))
    if count < 3:
        raise ValueError(f"{path}: fewer than three strobes")
    late = (np.arange(count) + 0.95) * strobe
    decisions = np.interp(late, t, out)
    if np.any((decisions > 0.2 * vdd) & (decisions < 0.8 * vdd)):
        raise ValueError("a decision sits between the rails")
    upper = (decisions > vdd / 2) == rising
    if upper[0] or not upper[-1]:
        direction = "rise" if rising else "fall"
        raise ValueError(f"decisions do not {direction} with the input over the staircase: "
                         f"first {int(decisions[0] > vdd / 2)}, last {int(decisions[-1] > vdd / 2)}")
    inputs = np.interp(late, t, step)
    first_upper = int(np.argmax(upper))
    last_lower = int(np.flatnonzero(~upper)[-1])
    return (float((inputs[first_upper] + inputs[last_lower]) / 2),
            float(max(0.0, inputs[last_lower] - inputs[first_upper])))


def comparator_model(straight, swapped):
    """Plus-input offset and tap shift from the flip points of the two orders.

    Straight, the node is on the plus input and its flip sits at shift - offset;
    swapped, the tap is, and its flip sits at shift + offset. A shift that
    follows the tap in both orders (kickback into the ladder) is not cancelled
    by the swap, so it goes into the ladder table.
    """
    return (swapped - straight) / 2, (swapped + straight) / 2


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
