#!/usr/bin/env python3
"""The lane's supply at typical split by block class, on the lane's own deck.

make power-split
python3 benches/power_split.py --extracted build/power-split/tx_seg_t.spice
python3 benches/power_split.py --schematic      the T segments from spice/tx_seg_t.sp
"""

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import blocks  # noqa: E402
import blocks_decks  # noqa: E402
import lane  # noqa: E402
import spice  # noqa: E402
from model import channel, ffe, measure, power  # noqa: E402

OUT = spice.ROOT / "build" / "power-split"
BIT_RATE = 2 / lane.UI        # b/s, two bits a PAM4 symbol
SUM_TOLERANCE = 1e-3          # of the total supply
NO_CURRENT = 1e-9             # A; rshunt alone puts 1.2 pA on an empty supply node

# CLASSES
# Every leaf cell that touches vdd belongs to exactly one class. The SPICE levels
# above the leaves only pass vdd down to their calls.
CLASSES = {
    "legs": ("tx_leg", "tx_leg2", "tx_leg4", "tx_leg8"),
    "gates": ("tx_gates_l", "tx_gates_s", "tx_zinv", "tx_gate_load"),
    "predrivers": ("tx_predrv_l", "tx_predrv_s"),
    "pulse_generators": ("tx_pgen",),
    "merges": ("tx_merge4",),
    "serialisers": ("tx_latch", "tx_mux2", "tx_retime", "tx_clkinv", "tx_clkdummy"),
    "clocks": ("tx_clkbuf",),
    "calibration": ("tx_replica", "tx_ladder", "tx_calmux", "tx_swap", "tx_cmp"),
}
TITLES = {
    "legs": "Legs, pad current included",
    "gates": "Last-stage gates, enable inverters, dummy gate loads",
    "predrivers": "Pre-drivers",
    "pulse_generators": "Pulse generators",
    "merges": "Merges",
    "serialisers": "Serialisers",
    "clocks": "Clock buffers",
    "calibration": "Calibration blocks, idle",
}
REST = "rest"                 # what stays on the lane's vdd source
SUPPLY_NETS = {"vdd", "vss", "0", "gnd"}

# FLAT SEGMENT
# The extracted tx_seg_t is one flat subcircuit that keeps the schematic's net
# names, an instance's inner net n written as instance_n. Each element on vdd
# takes the class of the nets it joins to vdd, tried in this order: its channel
# (drain and source, or a resistor's or capacitor's other end), then its gate,
# then its bulk. A net takes the class of its name below. An unnamed net
# (net_...) takes the class of the named nets that resistors join it to, which
# puts a leg's switch-to-rppd node in the legs. Unnamed pieces that only Magic's
# 1e15 ohm float resistors reach have no class, and an element that joins vdd
# to those alone (or to vss) stays on the segment's vdd port, counted as rest.
FLAT_CELLS = ("tx_seg_t",)
NET_CLASSES = (
    (r"pad[pn]", "legs"),
    (r"[pn]_(?:up|down)(?:_base|\d)|xgates[pn]_\w+|zp[ud]\d(?:_n)?", "gates"),
    (r"drive[pn]|xpredrv[pn]_\w+", "predrivers"),
    (r"xmux[pn]_p\d|xmux[pn]_xp\d_\w+", "pulse_generators"),
    (r"data[pn]|xmux[pn]_xm_\w+", "merges"),
    (r"qb?\d", "serialisers"),
    (r"ck\d+", "clocks"),
)
UNNAMED = re.compile(r"net_\w+")
RESISTOR_MODELS = ("rppd", "rhigh", "rsil")


class SplitError(ValueError):
    pass


def supply_node(name):
    return f"vdd_{name}"


def is_supply(net):
    net = net.lower()
    return net in SUPPLY_NETS or net in {supply_node(name) for name in CLASSES}


# NETLIST ELEMENTS

def joined(text):
    return re.sub(r"\n\+", " ", text)


def element(words):
    """(kind, nodes, cell) of an element line split into words; cell is what an X line calls."""
    first = words[0][0].lower()
    if first == "x":
        plain = [w for w in words[1:] if "=" not in w]
        if len(plain) < 2:
            raise SplitError(f"cannot read {' '.join(words)!r}")
        cell = plain[-1].lower()
        nodes = plain[:-1]
        if cell in blocks_decks.MOS_MODELS:
            return "mos", nodes, cell
        if cell in RESISTOR_MODELS:
            return "resistor", nodes, cell
        return "call", nodes, cell
    if first == "m":
        return "mos", words[1:5], words[5].lower()
    if first in "rcl":
        return {"r": "resistor", "c": "capacitor", "l": "inductor"}[first], words[1:3], None
    if first in "dvi":
        return "other", words[1:3], None
    raise SplitError(f"cannot read {' '.join(words)!r}")


