"""One ngspice run of a built bench deck on a block netlist, with a header in the sign-off tool's form."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

LIBRARY = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
NETLIST = "cells.spice"  # the block, under the name the sign-off tool gives it
# the kit's binning from signoff/trig.toml, and one thread as the sign-off tool sets it, because ngspice
# starts two OpenMP threads whatever OMP_NUM_THREADS says
SPICE_INIT = ("set ngbehavior=hsa", "set num_threads=1")

FAILURE = re.compile(r"error|fatal|abort|too small|singular|not available|no such|failed|not converge", re.I)
FAILED_MEASURE = re.compile(r"^\s*(?:error:\s*measure\s+(\w+)|\.?meas(?:ure)?\s+\w+\s+(\w+)\s.*\bfailed!?\s*$)", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+\w+=\s*\S+)*\s*$")  # a measure may add trig=, targ= or at=
PARAM = re.compile(r"^\s*\.param\b(.*)$", re.I | re.M)
PARAM_NAME = re.compile(r"([A-Za-z_]\w*)\s*=")
END = re.compile(r"^\s*\.end\s*$", re.I | re.M)
SETTINGS = re.compile(r"^\s*\.(lib|temp|include|inc)\b|\bseed\s*=", re.I | re.M)


class SimulationError(Exception):
    pass


# DECK
def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / LIBRARY
    if not path.is_file():
        raise SimulationError(f"{path}: no such kit library")
    return path


def _value(value):
    if isinstance(value, str):
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SimulationError(f"parameter value {value!r} is not a number")
    return f"{value:.9g}"


def deck_text(deck, corner, params=None, seed=None):
    """The run deck: title, header, the deck's body, then the overrides just ahead of its .end."""
    deck = Path(deck)
    if not deck.is_file():
        raise SimulationError(f"{deck}: no such deck")
    title, _, body = deck.read_text().partition("\n")
    if not title.strip() or title.startswith(("*", ".")):
        raise SimulationError(f"{deck}: the first line must be the deck's title")
    if SETTINGS.search(body):
        raise SimulationError(f"{deck}: the models, temperature, seed and block come from the header")
    names = {name.lower() for line in PARAM.findall(body) for name in PARAM_NAME.findall(line)}
    if "vdd" in names:
        raise SimulationError(f"{deck}: sets vdd, which the corner gives")

    head = [title, f".lib {library()} {corner['process']}", f".temp {_value(corner['temp'])}"]
    if seed is not None:
        head.append(f".option seed={int(seed)}")
    head += [f".param vdd={_value(corner['vdd'])}", f".include {NETLIST}"]

    # ngspice takes the last value given to a parameter, so an override follows the deck's own line.
    overrides = []
    for key, value in (params or {}).items():
        if key.lower() not in names:
            raise SimulationError(f"{deck}: no parameter {key} to override")
        overrides.append(f".param {key}={_value(value)}")
    ends = list(END.finditer(body))
    if ends:
        cut = ends[-1].start()
        body = body[:cut] + "".join(f"{line}\n" for line in overrides) + body[cut:]
    else:
        body = body.rstrip("\n") + "".join(f"\n{line}" for line in overrides) + "\n"
    return "\n".join(head) + "\n" + body


# LOG
def check_log(text, log, may_fail=()):
    """Fail on any error line, except the report of a failed measure named in may_fail."""
    allowed = {name.lower() for name in may_fail}
    for line in text.splitlines():
        if not FAILURE.search(line):
            continue
        measure = FAILED_MEASURE.match(line)
        if measure and (measure[1] or measure[2]).lower() in allowed:
            continue
        raise SimulationError(f"{log}: ngspice reported: {line.strip()}")


def read_figures(text, log, names=()):
    """Every 'name = number' line as {name: [values in printed order]}, with each name asked for among them."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise SimulationError(f"{log}: figure {match[1]} is not a number: {match[2]}") from None
        if not math.isfinite(value):
            raise SimulationError(f"{log}: figure {match[1]} is not finite: {match[2]}")
        figures.setdefault(match[1], []).append(value)
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"{log}: no figure {', '.join(missing)}")
    return figures


# RUN
def simulate(deck, netlist, corner, folder, names=(), params=None, seed=None, may_fail=()):
    """Run deck on the block in netlist at corner (process, vdd, temp) in folder; return its figures.

    A measure named in may_fail may fail without failing the run, as the sign-off tool allows for
    a bench's may_fail list. Its figure is then missing, so asking for it in names still fails.
    """
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SimulationError(f"{netlist}: no such block netlist")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = deck_text(deck, corner, params, seed)
    if netlist.resolve() != (folder / NETLIST).resolve():
        shutil.copyfile(netlist, folder / NETLIST)
    (folder / "deck.spice").write_text(text)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")

    log = folder / "ngspice.log"
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, env=env, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{log}: ngspice ended with status {result.returncode}")
    check_log(output, log, may_fail)
    return read_figures(output, log, names)
