import csv
import json
import os
import random
import sys
from dataclasses import dataclass
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import ffe                                    # noqa: E402
from model.calib import NOMINAL_OFFSET, Calibration, Comparator   # noqa: E402

PERIOD_PS = 3200
SEED = 20261

# REGISTERS
CTRL, TAPS, LEVELS, ZCODES, HOLD_CODE = 0, 1, 2, 3, 4
TIMEOUT_ZCAL, TIMEOUT_WAIT, TIMEOUT_LTRIM, TIMEOUT_LUT = 5, 6, 7, 8
STATUS, ZCODES_USED, LEVELS_USED = 9, 10, 11
WRITABLE = (CTRL, TAPS, LEVELS, ZCODES, HOLD_CODE, TIMEOUT_ZCAL, TIMEOUT_WAIT, TIMEOUT_LTRIM, TIMEOUT_LUT)

# STATUS BITS
PD_UNFIT, PU_UNFIT, ZCAL_STUCK, LTRIM_UNFIT, LTRIM_STUCK = 0, 1, 2, 3, 4
TIMED_OUT_ZCAL, TIMED_OUT_WAIT, TIMED_OUT_LTRIM, TIMED_OUT_LUT = 5, 6, 7, 8
DATA, REFUSED = 12, 16

# STUCK LIMITS
# BAND_LIMIT of tx_zcal and tx_ltrim, and the comparator's own offset that a good part
# exceeds in 0.1 % of cases at the upper bound of its sigma over 30 mismatch seeds, at
# vdd/2 for the impedance loop and at the worst common mode of the level trim, largest over
# typ, slow and fast.
ZCAL_BAND_LIMIT, LTRIM_BAND_LIMIT = 7, 29
ZCAL_FLAG_OFFSET, LTRIM_FLAG_OFFSET = 0.00943, 0.01582


def ctrl(mode=1, hold=False, zcal_override=False, ltrim_override=False, start=False):
    return mode | hold << 2 | zcal_override << 3 | ltrim_override << 4 | start << 8


def taps_word(pre, main, post):
    return (pre & 0x7F) | (main & 0x7F) << 8 | (post & 0x7F) << 16


def levels_word(levels):
    return sum(code << (8 * k) for k, code in enumerate(levels))


def unpack_levels(word):
    return tuple((word >> (8 * k)) & 63 for k in range(4))


def held_code(d):
    """DAC code of symbol 0 in a slice word."""
    binary = sum(((d >> (8 * s)) & 1) << s for s in range(4))
    return binary + 16 * sum((d >> (8 * s)) & 1 for s in range(4, 7))


@dataclass
class Corner:
    """A corner's tables from the block runs, and the trim codes its level table was taken at."""
    name: str
    part: Calibration
    trim: tuple
    crossing: bool = False


def load_corner(path, name):
    tables = json.loads(Path(path).read_text())[name]
    part = Calibration(tables["pull_up"], tables["pull_down"], tables["ladder"], tables["padp"],
                       tables["padn"], Comparator(NOMINAL_OFFSET), vdd=tables["vdd"])
    return Corner(name, part, tuple(tables["trim"]), bool(tables["crossing"]))


