import argparse
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np
import skrf
from scipy.optimize import brentq, nnls
from skrf.media import DefinedGammaZ0

LIGHT = 299792458.0
MU0 = 4e-7 * np.pi
COPPER_OHM_M = 1.72e-8
PORT_OHM = 50.0

NYQUIST = 1.25e9
TARGET_LOSS_DB = 8.0


# STRIPLINE

@dataclass(frozen=True)
class Stripline:
    length: float = 0.5            # m
    z0: float = 50.0               # ohm, odd mode of a loosely coupled pair
    er: float = 4.0                # at f_ref
    tan_delta: float = 0.02
    f_ref: float = 1e9             # Hz, where er and z0 are given
    width: float = 127e-6          # m, 5 mil
    thickness: float = 17.5e-6     # m, half-ounce copper

    # The skin coefficient is set for 8.0 dB of channel loss at 1.25 GHz. It is 3.5
    # times smooth_skin, which stands for foil roughness and the return current in the planes.
    skin: float = 3.56e-3          # ohm/m/sqrt(Hz)

    def __post_init__(self):
        for name in ("length", "z0", "er", "f_ref", "width", "thickness"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise ValueError(f"stripline {name} must be positive, got {value}")
        for name in ("tan_delta", "skin"):
            value = getattr(self, name)
            if not np.isfinite(value) or value < 0:
                raise ValueError(f"stripline {name} must not be negative, got {value}")
        if self.er < 1:
            raise ValueError(f"stripline er must be at least 1, got {self.er}")

    @property
    def inductance(self):
        """H/m."""
        return self.z0 * np.sqrt(self.er) / LIGHT

    @property
    def capacitance(self):
        """F/m at f_ref."""
        return np.sqrt(self.er) / (LIGHT * self.z0)

    @property
    def dc_resistance(self):
        """ohm/m."""
        return COPPER_OHM_M / (self.width * self.thickness)

    @property
    def smooth_skin(self):
        """ohm/m/sqrt(Hz) of smooth copper on both faces of the trace alone."""
        return np.sqrt(np.pi * MU0 * COPPER_OHM_M) / (2 * self.width)

    @property
    def delay(self):
        """s, lossless."""
        return self.length * np.sqrt(self.inductance * self.capacitance)

    def resistance(self, f):
        return self.dc_resistance + self.skin * np.sqrt(f)

    def series_impedance(self, f):
        # The skin layer's internal reactance equals its resistance. Keep it, because
        # without it the model is not causal and the pulse grows a false pre-cursor.
        f = np.asarray(f, dtype=float)
        return self.resistance(f) + 1j * self.skin * np.sqrt(f) + 2j * np.pi * f * self.inductance

    def loss_angle_exponent(self):
        return 2 * np.arctan(self.tan_delta) / np.pi

    def shunt_admittance(self, f):
        # Constant loss angle: G = 2 pi f C tan_delta with C falling about 3 % a decade,
        # the Kramers-Kronig partner of a flat tan_delta.
        f = np.asarray(f, dtype=float)
        scale = (1j * f / self.f_ref) ** (-self.loss_angle_exponent())
        return 2j * np.pi * f * self.capacitance * scale

    def conductance(self, f):
        return self.shunt_admittance(f).real

    def propagation(self, f):
        return np.sqrt(self.series_impedance(f) * self.shunt_admittance(f))

    def characteristic_impedance(self, f):
        return np.sqrt(self.series_impedance(f) / self.shunt_admittance(f))

    def network(self, frequency):
        f = frequency.f
        if np.any(f <= 0):
            raise ValueError("stripline network needs frequencies above 0 Hz")
        media = DefinedGammaZ0(frequency, z0_port=PORT_OHM,
                               z0=self.characteristic_impedance(f), gamma=self.propagation(f))
        return media.line(self.length, unit="m")


# PACKAGE

@dataclass(frozen=True)
class Package:
    inductance: float = 1.0e-9     # H, bond wire and package trace
    capacitance: float = 0.3e-12   # F, at each end of the inductance

    def __post_init__(self):
        for name in ("inductance", "capacitance"):
            value = getattr(self, name)
            if not np.isfinite(value) or value < 0:
                raise ValueError(f"package {name} must not be negative, got {value}")

    def network(self, frequency):
        media = DefinedGammaZ0(frequency, z0=PORT_OHM)
        return (media.shunt_capacitor(self.capacitance) ** media.inductor(self.inductance)
                ** media.shunt_capacitor(self.capacitance))


# CHANNEL

def frequency_axis(f):
    f = np.atleast_1d(np.asarray(f, dtype=float))
    return skrf.Frequency.from_f(f, unit="Hz")


def channel(frequency, line=None, package=None):
    """Package, stripline and package of one side, 50 ohm ports (S21 equals Sdd21 at 100 ohm)."""
    line = line or Stripline()
    package = package or Package()
    pack = package.network(frequency)
    return pack ** line.network(frequency) ** pack


def insertion_loss_db(network, f=NYQUIST):
    """Loss in dB (positive) at f, interpolated in dB between grid points."""
    loss = -network.s_db[:, 1, 0]
    return float(np.interp(f, network.f, loss))


def channel_loss_db(f=NYQUIST, line=None, package=None):
    return insertion_loss_db(channel(frequency_axis([f]), line, package), f)


def skin_for_loss(loss_db=TARGET_LOSS_DB, f=NYQUIST, package=None, **line_values):
    """Skin coefficient that gives the whole channel loss_db at f."""
    def miss(skin):
        return channel_loss_db(f, Stripline(skin=skin, **line_values), package) - loss_db
    return brentq(miss, 0.0, 0.05, xtol=1e-9)


# TERMINATED RESPONSE

def transfer(f, source_ohm=50.0, pad_f=200e-15, termination_ohm=50.0, line=None, package=None):
    """Far-end volts per volt of open-circuit source, one side."""
    line = line or Stripline()
    f = np.atleast_1d(np.asarray(f, dtype=float))
    if source_ohm < 0 or termination_ohm <= 0 or pad_f < 0:
        raise ValueError("source, pad and termination must be physical")
    result = np.empty(f.shape, dtype=complex)

    # DC from the resistances alone
    dc = f == 0
    result[dc] = termination_ohm / (source_ohm + line.dc_resistance * line.length + termination_ohm)

    ac = ~dc
    if np.any(ac):
        frequency = frequency_axis(f[ac])
        media = DefinedGammaZ0(frequency, z0=PORT_OHM)
        pad = media.shunt_capacitor(pad_f)
        chain = media.resistor(source_ohm) ** pad ** channel(frequency, line, package) ** pad
        a, b = chain.a[:, 0, 0], chain.a[:, 0, 1]
        result[ac] = termination_ohm / (a * termination_ohm + b)
    return result


def edge_response(rise, step, count, source_ohm=50.0, pad_f=200e-15, termination_ohm=50.0,
                  line=None, package=None):
    """Far-end volts per volt of a source step with a linear edge of rise from t = 0.

    The record must outlast the channel's memory, because the FFT wraps what is left.
    """
    if rise <= 0 or step <= 0 or count < 16:
        raise ValueError("edge needs rise > 0, step > 0 and at least 16 points")
    f = np.fft.rfftfreq(count, step)
    slope = np.sinc(f * rise) * np.exp(-1j * np.pi * f * rise)
    spectrum = transfer(f, source_ohm, pad_f, termination_ohm, line, package) * slope
    slope_response = np.fft.irfft(spectrum * band_window(f), count)

    # trapezoid sum, so the edge is not half a step early
    return np.cumsum(slope_response) - slope_response / 2


def dac_sources(codes, vdd):
    """Differential open-circuit source of an ideal DAC, vdd*code/63 on p and the complement on n."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or len(codes) < 2 or np.any((codes < 0) | (codes > 63)):
        raise ValueError("codes must be a flat sequence of at least two codes 0..63")
    return vdd * (2 * codes.astype(float) - 63) / 63


def network_codes(codes, vdd, ui=400e-12, rise=40e-12, t_first=1.6e-9, samples_per_ui=32,
                  source_ohm=50.0, pad_f=200e-15, termination_ohm=50.0, settle_ui=1024,
                  line=None, package=None):
    """Time and far-end vp - vn of the network for codes from an ideal DAC.

    Code m starts at t_first + m*ui with a linear edge of rise, code 0 holds from
    the start, and the record ends 12 UI after the last code starts.
    """
    source = dac_sources(codes, vdd)
    step = ui / samples_per_ui
    first = t_first / step
    if abs(first - round(first)) > 1e-6:
        raise ValueError("t_first must be a whole number of time steps")
    count = int(round(first)) + (len(codes) + 12) * samples_per_ui + 1
    edge = edge_response(rise, step, count + settle_ui * samples_per_ui, source_ohm, pad_f,
                         termination_ohm, line, package)
    dc = transfer([0.0], source_ohm, pad_f, termination_ohm, line, package)[0].real
    far = np.full(count, source[0] * dc)
    for m in range(1, len(codes)):
        start = int(round(first)) + m * samples_per_ui
        far[start:] += (source[m] - source[m - 1]) * edge[:count - start]
    return np.arange(count) * step, far


class Pulse(NamedTuple):
    time: np.ndarray       # s, from the pulse's leading edge at the source
    volts: np.ndarray      # far-end volts per volt of pulse amplitude
    main: int              # index of the main cursor (the peak)
    samples_per_ui: int

    def cursors(self, before=1, after=3):
        """Samples at whole UI from the main cursor, pre-cursors first."""
        index = self.main + self.samples_per_ui * np.arange(-before, after + 1)
        if index[0] < 0 or index[-1] >= len(self.volts):
            raise ValueError("cursors run off the pulse response")
        return self.volts[index]


def pulse_spectrum(f, ui, rise):
    """Trapezoid of width ui at half height, linear edges of rise, starting at t = 0."""
    return ui * np.sinc(f * ui) * np.sinc(f * rise) * np.exp(-1j * np.pi * f * (ui + rise))


def band_window(f, start=0.5):
    """Raised cosine over the top of the band to avoid ringing from the cut at Nyquist."""
    top = f[-1]
    x = np.clip((f - start * top) / ((1 - start) * top), 0, 1)
    return 0.5 * (1 + np.cos(np.pi * x))


def pulse_response(ui=400e-12, samples_per_ui=32, span_ui=128, source_ohm=50.0,
                   pad_f=200e-15, termination_ohm=50.0, rise=0.0, line=None, package=None):
    """Response to a 1-UI pulse of 1 V at the driver's open-circuit source.

    time is in seconds from the leading edge at the source, and volts is the
    far-end voltage of one side per volt of that side's source. For the pair it
    is also the far-end vp - vn per volt of differential source, since the two
    lines are identical and uncoupled. main indexes the peak, which is taken as
    the main cursor, and Pulse.cursors() samples it at whole UI.
    """
    if ui <= 0 or samples_per_ui < 2 or span_ui < 16 or rise < 0 or rise >= ui:
        raise ValueError("pulse needs ui > 0, samples_per_ui >= 2, span_ui >= 16, 0 <= rise < ui")
    step = ui / samples_per_ui
    count = int(samples_per_ui * span_ui)
    f = np.fft.rfftfreq(count, step)

    spectrum = transfer(f, source_ohm, pad_f, termination_ohm, line, package)
    spectrum *= pulse_spectrum(f, ui, rise) * band_window(f)
    volts = np.fft.irfft(spectrum, count) / step

    time = np.arange(count) * step
    return Pulse(time, volts, int(np.argmax(volts)), int(samples_per_ui))


# LADDER

FIT_LOW = 50e3                  # Hz, below a PRBS15's 76 kHz repeat at 400 ps a symbol
FIT_HIGH = 20e9
SPLIT = 20e6                    # Hz, branches with poles below this are lumped
BLEND = 30e6                    # Hz, where the rest of the line turns to its own impedance

# The fit weighs each error against its own size plus this floor, so the small
# low-frequency parts are held to what they move in a 50 ohm system.
FLOOR_OHM = 100.0               # ohm/m


@dataclass(frozen=True)
class Ladder:
    sections: int
    delay: float                   # s, ideal T line ahead of the sections
    impedance: float               # ohm, of the T line
    resistance: float              # ohm per section
    inductance: float              # H per section
    skin: tuple                    # (ohm, H) parallel pairs per section, in series
    capacitance: float             # F per section
    dielectric: tuple              # (ohm, F) series pairs per section, in shunt
    package: Package
    lumped_skin: tuple = ()        # (ohm, H) parallel pairs once, in series mid-ladder
    lumped_dielectric: tuple = ()  # (ohm, F) series pairs once, in shunt mid-ladder

    @property
    def middle(self):
        """Node that carries the lumped branches, and the section that follows it."""
        return self.sections // 2

    def series_impedance(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.resistance + s * self.inductance + parallel_rl(s, self.skin)

    def shunt_admittance(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return s * self.capacitance + series_rc(s, self.dielectric)

    def network(self, frequency):
        """The circuit that write_spice emits, as one side's 2-port."""
        f = frequency.f
        s = 2j * np.pi * f
        z = self.series_impedance(f)
        y = self.shunt_admittance(f)
        series = abcd_network(frequency, 1, z, 0, 1)
        shunt = abcd_network(frequency, 1, 0, y, 1)
        half = abcd_network(frequency, 1, 0, y / 2, 1)
        lumped = (abcd_network(frequency, 1, 0, series_rc(s, self.lumped_dielectric), 1)
                  ** abcd_network(frequency, 1, parallel_rl(s, self.lumped_skin), 0, 1))
        sections = half
        for index in range(self.sections):
            if index == self.middle:
                sections = sections ** lumped
            sections = sections ** series ** (shunt if index < self.sections - 1 else half)
        bulk = DefinedGammaZ0(frequency, z0_port=PORT_OHM, z0=self.impedance,
                              gamma=2j * np.pi * f / LIGHT).line(self.delay * LIGHT, unit="m")
        pack = self.package.network(frequency)
        return pack ** bulk ** sections ** pack


def parallel_rl(s, pairs):
    z = np.zeros_like(s)
    for r, l in pairs:
        z = z + r * s * l / (r + s * l)
    return z


def series_rc(s, pairs):
    y = np.zeros_like(s)
    for r, c in pairs:
        y = y + s * c / (1 + s * r * c)
    return y


def abcd_network(frequency, a, b, c, d):
    count = len(frequency)
    abcd = np.empty((count, 2, 2), dtype=complex)
    abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1] = a, b, c, d
    return skrf.Network(frequency=frequency, s=skrf.network.a2s(abcd, PORT_OHM), z0=PORT_OHM)


