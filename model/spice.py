# ----------------------------------------------------------------------------
# spice.py  -  block simulations on the sign-off netlist
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Same start-up as the sign-off's own decks: the kit's models need the
# HSPICE compatibility mode, and every run has one thread.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""
# As the sign-off configuration's: KLU solves the same equations as the
# default Sparse 1.3, and at tt the top bench gave the same figures to every
# printed digit in 13 % less time; reltol is ngspice's own 1e-3 (see the
# configuration's comment).
OPTIONS = ".options reltol=1e-3 vntol=1e-5 abstol=1e-10 klu"
# ngspice's .noise does not run with KLU.
NOISE_OPTIONS = ".options reltol=1e-4 sparse"
# Whole-IP transients that read only amplitudes and levels take the
# trapezoidal rule, which does not damp the oscillation as gear does, at a
# loosened truncation limit, so that the step stays at the deck's ceiling.
# Each deck's comment gives its comparison at tt.
AMPLITUDE_OPTIONS = ".options method=trap trtol=20"
# One 1 fC kick across the tank at en in place of harness.inc's noise
# source, whose samples break the step every 10 ps (see harness.inc).
KICK = ".param tkick=1 qkick=1f"


class SimulationError(RuntimeError):
    """A block simulation failed or left nothing to read."""


@dataclass
class Setup:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    temperature: float
    vdd: float
    seed: str


def from_environment(environment=None):
    """The corner, files and run folder that the sign-off hands a command."""
    environment = os.environ if environment is None else environment
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise SimulationError(f"not set: {', '.join(missing)}")
    setup = Setup(header=Path(environment["SIGNOFF_HEADER"]),
                  netlist=Path(environment["SIGNOFF_NETLIST"]),
                  folder=Path(environment["SIGNOFF_DIR"]),
                  corner=environment["SIGNOFF_CORNER"],
                  temperature=float(environment["SIGNOFF_TEMP"]),
                  vdd=float(environment["SIGNOFF_VDD"]),
                  seed=environment.get("SIGNOFF_SEED", ""))
    for path in (setup.header, setup.netlist):
        if not path.is_file():
            raise SimulationError(f"no such file {path}")
    setup.folder.mkdir(parents=True, exist_ok=True)
    return setup


def nominal_header(setup):
    """A copy of the corner's header with mismatch switched off, for
    parameters that every sample must share."""
    text = setup.header.read_text()
    switched, count = re.subn(r"(?im)^(\.param\s+MC_MM_SWITCH\s*=\s*)\S+", r"\g<1>0", text)
    if count != 1:
        raise SimulationError(f"{setup.header.name}: {count} MC_MM_SWITCH lines, expected one")
    path = setup.folder / "nominal_header.spice"
    path.write_text(switched)
    return path


def run(deck, name, folder, timeout=None):
    """Write deck as NAME.sp in folder, run ngspice on it in batch mode and
    return its log. A non-zero exit or an error line fails."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on the PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)]
    if result.returncode != 0 or failed:
        tail = "\n".join((failed or log.splitlines())[-10:])
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}\n{tail}")
    return log


def printed(log, names):
    """Values that a deck printed as 'name = number', as {name: float}."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
        if not found:
            raise SimulationError(f"the log has no value of {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise SimulationError(f"{name} = {found[-1]} is not a number") from None
    return values


def upper_levels(names=("sullcvco_macro", "sullcvco_tracks", "sullcvco")):
    """The levels above the leaf blocks, from cells/, without their own
    .include lines: the leaves come from the sign-off netlist instead,
    drawn or schematic as the run asks."""
    texts = []
    for name in names:
        path = ROOT / "cells" / f"{name}.spice"
        if not path.is_file():
            raise SimulationError(f"no such cell file {path}")
        lines = [line for line in path.read_text().splitlines()
                 if not line.lower().startswith(".include")]
        texts.append("\n".join(lines))
    return "\n".join(texts) + "\n"


def whole_ip(setup, header=None):
    """One file that includes the corner's header, the sign-off netlist and
    the upper levels, for decks of the whole IP."""
    path = setup.folder / "whole_ip.spice"
    path.write_text(f".include {header or setup.header}\n"
                    f".include {setup.netlist}\n"
                    f"{upper_levels()}")
    return path


def harness(parameters, replace=None):
    """The pin drivers, loads and start-up kick of benches/harness.inc,
    without its cell include, after a .param line with the parameters that
    it expects (vsup, code, vt, ten, tmode, tselect, iscale). replace maps
    an element's name to a line that stands in for its own."""
    path = ROOT / "benches" / "harness.inc"
    if not path.is_file():
        raise SimulationError(f"no such file {path}")
    settings = " ".join(f"{name}={value}" for name, value in parameters.items())
    lines = [f".param {settings}"]
    found = set()
    for line in path.read_text().splitlines():
        if line.lower().startswith(".include"):
            continue
        words = line.split()
        if words and replace and words[0] in replace:
            found.add(words[0])
            line = replace[words[0]]
        lines.append(line)
    missing = set(replace or {}) - found
    if missing:
        raise SimulationError(f"harness.inc has no element {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"
