"""Least supply power of an ideal voltage-mode (SST) and current-mode (CML) driver."""

import numpy as np

from model import ffe

R_SOURCE = 50.0               # ohm a side
R_LOAD = 100.0                # ohm across the far-end pads, the channel lossless at dc


def check_resistors(r_source, r_load):
    if not (np.isfinite(r_source) and np.isfinite(r_load)) or r_source <= 0 or r_load <= 0:
        raise ValueError(f"source {r_source!r} and load {r_load!r} ohm must be positive")


def sst_power(codes, vdd, r_source=R_SOURCE, r_load=R_LOAD, code_max=ffe.CODE_MAX):
    """Supply power of an SST driver at each code, in W.

    At code k a fraction x = k / code_max of each side's units pulls padp up and
    the rest pulls it down, and padn the other way. Each side is then x * vdd
    (or (1 - x) * vdd) behind r_source, which gives

        P = vdd^2 * (2 x (1 - x) / r_source + (2 x - 1)^2 / (2 r_source + r_load))

    The first term flows from the pull-up to the pull-down units of each side,
    the second through the load.
    """
    check_resistors(r_source, r_load)
    codes = np.asarray(codes, dtype=float)
    if codes.size == 0 or not np.all(np.isfinite(codes)) or np.any((codes < 0) | (codes > code_max)):
        raise ValueError(f"codes must be a non-empty set within 0..{code_max}")
    if not np.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd!r}")
    x = codes / code_max
    return vdd ** 2 * (2 * x * (1 - x) / r_source + (2 * x - 1) ** 2 / (2 * r_source + r_load))


def sst_floor(codes, weights, vdd, r_source=R_SOURCE, r_load=R_LOAD):
    """Mean SST supply power over codes held for the given weights (times), in W."""
    weights = np.asarray(weights, dtype=float)
    power = sst_power(codes, vdd, r_source, r_load)
    if weights.shape != power.shape or np.any(weights < 0) or not np.all(np.isfinite(weights)):
        raise ValueError("weights must be one finite, non-negative number a code")
    if weights.sum() <= 0:
        raise ValueError("the weights hold no time")
    return float(np.sum(weights * power) / weights.sum())


def sst_peak_swing(vdd, r_source=R_SOURCE, r_load=R_LOAD):
    """Voltage across the load at the outer codes, in V (half the peak-to-peak swing)."""
    check_resistors(r_source, r_load)
    return vdd * r_load / (2 * r_source + r_load)


def cml_floor(vdd, swing, r_source=R_SOURCE, r_load=R_LOAD):
    """Supply power of a current-mode driver that puts swing across the load at its outer level, in W.

    The tail current is steered between two sides, each with r_source to vdd, so
    the load sees r_source * r_load / (2 r_source + r_load) of it at full steering,
    and the supply carries the whole tail at every level:

        P = vdd * swing * (2 r_source + r_load) / (r_source * r_load)
    """
    check_resistors(r_source, r_load)
    if not (np.isfinite(vdd) and np.isfinite(swing)) or vdd <= 0 or swing <= 0:
        raise ValueError(f"vdd {vdd!r} and swing {swing!r} must be positive")
    return vdd * swing * (2 * r_source + r_load) / (r_source * r_load)


def window_weights(t_first_code, ui, count, start, stop):
    """Time in [start, stop] of each of count codes, code m held from t_first_code + m * ui."""
    if not all(np.isfinite(v) for v in (t_first_code, ui, start, stop)) or ui <= 0 or stop <= start:
        raise ValueError(f"bad window {start!r} to {stop!r} or UI {ui!r}")
    begins = t_first_code + ui * np.arange(count)
    ends = begins + ui
    if count < 1 or start < begins[0] or stop > ends[-1]:
        raise ValueError("the window is not inside the codes")
    return np.clip(np.minimum(ends, stop) - np.maximum(begins, start), 0.0, None)
