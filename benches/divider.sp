sullcvco divide-by-16 division ratio at 3.1 GHz
* ----------------------------------------------------------------------------
* divider.sp  -  divider alone, clocked rail to rail, enabled
* ----------------------------------------------------------------------------
.include ../cells/sullcvco_divider.spice

.param vsup = {vdd}
.param fin  = 3.1e9
.param edge = 30p

* ----------------------------------------------------------------------------
* Supply, controls and clock, 30 ps edges through 200 Ohm
* ----------------------------------------------------------------------------
vsupply vdd   0 {vsup}
vhalf   half  0 {vsup/2}
ven     en_s  0 {vsup}
vpd     pd_s  0 0
ren     en_s  en 1k
rpd     pd_s  pd 1k
vclk    clk_s 0 pulse(0 {vsup} 0 {edge} {edge} {0.5/fin - edge} {1/fin})
rclk    clk_s clk 200

* ----------------------------------------------------------------------------
* Divider, the PLL's load on div16 and the test mux's on divt
* ----------------------------------------------------------------------------
xdut    clk en pd div16 divt vdd 0 sullcvco_divider
cdiv    div16 0 20f
cdivt   divt  0 3f

.control
set num_threads=1
save v(div16) v(half)

* The ratio is the input frequency times the mean div16 period over
* twelve periods, after two periods of settling.
tran 2p 83n 0 5p
meas tran t1 when v(div16)=v(half) rise=3
meas tran t2 when v(div16)=v(half) rise=15
let ratio_3g1 = 3.1e9*(t2 - t1)/12
print ratio_3g1
.endc
.end