def pole_frequencies(lumped, distributed):
    """Lumped poles from FIT_LOW up to SPLIT, distributed ones from SPLIT to FIT_HIGH."""
    low = np.geomspace(FIT_LOW, SPLIT, lumped + 1)[:-1]
    return np.concatenate([low, np.geomspace(SPLIT, FIT_HIGH, distributed)])


def fit_band(count=400):
    return np.geomspace(FIT_LOW, FIT_HIGH, count)


def rest_of_line(line, bulk_delay, f, blend=BLEND):
    """Series impedance and shunt admittance (per m) of the line once bulk_delay is taken out.

    High up, the rest keeps the line's own characteristic impedance, so the T line
    and the sections meet with no more mismatch than the line has to 50 ohm. Far
    below blend the whole ladder is short, and there the rest takes out exactly
    the T line's own L and C so that the ladder's total series R and shunt C
    are the line's. Between the two the impedance used moves smoothly.
    """
    s = 2j * np.pi * f
    own = line.characteristic_impedance(f)
    share = (f / blend) ** 2 / (1 + (f / blend) ** 2)
    impedance = line.z0 + (own - line.z0) * share
    z = line.series_impedance(f) - s * bulk_delay * impedance / line.length
    y = line.shunt_admittance(f) - s * bulk_delay / (impedance * line.length)
    return z, y


