"""ngspice decks of the blocks bench: replica, pad levels, output impedance, slice pulses."""

import os
import re
from pathlib import Path

import numpy as np

from model import calib, ffe

ROOT = Path(__file__).resolve().parent.parent
UI = 400e-12
CK625 = 4 * UI
EDGE = 40e-12                 # bench clock and data edges
CLOCK_OHM = 50.0              # clock sources
Q_OHM = 1000.0                # 8:4 retime output stage (2.4u/1.2u inverter)
FIRST_EDGE = 0.4e-9           # first ck0 and ck312 rising edge, one UI after the operating point
LOAD_OHM = 100.0              # across the pads
PAD_F = "200f"
SEGMENT = {"B0": "tx_seg_b1", "B1": "tx_seg_b2", "B2": "tx_seg_b4", "B3": "tx_seg_b8",
           "T0": "tx_seg_t", "T1": "tx_seg_t", "T2": "tx_seg_t"}
CLOCKS = ("ck0", "ck90", "ck180", "ck270")
ZPINS = " ".join([f"zpu{b}" for b in range(5)] + [f"zpd{b}" for b in range(5)])


def has_cell(cells_text, name):
    return re.search(rf"^\s*\.subckt\s+{name}\s", cells_text, re.M | re.I) is not None


def head(title):
    return [title, ".include header.spice", ".include cells.spice"]


def trim_sources(zpu, zpd):
    lines = []
    for side, code in (("zpu", zpu), ("zpd", zpd)):
        if not 0 <= code < 32:
            raise ValueError(f"{side} code must be 0..31, got {code}")
        for b in range(5):
            lines.append(f"v{side}{b} {side}{b} 0 {{{'vdd' if code >> b & 1 else '0'}}}")
    return lines


# DRIVER: THE SEVEN OUTPUT SEGMENTS

def segment_text(root):
    return "\n".join((root / "spice" / f"{level}.sp").read_text() for level in ("tx_seg_b", "tx_seg_t"))


def called_cell(words):
    """The subcircuit that an X line, split into words, calls."""
    return [word for word in words[1:] if "=" not in word][-1]


def segment_legs(segment_text):
    """{segment subckt: (leg cell, multiplier)} of the legs on padp in each segment."""
    legs = {}
    for body in re.finditer(r"^\.subckt\s+(\S+)(.*?)^\.ends", segment_text, re.M | re.S | re.I):
        for line in body.group(2).splitlines():
            words = line.split()
            if words and words[0].lower().startswith("x") and "padp" in words[1:]:
                cell = called_cell(words)
                m = [float(w.split("=")[1]) for w in words if w.lower().startswith("m=")]
                legs[body.group(1)] = (cell, m[0] if m else 1)
    missing = sorted(set(SEGMENT.values()) - set(legs))
    if missing:
        raise ValueError(f"no legs on padp found in {missing}")
    return legs


def unique_subckts(cells_text):
    """The cell netlist with repeated subcircuit definitions dropped.

    A cell that calls other cells arrives with their definitions beside the
    listed cells' own. ngspice ignores the second copy but then refuses the
    m= of every call to it, so only one copy is kept. A parent listed by its
    LVS schematic brings its children without their estimated wire loads; of
    two copies that differ only in cparasitic lines, the one with the loads is
    kept, since the rest of the lane calls it too. Other differences are an error.
    """
    text = re.sub(r"\n\+", " ", cells_text)
    seen = {}
    kept = []
    for block in re.split(r"(?=^\.subckt\s)", text, flags=re.M | re.I):
        found = re.match(r"\.subckt\s+(\S+)", block, re.I)
        if not found:
            kept.append(block)
            continue
        body = re.match(r"(.*?^\.ends\b[^\n]*\n?)(.*)", block, re.M | re.S | re.I)
        if not body:
            raise ValueError(f"subcircuit {found.group(1)} has no .ends")
        definition, rest = body.group(1), body.group(2)
        name = found.group(1).lower()
        lines = [line for line in definition.splitlines() if not line.startswith("*")]
        if name in seen:
            index, earlier = seen[name]
            if earlier != lines:
                if without_loads(earlier) != without_loads(lines):
                    raise ValueError(f"two different definitions of {name} in the cell netlist")
                if len(lines) > len(earlier):
                    kept[index] = definition
                    seen[name] = (index, lines)
            kept.append(rest)
            continue
        seen[name] = (len(kept), lines)
        kept += [definition, rest]
    return "".join(kept)


