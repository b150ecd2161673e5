sullcvco core negative conductance at its balance point
* ----------------------------------------------------------------------------
* core.sp  -  core alone, small-signal at its balance point
* ----------------------------------------------------------------------------
* The tail is fed the mirror's nominal 32 x 50 uA from an ideal source. The
* 1 H choke holds tankp and tankn together at DC, as the coil does, and is
* open at 2.4 GHz.
itail  0     tail  1.6m
lbal   tankp tankn 1
iprobe tankp tankn dc 0 ac 1
xcore  tankp tankn tail 0 sullcvco_core

.control
set num_threads=1
let omega = 2*pi*2.4e9

* ----------------------------------------------------------------------------
* Balance point
* ----------------------------------------------------------------------------
op
let tail_v = v(tail)
let tank_v = v(tankp)
print tail_v tank_v
destroy all

* ----------------------------------------------------------------------------
* Differential admittance at 2.4 GHz
* ----------------------------------------------------------------------------
* The probe drives 1 A from tankp to tankn through itself, so the admittance
* that the core shows the tank is 1/(v(tankn) - v(tankp)).
ac lin 1 2.4g 2.4g
let ydiff = 1/(v(tankn) - v(tankp))
let gneg_ms = -real(ydiff)*1e3
let cdiff_ff = imag(ydiff)/const.omega*1e15
print gneg_ms cdiff_ff
.endc
.end
