# ----------------------------------------------------------------------------
# detector.py  -  follower law of the amplitude detector
# ----------------------------------------------------------------------------
import argparse
import datetime
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RectBivariateSpline, interp1d
from scipy.optimize import brentq

from . import spice

# ----------------------------------------------------------------------------
# Sweeps of the block simulations
# ----------------------------------------------------------------------------
REFERENCE = 50e-6
GATE_SWEEP = (0.0, 2.4, 0.005)
# The sink table's steps of 50 mV and 0.1 of the reference took a quarter
# of the points of 25 mV and 0.05, and at tt moved the detector bench's
# model amplitudes by at most 0.002 %.
SOURCE_SWEEP = (0.05, 1.5, 0.05)
SCALE_SWEEP = (0.3, 1.8, 0.1)
FREQUENCY = 2.4e9
COMMON_MODE = 0.8

FOLLOWER = "xmfp"
SINK = "xmsd"
CELL = "sullcvco_detector"

# Points over one cycle. The integrand is periodic and smooth, so the plain
# mean converges geometrically and 256 points are far beyond what is needed.
PHASES = 256

# Follower currents are fitted in log, so leakage below this is clipped.
CURRENT_FLOOR = 1e-15


class DetectorError(ValueError):
    """A table, netlist or reading that the detector model cannot use."""


