#!/usr/bin/env python3
"""Differential output impedance of the MSB segment alone, at the trim codes of its own search."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import blocks_decks as decks  # noqa: E402
import spice  # noqa: E402
from model import calib  # noqa: E402

CELL = "tx_seg_t"
TARGET_OHM = 100.0 * calib.UNITS / calib.SEGMENT_UNITS
CODES = calib.TRIM_CODES
STEP = 0.005                  # V, each side of a held pad voltage
STATES = ("up", "down")       # padp driven high, then low
LEVELS = 4
PORTS = ([f"q{k}" for k in range(4)] + [f"qb{k}" for k in range(4)] + list(decks.CLOCKS)
         + decks.ZPINS.split() + ["padp", "padn", "vdd", "vss"])

# PAD VOLTAGES
# The pads sit around vdd/2, padp - padn being -1, -1/3, 1/3 and 1 of half the
# swing at the lane's levels 0 to 3. The swing is the whole lane's into 100 ohm,
# from the blocks bench on the schematic at each corner (PAM4 transmitter lane,
# Results, swing at the pad into 100 ohm).
SWING_VPPD = {"typ": 1.209, "slow": 1.147, "fast": 1.271}


class BenchError(RuntimeError):
    pass


def pad_voltages(vdd, corner):
    """[(padp, padn)] at the lane's four levels."""
    if corner not in SWING_VPPD:
        raise ValueError(f"no lane swing known at corner {corner!r}")
    amplitude = SWING_VPPD[corner] / 4
    result = []
    for level in range(LEVELS):
        offset = amplitude * (2 * level / (LEVELS - 1) - 1)
        result.append((vdd / 2 + offset, vdd / 2 - offset))
    return result


# DECKS
# Only the ck0 window of each tx_mux41 is open: tx_pgen passes d while both its
# clocks are high, so ck0 and ck90 are held high and ck180 and ck270 low. q0 and
# qb0 carry the data, the other phases are held low.

def segment_lines(cells_text, zpins):
    lines = ["vdd vdd 0 {vdd}"]
    for clock, high in zip(decks.CLOCKS, (True, True, False, False)):
        lines.append(f"v{clock} {clock}_src 0 {{{'vdd' if high else '0'}}}")
        lines.append(f"r{clock} {clock}_src {clock} {decks.CLOCK_OHM:g}")
    for phase in range(4):
        for name in (f"q{phase}", f"qb{phase}"):
            level = "vdd" if name == "q0" else "0"
            lines.append(f"v{name} {name}_src 0 {{{level}}}")
            lines.append(f"r{name} {name}_src {name} {decks.Q_OHM:g}")
    lines += zpins
    nets = {port: port for port in PORTS}
    nets["vss"] = "0"
    lines.append(decks.instance("xseg", CELL, decks.subckt_ports(cells_text, CELL), nets))
    return lines


def search_deck(cells_text):
    """Both codes stepped together: padp pulls up into the resistor to ground, padn down into one to vdd."""
    zpins = ["vcode code 0 0"]
    for side in ("zpu", "zpd"):
        zpins += [f"b{side}{b} {side}{b} 0 v = vdd * {decks.binary_expression(b)}" for b in range(5)]
    lines = decks.head("* segment: trim search against the precision resistor")
    lines += segment_lines(cells_text, zpins)
    lines += [f"rzq_up padp 0 {calib.R_PRECISION:g}", f"rzq_down padn vdd {calib.R_PRECISION:g}"]
    body = [f"dc vcode 0 {CODES - 1} 1",
            "let supply = v(vdd)[0]",
            'echo "supply_v = $&supply"',
            "let k = 0",
            f"while k < {CODES}",
            "  let up = v(padp)[k]",
            "  let down = v(padn)[k]",
            '  echo "search_up$&k = $&up"',
            '  echo "search_down$&k = $&down"',
            "  let k = k + 1",
            "end"]
    return "\n".join(lines + decks.control(body))


def impedance_deck(cells_text, zpu, zpd, voltages, supply):
    """Pads held at each level, STEP apart differentially, in both output states."""
    lines = decks.head("* segment: differential output impedance at held pad voltages")
    lines += segment_lines(cells_text, decks.trim_sources(zpu, zpd))
    lines += ["vpadp padp 0 0", "vpadn padn 0 0"]
    body = []
    for state in STATES:
        high = state == "up"
        body += [f"alter vq0 dc = {supply if high else 0}",
                 f"alter vqb0 dc = {0 if high else supply}"]
        for level, (padp, padn) in enumerate(voltages):
            for side, sign in (("minus", -1), ("plus", 1)):
                body += [f"alter vpadp dc = {padp + sign * STEP:.6f}",
                         f"alter vpadn dc = {padn - sign * STEP:.6f}",
                         "op",
                         "let ip = i(vpadp)",
                         "let in = i(vpadn)",
                         f'echo "ip_{state}{level}_{side} = $&ip"',
                         f'echo "in_{state}{level}_{side} = $&in"']
    return "\n".join(lines + decks.control(body))