def fit_series(line, bulk_delay, lumped, distributed):
    """Series L (H/m) and parallel R-L pairs (ohm/m, H/m) above the DC resistance, with their poles."""
    f = fit_band()
    poles = pole_frequencies(lumped, distributed)
    s = 2j * np.pi * f
    target = rest_of_line(line, bulk_delay, f)[0] - line.dc_resistance
    basis = np.array([s] + [(s / (2 * np.pi * pole)) / (1 + s / (2 * np.pi * pole))
                            for pole in poles]).T
    values = weighted_nnls(basis, target, 1 / (np.abs(target.real) + FLOOR_OHM),
                           1 / (np.abs(target) + FLOOR_OHM))
    pairs = [(r, r / (2 * np.pi * pole), pole) for r, pole in zip(values[1:], poles) if r > 0]
    return values[0], pairs


def fit_shunt(line, bulk_delay, lumped, distributed):
    """Shunt C (F/m) and series R-C pairs (ohm*m, F/m), with their poles."""
    f = fit_band()
    poles = pole_frequencies(lumped, distributed)
    s = 2j * np.pi * f
    target = rest_of_line(line, bulk_delay, f)[1]
    floor = FLOOR_OHM / PORT_OHM ** 2
    basis = np.array([s] + [s / (1 + s / (2 * np.pi * pole)) for pole in poles]).T
    values = weighted_nnls(basis, target, 1 / (np.abs(target.real) + floor),
                           1 / (np.abs(target) + floor))
    pairs = [(1 / (2 * np.pi * pole * c), c, pole) for c, pole in zip(values[1:], poles) if c > 0]
    return values[0], pairs


