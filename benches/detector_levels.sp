sullcvco detector output against tank amplitude
* ----------------------------------------------------------------------------
* detector_levels.sp  -  detector levels at four tank amplitudes
* ----------------------------------------------------------------------------
* en is high from the operating point (ten below zero), so the tank starts
* at its own common mode and the kick alone starts the oscillation.
.param vsup={vdd} code=8 vt=0.7 ten=-1n tmode=1 tselect=0 iscale=1
.include harness.inc

* corner probe, 1 V at 27 C and 10 mV/K
iprobe 0     probe 1m
rprobe probe 0     1k tc1=0.01

.options method=gear maxord=2
.save v(xdut.tankp) v(xdut.tankn) v(xdut.det) v(xdut.ref) v(ana) v(vdd) v(probe)

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Tail currents for about 0.5, 0.75, 1.0 and 1.2 V peak at each corner
* ----------------------------------------------------------------------------
* iscale scales the 50 uA reference, so the tail current and the amplitude,
* and also vbn, vbh and with them the detector's sinks and gate bias. The
* replica tracks both. The corner is told apart by supply and temperature,
* and the lists come from 200 ns runs of the present tank.
op
let supply = v(vdd)
let celsius = 27 + 100*(v(probe) - 1)
set scales = ( 0.28 0.45 0.75 1.0 )
if supply < 1.7
  if celsius < 40
    set scales = ( 0.22 0.45 0.6 0.8 )
  else
    set scales = ( 0.45 0.65 0.95 1.3 )
  end
end
if supply > 1.9
  set scales = ( 0.18 0.3 0.6 0.9 )
end

set previous = none
set step_min = 1e9
set ana_step_min = 1e9

foreach point 1 2 3 4
  set tail_scale = $scales[1]
  shift scales
  alterparam iscale = $tail_scale

* ----------------------------------------------------------------------------
* det on ana, 250 ns for the pin to settle
* ----------------------------------------------------------------------------
  alterparam tselect = 0
  reset
  tran 5p 250n 0 5p
  let vd = v(xdut.tankp) - v(xdut.tankn)
  let vpp = -1
  let ana_end = -1
  let ana_early = -1
  let ref_open = -1
  meas tran vpp pp vd from=240n to=250n
  meas tran ana_end avg v(ana) from=240n to=250n
  meas tran ana_early avg v(ana) from=190n to=200n
  meas tran ref_open avg v(xdut.ref) from=240n to=250n
  if vpp < 0 or ana_end < 0 or ana_early < 0 or ref_open < 0
    echo "error: a measure of point $point with det on ana found nothing"
    quit 1
  end
  set amp = "$&vpp"
  set ana_det = "$&ana_end"
  set ana_det_early = "$&ana_early"
  set ref_internal = "$&ref_open"

* ----------------------------------------------------------------------------
* ref on ana, the same length so that both see the same start-up
* ----------------------------------------------------------------------------
  alterparam tselect = 1
  reset
  tran 5p 250n 0 5p
  let ana_end = -1
  let ana_early = -1
  let det_open = -1
  meas tran ana_end avg v(ana) from=240n to=250n
  meas tran ana_early avg v(ana) from=190n to=200n
  meas tran det_open avg v(xdut.det) from=240n to=250n
  if ana_end < 0 or ana_early < 0 or det_open < 0
    echo "error: a measure of point $point with ref on ana found nothing"
    quit 1
  end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* delta takes each internal node from the run in which it does not drive
* the pin. drift is how far ana's delta moved over the last 50 ns.
  let amp_v = $amp/2
  let delta_mv = 1e3*(det_open - $ref_internal)
  let ana_delta_mv = 1e3*($ana_det - ana_end)
  let ana_drift_mv = 1e3*(($ana_det - $ana_det_early) - (ana_end - ana_early))
  let load_pct = 100*(ana_delta_mv/delta_mv - 1)
  echo "iscale_{$point} = $tail_scale"
  echo "amp_{$point}_v = $&amp_v"
  echo "delta_{$point}_mv = $&delta_mv"
  echo "ana_delta_{$point}_mv = $&ana_delta_mv"
  echo "ana_drift_{$point}_mv = $&ana_drift_mv"
  echo "ana_load_{$point}_pct = $&load_pct"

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
.endc
.end