def subckts(text):
    """{name: (header line, [body lines])} of every subcircuit, in order."""
    found = {}
    for match in re.finditer(r"^[ \t]*(\.subckt[ \t]+(\S+)[^\n]*)\n(.*?)^[ \t]*\.ends\b", joined(text),
                             re.M | re.S | re.I):
        name = match.group(2).lower()
        if name in found:
            raise SplitError(f"two definitions of {name}")
        found[name] = (match.group(1), match.group(3).splitlines())
    return found


def body_elements(lines):
    """(line index, words, kind, nodes, cell) of each element line of a body."""
    out = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0][0] in "*$." or words[0][0] == ";":
            continue
        kind, nodes, cell = element(words)
        out.append((index, words, kind, nodes, cell))
    return out


def on_supply(nodes):
    return any(n.lower() == "vdd" for n in nodes)


def moved(words, nodes_count, kind, target):
    """The element's words with its vdd nodes on target."""
    words = list(words)
    if kind == "mos" and words[0][0].lower() == "m":
        positions = range(1, 5)
    elif kind in ("resistor", "capacitor", "inductor", "other") and words[0][0].lower() in "rcldvi":
        positions = range(1, 3)
    else:
        plain = [i for i, w in enumerate(words) if i > 0 and "=" not in w]
        positions = plain[:nodes_count]
    for i in positions:
        if words[i].lower() == "vdd":
            words[i] = target
    return words


# FLAT CELL RULE

def net_class(net):
    for pattern, name in NET_CLASSES:
        if re.fullmatch(pattern, net, re.I):
            return name
    return None


def flat_net_classes(elements):
    """{net: class} for the nets of a flat body, unnamed nets through their resistors."""
    nets = {n for _, _, _, nodes, _ in elements for n in nodes if not is_supply(n)}
    classes = {}
    for net in nets:
        if UNNAMED.fullmatch(net):
            continue
        found = net_class(net)
        if found is None:
            raise SplitError(f"net {net} of the flat segment matches no class")
        classes[net] = found

    # resistor groups of unnamed nets
    parent = {}

    def root(n):
        while parent.get(n, n) != n:
            n = parent[n]
        return n

    for _, _, kind, nodes, _ in elements:
        if kind == "resistor":
            a, b = nodes[0], nodes[1]
            if is_supply(a) or is_supply(b):
                continue
            parent[root(a)] = root(b)
    reached = {}
    for net, name in classes.items():
        reached.setdefault(root(net), set()).add(name)
    for net in nets:
        if net in classes:
            continue
        found = reached.get(root(net), set())
        if len(found) > 1:
            raise SplitError(f"unnamed net {net} is joined to nets of {sorted(found)}")
        if found:
            classes[net] = next(iter(found))
    return classes


def element_class(kind, nodes, classes):
    """The class of a flat element on vdd, or None when it joins vdd to no classed net."""
    if kind == "mos":
        drain, gate, source, bulk = nodes[:4]
        groups = ([drain, source], [gate], [bulk])
    else:
        groups = (list(nodes),)
    for group in groups:
        found = {classes[n] for n in group if not is_supply(n) and n in classes}
        if len(found) > 1:
            raise SplitError(f"element on {' '.join(nodes)} joins vdd to nets of {sorted(found)}")
        if found:
            return found.pop()
    return None


# REWRITE
# A call to a class cell from a level gets its class's node on every port that
# the level ties to vdd. Everything below a class cell then follows, which puts
# the replica's own legs and gates in the calibration blocks. The flat segment's
# elements are moved one by one.