def weighted_nnls(basis, target, real_weight, imag_weight):
    """Non-negative least squares on real and imaginary parts, each with its own weight."""
    matrix = np.vstack([basis.real * real_weight[:, None], basis.imag * imag_weight[:, None]])
    vector = np.concatenate([target.real * real_weight, target.imag * imag_weight])
    solution, _ = nnls(matrix, vector)
    return solution


def fit_ladder(line=None, package=None, sections=20, ladder_share=0.05,
               skin_branches=7, dielectric_branches=5, lumped_skin=4, lumped_dielectric=3):
    """Ideal T line for most of the delay, then lumped sections with all of the loss.

    ladder_share is the part of the lossless delay that stays in the sections.
    Branches with poles below SPLIT act where the whole line is short, so they
    sit once in the middle of the sections rather than in each.
    """
    line = line or Stripline()
    package = package or Package()
    if sections < 1 or not 0 < ladder_share <= 1:
        raise ValueError("ladder needs at least one section and 0 < ladder_share <= 1")

    # BULK DELAY OUT
    bulk_delay = (1 - ladder_share) * line.delay
    inductance, skin = fit_series(line, bulk_delay, lumped_skin, skin_branches)
    capacitance, dielectric = fit_shunt(line, bulk_delay, lumped_dielectric, dielectric_branches)

    # PER SECTION AND LUMPED
    piece = line.length / sections
    total = line.length
    return Ladder(
        sections=sections,
        delay=bulk_delay,
        impedance=line.z0,
        resistance=line.dc_resistance * piece,
        inductance=inductance * piece,
        skin=tuple((r * piece, l * piece) for r, l, pole in skin if pole >= SPLIT),
        capacitance=capacitance * piece,
        dielectric=tuple((r / piece, c * piece) for r, c, pole in dielectric if pole >= SPLIT),
        package=package,
        lumped_skin=tuple((r * total, l * total) for r, l, pole in skin if pole < SPLIT),
        lumped_dielectric=tuple((r / total, c * total) for r, c, pole in dielectric
                                if pole < SPLIT),
    )


