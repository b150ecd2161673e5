sullcvco pd and en in every order
* ----------------------------------------------------------------------------
* power_order.sp  -  pd and en changed in every order, core running
* ----------------------------------------------------------------------------
.param vsup={vdd} code=8 vt=0.7 ten=1.9u tmode=1 tselect=0 iscale=1
.include harness.inc

* Event order (us): en rises with pd high (1.9), pd falls with en high (2),
* pd rises with en high (4.3), en falls with pd high (4.4), pd falls and en
* rises together (4.9), pd rises and en falls together (7.4).
.param pdstart=1 tpd=2u tpd2=4.3u tpd3=4.9u tpd4=7.4u tenw=2.5u tenp=3u

* The core starts whenever its tail current is up, so 10 fC kicks across
* the tank every 50 ns stand in for the noise; each is about 1 % of the
* running tank's charge.
iqtrain xdut.tankp xdut.tankn dc 0 pulse(0 100u 0 10p 10p 80p 50n)

.options method=gear maxord=2

.control
set num_threads=1

* ----------------------------------------------------------------------------
* One run through every order
* ----------------------------------------------------------------------------
* The step is left to the truncation error: about 50 ns while the core is
* idle and near 8 ps while it runs.
save i(vsupply) v(xdut.tankp) v(xdut.tankn) v(clk) v(div16) v(tclk) v(ana)
tran 1n 7.85u 0 50n
let idd = -i(vsupply)
let vd = v(xdut.tankp) - v(xdut.tankn)

* states after each event, each figure over the 100 ns before the next
set names = ( en_up pd_down pd_up together_on together_off )
set starts = ( 1.95u 4.2u 4.8u 7.3u 7.75u )
set ends = ( 2.0u 4.3u 4.9u 7.4u 7.85u )
foreach name $names
  let from = $starts[1]
  let to = $ends[1]
  shift starts
  shift ends
  let vpp = -1
  let iavg = -1
  let outs = -1
  meas tran vpp pp vd from=$&from to=$&to
  meas tran iavg avg idd from=$&from to=$&to
  meas tran clkmax max v(clk) from=$&from to=$&to
  meas tran divmax max v(div16) from=$&from to=$&to
  meas tran tclkmax max v(tclk) from=$&from to=$&to
  let amp = vpp/2
  let idd_ma = 1e3*iavg
  let clk_mv = 1e3*max(clkmax, max(divmax, tclkmax))
  echo "amp_{$name}_v = $&amp"
  echo "idd_{$name}_ma = $&idd_ma"
  echo "outputs_{$name}_mv = $&clk_mv"
end

* ----------------------------------------------------------------------------
* Supply current averaged over 10 ns
* ----------------------------------------------------------------------------
* The charge is put on a 1 ns grid, and each average is the difference of
* two samples 10 ns apart.
let charge = integ(idd)
linearize charge
let count = length(charge)
let later = charge[10, count - 1]
let earlier = charge[0, count - 11]
let idd_10ns_max_ma = 1e3*vecmax(later - earlier)/10n
print idd_10ns_max_ma
.endc
.end
