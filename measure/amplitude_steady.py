# ----------------------------------------------------------------------------
# amplitude_steady.py  -  per-cycle peak spread at reduced and raised current
# ----------------------------------------------------------------------------
import resource
import sys

import numpy as np

from model import spice

from .steady import (CORE_CURRENT, cycle_peaks, peak_spread, peaks_within, probed_tail,
                     time_mean, worst)
from .waveform import MeasureError, read_columns

CODE = 8
VTUNE = 0.7

# Core current as a share of nominal. The nominal run comes first, because
# its mean core current is the nominal that sets the others. The operating
# point cannot serve: at ss_cold the tail sits in triode at the balanced
# point and passes about half of what it passes once the core oscillates.
SHARES = (1.0, 0.4, 0.55, 1.3)
RUN = 110e-9
WINDOW = 50e-9
LEAST_AMPLITUDE = 0.02

DECK = """sullcvco steady amplitude at {share:g} of the nominal core current
.include {whole_ip}
{options}
* At tt it read the peaks 0.4 to 0.5 % above gear, whose damping lowers
* them, and the spreads at 0.4 and 1.0 of nominal at 12.80 and 0.096 %
* against 12.47 and 0.095 %, with 11,100 time points a run against 18,800
* (23 CPU seconds against about 58).
{integration}

{harness}
ibench xdut.xmacro.tail 0 dc {drawn:.6e}

.control
set num_threads=1
save v(xdut.tankp) v(xdut.tankn) {current}
* cycle peaks only, so a 20 ps step (see the options above), and each
* cycle's peak is the vertex through its three highest samples: at tt,
* with reltol 1e-3, against 10 ps, reltol 1e-4 and the highest sample,
* the amplitudes moved by at most 0.13 % at 0.55, 1.0 and 1.3 of nominal
* and 0.57 % at 0.4, where the core squegs, and the spreads there came
* 0.08 to 0.22 % against 0.06 to 0.10 %
tran 20p {stop:g} 0 20p
let vd = v(xdut.tankp) - v(xdut.tankn)
let icore = {current}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {name}.txt vd icore
.endc
.end
"""


def label(share):
    return f"{round(share * 100):03d}"


def harness():
    """Pins as in the top bench with test mode off. One 20 uA, 200 ps
    pulse across the tank starts the core from its balanced operating
    point; a noise source would force a time step at each sample."""
    return spice.harness(
        {"vsup": "{vdd}", "code": CODE, "vt": VTUNE, "ten": "-1n", "tmode": 0,
         "tselect": 0, "iscale": 1},
        replace={"ikick": "ikick  xdut.tankp xdut.tankn pulse(0 20u 0.1n 50p 50p 200p 1)"})


def settled(time, difference, current, start, stop):
    """Mean core current, mean peak and peak spread (%) over a window. A
    tank that has stopped is a miss of the whole amplitude."""
    core = time_mean(time, current, start, stop)
    inside = (time >= start) & (time <= stop)
    if np.max(np.abs(difference[inside])) < LEAST_AMPLITUDE:
        return core, 0.0, 100.0
    times, peaks = cycle_peaks(time, difference)
    peaks = peaks_within(times, peaks, start, stop)
    return core, float(peaks.mean()), peak_spread(peaks)


def main():
    setup = spice.from_environment()
    whole_ip = setup.folder / "whole_ip_probed.spice"
    whole_ip.write_text(f".include {setup.header}\n.include {setup.netlist}\n"
                        f"{probed_tail(spice.upper_levels())}")

    # nominal run first, then the bench draws or pushes the difference
    if SHARES[0] != 1.0:
        raise MeasureError("the first run must be at the nominal current")
    nominal = None
    spreads = {}
    for share in SHARES:
        name = f"steady_{label(share)}"
        drawn = 0.0 if nominal is None else (1 - share) * nominal
        spice.run(DECK.format(share=share, whole_ip=whole_ip, options=spice.OPTIONS,
                              integration=spice.AMPLITUDE_OPTIONS,
                              harness=harness(), drawn=drawn, current=CORE_CURRENT,
                              stop=RUN, name=name),
                  name, setup.folder)
        columns = read_columns(setup.folder / f"{name}.txt", ["vd", "icore"])
        core, amplitude, spread = settled(columns["time"], columns["vd"], columns["icore"],
                                          RUN - WINDOW, RUN)
        if nominal is None:
            nominal = core
            if nominal <= 0:
                raise MeasureError(f"the core draws {nominal * 1e3:g} mA at nominal")
            print(f"i_nominal_ma = {nominal * 1e3:.4f}")
        if amplitude == 0.0:
            print(f"amplitude_steady: the tank has stopped at {share:g} of nominal",
                  file=sys.stderr)

        print(f"share_{label(share)} = {core / nominal:.4f}")
        print(f"amp_{label(share)}_v = {amplitude:.5f}")
        print(f"spread_{label(share)}_pct = {spread:.3f}")
        spreads[label(share)] = spread

    _, value = worst(spreads)
    print(f"spread_max_pct = {value:.3f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, OSError) as error:
        print(f"amplitude_steady: {error}", file=sys.stderr)
        sys.exit(1)
