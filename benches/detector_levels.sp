sullcvco detector output against tank amplitude
* ----------------------------------------------------------------------------
* detector_levels.sp  -  detector levels at four tank amplitudes
* ----------------------------------------------------------------------------
.param vsup={vdd} code=8 vt=0.7 ten=1n tmode=1 tselect=0 iscale=1
.include harness.inc

.options method=gear maxord=2
.save v(xdut.tankp) v(xdut.tankn) v(xdut.det) v(xdut.ref) v(ana)
.tran 5p 300n 0 5p

.control
set num_threads=1

* ----------------------------------------------------------------------------
* One operating point and transient for each tail current and tsel
* ----------------------------------------------------------------------------
* iscale scales the 50 uA reference, so the tail current and with it the
* amplitude, and also vbn and the detector's sinks; the replica tracks.
* Levels are averaged over the last 10 ns (24 cycles). ana is also read
* 50 ns earlier to show that the pin has settled.
set scales = ( 0.5 )
foreach point 1
  set scale = $scales[1]
  shift scales
  alterparam iscale = $scale

  * det on ana
  alterparam tselect = 0
  reset
  run
  let vd = v(xdut.tankp) - v(xdut.tankn)
  let vpp = -1
  meas tran vpp pp vd from=290n to=300n
  meas tran det avg v(xdut.det) from=290n to=300n
  meas tran ref_loaded avg v(xdut.ref) from=290n to=300n
  meas tran ana_det avg v(ana) from=290n to=300n
  meas tran ana_det_early avg v(ana) from=240n to=250n

  * ref on ana
  alterparam tselect = 1
  reset
  run
  meas tran det_loaded avg v(xdut.det) from=290n to=300n
  meas tran ref avg v(xdut.ref) from=290n to=300n
  meas tran ana_ref avg v(ana) from=290n to=300n

  let amp = vpp/2
  let delta_mv = 1e3*(det - ref)
  let ana_delta_mv = 1e3*(ana_det - ana_ref)
  let ana_settle_mv = 1e3*(ana_det - ana_det_early)
  let load_error_pct = 100*(ana_delta_mv/delta_mv - 1)
  echo "amp_{$point}_v = $&amp"
  echo "delta_{$point}_mv = $&delta_mv"
  echo "ana_delta_{$point}_mv = $&ana_delta_mv"
  echo "ana_settle_{$point}_mv = $&ana_settle_mv"
  echo "load_error_{$point}_pct = $&load_error_pct"
  echo "det_{$point}_v = $&det"
  echo "ref_{$point}_v = $&ref"
end
.endc
.end
