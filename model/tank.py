# ----------------------------------------------------------------------------
# tank.py  -  tank admittances, oscillation frequency and amplitude
# ----------------------------------------------------------------------------
import functools
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline, RegularGridInterpolator
from scipy.optimize import brentq

from coil.admittance import admittance
from coil.figures import differential
from coil.netlist import read_subcircuit

from . import spice

COIL = spice.ROOT / "cells" / "sullcvco_coil.spice"
TRACKS = spice.ROOT / "cells" / "sullcvco_tracks.spice"

# the kit's m5 resistor (sky130_fd_pr__res_generic_m5): sheet at 30 C and tc1
M5_SHEET = 0.0275
M5_TC1 = 3.5e-3

# ----------------------------------------------------------------------------
# Grids
# ----------------------------------------------------------------------------
FREQUENCY = np.linspace(1.6e9, 3.4e9, 37)
CAPACITANCE_FREQUENCY = 2.4e9

# tank node voltages of the core's DC table, V
CORE_NODE = np.round(np.arange(-0.8, 2.2001, 0.02), 6)

# differential peak amplitudes at which the core is averaged, V
AMPLITUDE = np.round(np.arange(0.2, 1.9001, 0.1), 6)

# varactor gate voltages, V
GATE = np.round(np.arange(-1.2, 1.2001, 0.05), 6)

# points over half a cycle, and the odd harmonics of the core's current
PHASES = 24
ORDERS = (3, 5, 7, 9)

# bench reference current, as the pin drivers of the transient benches
IREF = "biref  iref 0 i={50u*(1 - exp(-max(v(iref), 0)/0.02))}\nriref  iref 0 1meg\nciref  iref 0 1p"


class ModelError(RuntimeError):
    """A block table is missing or garbled, or the model has no solution."""


# ----------------------------------------------------------------------------
# Reading what the decks wrote
# ----------------------------------------------------------------------------
def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames,
    as {name: array}, the sweep variable under "scale"."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no table {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise ModelError(f"{path.name}: no data rows")
    header = lines[0].split()
    missing = [name for name in names if name not in header[1:]]
    if missing:
        raise ModelError(f"{path.name}: no column {', '.join(missing)}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if any(len(row) != len(header) for row in rows):
        raise ModelError(f"{path.name}: a row does not have {len(header)} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ModelError(f"{path.name}: unreadable number ({error})") from None
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path.name}: holds a value that is not finite")
    columns = {name: data[:, header.index(name)] for name in names}
    columns["scale"] = data[:, 0]
    return columns


def read_points(log, tag, width):
    """Rows that a deck echoed as 'TAG n v1 v2 ...', as an array with one
    row for each index n from 0, width values a row."""
    rows = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != width + 2:
            raise ModelError(f"'{line.strip()}' does not hold {width} values")
        try:
            rows[int(words[1])] = [float(word) for word in words[2:]]
        except ValueError:
            raise ModelError(f"'{line.strip()}' holds a value that is not a number") from None
    if not rows:
        raise ModelError(f"the log has no '{tag}' line")
    if sorted(rows) != list(range(len(rows))):
        raise ModelError(f"the log's '{tag}' lines skip a point")
    values = np.array([rows[index] for index in range(len(rows))])
    if not np.all(np.isfinite(values)):
        raise ModelError(f"a '{tag}' line holds a value that is not finite")
    return values


def deck(title, setup, header, body, control):
    """A block deck on the corner's header and the sign-off netlist."""
    return (f"{title}\n"
            f".include {Path(header).resolve()}\n"
            f".include {Path(setup.netlist).resolve()}\n"
            f"{spice.OPTIONS}\n\n"
            f"{body.strip()}\n\n"
            ".control\n"
            "set wr_singlescale\n"
            "set wr_vecnames\n"
            f"{control.strip()}\n"
            ".endc\n"
            ".end\n")


def label(value):
    """A voltage as it may stand in a file name, such as 0v70."""
    return f"{value:.2f}".replace("-", "m").replace(".", "v")


# ----------------------------------------------------------------------------
# Coil
# ----------------------------------------------------------------------------
@functools.lru_cache(maxsize=4)
def coil_network(path, stamp):
    return read_subcircuit(path)


def coil_admittance(frequency, temperature):
    """Differential admittance of the coil cell at a temperature in C."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    if not COIL.is_file():
        raise ModelError(f"no coil cell {COIL}")
    network = coil_network(str(COIL), COIL.stat().st_mtime_ns)
    return differential(admittance(network, frequency, temperature))


def track_resistance(temperature, path=TRACKS):
    """Series resistance of the tankp and tankn tracks together, Ohm, from
    the squares that the drawing gives each resistor of the tracks cell."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no tracks cell {path}")
    squares = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0][:1] not in ("r", "R"):
            continue
        try:
            values = dict(word.split("=", 1) for word in words[4:])
            squares.append(float(values["l"]) / float(values["w"]))
        except (KeyError, ValueError):
            raise ModelError(f"unreadable track resistor: {line}") from None
    if len(squares) != 2:
        raise ModelError(f"{path} has {len(squares)} track resistors, not 2")
    return sum(squares) * M5_SHEET * (1 + M5_TC1 * (temperature - 30.0))


