sullcvco tail current into a fixed tail node
* ----------------------------------------------------------------------------
* tail.sp  -  tail alone, DC with en high and the tail port at 1.3 V
* ----------------------------------------------------------------------------
.param vsup={vdd}

* ----------------------------------------------------------------------------
* Supply, enable and loads
* ----------------------------------------------------------------------------
vsupply vdd  0 {vsup}
ven     en   0 {vsup}
vtail   tail 0 1.3
ivbh    vbh  0 20u
ivbn    vbn  0 10u

* reference, drawn out of the pin
iiref   iref 0 50u
riref   iref 0 1meg
ciref   iref 0 1p

xtail   vdd 0 iref en 0 vdd vdd 0 0 cbias tail vbh vbn sullcvco_tail

.control
set num_threads=1
op
let tail_ma = i(vtail)*1e3
print tail_ma
.endc
.end
