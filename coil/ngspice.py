# ----------------------------------------------------------------------------
# ngspice.py  -  two-port .ac of a subcircuit in ngspice
# ----------------------------------------------------------------------------
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    """ngspice failed or left output that cannot be read."""


def deck(subcircuit, include, frequency, temperatures):
    """Deck that drives each port in turn with 1 V AC, the other at 0 V,
    and writes both port currents at each temperature."""
    points = len(frequency)
    sweep = f"ac lin {points} {frequency[0]:.12g} {frequency[-1]:.12g}"
    lines = [
        f"{subcircuit.name} two-port admittance",
        f".include {include}",
        "vport1 port1 0 dc 0 ac 1",
        "vport2 port2 0 dc 0 ac 0",
        f"xcoil port1 port2 0 {subcircuit.name}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=15",
    ]
    for temperature in temperatures:
        tag = output_tag(temperature)
        lines += [
            f"option temp={temperature:g}",
            "alter @vport1[acmag] = 1",
            "alter @vport2[acmag] = 0",
            sweep,
            f"wrdata {tag}_port1.txt i(vport1) i(vport2)",
            "alter @vport1[acmag] = 0",
            "alter @vport2[acmag] = 1",
            sweep,
            f"wrdata {tag}_port2.txt i(vport1) i(vport2)",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def output_tag(temperature):
    return f"t{temperature:+g}".replace("+", "p").replace("-", "m")


def read_wrdata(path, columns):
    """Frequency and complex columns from an ngspice wrdata file written with
    wr_singlescale and wr_vecnames: frequency, then real and imaginary
    parts of each vector."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no output file {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise SimulationError(f"{path.name}: no data rows")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path.name}: unreadable number ({error})") from None
    width = 1 + 2 * columns
    if data.ndim != 2 or data.shape[1] != width:
        raise SimulationError(
            f"{path.name}: expected {width} columns (frequency and {columns} complex vectors)")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name}: holds a value that is not finite")
    values = data[:, 1::2] + 1j * data[:, 2::2]
    return data[:, 0], values


def admittance_from_files(port1_file, port2_file, frequency):
    """Y matrix from the two drive cases. The current into a port is the
    negative of the source's branch current, so Y_ij = -i(vport_i) with
    port j driven."""
    y = np.zeros((len(frequency), 2, 2), dtype=complex)
    for column, path in enumerate((port1_file, port2_file)):
        f, currents = read_wrdata(path, 2)
        if len(f) != len(frequency) or not np.allclose(f, frequency, rtol=1e-9, atol=0):
            raise SimulationError(
                f"{Path(path).name}: {len(f)} frequencies that differ from the "
                f"{len(frequency)} requested")
        y[:, :, column] = -currents
    return y


def simulate(netlist, subcircuit, frequency, temperatures, workdir=None):
    """Y matrices {temperature: (points, 2, 2)} from ngspice .ac of the
    subcircuit in netlist, run in a temporary folder unless workdir is given."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on the PATH")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SimulationError(f"{netlist}: no such netlist")

    with tempfile.TemporaryDirectory(prefix="coil_") as scratch:
        folder = Path(workdir) if workdir else Path(scratch)
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(netlist, folder / "coil.spice")
        (folder / "ac.sp").write_text(deck(subcircuit, "coil.spice", frequency, temperatures))

        result = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=folder,
                                capture_output=True, text=True)
        (folder / "ac.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            tail = "\n".join((result.stdout + result.stderr).splitlines()[-10:])
            raise SimulationError(f"ngspice exited with {result.returncode}:\n{tail}")

        matrices = {}
        for temperature in temperatures:
            tag = output_tag(temperature)
            matrices[temperature] = admittance_from_files(
                folder / f"{tag}_port1.txt", folder / f"{tag}_port2.txt", frequency)
        return matrices
