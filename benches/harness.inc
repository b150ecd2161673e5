* ----------------------------------------------------------------------------
* harness.inc  -  pin drivers, loads and start-up kick
* ----------------------------------------------------------------------------
* The including deck sets these before .include (alterparam between runs):
*   vsup     supply, V (normally {vdd} of the corner)
*   code     bank code, 0 to 15
*   vt       vtune, V
*   ten      en rising edge, s (en falls tenw later and repeats every tenp)
*   tmode    tm level, 0 or 1
*   tselect  tsel level, 0 or 1
*   iscale   iref as a share of 50 uA
* pd starts at pdstart (0 or 1) and changes level at tpd, tpd2, tpd3 and
* tpd4, which default to beyond any run.
* A deck that steps or ramps the supply sets vfrom, vto, tstep, tedge and
* tlevel after the .include, because the last .param of a name wins, one
* that enables late sets tkick, and one that starts from a single kick sets
* tkick and qkick (see the start-up kick below).
.include ../cells/sullcvco.spice

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
* steady at vsup unless a deck says otherwise: from tstep the supply
* alternates between vfrom and vto every tlevel, with edges of tedge
.param vfrom={vsup} vto={vsup} tstep=1 tedge=200p tlevel=1 tkick=0
.param pdstart=0 tpd=1 tpd2=2 tpd3=3 tpd4=4 tenw=1 tenp=2
vsupply vdd 0 pulse({vfrom} {vto} {tstep} {tedge} {tedge} {tlevel-tedge} {2*tlevel})
xdut vdd 0 iref en pd code0 code1 code2 code3 vtune tm tsel clk div16 tclk ana sullcvco

* ----------------------------------------------------------------------------
* Reference current, drawn out of the pin
* ----------------------------------------------------------------------------
* The bench reference loses its current below about 0.1 V, as a real sink
* does, so that the pin cannot be pulled below ground while the supply ramps.
biref  iref 0 i={50u*iscale*(1 - exp(-max(v(iref), 0)/0.02))}
riref  iref 0 1meg
ciref  iref 0 1p

* ----------------------------------------------------------------------------
* Control pins, 1 kOhm drivers with 100 ps edges
* ----------------------------------------------------------------------------
ven    en_s    0 pulse(0 {vsup} {ten} 100p 100p {tenw} {tenp})
vpd    pd_s    0 pwl(0 {vsup*pdstart} {tpd} {vsup*pdstart} {tpd+100p} {vsup*(1-pdstart)}
+                   {tpd2} {vsup*(1-pdstart)} {tpd2+100p} {vsup*pdstart}
+                   {tpd3} {vsup*pdstart} {tpd3+100p} {vsup*(1-pdstart)}
+                   {tpd4} {vsup*(1-pdstart)} {tpd4+100p} {vsup*pdstart})
vcode0 code0_s 0 {vsup*(code-2*floor(code/2))}
vcode1 code1_s 0 {vsup*(floor(code/2)-2*floor(code/4))}
vcode2 code2_s 0 {vsup*(floor(code/4)-2*floor(code/8))}
vcode3 code3_s 0 {vsup*floor(code/8)}
vtm    tm_s    0 {vsup*tmode}
vtsel  tsel_s  0 {vsup*tselect}
ren    en_s    en    1k
rpd    pd_s    pd    1k
rcode0 code0_s code0 1k
rcode1 code1_s code1 1k
rcode2 code2_s code2 1k
rcode3 code3_s code3 1k
rtm    tm_s    tm    1k
rtsel  tsel_s  tsel  1k

* loop filter output, 10 kOhm source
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
* Devices are silent in transient, so the tank's own noise is injected as a
* seeded Gaussian current across it. Sized from .noise of the core at its bias
* (see inoise below); a 10 ps sample gives a 50 GHz one-sided bandwidth.
* core_noise.sp, code 8 at tt: 2.75e-22 A^2/Hz across the tank at 2.4 GHz
.param inoise_density = 2.75e-22
ikick xdut.tankp xdut.tankn dc 0 trrandom(2 10p {tkick} {sqrt(inoise_density*50e9)} 0)

* The noise source sets a breakpoint every 10 ps for the whole run, and each
* one restarts the integration at first order with a 1 ps step, which about
* doubles a whole-IP transient. A deck that measures only the running
* oscillation therefore sets tkick past its stop time and puts qkick (C)
* across the tank in one 100 ps pulse at the en edge instead. A deck that
* enables before zero (en high from the operating point) gets the pulse at
* zero, because a pulse that starts in the past stops ngspice.
.param qkick=0
iqkick xdut.tankp xdut.tankn dc 0 pulse(0 {qkick/100p} {max(ten, 0)} 10p 10p 90p 1)
