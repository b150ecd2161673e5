# ----------------------------------------------------------------------------
# tables.py  -  datasheet tables from a sign-off run
# ----------------------------------------------------------------------------
"""Prints the tables of the datasheet's sections 4.1 to 4.10 and 8 from
the spec folder of a sign-off run and the counter's results file, and that
of section 7 from the spec folder of make crossings.

    build/venv/bin/python doc/tables.py build/signoff/sullcvco/spec build/counter \
        --crossings build/crossings/spec
"""

import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))

from benches.counter.results import read_results  # noqa: E402
from plots import printed, printed_all, printed_log  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
TRANSISTORS = "transistors, every block extracted"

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
    ("model_frequency",     "max", None,  1.5,   "at most 1.5 %",       "{:.3f} %",      "model against the transistors, blocks joined by ideal wires"),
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
# Rows that the sign-off judges on the blocks joined by ideal wires and that
# fail on the drawn IP's extraction in a run outside it (datasheet section 4.7)
DRAWN_IP_FAILS = {
    "model_frequency": "fails on the drawn IP's extraction at code 0, ff_cold (section 4.7)",
}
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
    if name in DRAWN_IP_FAILS:
        return f"{word} on the blocks joined by ideal wires; {DRAWN_IP_FAILS[name]}"
    return f"{word} (stretch)" if name in STRETCH else word


def read_values(spec_folder):
    path = spec_folder / "values.csv"
    if not path.is_file():
        raise SystemExit(f"error: {path} not found")
    values = {}
    for row in csv.DictReader(path.open()):
        values.setdefault(row["row"], []).append(row)
    return values


def judged(values, name, rule, low, high):
    """The worst value of a row, where it lies and whether it is met."""
    found = worst(values.get(name, []), rule, low, high, name)
    value = float(found["value"])
    return value, found["where"], status(name, value, low, high)


def spec_table(spec_folder):
    values = read_values(spec_folder)
    rows = []
    for name, rule, low, high, limit, form, source in ROWS:
        value, where, verdict = judged(values, name, rule, low, high)
        where = "one run" if name in ONE_RUN else where
        if name == "function":
            where = "every corner, codes 8 and 0"
        rows.append((name, limit, form.format(value), where, source, verdict))
    return table(("row", "limit", "worst", "where", "from", "status"), rows)


# ----------------------------------------------------------------------------
# Own rows
# ----------------------------------------------------------------------------
# name, which value is worst, least, greatest, limit as written, format, what it is
OWN_ROWS = [
    ("startup_margin",     "min", 2,     None,  "at least 2",       "{:.2f}",       "core's negative conductance over the tank's loss at the balance point, code 15, vtune 1.2 V"),
    ("startup_loaded",     "max", None,  10,    "at most 10 %",     "{:.3f} %",     "tank's loss doubled: amplitude at 200 ns against settled"),
    ("amplitude_steady",   "max", None,  2,     "at most 2 %",      "{:.2f} %",     "spread of the cycle peaks, core current at 0.4, 0.55, 1 and 1.3 of nominal"),
    ("supply_step",        "max", None,  20,    "at most 20 MHz/V", "{:.1f} MHz/V", "largest 1 ns mean frequency deviation after 100 mV steps with 200 ps edges, per volt"),
    ("tail_headroom",      "min", 50,    None,  "at least 50 mV",   "{:.1f} mV",    "tail Vsd over Vdsat in the oscillation at 1.62 V"),
    ("tuning_drift",       "max", None,  0.5,   "at most 0.5 MHz",  "{:.2f} MHz",   "first against last ten cycles of each counting window"),
    ("bands_drift",        "max", None,  0.5,   "at most 0.5 MHz",  "{:.2f} MHz",   "the same in the bands bench"),
    ("pushing_drift",      "max", None,  0.5,   "at most 0.5 MHz",  "{:.2f} MHz",   "the same in the pushing bench"),
    ("top_drift",          "max", None,  0.5,   "at most 0.5 MHz",  "{:.2f} MHz",   "the same in the top bench"),
    ("bank_unit_q",        "min", 25,    None,  "at least 25",      "{:.1f}",       "Q of the admittance that the eight MSB units add at 2.4 GHz"),
    ("tail_settling",      "max", None,  2,     "at most 2 %",      "{:.2f} %",     "tail current at 200 ns against settled"),
    ("startup_mismatch",   "min", 0.6,   None,  "at least 0.6 V",   "{:.3f} V",     "startup row, 10 mismatch samples at tt"),
    ("bank_step_order",    "min", 0,     None,  "at least 0 fF",    "{:.1f} fF",    "least capacitance step between codes, 10 samples"),
    ("bank_step_overlap",  "min", 0,     None,  "at least 0 fF",    "{:.1f} fF",    "varactor range at code 8 less the largest step, 10 samples"),
    ("bias_ramp",          "max", None,  1,     "at most 1 %",      "{:.2f} %",     "mirror currents after a 1 us supply ramp against the DC solution"),
    ("bias_tail",          "far", 1.4,   1.8,   "1.4 to 1.8 mA",    "{:.3f} mA",    "tail current after the ramp"),
    ("bias_standby",       "min", 0,     None,  "at least 0 Ohm",   "{:.0f} Ohm",   "net tank resistance with en low, code 0"),
    ("bias_enable",        "min", 0.6,   None,  "at least 0.6 V",   "{:.3f} V",     "amplitude 100 to 120 ns after enable from the ramped state"),
    ("detector_rise",      "min", 1,     None,  "at least 1 mV",    "{:.1f} mV",    "least rise of det minus ref at ana, 0.5 to 1.2 V"),
    ("detector_span_low",  "max", None,  0.5,   "at most 0.5 V",    "{:.3f} V",     "lowest amplitude at which the detector row is judged"),
    ("detector_span_high", "min", 1.2,   None,  "at least 1.2 V",   "{:.3f} V",     "highest amplitude at which the detector row is judged"),
    ("detector_ana",       "max", None,  3,     "at most 3 %",      "{:.2f} %",     "det minus ref at ana against the same at the detector's outputs"),
    ("divider_top_range",  "far", 15.99, 16.01, "15.99 to 16.01",   "{:.4f}",       "f0 over tclk at 3.1 GHz, 0.5 V peak at the buffer's input"),
]


