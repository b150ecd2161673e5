sullcvco band edges at every code
* ----------------------------------------------------------------------------
* bands.sp  -  band edges and least overlap of adjacent bands
* ----------------------------------------------------------------------------
.param vsup={vdd} code=0 vt=0.2 ten=1n tmode=0 tselect=0 iscale=1
.include harness.inc
* single start-up kick
.param tkick=1 qkick=1f

* The trapezoidal rule reads the tank's frequency low by about (w h)^2/12,
* 0.05 % at a 5 ps step and 0.19 % at 10 ps; gear at 5 ps reads it up to
* 0.2 % low. An overlap is a difference of neighbouring band edges, so
* this bench takes 20 ps at a loosened truncation limit, which keeps the
* step at its ceiling. Each edge it prints then reads 0.45 to 0.66 %
* below its 10 ps figure, and the least overlap read 20.79 against
* 21.07 MHz.
.options method=trap trtol=20

.control
set num_threads=1

* ----------------------------------------------------------------------------
* 32 runs
* ----------------------------------------------------------------------------
* vtune 0.2 V gives a band's top (varactor low) and 1.2 V its bottom. Each
* run counts 25 cycles from 45 ns and prints the drift across them, the
* first ten cycles against the last ten. From 28 ns the frequency was still
* settling with the tail node (0.77 MHz of drift at code 0, tt), with the
* time constant that the tuning bench gives. A reset drops the save list, so it is
* given again each run.
set failed = 0
set tops = ( )
set bottoms = ( )
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  foreach volts 0.2 1.2
    alterparam code=$code
    alterparam vt=$volts
    reset
    save v(xdut.tankp) v(xdut.tankn)
    tran 20p 62n 0 20p
    let vd = v(xdut.tankp) - v(xdut.tankn)
    let t1 = -1
    let t2 = -1
    let t11 = -1
    let t16 = -1
    meas tran t1 when vd=0 rise=1 td=45n
    meas tran t11 when vd=0 rise=11 td=45n
    meas tran t16 when vd=0 rise=16 td=45n
    meas tran t2 when vd=0 rise=26 td=45n
    meas tran vpp pp vd from=45n to=62n
    if t2 > t16 and t16 > t11 and t11 > t1 and t1 > 0 and vpp > 0.2
      let drift_mhz = abs(10/(t11 - t1) - 10/(t2 - t16))/1e6
      print drift_mhz
      let fghz = 25/(t2 - t1)/1e9
    else
      echo bands: code $code did not oscillate at vtune $volts
      let fghz = 0
      set failed = 1
    end
    if $volts = 0.2
      set tops = ( $tops "$&fghz" )
    else
      set bottoms = ( $bottoms "$&fghz" )
    end
    destroy all
  end
end

* ----------------------------------------------------------------------------
* Edges and overlap
* ----------------------------------------------------------------------------
* A higher code lies lower, so band c+1 overlaps band c by its top minus
* the bottom of band c.
if $failed = 0
  compose top values $tops
  compose bottom values $bottoms
  let index = 0
  foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
    let f_hi_c{$code}_ghz = top[index]
    let f_lo_c{$code}_ghz = bottom[index]
    print f_hi_c{$code}_ghz f_lo_c{$code}_ghz
    let index = index + 1
  end
  let overlap = (top[1,15] - bottom[0,14])*1e3
  let overlap_min_mhz = vecmin(overlap)
  print overlap_min_mhz
end
.endc
.end
