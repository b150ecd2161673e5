# ----------------------------------------------------------------------------
# tables.py  -  datasheet tables from a sign-off run
# ----------------------------------------------------------------------------
"""Prints the tables of the datasheet's sections 4.1 and 4.7 to 4.10 from
the spec folder of a sign-off run and the counter's results file.

    build/venv/bin/python doc/tables.py build/signoff/sullcvco/spec build/counter
"""

import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))

from benches.counter.results import read_results  # noqa: E402
from plots import printed  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
TRANSISTORS = "transistors, core, bank and tail extracted"

# ----------------------------------------------------------------------------
# Rows of the specification
# ----------------------------------------------------------------------------
# name, which value is worst, least, greatest, limit as written, format, source
ROWS = [
    ("range_low",           "max", None,  2.28,  "at most 2.28 GHz",    "{:.3f} GHz",    TRANSISTORS),
    ("range_high",          "min", 2.52,  None,  "at least 2.52 GHz",   "{:.3f} GHz",    TRANSISTORS),
    ("band_overlap",        "min", 0,     None,  "at least 0 MHz",      "{:.1f} MHz",    TRANSISTORS),
    ("startup",             "min", 0.6,   None,  "at least 0.6 V",      "{:.3f} V",      TRANSISTORS),
    ("pushing",             "max", None,  40,    "at most 40 MHz/V",    "{:.1f} MHz/V",  TRANSISTORS),
    ("pushing_stretch",     "max", None,  15,    "at most 15 MHz/V",    "{:.1f} MHz/V",  TRANSISTORS),
    ("supply_current",      "max", None,  6,     "at most 6 mA",        "{:.2f} mA",     TRANSISTORS),
    ("centre_typical",      "far", 2.364, 2.436, "2.364 to 2.436 GHz",  "{:.4f} GHz",    TRANSISTORS),
    ("function",            "far", 15.99, 16.01, "15.99 to 16.01",      "{:.4f}",        TRANSISTORS),
    ("function_mismatch",   "far", 15.99, 16.01, "15.99 to 16.01",      "{:.4f}",        TRANSISTORS),
    ("model_frequency",     "max", None,  1.5,   "at most 1.5 %",       "{:.3f} %",      "model against the transistors"),
    ("detector",            "max", None,  15,    "at most 15 %",        "{:.2f} %",      "model against the transistors"),
    ("detector_mismatch",   "max", None,  15,    "at most 15 %",        "{:.2f} %",      "model against the transistors"),
    ("phase_noise",         "max", None,  -110,  "at most -110 dBc/Hz", "{:.1f} dBc/Hz", "model, an estimate"),
    ("phase_noise_stretch", "max", None,  -116,  "at most -116 dBc/Hz", "{:.1f} dBc/Hz", "model, an estimate"),
    ("counter_bench",       "max", None,  0,     "at most 0 failures",  "{:.0f}",        "RTL in Icarus against the model"),
    ("flow_violations",     "max", None,  0,     "at most 0",           "{:.0f}",        "routed block, sky130hd"),
    ("flow_setup_slow",     "min", 0,     None,  "at least 0 ns",       "{:.4f} ns",     "routed block, slow Liberty"),
    ("flow_hold_slow",      "min", 0,     None,  "at least 0 ns",       "{:.4f} ns",     "routed block, slow Liberty"),
    ("flow_setup_fast",     "min", 0,     None,  "at least 0 ns",       "{:.4f} ns",     "routed block, fast Liberty"),
    ("flow_hold_fast",      "min", 0,     None,  "at least 0 ns",       "{:.4f} ns",     "routed block, fast Liberty"),
]
STRETCH = ("pushing_stretch", "phase_noise_stretch")
ONE_RUN = ("counter_bench", "flow_violations", "flow_setup_slow", "flow_hold_slow",
           "flow_setup_fast", "flow_hold_fast")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def worst(values, rule, low, high, name):
    if not values:
        raise SystemExit(f"error: values.csv has no value of row {name}")
    if rule == "max":
        return max(values, key=lambda row: float(row["value"]))
    if rule == "min":
        return min(values, key=lambda row: float(row["value"]))
    middle = (low + high) / 2
    return max(values, key=lambda row: abs(float(row["value"]) - middle))


def status(name, value, low, high):
    met = (low is None or value >= low) and (high is None or value <= high)
    word = "met" if met else "missed"
    return f"{word} (stretch)" if name in STRETCH else word


def spec_table(spec_folder):
    path = spec_folder / "values.csv"
    if not path.is_file():
        raise SystemExit(f"error: {path} not found")
    values = {}
    for row in csv.DictReader(path.open()):
        values.setdefault(row["row"], []).append(row)
    rows = []
    for name, rule, low, high, limit, form, source in ROWS:
        found = worst(values.get(name, []), rule, low, high, name)
        value = float(found["value"])
        where = "one run" if name in ONE_RUN else found["where"]
        if name == "function":
            where = "every corner, codes 8 and 0"
        rows.append((name, limit, form.format(value), where, source,
                     status(name, value, low, high)))
    return table(("row", "limit", "worst", "where", "from", "status"), rows)


