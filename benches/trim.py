"""Impedance trim codes that give 50 ohm a pad at the corner, from one pad's legs."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

TARGET = 1 / 50.0
CODES = 32

# Both codes are stepped together over one dc sweep; each gate is held where the
# last stage holds it for that code.
DECK = """trim search, one pad of legs at vdd/2
.include header.spice
.include cells.spice

.subckt pad_driver ub u0 u1 u2 u3 u4 db d0 d1 d2 d3 d4 pad vdd vss
Xw1 ub u0 u1 u2 u3 u4 db d0 d1 d2 d3 d4 pad vdd vss tx_leg
Xw2 ub u0 u1 u2 u3 u4 db d0 d1 d2 d3 d4 pad vdd vss tx_leg2
Xw4 ub u0 u1 u2 u3 u4 db d0 d1 d2 d3 d4 pad vdd vss tx_leg4
Xw8 ub u0 u1 u2 u3 u4 db d0 d1 d2 d3 d4 pad vdd vss tx_leg8 m=7
.ends

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpad pad 0 {vdd/2}
Vcode code 0 0
Vub ub 0 0
Vdb db 0 {vdd}
BITS
Xup ub u0 u1 u2 u3 u4 vss vss vss vss vss vss up vdd vss pad_driver
Vup up pad 0
Xdown vdd vdd vdd vdd vdd vdd db d0 d1 d2 d3 d4 down vdd vss pad_driver
Vdown down pad 0

.control
set num_threads=1
dc vcode 0 31 1
let gup = i(vup)/(v(vdd) - v(pad))
let gdown = -i(vdown)/v(pad)
let k = 0
while k < 32
  let gu = gup[k]
  let gd = gdown[k]
  echo "gup$&k = $&gu"
  echo "gdown$&k = $&gd"
  let k = k + 1
end
.endc
.end
"""


def bit_sources():
    lines = []
    for bit in range(5):
        weight = 2 ** bit
        on = f"(floor((v(code) + 0.5)/{weight}) - 2*floor((v(code) + 0.5)/{2 * weight}))"
        lines.append(f"Bu{bit} u{bit} 0 V = {{vdd}}*(1 - {on})")
        lines.append(f"Bd{bit} d{bit} 0 V = {{vdd}}*{on}")
    return "\n".join(lines)


def conductances(figures, name):
    """The 32 conductances a run printed as name0 .. name31."""
    values = []
    for code in range(CODES):
        key = f"{name}{code}"
        if key not in figures:
            raise ValueError(f"no {key} in the trim run")
        value = float(figures[key])
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{key} = {value} is not a conductance")
        values.append(value)
    return values


def nearest_code(values, target=TARGET):
    """The code whose conductance is nearest the target; the table must rise with code."""
    if len(values) != CODES:
        raise ValueError(f"{len(values)} conductances, expected {CODES}")
    for code in range(1, CODES):
        if values[code] <= values[code - 1]:
            raise ValueError(f"conductance falls from code {code - 1} to {code}")
    return min(range(CODES), key=lambda code: abs(values[code] - target))


def find_codes(folder):
    """(zpu, zpd) for 50 ohm a pad at vdd/2, at $SIGNOFF_CORNER or the design default."""
    folder = spice.prepare(folder)
    figures = spice.run(DECK.replace("BITS", bit_sources()), folder, "trim")
    return (nearest_code(conductances(figures, "gup")),
            nearest_code(conductances(figures, "gdown")))


if __name__ == "__main__":
    zpu, zpd = find_codes(spice.ROOT / "build" / "runs" / f"trim-{spice.corner_name()}")
    print(f"zpu_code = {zpu}")
    print(f"zpd_code = {zpd}")