def own_table(spec_folder):
    values = read_values(spec_folder)
    rows = []
    for name, rule, low, high, limit, form, about in OWN_ROWS:
        value, where, verdict = judged(values, name, rule, low, high)
        rows.append((name, about, limit, form.format(value), where, verdict))
    return table(("row", "figure", "limit", "worst", "where", "status"), rows)


# ----------------------------------------------------------------------------
# Figures at each corner
# ----------------------------------------------------------------------------
def runs_of(spec_folder, bench):
    """The figures of a bench's run at each corner, from its deck or command
    and from its post-processing step where it has one."""
    runs = {}
    for corner in CORNERS:
        folder = spec_folder / bench / corner
        values = {}
        for name in ("run.log", "command.log", "post.log"):
            if (folder / name).is_file():
                values.update(printed_log(folder / name))
        if not values:
            raise SystemExit(f"error: {folder} holds no figure")
        runs[corner] = values
    return runs


def corner_row(label, bench, unit, runs, text):
    return [label, bench, unit] + [text(runs[c]) for c in CORNERS]


def corner_table(spec_folder):
    tuning = runs_of(spec_folder, "tuning")
    startup = runs_of(spec_folder, "startup")
    pushing = runs_of(spec_folder, "pushing")
    top = runs_of(spec_folder, "top")
    bank = runs_of(spec_folder, "bank")
    margin = runs_of(spec_folder, "startup_margin")
    steady = runs_of(spec_folder, "amplitude_steady")
    row = corner_row
    rows = [
        row("f at code 15, vtune 1.2 V", "tuning", "GHz", tuning, lambda r: f"{r['f_low_ghz']:.3f}"),
        row("f at code 0, vtune 0.2 V", "tuning", "GHz", tuning, lambda r: f"{r['f_high_ghz']:.3f}"),
        row("fine-tuning gain at vtune 0.2 V", "tuning", "MHz/V", tuning, lambda r: f"{r['kvco_0v2_mhz_per_v']:.1f}"),
        row("fine-tuning gain at vtune 0.7 V", "tuning", "MHz/V", tuning, lambda r: f"{r['kvco_0v7_mhz_per_v']:.1f}"),
        row("fine-tuning gain at vtune 1.2 V", "tuning", "MHz/V", tuning, lambda r: f"{r['kvco_1v2_mhz_per_v']:.1f}"),
        row("start-up margin, code 15, vtune 1.2 V", "startup_margin", "", margin, lambda r: f"{r['margin']:.2f}"),
        row("loaded amplitude at 200 ns and settled", "startup_margin", "V", margin,
            lambda r: f"{r['loaded_amp_200ns_v']:.3f}, {r['loaded_amp_settled_v']:.3f}"),
        row("amplitude 200 ns after en, code 15, vtune 1.2 V", "startup", "V", startup, lambda r: f"{r['amp_200ns_v']:.3f}"),
        row("time to 0.6 V after en", "startup", "ns", startup, lambda r: f"{r['t_0v6_ns']:.1f}"),
        row("tail current at 200 ns", "startup", "mA", startup, lambda r: f"{r['tail_ma']:.3f}"),
        row("f at 1.62, 1.80, 1.98 V, code 8", "pushing", "GHz", pushing,
            lambda r: f"{r['f_1v62_ghz']:.4f}, {r['f_1v80_ghz']:.4f}, {r['f_1v98_ghz']:.4f}"),
        row("pushing, steepest segment", "pushing", "MHz/V", pushing, lambda r: f"{r['mhz_per_v']:.1f}"),
        row("tail Vsd over Vdsat at 1.62 V", "pushing", "mV", pushing, lambda r: f"{r['tail_margin_mv']:.0f}"),
        row("f0, code 8, vtune 0.7 V", "top", "GHz", top, lambda r: f"{r['f0_ghz']:.4f}"),
        row("f0, code 0, vtune 0.2 V", "top", "GHz", top, lambda r: f"{r['f0_high_ghz']:.4f}"),
        row("amplitude, code 8", "top", "V", top, lambda r: f"{r['amp_v']:.3f}"),
        row("supply current, test mode on", "top", "mA", top, lambda r: f"{r['idd_test_ma']:.2f}"),
        row("det, ref, code 8", "top", "V", top, lambda r: f"{r['det_v']:.3f}, {r['ref_v']:.3f}"),
        row("peak spread at 0.4, 0.55, 1 and 1.3 of the current", "amplitude_steady", "%", steady,
            lambda r: ", ".join(f"{r[f'spread_{k}_pct']:.2f}" for k in ("040", "055", "100", "130"))),
        row("core current reached at 0.4 and 1.3", "amplitude_steady", "x nominal", steady,
            lambda r: f"{r['share_040']:.3f}, {r['share_130']:.3f}"),
        row("bank capacitance, code 0 and code 15, vtune 0.7 V", "bank", "fF", bank,
            lambda r: f"{r['cdiff_c00_ff']:.1f}, {r['cdiff_c15_ff']:.1f}"),
        row("step margin against the varactor at code 8", "bank", "fF", bank, lambda r: f"{r['step_margin_ff']:.1f}"),
    ]
    return table(("figure", "bench", "unit") + CORNERS, rows)


