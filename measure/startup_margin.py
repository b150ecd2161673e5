# ----------------------------------------------------------------------------
# startup_margin.py  -  small-signal start-up margin and loaded start
# ----------------------------------------------------------------------------
import re
import resource
import sys

import numpy as np

from model import spice

from .waveform import MeasureError, read_columns, rising_crossings

CODE = 15
VTUNE = 1.2
FREQUENCIES = (1.6e9, 3.4e9, 721)

# loaded start: en at 5 ns, amplitude over the two cycles before each time
ENABLE = "5n"
AT = 200e-9
SETTLED = 250e-9
LEAST_AMPLITUDE = 0.02

AC_DECK = """sullcvco start-up margin at code {code}
.include {whole_ip}
{options}

{harness}
iprobe xdut.tankn xdut.tankp dc 0 ac 1

.control
set num_threads=1
ac lin {points} {start:g} {stop:g}
let vd = v(xdut.tankp) - v(xdut.tankn)
let ytotal = 1/vd
let ycore = (i(v.xdut.xmacro.vcorep) - i(v.xdut.xmacro.vcoren))/2/vd
let gtotal = real(ytotal)
let btotal = imag(ytotal)
let gcore = real(ycore)
let bcore = imag(ycore)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata admittance.txt gtotal btotal gcore bcore
.endc
.end
"""

TRAN_DECK = """sullcvco loaded start at code {code}
.include {whole_ip}
{options}
* At tt the loaded amplitudes came 0.4 % above gear's, whose damping
* lowers them, in 49 against 92 CPU seconds.
{integration}

{harness}
rload xdut.tankp xdut.tankn {load:g}
* One kick at en stands in for the noise, as in the startup bench, whose
* tank it brings to 0.6 V no sooner than the noise does. At tt, both under
* gear, the running noise source doubled this run, and the loaded error
* came 0.07 % against 0.01 % with the kick.
{kick}

.control
set num_threads=1
save v(xdut.tankp) v(xdut.tankn)
* amplitudes only, so a 20 ps step (see the options above): the loaded
* error is a ratio of two amplitudes read alike. At tt, with reltol 1e-3,
* the two amplitudes read 0.17 and 0.23 % below 10 ps and reltol 1e-4
* (half the peak-to-peak of samples), and the error 0.014 against 0.046 %.
tran 20p {stop:g} 0 20p
let vd = v(xdut.tankp) - v(xdut.tankn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata loaded.txt vd
.endc
.end
"""


def probed_core(text):
    """The upper levels with a zero-volt source in each tank lead of the
    core, so that the core's own current can be told from the rest."""
    pattern = re.compile(r"^(xcore\s+)tankp(\s+)tankn(\s+.*sullcvco_core\s*)$", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise MeasureError("the top level has no single xcore line on tankp and tankn")
    return pattern.sub(r"\1corep\2coren\3\nvcorep tankp corep 0\nvcoren tankn coren 0", text)


def resonance(frequency, total, core):
    """Frequency at which the whole tank's susceptance crosses zero, and
    the core's conductance and the rest's there (S)."""
    susceptance = total.imag
    index = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if len(index) != 1:
        raise MeasureError(f"{len(index)} rising zero crossings of the tank's susceptance, "
                           "expected one")
    low = index[0]
    share = -susceptance[low] / (susceptance[low + 1] - susceptance[low])
    hz = frequency[low] + share * (frequency[low + 1] - frequency[low])
    g_core = np.interp(hz, frequency, core.real)
    g_rest = np.interp(hz, frequency, (total - core).real)
    if g_rest <= 0:
        raise MeasureError(f"the tank without the core has a conductance of {g_rest:g} S")
    return hz, g_core, g_rest


def amplitude_before(time, difference, at):
    """Half the peak-to-peak over the two whole cycles before a time."""
    crossings = rising_crossings(time, difference)
    crossings = crossings[crossings <= at]
    if len(crossings) < 3:
        raise MeasureError(f"fewer than two cycles before {at * 1e9:g} ns")
    inside = (time >= crossings[-3]) & (time <= crossings[-1])
    return (difference[inside].max() - difference[inside].min()) / 2


def main():
    setup = spice.from_environment()
    levels = probed_core(spice.upper_levels())
    whole_ip = setup.folder / "whole_ip_probed.spice"
    whole_ip.write_text(f".include {setup.header}\n.include {setup.netlist}\n{levels}")

    # balanced point, en high from the start
    harness = spice.harness({"vsup": "{vdd}", "code": CODE, "vt": VTUNE, "ten": "-1n",
                             "tmode": 0, "tselect": 0, "iscale": 1})
    start, stop, points = FREQUENCIES
    spice.run(AC_DECK.format(code=CODE, whole_ip=whole_ip, options=spice.OPTIONS,
                             harness=harness, points=points, start=start, stop=stop),
              "margin_ac", setup.folder)
    columns = read_columns(setup.folder / "admittance.txt",
                           ["gtotal", "btotal", "gcore", "bcore"], scale="frequency")
    total = columns["gtotal"] + 1j * columns["btotal"]
    core = columns["gcore"] + 1j * columns["bcore"]
    hz, g_core, g_rest = resonance(columns["frequency"], total, core)
    margin = -g_core / g_rest
    print(f"f_balance_ghz = {hz / 1e9:.5f}")
    print(f"g_core_ms = {g_core * 1e3:.4f}")
    print(f"rp_tank_ohm = {1 / g_rest:.2f}")
    print(f"margin = {margin:.4f}")

    # the tank's own loss doubled
    load = 1 / g_rest
    harness = spice.harness({"vsup": "{vdd}", "code": CODE, "vt": VTUNE, "ten": ENABLE,
                             "tmode": 0, "tselect": 0, "iscale": 1})
    spice.run(TRAN_DECK.format(code=CODE, whole_ip=whole_ip, options=spice.OPTIONS,
                               integration=spice.AMPLITUDE_OPTIONS, kick=spice.KICK,
                               harness=harness, load=load, stop=SETTLED),
              "loaded_start", setup.folder)
    columns = read_columns(setup.folder / "loaded.txt", ["vd"])
    early = amplitude_before(columns["time"], columns["vd"], AT)
    settled = amplitude_before(columns["time"], columns["vd"], SETTLED)
    print(f"loaded_amp_200ns_v = {early:.5f}")
    print(f"loaded_amp_settled_v = {settled:.5f}")

    # a tank that never starts is a miss of the whole settled value
    if settled < LEAST_AMPLITUDE:
        print("startup_margin: the loaded tank does not oscillate by "
              f"{SETTLED * 1e9:g} ns", file=sys.stderr)
        print("loaded_error_pct = 100")
    else:
        print(f"loaded_error_pct = {abs(early - settled) / settled * 100:.3f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, OSError) as error:
        print(f"startup_margin: {error}", file=sys.stderr)
        sys.exit(1)
