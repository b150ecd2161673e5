sullcvco supply pushing at code 8
* ----------------------------------------------------------------------------
* pushing.sp  -  frequency against supply and tail headroom
* ----------------------------------------------------------------------------
.param vsup={vdd} code=8 vt=0.7 ten=1n tmode=0 tselect=0 iscale=1
.include harness.inc
* single start-up kick
.param tkick=1 qkick=1f

* The trapezoidal rule reads the tank's frequency low by about (w h)^2/12,
* 0.05 % at a 5 ps step and 0.19 % at 10 ps; gear at 5 ps reads it up to
* 0.2 % low. Pushing is a difference of frequencies within 2 % of each
* other, so this bench takes 20 ps, at which each frequency reads about
* 0.75 % low, at a loosened truncation limit, which keeps the step at its
* ceiling: the steepest segment read 3.56 MHz/V at tt at 10 and 20 ps,
* and 3.78 against 3.89 MHz/V at ss_cold.
.options method=trap trtol=20

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Three supplies, whatever the corner's vdd
* ----------------------------------------------------------------------------
* Frequency is counted over 40 cycles from 70 ns, as in the tuning bench,
* with the drift across them (first ten cycles against the last ten). The
* tail margin is taken in the same window at 1.62 V: time-averaged Vsd of
* the tail device minus its |Vdsat|. A reset drops the save list, so it is
* given again each run.
set failed = 0
set freqs = ( )
foreach supply 1.62 1.80 1.98
  alterparam vsup=$supply
  reset
  save v(xdut.tankp) v(xdut.tankn) v(xdut.xmacro.xtail.drain)
  save @m.xdut.xmacro.xtail.xtail1.msky130_fd_pr__pfet_01v8[vdsat]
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
    echo pushing: no oscillation at $supply V
    let fmhz = 0
    set failed = 1
  end
  set freqs = ( $freqs "$&fmhz" )

  if $supply = 1.62
    let vsd = $supply - v(xdut.xmacro.xtail.drain)
    let vdsat_tail = abs(@m.xdut.xmacro.xtail.xtail1.msky130_fd_pr__pfet_01v8[vdsat])
    let vsd_avg = -1
    let vdsat_avg = -1
    meas tran vsd_avg avg vsd from=70n to=91n
    meas tran vdsat_avg avg vdsat_tail from=70n to=91n
    if vsd_avg > 0 and vdsat_avg > 0
      let tail_margin_mv = (vsd_avg - vdsat_avg)*1e3
      print tail_margin_mv
    else
      echo pushing: tail Vsd or Vdsat not measured
    end
  end
  destroy all
end

* ----------------------------------------------------------------------------
* Steepest segment
* ----------------------------------------------------------------------------
if $failed = 0
  let f_1v62_ghz = $freqs[1]/1e3
  let f_1v80_ghz = $freqs[2]/1e3
  let f_1v98_ghz = $freqs[3]/1e3
  let low_segment = abs($freqs[2] - $freqs[1])/0.18
  let high_segment = abs($freqs[3] - $freqs[2])/0.18
  let mhz_per_v = max(low_segment, high_segment)
  print f_1v62_ghz f_1v80_ghz f_1v98_ghz mhz_per_v
end
.endc
.end
