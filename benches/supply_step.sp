sullcvco frequency under supply steps
* ----------------------------------------------------------------------------
* supply_step.sp  -  frequency deviation after fast supply steps
* ----------------------------------------------------------------------------
.param vsup={vdd} code=8 vt=0.7 ten=5n tmode=1 tselect=0 iscale=1
.include harness.inc
* single start-up kick
.param tkick=1 qkick=1f

* 100 mV steps toward 1.8 V (down at 1.8 V), 200 ps edges, every 10 ns
* from 90 ns: four steps each way after the frequency has settled
.param vfrom={vdd} vto={vdd < 1.79 ? vdd + 0.1 : vdd - 0.1} tstep=90n tlevel=10n

* Gear at a 5 ps step reads the tank up to 0.2 % low in frequency, the
* trapezoidal rule 0.05 %.
.options method=trap
.save v(xdut.tankp) v(xdut.tankn) v(vdd)
.tran 5p 170n 0 5p

.control
set num_threads=1
run
let vd = v(xdut.tankp) - v(xdut.tankn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata supply_step.txt vd v(vdd)
.endc
.end