def split_cells(cells_text, levels_text=""):
    """The cell netlist and the levels above it, with each class's supply on its own node.

    Returns the new netlist, which defines the levels too, and the number of
    calls and flat elements moved to each class.
    """
    owner = {cell: name for name, cells in CLASSES.items() for cell in cells}
    text = joined(cells_text) + "\n" + joined(levels_text)
    defined = subckts(text)
    clash = {supply_node(name) for name in CLASSES} & {n.lower() for n in re.findall(r"\S+", text)}
    if clash:
        raise SplitError(f"the netlist already has a node {', '.join(sorted(clash))}")
    flat = {name for name in FLAT_CELLS if name in defined and any(
        e[2] != "call" and on_supply(e[3]) for e in body_elements(defined[name][1]))}

    count = dict.fromkeys(list(CLASSES) + [REST], 0)
    new_bodies = {}
    for name, (header, lines) in defined.items():
        elements = body_elements(lines)
        lines = list(lines)
        if name in owner:
            for _, words, kind, _, cell in elements:
                if kind == "call" and cell in flat:
                    raise SplitError(f"{name} of class {owner[name]} calls the flat {cell}")
            new_bodies[name] = (header, lines)
            continue
        classes = flat_net_classes(elements) if name in flat else {}
        for index, words, kind, nodes, cell in elements:
            if not on_supply(nodes):
                continue
            if kind == "call" and cell in owner:
                target = owner[cell]
            elif kind == "call" and cell in defined:
                continue
            elif kind == "call":
                raise SplitError(f"{name} puts vdd on {cell}, which is no cell of the netlist")
            elif name in flat:
                target = element_class(kind, nodes, classes)
                if target is None:
                    count[REST] += 1
                    continue
            else:
                raise SplitError(f"{name} is in no class and puts {words[0]} on vdd")
            lines[index] = " ".join(moved(words, len(nodes), kind, supply_node(target)))
            count[target] += 1
        new_bodies[name] = (header, lines)

    empty = [name for name in CLASSES if count[name] == 0]
    if empty:
        raise SplitError(f"no element of class {', '.join(empty)} in the netlist")

    out, last = [], 0
    for match in re.finditer(r"^[ \t]*\.subckt[ \t]+(\S+)[^\n]*\n.*?^[ \t]*\.ends\b[^\n]*", text,
                             re.M | re.S | re.I):
        out.append(text[last:match.start()])
        header, lines = new_bodies[match.group(1).lower()]
        out.append("\n".join([header] + lines + [match.group(0).splitlines()[-1]]))
        last = match.end()
    out.append(text[last:])
    return "".join(out), count


# CHECK OF THE SPLIT
# Walks the netlist from the top and finds the supply node of every element
# that reaches one. An element below a class cell must be on that class's node,
# a flat element on the node of its nets' class, and only a flat element of no
# class may stay on vdd.

def supply_check(text, top):
    """{class or rest: elements found on its node}; SplitError for any element on another node."""
    owner = {cell: name for name, cells in CLASSES.items() for cell in cells}
    defined = subckts(text)
    supplies = {supply_node(name): name for name in CLASSES}
    flat_classes = {}
    found = dict.fromkeys(list(CLASSES) + [REST], 0)

    def ports(name):
        return [w for w in defined[name][0].split()[2:] if "=" not in w]

    def walk(name, outer, path, expected):
        elements = body_elements(defined[name][1])
        for _, words, kind, nodes, cell in elements:
            nets = [outer.get(n.lower()) if n.lower() in outer else
                    (n.lower() if n.lower() in supplies or n == "0" else None) for n in nodes]
            where = "/".join(path + [words[0]])
            if kind == "call" and cell in defined:
                inner = ports(cell)
                if len(inner) != len(nets):
                    raise SplitError(f"{where} has {len(nets)} nodes for {len(inner)} ports of {cell}")
                walk(cell, {p.lower(): n for p, n in zip(inner, nets)}, path + [words[0]],
                     expected or owner.get(cell))
                continue
            on = {n for n in nets if n == "vdd" or n in supplies}
            if not on:
                continue
            want = expected
            if want is None and name in FLAT_CELLS:
                if name not in flat_classes:
                    flat_classes[name] = flat_net_classes(elements)
                want = element_class(kind, nodes, flat_classes[name])
            wanted = {"vdd"} if want is None else {supply_node(want)}
            if on != wanted:
                raise SplitError(f"{where} is on {', '.join(sorted(on))}, not {', '.join(sorted(wanted))}")
            found[want or REST] += 1

    if top not in defined:
        raise SplitError(f"no subcircuit {top}")
    walk(top, {p.lower(): p.lower() for p in ports(top)}, [top], owner.get(top))
    return found


# DECK

def supply_lines():
    lines = [".global " + " ".join(supply_node(name) for name in CLASSES)]
    lines += [f"vsplit_{name} {supply_node(name)} 0 {{vdd}}" for name in CLASSES]
    return lines


PROBES = [f"i(vsplit_{name})" for name in CLASSES] + ["i(vdd)"]


