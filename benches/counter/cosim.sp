sullcvco band check in co-simulation with the transistor VCO
* ----------------------------------------------------------------------------
* cosim.sp  -  band-check counter counting the transistor div16
* ----------------------------------------------------------------------------
.include ../../cells/sullcvco.spice

.param vsup={vdd} vt=0.7 ten=5n tmode=0 tselect=0 iscale=1 tkick=0
.param tref=20n
.options reltol=1e-4
.options method=gear maxord=2

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
vsupply vdd 0 {vsup}
xdut vdd 0 iref en 0 code0 code1 code2 code3 vtune tm tsel clk div16 tclk ana sullcvco

* ----------------------------------------------------------------------------
* Reference current, drawn out of the pin
* ----------------------------------------------------------------------------
biref  iref 0 i={50u*iscale*(1 - exp(-max(v(iref), 0)/0.02))}
riref  iref 0 1meg
ciref  iref 0 1p

* ----------------------------------------------------------------------------
* Control pins, 1 kOhm drivers with 100 ps edges
* ----------------------------------------------------------------------------
ven    en_s    0 pulse(0 {vsup} {ten} 100p 100p 1 2)
vtm    tm_s    0 {vsup*tmode}
vtsel  tsel_s  0 {vsup*tselect}
ren    en_s    en    1k
rcode0 code0_s code0 1k
rcode1 code1_s code1 1k
rcode2 code2_s code2 1k
rcode3 code3_s code3 1k
rtm    tm_s    tm    1k
rtsel  tsel_s  tsel  1k

* loop filter output held, 10 kOhm source
vvt    vt_s    0 {vt}
rvt    vt_s    vtune 10k

* ----------------------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------------------
cclk   clk   0 20f
cdiv16 div16 0 20f
ctclk  tclk  0 1p
cana   ana   0 10p
rana   ana   0 1meg

* ----------------------------------------------------------------------------
* Start-up kick
* ----------------------------------------------------------------------------
.param inoise_density = 2.75e-22
ikick xdut.tankp xdut.tankn dc 0 trrandom(2 10p {tkick} {sqrt(inoise_density*50e9)} 0)

* ----------------------------------------------------------------------------
* Band-check counter in Icarus
* ----------------------------------------------------------------------------
* ref_clk rises at 10 ns and every 20 ns after, rst_n rises at 41 ns and
* start is sampled at the edge at 110 ns. Bridges get 1 ps instead of
* their default 1 ns.
vref   ref_clk 0 pulse(0 {vsup} 9.95n 100p 100p {tref/2 - 100p} {tref})
vrst   rst_n   0 pulse(0 {vsup} 41n 100p 100p 1 2)
vstart start   0 pulse(0 {vsup} 101n 100p 100p 40n 2)

ain [ref_clk rst_n start div16] [d_ref d_rst d_start d_div16] to_logic
.model to_logic adc_bridge in_low={vsup/2} in_high={vsup/2} rise_delay=1p fall_delay=1p

acount [d_ref d_rst d_start d_div16]
+      [d_code3 d_code2 d_code1 d_code0 d_busy d_done d_missing d_order
+       d_fail3 d_fail2 d_fail1 d_fail0] bandcheck
.model bandcheck d_cosim simulation="ivlng" delay=1p
+      sim_args=["$ROOT/build/counter_cosim/sullcvco_bandcheck_cosim.vvp"]

aout [d_code3 d_code2 d_code1 d_code0] [code3_s code2_s code1_s code0_s] to_pins
.model to_pins dac_bridge out_low=0 out_high={vsup} t_rise=100p t_fall=100p

.control
set num_threads=1
save v(xdut.tankp) v(xdut.tankn) v(code0)
tran 5p 1760n 0 5p

* ----------------------------------------------------------------------------
* f0 over each counting window
* ----------------------------------------------------------------------------
* The window runs from 6 cycles after the code is applied, where the
* synchroniser took the opening sample, for 32 cycles of ref_clk.
let vd = v(xdut.tankp) - v(xdut.tankn)
let span = 32*20n
let ta0 = -1
let tb0 = -1
let ta1 = -1
let tb1 = -1
meas tran ta0 when vd=0 rise=1 td=250n
meas tran tb0 when vd=0 rise=1601 td=250n
meas tran ta1 when vd=0 rise=1 td=1070n
meas tran tb1 when vd=0 rise=1601 td=1070n
if ta0 > 0 and tb0 > ta0 and ta1 > 0 and tb1 > ta1
  let f0_code0_ghz = 1600/(tb0 - ta0)/1e9
  let f0_code1_ghz = 1600/(tb1 - ta1)/1e9
  let expected_code0 = f0_code0_ghz*1e9/16*span
  let expected_code1 = f0_code1_ghz*1e9/16*span
  meas tran code0_pin_v find v(code0) at=1000n
  print f0_code0_ghz f0_code1_ghz expected_code0 expected_code1 code0_pin_v
else
  echo counter_cosim: no oscillation in a counting window
end
.endc
.end
