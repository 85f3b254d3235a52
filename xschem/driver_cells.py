"""Writes the driver's leaf schematics (legs, last-stage gates, pre-drivers, loads, replica)."""

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
MARK = "Written by xschem/driver_cells.py: change the sizes there, not here."

# UNIT LEG, WEIGHT 1
# Trim bit k is 2^k steps. The trim poly is scaled in length so its area stays
# off the pad, and the short trim switches of the low bits are lengthened so
# each trim leg keeps the base leg's switch share.
BASE_POLY_LENGTH = 13.50e-6  # rppd 1 um wide per unit weight
BASE_PMOS = (5.6, 0.13)  # width, length in um, per unit weight
BASE_NMOS = (2.0, 0.13)
TRIM_STEP_RESISTANCE = 217.0e3  # bit 0 rppd of the unit leg, ohm
TRIM_PMOS = [(0.15, 0.16), (0.24, 0.13), (0.46, 0.13), (0.94, 0.13), (1.86, 0.13)]
TRIM_NMOS = [(0.15, 0.58), (0.15, 0.27), (0.17, 0.13), (0.34, 0.13), (0.68, 0.13)]
TRIM_POLY_WIDTH = 0.5e-6
# rppd: 260 ohm/sq over w + 6 nm, 35 ohm um at each head (kit model, typical)
SHEET = 260.0
HEAD = 35e-6

# WIRE LOADS OF ONE UNIT, FF
BASE_ROUTE = 0.8  # each base gate net runs the whole leg
TRIM_ROUTE = 0.2
PAD_BUS = 2.0
STRAP = 0.5

# LAST STAGE
# Widths per um of load (switch gate width scaled by its length, wire as gate
# width at 1.3 fF/um). An inverter of 0.114 um pmos and 0.057 um nmos per um of
# load drives it at a fanout of about 4; the stacks are twice as wide.
P_PER_LOAD = 0.114
N_PER_LOAD = 0.057
FF_PER_UM = 1.3
HOLD_SHARE = 0.25


def rppd_length(resistance, width):
    weff = width + 0.006e-6
    heads = 2 * HEAD / width
    return (resistance - heads) * weff / SHEET


def um(value):
    return f"{value:.2f}".rstrip("0").rstrip(".") + "u"


def fingers(width):
    return max(1, math.ceil(width / 2.0 - 1e-9))


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}",
                      "S {}", "E {}"]
        self.labels = 0
        self.x = 0
        self.y = 0

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def text(self, x, y, words, size=0.15):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def mos(self, kind, name, drain, gate, source, body, width, length, reason):
        x, y = self.x, self.y
        ng = fingers(width)
        model = f"sg13_lv_{kind}"
        self.lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l={um(length)} "
                          f"w={um(width)} ng={ng} m=1 model={model} spiceprefix=X}}")
        top, bottom = (source, drain) if kind == "pmos" else (drain, source)
        self.label(x + 20, y - 30, top, 1)
        self.label(x - 20, y, gate)
        self.label(x + 20, y + 30, bottom, 1)
        self.label(x + 20, y, body, 1)
        self.text(x + 60, y - 20, reason)
        self.advance()

    def rppd(self, name, a, b, width, length, reason):
        x, y = self.x, self.y
        self.lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={width:.3e} "
                          f"l={length:.3e} model=rppd body=vss spiceprefix=X b=0 m=1}}")
        self.label(x, y - 30, a)
        self.label(x, y + 30, b)
        self.text(x + 30, y - 10, reason)
        self.advance()

    def cap(self, name, net, femto, reason):
        x, y = self.x, self.y
        self.lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={name} "
                          f"model=cparasitic C={femto:g}f spiceprefix=X}}")
        self.label(x, y - 30, net)
        self.label(x, y + 30, "vss")
        self.text(x + 30, y - 10, reason)
        self.advance()

    def cell(self, symbol, name, reason, **attrs):
        x, y = self.x, self.y
        extra = " ".join(f"{k}={v}" for k, v in attrs.items())
        self.lines.append(f"C {{xschem/{symbol}.sym}} {x} {y} 0 0 {{name={name} {extra}}}")
        self.text(x + 60, y - 20, reason)
        self.advance()

    def advance(self):
        self.y += 160

    def column(self, title):
        self.x += 900
        self.y = 0
        self.text(self.x - 40, -120, title, 0.3)

    def pins(self, inputs, outputs, inouts):
        y = -400
        count = 0
        for kind, names in (("ipin", inputs), ("opin", outputs), ("iopin", inouts)):
            for net in names:
                count += 1
                self.lines.append(f"C {{{kind}.sym}} -600 {y} 0 0 {{name=p{count} lab={net}}}")
                y += 20

    def write(self, cell):
        self.text(-600, -500, MARK)
        (HERE / f"{cell}.sch").write_text("\n".join(self.lines) + "\n")