# PARALLEL FINGERS
# The extraction lists every finger of a wide transistor as its own device: 574
# in tx_seg_t for 286 distinct ones. Fingers on the same four nets with the same
# model, w, l and other parameters are one call with m fingers. The kit scales a
# device's threshold mismatch by its whole area, and its junctions are linear in
# area and perimeter, so the call takes the fingers' mean junction geometry.

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
JUNCTION = {"ad": "as", "pd": "ps", "as": "ad", "ps": "pd"}   # in the extraction's order
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text):
    """A plain SPICE number such as 0.13u or 2.26e-6; ValueError for an expression."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    if not found or (found.group(2) and found.group(2)[0] not in SCALE):
        raise ValueError(f"not a plain number: {text!r}")
    return float(found.group(1)) * (SCALE[found.group(2)[0]] if found.group(2) else 1.0)


def transistor_call(line):
    """(name, [d, g, s, b], model, {parameter: text}) of a kit transistor call, else None."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "xX" or words[5].lower() not in MOS_MODELS:
        return None
    params = {}
    for word in words[6:]:
        key, equal, value = word.partition("=")
        if not equal or not value:
            return None
        params[key.lower()] = value
    try:
        for value in params.values():
            spice_number(value)
    except ValueError:
        return None
    return words[0], words[1:5], words[5].lower(), params


def merge_parallel(cells_text):
    """The cell netlist with parallel fingers of each subcircuit called once, m times."""
    text = re.sub(r"\n\+", " ", cells_text)
    out = []
    body = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            out.append(line)
            body = []
            continue
        if body is not None and words and words[0].lower().startswith(".ends"):
            out += merged_fingers(body)
            out.append(line)
            body = None
            continue
        (out if body is None else body).append(line)
    if body is not None:
        raise ValueError("subcircuit without .ends")
    return "\n".join(out) + "\n"


def merged_fingers(lines):
    groups, order = {}, []
    for line in lines:
        call = transistor_call(line)
        if call is None:
            order.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = call
        if source < drain:
            drain, source = source, drain
            params = {JUNCTION.get(key, key): value for key, value in params.items()}
        count = spice_number(params.pop("m", "1"))
        junction = {key: spice_number(params.pop(key)) for key in list(params) if key in JUNCTION}
        key = (drain, gate, source, bulk, model, tuple(sorted(params.items())), tuple(sorted(junction)))
        if key not in groups:
            groups[key] = dict(name=name, line=line, fingers=0, count=0.0,
                               junction=dict.fromkeys(junction, 0.0))
            order.append(key)
        group = groups[key]
        group["fingers"] += 1
        group["count"] += count
        for parameter, value in junction.items():
            group["junction"][parameter] += count * value
    merged = []
    for item in order:
        if isinstance(item, str):
            merged.append(item)
            continue
        group = groups[item]
        if group["fingers"] == 1:
            merged.append(group["line"])
            continue
        drain, gate, source, bulk, model, params, _ = item
        count = group["count"]
        words = [group["name"], drain, gate, source, bulk, model]
        words += [f"{key}={group['junction'][key] / count:.6g}" for key in JUNCTION
                  if key in group["junction"]]
        words += [f"{key}={value}" for key, value in params]
        words.append(f"m={count:g}")
        merged.append(" ".join(words))
    return merged


def without_loads(lines):
    return [line for line in lines if " cparasitic " not in f" {line.lower()} "]


def defined_subckts(text):
    text = re.sub(r"\n\+", " ", text)
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def given_netlist():
    """signoff's cell netlist, or nothing while designing on our own leaf netlists."""
    path = os.environ.get("SIGNOFF_NETLIST")
    return Path(path).read_text() if path else ""


def level_includes(cells_text, levels, root=ROOT):
    """.include lines for the SPICE levels above the leaves, but those that the cell netlist defines.

    A level listed as a cell (the drawn segment's extraction, or its LVS
    schematic) comes in the netlist, and its own file is then left out.
    cells_text None reads signoff's netlist.
    """
    given = defined_subckts(given_netlist() if cells_text is None else cells_text)
    lines = []
    for level in levels:
        own = defined_subckts((root / "spice" / f"{level}.sp").read_text())
        if not own:
            raise ValueError(f"spice/{level}.sp defines no subcircuit")
        if own <= given:
            continue
        if own & given:
            raise ValueError(f"the cell netlist defines only {sorted(own & given)} of spice/{level}.sp")
        lines.append(f".include $ROOT/spice/{level}.sp")
    return lines


