sullcvco start-up at code 15
* ----------------------------------------------------------------------------
* startup.sp  -  amplitude and tail current 200 ns after enable
* ----------------------------------------------------------------------------
.param vsup={vdd} code=15 vt=1.2 ten=5n tmode=0 tselect=0 iscale=1
.include harness.inc
* A single 1 fC kick at en stands in for the noise. It brings the tank to
* 0.6 V 0.6 to 2.4 ns later than the noise does, which leaves the amplitude
* at 200 ns no easier to meet.
.param tkick=1 qkick=1f

* Only amplitudes and currents are read, so the truncation limit is
* loosened and the step stays at its ceiling (below): at 10 ps and tt the
* amplitude at 200 ns moved from 1.06487 to 1.06531 V and the tail error
* from 0.042 to 0.041 %, in 45 against 56 CPU seconds.
.options method=trap trtol=20

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Enable at 5 ns
* ----------------------------------------------------------------------------
* Code 15 at the varactor's high-capacitance end has the lowest Rp and the
* most switches on, so it gives the lowest amplitude.
save v(xdut.tankp) v(xdut.tankn) v(xdut.xmacro.xtail.gate) v(xdut.xmacro.xtail.irefi)
save @m.xdut.xmacro.xtail.xtail1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xmacro.xtail.xtail1.msky130_fd_pr__pfet_01v8[gm]
* Only amplitudes and currents are read, so the step is 20 ps. At tt,
* with reltol 1e-3, it read 1.06253 V at 200 ns against 1.06531 V at 10 ps
* and reltol 1e-4 (peak-to-peak of samples, up to 1.1 % low at 20 ps),
* and the tail error at 0.043 against 0.041 %, in 44 % fewer Newton
* iterations.
tran 20p 205n 0 20p
let vd = v(xdut.tankp) - v(xdut.tankn)
let ta = -1
let tb = -1
meas tran ta when vd=0 rise=1 td=190n
meas tran tb when vd=0 rise=2 td=190n
if tb > ta and ta > 0
  let window = 200e-9 - 2*(tb - ta)
  meas tran vpp pp vd from=$&window to=200n
  let amp_200ns_v = vpp/2
  print amp_200ns_v
else
  echo startup: no oscillation before 200 ns
  let window = 190e-9
end

let tup = -1
meas tran tup when vd=0.6 rise=1
if tup > 0
  let t_0v6_ns = (tup - 5e-9)*1e9
  print t_0v6_ns
else
  echo startup: amplitude never reached 0.6 V
end

* ----------------------------------------------------------------------------
* Tail current against its settled value
* ----------------------------------------------------------------------------
* The settled tail current is the one with the filtered gate back at the
* unfiltered reference node irefi, microseconds later. Its distance is taken
* from the gate's offset times the tail gm, both averaged over the same two
* cycles. A second run with en high from the operating point is no fair
* reference here: at ss_cold the core's balance point needs more than
* 1.62 V, so that run starts with the tail in triode and kicks the gate
* itself.
let itail = 4*abs(@m.xdut.xmacro.xtail.xtail1.msky130_fd_pr__pfet_01v8[id])
let gmtail = 4*abs(@m.xdut.xmacro.xtail.xtail1.msky130_fd_pr__pfet_01v8[gm])
let offset = v(xdut.xmacro.xtail.irefi) - v(xdut.xmacro.xtail.gate)
let itail_avg = -1
let gm_avg = -1
let offset_avg = 0
meas tran itail_avg avg itail from=$&window to=200n
meas tran gm_avg avg gmtail from=$&window to=200n
meas tran offset_avg avg offset from=$&window to=200n
if itail_avg > 0 and gm_avg > 0
  let itail_settled = itail_avg - gm_avg*offset_avg
  let tail_error_pct = abs(gm_avg*offset_avg)/itail_settled*100
  let tail_ma = itail_avg*1e3
  let gate_offset_mv = offset_avg*1e3
  print tail_error_pct tail_ma gate_offset_mv
else
  echo startup: tail current not measured
end
.endc
.end