def power_table(spec_folder):
    top = runs_of(spec_folder, "top")
    down = runs_of(spec_folder, "power_down")
    row = corner_row
    rows = [
        row("supply current, enabled, test mode on", "top", "mA", top, lambda r: f"{r['idd_test_ma']:.2f}"),
        row("supply current, en low", "power_down", "mA", down, lambda r: f"{r['idd_standby_ma']:.2f}"),
        row("supply current, pd high", "power_down", "uA", down, lambda r: f"{r['idd_pd_ua']:.3f}"),
        row("current out of vtune at 1.2 V, pd high", "power_down", "uA", down,
            lambda r: f"{r['vtune_pd_ua']:.3f}"),
        row("casc valid ahead of the tail", "power_down", "ns", down, lambda r: f"{r['casc_lead_ns']:.0f}"),
        row("tail within 2 % after pd falls", "power_down", "us", down, lambda r: f"{r['restart_us']:.2f}"),
        row("highest tail current in the restart", "power_down", "%", down, lambda r: f"{r['restart_peak_pct']:.1f}"),
        row("amplitude 200 ns after en, after the restart", "power_down", "V", down,
            lambda r: f"{r['amp_restart_v']:.3f}"),
    ]
    return table(("figure", "bench", "unit") + CORNERS, rows)


def ana_table(spec_folder):
    runs = runs_of(spec_folder, "detector_levels")
    rows = []
    point = 1
    while f"amp_{point}_v" in runs["tt"]:
        rows.append([f"{runs['tt'][f'amp_{point}_v']:.2f} V"]
                    + [f"{runs[c][f'ana_delta_{point}_mv']:.1f} mV" for c in CORNERS])
        point += 1
    return table(("differential peak amplitude",) + CORNERS, rows)