def sweep(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return start + step * np.arange(count)


# ----------------------------------------------------------------------------
# Follower law
# ----------------------------------------------------------------------------
def average_current(follower, bias, swing, source, phases=PHASES):
    """Mean current of the two followers over one cycle, their gates at
    bias + swing cos and bias - swing cos, the source held."""
    phase = 2 * np.pi * np.arange(phases) / phases
    gates = bias + swing * np.cos(phase)
    sources = np.full_like(gates, source)
    return float(np.mean(follower(gates, sources) + follower(2 * bias - gates, sources)))


@dataclass
class Detector:
    """Two followers into one sink. follower(gate, source) is one
    follower's drain current, sink(source, scale) the sink's current and
    gate_bias(scale) the gates' DC level, scale being the bench reference
    as a share of 50 uA. coupling is the gates' differential swing over the
    tank's."""
    follower: object
    sink: object
    gate_bias: object
    coupling: float
    source_limits: tuple
    gate_limit: float

    def source(self, amplitude, scale=1.0):
        """Source voltage at which the followers' mean current equals the
        sink's, for a differential peak tank amplitude."""
        if not np.isfinite(amplitude) or amplitude < 0:
            raise DetectorError(f"amplitude {amplitude} is not a non-negative number")
        bias = float(self.gate_bias(scale))
        swing = self.coupling * amplitude / 2
        if bias + swing > self.gate_limit:
            raise DetectorError(f"a gate peak of {bias + swing:.3f} V lies above the "
                                f"follower table's {self.gate_limit:.3f} V")

        def excess(source):
            return average_current(self.follower, bias, swing, source) - float(self.sink(source, scale))

        low, high = self.source_limits
        if not excess(low) > 0 > excess(high):
            raise DetectorError(f"follower and sink currents do not balance between "
                                f"{low:.3f} and {high:.3f} V at {amplitude:.3f} V")
        return brentq(excess, low, high, xtol=1e-7)

    def difference(self, amplitude, scale=1.0):
        """det minus ref: the source voltage at this amplitude less that at
        zero amplitude, which is what the replica stands for."""
        return self.source(amplitude, scale) - self.source(0.0, scale)

    def highest(self, scale=1.0):
        """Largest amplitude that the follower table covers."""
        return 2 * (self.gate_limit - float(self.gate_bias(scale))) / self.coupling

    def amplitude(self, difference, scale=1.0, ceiling=2.0):
        """Tank amplitude up to ceiling (V) that the law infers from a
        measured det minus ref. A reading at or below zero infers no
        amplitude."""
        if not np.isfinite(difference):
            raise DetectorError(f"det minus ref {difference} is not a number")
        if difference <= 0:
            return 0.0
        top = min(ceiling, self.highest(scale))
        if self.difference(top, scale) < difference:
            raise DetectorError(f"det minus ref of {difference * 1e3:.1f} mV lies above "
                                f"the law's {self.difference(top, scale) * 1e3:.1f} mV "
                                f"at {top:.2f} V")
        return brentq(lambda a: self.difference(a, scale) - difference, 0.0, top, xtol=1e-7)


# ----------------------------------------------------------------------------
# Tables from ngspice
# ----------------------------------------------------------------------------
def read_wrdata(path, columns):
    """Values of a wrdata file written without wr_singlescale: each
    vector's scale and value side by side, as an array (rows, columns)."""
    path = Path(path)
    if not path.is_file():
        raise DetectorError(f"no table {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise DetectorError(f"{path.name} is empty")
    if any(len(row) != 2 * columns for row in rows):
        raise DetectorError(f"{path.name}: a line does not hold {2 * columns} numbers")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise DetectorError(f"{path.name}: unreadable number ({error})") from None
    if not np.all(np.isfinite(data)):
        raise DetectorError(f"{path.name} holds a value that is not finite")
    return data[:, 1::2]


def grid(values, first, second, name):
    """A nested sweep's values as a (first, second) grid; ngspice steps the
    first source inside the second."""
    expected = len(first) * len(second)
    if values.size != expected:
        raise DetectorError(f"{name}: {values.size} points, expected {expected}")
    return values.reshape(len(second), len(first)).T


def follower_law(gates, sources, currents):
    """Smooth follower current over gate and source voltage, fitted to the
    log of the swept drain current."""
    if np.max(currents) <= 0:
        raise DetectorError("the follower table holds no positive current")
    fit = RectBivariateSpline(gates, sources, np.log(np.maximum(currents, CURRENT_FLOOR)))
    return lambda gate, source: np.exp(fit.ev(gate, source))


def sink_law(sources, scales, currents):
    if np.any(currents <= 0):
        raise DetectorError("the sink table holds a current that is not positive")
    fit = RectBivariateSpline(sources, scales, currents)
    return lambda source, scale: fit.ev(source, scale)


def bias_law(scales, values):
    return interp1d(scales, values, kind="cubic")


# ----------------------------------------------------------------------------
# Block simulations
# ----------------------------------------------------------------------------
def subcircuit(netlist, name):
    """Lines of one subcircuit, continuation lines joined."""
    lines = []
    for line in Path(netlist).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    inside, body = False, []
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            return body
        elif inside:
            body.append(line)
    raise DetectorError(f"{netlist}: no complete subcircuit {name}")


def device(body, name, nodes, rename):
    """One transistor of a subcircuit, renamed and on new nodes."""
    for line in body:
        words = line.split()
        if words and words[0].lower() == name:
            if len(words) < 6 or "=" in "".join(words[1:6]):
                raise DetectorError(f"{name} is not a four-terminal device: {line}")
            return " ".join([rename, *nodes, *words[5:]])
    raise DetectorError(f"no device {name} in {CELL}")


def follower_deck(header, netlist, vdd):
    body = subcircuit(netlist, CELL)
    gate = sweep(*GATE_SWEEP)
    source = sweep(*SOURCE_SWEEP)
    return f"""detector follower against gate and source voltage
.include {header}
{spice.OPTIONS}
vdrain drain 0 {vdd}
vgate gate 0 1
vsource source 0 0.5
{device(body, FOLLOWER, ["drain", "gate", "source", "0"], "xfollower")}
.control
dc vgate {gate[0]} {gate[-1]} {GATE_SWEEP[2]} vsource {source[0]} {source[-1]} {SOURCE_SWEEP[2]}
wrdata follower.dat i(vdrain)
.endc
.end
"""


def bias_deck(header, netlist, vdd):
    """Tail for vbh and vbn, the detector on a still tank, and a copy of
    the sink. The tail current flows in its dump branch (en low), which
    sits at the core's tail voltage, as in the running VCO."""
    body = subcircuit(netlist, CELL)
    source = sweep(*SOURCE_SWEEP)
    scale = sweep(*SCALE_SWEEP)
    low, high = REFERENCE * scale[0], REFERENCE * scale[-1]
    step = REFERENCE * SCALE_SWEEP[2]
    return f"""detector bias, sink and input coupling
.include {header}
.include {netlist}
{spice.OPTIONS}
vsupply vdd 0 {vdd}
xtail  vdd 0 iref en 0 vdd vdd 0 0 cbias tail vbh vbn sullcvco_tail
xdet   tankp tankn det ref vbh vbn vdd 0         {CELL}
iiref  iref 0 dc {REFERENCE}
riref  iref 0 1meg
ciref  iref 0 1p
ven    en 0 0
rtail  tail 0 100k

* tank at its common mode, driven through 150 Ohm a side
vcm    cm 0 {COMMON_MODE}
vtankp drivep cm dc 0 ac 0.5
vtankn driven cm dc 0 ac 0.5 180
rtankp drivep tankp 150
rtankn driven tankn 150

* sink copy on vbn
vsink  sinkd 0 0.5
{device(body, SINK, ["sinkd", "vbn", "0", "0"], "xsinkcopy")}

.control
dc iiref {low} {high} {step}
wrdata bias.dat v(xdet.gp) v(xdet.gn)
dc vsink {source[0]} {source[-1]} {SOURCE_SWEEP[2]} iiref {low} {high} {step}
wrdata sink.dat i(vsink)
ac lin 1 {FREQUENCY} {FREQUENCY}
let coupling = mag((v(xdet.gp) - v(xdet.gn))/(v(tankp) - v(tankn)))
print coupling
.endc
.end
"""


def characterise(setup, folder=None):
    """The model's detector from the nominal detector at the setup's
    corner, mismatch off, whatever sample the setup is."""
    folder = Path(folder or setup.folder)
    header = spice.nominal_header(setup)
    spice.run(follower_deck(header, setup.netlist, setup.vdd), "detector_follower", folder)
    log = spice.run(bias_deck(header, setup.netlist, setup.vdd), "detector_bias", folder)
    coupling = spice.printed(log, ["coupling"])["coupling"]
    return from_tables(folder, coupling)


def from_tables(folder, coupling):
    folder = Path(folder)
    gate = sweep(*GATE_SWEEP)
    source = sweep(*SOURCE_SWEEP)
    scale = sweep(*SCALE_SWEEP)
    if not 0 < coupling < 1:
        raise DetectorError(f"input coupling {coupling} is not between 0 and 1")

    follower = grid(read_wrdata(folder / "follower.dat", 1), gate, source, "follower.dat")
    sink = grid(read_wrdata(folder / "sink.dat", 1), source, scale, "sink.dat")
    bias = read_wrdata(folder / "bias.dat", 2)
    if bias.shape[0] != len(scale):
        raise DetectorError(f"bias.dat: {bias.shape[0]} points, expected {len(scale)}")
    if np.max(np.abs(bias[:, 0] - bias[:, 1])) > 1e-3:
        raise DetectorError("the two follower gates sit at different DC levels")

    # Both copies draw their drain current out of a voltage source, which
    # ngspice reads as negative.
    return Detector(follower=follower_law(gate, source, -follower),
                    sink=sink_law(source, scale, -sink),
                    gate_bias=bias_law(scale, bias[:, 0]),
                    coupling=coupling,
                    source_limits=(source[0], source[-1]),
                    gate_limit=gate[-1])


# ----------------------------------------------------------------------------
# Mismatch record
# ----------------------------------------------------------------------------
# Outside CI. Every copy of the tail and detector in one deck draws its own
# mismatch, so one operating point gives the follower-to-replica offset of
# each, which the nominal law then maps to an amplitude error.
RECORD_AMPLITUDES = (0.50, 0.77, 1.03, 1.23)
RECORD_MODELS = ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom",
                 "models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors")
RECORD_CORNER = ("corners/tt.spice", "corners/tt/specialized_cells.spice",
                 "rescap/res_typical__cap_typical.spice",
                 "rescap/res_typical__cap_typical__lin.spice")


def typical_header(path, mismatch, seed=1, temperature=27.0, vdd=1.8):
    """A typical-corner model header as the sign-off writes one."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    files = [root / "continuous" / f"{name}.spice" for name in RECORD_MODELS]
    files += [root / name for name in RECORD_CORNER]
    missing = [str(file) for file in files if not file.is_file()]
    if missing:
        raise DetectorError(f"no model file {missing[0]}")
    lines = [f".param MC_MM_SWITCH={1 if mismatch else 0}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {file}" for file in files]
    lines += [f".option seed={seed}", f".temp {temperature:g}", f".param vdd={vdd:g}"]
    Path(path).write_text("* typical\n" + "\n".join(lines) + "\n")
    return Path(path)


def offsets_deck(header, netlist, vdd, count):
    """count copies of the tail and detector, each copy its own sample,
    the tank still at its common mode."""
    copies = "\n".join(
        f"xtail{index} vdd 0 iref{index} 0 0 vdd vdd 0 0 cbias{index} tail{index} vbh{index} vbn{index} sullcvco_tail\n"
        f"iiref{index} iref{index} 0 dc {REFERENCE}\n"
        f"rtail{index} tail{index} 0 100k\n"
        f"xdet{index} tank tank det{index} ref{index} vbh{index} vbn{index} vdd 0 {CELL}"
        for index in range(count))
    names = " ".join(f"v(xdet{index}.src) v(xdet{index}.rsrc)" for index in range(count))
    return f"""detector offsets of mismatched copies
.include {header}
.include {netlist}
{spice.OPTIONS}
vsupply vdd 0 {vdd}
vtank  tank 0 {COMMON_MODE}
{copies}

.control
op
wrdata offsets.dat {names}
.endc
.end
"""


def record(output, count=100, seed=1, folder="build/records/detector"):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    tail = spice.ROOT / "build" / "merged" / "sullcvco_tail.spice"
    if not tail.is_file():
        raise DetectorError(f"no extracted tail {tail}; run make extract")
    netlist = folder / "cells.spice"
    netlist.write_text(tail.read_text() + "\n" +
                       (spice.ROOT / "cells" / f"{CELL}.spice").read_text())

    # nominal law, mismatch off
    setup = spice.Setup(header=typical_header(folder / "nominal.spice", False), netlist=netlist,
                        folder=folder, corner="tt", temperature=27.0, vdd=1.8, seed="")
    spice.run(follower_deck(setup.header, netlist, setup.vdd), "detector_follower", folder)
    log = spice.run(bias_deck(setup.header, netlist, setup.vdd), "detector_bias", folder)
    model = from_tables(folder, spice.printed(log, ["coupling"])["coupling"])

    # offsets of the instances, mismatch on
    header = typical_header(folder / "mismatch.spice", True, seed)
    spice.run(offsets_deck(header, netlist, setup.vdd, count), "detector_offsets", folder)
    levels = read_wrdata(folder / "offsets.dat", 2 * count)[0].reshape(count, 2)
    offsets = levels[:, 1] - levels[:, 0]

    # each instance's reading mapped through the nominal law
    laws = [model.difference(amplitude) for amplitude in RECORD_AMPLITUDES]
    rows = []
    for index, offset in enumerate(offsets):
        errors = [abs(model.amplitude(law - offset) - amplitude) / amplitude * 100
                  for law, amplitude in zip(laws, RECORD_AMPLITUDES)]
        rows.append([index + 1, offset * 1e3, *errors, max(errors)])

    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=spice.ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    columns = ["copy", "offset_mv"]
    columns += [f"error_{amplitude:.2f}_pct".replace(".", "v") for amplitude in RECORD_AMPLITUDES]
    columns += ["error_max_pct"]
    lines = [f"# make detector_mismatch_record (python -m model.detector), tt, {count} "
             f"copies of the extracted tail and the detector, each its own mismatch draw, "
             f"seed {seed}, commit {commit}, {datetime.date.today().isoformat()}",
             ",".join(columns)]
    lines += [",".join([str(row[0])] + [f"{value:.3f}" for value in row[1:]]) for row in rows]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines) + "\n")

    worst = np.array([row[-1] for row in rows])
    print(f"wrote {output}")
    print(f"offset_mean_mv = {np.mean(offsets) * 1e3:.3f}")
    print(f"offset_sigma_mv = {np.std(offsets, ddof=1) * 1e3:.3f}")
    print(f"error_max_pct = {worst.max():.3f}")
    print(f"error_mean_pct = {worst.mean():.3f}")
    print(f"over_15_pct = {int(np.sum(worst > 15))}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.detector",
                                     description="Detector error over mismatched instances at tt.")
    parser.add_argument("--output", default="doc/records/detector_mismatch.csv")
    parser.add_argument("--count", type=int, default=100)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        record(args.output, args.count, args.seed)
    except (spice.SimulationError, DetectorError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
