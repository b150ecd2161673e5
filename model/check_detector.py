# ----------------------------------------------------------------------------
# check_detector.py  -  detector map against whole-IP transients
# ----------------------------------------------------------------------------
import resource
import sys

import numpy as np

from measure.steady import (CORE_CURRENT, cycle_peaks, peak_spread, peaks_within,
                            probed_tail, time_mean)
from measure.waveform import MeasureError, read_columns

from . import spice
from .detector import DetectorError, characterise

# ----------------------------------------------------------------------------
# Tank amplitudes
# ----------------------------------------------------------------------------
# Each point is (core current as a share of nominal, resistor across the
# tank in Ohm or None, time held in ns), in the order that the run takes
# them. The bench sets the core current at the tail node, so vbh, vbn and
# the detector's own bias stay at their nominal values. The current alone
# reaches a steady 0.45 V only at ss_hot. At 0.4 of nominal, the lowest
# current that the amplitude_steady row covers, the tank holds about
# 0.65 V at tt and 0.77 V at ff_cold, the core squegs at 0.35 at tt, and
# at ss_cold it squegs at 0.4 and holds 0.78 V at 0.42. Points below those
# amplitudes load the tank at the nominal current instead. The resistor is
# switched in while the core runs, because at ss_cold the loaded tank does
# not start from its operating point.
#
# The order keeps the steps of the tank's common mode small, because the
# detector's AC-coupled gates take some 15 ns to recover from each such
# step, and det settles through its 8 ns output filter besides. Each
# point's time comes from runs that held every point for 80 ns: after it,
# det minus ref lies within about 1 % of the amplitude, through the
# model's slope, of its value at 80 ns, and the amplitude within 0.3 %.
POINTS = {
    "tt":      [(1.0, 310.0, 50), (1.3, None, 35), (0.7, None, 65), (0.5, None, 50)],
    "ss_cold": [(1.3, None, 35), (1.0, 330.0, 50), (1.0, 500.0, 65), (0.6, None, 55)],
    "ss_hot":  [(1.5, None, 45), (0.9, None, 65), (0.6, None, 45), (0.42, None, 65)],
    "ff_cold": [(1.0, 450.0, 45), (1.0, 280.0, 50), (1.3, None, 30), (0.7, None, 50)],
}

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
# The core starts at its nominal current, and its mean over the last
# 10 ns before START is taken as nominal. Each point is read over its last
# READ, and its peaks over the last STEADY must lie within STEADY_LIMIT of
# their mean.
#
# det and ref are read at the detector's outputs, together, with test mode
# off. At ana each switch of tsel takes over 100 ns to settle on the pin's
# 10 pF, and the oscillation lifts vbh by up to 25 mV, which moves both
# outputs alike and cancels only when they are read at the same time. The
# pin's own load on det minus ref is read at both tsel settings by the
# detector_levels bench (ana_load_N_pct).
START = 40e-9
READ = 5e-9
STEADY = 15e-9
STEADY_LIMIT = 2.0
OPEN = 1e12
CODE = 8
VTUNE = 0.7


class CheckError(RuntimeError):
    """A reading that the check cannot use."""


def worst_error(model, transistor):
    """Largest |A_model - A_transistor| / A_transistor over the points, %."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.size == 0 or model.shape != transistor.shape:
        raise CheckError("need one model amplitude for each transistor amplitude")
    if not np.all(np.isfinite(model)) or not np.all(np.isfinite(transistor)):
        raise CheckError("an amplitude is not a number")
    if np.any(transistor <= 0):
        raise CheckError("a transistor amplitude is not positive")
    return float(np.max(np.abs(model - transistor) / transistor) * 100)


def point_ends(points):
    """End time of the nominal start and of each point."""
    held = [dwell * 1e-9 for _, _, dwell in points]
    if min(held) <= STEADY:
        raise CheckError(f"a point is held for less than {STEADY * 1e9:g} ns")
    return [round(float(end), 15) for end in START + np.concatenate(([0.0], np.cumsum(held)))]


# ----------------------------------------------------------------------------
# Whole-IP deck
# ----------------------------------------------------------------------------
def run_deck(ip, points):
    ends = point_ends(points)
    shunted = any(shunt for _, shunt, _ in points)
    load = f"rshunt xdut.tankp xdut.tankn {OPEN:g}" if shunted else ""

    # One 20 uA, 200 ps pulse across the tank starts the oscillation from
    # the balanced operating point. A noise source left running would force
    # a time step at each of its samples and double the run.
    harness = spice.harness(
        {"vsup": "{vdd}", "code": CODE, "vt": VTUNE, "ten": "-1n", "tmode": 0,
         "tselect": 0, "iscale": 1},
        replace={"ikick": "ikick  xdut.tankp xdut.tankn pulse(0 20u 0.1n 50p 50p 200p 1)"})

    # A resistor can be altered but not added while the run is paused, so
    # it stands at 1 TOhm wherever a point has none.
    stops = "\n".join(f"stop when time = {end:g}" for end in ends[:-1])
    steps = []
    for share, shunt, _ in points:
        steps.append(f"let drawn = {1 - share:g} * inom")
        steps.append("alter ibench dc = $&drawn")
        if shunted:
            steps.append(f"alter rshunt = {shunt or OPEN:g}")
        steps.append("resume")
    steps = "\n".join(steps)

    return f"""sullcvco detector levels at the detector outputs, code {CODE}