def step_table(spec_folder):
    steps = runs_of(spec_folder, "supply_step")
    pushing = runs_of(spec_folder, "pushing")
    rows = [
        ["largest 1 ns deviation per volt", "MHz/V"] + [f"{steps[c]['mhz_per_v']:.1f}" for c in CORNERS],
        ["mean of the stepped levels per volt", "MHz/V"] + [f"{steps[c]['levels_mhz_per_v']:.1f}" for c in CORNERS],
        ["static pushing, steepest segment", "MHz/V"] + [f"{pushing[c]['mhz_per_v']:.1f}" for c in CORNERS],
    ]
    return table(("figure", "unit") + CORNERS, rows)


def bias_table(spec_folder):
    runs = runs_of(spec_folder, "bias_startup")
    rows = [
        ["largest mirror error after the ramp", "%"] + [f"{runs[c]['bias_error_pct']:.2f}" for c in CORNERS],
        ["tail current after the ramp", "mA"] + [f"{runs[c]['tail_ramp_ma']:.3f}" for c in CORNERS],
        ["vbh, vbn", "V"] + [f"{runs[c]['vbh_v']:.3f}, {runs[c]['vbn_v']:.3f}" for c in CORNERS],
        ["net tank resistance with en low, code 0", "Ohm"] + [f"{runs[c]['standby_rp_ohm']:.0f}" for c in CORNERS],
        ["amplitude 100 to 120 ns after en, code 0", "V"] + [f"{runs[c]['amp_after_en_v']:.3f}" for c in CORNERS],
    ]
    return table(("figure", "unit") + CORNERS, rows)


def bands_table(spec_folder):
    run = printed(spec_folder / "bands" / "tt")
    edges = []
    for code in range(16):
        top = run.get(f"f_hi_c{code:02d}_ghz")
        bottom = run.get(f"f_lo_c{code:02d}_ghz")
        if top is None or bottom is None:
            raise SystemExit(f"error: bands tt printed no edges for code {code}")
        edges.append((code, f"{top:.4f}", f"{bottom:.4f}"))
    rows = [edges[k] + edges[k + 8] for k in range(8)]
    return table(("code", "top (GHz)", "bottom (GHz)") * 2, rows)


# ----------------------------------------------------------------------------
# Simulation time
# ----------------------------------------------------------------------------
# Each run's time is from its folder: the command file is written as the run
# starts and its log last as it ends. With three runs at once on 8 cores
# this wall time is close to the run's CPU time. The allotments are about
# 12 % above each bench's time in the clean-clone run of commit 636e02e here,
# on a host about twice as slow as that of the run of commit 0797635. With
# 1,330 s for the builds, the unit tests, the kit rules check with its two
# faults, the main command and the blocks' own runs they take 11,840 of CI's
# 12,000 CPU seconds.
ALLOTMENT = {
    "amplitude_steady": 500, "bands": 430, "bank": 30, "bias_startup": 380,
    "clock_path": 450, "counter": 80, "detector": 1000,
    "detector_levels": 430, "flow": 520, "model": 850, "phase_noise": 130,
    "power_down": 510, "power_order": 490, "pushing": 250, "startup": 750,
    "startup_margin": 260, "supply_step": 500, "top": 1370, "tuning": 970,
    "fault bank_msb_four_units": 40, "fault counter_order": 90,
    "fault detector_replica_width": 480,
}


def run_seconds(folder):
    for name in ("run.log", "command.log"):
        log, start = folder / name, folder / f"{name}.cmd"
        if log.is_file() and start.is_file():
            return log.stat().st_mtime - start.stat().st_mtime
    return None


def timed_runs(folders):
    seconds = [run_seconds(run) for run in sorted(folders) if run.is_dir()]
    return [value for value in seconds if value is not None]


def time_table(spec_folder):
    # a bench's runs lie in spec/BENCH/RUN, a fault's in faults/FAULT/run/spec/BENCH/RUN
    timed = [(bench.name, timed_runs(bench.iterdir()))
             for bench in sorted(spec_folder.iterdir()) if bench.is_dir()]
    timed = [(name, seconds) for name, seconds in timed if seconds]
    for fault in sorted((spec_folder.parent / "faults").iterdir()):
        if fault.is_dir():
            seconds = timed_runs((fault / "run" / "spec").glob("*/*"))
            if not seconds:
                raise SystemExit(f"error: fault {fault.name} has no timed run")
            timed.append((f"fault {fault.name}", seconds))
    rows = [(name, len(seconds), f"{min(seconds):.0f} to {max(seconds):.0f}",
             f"{sum(seconds):.0f}", ALLOTMENT.get(name, ""))
            for name, seconds in timed]
    total = sum(sum(seconds) for _, seconds in timed)
    rows.append(("all simulations", "", "", f"{total:.0f}", f"{sum(ALLOTMENT.values())}"))
    return table(("bench", "runs", "seconds a run", "seconds in all", "allotment"), rows)


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
CROSSINGS = ("xc_ss_cold", "xc_ff_hot", "xc_ss_cold_low_rc", "xc_ss_hot_low_rc",
             "xc_ff_cold_high_rc", "xc_ff_hot_low_rc")