def tank_coil_admittance(frequency, temperature):
    """Differential admittance that the drawn IP's tank pins see: the coil
    in series with both tracks."""
    coil = coil_admittance(frequency, temperature)
    return 1 / (1 / coil + track_resistance(temperature))


# ----------------------------------------------------------------------------
# Tail block
# ----------------------------------------------------------------------------
@dataclass
class TailBias:
    voltage: np.ndarray
    current: np.ndarray
    vbh: float
    vbn: float

    def current_at(self, voltage):
        if not self.voltage[0] <= voltage <= self.voltage[-1]:
            raise ModelError(f"tail voltage {voltage:.3f} V lies outside the tail table")
        return float(np.interp(voltage, self.voltage, self.current))


TAIL_CACHE = {}


def tail_block(setup, header=None):
    """Tail current against the tail node's voltage, and the bias lines, with
    en high and the detector, buffer and bank on vbh and vbn."""
    header = header or setup.header
    key = (str(header), str(setup.netlist), setup.vdd, str(setup.folder))
    if key in TAIL_CACHE:
        return TAIL_CACHE[key]

    body = f"""
vsupply vdd    0 {setup.vdd}
{IREF}
ven     en_s   0 {setup.vdd}
ren     en_s   en 1k
vtail   tail   0 1
vtank   tank   0 0.6
vvt     vtune  0 0.7
rcode   code   0 1k
xtail   vdd 0 iref en 0 vdd vdd 0 0 cbias tail vbh vbn sullcvco_tail
xbank   tank tank code code code code vtune vbh 0  sullcvco_bank
xdet    tank tank det ref vbh vbn vdd 0            sullcvco_detector
xbuf    tank tank en 0 clk vbn vdd 0               sullcvco_buffer
cclk    clk    0 20f
"""
    control = f"""
dc vtail 0.4 {setup.vdd - 0.02:.3f} 0.01
let itail = i(vtail)
let vbh_line = v(vbh)
let vbn_line = v(vbn)
wrdata tail_block.txt itail vbh_line vbn_line
"""
    spice.run(deck("sullcvco model: tail block", setup, header, body, control),
              "tail_block", setup.folder)
    table = read_table(setup.folder / "tail_block.txt", ["itail", "vbh_line", "vbn_line"])
    if np.any(table["itail"] < 0.5e-3):
        low = table["scale"][table["itail"] < 0.5e-3][0]
        if low < setup.vdd - 0.4:
            raise ModelError(f"the tail delivers under 0.5 mA from {low:.2f} V")
    result = TailBias(voltage=table["scale"], current=table["itail"],
                      vbh=float(np.median(table["vbh_line"])),
                      vbn=float(np.median(table["vbn_line"])))
    TAIL_CACHE[key] = result
    return result


# ----------------------------------------------------------------------------
# Bank
# ----------------------------------------------------------------------------
def code_levels(code, supply):
    if not 0 <= code <= 15 or int(code) != code:
        raise ModelError(f"code {code} is not 0 to 15")
    return [supply * ((int(code) >> bit) & 1) for bit in range(4)]


