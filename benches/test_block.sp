sullcvco test mux alone, on-resistance of the det gate
* ----------------------------------------------------------------------------
* test_block.sp  -  det transmission gate on-resistance, ana to det
* ----------------------------------------------------------------------------
.include ../cells/sullcvco_test.spice

.param vsup = {vdd}

* ----------------------------------------------------------------------------
* Supply and controls, tm high, tsel, pd and divt low, through 1 kOhm
* ----------------------------------------------------------------------------
vsupply vdd    0 {vsup}
vtm     tm_s   0 {vsup}
vtsel   tsel_s 0 0
vpd     pd_s   0 0
vdivt   divt_s 0 0
rtm     tm_s   tm   1k
rtsel   tsel_s tsel 1k
rpd     pd_s   pd   1k
rdivt   divt_s divt 1k

xdut    det ref divt tm tsel pd ana tclk vdd 0 sullcvco_test

* ----------------------------------------------------------------------------
* Inputs, pin loads and the probe, 5 uA drawn from ana
* ----------------------------------------------------------------------------
vdet    det  0 0.9
vref    ref  0 0.6
cana    ana  0 10p
rana    ana  0 1meg
ctclk   tclk 0 1p
vprb    ana  prb 0
iprb    prb  0   5u

.control
set num_threads=1
save v(det) v(ana) i(vdet)
dc vdet 0.2 1.6 0.05
let ron_det_kohm = vecmax((v(ana) - v(det))/i(vdet))/1000
echo "ron_det_kohm = $&ron_det_kohm"
.endc
.end