class Bench:
    def __init__(self, dut, model):
        self.dut = dut
        self.model = model
        self.checks = 0
        self.failures = []
        self.unfit_flagged = 0
        self.case = ""
        self.case_failures = 0
        self.strobes = None                     # a list while a case's strobes are traced

    def check(self, condition, what):
        self.checks += 1
        if not condition:
            self.failures.append(f"{self.case}: {what}")
            self.case_failures += 1
            self.dut._log.error("%s: %s", self.case, what)
        return condition

    # REGISTER PORT
    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.ck312)
        dut.reg_write.value = 1
        dut.reg_address.value = address
        dut.reg_write_data.value = data
        await FallingEdge(dut.ck312)
        dut.reg_write.value = 0

    async def read(self, address):
        """Read two edges after the address, five ck312 cycles a call. A poll then moves the
        phase to clk_word by one cycle, as a one-cycle read would, and the recordings after
        bring-up rely on that phase (with a two-cycle call, 6 of the 24 ffe_random sets
        recorded one word late)."""
        dut = self.dut
        await FallingEdge(dut.ck312)
        dut.reg_address.value = address
        await RisingEdge(dut.ck312)
        await RisingEdge(dut.ck312)
        await Timer(100, "ps")
        value = int(dut.reg_read_data.value)
        for _ in range(3):
            await FallingEdge(dut.ck312)
        await Timer(100, "ps")
        return value

    async def start(self):
        """Inputs idle, ck312 running, reset released and the comparator answering."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_write.value = 0
        dut.reg_address.value = 0
        dut.reg_write_data.value = 0
        dut.word_in.value = 0
        dut.cmp_out.value = 0
        cocotb.start_soon(Clock(dut.ck312, PERIOD_PS, unit="ps").start())
        await Timer(5 * PERIOD_PS, "ps")
        dut.rst_n.value = 1
        cocotb.start_soon(self.comparator())

    async def bring_up(self, control, limit_cycles=400000):
        await self.write(CTRL, control | 1 << 8)
        for _ in range(limit_cycles // 1000):
            await Timer(1000 * PERIOD_PS, "ps")
            status = await self.read(STATUS)
            if status >> DATA & 1:
                return status
        self.check(False, f"bring-up did not reach data within {limit_cycles} cycles")
        return await self.read(STATUS)

    # COMPARATOR AROUND THE MODEL
    async def comparator(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.cmp_clk)
            d = int(dut.d.value)
            code = held_code(d)
            controls = (int(dut.cal_sel.value), int(dut.tap_sel.value), int(dut.cmp_swap.value),
                        int(dut.zpu.value), int(dut.zpd.value))
            out = self.model.decision(*controls, code)
            if self.strobes is not None:
                self.strobes.append((get_sim_time("ns"), *controls, code, out))
            await Timer(400, "ps")
            dut.cmp_out.value = out

    def use(self, model):
        self.model = model
        stuck = model.comparator.stuck
        self.dut.cmp_out.value = 0 if stuck is None else stuck

    # DATA MONITOR
    async def record(self, cycles):
        """(clk_word, d) after each ck312 rising edge."""
        dut = self.dut
        samples = []
        for _ in range(cycles):
            await RisingEdge(dut.ck312)
            await ReadOnly()
            samples.append((int(dut.clk_word.value), int(dut.d.value), int(dut.regs.mode.value)))
        await FallingEdge(dut.ck312)
        return samples

    async def drive_words(self, words):
        """Host words launched from the clk_word port, as a host would."""
        dut = self.dut
        for word in words:
            await RisingEdge(dut.clk_word)
            await Timer(1000, "ps")
            dut.word_in.value = word


def capture_edges(samples):
    return [i for i in range(1, len(samples)) if samples[i][0] and not samples[i - 1][0]]


# The word captured on edge i is loaded on i + 1, looked up on i + 2 and launched on i + 3.
LAUNCH = 3


def compare_words(bench, samples, first_capture, symbols, taps, levels, skip_first=True):
    codes = ffe.ffe_codes(symbols, taps, levels)
    expected = ffe.slice_words(codes)
    start = 1 if skip_first else 0
    for cycle in range(start, len(expected)):
        index = first_capture + LAUNCH + cycle
        if index >= len(samples):
            bench.check(False, f"record too short for cycle {cycle}")
            return
        got = samples[index][1]
        bench.check(got == expected[cycle], f"cycle {cycle}: d {got:014x}, model {expected[cycle]:014x}")


def word_symbols(words):
    bits = np.array([(w >> (63 - n)) & 1 for w in words for n in range(64)], dtype=np.uint8)
    return ffe.gray_symbols(bits)


# CASES

async def case_word_strobe(bench):
    """clk_word is ck312 / 4 and host words launched from it arrive in order (R1)."""
    rng = random.Random(SEED)
    await bench.write(TAPS, taps_word(0, 64, 0))
    await bench.bring_up(ctrl(mode=0, zcal_override=True, ltrim_override=True))
    words = [rng.getrandbits(64) for _ in range(12)]
    driver = cocotb.start_soon(bench.drive_words(words))
    samples = await bench.record(4 * len(words) + 12)
    driver.cancel()
    edges = capture_edges(samples)
    for a, b in zip(edges, edges[1:]):
        bench.check(b - a == 4, f"clk_word period {b - a} ck312 cycles")
    # the first word is launched after the first rising edge and captured on the second
    compare_words(bench, samples, edges[1], word_symbols(words[:10]), (0, 64, 0), ffe.NOMINAL_LEVELS)


async def case_prbs(bench, mode, name_bits, words, previous):
    await bench.write(TAPS, taps_word(0, 64, 0))
    await bench.bring_up(ctrl(mode=previous, zcal_override=True, ltrim_override=True))
    recorder = cocotb.start_soon(bench.record(4 * words + 16))
    await bench.write(CTRL, ctrl(mode=mode, zcal_override=True, ltrim_override=True))
    samples = await recorder
    changed = next(i for i, s in enumerate(samples) if s[2] == mode)
    # the mode is seen one edge after the write and reseeds; the next load starts the sequence
    first = next(i for i in capture_edges(samples) if i >= changed + 1)
    bits = name_bits(64 * words)
    compare_words(bench, samples, first, ffe.gray_symbols(bits), (0, 64, 0), ffe.NOMINAL_LEVELS)


async def case_ffe_random(bench, sets=24, words=8):
    rng = random.Random(SEED + 1)
    for _ in range(sets):
        pre, post = rng.randint(-16, 0), rng.randint(-24, 0)
        taps = (pre, 64 - abs(pre) - abs(post), post)
        levels = tuple(sorted(rng.sample(range(64), 4)))
        await bench.write(TAPS, taps_word(*taps))
        await bench.write(LEVELS, levels_word(levels))
        await bench.bring_up(ctrl(mode=0, zcal_override=True, ltrim_override=True))
        host = [rng.getrandbits(64) for _ in range(words + 2)]
        driver = cocotb.start_soon(bench.drive_words(host))
        samples = await bench.record(4 * len(host) + 12)
        driver.cancel()
        edges = capture_edges(samples)
        compare_words(bench, samples, edges[1], word_symbols(host[:words]), taps, levels)
    await bench.write(TAPS, taps_word(0, 64, 0))
    await bench.write(LEVELS, levels_word(ffe.NOMINAL_LEVELS))


async def calibrate(bench, model, skip_trim=False):
    bench.use(model)
    status = await bench.bring_up(ctrl(mode=1, ltrim_override=skip_trim))
    codes = await bench.read(ZCODES_USED)
    levels = unpack_levels(await bench.read(LEVELS_USED))
    return status, codes & 31, (codes >> 8) & 31, levels


def flags(status):
    return {name: status >> bit & 1 for name, bit in (
        ("pd_unfit", PD_UNFIT), ("pu_unfit", PU_UNFIT), ("zcal_stuck", ZCAL_STUCK),
        ("ltrim_unfit", LTRIM_UNFIT), ("ltrim_stuck", LTRIM_STUCK),
        ("timed_out_zcal", TIMED_OUT_ZCAL), ("timed_out_wait", TIMED_OUT_WAIT),
        ("timed_out_ltrim", TIMED_OUT_LTRIM), ("timed_out_lut", TIMED_OUT_LUT))}


def expect_flags(bench, status, **raised):
    for name, value in flags(status).items():
        bench.check(value == raised.get(name, 0), f"{name} = {value}")


def check_impedance(bench, model, zpu, zpd):
    target = model.pull_down_target()
    bench.check(abs(zpd - target) < 1, f"zpd {zpd} against {target:.2f}")
    target = model.pull_up_target(zpd)
    bench.check(abs(zpu - target) < 1, f"zpu {zpu} against {target:.2f}")


async def expect_good_part(bench, model):
    status, zpu, zpd, levels = await calibrate(bench, model)
    expect_flags(bench, status)
    check_impedance(bench, model, zpu, zpd)
    bench.check(levels == ffe.NOMINAL_LEVELS, f"levels {levels}")
    bench.check(model.level_error(levels) <= 0.52, f"level error {model.level_error(levels):.3f} LSB")


async def case_nominal(bench, corner):
    await expect_good_part(bench, corner.part)


async def case_noisy(bench, corner):
    """A comparator with 0.5 mV rms noise beside its 2 mV offset, fixed seed."""
    model = corner.part.changed(comparator=Comparator(offset=0.002, noise=0.0005, seed=7))
    status, zpu, zpd, levels = await calibrate(bench, model)
    expect_flags(bench, status)
    check_impedance(bench, model, zpu, zpd)
    bench.check(levels == ffe.NOMINAL_LEVELS, f"levels {levels}")


async def case_offset_8mv(bench, corner):
    """A good comparator at 8 mV of offset, under the impedance loop's flag offset: no flag, offset
    cancelled (RS2)."""
    await expect_good_part(bench, corner.part.changed(comparator=Comparator(offset=0.008)))


async def case_zcal_fraction(bench, corner):
    """Replica targets placed at known fractions of a code (RS3, RT7).

    With 2 mV of offset either way the band is one code long on every corner's tables, so the
    decisions fix the nearest code. With no offset the band is empty and the crossing sits on a
    half code. The pull-down keeps the lower code, and the pull-up, aimed at the pull-down's
    crossing, takes the code above its own. With the pull-up placed against pull-down code 15,
    targets 15.30 and 16.30 and targets 15.70 and 16.70 both give 15 and 17.
    """
    runs = [(0.002, 15.3, 16.3, None), (-0.002, 15.7, 16.7, None),
            (0.0, 15.3, 16.3, (15, 17)), (0.0, 15.7, 16.7, (15, 17))]
    for offset, pull_down, pull_up, exact in runs:
        zpd_placed = exact[0] if exact else round(pull_down)
        model = (corner.part.replica_placed(pull_down).pull_up_placed(pull_up, zpd_placed)
                 .changed(comparator=Comparator(offset=offset)))
        status, zpu, zpd, levels = await calibrate(bench, model, skip_trim=True)
        expect_flags(bench, status)
        targets = model.pull_down_target(), model.pull_up_target(zpd)
        where = f"{1e3 * offset:g} mV, targets {targets[0]:.2f} and {targets[1]:.2f}"
        if exact:
            bench.check((zpd, zpu) == exact, f"{where}: codes {zpd} and {zpu}, not {exact}")
        else:
            bench.check(abs(zpd - targets[0]) <= 0.5, f"{where}: zpd {zpd}")
            bench.check(abs(zpu - targets[1]) <= 0.5, f"{where}: zpu {zpu}")


def impedance_band_lengths(part):
    """Bands of the pull-down pass and of the pull-up pass at the code the loop takes, or None
    where the pull-down pass reaches no code past the target."""
    down, high = part.band(0)
    if high is None:
        return None
    low = down[0] if down else high
    up, _ = part.band(1, zpd=(low + high - 1) // 2)
    return len(down), len(up)


def offset_for_band(part, longest_band, length, unit):
    """Comparator offset at which longest_band(part) is `length`: the middle of the longest run
    of offsets that give it, searched in 0.1 mV steps up to 30 mV."""
    fitting = [step for step in range(1, 301)
               if longest_band(part.changed(comparator=Comparator(offset=step * 1e-4))) == length]
    if not fitting:
        raise ValueError(f"no offset gives a {length}-{unit} band")
    runs = [[fitting[0]]]
    for step in fitting[1:]:
        if step == runs[-1][-1] + 1:
            runs[-1].append(step)
        else:
            runs.append([step])
    longest = max(runs, key=len)
    return longest[len(longest) // 2] * 1e-4


def band_offset(part, length):
    """Comparator offset whose longer impedance band, of the pull-down pass and of the pull-up
    pass at the code the loop takes, is `length` codes."""
    def longest(model):
        lengths = impedance_band_lengths(model)
        return None if lengths is None else max(lengths)
    return offset_for_band(part, longest, length, "code")


async def case_band_limit(bench, corner):
    """Impedance bands exactly at the stuck limit and one code over it (RS2, RT6)."""
    for length, stuck in ((ZCAL_BAND_LIMIT, 0), (ZCAL_BAND_LIMIT + 1, 1)):
        offset = band_offset(corner.part, length)
        model = corner.part.changed(comparator=Comparator(offset=offset))
        status, zpu, zpd, levels = await calibrate(bench, model, skip_trim=True)
        found = flags(status)
        where = f"{length}-code band at {1e3 * offset:.1f} mV"
        bench.check(found["zcal_stuck"] == stuck, f"{where}: stuck flag {found['zcal_stuck']}")
        bench.check(found["pd_unfit"] == 0 and found["pu_unfit"] == 0, f"{where}: no-fit flag")
        if not stuck:
            check_impedance(bench, model, zpu, zpd)


async def case_imbalance(bench, corner):
    """Pull-up units 3 % stronger than pull-down units: no code moves (DR2)."""
    model = corner.part.slices_changed(*corner.trim, imbalance=0.03)
    status, zpu, zpd, levels = await calibrate(bench, model)
    expect_flags(bench, status)
    bench.check(levels == ffe.NOMINAL_LEVELS, f"levels {levels}")
    bench.check(model.level_error(levels) <= 0.52, f"level error {model.level_error(levels):.3f} LSB")


async def case_off_grid(bench, corner):
    """Code 21 at 21.60 LSB: top 61 with inner 20 and 41 (DR3, R2)."""
    model = corner.part.level_placed(21, 21.6)
    status, zpu, zpd, levels = await calibrate(bench, model)
    expect_flags(bench, status)
    bench.check(levels == (0, 20, 41, 61), f"levels {levels}")
    bench.check(model.level_error(levels) <= 0.52, f"level error {model.level_error(levels):.3f} LSB")


async def case_offset_at_end(bench, corner):
    """A 6 mV offset keeps the straight pull-down pass from flipping before code 31 (DR5).

    The replica is scaled so that its pull-down target sits at code 30.18, where an rppd spread
    of +25.9 % put it on the model's nominal tables.
    """
    model = corner.part.replica_placed(30.18).changed(comparator=Comparator(offset=0.006))
    status, zpu, zpd, levels = await calibrate(bench, model, skip_trim=True)
    bench.check(zpd == 31, f"zpd {zpd}")
    bench.check(flags(status)["pd_unfit"] == 1, "pull-down no-fit flag")
    bench.check(flags(status)["zcal_stuck"] == 0, "stuck flag raised on an offset")
    bench.unfit_flagged += flags(status)["pd_unfit"]


async def case_zcal_unfit(bench, corner):
    """A replica too weak for code 31 (92 % of the target there): flagged, code 31 held."""
    model = corner.part.replica_placed(31, share=0.92)
    status, zpu, zpd, levels = await calibrate(bench, model, skip_trim=True)
    bench.check(zpd == 31, f"zpd {zpd}")
    expect_flags(bench, status, pd_unfit=1, pu_unfit=flags(status)["pu_unfit"])
    bench.unfit_flagged += flags(status)["pd_unfit"]


async def case_zcal_unfit_low(bench, corner):
    """A replica too strong for code 0 (116 % of the target there): flagged, code 0 held."""
    model = corner.part.replica_placed(0, share=1.16)
    status, zpu, zpd, levels = await calibrate(bench, model, skip_trim=True)
    bench.check(zpd == 0, f"zpd {zpd}")
    expect_flags(bench, status, pd_unfit=1, pu_unfit=flags(status)["pu_unfit"])
    bench.unfit_flagged += flags(status)["pd_unfit"]


async def case_ltrim_unfit_levels(bench, corner):
    """Levels of codes 16 to 47 sit 2.5 LSB high, which puts padn of candidate code 43 below the
    first tap of its group at every corner: no decision change on that reading, so the nominal
    codes are held and flagged."""
    model = corner.part.levels_moved({c: 2.5 for c in range(16, 48)})
    status, zpu, zpd, levels = await calibrate(bench, model)
    expect_flags(bench, status, ltrim_unfit=1)
    bench.check(levels == ffe.NOMINAL_LEVELS, f"levels {levels}")
    bench.unfit_flagged += flags(status)["ltrim_unfit"]


async def case_ltrim_unfit_choice(bench, corner):
    """Levels of codes 16 to 47 sit 2 LSB high: the best choice (20, 40, top 63) is still 1 LSB off,
    so it is kept and flagged."""
    model = corner.part.levels_moved({c: 2.0 for c in range(16, 48)})
    status, zpu, zpd, levels = await calibrate(bench, model)
    expect_flags(bench, status, ltrim_unfit=1)
    bench.check(levels == (0, 20, 40, 63), f"levels {levels}")
    bench.check(model.level_error(levels) < model.level_error(ffe.NOMINAL_LEVELS), "no gain taken")
    bench.unfit_flagged += flags(status)["ltrim_unfit"]


async def case_ltrim_unfit_range(bench, corner):
    """Slices 40 % weaker than the replica put the outer levels off the taps: nominal codes, flagged."""
    model = corner.part.slices_changed(*corner.trim, scale=0.6)
    status, zpu, zpd, levels = await calibrate(bench, model)
    expect_flags(bench, status, ltrim_unfit=1)
    bench.check(levels == ffe.NOMINAL_LEVELS, f"levels {levels}")
    bench.unfit_flagged += flags(status)["ltrim_unfit"]


async def case_zcal_crossings(bench, corner):
    """Pull-down and pull-up crossings at known fractions of a code, with offsets of each sign and
    none (RT7). The pull-up is placed against the precision resistor, its target in the loop.

    Decisions at whole codes cannot split a half code, so zpd is the nearest code or the one below
    it, and zpu is within a code of its crossing. The vdd/2 tap's own error and unequal steps at
    the ends of a long band widen that a little: benches/zcal_error.py found zpd - target from
    -0.97 to +0.60 and zpu - target within 1.03 over offsets up to 8.1 mV on the five tables, on
    grids of 0.02 and 0.05 code. The bound checked is zpd - target in (-1, +0.65) and zpu within
    1.1 codes. The codes must also be those of model.calib's rule on the same decisions.
    """
    crossings = [(11.15, 12.8), (14.4, 13.3), (17.6, 18.25), (20.85, 19.6)]
    runs = [(pair, offset) for pair in crossings for offset in (0.0, 0.002, -0.002)]
    runs += [(crossings[1], 0.006), (crossings[2], -0.006)]
    for (pull_down, pull_up), offset in runs:
        model = (corner.part.replica_placed(pull_down).pull_up_placed(pull_up)
                 .changed(comparator=Comparator(offset=offset)))
        status, zpu, zpd, levels = await calibrate(bench, model, skip_trim=True)
        expect_flags(bench, status)
        where = f"{1e3 * offset:g} mV, crossings {pull_down:.2f} and {pull_up:.2f}"
        rule_up, rule_down = model.impedance_codes()
        bench.check((zpd, zpu) == (rule_down, rule_up),
                    f"{where}: codes {zpd} and {zpu}, the model's rule {rule_down} and {rule_up}")
        bench.check(-1 < zpd - pull_down < 0.65, f"{where}: zpd {zpd}")
        bench.check(abs(zpu - pull_up) <= 1.1, f"{where}: zpu {zpu}")


async def case_stuck(bench, corner, value):
    """A comparator stuck at one value is flagged by its own bit (RP5)."""
    model = corner.part.changed(comparator=Comparator(stuck=value))
    status, zpu, zpd, levels = await calibrate(bench, model)
    found = flags(status)
    bench.check(found["zcal_stuck"] == 1, "impedance stuck flag")
    if value:
        bench.check(found["ltrim_stuck"] == 1, "level trim stuck flag")
    else:
        # padp never reads above vdd/2, so the wait for the pads ends by its time-out
        bench.check(found["timed_out_wait"] == 1, "wait time-out")
    bench.check(levels == ffe.NOMINAL_LEVELS, f"levels {levels}")


async def case_pads_dead(bench, corner):
    """The pads stay low (no driver supply): the wait for them ends by its time-out."""
    model = corner.part.changed(padp=np.zeros(64), padn=np.zeros(64))
    await bench.write(TIMEOUT_WAIT, 300)
    status, zpu, zpd, levels = await calibrate(bench, model)
    expect_flags(bench, status, timed_out_wait=1)
    check_impedance(bench, model, zpu, zpd)
    bench.check(levels == ffe.NOMINAL_LEVELS, f"levels {levels}")
    bench.check(status >> DATA & 1 == 1, "data step reached")
    await bench.write(TIMEOUT_WAIT, 1024)


async def case_refused_writes(bench):
    """Writes out of range are refused and change nothing."""
    before = {a: await bench.read(a) for a in WRITABLE}
    refused = [
        (TAPS, taps_word(-10, 50, -5)),         # |pre| + main + |post| = 65
        (TAPS, taps_word(-40, 40, -24)),        # 104
        (TAPS, taps_word(0, 0, -64)),           # no main tap
        (LEVELS, levels_word((0, 42, 21, 63))),
        (LEVELS, levels_word((0, 21, 21, 63))),
        (CTRL, 3),                              # mode 3
        (TIMEOUT_WAIT, 0),
        (STATUS, 1),
        (12, 5),
    ]
    for address, data in refused:
        await bench.write(address, data)
        status = await bench.read(STATUS)
        bench.check(status >> REFUSED & 1, f"write {data:#x} to {address} not refused")
        after = {a: await bench.read(a) for a in WRITABLE}
        bench.check(after == before, f"write {data:#x} to {address} changed a register")
    await bench.write(TAPS, taps_word(-8, 40, -16))
    status = await bench.read(STATUS)
    bench.check(not status >> REFUSED & 1, "valid write refused")
    bench.check(await bench.read(TAPS) == taps_word(-8, 40, -16), "valid taps not written")
    await bench.write(TAPS, taps_word(0, 64, 0))


# SEQUENCER TIME-OUTS
STEP_RESET, STEP_ZCAL, STEP_WAIT, STEP_LTRIM, STEP_LUT, STEP_DATA = range(6)
TIMEOUT_RESET = {TIMEOUT_ZCAL: 8192, TIMEOUT_WAIT: 1024, TIMEOUT_LTRIM: 262144, TIMEOUT_LUT: 1024}
STEP_TIMEOUT = {STEP_ZCAL: (TIMEOUT_ZCAL, "timed_out_zcal"), STEP_WAIT: (TIMEOUT_WAIT, "timed_out_wait"),
                STEP_LTRIM: (TIMEOUT_LTRIM, "timed_out_ltrim"), STEP_LUT: (TIMEOUT_LUT, "timed_out_lut")}
TIMEOUT_FLAGS = ("timed_out_zcal", "timed_out_wait", "timed_out_ltrim", "timed_out_lut")

# A step with a time-out of N ends on the edge N + 2 after its entry, and a time-out written below
# the running count ends it on the fourth edge after the edge that samples the write.
TIMEOUT_EXTRA_EDGES = 2
LOWERED_EDGES = 4
LUT_TIMEOUT_MINIMUM = 512
ZCAL_TIMEOUT_MINIMUM = 2684                     # both passes to code 31

REGISTER_ZCODES = (12, 19)                      # zpu, zpd, away from every corner's targets
REGISTER_LEVELS = (1, 22, 43, 62)


def zcodes_word(zpu, zpd):
    return zpu | zpd << 8


async def released(bench):
    """A write is lost until the reset synchroniser releases the logic, two edges after rst_n."""
    while not int(bench.dut.reset_n.value):
        await RisingEdge(bench.dut.ck312)
    await FallingEdge(bench.dut.ck312)


async def restore_timeouts(bench):
    for address, value in TIMEOUT_RESET.items():
        await bench.write(address, value)


async def step_changes(bench, cycles):
    """(edge, step, timed_out) on the first edge after the call (edge 1) and at each change of the
    sequencer's step after it, until the data step is entered."""
    dut = bench.dut
    changes, last = [], None
    for edge in range(1, cycles + 1):
        await RisingEdge(dut.ck312)
        await ReadOnly()
        step = int(dut.seq.step.value)
        if step != last:
            changes.append((edge, step, int(dut.seq.timed_out.value)))
            last = step
        if step == STEP_DATA and len(changes) > 1:
            break
    await FallingEdge(dut.ck312)
    return changes