GATE_NETS = ["up_base"] + [f"up{k}" for k in range(5)] + ["down_base"] + [f"down{k}" for k in range(5)]
SUPPLIES = ["vdd", "vss"]


# LEGS
def trim_resistance(bit, weight):
    return TRIM_STEP_RESISTANCE / (2 ** bit) / weight


def leg(weight, cell):
    s = Sheet()
    s.column("BASE LEG")
    width, length = BASE_PMOS
    s.mos("pmos", "MP0", "base", "up_base", "vdd", "vdd", width * weight, length,
          "about 9 % of the leg at typical, matched to the nmos")
    width, length = BASE_NMOS
    s.mos("nmos", "MN0", "base", "down_base", "vss", "vss", width * weight, length,
          "about 9 % of the leg at typical")
    s.rppd("R0", "base", "pad", 1e-6 * weight, BASE_POLY_LENGTH,
           "about 0.80 of the conductance at typical, width scaled so the head share stays fixed")
    s.cap("C0", "pad", PAD_BUS * weight, f"pad bus, {PAD_BUS:g} fF a unit")
    s.cap("C1", "base", STRAP * weight, "switch-to-poly strap")
    s.cap("C2", "up_base", BASE_ROUTE * weight, f"gate route across the leg, {BASE_ROUTE:g} fF a unit")
    s.cap("C3", "down_base", BASE_ROUTE * weight, f"gate route across the leg, {BASE_ROUTE:g} fF a unit")
    for bit in range(5):
        s.column(f"TRIM BIT {bit}")
        node = f"trim{bit}"
        width, length = TRIM_PMOS[bit]
        s.mos("pmos", f"MP{bit + 1}", node, f"up{bit}", "vdd", "vdd", width * weight, length,
              f"{2 ** bit} steps, length or width set for the base leg's switch share")
        width, length = TRIM_NMOS[bit]
        s.mos("nmos", f"MN{bit + 1}", node, f"down{bit}", "vss", "vss", width * weight, length,
              f"{2 ** bit} steps, length or width set for the base leg's switch share")
        resistance = trim_resistance(bit, weight)
        s.rppd(f"R{bit + 1}", node, "pad", TRIM_POLY_WIDTH,
               rppd_length(resistance, TRIM_POLY_WIDTH),
               f"{2 ** bit} trim steps, narrow and long so its area stays small")
        s.cap(f"C{2 * bit + 4}", f"up{bit}", TRIM_ROUTE * weight, "gate route across the leg")
        s.cap(f"C{2 * bit + 5}", f"down{bit}", TRIM_ROUTE * weight, "gate route across the leg")
    s.pins(GATE_NETS, [], ["pad"] + SUPPLIES)
    s.write(cell)


# LOADS ON EACH GATE NET, UM OF GATE WIDTH AT MINIMUM LENGTH, PER UNIT
def gate_width(width, length):
    return width * (length + 0.1) / 0.23


def unit_loads():
    loads = {"up_base": gate_width(*BASE_PMOS) + BASE_ROUTE / FF_PER_UM,
             "down_base": gate_width(*BASE_NMOS) + BASE_ROUTE / FF_PER_UM}
    for bit in range(5):
        loads[f"up{bit}"] = gate_width(*TRIM_PMOS[bit]) + TRIM_ROUTE / FF_PER_UM
        loads[f"down{bit}"] = gate_width(*TRIM_NMOS[bit]) + TRIM_ROUTE / FF_PER_UM
    return loads


def floor_width(width):
    return max(0.15, round(width, 2))