def bank_body(setup, vbh, choke=False):
    lines = [f"vvbh    vbh    0 {vbh}", "vvt     vtune  0 0.7"]
    for bit in range(4):
        lines.append(f"vcode{bit}  code{bit}_s 0 0")
        lines.append(f"rcode{bit}  code{bit}_s code{bit} 1k")
    lines += ["vcm     cm     0 0.55",
              "vp      tankp  cm dc 0 ac 0.5",
              "vn      tankn  cm dc 0 ac 0.5 180",
              "xbank   tankp tankn code0 code1 code2 code3 vtune vbh 0 sullcvco_bank"]
    if choke:
        # The chokes hold both varactor gates at vg and are open at the
        # tank's frequency, so the .ac sees the gates at a forced voltage.
        lines += ["lgp     xbank.gatep gforce 1", "lgn     xbank.gaten gforce 1",
                  "vg      gforce 0 0"]
    return "\n".join(lines)


def set_bank(code, vtune, supply):
    lines = [f"alter vcode{bit} dc = {level}"
             for bit, level in enumerate(code_levels(code, supply))]
    return "\n".join(lines + [f"alter vvt dc = {vtune}"])


def sweep_command(frequency):
    """ac command and the frequencies that it yields."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    if frequency.ndim != 1 or np.any(frequency <= 0) or not np.all(np.isfinite(frequency)):
        raise ModelError("frequencies must be positive numbers")
    low, high = float(frequency.min()), float(frequency.max())
    if low == high:
        return f"ac lin 1 {low:.9g} {high:.9g}", np.array([low])
    points = max(len(frequency), 101)
    return f"ac lin {points} {low:.9g} {high:.9g}", np.linspace(low, high, points)


def bank_tables(setup, pairs, frequency, header=None, name="bank_ac"):
    """Differential admittance of the bank for each (code, vtune) in pairs,
    at the bias of the running VCO, on the frequencies of sweep_command."""
    header = header or setup.header
    tail = tail_block(setup, header)
    command, grid = sweep_command(frequency)
    control = []
    for index, (code, vtune) in enumerate(pairs):
        control += [set_bank(code, vtune, setup.vdd), command,
                    "let ydiff = (i(vn) - i(vp))/2",
                    "let yre = real(ydiff)",
                    "let yim = imag(ydiff)",
                    f"wrdata {name}_{index}.txt yre yim",
                    "destroy all"]
    text = deck("sullcvco model: bank admittance", setup, header,
                bank_body(setup, tail.vbh), "\n".join(control))
    spice.run(text, name, setup.folder)
    tables = {}
    for index, pair in enumerate(pairs):
        table = read_table(setup.folder / f"{name}_{index}.txt", ["yre", "yim"])
        if len(table["scale"]) != len(grid) or not np.allclose(table["scale"], grid, rtol=1e-6):
            raise ModelError(f"{name}_{index}.txt: not the frequencies asked for")
        tables[pair] = table["yre"] + 1j * table["yim"]
    return grid, tables


class ComplexSpline:
    """Cubic spline through complex samples, refusing to extrapolate."""

    def __init__(self, grid, values):
        self.low, self.high = grid[0], grid[-1]
        self.real = CubicSpline(grid, np.real(values))
        self.imag = CubicSpline(grid, np.imag(values))

    def __call__(self, frequency):
        if np.any(frequency < self.low * (1 - 1e-9)) or np.any(frequency > self.high * (1 + 1e-9)):
            raise ModelError(f"{np.min(frequency) / 1e9:.3f} to {np.max(frequency) / 1e9:.3f} GHz "
                             "leaves the swept frequencies")
        return self.real(frequency) + 1j * self.imag(frequency)


def resample(grid, values, frequency):
    if len(grid) == 1:
        return values
    return ComplexSpline(grid, values)(frequency)


def bank_admittance(setup, code, vtune, frequency, header=None):
    """Differential admittance of the bank at a code and vtune, with vbh
    from the tail block and the code lines at the supply."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    name = f"bank_c{int(code):02d}_vt{label(vtune)}"
    grid, tables = bank_tables(setup, [(code, vtune)], frequency, header, name)
    return resample(grid, tables[(code, vtune)], frequency)