async def reach_count(bench, step, count, cycles=100000):
    dut = bench.dut
    for _ in range(cycles):
        await RisingEdge(dut.ck312)
        await ReadOnly()
        if int(dut.seq.step.value) == step and int(dut.seq.count.value) >= count:
            return True
    return False


def step_sequence(changes):
    return [step for _, step, _ in changes]


def step_runs(changes):
    """(step, edges from its entry to the next step's entry, time-out flags as it ended) of every
    step in a list from step_changes that ended."""
    if not changes:
        raise ValueError("no step seen")
    runs = []
    for (entry, step, _), (end, _, timed_out) in zip(changes, changes[1:]):
        if end <= entry:
            raise ValueError(f"step {step} entered on edge {entry} and ended on edge {end}")
        runs.append((step, end - entry, timed_out))
    return runs


async def case_timeout_lowered(bench, step, running, lowered):
    """A time-out written below the running count ends the step at once with its flag, and the
    bring-up goes on as after any time-out of that step (RT2)."""
    register, flag = STEP_TIMEOUT[step]
    model = bench.model
    if step == STEP_WAIT:
        model = model.changed(padp=np.zeros(64), padn=np.zeros(64))
    bench.use(model)
    overridden = step == STEP_LUT
    await released(bench)
    await bench.write(ZCODES, zcodes_word(*REGISTER_ZCODES))
    await bench.write(LEVELS, levels_word(REGISTER_LEVELS))
    await bench.write(CTRL, ctrl(mode=1, zcal_override=overridden, ltrim_override=overridden, start=True))

    following = {STEP_ZCAL: [STEP_WAIT, STEP_LTRIM, STEP_LUT, STEP_DATA], STEP_WAIT: [STEP_LUT, STEP_DATA],
                 STEP_LTRIM: [STEP_LUT, STEP_DATA], STEP_LUT: [STEP_DATA]}[step]
    if bench.check(await reach_count(bench, step, running), f"step {step} never reached count {running}"):
        await bench.write(register, lowered)
        changes = await step_changes(bench, 100000)
        if bench.check(len(changes) > 1, f"time-out {lowered} at count {running}: step still running"):
            edge, _, timed_out = changes[1]
            bench.check(edge <= LOWERED_EDGES,
                        f"time-out {lowered} at count {running}: step ended {edge} edges after the write")
            bench.check(timed_out >> (step - 1) & 1, "flag not raised as the step ended")
            steps = step_sequence(changes[1:])
            bench.check(steps == following, f"steps after the time-out {steps}")

    status = await bench.read(STATUS)
    found = flags(status)
    for name in TIMEOUT_FLAGS:
        bench.check(found[name] == (name == flag), f"{name} = {found[name]}")
    bench.check(status >> DATA & 1, "data step not reached")
    codes = await bench.read(ZCODES_USED)
    levels = unpack_levels(await bench.read(LEVELS_USED))
    if step == STEP_ZCAL:
        used = (codes & 31, codes >> 8 & 31)
        bench.check(used == REGISTER_ZCODES, f"codes used {used}, not the register's")
    if step in (STEP_WAIT, STEP_LTRIM):
        bench.check(levels == REGISTER_LEVELS, f"levels used {levels}, not the register's")
    if step == STEP_LUT:
        for _ in range(LUT_TIMEOUT_MINIMUM):
            await RisingEdge(bench.dut.ck312)
        await ReadOnly()
        bench.check(int(bench.dut.ffe.busy.value) == 0, "the build did not run to its end")
        await FallingEdge(bench.dut.ck312)

    await restore_timeouts(bench)
    await bench.write(ZCODES, zcodes_word(15, 15))
    await bench.write(LEVELS, levels_word(ffe.NOMINAL_LEVELS))


