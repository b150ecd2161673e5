# ----------------------------------------------------------------------------
# check_frequency.py  -  model against transistor transients
# ----------------------------------------------------------------------------
import resource
import sys

from measure.waveform import MeasureError, read_columns, rising_crossings

from . import spice
from .tank import ModelError, Tank, worst_error

CODES = (0, 8, 15)
VTUNE = 0.7

# ----------------------------------------------------------------------------
# Counting window
# ----------------------------------------------------------------------------
# As the tuning bench: 40 cycles from 70 ns, by when the tail node has
# settled at ss_cold too, and the drift of the first ten against the last ten. The
# oscillation starts from one kick, as in the tuning bench.
COUNT_FROM = 70e-9
CYCLES = 40
DRIFT_CYCLES = 10
STOP = "91n"
LEAST_AMPLITUDE = 0.1

TRANSIENT = """sullcvco model bench, whole IP at code {code}
.include {whole_ip}
{options}
.options method=trap

{harness}
{kick}
.control
save v(xdut.tankp) v(xdut.tankn)
tran 5p {stop} 0 5p
let vd = v(xdut.tankp) - v(xdut.tankn)
set wr_singlescale
set wr_vecnames
wrdata {name}.txt vd
.endc
.end
"""


def count(time, difference, start=COUNT_FROM, cycles=CYCLES, drift_cycles=DRIFT_CYCLES):
    """Frequency over cycles rising crossings from start, the drift of the
    first drift_cycles against the last, and half the peak-to-peak."""
    crossings = rising_crossings(time, difference)
    crossings = crossings[crossings >= start]
    if len(crossings) < cycles + 1:
        raise MeasureError(f"{len(crossings)} rising crossings after {start * 1e9:g} ns, "
                           f"{cycles + 1} needed")
    window = crossings[:cycles + 1]
    frequency = cycles / (window[-1] - window[0])
    first = drift_cycles / (window[drift_cycles] - window[0])
    last = drift_cycles / (window[-1] - window[-1 - drift_cycles])
    inside = (time >= window[0]) & (time <= window[-1])
    amplitude = (difference[inside].max() - difference[inside].min()) / 2
    if amplitude < LEAST_AMPLITUDE:
        raise MeasureError(f"amplitude {amplitude:.3f} V, so the VCO does not oscillate")
    return frequency, abs(first - last), amplitude


def transient(setup, whole_ip, code):
    name = f"transient_c{code:02d}"
    harness = spice.harness({"vsup": "{vdd}", "code": code, "vt": VTUNE, "ten": "1n",
                             "tmode": 0, "tselect": 0, "iscale": 1})
    text = TRANSIENT.format(code=code, whole_ip=whole_ip, options=spice.OPTIONS,
                            harness=harness, kick=spice.KICK, stop=STOP, name=name)
    spice.run(text, name, setup.folder)
    columns = read_columns(setup.folder / f"{name}.txt", ["vd"])
    return count(columns["time"], columns["vd"])


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    try:
        setup = spice.from_environment()
        tank = Tank(setup, [(code, VTUNE) for code in CODES])
        model = {code: tank.oscillation(code, VTUNE) for code in CODES}

        # one after another, so that the bench takes one core as the decks do
        whole_ip = spice.whole_ip(setup)
        measured = {code: transient(setup, whole_ip, code) for code in CODES}
        error = worst_error([model[code].frequency for code in CODES],
                            [measured[code][0] for code in CODES])
    except (spice.SimulationError, ModelError, MeasureError, ValueError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    # ------------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------------
    print(f"vbh_v = {tank.tail.vbh:.4f}")
    print(f"vbn_v = {tank.tail.vbn:.4f}")
    for code in CODES:
        result = model[code]
        frequency, drift, amplitude = measured[code]
        tag = f"c{code:02d}"
        print(f"f_model_{tag}_ghz = {result.frequency / 1e9:.5f}")
        print(f"f_transistor_{tag}_ghz = {frequency / 1e9:.5f}")
        print(f"error_{tag}_pct = {(result.frequency - frequency) / frequency * 100:.3f}")
        print(f"drift_{tag}_mhz = {drift / 1e6:.3f}")
        print(f"amp_model_{tag}_v = {result.amplitude:.3f}")
        print(f"amp_switching_{tag}_v = {result.amplitude_switching:.3f}")
        print(f"amp_headroom_{tag}_v = {result.amplitude_headroom:.3f}")
        print(f"amp_transistor_{tag}_v = {amplitude:.3f}")
        print(f"ctank_{tag}_ff = {result.c_tank * 1e15:.2f}")
        print(f"cbank_{tag}_ff = {result.c_bank * 1e15:.2f}")
        print(f"cvaractor_{tag}_ff = {result.c_varactor * 1e15:.2f}")
        print(f"ccore_{tag}_ff = {result.c_core * 1e15:.2f}")
        print(f"cloads_{tag}_ff = {result.c_loads * 1e15:.2f}")
        print(f"charmonic_{tag}_ff = {result.c_harmonic * 1e15:.2f}")
        print(f"rp_{tag}_ohm = {result.rp:.1f}")
        print(f"itail_{tag}_ma = {result.i_tail * 1e3:.4f}")
        print(f"vtail_{tag}_v = {result.v_tail:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"freq_error_max_pct = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