def subckt_ports(cells_text, cell):
    text = re.sub(r"\n\+", " ", cells_text)
    found = re.search(rf"^\s*\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not found:
        raise ValueError(f"no subcircuit {cell} in the cell netlist")
    return [p for p in found.group(1).split() if "=" not in p]


def leg_nets(ports, gate, pad, zpu, zpd):
    """Nets on a leg's ports with its gates held: gate is the net of the data's complement.

    A leg with one input (in) takes the trim codes on its own pins; a leg with
    split gates takes the levels of its NAND (up) and NOR (down) last stages.
    """
    nets = []
    for port in ports:
        name = port.lower()
        bit = re.fullmatch(r"(zpu|zpd|up|down)(\d)", name)
        if name in ("in", "up_base", "down_base"):
            nets.append(gate)
        elif name == "pad":
            nets.append(pad)
        elif name in ("vdd", "vss"):
            nets.append("vdd" if name == "vdd" else "0")
        elif bit:
            kind, b = bit.group(1), int(bit.group(2))
            on = (zpu if kind in ("zpu", "up") else zpd) >> b & 1
            if kind in ("zpu", "zpd"):
                nets.append("vdd" if on else "0")
            else:
                nets.append(gate if on else ("vdd" if kind == "up" else "0"))
        else:
            raise ValueError(f"leg port {port} is not one the bench can hold")
    return nets


def static_legs(code, zpu, zpd, cells_text, segment_text, swept=False):
    """The legs of every slice on both pads, gates held at the levels of one code.

    At DC the pad levels and the output impedance depend only on the legs'
    switches and poly at rail-to-rail gates, so the pulse stages and
    pre-drivers are left out of these decks.
    """
    legs = segment_legs(segment_text)
    lines = []
    for name, bit in zip(ffe.SLICE_NAMES, ffe.slice_bits(code)):
        cell, m = legs[SEGMENT[name]]
        ports = subckt_ports(cells_text, cell)
        for pad, high in (("padp", bit), ("padn", 1 - bit)):
            gate = f"g_{name}_{pad}"
            if not swept:
                lines.append(f"v{gate} {gate} 0 {{{'0' if high else 'vdd'}}}")
            nets = leg_nets(ports, gate, pad, zpu, zpd)
            lines.append(f"xleg_{name}_{pad} {' '.join(nets)} {cell} m={m:g}")
    return lines


def set_code(code, vdd):
    """Control lines that move the held legs to another code."""
    lines = []
    for name, bit in zip(ffe.SLICE_NAMES, ffe.slice_bits(code)):
        lines.append(f"alter vg_{name}_padp dc = {0 if bit else vdd}")
        lines.append(f"alter vg_{name}_padn dc = {vdd if bit else 0}")
    return lines


def binary_expression(bit):
    """Bit of the integer on node code as an ngspice expression."""
    code = "(v(code) + 0.5)"
    return f"(floor({code} / {2 ** bit}) - 2 * floor({code} / {2 ** (bit + 1)}))"


def bit_expression(index):
    """Slice bit of the code on node code (0..63, integer volts) as an ngspice expression."""
    if index < 4:
        return binary_expression(index)
    return f"u(floor((v(code) + 0.5) / 16) - {index - 4} - 0.5)"


def swept_gates():
    """Gate sources that follow a swept code, so one dc sweep steps all 64 codes.

    Each point starts from the last one's solution, which converges in far
    fewer iterations than a fresh operating point per code.
    """
    lines = ["vcode code 0 0"]
    for index, name in enumerate(ffe.SLICE_NAMES):
        bit = bit_expression(index)
        lines.append(f"bg_{name}_padp g_{name}_padp 0 v = vdd * (1 - {bit})")
        lines.append(f"bg_{name}_padn g_{name}_padn 0 v = vdd * {bit}")
    return lines


def control(body):
    return [".control", "set num_threads=1", *body, ".endc", ".end", ""]


# REPLICA AGAINST TRIM CODE

def instance(name, cell, ports, nets):
    """An instance line with its nets in the order of the cell's own ports."""
    missing = [port for port in ports if port.lower() not in nets]
    if missing:
        raise ValueError(f"{cell} has ports {missing} that the bench does not drive")
    return f"{name} {' '.join(nets[port.lower()] for port in ports)} {cell}"


REPLICA_PORTS = ([f"zpu{b}" for b in range(5)] + [f"zpd{b}" for b in range(5)]
                 + ["cal_en", "zq", "rpu", "vdd", "vss"])


def replica_deck(vdd, cells_text):
    """zq and rpu held at vdd/2; zpu and zpd stepped together over the 32 codes.

    The current into the zq source is the pull-down replica's, the one into the
    rpu source is the pull-up's less the second pull-down's.
    """
    ports = subckt_ports(cells_text, "tx_replica")
    lines = head("* blocks: replica conductance against trim code at vdd/2")
    lines += ["vdd vdd 0 {vdd}", "vcal cal_en 0 {vdd}",
              "vzq zq 0 {vdd/2}", "vrpu rpu 0 {vdd/2}"]
    lines += trim_sources(0, 0)
    nets = {port: port for port in REPLICA_PORTS}
    nets["vss"] = "0"
    lines.append(instance("xreplica", "tx_replica", ports, nets))
    body = []
    for code in range(32):
        for side in ("zpu", "zpd"):
            for b in range(5):
                body.append(f"alter v{side}{b} dc = {vdd if code >> b & 1 else 0}")
        body += ["op", "let izq = i(vzq)", "let irpu = i(vrpu)",
                 f'echo "izq_{code} = $&izq"', f'echo "irpu_{code} = $&irpu"']
    return "\n".join(lines + control(body))


# LADDER: STRING NODES AND DECODE CHECK

LADDER_TAPS = 256
HALF_TAP = 63                 # j of the vdd/2 tap in every group
# Together these drive every line of the step decoder (tap_sel[2:0]) and both
# states of tap_sel[7:3]; 255 takes the direct vdd/2 gate.
DECODE_CODES = (0, 73, 146, 219, 36, 109, 182, 255)
DECODE_HOLD = 64e-9           # s a code, the logic's strobe period
# The logic strobes 54.4 ns after a one-tap step. These steps cross groups, which the
# logic reads only after a lead (182.4 ns), so this read is the stricter one.
DECODE_READ = 54.4e-9         # s from a code's change to its read


def tap_node(code):
    """Node of tx_ladder's string that tap_sel selects."""
    if not 0 <= code < LADDER_TAPS:
        raise ValueError(f"tap_sel must be 0..255, got {code}")
    group, step = divmod(code, 64)
    return "mid" if step == HALF_TAP else f"g{group}_{step}"


def ladder_deck(vdd, cells_text):
    """One operating point for every tap's string node, then the decode check in a transient.

    At dc no current flows through the mux, so the tap of a code is its string
    node. The transient holds each decode code for a strobe period and writes
    the tap, which must land on its code's node. rshunt holds the nodes between
    two open switches of the mux, which float at the operating point.
    """
    lines = head("* blocks: ladder string nodes and tap decode")
    lines += [".options rshunt=1e12", "vdd vdd 0 {vdd}", "vcal cal_en 0 {vdd}"]
    for bit in range(8):
        times, values = [0.0], [vdd * (DECODE_CODES[0] >> bit & 1)]
        for k in range(1, len(DECODE_CODES)):
            before, after = DECODE_CODES[k - 1] >> bit & 1, DECODE_CODES[k] >> bit & 1
            if before != after:
                times += [k * DECODE_HOLD, k * DECODE_HOLD + EDGE]
                values += [vdd * before, vdd * after]
        lines.append(f"vsel{bit} sel{bit}_src 0 " + pwl(times, values))
        lines.append(f"rsel{bit} sel{bit}_src tap_sel{bit} {Q_OHM}")
    nets = {f"tap_sel{bit}": f"tap_sel{bit}" for bit in range(8)}
    nets.update(cal_en="cal_en", tap="tap", vdd="vdd", vss="0")
    lines.append(instance("xladder", "tx_ladder", subckt_ports(cells_text, "tx_ladder"), nets))
    # The nodes are printed after the transient, so that its notes cannot break the lines.
    body = ["op", "save tap", f"tran 100p {len(DECODE_CODES) * DECODE_HOLD:.6e} 0 1n",
            "wrdata decode.dat v(tap)", "setplot op1"]
    for code in range(LADDER_TAPS):
        if code % 64 != HALF_TAP:
            body += [f"let tap = v(xladder.{tap_node(code)})", f'echo "tap_{code} = $&tap"']
    body += ["let tap = v(xladder.mid)", 'echo "tap_mid = $&tap"']
    return "\n".join(lines + control(body))


# COMPARATOR OFFSET AND DECISION TIME

STROBE = 64e-9                # s, the logic's strobe period
STROBE_HIGH = 3.2e-9          # s, one ck312 cycle
STROBE_EDGE = 50e-12
# Seven steps end on 0.25 mV, a fifth of the level trim's 1.19 mV step and well
# under the offset's 2 to 3.6 mV sigma; nine (0.06 mV) cost a third more strobes.
SEARCH_STEPS = 7              # successive approximation, halving from FIRST_STEP
FIRST_STEP = 16e-3            # V, so the search reaches 32 mV either side
NARROW_STEPS = 4              # the same last steps from a start near the flip, 3.75 mV either side
PRIOR = 40e-3                 # V from the tap at the strobe before each search strobe
UPDATE_AFTER = 5e-9           # s from the strobe's rise to the search's update window
UPDATE_WIDTH = 10e-9
OVERDRIVE = 1e-3              # V past the flip point, against the prior strobe's side
TOGGLES = 2
# The largest Thevenin resistance that tb_ladder prints at each corner
# (vdd/4, vdd/2 through both trees, 3vdd/4).
TAP_OHM = {"typ": 15.8e3, "slow": 18.9e3, "fast": 13.4e3}
PAD_OHM = 25.0                # driver half against its pad, as the pads present it
CAL_SEL = {"replica": 0, "pad": 2}   # the logic's cal_sel for zq and padp
SEARCH_F = "1p"
# The search steps the node by 0.25 mV and toggles it by 1 mV at up to 0.95 V. At the
# default relative tolerance (1e-3) the node voltages carry about 1 mV of solver error,
# which the latch then decides on, so the search runs ten times tighter.
SEARCH_RELTOL = 1e-4
# Between the strobe edges, the update window and the latch's decision the circuit
# only settles, and the time-step control follows it there. At typical a 2 ns bound
# took a tenth less CPU than 1 ns with the same flips; 4 ns once cut a nine-step
# search short on a too-small step.
SEARCH_MAX_STEP = 2e-9


def strobe_rise(k):
    return (k + 1) * STROBE


def strobes(steps=SEARCH_STEPS):
    """A prior strobe before every search and toggle strobe."""
    return 2 * (steps + TOGGLES)


def first_step(steps=SEARCH_STEPS):
    """The first step of a search of this many steps, which ends on the full search's last step."""
    if not 1 <= steps <= SEARCH_STEPS:
        raise ValueError(f"a search takes 1 to {SEARCH_STEPS} steps, not {steps}")
    return FIRST_STEP / 2 ** (SEARCH_STEPS - steps)


def search_start(flip):
    """A start for a shorter search near flip, on the grid of the full search's decisions.

    Every decision of a search from a multiple of twice the last step lands on the
    full search's grid, so within its reach the shorter search ends where the full
    one would.
    """
    grid = 2 * first_step(1)
    return grid * round(flip / grid)


def input_change(k):
    """When the input of strobe k is set: after the last strobe's update window."""
    return strobe_rise(k - 1) + UPDATE_AFTER + UPDATE_WIDTH + EDGE


def comparator_stop(steps=SEARCH_STEPS):
    return strobe_rise(strobes(steps))


def comparator_deck(vdd, cells_text, cases, tap_ohm, replica_ohm, method="trap",
                    max_step=SEARCH_MAX_STEP, only=None, steps=SEARCH_STEPS, starts=None):
    """Successive-approximation searches for the flip point, each search strobe after a prior strobe.

    cases holds (name, common mode in V, swapped, source) with source "pad" or
    "replica". Each case runs twice, with the prior strobe PRIOR below the tap
    and above it, because the comparator's decision can depend on its last one.
    After each search strobe the search moves the node by the next step against
    the decision, and then 1 mV toggles past the flip point give the decision
    time. The tap sits behind the ladder's Thevenin resistance and 10 fF; the
    node side is the pad (25 ohm) or the replica's zq node, with 200 fF.
    steps sets the number of search steps, and starts, by run name, the node's
    offset from the tap at which a search begins (0 V where not given).
    """
    starts = starts or {}
    lines = ["* blocks: comparator flip point and decision time through the input swap",
             ".include header.spice", ".include cells.spice",
             f".options method={method} reltol={SEARCH_RELTOL:g}",
             ".param cm=0.6 swapped=0 r_node=25 prior=-1 select0=0 select1=0 start=0"]
    gain_t, gain_v = [0.0], [0.0]
    for k in range(steps):
        start = strobe_rise(2 * k + 1) + UPDATE_AFTER
        size = 1e3 * first_step(steps) / 2 ** k
        gain_t += [start, start + EDGE, start + UPDATE_WIDTH, start + UPDATE_WIDTH + EDGE]
        gain_v += [0.0, size, size, 0.0]
    # test is 1 for the search and toggle strobes (odd), 0 for the prior strobes
    test_t, test_v, toggle_t, toggle_v = [0.0], [0.0], [0.0], [0.0]
    for k in range(1, strobes(steps)):
        change = input_change(k)
        test_t += [change, change + EDGE]
        test_v += [test_v[-1], float(k % 2)]
        if k == 2 * steps + 1:
            toggle_t += [change, change + EDGE]
            toggle_v += [0.0, 1.0]
    lines += ["vdd vdd 0 {vdd}", "vmid mid 0 {vdd/2}",
              "vtap tapsrc 0 {cm}", f"rtap tapsrc tap {tap_ohm:g}", "xctap tap 0 cparasitic C=10f",
              # the gain node is the step in mV, spread over the update window
              "vgain gain 0 " + pwl(gain_t, gain_v),
              "bsearch delta 0 I = (v(out) - v(mid)) / v(mid) * (1 - 2 * {swapped}) * v(gain) * "
              f"{1e-3 * 1e-12 / UPDATE_WIDTH:.6e}",
              f"csearch delta 0 {SEARCH_F}", "rsearch delta 0 1e12",
              "bsearched searched 0 V = {start} + v(delta)",
              "vtest test 0 " + pwl(test_t, test_v),
              "vtoggle toggle 0 " + pwl(toggle_t, toggle_v),
              f"bnode nodesrc 0 V = {{cm}} + (1 - v(test)) * {{prior}} * {PRIOR:g} + v(test) * "
              f"(v(searched) - {{prior}} * {OVERDRIVE:g} * v(toggle))",
              "rnode nodesrc node {r_node}", f"xcnode node 0 cparasitic C={PAD_F}",
              "vsel0 sel0src 0 {vdd * select0}", f"rsel0 sel0src cal_sel0 {Q_OHM}",
              "vsel1 sel1src 0 {vdd * select1}", f"rsel1 sel1src cal_sel1 {Q_OHM}",
              "vswap swapsrc 0 {vdd * swapped}", f"rswap swapsrc swap {Q_OHM}",
              f"vclk clksrc 0 pulse(0 {vdd} {STROBE:.6e} {STROBE_EDGE:.3e} {STROBE_EDGE:.3e} "
              f"{STROBE_HIGH - STROBE_EDGE:.6e} {STROBE:.6e})",
              f"rclk clksrc clk {Q_OHM}", "xcout out 0 cparasitic C=5f"]
    # The search node is both zq and padp, and cal_sel picks the replica's or the pad's switch.
    mux = dict(zq="node", rpu="mid", padp="node", padn="mid", cal_sel0="cal_sel0", cal_sel1="cal_sel1",
               out="muxout", vdd="vdd", vss="0")
    lines.append(instance("xcalmux", "tx_calmux", subckt_ports(cells_text, "tx_calmux"), mux))
    lines.append("xcmuxout muxout 0 cparasitic C=2f")
    swap = dict(a="muxout", b="tap", swap="swap", outp="inp", outn="inn", vdd="vdd", vss="0")
    lines.append(instance("xswap", "tx_swap", subckt_ports(cells_text, "tx_swap"), swap))
    compare = dict(inp="inp", inn="inn", clk="clk", out="out", vdd="vdd", vss="0")
    lines.append(instance("xcmp", "tx_cmp", subckt_ports(cells_text, "tx_cmp"), compare))
    body = []
    stop = comparator_stop(steps)
    for name, common_mode, swapped, source in cases:
        if source not in ("pad", "replica"):
            raise ValueError(f"unknown node source {source!r}")
        resistance = PAD_OHM if source == "pad" else replica_ohm
        select = CAL_SEL[source]
        for prior in ("low", "high"):
            run = f"{name}_{prior}"
            if only is not None and run not in only:
                continue
            body += [f"alterparam cm = {common_mode:.6g}", f"alterparam swapped = {int(swapped)}",
                     f"alterparam r_node = {resistance:g}",
                     f"alterparam select0 = {select & 1}", f"alterparam select1 = {select >> 1}",
                     f"alterparam prior = {-1 if prior == 'low' else 1}",
                     f"alterparam start = {starts.get(run, 0.0):.6e}",
                     "reset", f"tran 10p {stop:.6e} 0 {max_step:.3g}",
                     f"wrdata comparator_{run}.dat v(clk) v(out) v(searched)", "destroy all"]
    return "\n".join(lines + control(body))


# PAD LEVELS AGAINST DAC CODE

def levels_deck(zpu, zpd, vdd, cells_text, segment_text):
    """Every DAC code at DC into the lane's far-end load: the channel and 100 ohm."""
    lines = head("* blocks: padp and padn against DAC code, FFE off, into the channel")
    lines += [".include channel.sp", "vdd vdd 0 {vdd}"]
    lines += swept_gates()
    lines += static_legs(0, zpu, zpd, cells_text, segment_text, swept=True)
    lines += ["xchan padp padn outp outn channel", f"rterm outp outn {LOAD_OHM}"]
    body = ["dc vcode 0 63 1", "wrdata levels.dat v(padp) v(padn)"]
    return "\n".join(lines + control(body))


# OUTPUT IMPEDANCE AND STATIC SWING INTO 100 OHM

F_START = 1e6
F_STOP = 1.25e9
F_PER_DECADE = 20


def impedance_deck(zpu, zpd, codes, vdd, cells_text, segment_text):
    """At each code: op levels into 100 ohm and an ac sweep of the pads' impedance.

    A 1 A ac current is injected into padp and drawn from padn, so the difference
    of the pads is the impedance of the driver, its 200 fF pads and the load.
    """
    lines = head("* blocks: driver output impedance and pad levels into 100 ohm")
    lines += ["vdd vdd 0 {vdd}"]
    lines += static_legs(0, zpu, zpd, cells_text, segment_text)
    lines += [f"rload padp padn {LOAD_OHM}",
              f"xcpadp padp 0 cparasitic C={PAD_F}", f"xcpadn padn 0 cparasitic C={PAD_F}",
              "iprobe padn padp dc 0 ac 1"]
    body = []
    for code in codes:
        body += set_code(code, vdd)
        body += ["op", "let vp = v(padp)", "let vn = v(padn)",
                 f'echo "loadp_{code} = $&vp"', f'echo "loadn_{code} = $&vn"',
                 f"ac dec {F_PER_DECADE} {F_START:g} {F_STOP:g}",
                 "let z = v(padp) - v(padn)",
                 f"wrdata z_{code}.dat z"]
    return "\n".join(lines + control(body))


# SLICE PULSES
# tx_top is driven from its pins as the lane drives it: ck312 captures the word
# on d, and symbol j of that word leaves in window j after the pipeline. Slice k
# sends one symbol of 1 at symbol PULSE_FIRST + PULSE_SPACING * k of the run,
# every other symbol being code 0, so one run carries all seven pulses, apart
# enough for each pad pulse to settle.
# The first word is all code 0. The serialisers' dynamic latches hold whatever the
# operating point left in them until the clocks have run through the pipeline, and
# at tt and -40 C that was a burst of code 63 whose tail still moved the pads by
# 0.6 mV in B0's record when B0 pulsed in the first word.

CK312 = 8 * UI
D_OHM = 1000.0                # launch flop output stage
SYMBOLS_PER_WORD = ffe.SYMBOLS_PER_CYCLE
SLICE_WIDTH = 8               # d pins of a slice, one a symbol of the word
PIPELINE_UI = 13              # ck312 launch edge to the word's first window, as in the lane
PULSE_FIRST = 8               # symbols after the first word's first window
PULSE_SPACING = 6             # symbols between slice pulses
TOP_LEVELS = ["tx_ser84", "tx_mux41", "tx_seg_t", "tx_seg_b", "tx_slice", "tx_top"]
# The replica, the ladder, the swap and the comparator reach the pads only through
# tx_calmux's open switches, and nothing in them moves while the slices pulse. The
# pulse deck leaves their 614 transistors out of tx_top and keeps the mux.
IDLE_IN_PULSES = ("tx_replica", "tx_ladder", "tx_swap", "tx_cmp")
# In the operating point's first gmin steps KLU can find the internal noise node of an
# off PSP device singular (a serialiser latch at ss and -40 C, a mux pad switch at ff
# and 125 C), and the operating point then converges. At ss and -40 C that KLU run
# gave the default solver's pulses to 0.001 mV, so the warning alone fails no run.
NOISE_NODE_SINGULAR = re.compile(r"^\s*Warning: singular matrix:\s+check node \S+#noi\s*$", re.I)
# At typical, 2e-3 against the default 1e-3 moved the model's eye by 0.02 mV and
# 0.0001 UI and the pulse edges by 0.3 ps, and cut the deck's Newton iterations by a tenth.
PULSE_RELTOL = 2e-3
TOP_CLOCKS = CLOCKS + ("ck312",)
CALIBRATION_INPUTS = re.compile(r"cal_en|cal_sel\d+|tap_sel\d+|cmp_swap|cmp_clk")


def pwl(times, values):
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in zip(times, values)) + ")"


