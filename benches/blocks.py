#!/usr/bin/env python3
import json
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import blocks_decks as decks  # noqa: E402
import blocks_measure as bm  # noqa: E402
import spice  # noqa: E402
from model import calib, channel, eye, ffe, pulse  # noqa: E402

NOMINAL_TRIM = 15             # zpu and zpd nearest 50 ohm at typical (tb_leg)
NOMINAL_LEVELS = ffe.NOMINAL_LEVELS
FIRST_JUDGED = 8              # the first ck312 cycle is start-up
JUDGED = 130                  # the lane's judged symbols, at least one PRBS7 period
LOSS_VARIABLE = "LANE_CHANNEL_LOSS_DB"   # another channel loss at Nyquist, outside sign-off
RECORD_BEFORE = 1.0           # UI of each slice's pulse record before its launch
RECORD_AFTER = 5.5            # UI after it, short of the next slice's pulse
COMPARATOR_RETRIES = (("trap", 200e-12), ("gear", 50e-12), ("trap", 50e-12))   # numerics for searches cut short
FLAGS = ("pd_unfit", "pu_unfit", "zcal_stuck", "ltrim_unfit", "ltrim_stuck",
         "timed_out_zcal", "timed_out_wait", "timed_out_ltrim", "timed_out_lut")


class BenchError(RuntimeError):
    pass


def say(text):
    """A plain line for the reader of the log; it carries no figure."""
    print(text.replace("=", ":"))


class StageClock:
    """CPU seconds spent in each named stage of the bench, summed over its calls."""

    def __init__(self):
        self.seconds = {}
        self.last = spice.cpu_seconds()

    def lap(self, stage):
        now = spice.cpu_seconds()
        self.seconds[stage] = self.seconds.get(stage, 0.0) + now - self.last
        self.last = now

    def figures(self):
        return {f"cpu_{stage}_s": value for stage, value in self.seconds.items()}


# LANE STREAM AND CHANNEL

PRBS = {7: (ffe.prbs7, 0x7F), 15: (ffe.prbs15, 0x7FFF)}     # generator and all-ones seed


def symbol_stream(n_symbols, prbs=7):
    """Gray-mapped PRBS symbols from the all-ones seed."""
    if prbs not in PRBS:
        raise ValueError(f"no PRBS{prbs}")
    generator, seed = PRBS[prbs]
    return np.asarray(ffe.gray_symbols(generator(2 * n_symbols, seed)), dtype=int)


