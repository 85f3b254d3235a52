from dataclasses import dataclass
from typing import Optional

import numpy as np

VDD = 1.2
R_PRECISION = 196.9                 # zq resistor, 63/16 of 50 ohm
R_LOAD = 100.0                      # differential termination
TRIM_CODES = 32
DAC_CODES = 64
UNITS = 63                          # DAC units on each pad
SEGMENT_UNITS = 16                  # units in the replica (one T segment)
LADDER_TAPS = 256
TAP_HALF = 63                       # j of the vdd/2 tap in every group
LEVEL_LIMIT = 0.52                  # LSB, inner level error after trim
RPPD_SPREAD = {"typ": 0.0, "fast": -0.108, "slow": 0.123}

# NOMINAL FIGURES
# For the model's own tests and for benches run without the blocks. The logic
# and blocks benches close their loops on tables from block runs.
POLY_SHARE = 0.85                   # poly part of a leg's resistance at typical
TRIM_STEP = 0.015                   # conductance of one trim code, of the target
CENTRE_CODE = {"pull_down": 15.5, "pull_up": 16.0}    # code at the target conductance at typical
NOMINAL_OFFSET = 0.002              # comparator offset, V


# REPLICA

def nominal_replica(leg, spread):
    """Replica conductance against trim code at vdd/2, in S.

    G(c) = (1 + TRIM_STEP (c - centre)) / (R_PRECISION (1 + POLY_SHARE spread))
    """
    codes = np.arange(TRIM_CODES)
    return (1 + TRIM_STEP * (codes - CENTRE_CODE[leg])) / (R_PRECISION * (1 + POLY_SHARE * spread))


# LADDER

def ladder_tap(tap_sel, vdd=VDD):
    """tap_sel = {k, j}: vdd (1/4 + k/6 + (j - 31)/1008), and vdd/2 for j = 63."""
    group, j = tap_sel >> 6, tap_sel & 63
    if j == TAP_HALF:
        return vdd / 2
    return vdd * (0.25 + group / 6 + (j - 31) / 1008)


def nominal_ladder(vdd=VDD):
    # a ladder of one resistor type keeps its ratios over the rppd spread
    return np.array([ladder_tap(t, vdd) for t in range(LADDER_TAPS)])


# PAD LEVELS

def pad_levels(unit_up, unit_down, vdd=VDD, r_load=R_LOAD):
    """padp and padn against DAC code with the FFE off, from per-unit conductances.

    Each pad is a Thevenin source of c pull-up and 63 - c pull-down units (padn the complement),
    and the two meet through r_load.
    """
    codes = np.arange(DAC_CODES)
    up_p, down_p = codes * unit_up, (UNITS - codes) * unit_down
    up_n, down_n = (UNITS - codes) * unit_up, codes * unit_down
    source_p, r_p = vdd * up_p / (up_p + down_p), 1 / (up_p + down_p)
    source_n, r_n = vdd * up_n / (up_n + down_n), 1 / (up_n + down_n)
    current = (source_p - source_n) / (r_p + r_n + r_load)
    return source_p - current * r_p, source_n + current * r_n


def crossing(table, target):
    """Fractional code where a rising table meets target, by linear interpolation."""
    table = np.asarray(table, dtype=float)
    if np.any(np.diff(table) <= 0):
        raise ValueError("table must rise with code")
    return float(np.interp(target, table, np.arange(len(table)), left=-np.inf, right=np.inf))


# COMPARATOR

@dataclass
class Comparator:
    offset: float = 0.0                 # V, referred to the plus input
    stuck: Optional[int] = None         # decision of a stuck comparator
    noise: float = 0.0                  # V rms, input-referred, drawn from a fixed seed
    seed: int = 1

    def __post_init__(self):
        self._random = np.random.default_rng(self.seed)

    def decide(self, plus, minus):
        if self.stuck is not None:
            return int(self.stuck)
        noise = self.noise * self._random.standard_normal() if self.noise else 0.0
        return int(plus - minus + self.offset + noise > 0)


# CALIBRATION MODEL

