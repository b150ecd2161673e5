sullcvco bias start-up from a supply ramp
* ----------------------------------------------------------------------------
* bias_startup.sp  -  bias lines after a supply ramp, then enable
* ----------------------------------------------------------------------------
* Code 0 at the varactor's low end has the highest tank resistance, so it
* is the band most likely to oscillate on the standby trickle.
.param vsup={vdd} code=0 vt=0.2 ten=1 tmode=0 tselect=0 iscale=1
.include harness.inc

* supply from 0 to vdd in 1 us, en low throughout the first run
.param vfrom=0 vto={vdd} tstep=0 tedge=1u tlevel=1 tkick=1

.options method=trap

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Ramp and 200 us of settling, tail current in the dump branch
* ----------------------------------------------------------------------------
save v(vdd)
save @m.xdut.xmacro.xtail.xref.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xmacro.xtail.xtail1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xmacro.xtail.xvbhp.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xmacro.xtail.xvbnp.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xmacro.xtail.xcbp.msky130_fd_pr__pfet_01v8[id]
tran 100n 200u

let itail = abs(@m.xdut.xmacro.xtail.xtail1.msky130_fd_pr__pfet_01v8[id])*4
let iunit = abs(@m.xdut.xmacro.xtail.xref.msky130_fd_pr__pfet_01v8[id])
let ivbh = abs(@m.xdut.xmacro.xtail.xvbhp.msky130_fd_pr__pfet_01v8[id])
let ivbn = abs(@m.xdut.xmacro.xtail.xvbnp.msky130_fd_pr__pfet_01v8[id])
let icasc = abs(@m.xdut.xmacro.xtail.xcbp.msky130_fd_pr__pfet_01v8[id])
set ramped = ( )
foreach name itail iunit ivbh ivbn icasc
  let value = -1
  meas tran value find $name at=199.9u
  set ramped = ( $ramped "$&value" )
end
let tail_ramp_ma = itail[length(itail) - 1]*1e3
print tail_ramp_ma
let vlast = v(vdd)[length(v(vdd)) - 1]
set vsettled = "$&vlast"
destroy all

* ----------------------------------------------------------------------------
* Operating point with the supply held at vdd
* ----------------------------------------------------------------------------
* The ramp must land on the DC solution, so that no line is stuck in a
* second, zero-current state. Enable then follows from that state, with the
* single kick of harness.inc in place of the noise.
alterparam vfrom=$vsettled
alterparam ten=5n
alterparam qkick=1f
reset
op
let itail = abs(@m.xdut.xmacro.xtail.xtail1.msky130_fd_pr__pfet_01v8[id])*4
let dc = vector(5)
let dc[0] = itail
let dc[1] = abs(@m.xdut.xmacro.xtail.xref.msky130_fd_pr__pfet_01v8[id])
let dc[2] = abs(@m.xdut.xmacro.xtail.xvbhp.msky130_fd_pr__pfet_01v8[id])
let dc[3] = abs(@m.xdut.xmacro.xtail.xvbnp.msky130_fd_pr__pfet_01v8[id])
let dc[4] = abs(@m.xdut.xmacro.xtail.xcbp.msky130_fd_pr__pfet_01v8[id])
compose ramp values $ramped
let error = abs(ramp - dc)/dc*100
let bias_error_pct = vecmax(error)
let tail_op_ma = itail*1e3
let ref_unit_ua = dc[1]*1e6
let vbh_mirror_ua = dc[2]*1e6
let vbn_mirror_ua = dc[3]*1e6
let cascode_bias_ua = dc[4]*1e6
let vbh_v = v(xdut.xmacro.vbh)
let vbn_v = v(xdut.xmacro.vbn)
print bias_error_pct tail_op_ma ref_unit_ua vbh_mirror_ua vbn_mirror_ua cascode_bias_ua vbh_v vbn_v

* ----------------------------------------------------------------------------
* Standby: the trickle current must not start the core
* ----------------------------------------------------------------------------
* The kick source's unit AC current flows out of tankp and into tankn at
* the en-low operating point, so v(tankn) - v(tankp) is the tank's
* impedance. At the resonance, where Im Z crosses zero, a negative Re Z
* would mean a net negative conductance, so the core would oscillate with
* en low.
alter @ikick[acmag] = 1
ac lin 801 1.5g 3.5g
let z = v(xdut.tankn) - v(xdut.tankp)
let zi = imag(z)
let zr = real(z)
let fres = -1
meas ac fres when zi=0 cross=1
let standby_rp_ohm = -1e9
meas ac standby_rp_ohm find zr at=fres
print standby_rp_ohm
alter @ikick[acmag] = 0

* ----------------------------------------------------------------------------
* Enable at 5 ns from that state
* ----------------------------------------------------------------------------
save v(xdut.tankp) v(xdut.tankn)
tran 5p 125n 0 5p
let vd = v(xdut.tankp) - v(xdut.tankn)
let vpp = -1
meas tran vpp pp vd from=105n to=125n
let amp_after_en_v = vpp/2
print amp_after_en_v
.endc
.end