# ----------------------------------------------------------------------------
# Swing averages
# ----------------------------------------------------------------------------
def phases(count=PHASES):
    """Midpoints of count equal steps over half a cycle."""
    return (np.arange(count) + 0.5) * np.pi / count


def cycle_capacitance(values, theta):
    """Capacitance that a nonlinear capacitor shows to the fundamental, from
    its incremental capacitance at the phases theta of v = A cos(theta)."""
    # The fundamental of the charge over the amplitude is what sets the
    # frequency. By parts it is C(v) weighted by sin^2 over the cycle, so the
    # turning points, where the voltage dwells but moves little charge,
    # count least and the zero crossings most.
    return 2 * np.mean(np.asarray(values) * np.sin(theta) ** 2)


def swing_average(voltage, capacitance, amplitude, count=64):
    """cycle_capacitance of a tabled C-V at the swing v = amplitude cos(theta)."""
    voltage = np.asarray(voltage, dtype=float)
    theta = phases(count)
    swing = amplitude * np.cos(theta)
    if swing.min() < voltage[0] or swing.max() > voltage[-1]:
        raise ModelError(f"a swing of {amplitude:.3f} V leaves the C-V table")
    return cycle_capacitance(np.interp(swing, voltage, capacitance), theta)


def gate_average(gate, capacitance, coupling, amplitude, count=64):
    """cycle_capacitance of an AC-coupled varactor as the tank sees it.

    gate is the gate voltage of each row, capacitance the tank's incremental
    capacitance there, coupling the share of a tank step that reaches the
    gate, and amplitude the peak swing of the tank side. The gate's bias
    resistor carries no DC, so the gate's mean over the cycle stays where
    it rests (0 V), and the tank side is tied to the gate by the charge
    on the coupling MIM."""
    gate = np.asarray(gate, dtype=float)
    coupling = np.asarray(coupling, dtype=float)
    if np.any(coupling <= 0):
        raise ModelError("the gate coupling is not positive")
    if not gate[0] < 0 < gate[-1]:
        raise ModelError("the gate table does not span its rest voltage")
    steps = np.diff(gate) * (1 / coupling[1:] + 1 / coupling[:-1]) / 2
    tank = np.concatenate(([0.0], np.cumsum(steps)))
    tank -= np.interp(0.0, gate, tank)
    theta = phases(count)
    swing = amplitude * np.cos(theta)

    def gate_at(offset):
        side = swing - offset
        if side.min() < tank[0] or side.max() > tank[-1]:
            raise ModelError(f"a swing of {amplitude:.3f} V drives the gate off its table")
        return np.interp(side, tank, gate)

    low, high = amplitude - tank[-1], -amplitude - tank[0]
    if low >= high:
        raise ModelError(f"a swing of {amplitude:.3f} V drives the gate off its table")
    offset = brentq(lambda shift: np.mean(gate_at(shift)), low, high, xtol=1e-9)
    return cycle_capacitance(np.interp(gate_at(offset), gate, capacitance), theta)


# ----------------------------------------------------------------------------
# Varactor
# ----------------------------------------------------------------------------
@dataclass
class GateSweep:
    vtune: float
    gate: np.ndarray
    capacitance: np.ndarray
    coupling: np.ndarray

    @property
    def rest(self):
        return float(np.interp(0.0, self.gate, self.capacitance))

    def shift(self, amplitude):
        """Large-signal less small-signal capacitance, differential."""
        return gate_average(self.gate, self.capacitance, self.coupling, amplitude / 2) - self.rest