def clock_source(name, delay, period, vdd):
    width = period / 2 - EDGE
    return (f"v{name} {name}_src 0 pulse(0 {vdd} {delay:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{width:.6e} {period:.6e})\n"
            f"r{name} {name}_src {name} {CLOCK_OHM}")


def pulse_symbol(index):
    return PULSE_FIRST + PULSE_SPACING * index


def launch_time(index):
    """Pin time at which slice index's pulse window opens, by the pipeline's count.

    Word w is put on d half a cycle after ck312 pin edge w - 1, so the first word
    is held from the start and captured on the first edge.
    """
    word, symbol = divmod(pulse_symbol(index), SYMBOLS_PER_WORD)
    edge = FIRST_EDGE + (word - 1) * CK312 + EDGE / 2
    return edge + (PIPELINE_UI + symbol) * UI


def pulse_stop():
    return launch_time(len(ffe.SLICE_NAMES) - 1) + 6 * UI


def pulse_words():
    """d[55:0] of each word: one symbol of 1 for each slice in turn, code 0 elsewhere."""
    last = pulse_symbol(len(ffe.SLICE_NAMES) - 1) // SYMBOLS_PER_WORD
    words = [0] * (last + 1)
    for index in range(len(ffe.SLICE_NAMES)):
        word, symbol = divmod(pulse_symbol(index), SYMBOLS_PER_WORD)
        words[word] |= 1 << (SLICE_WIDTH * index + symbol)
    return words


