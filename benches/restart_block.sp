sullcvco restart sequence alone, pd falling at 0.5 us
* ----------------------------------------------------------------------------
* restart_block.sp  -  restart sequencer alone, pd released at 0.5 us
* ----------------------------------------------------------------------------
.include ../cells/sullcvco_restart.spice

.param vsup = {vdd}

* ----------------------------------------------------------------------------
* Supply and pd, falling from vdd at 0.5 us in 100 ps through 1 kOhm
* ----------------------------------------------------------------------------
vsupply vdd   0    {vsup}
vpd     pds   0    pwl(0 {vsup} 0.5u {vsup} 0.5001u 0)
rpd     pds   pd   1k
vhalf   half  0    {vsup/2}

xdut    pd pdb d0 d0b byp start vdd 0 sullcvco_restart

* ----------------------------------------------------------------------------
* Loads: the cbias diode on start, about 10 fF on the other outputs
* ----------------------------------------------------------------------------
vstart  start cbias 0
xmbn    cbias cbias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
cd0     d0    0    10f
cd0b    d0b   0    10f
cbyp    byp   0    10f

.control
set num_threads=1
save v(byp) v(d0) v(half) i(vstart)

* The delays are microseconds long, so the step is capped at 20 ns only.
tran 20n 15u 0 20n
let tbyp = -1
let td0 = -1
let istart = -1
meas tran tbyp when v(byp)=v(half) fall=1 td=0.6u
meas tran td0 when v(d0)=v(half) rise=1 td=0.5u
meas tran istart find i(vstart) at=1u
if tbyp < 0 or td0 < 0 or istart < 0
  echo "error: a measure found nothing"
  quit 1
end

* figure, the first stage's delay, and the start current while pd and d1 are low
let byp_off_us = 1e6*(tbyp - 0.5u)
let d0_on_us = 1e6*(td0 - 0.5u)
let start_ua = 1e6*istart
echo "byp_off_us = $&byp_off_us"
echo "d0_on_us = $&d0_on_us"
echo "start_ua = $&start_ua"
.endc
.end