def varactor_sweeps(setup, vtunes, header=None):
    """Bank .ac at 2.4 GHz with both varactor gates forced over GATE."""
    header = header or setup.header
    tail = tail_block(setup, header)
    control = ["let omega = 2*pi*%g" % CAPACITANCE_FREQUENCY]
    index = 0
    for vtune in vtunes:
        control.append(set_bank(0, vtune, setup.vdd))
        for gate in GATE:
            control += [f"alter vg dc = {gate}",
                        f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}",
                        "let cdiff = imag((i(vn) - i(vp))/2)/const.omega",
                        "let share = real(v(xbank.gatep)/v(tankp))",
                        f'echo "gate_ac {index} $&cdiff $&share"',
                        "destroy all"]
            index += 1
    text = deck("sullcvco model: varactor against its gate voltage", setup, header,
                bank_body(setup, tail.vbh, choke=True), "\n".join(control))
    log = spice.run(text, "varactor", setup.folder)
    values = read_points(log, "gate_ac", 2)
    if len(values) != len(vtunes) * len(GATE):
        raise ModelError(f"varactor: {len(values)} points, expected {len(vtunes) * len(GATE)}")
    sweeps = {}
    for number, vtune in enumerate(vtunes):
        rows = values[number * len(GATE):(number + 1) * len(GATE)]
        if np.any(rows[:, 1] < 0.3) or np.any(rows[:, 1] > 1.0):
            raise ModelError(f"varactor at vtune {vtune} V: the gate coupling lies outside "
                             "0.3 to 1, so the chokes do not reach the gates")
        sweeps[vtune] = GateSweep(vtune, GATE.copy(), rows[:, 0], rows[:, 1])
    return sweeps


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------
@dataclass
class CoreSwing:
    amplitude: np.ndarray
    v_cm: np.ndarray
    v_tail: np.ndarray
    i_tail: np.ndarray
    capacitance: np.ndarray
    fundamental: np.ndarray
    harmonics: np.ndarray

    def at(self, name, amplitude, column=None):
        values = getattr(self, name)
        if column is not None:
            values = values[:, column]
        if not self.amplitude[0] <= amplitude <= self.amplitude[-1]:
            raise ModelError(f"amplitude {amplitude:.3f} V lies outside the core's table "
                             f"({self.amplitude[0]:g} to {self.amplitude[-1]:g} V)")
        return float(CubicSpline(self.amplitude, values)(amplitude))

    def headroom(self, rp):
        """Largest amplitude at which the core's fundamental current still
        holds the tank's loss, or inf above the table."""
        margin = -self.fundamental * rp - self.amplitude
        if margin[-1] >= 0:
            return np.inf
        above = np.nonzero(margin >= 0)[0]
        if len(above) == 0:
            raise ModelError(f"the core cannot hold a tank of {rp:.0f} Ohm at any amplitude")
        spline = CubicSpline(self.amplitude, margin)
        low = self.amplitude[above[-1]]
        return brentq(spline, low, self.amplitude[above[-1] + 1], xtol=1e-6)


def core_grid(setup, header, reference):
    """DC currents of the core over a grid of both tank nodes, with the tail
    held at reference: from the tail into the core, and from the core into
    vss."""
    step = CORE_NODE[1] - CORE_NODE[0]
    body = f"""
vtail   tail   0 {reference}
vp      tankp  0 0
vn      tankn  0 0
vss     vssn   0 0
xcore   tankp tankn tail vssn sullcvco_core
"""
    control = f"""
dc vp {CORE_NODE[0]} {CORE_NODE[-1]} {step:.6g} vn {CORE_NODE[0]} {CORE_NODE[-1]} {step:.6g}
let ptail = -i(vtail)
let nvss = i(vss)
wrdata core_grid.txt ptail nvss
"""
    spice.run(deck("sullcvco model: core DC currents", setup, header, body, control),
              "core_grid", setup.folder)
    table = read_table(setup.folder / "core_grid.txt", ["ptail", "nvss"])
    count = len(CORE_NODE)
    if len(table["scale"]) != count * count or not np.allclose(
            table["scale"].reshape(count, count)[0], CORE_NODE, atol=1e-6):
        raise ModelError("core_grid.txt: not the grid asked for")
    # rows of the file run over vp within each vn
    pmos = table["ptail"].reshape(count, count).T
    nmos = table["nvss"].reshape(count, count).T
    return (RegularGridInterpolator((CORE_NODE - reference, CORE_NODE - reference), pmos),
            RegularGridInterpolator((CORE_NODE, CORE_NODE), nmos))