async def case_timeout_edges(bench):
    """Each step that reaches its time-out N ends on the edge N + 2 after its entry, with its flag.
    The four time-outs differ, so a swapped register shows too."""
    model = bench.model
    runs = [
        (model.changed(padp=np.zeros(64), padn=np.zeros(64)), ctrl(mode=1),
         {TIMEOUT_ZCAL: 100, TIMEOUT_WAIT: 150, TIMEOUT_LUT: 200}),
        (model, ctrl(mode=1, zcal_override=True), {TIMEOUT_LTRIM: 120}),
    ]
    await released(bench)
    for part, control, timeouts in runs:
        bench.use(part)
        for address, value in timeouts.items():
            await bench.write(address, value)
        await bench.write(CTRL, control | 1 << 8)
        changes = await step_changes(bench, 100000)
        bench.check(changes[-1][1] == STEP_DATA and len(changes) > 1, "data step not reached")
        for step, edges, timed_out in step_runs(changes):
            if step not in STEP_TIMEOUT:
                continue
            register, flag = STEP_TIMEOUT[step]
            flagged = timed_out >> (step - 1) & 1
            if register in timeouts:
                expected = timeouts[register] + TIMEOUT_EXTRA_EDGES
                bench.check(edges == expected and flagged,
                            f"{flag}: step ran {edges} edges with flag {flagged}, not {expected} with it")
            else:
                bench.check(not flagged, f"{flag} raised after {edges} edges")
        await restore_timeouts(bench)


