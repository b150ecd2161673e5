sullcvco tank noise current at the balance point
* ----------------------------------------------------------------------------
* core_noise.sp  -  noise current density across the tank
* ----------------------------------------------------------------------------
.param vsup={vdd} code=8 vt=0.7 ten=-1n tmode=0 tselect=0 iscale=1
.include harness.inc

* test current across the tank, input of the noise analysis
itest xdut.tankp xdut.tankn dc 0 ac 1

* ngspice's .noise does not run with KLU, which the configuration sets.
.options sparse

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Core, coil, tail and bank at their bias with en high
* ----------------------------------------------------------------------------
* Referred to itest, the output noise gives the current density that the
* start-up kick must inject. One-sided, A^2/Hz.
noise v(xdut.tankp,xdut.tankn) itest lin 1 2.4g 2.4g
setplot noise1
let inoise_density = inoise_spectrum^2
print inoise_density
.endc
.end
