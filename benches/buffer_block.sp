sullcvco clock buffer duty cycle at 2.4 GHz
* ----------------------------------------------------------------------------
* buffer_block.sp  -  clock buffer alone into the divider's first stage
* ----------------------------------------------------------------------------
.include ../cells/sullcvco_buffer.spice
.include ../cells/sullcvco_tspc.spice

.param vsup = {vdd}
.param fin  = 2.4e9
.param amp  = 0.5
.param vcm  = 0.5

* ----------------------------------------------------------------------------
* Supply, enable and power-down
* ----------------------------------------------------------------------------
vsupply vdd  0   {vsup}
ren     vdd  en  1k
rpd     pd   0   1k

* ----------------------------------------------------------------------------
* Tank stand-in, 250 Ohm a side
* ----------------------------------------------------------------------------
vinp    srcp 0   dc {vcm} sin({vcm}  {amp/2} {fin} 0 0 0)
vinn    srcn 0   dc {vcm} sin({vcm} {-amp/2} {fin} 0 0 0)
rsp     srcp tankp 250
rsn     srcn tankn 250

* ----------------------------------------------------------------------------
* Bias, 25 uA into a 5/1 diode
* ----------------------------------------------------------------------------
ibn     vdd  vbn 25u
xmbn    vbn  vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* Buffer, pin load and the divider's first stage
* ----------------------------------------------------------------------------
xbuf    tankp tankn en pd clk vbn vdd 0 sullcvco_buffer
cclk    clk  0   20f
xtspc   clk  q   0 vdd 0 sullcvco_tspc
vhalf   half 0   {vsup/2}

.control
set num_threads=1
save v(clk) v(half)
tran 5p 20n 0 5p

* Duty cycle over four periods after 10 ns of settling
meas tran r1 when v(clk)=v(half) rise=1 td=10n
meas tran f1 when v(clk)=v(half) fall=1 td=r1
meas tran r2 when v(clk)=v(half) rise=1 td=f1
meas tran f2 when v(clk)=v(half) fall=1 td=r2
meas tran r3 when v(clk)=v(half) rise=1 td=f2
meas tran f3 when v(clk)=v(half) fall=1 td=r3
meas tran r4 when v(clk)=v(half) rise=1 td=f3
meas tran f4 when v(clk)=v(half) fall=1 td=r4
meas tran r5 when v(clk)=v(half) rise=1 td=f4
let clk_duty_pct = 100*(f1 - r1 + f2 - r2 + f3 - r3 + f4 - r4)/(r5 - r1)
echo "clk_duty_pct = $&clk_duty_pct"
.endc
.end
