sullcvco power-down, restart and enable
* ----------------------------------------------------------------------------
* power_down.sp  -  supply current in power-down, bias restart, enable
* ----------------------------------------------------------------------------
.param vsup={vdd} code=15 vt=1.2 ten=22u tmode=1 tselect=0 iscale=1
.include harness.inc
* pd high from the start, falling at 2 us with en low; en at 22 us
.param pdstart=1 tpd=2u tkick=1 qkick=10f

* reltol at 1e-4 in place of the configuration's 1e-3: the restart is read
* against 2 % of the tail current at its operating point, and at 1e-3 the
* tail still stood 2.1 % off it at 21.9 us at tt, so that restart_us read
* as never settled, against 2.23 us at 1e-4. vntol and abstol stay at
* their defaults too, for the microampere currents in power-down.
.options method=trap reltol=1e-4 vntol=1e-6 abstol=1e-12

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Settled bias, pd low and en low
* ----------------------------------------------------------------------------
alterparam tpd=0
alterparam pdstart=0
reset
op
let itail_settled = 4*abs(@m.xdut.xmacro.xtail.xtail1.msky130_fd_pr__pfet_01v8[id])
let casc_settled = v(xdut.xmacro.xtail.casc)
let idd_standby_ma = -1e3*i(vsupply)
print itail_settled casc_settled idd_standby_ma
set itail_settled = "$&itail_settled"
set casc_settled = "$&casc_settled"
destroy all

* ----------------------------------------------------------------------------
* Power-down, restart and enable in one run
* ----------------------------------------------------------------------------
* The core is idle until 22 us, so the step is left to the truncation
* error and grows to 50 ns; while the core runs it falls near 8 ps. The
* kick is 10 fC, because at such steps a 1 fC start was damped away at
* ss_hot under gear. The trapezoidal rule at the default trtol took a
* third of the time of gear at trtol=1 (51 against 150 s at tt), read the
* amplitude at 200 ns within 0.05 % of its own at trtol=1 and the restart
* figures within 0.1 %; gear at trtol=1 read the amplitude 0.5 % higher at
* tt and 2.7 % higher at ss_hot, where it is still rising at 200 ns.
alterparam tpd=2u
alterparam pdstart=1
reset
save i(vsupply) i(vvt) v(xdut.tankp) v(xdut.tankn) v(xdut.xmacro.xtail.casc) v(iref) v(clk) v(div16) v(tclk) v(ana)
save @m.xdut.xmacro.xtail.xtail1.msky130_fd_pr__pfet_01v8[id]
tran 1n 22.2u 0 50n
let itail = 4*abs(@m.xdut.xmacro.xtail.xtail1.msky130_fd_pr__pfet_01v8[id])
let idd = -i(vsupply)

* power-down, over the last microsecond before pd falls
meas tran idd_pd avg idd from=1u to=2u
meas tran vref_pd avg v(iref) from=1u to=2u
meas tran ivt_pd avg i(vvt) from=1u to=2u
meas tran clk_pd max v(clk) from=1u to=2u
meas tran div16_pd max v(div16) from=1u to=2u
meas tran tclk_pd max v(tclk) from=1u to=2u
let idd_pd_ua = 1e6*idd_pd
let iref_pd_mv = 1e3*vref_pd
let out_pd_mv = 1e3*max(clk_pd, max(div16_pd, tclk_pd))
* The varactor's wells sit on vbh, which falls to vss, so a vtune held up
* by the loop filter in power-down forward-biases their junctions.
let vtune_pd_ua = -1e6*ivt_pd
print idd_pd_ua iref_pd_mv out_pd_mv vtune_pd_ua

* Restart. casc comes up from vss, so the cascode is valid once casc is
* within 0.1 V of its settled level, and the tail is on once it passes
* 10 % of its settled current; the order is the time between them.
let casc_low = $casc_settled - 0.1
let tail_share = itail/$itail_settled
let t_casc = -1
let t_tail = -1
meas tran t_casc when v(xdut.xmacro.xtail.casc)=casc_low rise=1
meas tran t_tail when tail_share=0.1 rise=1
let casc_lead_ns = 1e9*(t_tail - t_casc)
meas tran tail_peak max tail_share from=2u to=22u
let restart_peak_pct = 100*tail_peak
let tail_error = 100*abs(tail_share - 1)
let t_settle = -1
meas tran t_settle when tail_error=2 cross=last from=2u to=22u
let restart_us = 1e6*(t_settle - 2u)
* still outside the band at the end counts as never settled
meas tran tail_end find tail_share at=21.9u
if abs(tail_end - 1) > 0.02
  let restart_us = 99
end
print casc_lead_ns restart_peak_pct restart_us

* enable after the restart, amplitude over the last two cycles at 200 ns
let vd = v(xdut.tankp) - v(xdut.tankn)
let ta = -1
let tb = -1
meas tran ta when vd=0 rise=1 td=22.19u
meas tran tb when vd=0 rise=3 td=22.19u
let vpp = -1
meas tran vpp pp vd from=ta to=tb
let amp_restart_v = vpp/2
print amp_restart_v
.endc
.end
