sullcvco detector output against tank amplitude
* ----------------------------------------------------------------------------
* detector_levels.sp  -  detector levels at four tank amplitudes
* ----------------------------------------------------------------------------
.param vsup={vdd} amp=0.5 tselect=0
.include ../cells/sullcvco.spice

* ----------------------------------------------------------------------------
* Bias, detector and test mux
* ----------------------------------------------------------------------------
* en is held low: the tail current then flows in the dump branch, which sits
* at the core's tail voltage, so vbh and vbn are those of the running VCO.
vsupply vdd 0 {vsup}
xtail   vdd 0 iref en 0 vdd vdd 0 0 cbias tail vbh vbn sullcvco_tail
xdet    tankp tankn det ref vbh vbn vdd 0          sullcvco_detector
xtest   det ref divt tm tsel 0 ana tclk vdd 0      sullcvco_test

iiref   iref 0 50u
riref   iref 0 1meg
ciref   iref 0 1p
ven     en     0 0
vtm     tm_s   0 {vsup}
vtsel   tsel_s 0 {vsup*tselect}
rtm     tm_s   tm   1k
rtsel   tsel_s tsel 1k
rdivt   divt   0    10k
rtail   tail   0    100k

* ----------------------------------------------------------------------------
* Tank drive, 2.4 GHz
* ----------------------------------------------------------------------------
* The tank's loaded impedance is a few hundred Ohm per side, so each half
* is driven through 150 Ohm. The amplitude is read at the tank nodes.
.param vcm=0.8
vtp     drivep 0 sin({vcm} {amp/2} 2.4g 0 0 0)
vtn     driven 0 sin({vcm} {amp/2} 2.4g 0 0 180)
rtp     drivep tankp 150
rtn     driven tankn 150

* ----------------------------------------------------------------------------
* Pin loads
* ----------------------------------------------------------------------------
cana    ana   0 10p
rana    ana   0 1meg
ctclk   tclk  0 1p

.options method=gear maxord=2
.control
set num_threads=1

set amplitudes = ( 0.5 0.75 1.0 1.2 )
set step_min = 1e9
set ana_step_min = 1e9
set load_max = 0

foreach point 1 2 3 4
  set drive = $amplitudes[1]
  shift amplitudes
  alterparam amp = $drive

* ----------------------------------------------------------------------------
* det on ana, 200 ns for the pin to settle
* ----------------------------------------------------------------------------
  alterparam tselect = 0
  reset
  save v(tankp) v(tankn) v(det) v(ref) v(ana)
  * levels only: a 10 ps step moved them by under 0.25 mV from 5 ps at tt,
  * and 15 ps by up to 0.8 % (1.7 mV at 1.2 V) from 10 ps
  tran 15p 200n 0 15p
  let vd = v(tankp) - v(tankn)
  let vpp = -1
  let ana_end = -1
  let ana_early = -1
  let ref_open = -1
  meas tran vpp pp vd from=190n to=200n
  meas tran ana_end avg v(ana) from=190n to=200n
  meas tran ana_early avg v(ana) from=140n to=150n
  meas tran ref_open avg v(ref) from=190n to=200n
  if vpp < 0 or ana_end < 0 or ana_early < 0 or ref_open < 0
    echo "error: a measure of point $point with det on ana found nothing"
    quit 1
  end
  set amp_pp = "$&vpp"
  set ana_det = "$&ana_end"
  set ana_det_early = "$&ana_early"
  set ref_internal = "$&ref_open"

* ----------------------------------------------------------------------------
* ref on ana
* ----------------------------------------------------------------------------
  alterparam tselect = 1
  reset
  save v(tankp) v(tankn) v(det) v(ref) v(ana)
  tran 15p 200n 0 15p
  let ana_end = -1
  let ana_early = -1
  let det_open = -1
  meas tran ana_end avg v(ana) from=190n to=200n
  meas tran ana_early avg v(ana) from=140n to=150n
  meas tran det_open avg v(det) from=190n to=200n
  if ana_end < 0 or ana_early < 0 or det_open < 0
    echo "error: a measure of point $point with ref on ana found nothing"
    quit 1
  end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* delta takes each internal node from the run in which it does not drive
* the pin. drift is how far ana's delta moved over the last 50 ns.
  let amp_v = $amp_pp/2
  let delta_mv = 1e3*(det_open - $ref_internal)
  let ana_delta_mv = 1e3*($ana_det - ana_end)
  let ana_drift_mv = 1e3*(($ana_det - $ana_det_early) - (ana_end - ana_early))
  let load_pct = 100*(ana_delta_mv/delta_mv - 1)
  echo "amp_{$point}_v = $&amp_v"
  echo "delta_{$point}_mv = $&delta_mv"
  echo "ana_delta_{$point}_mv = $&ana_delta_mv"
  echo "ana_drift_{$point}_mv = $&ana_drift_mv"
  echo "ana_load_{$point}_pct = $&load_pct"
  if abs(load_pct) > $load_max
    let load_abs = abs(load_pct)
    set load_max = "$&load_abs"
  end

  if $point > 1
    let step = delta_mv - $previous
    let ana_step = ana_delta_mv - $ana_previous
    if step < $step_min
      set step_min = "$&step"
    end
    if ana_step < $ana_step_min
      set ana_step_min = "$&ana_step"
    end
  end
  set previous = "$&delta_mv"
  set ana_previous = "$&ana_delta_mv"
end

* smallest rise between neighbouring amplitudes, positive when monotonic
echo "delta_step_min_mv = $step_min"
echo "ana_step_min_mv = $ana_step_min"

* largest share by which the pin's reading departs from the internal one
echo "ana_load_max_pct = $load_max"
.endc
.end
