sullcvco bank capacitance per code and unit Q
* ----------------------------------------------------------------------------
* bank.sp  -  bank alone, small-signal at 2.4 GHz
* ----------------------------------------------------------------------------
.param vsup={vdd} code=0 vt=0.7

* ----------------------------------------------------------------------------
* Bias and control
* ----------------------------------------------------------------------------
vvbh   vbh     0 1.2
vvt    vtune   0 {vt}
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
* Capacitance per code at vtune 0.7 V
* ----------------------------------------------------------------------------
* The port current is (i(vn) - i(vp))/2 for 1 V differential.
set caps = ( )
set real_parts = ( )
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  alterparam code=$code
  reset
  ac lin 1 2.4g 2.4g
  let ydiff = (i(vn) - i(vp))/2
  let cdiff = imag(ydiff)/const.omega*1e15
  let yreal = real(ydiff)
  let cdiff_c{$code}_ff = cdiff
  print cdiff_c{$code}_ff
  set caps = ( $caps "$&cdiff" )
  set real_parts = ( $real_parts "$&yreal" )
  if $code = 00
    let q_bank_c00 = imag(ydiff)/real(ydiff)
    print q_bank_c00
  end
  if $code = 15
    let q_bank_c15 = imag(ydiff)/real(ydiff)
    print q_bank_c15
  end
  destroy all
end

* ----------------------------------------------------------------------------
* Steps between codes against the varactor's range
* ----------------------------------------------------------------------------
* Every step must be positive, so the bands stay in order, and smaller than
* the varactor's range at code 8, so that neighbouring bands overlap.
set ends = ( )
alterparam code=8
foreach volts 0.2 1.2
  alterparam vt=$volts
  reset
  ac lin 1 2.4g 2.4g
  let cvar = imag((i(vn) - i(vp))/2)/const.omega*1e15
  set ends = ( $ends "$&cvar" )
  destroy all
end
compose cap values $caps
compose conductance values $real_parts
compose varactor values $ends

* The eight units that code 8 switches on, as the bank adds them to the
* tank: Q of the admittance added between codes 0 and 8.
let q_unit_on = (cap[8] - cap[0])*1e-15*const.omega/(conductance[8] - conductance[0])
print q_unit_on
let step = cap[1,15] - cap[0,14]
let step_min_ff = vecmin(step)
let step_max_ff = vecmax(step)
let var_range_c08_ff = varactor[1] - varactor[0]
let step_margin_ff = var_range_c08_ff - step_max_ff
print step_min_ff step_max_ff var_range_c08_ff step_margin_ff
.endc
.end
