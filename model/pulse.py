import zipfile
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

from model import channel, ffe

UI = 400e-12
SAMPLES_PER_UI = 32
SPAN_UI = 1024                          # far-end record, long enough for the channel's tail


# NEAR-END LOAD

@dataclass(frozen=True)
class Load:
    """What a block run hangs on each pad: a resistance to a mid-rail and a capacitance to ground.

    A differential resistor across the pads is resistance = half its value, for the
    difference of the two pads.
    """
    resistance: float = 50.0            # ohm
    capacitance: float = 200e-15        # F

    def __post_init__(self):
        if not np.isfinite(self.resistance) or self.resistance <= 0:
            raise ValueError(f"load resistance must be positive, got {self.resistance}")
        if not np.isfinite(self.capacitance) or self.capacitance < 0:
            raise ValueError(f"load capacitance must not be negative, got {self.capacitance}")

    @classmethod
    def differential(cls, resistor=100.0, capacitance=0.0):
        return cls(resistor / 2, capacitance)

    def impedance(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.resistance / (1 + s * self.resistance * self.capacitance)


# THEVENIN SOURCE

def thevenin(f, pad, source_ohm, load):
    """Open-circuit source spectrum behind source_ohm that puts the pad spectrum on load."""
    check_source(source_ohm)
    z_load = load.impedance(f)
    return np.asarray(pad) * (source_ohm + z_load) / z_load


def pad_voltage(f, source, source_ohm, load):
    """Pad spectrum that a source behind source_ohm puts on load."""
    check_source(source_ohm)
    z_load = load.impedance(f)
    return np.asarray(source) * z_load / (source_ohm + z_load)


def check_source(source_ohm):
    if not np.isfinite(source_ohm) or source_ohm <= 0:
        raise ValueError(f"source resistance must be positive, got {source_ohm}")


# BLOCK RUN TO FAR END

class SlicePulse(NamedTuple):
    time: np.ndarray        # s, from the launch of the pulse in the block run
    volts: np.ndarray       # far-end vp - vn of the slice's one-UI pulse
    floor: float            # far-end vp - vn with the pulse off


def near_end_pulse(t, v, launch, ui=UI, samples_per_ui=SAMPLES_PER_UI):
    """Pad waveform of a block run on a uniform grid from launch, and its level before launch.

    The record must start before launch and settle back to that level by its end.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or len(t) < 4:
        raise ValueError("near-end waveform must be flat time and volts of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise ValueError("near-end waveform must be finite with rising time")
    before = t < launch
    if np.count_nonzero(before) < 2 or t[-1] < launch + 3 * ui:
        raise ValueError("near-end waveform must start before launch and run 3 UI past it")

    base = float(np.median(v[before]))
    step = ui / samples_per_ui
    grid = launch + step * np.arange(int((t[-1] - launch) / step) + 1)
    pulse = np.interp(grid, t, v) - base
    peak = np.max(np.abs(pulse))
    if peak == 0:
        raise ValueError("near-end waveform carries no pulse")
    if abs(pulse[-1]) > 0.02 * peak:
        raise ValueError("near-end pulse does not settle back to its level before launch")
    return pulse, base


def far_end_pulse(t, v, launch, source_ohm, load, pad_f=200e-15, termination_ohm=50.0,
                  ui=UI, samples_per_ui=SAMPLES_PER_UI, span_ui=SPAN_UI, line=None):
    """Far-end pulse of one slice from its pad waveform in a block run.

    v is the pad difference vp - vn, launch the time at which the slice's one-UI
    pulse starts, the same for every slice, and source_ohm the driver's output
    resistance at the pad during the run (all slices together when the others
    hold). The pad is turned into a Thevenin source, and that source drives the
    channel with the lane's pad capacitance and far-end termination. line is
    the channel's stripline, the specification's when None.
    """
    pulse, base = near_end_pulse(t, v, launch, ui, samples_per_ui)
    count = samples_per_ui * span_ui
    if len(pulse) > count:
        raise ValueError("near-end record is longer than the far-end span")
    step = ui / samples_per_ui
    f = np.fft.rfftfreq(count, step)

    source = thevenin(f, np.fft.rfft(pulse, count), source_ohm, load)
    through = channel.transfer(f, source_ohm, pad_f, termination_ohm, line)
    volts = np.fft.irfft(source * through * channel.band_window(f), count)

    # the level before launch goes through at DC
    dc_source = base * (source_ohm + load.resistance) / load.resistance
    floor = dc_source * channel.transfer([0.0], source_ohm, pad_f, termination_ohm, line)[0].real
    return SlicePulse(np.arange(count) * step, volts, float(floor))


def far_end_pulses(runs, source_ohm, load, launch, **options):
    """Far-end pulse of every slice, from {slice name: (time, pad vp - vn)} of block runs."""
    missing = sorted(set(ffe.SLICE_NAMES) - set(runs))
    extra = sorted(set(runs) - set(ffe.SLICE_NAMES))
    if missing or extra:
        raise ValueError(f"block runs missing {missing}, unknown {extra}")
    return {name: far_end_pulse(*runs[name], launch, source_ohm, load, **options)
            for name in ffe.SLICE_NAMES}


# LANE FROM SLICES

def full_scale(pulses):
    """Far-end pulse of code 63 against code 0, the sum over slices."""
    check_pulses(pulses)
    return np.sum([pulses[name].volts for name in ffe.SLICE_NAMES], axis=0)


def check_pulses(pulses):
    if set(pulses) != set(ffe.SLICE_NAMES):
        raise ValueError(f"need pulses of exactly {ffe.SLICE_NAMES}, got {sorted(pulses)}")
    lengths = {len(pulses[name].volts) for name in ffe.SLICE_NAMES}
    steps = {float(np.round(pulses[name].time[1] - pulses[name].time[0], 18))
             for name in ffe.SLICE_NAMES}
    if len(lengths) != 1 or len(steps) != 1:
        raise ValueError("slice pulses must share one time grid")


def save_pulses(path, pulses, taps, levels):
    """The slices' far-end pulses with the taps and level codes in use, as one npz file."""
    check_pulses(pulses)
    names = ffe.SLICE_NAMES
    np.savez(path, time=pulses[names[0]].time,
             volts=np.array([pulses[name].volts for name in names]),
             floors=np.array([pulses[name].floor for name in names]),
             taps=np.array(ffe.check_taps(taps)), levels=np.array(ffe.check_levels(levels)))


def load_pulses(path):
    """Pulses, taps and level codes that save_pulses wrote; a file that is not such fails."""
    try:
        with np.load(path) as saved:
            fields = {key: saved[key] for key in ("time", "volts", "floors", "taps", "levels")}
    except KeyError as error:
        raise ValueError(f"{path}: no {error.args[0]} in the file") from None
    except zipfile.BadZipFile as error:
        raise ValueError(f"{path}: {error}") from None
    time, volts, floors = fields["time"], fields["volts"], fields["floors"]
    count = len(ffe.SLICE_NAMES)
    if (time.ndim != 1 or len(time) < 2 or volts.shape != (count, len(time))
            or floors.shape != (count,)):
        raise ValueError(f"{path}: pulses of shape {volts.shape} on {time.shape} samples")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(floors))
            and np.all(np.diff(time) > 0)):
        raise ValueError(f"{path}: pulses that are not finite or a time that does not rise")
    pulses = {name: SlicePulse(time, volts[k], float(floors[k]))
              for k, name in enumerate(ffe.SLICE_NAMES)}
    taps = ffe.check_taps(tuple(fields["taps"].tolist()))
    levels = ffe.check_levels(tuple(fields["levels"].tolist()))
    return pulses, taps, levels