class Calibration:
    """Tables that close the calibration loops: replica, ladder, pad levels and comparator.

    pull_up, pull_down: replica conductance (S) at vdd/2 against trim code 0..31
    ladder: tap voltage against tap_sel 0..255
    padp, padn: pad voltage against DAC code 0..63, FFE off
    """

    def __init__(self, pull_up, pull_down, ladder, padp, padn, comparator=None,
                 vdd=VDD, r_precision=R_PRECISION):
        self.pull_up = self._table(pull_up, TRIM_CODES, "pull_up", positive=True)
        self.pull_down = self._table(pull_down, TRIM_CODES, "pull_down", positive=True)
        self.ladder = self._table(ladder, LADDER_TAPS, "ladder")
        self.padp = self._table(padp, DAC_CODES, "padp")
        self.padn = self._table(padn, DAC_CODES, "padn")
        self.comparator = comparator or Comparator()
        self.vdd = float(vdd)
        self.r_precision = float(r_precision)

    @staticmethod
    def _table(values, length, name, positive=False):
        values = np.asarray(values, dtype=float)
        if values.shape != (length,):
            raise ValueError(f"{name} must hold {length} values, got shape {values.shape}")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{name} holds a value that is not finite")
        if positive and np.any(values <= 0):
            raise ValueError(f"{name} conductances must be positive")
        return values

    @classmethod
    def nominal(cls, corner="typ", comparator=None, imbalance=0.0, level_error=None,
                slice_scale=1.0, spread=None):
        """Tables from the nominal figures above and the corner's rppd spread.

        imbalance: pull-up units this much stronger than pull-down units (0.03 for 3 %)
        level_error: {code: LSB} added to the differential level of that code
        slice_scale: slice unit conductance against the replica's
        spread: rppd spread in place of the corner's, for parts beyond the corners
        """
        if corner not in RPPD_SPREAD:
            raise ValueError(f"unknown corner {corner!r}")
        spread = RPPD_SPREAD[corner] if spread is None else spread
        pull_up = nominal_replica("pull_up", spread)
        pull_down = nominal_replica("pull_down", spread)

        # slices at the codes nearest the target, one unit a sixteenth of the replica
        down = pull_down[int(np.argmin(np.abs(pull_down - 1 / R_PRECISION)))]
        up = pull_up[int(np.argmin(np.abs(pull_up - down)))]
        unit_down = slice_scale * down / SEGMENT_UNITS
        unit_up = slice_scale * (1 + imbalance) * up / SEGMENT_UNITS
        padp, padn = pad_levels(unit_up, unit_down)
        for code, error in (level_error or {}).items():
            padp[code] += error * VDD / 126
            padn[code] -= error * VDD / 126
        return cls(pull_up, pull_down, nominal_ladder(), padp, padn,
                   comparator if comparator is not None else Comparator(NOMINAL_OFFSET))

    # CASES ON A PART'S TABLES
    # Each returns a new model with one part changed, so that a case reads the
    # same on the nominal tables and on those of a block run at any corner.
    def changed(self, comparator=None, **tables):
        values = dict(pull_up=self.pull_up, pull_down=self.pull_down, ladder=self.ladder,
                      padp=self.padp, padn=self.padn)
        unknown = set(tables) - set(values)
        if unknown:
            raise ValueError(f"no table named {sorted(unknown)}")
        values.update(tables)
        return Calibration(comparator=self.comparator if comparator is None else comparator,
                           vdd=self.vdd, r_precision=self.r_precision, **values)

    def replica_scaled(self, factor):
        """Both replica legs scaled in conductance, as an rppd spread beyond the part's would."""
        if not factor > 0:
            raise ValueError(f"replica scale must be positive, got {factor!r}")
        return self.changed(pull_up=factor * self.pull_up, pull_down=factor * self.pull_down)

    def replica_placed(self, code, share=1.0):
        """Replica scaled so that pull-down code `code` (fractional) has `share` of the target conductance."""
        if not 0 <= code <= TRIM_CODES - 1:
            raise ValueError(f"code must lie in 0..{TRIM_CODES - 1}, got {code!r}")
        conductance = np.interp(code, np.arange(TRIM_CODES), self.pull_down)
        return self.replica_scaled(share / (self.r_precision * conductance))

    def pull_up_placed(self, code, zpd=None):
        """Replica pull-up scaled so that it meets pull-down code zpd, or the precision resistor
        when zpd is None, at pull-up code `code` (fractional)."""
        if not 0 <= code <= TRIM_CODES - 1:
            raise ValueError(f"code must lie in 0..{TRIM_CODES - 1}, got {code!r}")
        conductance = np.interp(code, np.arange(TRIM_CODES), self.pull_up)
        return self.changed(pull_up=self.pull_up * self._pull_up_goal(zpd) / conductance)

    def lsb(self):
        """Differential level step in V: the span of codes 0 to 63 over 63."""
        span = (self.padp[-1] - self.padn[-1]) - (self.padp[0] - self.padn[0])
        if not span > 0:
            raise ValueError("code 63 does not sit above code 0")
        return span / (DAC_CODES - 1)

    def levels_moved(self, errors):
        """{code: LSB} added to padp - padn, half on each pad, in this part's own LSB."""
        padp, padn, step = self.padp.copy(), self.padn.copy(), self.lsb()
        for code, error in errors.items():
            padp[code] += error * step / 2
            padn[code] -= error * step / 2
        return self.changed(padp=padp, padn=padn)

    def level_placed(self, code, position):
        """padp - padn of code placed `position` LSB above that of code 0, its common mode kept."""
        level = (self.padp - self.padn) - (self.padp[0] - self.padn[0])
        return self.levels_moved({code: position - level[code] / self.lsb()})

    def slices_changed(self, zpu, zpd, imbalance=0.0, scale=1.0, r_load=R_LOAD):
        """Pad levels moved by what pad_levels gives for a change of the slice units.

        The units are a sixteenth of the replica legs at the trim codes where the
        level table was taken; scale multiplies both and imbalance the pull-up only.
        """
        unit_up = self.pull_up[zpu] / SEGMENT_UNITS
        unit_down = self.pull_down[zpd] / SEGMENT_UNITS
        before = pad_levels(unit_up, unit_down, self.vdd, r_load)
        after = pad_levels(scale * (1 + imbalance) * unit_up, scale * unit_down, self.vdd, r_load)
        return self.changed(padp=self.padp + after[0] - before[0],
                            padn=self.padn + after[1] - before[1])

    # NODES
    def node(self, cal_sel, zpu, zpd, code):
        """Voltage on the comparator's plus input for cal_sel 0..3 (zq, rpu, padp, padn)."""
        if cal_sel == 0:
            g_resistor = 1 / self.r_precision
            return self.vdd * g_resistor / (g_resistor + self.pull_down[zpd])
        if cal_sel == 1:
            return self.vdd * self.pull_up[zpu] / (self.pull_up[zpu] + self.pull_down[zpd])
        if cal_sel == 2:
            return self.padp[code]
        if cal_sel == 3:
            return self.padn[code]
        raise ValueError(f"cal_sel must be 0..3, got {cal_sel!r}")

    def decision(self, cal_sel, tap_sel, swap, zpu, zpd, code):
        """cmp_out: straight compares the node against the tap, swapped the tap against the node."""
        node = self.node(cal_sel, zpu, zpd, code)
        tap = self.ladder[tap_sel]
        return self.comparator.decide(tap, node) if swap else self.comparator.decide(node, tap)

    def band(self, cal_sel, zpu=0, zpd=0):
        """One pass of the impedance loop against the vdd/2 tap, zq (0) or rpu (1).

        Returns the codes where the straight and swapped decisions disagree, up to the
        first code where both are past, and that code (None when no code gets there).
        Past is zq below the tap and rpu above it.
        """
        if cal_sel not in (0, 1):
            raise ValueError(f"the impedance loop reads cal_sel 0 or 1, got {cal_sel!r}")
        disagree = []
        for code in range(TRIM_CODES):
            up, down = (code, zpd) if cal_sel == 1 else (zpu, code)
            straight = self.decision(cal_sel, TAP_HALF, 0, up, down, 0)
            swapped = self.decision(cal_sel, TAP_HALF, 1, up, down, 0)
            straight_past, swapped_past = (straight, 1 - swapped) if cal_sel == 1 else (1 - straight, swapped)
            if straight_past != swapped_past:
                disagree.append(code)
            if straight_past and swapped_past:
                return disagree, code
        return disagree, None

    def offset_covering(self, taps):
        """Own comparator offset above which a level-trim band can cover `taps` ladder taps:
        half the shortest span of taps - 1 steps among the sweep taps (0 to 62) of any group."""
        if not (isinstance(taps, int) and 2 <= taps <= TAP_HALF):
            raise ValueError(f"a band covers 2 to {TAP_HALF} sweep taps, got {taps!r}")
        groups = self.ladder.reshape(4, 64)[:, :TAP_HALF]
        if np.any(np.diff(groups, axis=1) <= 0):
            raise ValueError("the ladder's sweep taps must rise within each group")
        return float(np.min(groups[:, taps - 1:] - groups[:, :1 - taps])) / 2

    # IMPEDANCE LOOP
    def impedance_codes(self):
        """(zpu, zpd) by tx_zcal's rule on this part's decisions.

        Each pass puts the crossing at (low + high - 1) / 2, low the first code where the two
        orders disagree and high the first where both are past. The pull-down keeps the lower
        code of a half code, and the pull-up adds that half code to its own crossing before
        rounding down. A pass with no crossing keeps its end code.
        """
        zpd, half = self._loop_pass(0)
        zpu, _ = self._loop_pass(1, zpd, half)
        return zpu, zpd

    def _loop_pass(self, cal_sel, zpd=0, half=0):
        disagree, high = self.band(cal_sel, zpd=zpd)
        if high is None:
            return TRIM_CODES - 1, 0
        if high == 0:
            return 0, 0
        low = disagree[0] if disagree else high
        total = low + high - 1 + half
        return total >> 1, total & 1

    # TARGETS
    def pull_down_target(self):
        """Fractional pull-down code that sits zq at vdd/2."""
        return crossing(self.pull_down, 1 / self.r_precision)

    def pull_up_target(self, zpd=None):
        """Fractional pull-up code that matches the replica pull-down at code zpd, or the
        precision resistor when zpd is None."""
        return crossing(self.pull_up, self._pull_up_goal(zpd))

    def _pull_up_goal(self, zpd):
        return 1 / self.r_precision if zpd is None else self.pull_down[zpd]

    def differential_levels(self):
        """padp - padn in LSB (vdd/63), offset so that an ideal code c reads c."""
        return (self.padp - self.padn) / (self.vdd / 63) + 31.5

    def level_error(self, levels):
        """Worst inner level error in LSB, against targets set by the outer two levels."""
        if len(levels) != 4:
            raise ValueError(f"expected four level codes, got {levels!r}")
        measured = self.differential_levels()[list(levels)]
        span = measured[3] - measured[0]
        targets = measured[0] + span * np.array([1, 2]) / 3
        return float(np.max(np.abs(measured[1:3] - targets)) * 63 / span)
