sullcvco TSPC stage division ratio at 3.1 GHz
* ----------------------------------------------------------------------------
* tspc.sp  -  one TSPC stage, clocked rail to rail, next stage as load
* ----------------------------------------------------------------------------
.include ../cells/sullcvco_tspc.spice

.param vsup = {vdd}
.param fin  = 3.1e9
.param edge = 30p

* ----------------------------------------------------------------------------
* Supply and clock, 30 ps edges through 200 Ohm
* ----------------------------------------------------------------------------
vsupply vdd   0 {vsup}
vhalf   half  0 {vsup/2}
vclk    clk_s 0 pulse(0 {vsup} 0 {edge} {edge} {0.5/fin - edge} {1/fin})
rclk    clk_s ck 200

* ----------------------------------------------------------------------------
* Stage under test and the next stage as its load
* ----------------------------------------------------------------------------
xdut    ck q  0 vdd 0 sullcvco_tspc
xnext   q  q2 0 vdd 0 sullcvco_tspc

.control
set num_threads=1
save v(q) v(half)

* The ratio is the input frequency times the mean q period over four
* periods, after three periods of settling.
tran 2p 5.6n 0 5p
meas tran t1 when v(q)=v(half) rise=4
meas tran t2 when v(q)=v(half) rise=8
let ratio_3g1 = 3.1e9*(t2 - t1)/4
print ratio_3g1
.endc
.end