# NGSPICE DECKS

def spice_value(value):
    return f"{value:.6g}"


def ladder_lines(ladder, side):
    """Element lines of one side, from node in{side} to out{side}."""
    inductance, cap = ladder.package.inductance, ladder.package.capacitance
    near, far = f"in{side}", f"out{side}"

    def node(index):
        return f"{side}l{index}"

    lines = [
        f"Cpa{side} {near} 0 {spice_value(cap)}",
        f"Lpa{side} {near} {side}a {spice_value(inductance)}",
        f"Cpb{side} {side}a 0 {spice_value(cap)}",
        f"T{side} {side}a 0 {node(0)} 0 Z0={spice_value(ladder.impedance)} "
        f"TD={spice_value(ladder.delay)} rel=10",
    ]

    # SECTIONS
    for index in range(ladder.sections + 1):
        share = 0.5 if index in (0, ladder.sections) else 1.0
        here = node(index)
        lines.append(f"C{side}{index} {here} 0 {spice_value(share * ladder.capacitance)}")
        for branch, (r, c) in enumerate(ladder.dielectric):
            inner = f"{side}d{index}_{branch}"
            lines.append(f"R{side}{index}d{branch} {here} {inner} {spice_value(r / share)}")
            lines.append(f"C{side}{index}d{branch} {inner} 0 {spice_value(c * share)}")
        if index == ladder.sections:
            break
        if index == ladder.middle:
            here = lumped_lines(ladder, side, here, lines)
        chain = [here, f"{side}r{index}"] + [f"{side}s{index}_{k}" for k in range(len(ladder.skin))]
        chain.append(node(index + 1))
        lines.append(f"R{side}{index} {chain[0]} {chain[1]} {spice_value(ladder.resistance)}")
        lines.append(f"L{side}{index} {chain[1]} {chain[2]} {spice_value(ladder.inductance)}")
        for branch, (r, l) in enumerate(ladder.skin):
            a, b = chain[branch + 2], chain[branch + 3]
            lines.append(f"R{side}{index}s{branch} {a} {b} {spice_value(r)}")
            lines.append(f"L{side}{index}s{branch} {a} {b} {spice_value(l)}")

    lines += [
        f"Cpc{side} {node(ladder.sections)} 0 {spice_value(cap)}",
        f"Lpb{side} {node(ladder.sections)} {far} {spice_value(inductance)}",
        f"Cpd{side} {far} 0 {spice_value(cap)}",
    ]
    return lines