async def case_lut_timeout_minimum(bench):
    """TIMEOUT_LUT at the build length lets a build finish, one cycle less flags it (RT3)."""
    rng = random.Random(SEED + 2)
    taps, levels = (-8, 40, -16), (2, 20, 45, 61)
    await released(bench)
    await bench.write(TAPS, taps_word(*taps))
    await bench.write(LEVELS, levels_word(levels))
    for timeout, flagged in ((LUT_TIMEOUT_MINIMUM, 0), (LUT_TIMEOUT_MINIMUM - 1, 1)):
        await bench.write(TIMEOUT_LUT, timeout)
        status = await bench.bring_up(ctrl(mode=0, zcal_override=True, ltrim_override=True))
        found = flags(status)["timed_out_lut"]
        bench.check(found == flagged, f"TIMEOUT_LUT {timeout}: flag {found}")
        if not flagged:
            host = [rng.getrandbits(64) for _ in range(10)]
            driver = cocotb.start_soon(bench.drive_words(host))
            samples = await bench.record(4 * len(host) + 12)
            driver.cancel()
            compare_words(bench, samples, capture_edges(samples)[1], word_symbols(host[:8]), taps, levels)
    await restore_timeouts(bench)
    await bench.write(TAPS, taps_word(0, 64, 0))
    await bench.write(LEVELS, levels_word(ffe.NOMINAL_LEVELS))