# MATCHED LAST STAGE
# Factors on each gate's pull-low and pull-high widths, set from the gate
# timing (typical first, then the mean of slow and fast) so that all twelve
# nets of both sizes cross together.
STRENGTH = {
    "tx_gates_l": {
        "up_base": (0.587, 1.032),
        "up0": (0.789, 1.142),
        "up1": (0.789, 1.137),
        "up2": (0.735, 1.111),
        "up3": (0.653, 1.071),
        "up4": (0.631, 1.06),
        "down_base": (1.086, 0.788),
        "down0": (1.465, 0.911),
        "down1": (1.443, 0.964),
        "down2": (1.375, 1.028),
        "down3": (1.33, 0.931),
        "down4": (1.219, 0.832),
    },
    "tx_gates_s": {
        "up_base": (0.668, 1.138),
        "up0": (0.905, 1.283),
        "up1": (0.908, 1.25),
        "up2": (0.874, 1.252),
        "up3": (0.818, 1.26),
        "up4": (0.729, 1.227),
        "down_base": (1.271, 1.028),
        "down0": (1.829, 1.179),
        "down1": (1.656, 1.149),
        "down2": (1.269, 1.137),
        "down3": (1.543, 1.132),
        "down4": (1.522, 1.096),
    },
}


def gate_widths(units, cell, net):
    """Data pmos, data nmos and holding device widths of the gate on one net."""
    load = unit_loads()[net] * units
    low, high = STRENGTH[cell].get(net, (1.0, 1.0))
    if net.startswith("up"):
        p = floor_width(P_PER_LOAD * load * high)
        n = floor_width(2 * N_PER_LOAD * load * low)
        return load, p, n, floor_width(HOLD_SHARE * p)
    p = floor_width(2 * P_PER_LOAD * load * high)
    n = floor_width(N_PER_LOAD * load * low)
    return load, p, n, floor_width(HOLD_SHARE * n)


def gates(units, cell):
    s = Sheet()
    for side, gate_kind in (("up", "NAND"), ("down", "NOR")):
        for index, net in enumerate([f"{side}_base"] + [f"{side}{k}" for k in range(5)]):
            load, p, n, hold = gate_widths(units, cell, net)
            if index == 0:
                enable = "vdd" if side == "up" else "vss"
                title = f"{gate_kind}, BASE {side.upper()}"
            else:
                bit = index - 1
                enable = f"zpu{bit}" if side == "up" else f"zpd{bit}_n"
                title = f"{gate_kind}, TRIM {side.upper()} {bit}"
            s.column(title)
            tag = f"{side[0].upper()}{'B' if index == 0 else index - 1}"
            data = f"in_{side}"
            stack = f"s_{net}"
            if side == "up":
                s.mos("pmos", f"MP{tag}", net, data, "vdd", "vdd", p, 0.13,
                      f"{units} units of its own switch gate and route ({load:.0f} um), rise matched")
                s.mos("pmos", f"MH{tag}", net, enable, "vdd", "vdd", hold, 0.13,
                      "holds the switch off, a quarter of the data device")
                s.mos("nmos", f"MN{tag}", net, data, stack, "vss", n, 0.13,
                      "stack of two that turns the pmos on, fall matched")
                s.mos("nmos", f"ME{tag}", stack, enable, "vss", "vss", n, 0.13,
                      "static enable at the rail end of the stack, as wide as the data device")
            else:
                s.mos("pmos", f"ME{tag}", stack, enable, "vdd", "vdd", p, 0.13,
                      "static enable at the rail end of the stack, as wide as the data device")
                s.mos("pmos", f"MP{tag}", net, data, stack, "vdd", p, 0.13,
                      "stack of two that turns the nmos on, rise matched")
                s.mos("nmos", f"MN{tag}", net, data, "vss", "vss", n, 0.13,
                      f"{units} units of its own switch gate and route ({load:.0f} um), fall matched")
                s.mos("nmos", f"MH{tag}", net, enable, "vss", "vss", hold, 0.13,
                      "holds the switch off, a quarter of the data device")
    s.text(0, -300, "The base gates carry their enable tied on, so base and trim paths match by construction.")
    s.pins(["in_up", "in_down"] + [f"zpu{k}" for k in range(5)] + [f"zpd{k}_n" for k in range(5)],
           GATE_NETS, SUPPLIES)
    s.write(cell)


def data_input_width(units):
    """Width on in_up and in_down together, for the taper before the gates."""
    cell = "tx_gates_l" if units == 16 else "tx_gates_s"
    return sum(gate_widths(units, cell, net)[1] + gate_widths(units, cell, net)[2]
               for net in GATE_NETS)


# PRE-DRIVER TAPER
LARGE_FIRST = (2.0, 1.0)  # about 6 fF for the 4:1 stage


def second_stage(units):
    total = data_input_width(units) / 4
    return floor_width(total * 2 / 3), floor_width(total / 3)


