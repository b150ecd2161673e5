# ----------------------------------------------------------------------------
# plots.py  -  datasheet plots of the coil and the top bench
# ----------------------------------------------------------------------------
"""Writes doc/coil_q.png from the coil network, doc/top_tt.png from the
top bench's deck of a sign-off run, rerun in a scratch folder,
doc/supply_step.png from the supply_step waveforms of the same run, and
doc/bands.png, doc/detector.png and doc/phase_noise.png from the figures
that the bands, model, detector and phase_noise benches printed in it.

    build/venv/bin/python doc/plots.py build/signoff/sullcvco/spec
"""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from coil import admittance, differential, quality, spiral  # noqa: E402
from measure import read_columns, rising_crossings, window_frequency  # noqa: E402
from measure.supply_step import edges, settled_frequency  # noqa: E402

TEMPERATURES = (-20.0, 27.0, 105.0)
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
WAVES = "v(xdut.tankp)-v(xdut.tankn) v(tclk) i(vsupply)"


# ----------------------------------------------------------------------------
# Coil Q against frequency
# ----------------------------------------------------------------------------
def coil_plot(output):
    frequency = np.linspace(0.2e9, 5.0e9, 500)
    subcircuit = spiral()
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for temperature in TEMPERATURES:
        q = quality(differential(admittance(subcircuit, frequency, temperature)))
        axis.plot(frequency / 1e9, q, label=f"{temperature:g} C")
    axis.axvline(2.4, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("differential Q = -Im(Yd)/Re(Yd)")
    axis.set_ylim(0, 8)
    axis.grid(alpha=0.3)
    axis.legend(loc="lower center")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Top bench waveforms, first run of the deck
# ----------------------------------------------------------------------------
def top_waves(run_folder):
    """Reruns the sign-off deck up to its first run and returns its waves."""
    deck = run_folder / "run.sp"
    if not deck.is_file():
        raise SystemExit(f"error: {deck} not found; run the top bench first")
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        for item in run_folder.iterdir():
            if item.suffix in (".sp", ".spice"):
                shutil.copy(item, scratch / item.name)
        lines = (scratch / "run.sp").read_text().splitlines()
        try:
            first = next(i for i, line in enumerate(lines) if line.strip() == "run")
        except StopIteration:
            raise SystemExit(f"error: {deck} has no run line") from None
        lines[first + 1:first + 1] = [f"wrdata waves.txt {WAVES}", "quit 0"]
        (scratch / "run.sp").write_text("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=scratch,
                                capture_output=True, text=True)
        data_file = scratch / "waves.txt"
        if result.returncode != 0 or not data_file.is_file():
            raise SystemExit(f"error: ngspice failed on {deck}\n{result.stderr[-2000:]}")
        data = np.loadtxt(data_file)
    if data.ndim != 2 or data.shape[1] != 6:
        raise SystemExit("error: waves.txt does not hold three waves")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def top_plot(run_folder, output):
    time, tank, tclk, supply = top_waves(run_folder)
    figure, axes = plt.subplots(3, 1, figsize=(6, 5), dpi=100, sharex=True)
    axes[0].plot(time * 1e9, tank, linewidth=0.4)
    axes[0].set_ylabel("tankp - tankn (V)")
    axes[1].plot(time * 1e9, tclk, linewidth=0.8)
    axes[1].set_ylabel("tclk (V)")
    axes[2].plot(time * 1e9, -supply * 1e3, linewidth=0.4)
    axes[2].set_ylabel("supply (mA)")
    axes[2].set_xlabel("time (ns)")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


# ----------------------------------------------------------------------------
# 1 ns mean frequency through the supply steps, every corner
# ----------------------------------------------------------------------------
def supply_step_plot(spec_folder, output):
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True,
                                gridspec_kw={"height_ratios": [3, 1]})
    for corner in ("tt", "ss_cold", "ss_hot", "ff_cold"):
        wave = spec_folder / "supply_step" / corner / "supply_step.txt"
        if not wave.is_file():
            raise SystemExit(f"error: {wave} not found; run the supply_step bench first")
        columns = read_columns(wave, ["vd", "v(vdd)"])
        crossings = rising_crossings(columns["time"], columns["vd"])
        first = edges(columns["time"], columns["v(vdd)"])[0][0]
        centres = np.arange(first - 20e-9, crossings[-1] - 0.5e-9, 20e-12)
        frequency = window_frequency(crossings, centres, 1e-9)
        settled = settled_frequency(crossings, first)
        axes[0].plot(centres * 1e9, (frequency - settled) / 1e6, linewidth=0.8, label=corner)
        axes[1].plot(columns["time"] * 1e9, columns["v(vdd)"], linewidth=0.8)
    axes[0].set_ylabel("1 ns mean f - settled (MHz)")
    axes[0].legend(loc="upper left", ncol=4, fontsize=8)
    axes[1].set_ylabel("vdd (V)")
    axes[1].set_xlabel("time (ns)")
    axes[1].set_xlim(70, 170)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Figures that a bench printed
# ----------------------------------------------------------------------------
def printed_all(log):
    """Every 'name = number' line of one log, as {name: [values in order]}."""
    values = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$", log.read_text(), re.MULTILINE):
        try:
            values.setdefault(match.group(1), []).append(float(match.group(2)))
        except ValueError:
            continue
    return values


def printed_log(log):
    """The 'name = number' lines of one log, the last value of each name."""
    return {name: found[-1] for name, found in printed_all(log).items()}