def core_bias(pmos, nmos, tail, amplitude, theta):
    """Tank common mode and tail voltage at which the pairs' mean currents
    over the swing both equal the tail current."""
    half = amplitude / 2 * np.cos(theta)
    low_cm = CORE_NODE[0] + amplitude / 2 + 1e-6
    high_cm = CORE_NODE[-1] - amplitude / 2 - 1e-6

    def common_mode(current):
        def excess(v_cm):
            return nmos(np.stack([v_cm + half, v_cm - half], axis=-1)).mean() - current
        return brentq(excess, low_cm, high_cm, xtol=1e-7)

    # The tail current falls as the core pulls the tail node toward vdd, so
    # the PMOS pair's demand less the tail's supply rises through one root.
    def shortfall(v_tail):
        current = tail.current_at(v_tail)
        v_cm = common_mode(current)
        pmos_current = pmos(np.stack([v_cm + half - v_tail, v_cm - half - v_tail], axis=-1))
        return pmos_current.mean() - current

    # Scan first, because near its ends the tail voltage puts the pairs
    # outside the DC table.
    scan = []
    for v_tail in tail.voltage:
        try:
            scan.append((v_tail, shortfall(v_tail)))
        except ValueError:
            continue
    for (low, below), (high, above) in zip(scan[:-1], scan[1:]):
        if below < 0 <= above and high - low < 0.02:
            v_tail = brentq(shortfall, low, high, xtol=1e-7)
            current = tail.current_at(v_tail)
            return common_mode(current), v_tail, current
    raise ModelError(f"no core bias carries the tail current at {amplitude:.2f} V")


def core_swing(setup, header=None):
    """The core's bias, large-signal capacitance and fundamental current at
    each amplitude of AMPLITUDE, from its DC table and .ac along the swing."""
    header = header or setup.header
    tail = tail_block(setup, header)
    reference = round(setup.vdd - 0.5, 3)
    pmos, nmos = core_grid(setup, header, reference)
    theta = phases()

    biases = []
    for amplitude in AMPLITUDE:
        try:
            biases.append(core_bias(pmos, nmos, tail, amplitude, theta))
        except ModelError:
            break
    if len(biases) < 8:
        raise ModelError(f"the core's bias holds at {len(biases)} of {len(AMPLITUDE)} amplitudes")
    amplitudes = AMPLITUDE[:len(biases)]

    body = """
vtail   tail     0 1
vcm     cm       0 0.6
vdiff   diff     0 0
ehalfp  tankp_dc cm diff 0 0.5
ehalfn  tankn_dc cm diff 0 -0.5
vp      tankp    tankp_dc dc 0 ac 0.5
vn      tankn    tankn_dc dc 0 ac 0.5 180
xcore   tankp tankn tail 0 sullcvco_core
"""
    control = ["let omega = 2*pi*%g" % CAPACITANCE_FREQUENCY]
    index = 0
    for amplitude, (v_cm, v_tail, _) in zip(amplitudes, biases):
        for phase in theta:
            control += [f"alter vtail dc = {v_tail:.6f}",
                        f"alter vcm dc = {v_cm:.6f}",
                        f"alter vdiff dc = {amplitude * np.cos(phase):.6f}",
                        "op",
                        "let idiff = (i(vn) - i(vp))/2",
                        f'echo "core_dc {index} $&idiff"',
                        "destroy all",
                        f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}",
                        "let cdiff = imag((i(vn) - i(vp))/2)/const.omega",
                        f'echo "core_ac {index} $&cdiff"',
                        "destroy all"]
            index += 1
    log = spice.run(deck("sullcvco model: core along the swing", setup, header, body,
                         "\n".join(control)), "core_swing", setup.folder)
    currents = read_points(log, "core_dc", 1)[:, 0].reshape(len(amplitudes), len(theta))
    capacitances = read_points(log, "core_ac", 1)[:, 0].reshape(len(amplitudes), len(theta))
    return CoreSwing(
        amplitude=amplitudes,
        v_cm=np.array([bias[0] for bias in biases]),
        v_tail=np.array([bias[1] for bias in biases]),
        i_tail=np.array([bias[2] for bias in biases]),
        capacitance=np.array([cycle_capacitance(row, theta) for row in capacitances]),
        fundamental=np.array([2 * np.mean(row * np.cos(theta)) for row in currents]),
        harmonics=np.array([[2 * np.mean(row * np.cos(order * theta)) for order in ORDERS]
                            for row in currents]))


