clock path: buffer, divide-by-16 and test mux
* ----------------------------------------------------------------------------
* clock_path.sp  -  buffer, divider and test mux bench
* ----------------------------------------------------------------------------
.include ../cells/sullcvco_buffer.spice
.include ../cells/sullcvco_divider.spice
.include ../cells/sullcvco_test.spice

.param vsup    = {vdd}
.param fin     = 2.5e9
.param amp     = 0.5
.param vcm     = 0.5
.param tmode   = 1
.param tselect = 0
.param iprobe  = 0

* ----------------------------------------------------------------------------
* Supplies, one for each block
* ----------------------------------------------------------------------------
vbuf  vddbuf 0 {vsup}
vdiv  vdddiv 0 {vsup}
vtst  vddtst 0 {vsup}

* ----------------------------------------------------------------------------
* Tank stand-in, 250 Ohm a side
* ----------------------------------------------------------------------------
vinp  srcp 0 dc {vcm} sin({vcm}  {amp/2} {fin} 0 0 0) ac 0.5
vinn  srcn 0 dc {vcm} sin({vcm} {-amp/2} {fin} 0 0 0) ac 0.5 180
rsp   srcp tankp 250
rsn   srcn tankn 250

* ----------------------------------------------------------------------------
* Bias, 25 uA into a 5/1 diode
* ----------------------------------------------------------------------------
ibn   vddbuf vbn 25u
xmbn  vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* Clock path
* ----------------------------------------------------------------------------
xbuf  tankp tankn vddbuf 0 clk vbn vddbuf 0         sullcvco_buffer
xdiv  clk vdddiv 0 div16 divt vdddiv 0              sullcvco_divider
xtest det ref divt tm tsel 0 ana tclk vddtst 0      sullcvco_test

* ----------------------------------------------------------------------------
* Test pins and loads
* ----------------------------------------------------------------------------
vtm   tm_s   0 {vsup*tmode}
vtsel tsel_s 0 {vsup*tselect}
rtm   tm_s   tm   1k
rtsel tsel_s tsel 1k
vdet  det    0 0.9
vref  ref    0 0.6
cclk  clk    0 20f
cdiv  div16  0 20f
ctclk tclk   0 1p
cana  ana    0 10p
rana  ana    0 1meg

* on-resistance probe, zero except in the dc sweeps
vprb  ana  prb 0
iprb  prb  0   {iprobe}

* half-supply reference for the crossings
vhalf half 0 {vsup/2}

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Input capacitance at 2.4 GHz, differential
* ----------------------------------------------------------------------------
save v(tankp) v(tankn) i(vinp)
ac lin 1 2.4g 2.4g
let cin_ff = -1e15*imag(i(vinp)/(v(tankp) - v(tankn)))/(2*pi*2.4e9)
echo "cin_ff = $&cin_ff"

* ----------------------------------------------------------------------------
* Transmission gates, 5 uA drawn from ana over 0.2 to 1.6 V
* ----------------------------------------------------------------------------
save v(det) v(ref) v(ana) i(vdet) i(vref)
alterparam iprobe = 5u
reset
dc vdet 0.2 1.6 0.05
let ron_det_kohm = vecmax((v(ana) - v(det))/i(vdet))/1000
echo "ron_det_kohm = $&ron_det_kohm"
alterparam tselect = 1
reset
dc vref 0.2 1.6 0.05
let ron_ref_kohm = vecmax((v(ana) - v(ref))/i(vref))/1000
echo "ron_ref_kohm = $&ron_ref_kohm"

* ----------------------------------------------------------------------------
* Test mode off: ana open, tclk low
* ----------------------------------------------------------------------------
save v(ana) v(tclk) v(det)
alterparam iprobe  = 0
alterparam tselect = 0
alterparam tmode   = 0
reset
op
let ana_off_mv  = 1000*v(ana)
let tclk_off_mv = 1000*v(tclk)
echo "ana_off_mv = $&ana_off_mv"
echo "tclk_off_mv = $&tclk_off_mv"

* ----------------------------------------------------------------------------
* Division ratio at 0.5 V peak
* ----------------------------------------------------------------------------
* The ratio is the input frequency times the mean tclk period over four
* periods, after two periods of settling.
save v(clk) v(tclk) v(half) i(vbuf) i(vdiv) i(vtst)
alterparam tmode = 1
set freqs  = ( 2.1e9 2.5e9 2.9e9 3.1e9 )
set inames = ( idd_2g1_ma idd_2g5_ma idd_2g9_ma idd_3g1_ma )
foreach label 2g1 2g5 2g9 3g1
  set fset  = $freqs[1]
  set iname = $inames[1]
  shift freqs
  shift inames
  alterparam fin = $fset
  reset
  let tstop = 8*16/$fset + 2e-9
  tran 2p $&tstop 0 5p

  let f = $fset
  meas tran t1 when v(tclk)=v(half) rise=3
  meas tran t2 when v(tclk)=v(half) rise=7
  let ratio = f*(t2 - t1)/4
  meas tran ibuf avg i(vbuf) from=$&t1 to=$&t2
  meas tran idiv avg i(vdiv) from=$&t1 to=$&t2
  meas tran itst avg i(vtst) from=$&t1 to=$&t2
  let idd_ma = -1e3*(ibuf + idiv + itst)
  echo "ratio_$label = $&ratio"
  echo "$iname = $&idd_ma"

  if f = 2.5e9
    let ibuf_ma = -1e3*ibuf
    let idiv_ma = -1e3*idiv
    let itst_ma = -1e3*itst
    echo "ibuf_ma = $&ibuf_ma"
    echo "idiv_ma = $&idiv_ma"
    echo "itst_ma = $&itst_ma"
    let vlow  = 0.2*vecmax(v(half))
    let vhigh = 1.8*vecmax(v(half))
    meas tran trise trig v(tclk) val=$&vlow rise=4 targ v(tclk) val=$&vhigh rise=4
    meas tran tfall trig v(tclk) val=$&vhigh fall=4 targ v(tclk) val=$&vlow fall=4
    let tclk_rise_ns = 1e9*trise
    let tclk_fall_ns = 1e9*tfall
    echo "tclk_rise_ns = $&tclk_rise_ns"
    echo "tclk_fall_ns = $&tclk_fall_ns"
    meas tran c1 when v(clk)=v(half) rise=1 td=$&t1
    meas tran c2 when v(clk)=v(half) fall=1 td=$&c1
    meas tran c3 when v(clk)=v(half) rise=2 td=$&t1
    let clk_duty_pct = 100*(c2 - c1)/(c3 - c1)
    echo "clk_duty_pct = $&clk_duty_pct"
  end
end

* ----------------------------------------------------------------------------
* Largest amplitude, 1.3 V peak at 2.5 GHz
* ----------------------------------------------------------------------------
alterparam fin = 2.5e9
alterparam amp = 1.3
reset
tran 2p 53.2n 0 5p
meas tran t1 when v(tclk)=v(half) rise=3
meas tran t2 when v(tclk)=v(half) rise=7
let ratio_1v3 = 2.5e9*(t2 - t1)/4
echo "ratio_1v3 = $&ratio_1v3"
.endc
.end