def lumped_lines(ladder, side, here, lines):
    """Lumped low-frequency branches at node here; returns the node after them."""
    for branch, (r, c) in enumerate(ladder.lumped_dielectric):
        inner = f"{side}md{branch}"
        lines.append(f"R{side}md{branch} {here} {inner} {spice_value(r)}")
        lines.append(f"C{side}md{branch} {inner} 0 {spice_value(c)}")
    for branch, (r, l) in enumerate(ladder.lumped_skin):
        after = f"{side}ms{branch}"
        lines.append(f"R{side}ms{branch} {here} {after} {spice_value(r)}")
        lines.append(f"L{side}ms{branch} {here} {after} {spice_value(l)}")
        here = after
    return here


def write_spice(path, line=None, package=None, sections=20, ladder_share=0.05):
    """Subcircuit channel inp inn outp outn: two identical sides, ground is node 0."""
    line = line or Stripline()
    ladder = fit_ladder(line, package, sections, ladder_share)
    loss = channel_loss_db(NYQUIST, line, ladder.package)
    text = [
        f"* Board channel, {line.length * 100:g} cm stripline between packages, "
        f"{loss:.2f} dB at {NYQUIST / 1e9:g} GHz",
        f"* Ideal T line of {ladder.delay * 1e9:.4f} ns, then {ladder.sections} sections "
        f"with {len(ladder.skin)} skin and {len(ladder.dielectric)} dielectric branches",
        f"* {len(ladder.lumped_skin)} skin and {len(ladder.lumped_dielectric)} dielectric "
        f"branches below {SPLIT / 1e6:g} MHz lumped after section {ladder.middle}",
        ".subckt channel inp inn outp outn",
        *ladder_lines(ladder, "p"),
        *ladder_lines(ladder, "n"),
        ".ends channel",
        "",
    ]
    path = Path(path)
    path.write_text("\n".join(text))
    return ladder


def run_ngspice(deck, folder, name):
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                          capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"\berror\b|aborted|timestep too small", log, re.I):
        tail = "\n".join(log.splitlines()[-20:])
        raise RuntimeError(f"ngspice failed on {folder / name}.sp:\n{tail}")
    return log


def read_columns(path, count):
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"ngspice wrote no {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != count:
        raise ValueError(f"{path}: expected {count} columns, got shape {data.shape}")
    return data


