sullcvco top level in test mode
* ----------------------------------------------------------------------------
* top.sp  -  whole IP, centre band and top of range
* ----------------------------------------------------------------------------
.param vsup={vdd} code=8 vt=0.7 ten=5n tmode=1 tselect=0 iscale=1
.include harness.inc
* single start-up kick
.param tkick=1 qkick=1f

* The trapezoidal rule reads the tank's frequency low by about (w h)^2/12,
* 0.05 % at a 5 ps step and 0.19 % at 10 ps; gear at 5 ps reads it up to
* 0.2 % low. This bench reads the division, the drift within its window,
* the amplitude, currents and levels, and f0 at tt for the centre row, so
* it takes 10 ps at a loosened truncation limit, which keeps the step at
* its ceiling. Against 5 ps at tt (with reltol 1e-4), f0 read 2.40285
* against 2.40611 GHz and f0_high 2.74443 against 2.74903 GHz, the
* amplitude, current and det moved by under 0.05 %, in half the time.
.options method=trap trtol=20
.save v(xdut.tankp) v(xdut.tankn) v(tclk) v(ana) v(xdut.xmacro.det) v(xdut.xmacro.ref) i(vsupply)
.tran 10p 125n 0 10p

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Centre band, code 8 at mid-range
* ----------------------------------------------------------------------------
* Every figure is taken over four tclk periods from the fourth tclk rise
* after 60 ns, and f0 and the drift over the first 60 tank cycles of them.
* The stop time leaves a tclk period spare at 2.25 GHz.
run
let vd = v(xdut.tankp) - v(xdut.tankn)
meas tran ta when v(tclk)=0.9 rise=4 td=60n
meas tran tb when v(tclk)=0.9 rise=8 td=60n
meas tran t0 when vd=0 rise=1 td=ta
meas tran t10 when vd=0 rise=11 td=ta
meas tran t50 when vd=0 rise=51 td=ta
meas tran tn when vd=0 rise=61 td=ta
let drift_mhz = abs(10/(t10 - t0) - 10/(tn - t50))/1e6
meas tran vpp pp vd from=ta to=tb
meas tran iavg avg i(vsupply) from=ta to=tb
meas tran det avg v(xdut.xmacro.det) from=ta to=tb
meas tran ref avg v(xdut.xmacro.ref) from=ta to=tb
meas tran ana avg v(ana) from=ta to=tb
let f0_ghz = 60/(tn - t0)/1e9
let ftclk_mhz = 4/(tb - ta)/1e6
let div_ratio = f0_ghz*1e3/ftclk_mhz
let amp_v = vpp/2
let idd_test_ma = -iavg*1e3
let det_v = det
let ref_v = ref
let ana_v = ana
print f0_ghz ftclk_mhz div_ratio amp_v idd_test_ma det_v ref_v ana_v drift_mhz

* ----------------------------------------------------------------------------
* Top of range, code 0 at the varactor's low end
* ----------------------------------------------------------------------------
* The divider runs fastest here. Same window as the centre band; code 0
* runs above 2.7 GHz at every corner, so the run stops at 115 ns, which
* leaves a tclk period spare at 2.65 GHz.
alterparam code=0
alterparam vt=0.2
reset
tran 10p 115n 0 10p
let vd = v(xdut.tankp) - v(xdut.tankn)
meas tran ta when v(tclk)=0.9 rise=4 td=60n
meas tran tb when v(tclk)=0.9 rise=8 td=60n
meas tran t0 when vd=0 rise=1 td=ta
meas tran t10 when vd=0 rise=11 td=ta
meas tran t50 when vd=0 rise=51 td=ta
meas tran tn when vd=0 rise=61 td=ta
let drift_mhz = abs(10/(t10 - t0) - 10/(tn - t50))/1e6
let f0_high_ghz = 60/(tn - t0)/1e9
let ftclk_high_mhz = 4/(tb - ta)/1e6
let div_ratio = f0_high_ghz*1e3/ftclk_high_mhz
print f0_high_ghz ftclk_high_mhz div_ratio drift_mhz
.endc
.end
