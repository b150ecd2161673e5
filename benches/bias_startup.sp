sullcvco bias start-up from a supply ramp
* ----------------------------------------------------------------------------
* bias_startup.sp  -  bias lines after a supply ramp, then enable
* ----------------------------------------------------------------------------
.param vsup={vdd} code=0 vt=0.2 ten=200u tmode=0 tselect=0 iscale=1
.include harness.inc

* Code 0 at the varactor's low end has the highest tank resistance, so it
* is the band most likely to oscillate on the standby trickle.
* Supply from 0 to vdd in 1 us with en low, so the tail current runs in the
* dump branch. The start-up kick only begins at enable: its 10 ps samples
* would otherwise hold the time step at 10 ps through the whole ramp.
.param vfrom=0 vto={vdd} tstep=0 tedge=1u tlevel=1 tkick=200u

.options method=gear maxord=2

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Ramp, 200 us of settling, enable
* ----------------------------------------------------------------------------
save v(vdd) v(xdut.tankp) v(xdut.tankn) v(xdut.vbh) v(xdut.vbn) v(xdut.xtail.casc)
save @m.xdut.xtail.xref.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xtail.xtail1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xtail.xvbhp.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xtail.xvbnp.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xtail.xcbp.msky130_fd_pr__pfet_01v8[id]
tran 1n 200.2u

let itail = abs(@m.xdut.xtail.xtail1.msky130_fd_pr__pfet_01v8[id])*4
let iref_unit = abs(@m.xdut.xtail.xref.msky130_fd_pr__pfet_01v8[id])
let ivbh = abs(@m.xdut.xtail.xvbhp.msky130_fd_pr__pfet_01v8[id])
let ivbn = abs(@m.xdut.xtail.xvbnp.msky130_fd_pr__pfet_01v8[id])
let icasc = abs(@m.xdut.xtail.xcbp.msky130_fd_pr__pfet_01v8[id])
set names = ( itail iref_unit ivbh ivbn icasc )
set ramped = ( )
foreach name $names
  let value = -1
  meas tran value find $name at=199.9u
  set ramped = ( $ramped "$&value" )
end

let vd = v(xdut.tankp) - v(xdut.tankn)
let vpp = -1
meas tran vpp pp vd from=200.17u to=200.2u
let amp_after_en_v = vpp/2
let vsettled = v(vdd)[length(v(vdd)) - 1]
let tail_ramp_ma = $ramped[1]*1e3
print tail_ramp_ma amp_after_en_v

* ----------------------------------------------------------------------------
* Operating point with the supply held at vdd
* ----------------------------------------------------------------------------
* The ramp must land on the same state as the DC solution, so no line is
* stuck at a second, zero-current state.
alter @vsupply[pulse] = [ $&vsettled $&vsettled 0 1u 1u 1 2 ]
op
let itail = abs(@m.xdut.xtail.xtail1.msky130_fd_pr__pfet_01v8[id])*4
let iref_unit = abs(@m.xdut.xtail.xref.msky130_fd_pr__pfet_01v8[id])
let ivbh = abs(@m.xdut.xtail.xvbhp.msky130_fd_pr__pfet_01v8[id])
let ivbn = abs(@m.xdut.xtail.xvbnp.msky130_fd_pr__pfet_01v8[id])
let icasc = abs(@m.xdut.xtail.xcbp.msky130_fd_pr__pfet_01v8[id])
compose ramp values $ramped
let dc = vector(5)
let dc[0] = itail
let dc[1] = iref_unit
let dc[2] = ivbh
let dc[3] = ivbn
let dc[4] = icasc
let error = abs(ramp - dc)/dc*100
let bias_error_pct = vecmax(error)
let tail_op_ma = itail*1e3
let vbh_v = v(xdut.vbh)
let vbn_v = v(xdut.vbn)
print bias_error_pct tail_op_ma vbh_v vbn_v

* ----------------------------------------------------------------------------
* Standby: the trickle current must not start the core
* ----------------------------------------------------------------------------
* Unit AC current across the tank at the en-low operating point. At the
* resonance, where Im Z crosses zero, a negative Re Z would mean a net
* negative conductance, so the core would oscillate with en low.
alter @ikick[acmag] = 1
ac lin 801 1.5g 3.5g
let z = v(xdut.tankp) - v(xdut.tankn)
let zi = imag(z)
let zr = real(z)
let fres = -1
meas ac fres when zi=0 cross=1
let standby_rp_ohm = -1e9
meas ac standby_rp_ohm find zr at=fres
print standby_rp_ohm
.endc
.end