def predriver(units, cell, scale, last_units=None):
    s = Sheet()
    first_p, first_n = (floor_width(width * scale) for width in LARGE_FIRST)
    reason = (f"{scale:g} times the first sizing, for the drawn segment's wires "
              "(about 190 fF on the output and 19 fF on the input), the same in both sizes")
    s.column("FIRST STAGE")
    s.mos("pmos", "MP1", "mid", "in", "vdd", "vdd", first_p, 0.13, reason)
    s.mos("nmos", "MN1", "mid", "in", "vss", "vss", first_n, 0.13, "half the pmos")
    s.column("SECOND STAGE")
    last_units = last_units or units
    p, n = (floor_width(width * scale) for width in second_stage(last_units))
    big_p, big_n = (floor_width(width * scale) for width in second_stage(16))
    s.mos("pmos", "MP2", "out", "mid", "vdd", "vdd", p, 0.13,
          f"{scale:g} times fanout 4 into the last-stage gates of {last_units} units, for the drawn wires"
          + ("" if last_units == units else f"; the 190 fF wire sets this {units}-unit stage's load"))
    s.mos("nmos", "MN2", "out", "mid", "vss", "vss", n, 0.13, "half the pmos")
    s.cap("C1", "mid", 1, "short local strap")
    s.cap("C2", "out", 4, "strap along the twelve last-stage gates")
    if last_units != 16:
        s.column("DUMMY LOAD")
        s.mos("pmos", "MDP", "vdd", "mid", "vdd", "vdd", floor_width(big_p - p), 0.13,
              "the rest of the large cell's second stage, so the first stage sees the same load")
        s.mos("nmos", "MDN", "vss", "mid", "vss", "vss", floor_width(big_n - n), 0.13,
              "the rest of the large cell's second stage")
    s.pins(["in"], ["out"], SUPPLIES)
    s.write(cell)


# DUMMY GATE LOAD, ONE UNIT
def gate_load(cell):
    s = Sheet()
    s.column("PULL-UP GATES")
    s.mos("pmos", "MPB", "vdd", "up_base", "vdd", "vdd", *BASE_PMOS, "base pmos gate of one leg unit")
    for bit in range(5):
        s.mos("pmos", f"MP{bit}", "vdd", f"up{bit}", "vdd", "vdd", *TRIM_PMOS[bit],
              f"trim bit {bit} pmos gate of one leg unit")
    s.column("PULL-DOWN GATES")
    s.mos("nmos", "MNB", "vss", "down_base", "vss", "vss", *BASE_NMOS, "base nmos gate of one leg unit")
    for bit in range(5):
        s.mos("nmos", f"MN{bit}", "vss", f"down{bit}", "vss", "vss", *TRIM_NMOS[bit],
              f"trim bit {bit} nmos gate of one leg unit")
    s.column("ROUTES")
    for index, net in enumerate(GATE_NETS):
        femto = BASE_ROUTE if net.endswith("base") else TRIM_ROUTE
        s.cap(f"C{index}", net, femto, "gate route of one unit, as in the legs")
    s.pins(GATE_NETS, [], SUPPLIES)
    s.write(cell)


# INVERTED PULL-DOWN ENABLES
def enable_inverters(cell):
    s = Sheet()
    for bit in range(5):
        s.column(f"BIT {bit}")
        s.mos("pmos", f"MP{bit}", f"zpd{bit}_n", f"zpd{bit}", "vdd", "vdd", 0.3, 0.13,
              "static enable, minimum size")
        s.mos("nmos", f"MN{bit}", f"zpd{bit}_n", f"zpd{bit}", "vss", "vss", 0.15, 0.13,
              "static enable, minimum size")
        s.cap(f"C{bit}", f"zpd{bit}_n", 2, "route to both pre-drivers")
    s.pins([f"zpd{k}" for k in range(5)], [f"zpd{k}_n" for k in range(5)], SUPPLIES)
    s.write(cell)


# SYMBOLS FOR THE REPLICA
# Primitive symbols: the replica calls the leaf cells by name, so each cell is
# netlisted once, from its own schematic.
SYMBOL_PINS = {
    "tx_leg8": GATE_NETS + ["pad"] + SUPPLIES,
    "tx_gates_l": ["in_up", "in_down"] + [f"zpu{k}" for k in range(5)]
    + [f"zpd{k}_n" for k in range(5)] + GATE_NETS + SUPPLIES,
    "tx_zinv": [f"zpd{k}" for k in range(5)] + [f"zpd{k}_n" for k in range(5)] + SUPPLIES,
}