def printed(folder):
    """The 'name = number' lines of a run's log, deck or command."""
    for name in ("run.log", "command.log"):
        log = folder / name
        if log.is_file():
            break
    else:
        raise SystemExit(f"error: no run.log or command.log in {folder}")
    values = printed_log(log)
    if not values:
        raise SystemExit(f"error: {log} holds no figure")
    return values


def need(values, name, folder):
    if name not in values:
        raise SystemExit(f"error: {folder} printed no {name}")
    return values[name]


def read_record(path):
    if not path.is_file():
        raise SystemExit(f"error: {path} not found; run make model_records")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    header = lines[0].split(",")
    rows = np.array([[float(word) for word in line.split(",")] for line in lines[1:]])
    return {name: rows[:, index] for index, name in enumerate(header)}


# ----------------------------------------------------------------------------
# Frequency against code and vtune at tt
# ----------------------------------------------------------------------------
def bands_plot(spec_folder, records, output):
    folder = spec_folder / "bands" / "tt"
    values = printed(folder)
    codes = np.arange(16)
    top = [need(values, f"f_hi_c{code:02d}_ghz", folder) for code in codes]
    bottom = [need(values, f"f_lo_c{code:02d}_ghz", folder) for code in codes]
    model = read_record(records / "bands_tt.csv")

    figure, axis = plt.subplots(figsize=(6, 3.8), dpi=100)
    for vtune, style in ((0.2, "-"), (0.7, "--"), (1.2, "-")):
        pick = np.isclose(model["vtune_v"], vtune)
        axis.plot(model["code"][pick], model["f_ghz"][pick], style, color="C0",
                  linewidth=1, label=f"model, vtune {vtune:g} V")
    axis.plot(codes, top, "o", color="C1", markersize=4, label="transistors, vtune 0.2 V")
    axis.plot(codes, bottom, "s", color="C2", markersize=4, label="transistors, vtune 1.2 V")
    axis.axhspan(2.28, 2.52, color="grey", alpha=0.12, linewidth=0)
    axis.set_xlabel("code")
    axis.set_ylabel("f0 (GHz)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Detector output and inferred amplitude, every corner
# ----------------------------------------------------------------------------
def detector_plot(spec_folder, output):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    for corner in CORNERS:
        folder = spec_folder / "detector" / corner
        values = printed(folder)
        points = sorted(int(name.split("_")[1]) for name in values
                        if re.fullmatch(r"amp_\d+_v", name))
        if not points:
            raise SystemExit(f"error: {folder} printed no amplitude")
        amplitude = np.array([need(values, f"amp_{n}_v", folder) for n in points])
        delta = np.array([need(values, f"delta_{n}_mv", folder) for n in points])
        model = np.array([need(values, f"model_amp_{n}_v", folder) for n in points])
        axes[0].plot(amplitude, delta, "o-", markersize=4, linewidth=1, label=corner)
        axes[1].plot(amplitude, 100 * (model - amplitude) / amplitude, "o-", markersize=4,
                     linewidth=1, label=corner)
    axes[0].set_xlabel("tank amplitude, transistors (V)")
    axes[0].set_ylabel("det - ref (mV)")
    axes[1].axhspan(-15, 15, color="grey", alpha=0.12, linewidth=0)
    axes[1].set_xlabel("tank amplitude, transistors (V)")
    axes[1].set_ylabel("model amplitude error (%)")
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Phase-noise estimate at tt
# ----------------------------------------------------------------------------
def phase_noise_plot(spec_folder, output):
    """Leeson's thermal term from the printed F, Q, Ps and flicker corner,
    and the tail term drawn as 1/df^2 through its printed 1 MHz value."""
    folder = spec_folder / "phase_noise" / "tt"
    values = printed(folder)
    factor = need(values, "noise_factor", folder)
    q = need(values, "q_tank", folder)
    power = need(values, "ps_mw", folder) * 1e-3
    corner = need(values, "flicker_corner_khz", folder) * 1e3
    carrier = need(values, "f0_ghz", folder) * 1e9
    tail_1mhz = need(values, "l_tail_dbc", folder)
    total_1mhz = need(values, "l_1mhz_dbc", folder)

    offset = np.logspace(4, 7, 200)
    boltzmann_t = 1.380649e-23 * 300.15
    thermal = 10 * np.log10(2 * factor * boltzmann_t / power
                            * (1 + (carrier / (2 * q * offset)) ** 2) * (1 + corner / offset))
    tail = tail_1mhz - 20 * np.log10(offset / 1e6)
    total = 10 * np.log10(10 ** (thermal / 10) + 10 ** (tail / 10))

    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    axis.semilogx(offset, thermal, linewidth=1, label="Leeson, thermal and flicker")
    axis.semilogx(offset, tail, linewidth=1, label="tail term")
    axis.semilogx(offset, total, linewidth=1.5, color="k", label="estimate")
    axis.plot([1e6], [total_1mhz], "o", color="k")
    axis.plot([1e6, 1e6], [-110, -116], "_", color="C3", markersize=12)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L (dBc/Hz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", type=Path,
                        help="spec folder of a sign-off run (build/signoff/sullcvco/spec)")
    args = parser.parse_args()
    coil_plot(ROOT / "doc" / "coil_q.png")
    top_plot(args.spec / "top" / "tt", ROOT / "doc" / "top_tt.png")
    supply_step_plot(args.spec, ROOT / "doc" / "supply_step.png")
    bands_plot(args.spec, ROOT / "doc" / "records", ROOT / "doc" / "bands.png")
    detector_plot(args.spec, ROOT / "doc" / "detector.png")
    phase_noise_plot(args.spec, ROOT / "doc" / "phase_noise.png")


if __name__ == "__main__":
    main()