# ----------------------------------------------------------------------------
# Detector and buffer inputs
# ----------------------------------------------------------------------------
def load_admittance(setup, header=None):
    """Differential admittance of the detector and buffer inputs at their
    bias, over FREQUENCY."""
    header = header or setup.header
    tail = tail_block(setup, header)
    body = f"""
vsupply vdd    0 {setup.vdd}
ven     en     0 {setup.vdd}
vvbh    vbh    0 {tail.vbh}
vvbn    vbn    0 {tail.vbn}
vcm     cm     0 0.6
vp      tankp  cm dc 0 ac 0.5
vn      tankn  cm dc 0 ac 0.5 180
xdet    tankp tankn det ref vbh vbn vdd 0  sullcvco_detector
xbuf    tankp tankn en 0 clk vbn vdd 0     sullcvco_buffer
cclk    clk    0 20f
"""
    command, grid = sweep_command(FREQUENCY)
    control = f"""
{command}
let ydiff = (i(vn) - i(vp))/2
let yre = real(ydiff)
let yim = imag(ydiff)
wrdata loads_ac.txt yre yim
"""
    spice.run(deck("sullcvco model: detector and buffer inputs", setup, header, body, control),
              "loads_ac", setup.folder)
    table = read_table(setup.folder / "loads_ac.txt", ["yre", "yim"])
    if len(table["scale"]) != len(grid):
        raise ModelError("loads_ac.txt: not the frequencies asked for")
    return resample(grid, table["yre"] + 1j * table["yim"], FREQUENCY)


# ----------------------------------------------------------------------------
# Frequency and amplitude
# ----------------------------------------------------------------------------
def solve_frequency(susceptance, low, high, points=64):
    """Lowest frequency between low and high at which susceptance(f), the
    tank's Im Yd, rises through zero."""
    grid = np.linspace(low, high, points)
    values = np.array([susceptance(f) for f in grid])
    if not np.all(np.isfinite(values)):
        raise ModelError("the tank's susceptance is not finite")
    rising = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    if len(rising) == 0:
        raise ModelError(f"the tank does not resonate between {low / 1e9:g} and {high / 1e9:g} GHz")
    first = rising[0]
    return brentq(susceptance, grid[first], grid[first + 1], xtol=1.0, rtol=1e-12)