async def case_zcal_timeout_minimum(bench):
    """A stuck comparator takes both impedance passes to code 31, the longest loop: it finishes
    within the stated minimum TIMEOUT_ZCAL and is flagged at one cycle less."""
    bench.use(bench.model.changed(comparator=Comparator(stuck=1)))
    await released(bench)
    for timeout, flagged in ((ZCAL_TIMEOUT_MINIMUM, 0), (ZCAL_TIMEOUT_MINIMUM - 1, 1)):
        await bench.write(TIMEOUT_ZCAL, timeout)
        status = await bench.bring_up(ctrl(mode=1, ltrim_override=True))
        found = flags(status)
        bench.check(found["timed_out_zcal"] == flagged,
                    f"TIMEOUT_ZCAL {timeout}: flag {found['timed_out_zcal']}")
        if not flagged:
            bench.check(found["zcal_stuck"] == 1 and found["pd_unfit"] == 1 and found["pu_unfit"] == 1,
                        f"TIMEOUT_ZCAL {timeout}: the loop did not finish both passes")
    await restore_timeouts(bench)


def impedance_bands(part):
    """Bands of the pull-down pass and of the pull-up pass at the code the loop takes."""
    lengths = impedance_band_lengths(part)
    if lengths is None:
        raise ValueError("the pull-down pass reaches no code past the target")
    return lengths


