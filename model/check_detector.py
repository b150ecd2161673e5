# ----------------------------------------------------------------------------
# check_detector.py  -  detector map against whole-IP transients
# ----------------------------------------------------------------------------
import resource
import sys

import numpy as np

from . import spice
from .detector import DetectorError, characterise

# ----------------------------------------------------------------------------
# Tank amplitudes
# ----------------------------------------------------------------------------
# Each point is (bench reference as a share of 50 uA, resistor across the
# tank in Ohm or None), chosen from one short run each. Below about 0.48 of
# the reference the core squegs on the tail node's 8 pF, and at ss_cold it
# does not start into a tank loaded below about 800 Ohm, so the lower
# points load the tank at the nominal reference. The lowest steady
# amplitudes found this way are about 0.5 V at tt and ss_hot, 0.7 V at
# ff_cold and 1.0 V at ss_cold.
POINTS = {
    "tt":      [(1.0, 330.0), (1.0, 600.0), (1.0, 1500.0), (1.0, None)],
    "ss_cold": [(1.0, 1000.0), (1.0, 1500.0), (1.0, None), (1.3, None)],
    "ss_hot":  [(1.0, 420.0), (1.0, 850.0), (1.0, None), (1.3, None)],
    "ff_cold": [(1.0, 450.0), (1.0, 600.0), (1.0, 1500.0), (1.0, None)],
}

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
# ana reads ref (tsel high) from the operating point, where it already
# sits near ref, then det (tsel low), each as its mean over the last 10 ns
# before the switch and before the end. The oscillation lifts vbh, by about
# 10 mV at tt and 60 mV at ss_cold, and ref follows through the gate bias
# and the replica driving the pin's 10 pF, while det recharges the pin
# through the rectifier after the switch. Each corner's switch and end
# times (s) were taken from runs twice as long, so that the two readings
# lie within a few mV of their settled values and their errors, of
# opposite sign, stay under 2 % of the amplitude. The drift over the last
# 20 ns of each reading is printed.
TIMING = {
    "tt":      (120e-9, 240e-9),
    "ss_cold": (250e-9, 400e-9),
    "ss_hot":  (250e-9, 380e-9),
    "ff_cold": (110e-9, 220e-9),
}
WINDOW = 10e-9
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


# ----------------------------------------------------------------------------
# Whole-IP deck
# ----------------------------------------------------------------------------
def point_deck(ip, scale, shunt, switch, stop):
    edge = 100e-12
    load = f"rshunt xdut.tankp xdut.tankn {shunt:g}" if shunt else ""

    # One 20 uA, 200 ps pulse across the tank starts the oscillation from
    # the balanced operating point. A noise source left running would force
    # a time step at each of its samples and double the run, and the tank's
    # own noise does not move the settled levels.
    harness = spice.harness(
        {"vsup": "{vdd}", "code": CODE, "vt": VTUNE, "ten": "-1n", "tmode": 1,
         "tselect": 1, "iscale": f"{scale:g}"},
        replace={
            "vtsel": f"vtsel  tsel_s  0 pwl(0 {{vsup}} {switch:g} {{vsup}} {switch + edge:g} 0)",
            "ikick": "ikick  xdut.tankp xdut.tankn pulse(0 20u 0.1n 50p 50p 200p 1)",
        })
    return f"""sullcvco detector levels at ana, code {CODE}
.include {ip}
{spice.OPTIONS}
.options method=gear maxord=2

{harness}
{load}

.control
set num_threads=1
save v(xdut.tankp) v(xdut.tankn) v(ana)
tran 5p {stop:g} 0 5p
let vd = v(xdut.tankp) - v(xdut.tankn)
let vpp = -1
let ref_ana = -1
let ref_early = -1
let det_ana = -1
let det_early = -1
meas tran vpp pp vd from={stop - WINDOW:g} to={stop:g}
meas tran ref_ana avg v(ana) from={switch - WINDOW:g} to={switch:g}
meas tran ref_early avg v(ana) from={switch - 3 * WINDOW:g} to={switch - 2 * WINDOW:g}
meas tran det_ana avg v(ana) from={stop - WINDOW:g} to={stop:g}
meas tran det_early avg v(ana) from={stop - 3 * WINDOW:g} to={stop - 2 * WINDOW:g}
if vpp <= 0 or ref_ana <= 0 or ref_early <= 0 or det_ana <= 0 or det_early <= 0
  echo "error: a measure of the detector levels found nothing"
  quit 1
end
let amplitude = vpp/2
echo "amplitude = $&amplitude"
echo "ref_ana = $&ref_ana"
echo "ref_early = $&ref_early"
echo "det_ana = $&det_ana"
echo "det_early = $&det_early"
.endc
.end
"""


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------
def main():
    try:
        setup = spice.from_environment()
        if setup.corner not in POINTS or setup.corner not in TIMING:
            raise CheckError(f"no amplitude points or timing for corner {setup.corner}")
        switch, stop = TIMING[setup.corner]

        # model from the nominal detector, never from this sample's
        model = characterise(setup, setup.folder / "blocks")
        rest = model.source(0.0)
        print(f"model_coupling = {model.coupling:.5f}")
        print(f"model_gate_bias_v = {float(model.gate_bias(1.0)):.5f}")
        print(f"model_ref_v = {rest:.5f}")
        print(f"model_sink_ua = {float(model.sink(rest, 1.0)) * 1e6:.4f}")
        print(f"model_delta_1v_mv = {model.difference(1.0) * 1e3:.3f}")

        # whole-IP transients, each from its own operating point
        ip = spice.whole_ip(setup)
        transistor, inferred = [], []
        for number, (scale, shunt) in enumerate(POINTS[setup.corner], 1):
            log = spice.run(point_deck(ip, scale, shunt, switch, stop), f"point_{number}",
                            setup.folder)
            found = spice.printed(log, ["amplitude", "ref_ana", "ref_early", "det_ana", "det_early"])
            delta = found["det_ana"] - found["ref_ana"]
            estimate = model.amplitude(delta, scale)
            transistor.append(found["amplitude"])
            inferred.append(estimate)

            print(f"iref_scale_{number} = {scale:g}")
            if shunt:
                print(f"tank_shunt_{number}_ohm = {shunt:g}")
            print(f"amp_{number}_v = {found['amplitude']:.5f}")
            print(f"ana_ref_{number}_v = {found['ref_ana']:.5f}")
            print(f"ana_det_{number}_v = {found['det_ana']:.5f}")
            print(f"drift_ref_{number}_mv = {(found['ref_ana'] - found['ref_early']) * 1e3:.3f}")
            print(f"drift_det_{number}_mv = {(found['det_ana'] - found['det_early']) * 1e3:.3f}")
            print(f"delta_{number}_mv = {delta * 1e3:.3f}")
            print(f"model_ref_{number}_v = {model.source(0.0, scale):.5f}")
            print(f"model_amp_{number}_v = {estimate:.5f}")
            print(f"error_{number}_pct = {abs(estimate - found['amplitude']) / found['amplitude'] * 100:.3f}")

        print(f"amp_low_v = {min(transistor):.5f}")
        print(f"amp_high_v = {max(transistor):.5f}")
        print(f"error_max_pct = {worst_error(inferred, transistor):.3f}")
    except (spice.SimulationError, DetectorError, CheckError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