def symbol(cell):
    pins = SYMBOL_PINS[cell]
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             f'K {{type=primitive\nformat="@spiceprefix@name @pinlist {cell} m=@m"\n'
             f'template="name=A1 m=1 spiceprefix=X"}}', "V {}", "S {}", "E {}"]
    for index, net in enumerate(pins):
        y = 20 * index
        lines.append(f"B 5 -42.5 {y - 2.5} -37.5 {y + 2.5} {{name={net} dir=inout}}")
        lines.append(f"T {{{net}}} -30 {y - 5} 0 0 0.1 0.1 {{}}")
    lines.append(f"P 4 5 -40 -20 60 -20 60 {20 * len(pins)} -40 {20 * len(pins)} -40 -20 {{}}")
    lines.append(f"T {{{cell}}} -30 -40 0 0 0.2 0.2 {{}}")
    (HERE / f"{cell}_call.sym").write_text("\n".join(lines) + "\n")


def place(sheet, cell, name, nets, reason, m=1):
    x, y = sheet.x, sheet.y
    sheet.lines.append(f"C {{xschem/{cell}_call.sym}} {x} {y} 0 0 {{name={name} m={m}}}")
    for index, (pin, net) in enumerate(zip(SYMBOL_PINS[cell], nets)):
        sheet.label(x - 40, y + 20 * index, net)
    sheet.text(x + 80, y - 20, reason)
    sheet.y += 20 * len(nets) + 200


def replica(cell):
    s = Sheet()
    zpu = [f"zpu{k}" for k in range(5)]
    zpd = [f"zpd{k}" for k in range(5)]
    zpd_n = [f"zpd{k}_n" for k in range(5)]
    pull_down = [f"d_{net}" for net in GATE_NETS]
    pull_up = [f"u_{net}" for net in GATE_NETS]
    s.column("ENABLES")
    s.mos("pmos", "MPC", "cal_en_n", "cal_en", "vdd", "vdd", 0.3, 0.13, "static, minimum size")
    s.mos("nmos", "MNC", "cal_en_n", "cal_en", "vss", "vss", 0.15, 0.13, "static, minimum size")
    s.cap("C1", "cal_en_n", 2, "route to the pull-down gates")
    place(s, "tx_zinv", "zinv", zpd + zpd_n + SUPPLIES, "the segments' own enable inverters")
    s.column("PULL-DOWN LEGS")
    place(s, "tx_gates_l", "gates_down", ["vss", "cal_en_n"] + zpu + zpd_n + pull_down + SUPPLIES,
          "the T segment's last stage, pull-ups held off, pull-downs on while cal_en is high")
    place(s, "tx_leg8", "leg_zq", pull_down + ["zq"] + SUPPLIES,
          "one T segment's pad legs, against the precision resistor", m=2)
    place(s, "tx_leg8", "leg_rpu_down", pull_down + ["rpu"] + SUPPLIES,
          "the same legs, carrying the found pull-down code", m=2)
    s.column("PULL-UP LEGS")
    place(s, "tx_gates_l", "gates_up", ["cal_en", "vdd"] + zpu + zpd_n + pull_up + SUPPLIES,
          "the T segment's last stage, pull-downs held off, pull-ups on while cal_en is high")
    place(s, "tx_leg8", "leg_rpu_up", pull_up + ["rpu"] + SUPPLIES,
          "one T segment's pad legs, pulling up against the pull-down replica", m=2)
    s.cap("C2", "zq", 20, "route to the zq pin and the comparator")
    s.cap("C3", "rpu", 5, "route to the comparator")
    s.text(0, -300, "Static gates from the T segment's own cells; with cal_en low every replica leg is off.")
    s.pins(zpu + zpd + ["cal_en"], [], ["zq", "rpu"] + SUPPLIES)
    s.write(cell)


if __name__ == "__main__":
    for weight, cell in ((1, "tx_leg"), (2, "tx_leg2"), (4, "tx_leg4"), (8, "tx_leg8")):
        leg(weight, cell)
    gates(16, "tx_gates_l")
    gates(9, "tx_gates_s")
    predriver(16, "tx_predrv_l", 2.5)
    predriver(9, "tx_predrv_s", 2.5, last_units=11)
    gate_load("tx_gate_load")
    enable_inverters("tx_zinv")
    for cell in SYMBOL_PINS:
        symbol(cell)
    replica("tx_replica")