# ----------------------------------------------------------------------------
# Model, detector and phase noise
# ----------------------------------------------------------------------------
def model_table(spec_folder):
    runs = {corner: printed(spec_folder / "model" / corner) for corner in CORNERS}
    rows = []
    for code in ("00", "08", "15"):
        rows.append([f"f at code {int(code)}, model / transistors (GHz)"] + [
            f"{runs[c][f'f_model_c{code}_ghz']:.4f} / {runs[c][f'f_transistor_c{code}_ghz']:.4f}"
            for c in CORNERS])
    rows.append(["largest frequency error (%)"]
                + [f"{runs[c]['freq_error_max_pct']:.3f}" for c in CORNERS])
    for code in ("00", "08", "15"):
        rows.append([f"amplitude at code {int(code)}, model / transistors (V)"] + [
            f"{runs[c][f'amp_model_c{code}_v']:.3f} / {runs[c][f'amp_transistor_c{code}_v']:.3f}"
            for c in CORNERS])
    rows.append(["C_tank at codes 0, 8 and 15 (fF)"] + [
        ", ".join(f"{runs[c][f'ctank_c{code}_ff']:.1f}" for code in ("00", "08", "15"))
        for c in CORNERS])
    rows.append(["Rp at code 8 (Ohm)"] + [f"{runs[c]['rp_c08_ohm']:.0f}" for c in CORNERS])
    return table(("figure",) + CORNERS, rows)


def detector_table(spec_folder):
    rows = []
    for corner in CORNERS:
        run = printed(spec_folder / "detector" / corner)
        point = 1
        while f"amp_{point}_v" in run:
            load = run.get(f"tank_shunt_{point}_ohm")
            rows.append((
                corner, f"{run[f'core_share_{point}']:.3f}",
                f"{load:.0f} Ohm" if load else "none",
                f"{run[f'amp_{point}_v']:.3f}", f"{run[f'spread_{point}_pct']:.2f}",
                f"{run[f'delta_{point}_mv']:.1f}", f"{run[f'model_amp_{point}_v']:.3f}",
                f"{run[f'error_{point}_pct']:.2f}", f"{run[f'drift_{point}_mv']:.2f}"))
            point += 1
        if point == 1:
            raise SystemExit(f"error: detector {corner} printed no point")
    return table(("corner", "core current (x nominal)", "load across the tank", "amplitude (V)",
                  "peak spread (%)", "det - ref (mV)", "model amplitude (V)", "error (%)",
                  "drift over 5 ns (mV)"), rows)


def detector_parameters(spec_folder):
    names = ("model_coupling", "model_gate_bias_v", "model_ref_v", "model_sink_ua",
             "model_delta_1v_mv")
    runs = sorted(folder for folder in (spec_folder / "detector").iterdir() if folder.is_dir())
    rows = []
    for folder in runs:
        run = printed(folder)
        rows.append([folder.name.replace("_", " ")] + [f"{run[name]:g}" for name in names]
                    + [f"{run['error_max_pct']:.2f}"])
    return table(("run", "coupling", "gate bias (V)", "ref (V)", "sink (uA)",
                  "det - ref at 1 V (mV)", "largest error (%)"), rows)


def noise_table(spec_folder):
    run = printed(spec_folder / "phase_noise" / "tt")
    rows = [
        ("estimate at 1 MHz, Leeson and tail terms", f"{run['l_1mhz_dbc']:.1f} dBc/Hz"),
        ("Leeson's term", f"{run['l_thermal_dbc']:.1f} dBc/Hz"),
        ("tail term", f"{run['l_tail_dbc']:.1f} dBc/Hz"),
        ("estimate with the coil's Q alone", f"{run['l_coil_q_dbc']:.1f} dBc/Hz"),
        ("noise factor F", f"{run['noise_factor']:.2f}"),
        ("flicker corner fc", f"{run['flicker_corner_khz']:.0f} kHz"),
        ("tank Q, coil with bank (coil alone)", f"{run['q_tank']:.2f} ({run['q_coil']:.2f})"),
        ("Rp", f"{run['rp_ohm']:.0f} Ohm"),
        ("amplitude and Ps", f"{run['amp_v']:.3f} V, {run['ps_mw']:.2f} mW"),
        ("f0", f"{run['f0_ghz']:.4f} GHz"),
        ("current-to-frequency gain", f"{run['gain_mhz_per_ma']:.1f} MHz/mA"),
        ("tail current noise at 1 MHz", f"{run['tail_noise_pa_rthz']:.1f} pA/rtHz"),
        ("filter resistor's noise against 4kTR", f"{run['resistor_noise_ratio']:.2f}"),
    ]
    return table(("term", "value"), rows)


# ----------------------------------------------------------------------------
# Band check
# ----------------------------------------------------------------------------
def counter_table(counter_folder):
    outcomes = read_results(counter_folder / "results.xml")
    rows = [(name, "passed" if passed else "failed") for name, passed in outcomes.items()]
    return table(("test", "result"), rows)


def flow_table(spec_folder):
    run = printed(spec_folder / "flow" / "tt")
    rows = [
        ("detailed-route violations", f"{run['violations']:.0f}"),
        ("setup slack, slow", f"{run['setup_slack_slow_ns']:.4f} ns"),
        ("hold slack, slow", f"{run['hold_slack_slow_ns']:.4f} ns"),
        ("setup slack, fast", f"{run['setup_slack_fast_ns']:.4f} ns"),
        ("hold slack, fast", f"{run['hold_slack_fast_ns']:.4f} ns"),
    ]
    return table(("figure", "value"), rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", type=Path, help="spec folder of a sign-off run")
    parser.add_argument("counter", type=Path, help="run folder of make counter")
    args = parser.parse_args()
    for title, text in (
            ("4.1 rows", spec_table(args.spec)),
            ("4.7 model", model_table(args.spec)),
            ("4.8 detector", detector_table(args.spec)),
            ("4.8 detector parameters", detector_parameters(args.spec)),
            ("4.9 phase noise", noise_table(args.spec)),
            ("4.10 counter", counter_table(args.counter)),
            ("4.10 flow", flow_table(args.spec))):
        print(f"## {title}\n\n{text}\n")


if __name__ == "__main__":
    main()