def split_deck(deck):
    """The lane's deck with a source of its own for each class, written to supplies.dat."""
    lines = deck.splitlines()

    def only(test, what):
        found = [i for i, line in enumerate(lines) if test(line.split())]
        if len(found) != 1:
            raise SplitError(f"the lane deck has {len(found)} {what} lines, not one")
        return found[0]

    source = only(lambda w: w[:3] == ["vdd", "vdd", "0"], "vdd source")
    save = only(lambda w: w[:1] == ["save"], "save")
    write = only(lambda w: w[:2] == ["wrdata", "lane.dat"], "wrdata lane.dat")
    if not source < save < write:
        raise SplitError("the lane deck's source, save and wrdata lines are out of order")
    lines.insert(write + 1, "wrdata supplies.dat " + " ".join(PROBES))
    lines[save] += " " + " ".join(f"vsplit_{name}#branch" for name in CLASSES)
    lines[source + 1:source + 1] = supply_lines()
    return "\n".join(lines) + "\n"


# FIGURES

def read_supplies(path):
    """Time and each source's current (into its + node, as ngspice gives it) from supplies.dat."""
    if not Path(path).read_text().strip():
        raise SplitError(f"{path} is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SplitError(f"{path}: {error}") from None
    columns = 2 * len(PROBES)
    if data.shape[1] != columns or len(data) < 100:
        raise SplitError(f"{path}: {data.shape[1]} columns and {len(data)} rows, "
                         f"not {columns} columns and at least 100 rows")
    if not np.all(np.isfinite(data)):
        raise SplitError(f"{path}: a value is no number")
    t = data[:, 0]
    if np.any(data[:, 0::2] != t[:, None]) or np.any(np.diff(t) <= 0):
        raise SplitError(f"{path}: the time columns disagree or do not rise")
    names = list(CLASSES) + [REST]
    return t, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def class_power(t, currents, span, vdd):
    """{class: W} over span, with the rest and the total of every source.

    Fails when a class is missing or draws no current, or when the classes
    and the rest do not add up to the total.
    """
    missing = [name for name in list(CLASSES) + [REST] if name not in currents]
    if missing:
        raise SplitError(f"no current of {', '.join(missing)}")
    idle = [name for name in CLASSES if np.max(np.abs(currents[name])) < NO_CURRENT]
    if idle:
        raise SplitError(f"no current found on the supply of {', '.join(idle)}")
    figures = {name: vdd * measure.time_average(t, -currents[name], *span)
               for name in list(CLASSES) + [REST]}
    total = vdd * measure.time_average(t, -sum(currents[name] for name in figures), *span)
    if total <= 0:
        raise SplitError(f"the total supply power is {total:.3g} W")
    classes = sum(figures[name] for name in CLASSES)
    if abs(classes - total) > SUM_TOLERANCE * total:
        raise SplitError(f"the classes add up to {1e3 * classes:.4f} mW of {1e3 * total:.4f} mW")
    figures["total"] = total
    return figures


def table(powers, zero=None):
    total = powers["total"]
    head = "| Class | Power (mW) | Share |" + (" All-zero data (mW) |" if zero else "")
    lines = [head, "|---|---|---|" + ("---|" if zero else "")]
    for name in list(CLASSES) + [REST, "total"]:
        title = TITLES.get(name, "Left on vdd" if name == REST else "Total")
        row = f"| {title} | {1e3 * powers[name]:.3f} | {100 * powers[name] / total:.1f} % |"
        if zero:
            row += f" {1e3 * zero[name]:.3f} |"
        lines.append(row)
    return "\n".join(lines)


# RUN

def level_text(cells):
    paths = [line.split()[1].replace("$ROOT", str(spice.ROOT))
             for line in blocks_decks.level_includes(cells, lane.SPICE_LEVELS)]
    return "\n".join(Path(path).read_text() for path in paths)


def run(extracted, zero):
    vdd = spice.corner_vdd()
    wall = time.time()
    OUT.mkdir(parents=True, exist_ok=True)

    # NETLIST
    # The benches read their cells from $SIGNOFF_NETLIST. Outside signoff the
    # lane's is made here from the leaves and the drawn segment's extraction.
    leaves = spice.cells_text()
    netlist = OUT / "netlist.spice"
    if extracted:
        netlist.write_text(leaves + "\n" + Path(extracted).read_text())
    else:
        netlist.write_text(leaves)
    os.environ["SIGNOFF_NETLIST"] = str(netlist)

    # CODES FROM THE BLOCKS AND THE RTL
    found = {}
    blocks.run(found)
    trim, levels, taps = found["trim"], tuple(found["levels"]), found["taps"].taps
    print(f"corner = {spice.corner_name()}")
    print(f"trim_pu = {trim[0]}\ntrim_pd = {trim[1]}")
    for name, tap in zip(("pre", "main", "post"), taps):
        print(f"tap_{name} = {tap}")
    for k, code in enumerate(levels):
        print(f"level_code{k} = {code}")

    setup = spice.prepare(OUT / "setup")
    cells = blocks_decks.merge_parallel(
        blocks_decks.unique_subckts((setup / "cells.spice").read_text()))
    (setup / "cells.spice").write_text(cells)
    split, _ = split_cells(cells, level_text(cells))
    placed = supply_check(split, "tx_top")
    for name in list(CLASSES) + [REST]:
        print(f"elements_{name} = {placed[name]}")
    print(f"extracted_blocks = {lane.extracted_blocks(split)}")

    # STIMULUS
    line = blocks.channel_line()
    pulse_ideal = channel.pulse_response(ui=lane.UI, line=line)
    last = lane.FIRST_JUDGED + lane.JUDGED + 2
    sent = blocks.lane_stream(last)
    codes = ffe.ffe_codes(sent, taps, levels)
    words = ffe.slice_words(codes)
    t_stop = lane.stop_time(last, pulse_ideal)
    flop = lane.measure_flop(setup, vdd)
    clock_to_pad = lane.measure_clock_to_pad(setup, vdd, trim)

    # LANE DECKS
    # The PRBS deck is the lane's; the all-zero deck holds every d pin low.
    runs = {"prbs": words}
    if zero:
        runs["zero"] = [0] * len(words)
    folders = {}
    for data, stream in runs.items():
        folder = spice.prepare(OUT / data, cells=split)
        channel.write_spice(folder / "channel.sp", line)
        deck = split_deck(lane.transistor_deck(stream, flop, t_stop, vdd, "klu", trim, split))
        folders[data] = (folder, deck)
    cpu_before = spice.cpu_seconds()
    with ThreadPoolExecutor(max_workers=len(folders)) as pool:
        jobs = [pool.submit(spice.run, deck, folder, "lane") for folder, deck in folders.values()]
        for job in jobs:
            job.result()
    cpu_decks = spice.cpu_seconds() - cpu_before

    # JUDGED SPAN
    folder = folders["prbs"][0]
    waves = lane.read_waves(folder / "lane.dat")
    t = waves["t"]
    _, _, t_launch = lane.launch_times(t, waves, codes, vdd, clock_to_pad)
    result = lane.judge(t, waves["far"], sent, codes, t_launch, vdd, pulse_ideal, t[-1] - lane.UI)
    span = (result["t_first"], result["t_first"] + result["symbols"] * lane.UI)

    # POWER
    powers = {}
    for data in folders:
        powers[data] = class_power(*read_supplies(folders[data][0] / "supplies.dat"), span, vdd)
    weights = power.window_weights(t_launch, lane.UI, len(codes), *span)
    sst = power.sst_floor(codes, weights, vdd)
    cml = power.cml_floor(vdd, power.sst_peak_swing(vdd))

    prbs = powers["prbs"]
    figures = {
        "symbol_errors": result["errors"],
        "symbols": result["symbols"],
        "eye_height_mv": 1e3 * result["eye"].height,
        "eye_width_ui": result["eye"].width,
    }
    for name in list(CLASSES) + [REST]:
        figures[f"power_{name}_mw"] = 1e3 * prbs[name]
        figures[f"share_{name}_pct"] = 100 * prbs[name] / prbs["total"]
    figures.update(
        power_total_mw=1e3 * prbs["total"],
        power_classes_mw=1e3 * sum(prbs[name] for name in CLASSES),
        energy_pj_per_bit=1e12 * prbs["total"] / BIT_RATE,
        sst_floor_mw=1e3 * sst,
        legs_over_sst_floor_mw=1e3 * (prbs["legs"] - sst),
        cml_floor_mw=1e3 * cml,
    )
    if "zero" in powers:
        for name in list(CLASSES) + [REST, "total"]:
            figures[f"zero_power_{name}_mw"] = 1e3 * powers["zero"][name]
    figures.update(cpu_lane_decks_s=cpu_decks, bits_simulated=2 * t_stop / lane.UI,
                   cpu_s=spice.cpu_seconds(), wall_s=time.time() - wall)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(table(prbs, powers.get("zero")))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/power_split.py")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--extracted", help="the drawn segment's extraction (signoff extract)")
    source.add_argument("--schematic", action="store_true", help="the T segments from spice/tx_seg_t.sp")
    parser.add_argument("--zero", action="store_true", help="a second deck with every d pin low")
    args = parser.parse_args(argv)
    try:
        run(args.extracted, args.zero)
    except (spice.SimulationError, blocks.BenchError, ValueError, OSError) as error:
        print(f"power split failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