def ladder_ac(folder, start=10e6, stop=5e9, points=500, deck="channel.sp"):
    """Frequency and Sdd21 (100 ohm) of the subcircuit in folder/deck, by ngspice ac."""
    folder = Path(folder)
    text = f"""* Channel ac
.include {deck}
Vp sp 0 dc 0 ac 0.5
Vn sn 0 dc 0 ac 0.5 180
Rsp sp inp 50
Rsn sn inn 50
X1 inp inn outp outn channel
Rtp outp 0 50
Rtn outn 0 50
.control
set num_threads=1
ac lin {points} {start:g} {stop:g}
let sdd21 = 2 * (v(outp) - v(outn))
wrdata ac.txt sdd21
.endc
.end
"""
    run_ngspice(text, folder, "ac")
    data = read_columns(folder / "ac.txt", 3)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def terminated_run(folder, name, title, vp, vn, tran, source_ohm, pad_f, termination_ohm,
                   deck):
    """Time and far-end vp - vn of the ladder between source resistors and pads and its
    terminations, for the given source lines and tran card."""
    folder = Path(folder)
    text = f"""* {title}
.include {deck}
Vp sp 0 {vp}
Vn sn 0 {vn}
Rsp sp inp {source_ohm:g}
Rsn sn inn {source_ohm:g}
Cnp inp 0 {pad_f:g}
Cnn inn 0 {pad_f:g}
X1 inp inn outp outn channel
Cfp outp 0 {pad_f:g}
Cfn outn 0 {pad_f:g}
Rtp outp 0 {termination_ohm:g}
Rtn outn 0 {termination_ohm:g}
.control
set num_threads=1
{tran}
let vd = v(outp) - v(outn)
wrdata {name}.txt vd
.endc
.end
"""
    run_ngspice(text, folder, name)
    data = read_columns(folder / f"{name}.txt", 2)
    return data[:, 0], data[:, 1]


def ladder_pulse(folder, ui=400e-12, source_ohm=50.0, pad_f=200e-15, termination_ohm=50.0,
                 rise=10e-12, stop=16e-9, step=1e-12, deck="channel.sp"):
    """Time and far-end vp - vn for a 1-UI pulse of 1 V differential at the source."""
    width = ui - rise
    shape = f"{rise:g} {rise:g} {width:g} 1"
    return terminated_run(folder, "pulse", "Channel pulse", f"pulse(0 0.5 0 {shape})",
                          f"pulse(0 -0.5 0 {shape})", f"tran {step:g} {stop:g} 0 {step:g}",
                          source_ohm, pad_f, termination_ohm, deck)


def ladder_codes(folder, codes, vdd, ui=400e-12, rise=40e-12, t_first=1.6e-9,
                 source_ohm=50.0, pad_f=200e-15, termination_ohm=50.0, deck="channel.sp"):
    """Time and far-end vp - vn of the ladder in folder/deck, the stimulus of network_codes."""
    source = dac_sources(codes, vdd)
    times, values = [0.0], [source[0]]
    for m in range(1, len(codes)):
        t = t_first + m * ui
        times += [t, t + rise]
        values += [values[-1], source[m]]
    points = " ".join(f"{t:.6e} {v / 2:.6g}" for t, v in zip(times, values))
    negative = " ".join(f"{t:.6e} {-v / 2:.6g}" for t, v in zip(times, values))
    stop = t_first + (len(codes) + 12) * ui
    return terminated_run(folder, "codes", "Channel codes", f"pwl({points})",
                          f"pwl({negative})", f"tran 5p {stop:.6e} 0 20p",
                          source_ohm, pad_f, termination_ohm, deck)


# LOSS PLOT
# make plots generates doc/channel_loss.png with it.

def plot_loss(path, folder=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(folder or scratch)
        write_spice(folder / "channel.sp")
        f_ladder, s_ladder = ladder_ac(folder, 10e6, 5e9, 500)

    f = np.linspace(10e6, 5e9, 500)
    network = channel(frequency_axis(f))
    loss = channel_loss_db()

    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.plot(f / 1e9, network.s_db[:, 1, 0], label="RLGC network")
    axes.plot(f_ladder / 1e9, 20 * np.log10(np.abs(s_ladder)), "--", label="ngspice ladder")
    axes.plot([NYQUIST / 1e9], [-loss], "o", color="black")
    axes.annotate(f"{-loss:.2f} dB at {NYQUIST / 1e9:g} GHz", (NYQUIST / 1e9, -loss),
                  xytext=(10, 10), textcoords="offset points")
    axes.set_xlim(0, 5)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Sdd21 (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.channel")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("spice").add_argument("path")
    commands.add_parser("plot").add_argument("path")
    args = parser.parse_args(argv)

    if args.command == "spice":
        ladder = write_spice(args.path)
        print(f"{args.path}: {ladder.sections} sections, T line {ladder.delay * 1e9:.4f} ns")
    else:
        plot_loss(args.path)
        print(f"{args.path}: loss {channel_loss_db():.3f} dB at {NYQUIST / 1e9:g} GHz")


if __name__ == "__main__":
    main()
