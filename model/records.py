# ----------------------------------------------------------------------------
# records.py  -  band and temperature records from the model
# ----------------------------------------------------------------------------
import argparse
import csv
import subprocess
import sys
from datetime import date
from pathlib import Path

import numpy as np

from . import spice
from .tank import ModelError, Tank

CODES = range(16)
VTUNES = (0.2, 0.7, 1.2)
TABLE_VTUNE = 0.7
TABLE_CORNERS = ("tt", "ss_cold", "ff_cold")
TEMPERATURE_CODE = 8
BENCH = "model_bands"
COLUMNS = ("code", "vtune_v", "f_ghz", "amplitude_v", "c_tank_ff", "c_bank_ff",
           "c_varactor_ff", "c_core_ff", "c_loads_ff", "c_harmonic_ff", "rp_ohm")


# ----------------------------------------------------------------------------
# Command bench: every code at every vtune of VTUNES
# ----------------------------------------------------------------------------
def rows_of(tank):
    rows = []
    for code in CODES:
        for vtune in VTUNES:
            result = tank.oscillation(code, vtune)
            rows.append({
                "code": code, "vtune_v": f"{vtune:.2f}",
                "f_ghz": f"{result.frequency / 1e9:.5f}",
                "amplitude_v": f"{result.amplitude:.4f}",
                "c_tank_ff": f"{result.c_tank * 1e15:.2f}",
                "c_bank_ff": f"{result.c_bank * 1e15:.2f}",
                "c_varactor_ff": f"{result.c_varactor * 1e15:.2f}",
                "c_core_ff": f"{result.c_core * 1e15:.2f}",
                "c_loads_ff": f"{result.c_loads * 1e15:.2f}",
                "c_harmonic_ff": f"{result.c_harmonic * 1e15:.2f}",
                "rp_ohm": f"{result.rp:.1f}"})
    return rows


def frequency(rows, code, vtune):
    for row in rows:
        if int(row["code"]) == code and abs(float(row["vtune_v"]) - vtune) < 1e-6:
            return float(row["f_ghz"])
    raise ModelError(f"no row at code {code}, vtune {vtune} V")


def overlap_mhz(rows):
    """Least overlap of neighbouring bands, varactor at both ends."""
    low, high = min(VTUNES), max(VTUNES)
    return min((frequency(rows, code + 1, low) - frequency(rows, code, high)) * 1e3
               for code in CODES[:-1])


def bands():
    try:
        setup = spice.from_environment()
        rows = rows_of(Tank(setup, [(code, vtune) for code in CODES for vtune in VTUNES]))
        write_csv(setup.folder / f"{BENCH}.csv", [], COLUMNS, rows)
        top = frequency(rows, 0, min(VTUNES))
        bottom = frequency(rows, 15, max(VTUNES))
        centre = frequency(rows, TEMPERATURE_CODE, TABLE_VTUNE)
        overlap = overlap_mhz(rows)
    except (spice.SimulationError, ModelError, ValueError) as problem:
        print(f"{BENCH}: {problem}", file=sys.stderr)
        return 1
    print(f"f_top_ghz = {top:.5f}")
    print(f"f_bottom_ghz = {bottom:.5f}")
    print(f"f_c08_ghz = {centre:.5f}")
    print(f"overlap_min_mhz = {overlap:.2f}")
    return 0