def floor_level(pulses):
    """Far-end level with every slice off; the runs must agree on it."""
    floors = np.array([pulses[name].floor for name in ffe.SLICE_NAMES])
    return float(np.median(floors))


def code_waveform(pulses, codes, ui=UI):
    """Far-end vp - vn for DAC codes, code m launched at m*ui.

    Each slice adds its pulse for every code that turns it on, on top of the
    level with all slices off.
    """
    check_pulses(pulses)
    codes = list(codes)
    if not codes:
        raise ValueError("no codes")
    first = pulses[ffe.SLICE_NAMES[0]]
    step = first.time[1] - first.time[0]
    samples_per_ui = int(round(ui / step))
    count = len(codes) * samples_per_ui + len(first.volts)
    far = np.full(count, floor_level(pulses))

    bits = np.array([ffe.slice_bits(code) for code in codes])
    for index, name in enumerate(ffe.SLICE_NAMES):
        volts = pulses[name].volts
        for m in np.flatnonzero(bits[:, index]):
            start = m * samples_per_ui
            far[start:start + len(volts)] += volts
    return np.arange(count) * step, far


class Taps(NamedTuple):
    taps: tuple             # (pre, main, post) in 1/64
    height: float           # peak-distortion smallest eye, V
    main: int               # index of the full-scale pulse's main cursor


def train(pulses, levels=ffe.NOMINAL_LEVELS, ui=UI):
    """Taps trained on this corner's summed full-scale pulse."""
    volts = full_scale(pulses)
    step = pulses[ffe.SLICE_NAMES[0]].time[1] - pulses[ffe.SLICE_NAMES[0]].time[0]
    samples_per_ui = int(round(ui / step))
    main = int(np.argmax(volts))
    training = ffe.train_taps(volts, samples_per_ui, main, levels=levels, swing=1.0)
    return Taps(tuple(int(t) for t in training.taps), training.height,
                main + training.phase)
