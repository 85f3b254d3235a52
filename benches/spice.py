"""Deck assembly and ngspice runs for the lane's benches."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# CORNERS
# The same corners as the locked limits. Used only where signoff has not
# supplied $SIGNOFF_HEADER, that is while a block is being designed.
CORNERS = {
    "typ": dict(process="tt", vdd=1.2, temp=25, res="typ", cap="typ"),
    "slow": dict(process="ss", vdd=1.14, temp=125, res="wcs", cap="wcs"),
    "fast": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs"),
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)")


class SimulationError(RuntimeError):
    pass


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "typ")


def corner_vdd():
    if "SIGNOFF_VDD" in os.environ:
        return float(os.environ["SIGNOFF_VDD"])
    return CORNERS[corner_name()]["vdd"]


def corner_temp():
    if "SIGNOFF_TEMP" in os.environ:
        return float(os.environ["SIGNOFF_TEMP"])
    return CORNERS[corner_name()]["temp"]


def header_text(corner=None):
    """Model and corner lines: signoff's header when it gave one."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given and corner is None:
        return Path(given).read_text()
    name = corner or corner_name()
    return model_header(name, CORNERS[name])


def model_header(name, c):
    """The kit's model sections for process, passives, temperature and supply c."""
    mos = "mos_" + c["process"]
    return "\n".join([
        f"* {name}",
        f".lib {MODELS}/cornerMOSlv.lib {mos}",
        f".lib {MODELS}/cornerMOShv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        "",
    ])


def cells_text():
    """Leaf cells: signoff's netlist when it gave one, else our xschem netlists."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given).read_text()
    parts = []
    for path in sorted((ROOT / "build" / "xschem").glob("*.spice")):
        parts.append(kit_calls(path.read_text()))
    if not parts:
        raise SimulationError("no leaf netlists in build/xschem; run make netlists")
    return "\n".join(parts)


def kit_calls(text):
    """xschem's LVS netlist with the kit's devices written as subcircuit calls."""
    text = re.sub(r"\n\+", " ", text)
    text = re.sub(r"^M", "XM", text, flags=re.M)
    # RR1 a b <value> $SUB=body $[rppd] w=.. -> XRR1 a b body rppd w=..
    text = re.sub(r"^R(\S+) (\S+) (\S+) .*?\$SUB=(\S+) \$\[(\w+)\] (.*)$",
                  r"XR\1 \2 \3 \4 \5 \6", text, flags=re.M)
    return text


def prepare(folder, corner=None, cells=None, header=None):
    """A run folder with the kit's .spiceinit, the header and the cells.

    corner names one of CORNERS in place of signoff's header, header is the
    header's text for any other, and cells is the netlist text in place of
    signoff's or our own.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "header.spice").write_text(header_text(corner) if header is None else header)
    (folder / "cells.spice").write_text(cells_text() if cells is None else cells)
    return folder


FAILURE = re.compile(r"^\s*Error|ignored!|simulation\(s\) aborted|Timestep too small|"
                     r"singular matrix|^\s*meas.* failed!", re.M | re.I)


PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def printed_figures(text, wanted, source):
    """Every 'name = number' line of a bench log; a name printed twice, a value that is no
    finite number or a wanted name missing fails."""
    figures = {}
    for line in text.splitlines():
        m = PRINTED.match(line)
        if not m:
            continue
        name, word = m.group(1).lower(), m.group(2)
        try:
            value = float(word)
        except ValueError:
            value = float("nan")
        if not math.isfinite(value):
            raise ValueError(f"{name} = {word} is no number")
        if name in figures:
            raise ValueError(f"{name} printed twice")
        figures[name] = value
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise ValueError(f"the {source} log printed no {', '.join(missing)}")
    return figures


def read_wrdata(path, names):
    """The scale and the named columns of a wrdata file written with a single scale and
    vector names. A missing file, other names or a garbled row raises."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
    except OSError as error:
        raise SimulationError(f"{path}: {error}") from None
    if header[:1] != ["time"] or header[1:] != names:
        raise SimulationError(f"{path}: columns {header} are not time and {names}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if data.shape[1] != len(names) + 1:
        raise SimulationError(f"{path}: unexpected shape {data.shape}")
    return data[:, 0], data[:, 1:]


def child(command, log, env=None):
    """Exit status and CPU seconds of a command run from the project's root, its
    waited-for children included, with its output in log."""
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=ROOT, env=env, stdout=stream,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def signoff_lane(corner, out, log, env=None):
    """The lane bench at one corner through `signoff sim`, into out emptied first so that a
    run that stops early leaves no earlier run's log to be read. Returns the exit status,
    the CPU seconds of the run and the bench's folder."""
    out = Path(out)
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    command = ["signoff", "sim", "signoff/lane.toml", "lane", "--corner", corner, "-j", "1",
               "--out", str(out)]
    status, cpu = child(command, log, env)
    return status, cpu, out / "spec" / "lane" / corner


def cpu_seconds():
    """CPU of this process and of every child it has waited for (ngspice, the RTL)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def failure(log, tolerated=None):
    """The first line of an ngspice log that marks a failed run, or None.

    tolerated, a compiled pattern, matches warning lines that a deck has shown to be harmless.
    """
    for line in log.splitlines():
        if tolerated is not None and tolerated.search(line):
            continue
        if FAILURE.search(line):
            return line
    return None


def run(deck, folder, name="deck", timeout=None, tolerated=None):
    """Run one deck in folder; return the figures it printed as 'name = value'."""
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    deck = deck.replace("$ROOT", str(ROOT))
    deck_path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        proc = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=env,
                              stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
    log = log_path.read_text(errors="replace")
    if proc.returncode != 0 or failure(log, tolerated) is not None:
        tail = "\n".join(log.splitlines()[-30:])
        raise SimulationError(f"ngspice failed on {deck_path}:\n{tail}")
    figures = {}
    for line in log.splitlines():
        m = FIGURE.match(line)
        if m:
            figures[m.group(1).lower()] = float(m.group(2))
    return figures


def main(argv):
    """Design-time use: python3 benches/spice.py DECK [CORNER]."""
    deck_file = Path(argv[1])
    corner = argv[2] if len(argv) > 2 else "typ"
    os.environ.setdefault("SIGNOFF_CORNER", corner)
    folder = prepare(ROOT / "build" / "runs" / f"{deck_file.stem}-{corner}")
    figures = run(deck_file.read_text(), folder, deck_file.stem)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
