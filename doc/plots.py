# ----------------------------------------------------------------------------
# plots.py  -  datasheet plots of the coil and the top bench
# ----------------------------------------------------------------------------
"""Writes doc/coil_q.png from the coil network, doc/top_tt.png from the
top bench's deck of a sign-off run, rerun in a scratch folder, and
doc/supply_step.png from the supply_step waveforms of the same run.

    build/venv/bin/python doc/plots.py build/signoff/sullcvco/spec
"""

import argparse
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


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", type=Path,
                        help="spec folder of a sign-off run (build/signoff/sullcvco/spec)")
    args = parser.parse_args()
    coil_plot(ROOT / "doc" / "coil_q.png")
    top_plot(args.spec / "top" / "tt", ROOT / "doc" / "top_tt.png")
    supply_step_plot(args.spec, ROOT / "doc" / "supply_step.png")


if __name__ == "__main__":
    main()