def worst_error(model, transistor):
    """Largest |model - transistor| / transistor in percent."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.shape != transistor.shape or model.size == 0:
        raise ModelError("model and transistor figures do not pair up")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise ModelError("a frequency is not a number")
    if np.any(transistor <= 0) or np.any(model <= 0):
        raise ModelError("a frequency is not positive")
    return float(np.max(np.abs(model - transistor) / transistor) * 100)


def harmonic_susceptance(currents, shunts, orders, amplitude):
    """Susceptance that harmonic currents of a memoryless nonlinearity add
    at the fundamental (Groszkowski's balance).

    Such a nonlinearity takes no reactive power summed over its harmonics
    each weighted by its order, so the fundamental must make up what the
    tank stores at the harmonics: sum n |I_n / Y_n|^2 Im(Y_n) / V_1^2."""
    total = 0.0
    for current, shunt, order in zip(currents, shunts, orders):
        total += order * abs(current / shunt) ** 2 * shunt.imag
    return total / amplitude ** 2


@dataclass
class Oscillation:
    code: int
    vtune: float
    frequency: float
    amplitude: float
    amplitude_switching: float
    amplitude_headroom: float
    c_bank: float
    c_varactor: float
    c_core: float
    c_loads: float
    c_harmonic: float
    rp: float
    i_tail: float
    v_tail: float
    v_cm: float

    @property
    def c_tank(self):
        return self.c_bank + self.c_varactor + self.c_core + self.c_loads + self.c_harmonic


class Tank:
    """Block tables of one corner, and the oscillation that they give."""

    def __init__(self, setup, pairs, header=None):
        self.setup = setup
        self.header = header or setup.header
        self.pairs = list(dict.fromkeys((int(code), float(vtune)) for code, vtune in pairs))
        vtunes = sorted({vtune for _, vtune in self.pairs})
        self.tail = tail_block(setup, self.header)
        grid, bank = bank_tables(setup, self.pairs + [(0, vtune) for vtune in vtunes],
                                 FREQUENCY, self.header)
        self.bank = {key: ComplexSpline(grid, values) for key, values in bank.items()}
        self.varactor = varactor_sweeps(setup, vtunes, self.header)
        self.core = core_swing(setup, self.header)
        self.loads = ComplexSpline(FREQUENCY, load_admittance(setup, self.header))
        self.check_gate_tables()

    def check_gate_tables(self):
        """The forced-gate sweep must meet the plain bank .ac at the gates'
        rest voltage, or the chokes did not reach the gates."""
        omega = 2 * np.pi * CAPACITANCE_FREQUENCY
        for vtune, sweep in self.varactor.items():
            plain = self.bank_at(0, vtune, CAPACITANCE_FREQUENCY).imag / omega
            if abs(sweep.rest - plain) > 1e-3 * plain:
                raise ModelError(f"varactor at vtune {vtune} V: {sweep.rest * 1e15:.2f} fF "
                                 f"at rest against {plain * 1e15:.2f} fF from the bank .ac")

    def bank_at(self, code, vtune, frequency):
        key = (int(code), float(vtune))
        if key not in self.bank:
            raise ModelError(f"no bank table at code {code}, vtune {vtune} V")
        return self.bank[key](frequency)

    def loads_at(self, frequency):
        return self.loads(frequency)

    def harmonic_susceptance(self, frequency, amplitude, capacitance):
        """harmonic_susceptance of the core's currents at an amplitude, with
        the bank, loads and core taken above the fundamental as their
        capacitance there, beside the coil's full admittance."""
        currents = [self.core.at("harmonics", amplitude, column) for column in range(len(ORDERS))]
        shunts = [tank_coil_admittance(order * frequency, self.setup.temperature)[0]
                  + 2j * np.pi * order * frequency * capacitance for order in ORDERS]
        return harmonic_susceptance(currents, shunts, ORDERS, amplitude)

    def oscillation(self, code, vtune):
        """Frequency and amplitude at a code and vtune."""
        temperature = self.setup.temperature
        sweep = self.varactor[float(vtune)]
        amplitude = 1.0
        frequency = 2.4e9
        c_harmonic = 0.0
        for _ in range(100):
            c_varactor = sweep.shift(amplitude)
            c_core = self.core.at("capacitance", amplitude)
            c_large = c_varactor + c_core + c_harmonic

            def susceptance(f):
                shunt = tank_coil_admittance(f, temperature)[0] + self.bank_at(code, vtune, f) \
                    + self.loads_at(f)
                return shunt.imag + 2 * np.pi * f * c_large

            last = frequency
            frequency = solve_frequency(susceptance, FREQUENCY[0], FREQUENCY[-1])
            omega = 2 * np.pi * frequency
            shunt = self.bank_at(code, vtune, frequency) + self.loads_at(frequency)
            total = tank_coil_admittance(frequency, temperature)[0] + shunt
            rp = 1 / total.real
            i_tail = self.core.at("i_tail", amplitude)
            switching = 4 / np.pi * i_tail * rp
            headroom = self.core.headroom(rp)
            # The core's own fundamental current from its DC tables already
            # carries the tail current and the headroom, so its balance with
            # the tank's loss sets the amplitude. (4/pi) I_tail Rp, the
            # fully switched bound, reads up to 18 % low at ss_hot and is
            # kept only where the balance lies above the table.
            target = headroom if np.isfinite(headroom) else switching
            c_harmonic = self.harmonic_susceptance(
                frequency, amplitude, shunt.imag / omega + c_varactor + c_core) / omega
            if abs(target - amplitude) < 1e-5 and abs(frequency - last) < 1e3:
                break
            amplitude = 0.5 * (amplitude + target)
        else:
            raise ModelError(f"code {code}, vtune {vtune} V: the amplitude does not settle")

        return Oscillation(
            code=int(code), vtune=float(vtune), frequency=frequency, amplitude=amplitude,
            amplitude_switching=switching, amplitude_headroom=headroom,
            c_bank=self.bank_at(code, vtune, frequency).imag / omega,
            c_varactor=c_varactor, c_core=c_core,
            c_loads=self.loads_at(frequency).imag / omega, c_harmonic=c_harmonic,
            rp=rp, i_tail=i_tail,
            v_tail=self.core.at("v_tail", amplitude), v_cm=self.core.at("v_cm", amplitude))
