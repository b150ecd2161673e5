# ----------------------------------------------------------------------------
# check_noise.py  -  phase-noise estimate at 1 MHz offset
# ----------------------------------------------------------------------------
# An estimate, not a simulation of phase noise: ngspice has no periodic
# noise analysis and its devices are silent in transient. The noise comes
# from .noise at the balance point, the tank from its .ac admittances, and
# the tail's gain from two transients.
import resource
import sys

import numpy as np

from measure.waveform import MeasureError, mean_frequency, read_columns, rising_crossings

from . import noise, spice, tank
from .detector import read_wrdata
from .noise import NoiseError

# ----------------------------------------------------------------------------
# Operating point and sweeps
# ----------------------------------------------------------------------------
CODE = 8
VTUNE = 0.7
OFFSET = 1e6
REFERENCE = 50e-6
STEP = 0.02
STOP = 80e-9
COUNT_FROM = 50e-9
FLOOR_BAND = (50e6, 500e6)
RESISTOR_SHARE = 0.5


class CheckError(RuntimeError):
    """A figure that the estimate cannot use."""


# ----------------------------------------------------------------------------
# Pin drivers of the whole IP, as the transient benches have them
# ----------------------------------------------------------------------------
def pins(scale, kick=None):
    """The whole IP's pin drivers and loads at code 8, vtune 0.7 V, en high
    from the operating point and test mode off, iref at scale."""
    replace = {"ikick": kick} if kick else None
    return spice.harness({"vsup": "{vdd}", "code": CODE, "vt": VTUNE, "ten": "-1n",
                          "tmode": 0, "tselect": 0, "iscale": f"{scale:.6g}"}, replace)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def tank_noise_deck(ip, frequency):
    """Noise current across the tank of the whole IP at its balance point,
    referred to a test current across the tank (A^2/Hz, one-sided)."""
    return f"""sullcvco noise current across the tank at the balance point
.include {ip}
{spice.NOISE_OPTIONS}
{pins(1.0)}
itest  xdut.tankp xdut.tankn dc 0 ac 1

.control
op
let tank_p = v(xdut.tankp)
let tank_n = v(xdut.tankn)
let tail_v = v(xdut.xmacro.tail)
print tank_p tank_n tail_v
noise v(xdut.tankp,xdut.tankn) itest lin 1 {frequency:.9g} {frequency:.9g}
setplot noise1
let tank_density = inoise_spectrum^2
print tank_density
.endc
.end
"""


def core_noise_deck(header, netlist, tank_p, tank_n, tail):
    """Differential short-circuit noise current of the core alone, its
    tank nodes and tail held at the balance point."""
    return f"""sullcvco core noise current against offset
.include {header}
.include {netlist}
{spice.NOISE_OPTIONS}
vtankp tankp 0 {tank_p:.6f}
vtankn tankn 0 {tank_n:.6f}
vtail  tail  0 dc {tail:.6f} ac 1
xcore  tankp tankn tail 0 sullcvco_core

* half the difference of the two currents is the current across the tank
hp     outp 0 vtankp 0.5
hn     outn 0 vtankn 0.5

.control
noise v(outp,outn) vtail dec 10 1k 10g
setplot noise1
wrdata core_noise.dat onoise_spectrum
.endc
.end
"""


def tail_noise_deck(header, netlist, vdd, tail):
    """Tail current into the core's tail voltage, its change with the
    reference, and its noise at the offset."""
    low, high = REFERENCE * (1 - STEP), REFERENCE * (1 + STEP)
    return f"""sullcvco tail current noise
.include {header}
.include {netlist}
{spice.NOISE_OPTIONS}
vsupply vdd 0 {vdd}
iiref  iref 0 dc {REFERENCE} ac 1
riref  iref 0 1meg
ciref  iref 0 1p
ven    en_s 0 {vdd}
ren    en_s en 1k
vtail  tail 0 {tail:.6f}
xtail  vdd 0 iref en 0 vdd vdd 0 0 cbias tail vbh vbn sullcvco_tail
htail  out 0 vtail 1

.control
dc iiref {low:.6g} {high:.6g} {high - low:.6g}
let tail_low = abs(i(vtail)[0])
let tail_high = abs(i(vtail)[1])
print tail_low tail_high
noise v(out) iiref lin 1 {OFFSET:g} {OFFSET:g}
setplot noise1
let tail_density = onoise_spectrum^2
print tail_density
.endc
.end
"""


def resistor_deck(header):
    """The filter's res_high_po alone, to show that the kit's poly resistor
    makes its thermal noise in .noise."""
    return f"""sullcvco poly resistor noise
.include {header}
{spice.NOISE_OPTIONS}
irtest 0 rnode dc 1u ac 1
xrtest rnode 0 0 sky130_fd_pr__res_high_po w=0.35 l=1003

.control
op
let resistance = v(rnode)/1u
print resistance
noise v(rnode) irtest lin 1 {OFFSET:g} {OFFSET:g}
setplot noise1
let resistor_density = onoise_spectrum^2
print resistor_density
.endc
.end
"""


def transient_deck(ip, scale, name):
    return f"""sullcvco frequency at {scale:g} of the reference
.include {ip}
{spice.OPTIONS}
.options method=gear maxord=2

* One 20 uA, 200 ps pulse starts the oscillation from the balance point.
* A noise source left running would force a step at each of its samples.
{pins(scale, kick="ikick  xdut.tankp xdut.tankn pulse(0 20u 0.1n 50p 50p 200p 1)")}

.control
set wr_singlescale
set wr_vecnames
save v(xdut.tankp) v(xdut.tankn)
tran 5p {STOP:g} 0 5p
let vd = v(xdut.tankp) - v(xdut.tankn)
wrdata {name}.dat vd
.endc
.end
"""