.include {ip}
{spice.OPTIONS}
* At tt its amplitudes and det minus ref lay within 0.05 % and 0.1 mV of
* the trapezoidal rule at 5 ps, where gear at 10 ps read the amplitudes 0.3
* to 0.45 % low, in 55 against 102 CPU seconds.
{spice.AMPLITUDE_OPTIONS}

{harness}
ibench xdut.xmacro.tail 0 dc 0
{load}

.control
set num_threads=1
save v(xdut.tankp) v(xdut.tankn) v(xdut.xmacro.det) v(xdut.xmacro.ref) {CORE_CURRENT}
{stops}
* levels and amplitudes only, so a 20 ps step (see the options above),
* and each cycle's peak is the vertex through its three highest samples:
* at tt, with reltol 1e-3, against 10 ps, reltol 1e-4 and the highest
* sample, the amplitudes moved by at most 0.26 %, det minus ref by at most
* 0.35 mV and the largest error from 2.316 to 2.312 %
tran 20p {ends[-1]:g} 0 20p
let inom = -1
meas tran inom avg {CORE_CURRENT} from={START - 10e-9:g} to={START:g}
if inom <= 0
  echo "error: no nominal core current"
  quit 1
end
echo "inom = $&inom"
{steps}
let vd = v(xdut.tankp) - v(xdut.tankn)
let det_out = v(xdut.xmacro.det)
let ref_out = v(xdut.xmacro.ref)
let icore = {CORE_CURRENT}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata levels.txt vd det_out ref_out icore
.endc
.end
"""


# ----------------------------------------------------------------------------
# Readings of each point
# ----------------------------------------------------------------------------
def readings(columns, nominal, end):
    """Amplitude, peak spread, det minus ref and its drift over the window
    before, and core share, at the end of one point."""
    time, difference = columns["time"], columns["vd"]
    output = columns["det_out"] - columns["ref_out"]
    times, peaks = cycle_peaks(time, difference)
    delta = time_mean(time, output, end - READ, end)
    return {
        "amplitude": float(peaks_within(times, peaks, end - READ, end).mean()),
        "spread": peak_spread(peaks_within(times, peaks, end - STEADY, end)),
        "delta": delta,
        "drift": delta - time_mean(time, output, end - 2 * READ, end - READ),
        "share": time_mean(time, columns["icore"], end - READ, end) / nominal,
    }


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------
def main():
    try:
        setup = spice.from_environment()
        if setup.corner not in POINTS:
            raise CheckError(f"no amplitude points for corner {setup.corner}")
        points = POINTS[setup.corner]

        # model from the nominal detector, never from this sample's
        model = characterise(setup, setup.folder / "blocks")
        print(f"model_coupling = {model.coupling:.5f}")
        print(f"model_gate_bias_v = {float(model.gate_bias(1.0)):.5f}")
        print(f"model_ref_v = {model.source(0.0):.5f}")
        print(f"model_sink_ua = {float(model.sink(model.source(0.0), 1.0)) * 1e6:.4f}")
        print(f"model_delta_1v_mv = {model.difference(1.0) * 1e3:.3f}")

        # whole IP, one run through every point
        ip = setup.folder / "whole_ip_probed.spice"
        ip.write_text(f".include {setup.header}\n.include {setup.netlist}\n"
                      f"{probed_tail(spice.upper_levels())}")
        log = spice.run(run_deck(ip, points), "levels", setup.folder)
        nominal = spice.printed(log, ["inom"])["inom"]
        columns = read_columns(setup.folder / "levels.txt", ["vd", "det_out", "ref_out", "icore"])
        print(f"i_nominal_ma = {nominal * 1e3:.4f}")

        transistor, inferred, unsteady = [], [], []
        for number, ((_, shunt, _), end) in enumerate(zip(points, point_ends(points)[1:]), 1):
            found = readings(columns, nominal, end)
            estimate = model.amplitude(found["delta"])
            transistor.append(found["amplitude"])
            inferred.append(estimate)
            if found["spread"] > STEADY_LIMIT:
                unsteady.append(number)

            print(f"core_share_{number} = {found['share']:.4f}")
            if shunt:
                print(f"tank_shunt_{number}_ohm = {shunt:g}")
            print(f"amp_{number}_v = {found['amplitude']:.5f}")
            print(f"spread_{number}_pct = {found['spread']:.3f}")
            print(f"delta_{number}_mv = {found['delta'] * 1e3:.3f}")
            print(f"drift_{number}_mv = {found['drift'] * 1e3:.3f}")
            print(f"model_amp_{number}_v = {estimate:.5f}")
            print(f"error_{number}_pct = {abs(estimate - found['amplitude']) / found['amplitude'] * 100:.3f}")

        print(f"amp_low_v = {min(transistor):.5f}")
        print(f"amp_high_v = {max(transistor):.5f}")
        print(f"error_max_pct = {worst_error(inferred, transistor):.3f}")

        # a point that squegs has no amplitude to compare
        if unsteady:
            raise CheckError(f"point {', '.join(map(str, unsteady))} is not a steady oscillation "
                             f"(peaks spread over {STEADY_LIMIT:g} % in the last "
                             f"{STEADY * 1e9:g} ns)")
    except (spice.SimulationError, DetectorError, CheckError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
