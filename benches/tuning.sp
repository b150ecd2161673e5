sullcvco tuning range and fine-tuning gain
* ----------------------------------------------------------------------------
* tuning.sp  -  band edges and fine-tuning gain
* ----------------------------------------------------------------------------
.param vsup={vdd} code=0 vt=0.2 ten=1n tmode=0 tselect=0 iscale=1
.include harness.inc
* single start-up kick
.param tkick=1 qkick=1f

* The trapezoidal rule reads the tank's frequency low by about (w h)^2/12,
* 0.05 % at a 5 ps step and 0.19 % at 10 ps; gear at 5 ps reads it up to
* 0.2 % low. Code 15's range end has an upper limit, on which side a low
* reading passes, so its run keeps 5 ps. Code 0's has a lower limit, on
* which side a low reading fails, so its run takes 10 ps: at ss_cold it
* read 2.73573 against 2.74020 GHz at 5 ps. The gain is a difference of
* frequencies 0.1 V apart, so its six runs take 20 ps, at which the
* trapezoidal rule reads the tank 0.75 % low: at tt the gains read 1.3 to
* 1.6 % below their 10 ps figures. The truncation limit is loosened, which
* keeps the step at its ceiling.
.options method=trap trtol=20

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Range ends
* ----------------------------------------------------------------------------
* Higher vtune inverts the varactor, so 1.2 V is its high-capacitance end.
* Each run counts 40 cycles from 70 ns and prints the drift across them,
* the first ten cycles against the last ten. After enable the envelope
* and the tail node's 16 pF behind 500 Ohm settle together with a time
* constant of 13 ns at tt and about 20 ns at ss_cold, and the frequency
* with them; from 55 ns the drift reached 0.58 MHz at ss_cold. A reset
* drops the save list, so it is given again each run.
set failed = 0

alterparam code=0
alterparam vt=0.2
reset
save v(xdut.tankp) v(xdut.tankn)
tran 10p 91n 0 10p
let vd = v(xdut.tankp) - v(xdut.tankn)
let t1 = -1
let t2 = -1
let t11 = -1
let t31 = -1
meas tran t1 when vd=0 rise=1 td=70n
meas tran t11 when vd=0 rise=11 td=70n
meas tran t31 when vd=0 rise=31 td=70n
meas tran t2 when vd=0 rise=41 td=70n
meas tran vpp pp vd from=70n to=91n
if t2 > t31 and t31 > t11 and t11 > t1 and t1 > 0 and vpp > 0.2
  let drift_mhz = abs(10/(t11 - t1) - 10/(t2 - t31))/1e6
  print drift_mhz
  let f_high_ghz = 40/(t2 - t1)/1e9
  print f_high_ghz
else
  echo tuning: code 0 did not oscillate
end
destroy all

alterparam code=15
alterparam vt=1.2
reset
save v(xdut.tankp) v(xdut.tankn)
tran 5p 91n 0 5p
let vd = v(xdut.tankp) - v(xdut.tankn)
let t1 = -1
let t2 = -1
let t11 = -1
let t31 = -1
meas tran t1 when vd=0 rise=1 td=70n
meas tran t11 when vd=0 rise=11 td=70n
meas tran t31 when vd=0 rise=31 td=70n
meas tran t2 when vd=0 rise=41 td=70n
meas tran vpp pp vd from=70n to=91n
if t2 > t31 and t31 > t11 and t11 > t1 and t1 > 0 and vpp > 0.2
  let drift_mhz = abs(10/(t11 - t1) - 10/(t2 - t31))/1e6
  print drift_mhz
  let f_low_ghz = 40/(t2 - t1)/1e9
  print f_low_ghz
else
  echo tuning: code 15 did not oscillate
end
destroy all

* ----------------------------------------------------------------------------
* Fine-tuning gain at code 8
* ----------------------------------------------------------------------------
* 0.1 V steps, one-sided at the ends of vtune and centred at 0.7 V
alterparam code=8
set freqs = ( )
foreach volts 0.2 0.3 0.65 0.75 1.1 1.2
  alterparam vt=$volts
  reset
  save v(xdut.tankp) v(xdut.tankn)
  tran 20p 91n 0 20p
  let vd = v(xdut.tankp) - v(xdut.tankn)
  let t1 = -1
  let t2 = -1
  let t11 = -1
  let t31 = -1
  meas tran t1 when vd=0 rise=1 td=70n
  meas tran t11 when vd=0 rise=11 td=70n
  meas tran t31 when vd=0 rise=31 td=70n
  meas tran t2 when vd=0 rise=41 td=70n
  meas tran vpp pp vd from=70n to=91n
  if t2 > t31 and t31 > t11 and t11 > t1 and t1 > 0 and vpp > 0.2
    let drift_mhz = abs(10/(t11 - t1) - 10/(t2 - t31))/1e6
    print drift_mhz
    let fmhz = 40/(t2 - t1)/1e6
  else
    echo tuning: code 8 did not oscillate at vtune $volts
    let fmhz = 0
    set failed = 1
  end
  set freqs = ( $freqs "$&fmhz" )
  destroy all
end

if $failed = 0
  let kvco_0v2_mhz_per_v = ($freqs[2] - $freqs[1])/0.1
  let kvco_0v7_mhz_per_v = ($freqs[4] - $freqs[3])/0.1
  let kvco_1v2_mhz_per_v = ($freqs[6] - $freqs[5])/0.1
  print kvco_0v2_mhz_per_v kvco_0v7_mhz_per_v kvco_1v2_mhz_per_v
end
.endc
.end