def d_sources(words, vdd):
    """A source behind the flop's resistance on every d pin, each word from mid-cycle."""
    lines = []
    for bit in range(SLICE_WIDTH * len(ffe.SLICE_NAMES)):
        levels = [words[w] >> bit & 1 for w in range(len(words))]
        times, values = [0.0], [vdd * levels[0]]
        for w in range(1, len(levels)):
            if levels[w] != levels[w - 1]:
                change = FIRST_EDGE + (w - 0.5) * CK312
                times += [change, change + EDGE]
                values += [vdd * levels[w - 1], vdd * levels[w]]
        lines.append(f"vd{bit} dsrc{bit} 0 " + pwl(times, values))
        lines.append(f"rd{bit} dsrc{bit} d{bit} {D_OHM:g}")
    return lines


def top_nets(ports):
    """tx_top's nets on the bench, by port name; the calibration inputs are held low."""
    needed = set(TOP_CLOCKS) | {f"d{bit}" for bit in range(SLICE_WIDTH * len(ffe.SLICE_NAMES))}
    needed |= set(ZPINS.split()) | {"padp", "padn", "vdd", "vss"}
    names = [port.lower() for port in ports]
    missing = sorted(needed - set(names))
    if missing:
        raise ValueError(f"tx_top has no port {', '.join(missing)}")
    nets = {}
    for name in names:
        if name == "vss":
            nets[name] = "0"
        elif CALIBRATION_INPUTS.fullmatch(name):
            nets[name] = "0"
        elif name in needed or name in ("zq", "cmp_out"):
            nets[name] = name
        else:
            raise ValueError(f"tx_top port {name} is not one the bench can drive")
    return nets


