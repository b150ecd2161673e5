sullcvco bank capacitance at the ends of the tuning range
* ----------------------------------------------------------------------------
* bank_ends.sp  -  bank alone, small-signal at 2.4 GHz
* ----------------------------------------------------------------------------
.param vsup={vdd} code=0 vt=0.2

* ----------------------------------------------------------------------------
* Bias and control
* ----------------------------------------------------------------------------
vvbh   vbh     0 1.2
vvt    vtune_s 0 {vt}
rvt    vtune_s vtune 10k
vcode0 code0_s 0 {vsup*(code-2*floor(code/2))}
vcode1 code1_s 0 {vsup*(floor(code/2)-2*floor(code/4))}
vcode2 code2_s 0 {vsup*(floor(code/4)-2*floor(code/8))}
vcode3 code3_s 0 {vsup*floor(code/8)}
rcode0 code0_s code0 1k
rcode1 code1_s code1 1k
rcode2 code2_s code2 1k
rcode3 code3_s code3 1k

* ----------------------------------------------------------------------------
* Differential drive, 1 V across the port on the tank common mode
* ----------------------------------------------------------------------------
vcm    cm      0 0.55
vp     tankp   cm dc 0 ac 0.5
vn     tankn   cm dc 0 ac 0.5 180
xbank  tankp tankn code0 code1 code2 code3 vtune vbh 0 sullcvco_bank

.control
set num_threads=1
let omega = 2*pi*2.4e9

* ----------------------------------------------------------------------------
* Code 0 at vtune 0.2 V and code 15 at vtune 1.2 V
* ----------------------------------------------------------------------------
* The port current is (i(vn) - i(vp))/2 for 1 V differential.
ac lin 1 2.4g 2.4g
let c_low_ff = imag((i(vn) - i(vp))/2)/const.omega*1e15
print c_low_ff
destroy all

alterparam code=15
alterparam vt=1.2
reset
ac lin 1 2.4g 2.4g
let c_high_ff = imag((i(vn) - i(vp))/2)/const.omega*1e15
print c_high_ff
.endc
.end