# ----------------------------------------------------------------------------
# Records from a finished run
# ----------------------------------------------------------------------------
def write_csv(path, comments, columns, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        for line in comments:
            handle.write(f"# {line}\n")
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="ignore",
                                lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def read_run(run, corner):
    path = Path(run) / "spec" / BENCH / corner / f"{BENCH}.csv"
    if not path.is_file():
        raise ModelError(f"no {BENCH} output at {path}")
    with path.open() as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if len(rows) != len(CODES) * len(VTUNES) or set(rows[0]) != set(COLUMNS):
        raise ModelError(f"{path}: not {len(CODES) * len(VTUNES)} rows of {', '.join(COLUMNS)}")
    for row in rows:
        try:
            values = [float(row[name]) for name in COLUMNS]
        except (TypeError, ValueError):
            raise ModelError(f"{path}: a value is not a number") from None
        if not np.all(np.isfinite(values)):
            raise ModelError(f"{path}: a value is not finite")
    return rows


def corners_of(run, listed):
    if listed:
        return [corner for corner in listed.split(",") if corner]
    folder = Path(run) / "spec" / BENCH
    corners = sorted(path.name for path in folder.glob("*") if path.is_dir())
    if not corners:
        raise ModelError(f"no {BENCH} runs under {folder}")
    return corners


def corner_setting(run, corner):
    """Temperature and supply of a corner, from the header of its run."""
    header = Path(run) / "spec" / BENCH / corner / "header.spice"
    if not header.is_file():
        raise ModelError(f"no header at {header}")
    text = header.read_text()
    try:
        temperature = float(text.split(".temp", 1)[1].split()[0])
        supply = float(text.split(".param vdd=", 1)[1].split()[0])
    except (IndexError, ValueError):
        raise ModelError(f"{header}: no .temp or vdd line") from None
    return temperature, supply


def provenance(target, run):
    """Which target wrote a file, from which run and commit."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 cwd=spice.ROOT, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit, changed = "unknown", ""
    state = f"{commit} with local changes" if changed else commit
    return (f"generated by make {target} from the model (python -m model.records), "
            f"run {run} on commit {state}, {date.today().isoformat()}")


def band_records(run, corners, folder):
    for corner in corners:
        rows = read_run(run, corner)
        temperature, supply = corner_setting(run, corner)
        comments = [provenance("model_records", run),
                    f"corner {corner}, {supply:.2f} V, {temperature:g} C, "
                    "core, bank and tail extracted, every code at vtune 0.2, 0.7 and 1.2 V"]
        write_csv(Path(folder) / f"bands_{corner}.csv", comments, COLUMNS, rows)


def sweep_record(run, corners, path, axis):
    """One row a run at code 8, vtune 0.7 V, sorted by the swept axis,
    temperature or supply."""
    rows = []
    for corner in corners:
        temperature, supply = corner_setting(run, corner)
        found = [row for row in read_run(run, corner)
                 if int(row["code"]) == TEMPERATURE_CODE
                 and abs(float(row["vtune_v"]) - TABLE_VTUNE) < 1e-6]
        rows.append({"temperature_c": f"{temperature:g}", "supply_v": f"{supply:.2f}",
                     **found[0]})
    column = "temperature_c" if axis == "temperature" else "supply_v"
    rows.sort(key=lambda row: float(row[column]))
    comments = [provenance("model_records", run),
                f"typical process, code {TEMPERATURE_CODE}, vtune {TABLE_VTUNE} V, "
                f"block simulations at each {axis}"]
    write_csv(path, comments, ("temperature_c", "supply_v") + COLUMNS[2:], rows)


def band_tables(run, corners, folder):
    for corner in corners:
        rows = [row for row in read_run(run, corner)
                if abs(float(row["vtune_v"]) - TABLE_VTUNE) < 1e-6]
        temperature, supply = corner_setting(run, corner)
        comments = [provenance("band_tables", run),
                    f"model frequency at corner {corner} ({supply:.2f} V, {temperature:g} C), "
                    f"codes 0 to 15, vtune {TABLE_VTUNE} V"]
        table = [{"code": row["code"], "f_ghz": row["f_ghz"]} for row in rows]
        write_csv(Path(folder) / f"bands_{corner}.csv", comments, ("code", "f_ghz"), table)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m model.records")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bands", help="command bench: the model at every code and vtune")
    for name in ("records", "tables"):
        command = commands.add_parser(name)
        command.add_argument("run", help="output folder of signoff sim")
        command.add_argument("--corners", help="corners, with commas (default: every one run)")
        command.add_argument("--output", required=True,
                             help="folder, or file for --temperature and --supply")
        command.add_argument("--temperature", action="store_true",
                             help="one row a run at code 8, vtune 0.7 V, by temperature")
        command.add_argument("--supply", action="store_true",
                             help="one row a run at code 8, vtune 0.7 V, by supply")
    options = parser.parse_args(arguments)
    if options.command == "bands":
        return bands()

    try:
        corners = corners_of(options.run, options.corners)
        if options.command == "tables":
            band_tables(options.run, corners, options.output)
        elif options.temperature or options.supply:
            axis = "temperature" if options.temperature else "supply"
            sweep_record(options.run, corners, options.output, axis)
        else:
            band_records(options.run, corners, options.output)
    except ModelError as problem:
        print(f"records: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