def oscillation(folder, name):
    """Mean frequency and differential peak amplitude from COUNT_FROM on."""
    columns = read_columns(folder / f"{name}.dat", ["vd"])
    time, vd = columns["time"], columns["vd"]
    window = time >= COUNT_FROM
    crossings = rising_crossings(time, vd)
    crossings = crossings[crossings >= COUNT_FROM]
    if len(crossings) < 40:
        raise CheckError(f"{name}: {len(crossings)} cycles after {COUNT_FROM * 1e9:g} ns, "
                         "fewer than 40")
    frequency = mean_frequency(crossings, crossings[0], crossings[-1])
    return frequency, float(np.ptp(vd[window]) / 2)


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------
def main():
    try:
        setup = spice.from_environment()
        ip = spice.whole_ip(setup)
        temperature = setup.temperature

        # gain from two transients, each from its own operating point
        runs = {}
        for sign in (-1, 1):
            scale = 1 + sign * STEP
            name = f"tail_{'low' if sign < 0 else 'high'}"
            spice.run(transient_deck(ip, scale, name), name, setup.folder)
            runs[sign] = oscillation(setup.folder, name)
        carrier = (runs[-1][0] + runs[1][0]) / 2
        amplitude = (runs[-1][1] + runs[1][1]) / 2

        # noise across the tank and the core's bias
        log = spice.run(tank_noise_deck(ip, carrier), "tank_noise", setup.folder)
        found = spice.printed(log, ["tank_p", "tank_n", "tail_v", "tank_density"])

        # core alone, for the flicker corner
        spice.run(core_noise_deck(setup.header, setup.netlist, found["tank_p"],
                                  found["tank_n"], found["tail_v"]),
                  "core_noise", setup.folder)
        spectrum = read_wrdata(setup.folder / "core_noise.dat", 1)[:, 0]
        offsets = np.logspace(3, 10, 71)
        if len(spectrum) != len(offsets):
            raise CheckError(f"core_noise.dat: {len(spectrum)} points, expected {len(offsets)}")
        corner = noise.flicker_corner(offsets, spectrum ** 2, FLOOR_BAND)

        # tail current, its step and its noise
        log = spice.run(tail_noise_deck(setup.header, setup.netlist, setup.vdd, found["tail_v"]),
                        "tail_noise", setup.folder)
        tail = spice.printed(log, ["tail_low", "tail_high", "tail_density"])
        step = tail["tail_high"] - tail["tail_low"]
        if step <= 0:
            raise CheckError("the tail current does not rise with the reference")
        gain = (runs[1][0] - runs[-1][0]) / step

        log = spice.run(resistor_deck(setup.header), "resistor_noise", setup.folder)
        resistor = spice.printed(log, ["resistance", "resistor_density"])
        thermal = 4 * noise.BOLTZMANN * noise.kelvin(temperature) * resistor["resistance"]
        if resistor["resistor_density"] < RESISTOR_SHARE * thermal:
            raise CheckError(f"res_high_po gives {resistor['resistor_density']:.3g} V^2/Hz in "
                             f".noise against 4kTR = {thermal:.3g}, so its noise is missing")

        # tank at the carrier
        coil = complex(tank.tank_coil_admittance(carrier, temperature)[0])
        bank = complex(tank.bank_admittance(setup, CODE, VTUNE, carrier)[0])
        q = noise.tank_q(coil, bank)
        q_coil = noise.tank_q(coil)
        rp = noise.parallel_resistance(coil, bank)

        # terms
        factor = noise.noise_factor(found["tank_density"], rp, temperature)
        power = noise.signal_power(amplitude, rp)
        leeson = noise.leeson(factor, temperature, power, carrier, q, OFFSET, corner)
        leeson_coil = noise.leeson(factor, temperature, power, carrier, q_coil, OFFSET, corner)
        tail_term = noise.tail_term(gain, tail["tail_density"], OFFSET)
        estimate = noise.total(leeson, tail_term)
    except (spice.SimulationError, tank.ModelError, NoiseError, MeasureError, CheckError,
            ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("Leeson estimate from .noise at the balance point; ngspice has no periodic "
          "noise analysis and its devices are silent in transient")
    print(f"l_1mhz_dbc = {estimate:.2f}")
    print(f"l_thermal_dbc = {leeson:.2f}")
    print(f"l_tail_dbc = {tail_term:.2f}")
    print(f"l_coil_q_dbc = {noise.total(leeson_coil, tail_term):.2f}")
    print(f"noise_factor = {factor:.3f}")
    print(f"flicker_corner_khz = {corner / 1e3:.2f}")
    print(f"q_tank = {q:.3f}")
    print(f"q_coil = {q_coil:.3f}")
    print(f"rp_ohm = {rp:.1f}")
    print(f"ps_mw = {power * 1e3:.4f}")
    print(f"amp_v = {amplitude:.4f}")
    print(f"f0_ghz = {carrier / 1e9:.5f}")
    print(f"tank_noise_pa_rthz = {np.sqrt(found['tank_density']) * 1e12:.3f}")
    print(f"tail_ma = {(tail['tail_low'] + tail['tail_high']) / 2 * 1e3:.4f}")
    print(f"gain_mhz_per_ma = {gain / 1e9:.3f}")
    print(f"tail_noise_pa_rthz = {np.sqrt(tail['tail_density']) * 1e12:.3f}")
    print(f"resistor_noise_ratio = {resistor['resistor_density'] / thermal:.3f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