def trim_group(code):
    return 0 if code < 11 else 1 if code < 32 else 2 if code < 53 else 3


def trim_bands(part, codes=ffe.NOMINAL_LEVELS):
    """Band of each pad reading that the level trim makes at these codes, as tx_sweep counts it:
    taps where the straight and swapped decisions disagree, up to the first where both are past."""
    lengths = []
    for code in codes:
        group = trim_group(code)
        for cal_sel, tap_group in ((2, group), (3, 3 - group)):
            band = 0
            for tap in range(63):
                tap_sel = 64 * tap_group + tap
                straight_past = 1 - part.decision(cal_sel, tap_sel, 0, 0, 0, code)
                swapped_past = part.decision(cal_sel, tap_sel, 1, 0, 0, code)
                band += straight_past != swapped_past
                if straight_past and swapped_past:
                    break
            lengths.append(band)
    return lengths


# every code the level trim can read, nominal codes first
TRIM_READ_CODES = (0, 21, 42, 63, 20, 22, 40, 41, 43, 61, 62)


def trim_spare_taps(part, codes=TRIM_READ_CODES):
    """Fewest sweep taps that a pad reading at these codes leaves at either end of its group:
    before the first tap where a decision is past, and after the first where both are. None when
    a reading gets both past at no tap."""
    spare = []
    for code in codes:
        group = trim_group(code)
        for cal_sel, tap_group in ((2, group), (3, 3 - group)):
            first = end = None
            for tap in range(63):
                tap_sel = 64 * tap_group + tap
                straight_past = 1 - part.decision(cal_sel, tap_sel, 0, 0, 0, code)
                swapped_past = part.decision(cal_sel, tap_sel, 1, 0, 0, code)
                if first is None and (straight_past or swapped_past):
                    first = tap
                if straight_past and swapped_past:
                    end = tap
                    break
            if end is None:
                return None
            spare.append(min(first, 62 - end))
    return min(spare)


def trim_band_offset(part, length):
    """Comparator offset whose longest level-trim band at the nominal codes is `length` taps."""
    return offset_for_band(part, lambda model: max(trim_bands(model)), length, "tap")


async def trim_only(bench, corner, model):
    """Level trim with the impedance codes held at those of the corner's level table."""
    zpu, zpd = corner.trim
    await bench.write(ZCODES, zpu | zpd << 8)
    bench.use(model)
    status = await bench.bring_up(ctrl(mode=1, zcal_override=True))
    return status, unpack_levels(await bench.read(LEVELS_USED))


async def case_flag_offset(bench, corner, sign):
    """A good comparator at the impedance loop's flag offset, of either sign: no flag, codes and
    levels as a good part (RT6)."""
    model = corner.part.changed(comparator=Comparator(offset=sign * ZCAL_FLAG_OFFSET))
    bench.dut._log.info("%s: impedance bands %s codes, limit %d", bench.case, impedance_bands(model),
                        ZCAL_BAND_LIMIT)
    await expect_good_part(bench, model)


async def case_trim_flag_offset(bench, corner, sign):
    """A good comparator at the level trim's flag offset, of either sign: no flag and the nominal
    levels (RT6). The impedance loop is held at the level table's codes, because it decides at
    vdd/2, where the flag offset is smaller."""
    model = corner.part.changed(comparator=Comparator(offset=sign * LTRIM_FLAG_OFFSET))
    bench.dut._log.info("%s: level-trim bands %s taps, limit %d, %s taps spare", bench.case,
                        trim_bands(model), LTRIM_BAND_LIMIT, trim_spare_taps(model))
    status, levels = await trim_only(bench, corner, model)
    expect_flags(bench, status)
    bench.check(levels == ffe.NOMINAL_LEVELS, f"levels {levels}")
    bench.check(model.level_error(levels) <= 0.52, f"level error {model.level_error(levels):.3f} LSB")


async def case_trim_band_limit(bench, corner):
    """Level-trim bands exactly at the stuck limit and one tap over it (RT6)."""
    bench.dut._log.info("%s: the ladder lets a band cover %d taps above %.2f mV and %d above %.2f mV",
                        bench.case, LTRIM_BAND_LIMIT, 1e3 * corner.part.offset_covering(LTRIM_BAND_LIMIT),
                        LTRIM_BAND_LIMIT + 1, 1e3 * corner.part.offset_covering(LTRIM_BAND_LIMIT + 1))
    for length, stuck in ((LTRIM_BAND_LIMIT, 0), (LTRIM_BAND_LIMIT + 1, 1)):
        offset = trim_band_offset(corner.part, length)
        model = corner.part.changed(comparator=Comparator(offset=offset))
        status, levels = await trim_only(bench, corner, model)
        where = f"{length}-tap band at {1e3 * offset:.1f} mV"
        found = flags(status)
        bench.check(found["ltrim_stuck"] == stuck, f"{where}: stuck flag {found['ltrim_stuck']}")
        bench.check(found["ltrim_unfit"] == stuck, f"{where}: no-fit flag {found['ltrim_unfit']}")
        bench.check(levels == ffe.NOMINAL_LEVELS, f"{where}: levels {levels}")


class StuckAfterWait:
    """A part whose comparator answers the pads-up wait (tap_sel 63, which no level-trim sweep
    reaches) and then reads `value` on every pad."""

    def __init__(self, part, value):
        self.part = part
        self.comparator = part.comparator
        self.value = value

    def decision(self, cal_sel, tap_sel, swap, zpu, zpd, code):
        if cal_sel in (2, 3) and tap_sel != 63:
            return self.value
        return self.part.decision(cal_sel, tap_sel, swap, zpu, zpd, code)