def without_calls(text, subckt, cells):
    """text with subckt's calls to cells dropped; each of cells must be called there."""
    text = re.sub(r"\n\+", " ", text)
    out, inside, dropped = [], False, set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() == subckt
        elif words and words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words and words[0][0] in "xX":
            cell = called_cell(words).lower()
            if cell in cells:
                dropped.add(cell)
                continue
        out.append(line)
    missing = sorted(set(cells) - dropped)
    if missing:
        raise ValueError(f"{subckt} calls no {', '.join(missing)}")
    return "\n".join(out) + "\n"


def pulse_deck(zpu, zpd, vdd, top_text, solver="klu", cells_text=None):
    """tx_top from its pins, the pads across 100 ohm; top_text is tx_top's SPICE level."""
    lines = head("* blocks: one-UI pulse of each slice through tx_top, others at code 0, into 100 ohm")
    if not level_includes(cells_text, ["tx_top"]):
        raise ValueError("the pulse deck needs tx_top's own SPICE level, not one in the cell netlist")
    lines += level_includes(cells_text, TOP_LEVELS[:-1])
    lines += [without_calls(top_text, "tx_top", IDLE_IN_PULSES).rstrip()]
    lines += ["vdd vdd 0 {vdd}"]
    lines += trim_sources(zpu, zpd)

    # CLOCKS
    for k, clock in enumerate(CLOCKS):
        lines.append(clock_source(clock, FIRST_EDGE + k * UI, CK625, vdd))
    lines.append(clock_source("ck312", FIRST_EDGE, CK312, vdd))

    # WORDS AND CALIBRATION PINS
    lines += d_sources(pulse_words(), vdd)
    ports = subckt_ports(top_text, "tx_top")
    nets = top_nets(ports)
    if "zq" in nets:
        lines.append(f"rzq vdd zq {calib.R_PRECISION:g}")
    lines.append(instance("xtop", "tx_top", ports, nets))
    lines.append(f"rload padp padn {LOAD_OHM}")
    # As in the lane deck: KLU alone finds a floating serialiser node singular at
    # the operating point, and rshunt ties every node to ground through 1 Tohm.
    # The op's first Newton pass can still find the internal noise node of an open
    # pad switch in tx_calmux singular, which rshunt does not reach, so the op
    # starts with gmin stepping (see NOISE_NODE_SINGULAR). The default solver, for
    # any other singular matrix, keeps rshunt, since the latches' held nodes float
    # at cold.
    options = {"klu": ".options klu rshunt=1e12 noopiter",
               "default": ".options rshunt=1e12 noopiter"}
    if solver not in options:
        raise ValueError(f"unknown solver {solver!r}")
    lines.append(f"{options[solver]} reltol={PULSE_RELTOL:g}")

    body = ["save padp padn",
            # the time-step control refines the edges, the bound only holds the flat parts
            f"tran 5p {pulse_stop():.6e} 0 20p",
            "wrdata pulses.dat v(padp) v(padn)"]
    return "\n".join(lines + control(body))