def crossing_values(folder, name):
    """Every value that a run printed under a name, from its deck and its
    post-processing step; none where the run printed none."""
    return [value for log in ("run.log", "post.log") if (folder / log).is_file()
            for value in printed_all(folder / log).get(name, [])]


def crossings_table(crossings_folder):
    # figure, unit, benches, printed name, format, how several values combine
    entries = [
        ("f at code 15, vtune 1.2 V", "GHz", ("tuning",), "f_low_ghz", "{:.3f}", min),
        ("f at code 0, vtune 0.2 V", "GHz", ("tuning",), "f_high_ghz", "{:.3f}", max),
        ("largest drift in a counting window", "MHz", ("tuning", "pushing"), "drift_mhz", "{:.2f}", max),
        ("amplitude 200 ns after en", "V", ("startup",), "amp_200ns_v", "{:.3f}", min),
        ("tail current error at 200 ns", "%", ("startup",), "tail_error_pct", "{:.2f}", max),
        ("static pushing", "MHz/V", ("pushing",), "mhz_per_v", "{:.1f}", max),
        ("tail Vsd over Vdsat at 1.62 V", "mV", ("pushing",), "tail_margin_mv", "{:.0f}", min),
        ("supply step", "MHz/V", ("supply_step",), "mhz_per_v", "{:.1f}", max),
        ("bank step margin at code 8", "fF", ("bank",), "step_margin_ff", "{:.1f}", min),
        ("Q of the eight MSB units", "", ("bank",), "q_unit_on", "{:.1f}", min),
        ("least rise of det minus ref at ana", "mV", ("detector_levels",), "ana_step_min_mv", "{:.1f}", min),
        ("f0 over tclk at 2.9 GHz", "", ("clock_path",), "ratio_2g9", "{:.2f}", max),
        ("f0 over tclk at 3.1 GHz", "", ("clock_path",), "ratio_3g1", "{:.2f}", max),
        ("largest mirror error after the ramp", "%", ("bias_startup",), "bias_error_pct", "{:.2f}", max),
        ("net tank resistance with en low", "Ohm", ("bias_startup",), "standby_rp_ohm", "{:.0f}", min),
        ("amplitude after en from the ramp", "V", ("bias_startup",), "amp_after_en_v", "{:.3f}", min),
    ]
    rows = []
    for label, unit, benches, name, form, combine in entries:
        cells = []
        for crossing in CROSSINGS:
            values = [value for bench in benches
                      for value in crossing_values(crossings_folder / bench / crossing, name)]
            cells.append(form.format(combine(values)) if values else "no value")
        rows.append([label, unit] + cells)
    return table(("figure", "unit") + CROSSINGS, rows)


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
    parser.add_argument("--crossings", type=Path,
                        help="spec folder of make crossings, for the table of section 7")
    args = parser.parse_args()
    for title, text in (
            ("4.1 rows", spec_table(args.spec)),
            ("4.2 own rows", own_table(args.spec)),
            ("4.3 corners", corner_table(args.spec)),
            ("4.3 ana", ana_table(args.spec)),
            ("4.11 power-down", power_table(args.spec)),
            ("4.4 supply steps", step_table(args.spec)),
            ("4.5 bias", bias_table(args.spec)),
            ("4.6 bands", bands_table(args.spec)),
            ("4.7 model", model_table(args.spec)),
            ("4.8 detector", detector_table(args.spec)),
            ("4.8 detector parameters", detector_parameters(args.spec)),
            ("4.9 phase noise", noise_table(args.spec)),
            ("4.10 counter", counter_table(args.counter)),
            ("4.10 flow", flow_table(args.spec)),
            ("8 simulation time", time_table(args.spec))):
        print(f"## {title}\n\n{text}\n")
    if args.crossings:
        print(f"## 7 crossings\n\n{crossings_table(args.crossings)}\n")


if __name__ == "__main__":
    main()