# MEASUREMENT

def figure(figures, name):
    if name not in figures:
        raise BenchError(f"no {name} in the segment run")
    value = float(figures[name])
    if not math.isfinite(value):
        raise BenchError(f"{name} = {value} is not a number")
    return value


def table(figures, name):
    return [figure(figures, f"{name}{code}") for code in range(CODES)]


def first_past(volts, half, rising):
    """(code, unfit): the first code whose node reaches half, as the calibration's sweep leaves it.

    A sweep that is past at code 0 leaves code 0, and one that never gets there
    leaves code 31; both are flagged unfit.
    """
    for code, volt in enumerate(volts):
        if (volt >= half) if rising else (volt <= half):
            return code, code == 0
    return len(volts) - 1, True


def search_codes(figures):
    """zpu, zpd and the pads' resistances at them from the search run."""
    supply = figure(figures, "supply_v")
    up, down = table(figures, "search_up"), table(figures, "search_down")
    zpu, zpu_unfit = first_past(up, supply / 2, rising=True)
    zpd, zpd_unfit = first_past(down, supply / 2, rising=False)
    if not (0 < up[zpu] < supply and 0 < down[zpd] < supply):
        raise BenchError("a pad in the search run lies outside the supply")
    return {
        "supply_v": supply,
        "zpu_code": zpu,
        "zpd_code": zpd,
        "zpu_unfit": int(zpu_unfit),
        "zpd_unfit": int(zpd_unfit),
        "pull_up_ohm": calib.R_PRECISION * (supply - up[zpu]) / up[zpu],
        "pull_down_ohm": calib.R_PRECISION * down[zpd] / (supply - down[zpd]),
    }


def pad_figures(figures, pad, key, voltage, sign, high):
    """Small-signal conductance of one pad, whose open-circuit voltage must lie on its data's side.

    The source's current is the current out of the pad, so it falls as the pad
    voltage rises; sign is the direction in which this pad moved from minus to plus.
    """
    low, top = figure(figures, f"i{pad}_{key}_minus"), figure(figures, f"i{pad}_{key}_plus")
    conductance = -sign * (top - low) / (2 * STEP)
    if not conductance > 0:
        raise BenchError(f"pad {pad} at {key} has no positive output conductance")
    open_circuit = voltage + (top + low) / 2 / conductance
    if (open_circuit > voltage) != high:
        raise BenchError(f"pad {pad} at {key} is not driven {'high' if high else 'low'}")
    return conductance


def impedances(figures, voltages):
    """{'STATE_levelK': ohm}, the two pads' output resistances in series."""
    result = {}
    for state in STATES:
        for level, (padp, padn) in enumerate(voltages):
            key = f"{state}{level}"
            gp = pad_figures(figures, "p", key, padp, 1, state == "up")
            gn = pad_figures(figures, "n", key, padn, -1, state == "down")
            result[f"{state}_level{level}"] = 1 / gp + 1 / gn
    return result


def worst(values, target=TARGET_OHM):
    """Name of the value farthest from target."""
    if not values:
        raise BenchError("no impedance to judge")
    return max(values, key=lambda name: abs(values[name] - target))


# RUN

def netlist(folder):
    """The segment from signoff's netlist, or from its LVS schematic while designing."""
    text = (Path(folder) / "cells.spice").read_text()
    if decks.has_cell(text, CELL):
        return text
    if os.environ.get("SIGNOFF_NETLIST"):
        raise BenchError(f"the netlist signoff gave holds no {CELL}")
    schematic = spice.ROOT / "build" / "layout" / f"{CELL}.spice"
    if not schematic.exists():
        raise BenchError(f"no {schematic}; run make {schematic.relative_to(spice.ROOT)}")
    return spice.kit_calls(schematic.read_text())


def run(folder, corner=None, cells=None):
    folder = spice.prepare(folder, corner, cells)
    cells_text = netlist(folder)
    (folder / "cells.spice").write_text(cells_text)

    found = search_codes(spice.run(search_deck(cells_text), folder, "search"))
    voltages = pad_voltages(found["supply_v"], corner or spice.corner_name())
    deck = impedance_deck(cells_text, found["zpu_code"], found["zpd_code"], voltages, found["supply_v"])
    figures = spice.run(deck, folder, "impedance")
    zdiff = impedances(figures, voltages)

    result = dict(found)
    result.update({f"zdiff_{name}_ohm": value for name, value in zdiff.items()})
    result["zdiff_min_ohm"] = min(zdiff.values())
    result["zdiff_max_ohm"] = max(zdiff.values())
    result["zdiff_ohm"] = zdiff[worst(zdiff)]
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or
                  spice.ROOT / "build" / "runs" / f"segment-{spice.corner_name()}")
    try:
        result = run(folder)
    except (spice.SimulationError, BenchError, ValueError, OSError) as error:
        print(f"segment bench failed: {error}", file=sys.stderr)
        return 1
    result["cpu_s"] = spice.cpu_seconds()
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