async def case_stuck_in_trim(bench, corner, value):
    """A comparator stuck at one value once the pads are up: the level trim's stuck flag (RT6).
    Stuck low from the start, it would never end the wait (stuck_low)."""
    status, zpu, zpd, levels = await calibrate(bench, StuckAfterWait(corner.part, value))
    expect_flags(bench, status, ltrim_stuck=1, ltrim_unfit=1)
    check_impedance(bench, corner.part, zpu, zpd)
    bench.check(levels == ffe.NOMINAL_LEVELS, f"levels {levels}")


DATAPATH_CASES = [
    ("word_strobe", case_word_strobe),
    ("prbs7", lambda b: case_prbs(b, 1, ffe.prbs7, 16, previous=0)),
    ("prbs15", lambda b: case_prbs(b, 2, ffe.prbs15, 64, previous=1)),
    ("ffe_random", case_ffe_random),
    ("refused_writes", case_refused_writes),
    ("timeout_lowered_zcal", lambda b: case_timeout_lowered(b, STEP_ZCAL, 200, 100)),
    ("timeout_lowered_wait", lambda b: case_timeout_lowered(b, STEP_WAIT, 600, 300)),
    ("timeout_lowered_ltrim", lambda b: case_timeout_lowered(b, STEP_LTRIM, 600, 300)),
    ("timeout_lowered_lut", lambda b: case_timeout_lowered(b, STEP_LUT, 300, 100)),
    ("timeout_edges", case_timeout_edges),
    ("lut_timeout_minimum", case_lut_timeout_minimum),
    ("zcal_timeout_minimum", case_zcal_timeout_minimum),
]

# Every calibration case runs on the tables of typ, slow and fast, and those in
# CROSSING_CASES on the crossings' too.
CALIBRATION_CASES = [
    ("nominal", case_nominal),
    ("noisy", case_noisy),
    ("imbalance_3pct", case_imbalance),
    ("levels_off_grid", case_off_grid),
    ("offset_8mv", case_offset_8mv),
    ("zcal_fraction", case_zcal_fraction),
    ("band_limit", case_band_limit),
    ("offset_at_code_31", case_offset_at_end),
    ("zcal_unfit", case_zcal_unfit),
    ("zcal_unfit_low", case_zcal_unfit_low),
    ("ltrim_unfit_levels", case_ltrim_unfit_levels),
    ("ltrim_unfit_choice", case_ltrim_unfit_choice),
    ("ltrim_unfit_range", case_ltrim_unfit_range),
    ("stuck_high", lambda b, c: case_stuck(b, c, 1)),
    ("stuck_low", lambda b, c: case_stuck(b, c, 0)),
    ("pads_dead_timeout", case_pads_dead),
    ("zcal_crossings", case_zcal_crossings),
]


CROSSING_CASES = {"nominal", "offset_8mv", "zcal_fraction", "band_limit", "offset_at_code_31",
                  "zcal_unfit", "zcal_unfit_low", "zcal_crossings"}


CALIBRATION_CASES += [
    ("flag_offset_plus", lambda b, c: case_flag_offset(b, c, 1)),
    ("flag_offset_minus", lambda b, c: case_flag_offset(b, c, -1)),
    ("trim_flag_offset_plus", lambda b, c: case_trim_flag_offset(b, c, 1)),
    ("trim_flag_offset_minus", lambda b, c: case_trim_flag_offset(b, c, -1)),
    ("trim_band_limit", case_trim_band_limit),
    ("trim_stuck_high", lambda b, c: case_stuck_in_trim(b, c, 1)),
    ("trim_stuck_low", lambda b, c: case_stuck_in_trim(b, c, 0)),
]
CROSSING_CASES |= {"flag_offset_plus", "flag_offset_minus", "trim_flag_offset_plus",
                   "trim_flag_offset_minus", "trim_band_limit", "stuck_high", "stuck_low",
                   "trim_stuck_high", "trim_stuck_low"}


def selected_cases(corner, datapath):
    cases = list(DATAPATH_CASES) if datapath else []
    for name, run in CALIBRATION_CASES:
        if corner.crossing and name not in CROSSING_CASES:
            continue
        cases.append((f"{name}_{corner.name}", lambda bench, run=run: run(bench, corner)))
    return cases


# TRAINING TRACE
# The nominal case on the typical tables records every strobe's controls, for
# the datasheet's training trace.
TRACE_CASE = "nominal_typ"
TRACE_COLUMNS = ("strobe", "time_ns", "cal_sel", "tap_sel", "cmp_swap", "zpu", "zpd", "held_code",
                 "cmp_out")


def write_trace(path, strobes):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(TRACE_COLUMNS)
        for index, (time_ns, *rest) in enumerate(strobes):
            writer.writerow((index, f"{time_ns:.1f}", *rest))


# The corner's tables come from LOGIC_TABLES, which benches/logic.py writes from
# its block runs; LOGIC_DATAPATH adds the cases that no corner bears on.
@cocotb.test()
async def logic_bench(dut):
    corner = load_corner(os.environ["LOGIC_TABLES"], os.environ["LOGIC_CORNER"])
    bench = Bench(dut, corner.part)
    await bench.start()

    only = os.environ.get("LOGIC_CASES")
    rows = []
    for name, run in selected_cases(corner, os.environ.get("LOGIC_DATAPATH") == "1"):
        if only and name not in only.split(","):
            continue
        bench.case, bench.case_failures = name, 0
        checks = bench.checks
        bench.strobes = [] if name == TRACE_CASE else None
        try:
            await run(bench)
        except Exception as error:                     # a crashed case counts as a failure
            bench.check(False, f"crashed: {error!r}")
        if bench.strobes is not None:
            write_trace(Path(os.environ["LOGIC_RESULTS"]).parent / f"trace_{name}.csv", bench.strobes)
            bench.strobes = None
        rows.append((name, bench.checks - checks, bench.case_failures))
        dut._log.info("case %-24s checks %5d failures %d", name, bench.checks - checks, bench.case_failures)
        bench.use(corner.part)

    result = {"failures": len(bench.failures), "checks": bench.checks,
              "unfit_flagged": bench.unfit_flagged, "cases": rows, "missed": bench.failures}
    Path(os.environ["LOGIC_RESULTS"]).write_text(json.dumps(result, indent=1))