def lane_stream(last=FIRST_JUDGED + JUDGED + 2, prbs=7):
    """The lane's symbols: whole ck312 cycles, at least one cycle past symbol last."""
    cycles = -(-(last + ffe.SYMBOLS_PER_CYCLE) // ffe.SYMBOLS_PER_CYCLE)
    return symbol_stream(ffe.SYMBOLS_PER_CYCLE * cycles, prbs)


def channel_line(given=None):
    """The stripline: the specification's channel, or one of the loss in dB given or in $LANE_CHANNEL_LOSS_DB.

    The skin coefficient is fitted to the given loss at Nyquist, and nothing else
    of the line changes. A value that is no loss the skin coefficient can reach fails.
    """
    given = (os.environ.get(LOSS_VARIABLE, "") if given is None else given).strip()
    if not given:
        return channel.Stripline()
    refused = ValueError(f"{LOSS_VARIABLE}={given!r} is no loss that the stripline can have")
    try:
        loss = float(given)
    except ValueError:
        raise refused from None
    if not np.isfinite(loss):
        raise refused
    try:
        return channel.Stripline(skin=channel.skin_for_loss(loss))
    except ValueError:
        raise refused from None


# BLOCK RUNS

def replica_run(folder, vdd, cells):
    say("replica table: tx_replica")
    figures = spice.run(decks.replica_deck(vdd, cells), folder, "replica")
    return bm.replica_tables(figures, vdd)


def ladder_table(folder, vdd, cells):
    if not decks.has_cell(cells, "tx_ladder"):
        say("ladder table: ideal ratiometric taps from model/calib.py, tx_ladder is not in the cell netlist")
        return calib.nominal_ladder(vdd), None
    say("ladder table: tx_ladder string nodes at the operating point, decode checked in a transient")
    figures = spice.run(decks.ladder_deck(vdd, cells), folder, "ladder")
    table = bm.ladder_table(figures, vdd)
    deviation = bm.decode_check(folder / "decode.dat", decks.DECODE_CODES, decks.DECODE_HOLD,
                                table, vdd, decks.DECODE_READ)
    return table, deviation


def comparator_searches(folder, deck_args, runs, steps, starts, name):
    """Run the comparator searches named in runs; return each run's number of steps."""
    try:
        spice.run(decks.comparator_deck(*deck_args, only=runs, steps=steps, starts=starts),
                  folder, name)
    except spice.SimulationError:
        # The trapezoidal rule can stop on "timestep too small" at the tap while
        # the samplers switch. The searches it cut short run again with other
        # numerics, and the bench fails if one of them stops too.
        log = (folder / f"{name}.log").read_text(errors="replace")
        short = bm.unfinished_searches(folder, runs, decks.comparator_stop(steps))
        if "Timestep too small" not in log or not short:
            raise
        for attempt, (method, max_step) in enumerate(COMPARATOR_RETRIES):
            say(f"comparator searches {', '.join(short)} stopped early; again with "
                f"{method} and a {max_step * 1e12:g} ps step")
            try:
                spice.run(decks.comparator_deck(*deck_args, method=method, max_step=max_step,
                                                only=short, steps=steps, starts=starts),
                          folder, f"{name}_retry{attempt}")
                short = []
                break
            except spice.SimulationError:
                short = bm.unfinished_searches(folder, short, decks.comparator_stop(steps))
                if not short:
                    raise
        if short:
            raise BenchError(f"comparator searches {', '.join(short)} did not finish")
    return {run: steps for run in runs}


def comparator_run(folder, vdd, cells, pad_levels):
    """Offsets of both swap orders at vdd/2 (replica) and at the pad levels, and the worst decision time."""
    if not decks.has_cell(cells, "tx_cmp"):
        say("comparator offset: the model's 2 mV, tx_cmp is not in the cell netlist")
        return None
    corner = spice.corner_name()
    tap_ohm = decks.TAP_OHM.get(corner, max(decks.TAP_OHM.values()))
    say(f"comparator offset: tx_swap and tx_cmp, tap behind {tap_ohm / 1e3:g} kohm, both orders, "
        f"at vdd/2 from the replica and at the four pad levels")
    sources = [(vdd / 2, "replica")] + [(float(level), "pad") for level in pad_levels]
    sources.sort()
    cases = []
    for index, (common_mode, source) in enumerate(sources):
        for swapped in (False, True):
            cases.append((f"{index}_{'swapped' if swapped else 'straight'}", common_mode,
                          swapped, source))
    deck_args = (vdd, cells, cases, tap_ohm, calib.R_PRECISION / 2)

    def result(run, steps):
        return bm.search_result(folder / f"comparator_{run}.dat", decks.STROBE, steps, vdd,
                                decks.TOGGLES, decks.STROBE_HIGH)

    # The straight order after a low prior is searched over the whole reach at
    # each common mode. The other three searches there start from its flip
    # (negated for the swapped order) and take only the last steps. Any of them
    # that ends at the edge of its reach, or loses the input, is searched again
    # over the whole reach, so the figures are those of full searches.
    anchors = [f"{name}_low" for name, _, swapped, _ in cases if not swapped]
    steps = comparator_searches(folder, deck_args, anchors, decks.SEARCH_STEPS, None, "comparator")
    starts = {}
    for name, _, swapped, _ in cases:
        anchor = f"{name.split('_')[0]}_straight_low"
        flip, _, lost = result(anchor, decks.SEARCH_STEPS)
        for prior in ("low", "high"):
            run = f"{name}_{prior}"
            if run != anchor and not lost:
                starts[run] = decks.search_start(-flip if swapped else flip)
    if starts:
        steps.update(comparator_searches(folder, deck_args, list(starts), decks.NARROW_STEPS,
                                         starts, "comparator_narrow"))
    wide = [run for run in starts if result(run, decks.NARROW_STEPS)[2]]
    wide += [f"{name}_{prior}" for name, *_ in cases for prior in ("low", "high")
             if f"{name}_{prior}" not in steps]
    if wide:
        say(f"comparator searches {', '.join(wide)} again over the whole reach")
        steps.update(comparator_searches(folder, deck_args, wide, decks.SEARCH_STEPS, None,
                                         "comparator_wide"))

    # The two flips of each order, after a prior decision below and above the
    # tap, bound the comparator's memory; the model takes their mean.
    offsets = {False: [], True: []}
    memory = {False: [], True: []}
    worst, lost = 0.0, []
    for name, common_mode, swapped, _ in cases:
        flips = []
        for prior in ("low", "high"):
            flip, decision, failed = result(f"{name}_{prior}", steps[f"{name}_{prior}"])
            flips.append(flip)
            if failed:
                lost.append(f"{'swapped' if swapped else 'straight'} at {common_mode:.3f} V "
                            f"after a {prior} prior")
            else:
                worst = max(worst, decision)
        offsets[swapped].append(bm.order_offsets(float(np.mean(flips)), swapped))
        memory[swapped].append(flips[1] - flips[0])
    if lost:
        say("comparator did not follow its input within the search's reach, so its offset "
            "there is the search's end point: " + "; ".join(lost))
    return dict(common_modes=[cm for cm, _ in sources], straight=offsets[False],
                swapped=offsets[True], memory_straight=memory[False],
                memory_swapped=memory[True], decision=worst, lost=len(lost),
                strobes=sum(decks.strobes(count) for count in steps.values()))


def levels_run(folder, trim, vdd, cells, segments):
    name = f"levels_{trim[0]}_{trim[1]}"
    spice.run(decks.levels_deck(*trim, vdd, cells, segments), folder, name)
    return bm.read_levels(folder / "levels.dat")


def impedance_run(folder, trim, codes, vdd, cells, segments):
    """Static levels into 100 ohm and the driver's impedance at each code."""
    figures = spice.run(decks.impedance_deck(*trim, codes, vdd, cells, segments), folder,
                        "impedance")
    result = {}
    for code in codes:
        try:
            levels = figures[f"loadp_{code}"], figures[f"loadn_{code}"]
        except KeyError:
            raise BenchError(f"impedance run printed no levels for code {code}") from None
        f, z_total = bm.read_impedance(folder / f"z_{code}.dat")
        result[code] = (levels, f, bm.driver_impedance(z_total, decks.LOAD_OHM))
    return result


def pulse_runs(folder, trim, vdd):
    """Each slice's pad difference through tx_top, on a time axis whose zero is its launch.

    The launch is the pin time of the slice's window by the pipeline's count, the
    same for every slice, so a slice that is late at the pad shows a late pulse.
    """
    top = (spice.ROOT / "spice" / "tx_top.sp").read_text()
    # Any other singular matrix under KLU sends the run to the default solver.
    attempts = (("klu", "pulses"), ("default", "pulses_default"))
    for index, (solver, name) in enumerate(attempts):
        try:
            spice.run(decks.pulse_deck(*trim, vdd, top, solver=solver), folder, name,
                      tolerated=decks.NOISE_NODE_SINGULAR)
            break
        except spice.SimulationError:
            log = (folder / f"{name}.log").read_text(errors="replace")
            if "singular matrix" not in log or index == len(attempts) - 1:
                raise
            say(f"pulse run: {solver} found a singular matrix, run again with {attempts[index + 1][0]}")
    return read_pulses(folder)


def read_pulses(folder):
    """Each slice's pad difference from the pulse run's pulses.dat, on its launch's time axis."""
    data = np.loadtxt(Path(folder) / "pulses.dat", ndmin=2)
    if data.ndim != 2 or data.shape[1] != 4 or len(data) < 100:
        raise BenchError(f"pulses.dat: unexpected shape {data.shape}")
    t, v = data[:, 0], data[:, 1] - data[:, 3]
    runs = {}
    for index, name in enumerate(ffe.SLICE_NAMES):
        launch = decks.launch_time(index)
        keep = (t >= launch - RECORD_BEFORE * decks.UI) & (t <= launch + RECORD_AFTER * decks.UI)
        runs[name] = (t[keep] - launch, v[keep])
    return runs


def far_end_pulses(runs, source_ohm, line):
    """The slices' far-end pulses through line, from pad records into 100 ohm and 200 fF."""
    load = pulse.Load.differential(decks.LOAD_OHM, 200e-15)
    return pulse.far_end_pulses(runs, source_ohm, load, 0.0, line=line)


def comparator_figures(comparator):
    if comparator is None:
        return {"comparator_offset_mv": 1e3 * calib.NOMINAL_OFFSET}
    figures = {}
    for index, common_mode in enumerate(comparator["common_modes"]):
        figures[f"comparator_cm{index}_v"] = common_mode
        figures[f"comparator_cm{index}_straight_mv"] = 1e3 * comparator["straight"][index]
        figures[f"comparator_cm{index}_swapped_mv"] = 1e3 * comparator["swapped"][index]
        figures[f"comparator_cm{index}_memory_straight_mv"] = 1e3 * comparator["memory_straight"][index]
        figures[f"comparator_cm{index}_memory_swapped_mv"] = 1e3 * comparator["memory_swapped"][index]
    figures["comparator_decision_ps"] = 1e12 * comparator["decision"]
    figures["comparator_lost"] = comparator["lost"]
    figures["comparator_strobes"] = comparator["strobes"]
    return figures


# RTL CALIBRATION ON THE TABLES

def rtl_calibration(folder, tables, reuse):
    path, result = folder / "calibrate_tables.json", folder / "calibrate_result.json"
    path.write_text(json.dumps({key: np.asarray(value).tolist() if np.ndim(value) else value
                                for key, value in tables.items()}))
    result.unlink(missing_ok=True)
    command = [sys.executable, str(spice.ROOT / "benches" / "blocks_rtl.py"), str(path),
               str(result), str(folder / "rtl")] + (["--reuse"] if reuse else [])
    with open(folder / "rtl.log", "w") as log:
        done = subprocess.run(command, cwd=spice.ROOT, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not result.exists():
        raise BenchError(f"RTL calibration did not finish (exit {done.returncode}); "
                         f"see {folder / 'rtl.log'}")
    answer = json.loads(result.read_text())
    if answer["missed"]:
        raise BenchError(f"RTL calibration: {answer['missed']}")
    return answer


# BENCH

def run(keep=None):
    """The block figures; keep, a dict, also receives the codes, taps and pulses."""
    vdd = spice.corner_vdd()
    folder = Path(os.environ.get("SIGNOFF_DIR") or
                  spice.ROOT / "build" / "runs" / f"blocks-{spice.corner_name()}").resolve()
    spice.prepare(folder)
    line = channel_line()
    channel.write_spice(folder / "channel.sp", line)
    cells = decks.merge_parallel(decks.unique_subckts((folder / "cells.spice").read_text()))
    (folder / "cells.spice").write_text(cells)
    segments = decks.segment_text(spice.ROOT)
    clock = StageClock()

    # TABLES FROM BLOCK RUNS
    pull_up, pull_down = replica_run(folder, vdd, cells)
    clock.lap("replica")
    ladder, decode_deviation = ladder_table(folder, vdd, cells)
    clock.lap("ladder")
    trim = (NOMINAL_TRIM, NOMINAL_TRIM)
    padp, padn = levels_run(folder, trim, vdd, cells, segments)
    clock.lap("levels")
    comparator = comparator_run(folder, vdd, cells, padp[list(NOMINAL_LEVELS)])
    clock.lap("comparator")

    # The pad tables must be those at the trim code in use, so they are rerun
    # at the codes the impedance loop finds. That loop reads only the replica,
    # so the second pass keeps its codes.
    answer = None
    for attempt in range(2):
        if attempt:
            padp, padn = levels_run(folder, trim, vdd, cells, segments)
            clock.lap("levels")
        tables = dict(pull_up=pull_up, pull_down=pull_down, ladder=ladder, padp=padp,
                      padn=padn, vdd=vdd)
        if comparator is None:
            tables["offset"] = calib.NOMINAL_OFFSET
        else:
            tables["comparator"] = {key: comparator[key]
                                    for key in ("common_modes", "straight", "swapped")}
        answer = rtl_calibration(folder, tables, reuse=attempt > 0)
        clock.lap("rtl")
        found = (answer["zpu"], answer["zpd"])
        if found == trim:
            break
        trim = found
    else:
        raise BenchError(f"impedance codes moved from {trim} to {found} on the second pass")
    levels = tuple(answer["levels"])

    # TRANSISTORS AT THE CODES FOUND
    codes = sorted(set((0, 63) + levels))
    impedance = impedance_run(folder, trim, codes, vdd, cells, segments)
    clock.lap("impedance")
    (low_p, low_n), _, _ = impedance[0]
    (high_p, high_n), _, _ = impedance[63]
    swing = (high_p - high_n) - (low_p - low_n)
    zdiff = [impedance[code][2][0].real for code in levels]
    return_loss = min(float(np.min(bm.return_loss_db(impedance[code][2]))) for code in levels)

    # MODEL FROM THE SLICES' PULSES
    # The source resistance is the whole driver's at code 0, the state the
    # other slices hold while one pulses.
    source_ohm = impedance[0][2][0].real / 2
    runs = pulse_runs(folder, trim, vdd)
    clock.lap("pulses")
    pulses = far_end_pulses(runs, source_ohm, line)
    taps = pulse.train(pulses, levels)
    # the lane's own model figure: its stream after its start-up, judged on its symbols
    model_eye = eye.start_up_eye(pulses, lane_stream(), taps.taps, levels, FIRST_JUDGED,
                                 FIRST_JUDGED + JUDGED)
    # a model estimate: 1.5 ps rms jitter, 2 mV rms noise, symbols independent
    statistical = eye.statistical_eye(pulses, taps.taps, levels)
    clock.lap("model")

    figures = {
        "zpu_code": trim[0],
        "zpd_code": trim[1],
        **{f"level_code{k}": code for k, code in enumerate(levels)},
        **{flag: answer["flags"][flag] for flag in FLAGS},
        "swing_vppd": swing,
        "rlm_untrimmed": bm.level_rlm(padp, padn, NOMINAL_LEVELS),
        "rlm_trimmed": bm.level_rlm(padp, padn, levels),
        "zdiff_ohm": bm.worst_from(zdiff, 100.0),
        **{f"zdiff_level{k}_ohm": z for k, z in enumerate(zdiff)},
        "return_loss_db": return_loss,
        **comparator_figures(comparator),
        **({} if decode_deviation is None else {"ladder_decode_deviation_mv": 1e3 * decode_deviation}),
        "source_ohm": source_ohm,
        "channel_loss_db": channel.channel_loss_db(line=line),
        "tap_pre": taps.taps[0],
        "tap_main": taps.taps[1],
        "tap_post": taps.taps[2],
        "model_eye_height_mv": 1e3 * model_eye.height,
        "model_eye_width_ui": model_eye.width,
        "eye_height_1e12_mv": 1e3 * statistical.height,
        "eye_width_1e12_ui": statistical.width,
        **clock.figures(),
    }
    if keep is not None:
        keep.update(trim=trim, levels=levels, taps=taps, pulses=pulses, source_ohm=source_ohm,
                    line=line)
    return figures


def main():
    wall = time.time()
    try:
        figures = run()
    except (spice.SimulationError, BenchError, ValueError, OSError) as error:
        print(f"blocks bench failed: {error}", file=sys.stderr)
        return 1
    figures["cpu_s"] = spice.cpu_seconds()
    figures["wall_s"] = time.time() - wall
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
