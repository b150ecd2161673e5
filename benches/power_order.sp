sullcvco pd and en in every order
* ----------------------------------------------------------------------------
* power_order.sp  -  pd and en changed in every order, core running
* ----------------------------------------------------------------------------
.param vsup={vdd} code=8 vt=0.7 ten=1.9u tmode=1 tselect=0 iscale=1
.include harness.inc

* Event order (us): en rises with pd high (1.9), pd falls with en high (2),
* pd rises with en high (4.05), en falls with pd high (4.1), pd falls and
* en rises together (4.6), pd rises and en falls together (6.8). The core
* starts some 1.85 us after pd falls, when the restart brings the tail up,
* and each running state is cut short after 0.2 to 0.35 us to save time.
.param pdstart=1 tpd=2u tpd2=4.05u tpd3=4.6u tpd4=6.8u tenw=2.2u tenp=2.7u tkick=1

* The core starts whenever its tail current is up, so 10 fC kicks across
* the tank every 50 ns stand in for the noise; each is about 1 % of the
* running tank's charge. Each is spread over 0.5 ns with 50 ps edges. At
* tt, 90 ps kicks with 10 ps edges took the same time, left 7.6 mV of
* their own ringing on the tank in the off states against 1.3 mV, and
* moved the other figures by under 2 %.
iqtrain xdut.tankp xdut.tankn dc 0 pulse(0 20u 0 50p 50p 450p 50n)

* The trapezoidal rule: at tt and the same truncation limit it read the
* running amplitude 1.1 % above gear, which damps it, the largest off-state
* amplitude at 1.37 against 1.31 mV and the currents within 0.1 %, in 356
* against 488 CPU seconds, run side by side. Most of the run's
* steps fall in the two restarts with en high: until the tail is up, clk
* rests near mid-rail (0.93 V at tt) and the divider runs free at about
* 100 MHz at div16, and each of its edges takes steps of picoseconds.
.options method=trap trtol=20

.control
set num_threads=1

* ----------------------------------------------------------------------------
* One run through every order
* ----------------------------------------------------------------------------
* The step is left to the truncation error, loosened here because only
* states and currents are read, up to a 50 ns ceiling while the core is
* idle.
save i(vsupply) v(xdut.tankp) v(xdut.tankn) v(clk) v(div16) v(tclk) v(ana)
tran 1n 7.2u 0 50n
let idd = -i(vsupply)
let vd = v(xdut.tankp) - v(xdut.tankn)

* States after each event, each over the 100 ns before the next: the core
* running after pd falls with en high, alone or with en, and everything
* off after pd rises, alone or with en, and while en rises with pd high.
let on_amp_min = 1e3
let off_amp_max = 0
let off_idd_max = 0
let off_outputs_max = 0
set names = ( en_up pd_down pd_up together_on together_off )
set running = ( 0 1 0 1 0 )
set starts = ( 1.96u 3.95u 4.5u 6.7u 7.1u )
set ends = ( 2.0u 4.05u 4.6u 6.8u 7.2u )
foreach name $names
  let from = $starts[1]
  let to = $ends[1]
  let on = $running[1]
  shift starts
  shift ends
  shift running
  let vpp = -1
  let iavg = -1
  meas tran vpp pp vd from=$&from to=$&to
  meas tran iavg avg idd from=$&from to=$&to
  meas tran clkmax max v(clk) from=$&from to=$&to
  meas tran divmax max v(div16) from=$&from to=$&to
  meas tran tclkmax max v(tclk) from=$&from to=$&to
  if vpp < 0
    echo "error: no amplitude in state $name"
    quit 1
  end
  let amp = vpp/2
  let outputs = 1e3*max(clkmax, max(divmax, tclkmax))
  echo "amp_{$name}_v = $&amp"
  let idd_ma = 1e3*iavg
  echo "idd_{$name}_ma = $&idd_ma"
  if on > 0
    let on_amp_min = min(on_amp_min, amp)
  else
    let off_amp_max = max(off_amp_max, amp)
    let off_idd_max = max(off_idd_max, abs(iavg))
    let off_outputs_max = max(off_outputs_max, outputs)
  end
end
let on_amp_min_v = on_amp_min
let off_amp_max_v = off_amp_max
let off_idd_max_ua = 1e6*off_idd_max
let off_outputs_max_mv = off_outputs_max
print on_amp_min_v off_amp_max_v off_idd_max_ua off_outputs_max_mv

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
