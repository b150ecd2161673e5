sullcvco start-up at code 15
* ----------------------------------------------------------------------------
* startup.sp  -  amplitude and tail current 200 ns after enable
* ----------------------------------------------------------------------------
.param vsup={vdd} code=15 vt=1.2 ten=5n tmode=0 tselect=0 iscale=1
.include harness.inc

.options method=gear maxord=2

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Enable at 5 ns
* ----------------------------------------------------------------------------
* Code 15 at the varactor's high-capacitance end has the lowest Rp and the
* most switches on, so it gives the lowest amplitude. The tail current is the
* four tail instances' drain current.
save v(xdut.tankp) v(xdut.tankn)
save @m.xdut.xtail.xtail1.msky130_fd_pr__pfet_01v8[id]
tran 5p 205n 0 5p
let vd = v(xdut.tankp) - v(xdut.tankn)
let itail = 4*abs(@m.xdut.xtail.xtail1.msky130_fd_pr__pfet_01v8[id])
let ta = -1
let tb = -1
meas tran ta when vd=0 rise=1 td=190n
meas tran tb when vd=0 rise=2 td=190n
if tb > ta and ta > 0
  let window = 200e-9 - 2*(tb - ta)
  meas tran vpp pp vd from=$&window to=200n
  meas tran itail_enable avg itail from=$&window to=200n
  let amp_200ns_v = vpp/2
  print amp_200ns_v
  set itail_enable = "$&itail_enable"
else
  echo startup: no oscillation before 200 ns
  set itail_enable = -1
end

let tup = -1
meas tran tup when vd=0.6 rise=1
if tup > 0
  let t_0v6_ns = (tup - 5e-9)*1e9
  print t_0v6_ns
else
  echo startup: amplitude never reached 0.6 V
end
destroy all

* ----------------------------------------------------------------------------
* Settled tail current
* ----------------------------------------------------------------------------
* Reference run with en high from the operating point: the filtered mirror
* gate then sees no enable edge. The tail current is averaged over 40 to
* 60 ns, once the amplitude has settled.
alterparam ten=-1n
reset
save v(xdut.tankp) v(xdut.tankn)
save @m.xdut.xtail.xtail1.msky130_fd_pr__pfet_01v8[id]
tran 5p 60n 0 5p
let itail = 4*abs(@m.xdut.xtail.xtail1.msky130_fd_pr__pfet_01v8[id])
let itail_settled = -1
meas tran itail_settled avg itail from=40n to=60n
if itail_settled > 0 and $itail_enable > 0
  let tail_error_pct = abs($itail_enable - itail_settled)/itail_settled*100
  let tail_ma = itail_settled*1e3
  print tail_error_pct tail_ma
else
  echo startup: tail current not measured
end
.endc
.end
