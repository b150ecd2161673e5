* ----------------------------------------------------------------------------
* sullcvco_tail.spice  -  tail mirror, enable steering and bias lines
* ----------------------------------------------------------------------------
.subckt sullcvco_tail vdd vss iref en pd pdb d0 d0b byp cbias tail vbh vbn

* ----------------------------------------------------------------------------
* Reference and mirror filter
* ----------------------------------------------------------------------------
* The reference unit is cascoded like the tail so that both drains sit at the
* same voltage. Uncascoded, the 1:32 ratio came out about 20 % low. The pin
* reaches the diode through a switch that is open in power-down and early
* in the restart, while a clamp holds the pin at vss.
xsref  iref  d0    irefi vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58    ps=8.58
xclmp  iref  d0b   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
xref   refd  irefi vdd  vdd  sky130_fd_pr__pfet_01v8 w=80  l=0.25 nf=8  ad=13.6   as=13.6   pd=82.72   ps=82.72
xrefc  irefi casc  refd refd sky130_fd_pr__pfet_01v8 w=80  l=0.25 nf=8  ad=13.6   as=13.6   pd=82.72   ps=82.72

* 500 kOhm and 40 pF, corner near 7 kHz with the mirror gates. The cap
* returns to vdd so that the filtered gate follows the supply, and its
* size keeps the gate within 0.2 mV of a 100 mV edge against the mirror
* devices' overlap to their drains.
xrfilt irefi gate  vss       sky130_fd_pr__res_high_po w=0.35 l=502
xcfilt gate  vdd             sky130_fd_pr__cap_mim_m3_1 w=141 l=141

* ----------------------------------------------------------------------------
* Tail device and cascode
* ----------------------------------------------------------------------------
* 32 reference units, Vdsat 0.11 V at 2.5 mA at ss_hot. Split in four
* because pfet_01v8 has no model bin above W = 1000 um.
xtail1 drain gate  vdd  vdd  sky130_fd_pr__pfet_01v8 w=640 l=0.25 nf=64 ad=108.8  as=108.8  pd=661.76  ps=661.76
xtail2 drain gate  vdd  vdd  sky130_fd_pr__pfet_01v8 w=640 l=0.25 nf=64 ad=108.8  as=108.8  pd=661.76  ps=661.76
xtail3 drain gate  vdd  vdd  sky130_fd_pr__pfet_01v8 w=640 l=0.25 nf=64 ad=108.8  as=108.8  pd=661.76  ps=661.76
xtail4 drain gate  vdd  vdd  sky130_fd_pr__pfet_01v8 w=640 l=0.25 nf=64 ad=108.8  as=108.8  pd=661.76  ps=661.76

* The cascode holds the tail drain still while the core starts or the
* current is steered, so Cgd puts no charge on the filtered gate. At
* L = 0.25 its gain lets the tail drain follow a supply step within 5 mV,
* where L = 0.15 let it lag by 20 mV. It is kept narrow, because its gate
* overlap and drain junction carry every supply edge onto steer: twice
* the width doubled the frequency error after a step at ss_cold.
xcasc1 steer casc  drain drain sky130_fd_pr__pfet_01v8 w=640 l=0.25 nf=64 ad=108.8  as=110.5  pd=661.76  ps=672.1
xcasc2 steer casc  drain drain sky130_fd_pr__pfet_01v8 w=640 l=0.25 nf=64 ad=108.8  as=110.5  pd=661.76  ps=672.1

* Cascode gate one replica Vsg below vdd, so the tail Vsd stays near
* 0.15 V at any supply. The header opens in power-down, where casc is held
* at vss, so that casc restarts from below and comes up through the
* replica within a microsecond. The small replica runs at a high current density.
* At L = 1 it gives the tail at least 50 mV over Vdsat at ff_cold and
* 1.62 V while leaving the cascode 0.1 V at ss_cold, where L = 0.5 gave
* ff_cold only 33 mV. Its 30 pF to vdd holds the gate on the supply
* through an edge.
xcascd casc  casc  vddr vdd  sky130_fd_pr__pfet_01v8 w=4.5 l=1    nf=1  ad=1.53   as=1.53   pd=9.68    ps=9.68
xcasch vddr  pd    vdd  vdd  sky130_fd_pr__pfet_01v8 w=4   l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58    ps=8.58
xcasck casc  cbias vss  vss  sky130_fd_pr__nfet_01v8 w=5   l=1    nf=1  ad=1.7    as=1.7    pd=10.68   ps=10.68
xccasc casc  vdd             sky130_fd_pr__cap_mim_m3_1 w=122 l=122

* The cascode sink has its own uncascoded mirror. Taken from vbn, it would
* close a loop through the vbn cascode that has a zero-current state. It
* hangs on the filtered gate, like vbn and vbh below, so that cbias does
* not collapse while the iref node lags a supply edge. At power-up the
* reference cascode then conducts once the filter has pulled the gate a
* threshold below vdd. At L = 1 its current, and with it the replica's
* Vsg, hardly moves with the supply, so casc tracks vdd within 2 %.
xcbp   cbias gate  vdd  vdd  sky130_fd_pr__pfet_01v8 w=160 l=1    nf=16 ad=27.2   as=27.2   pd=165.44  ps=165.44
xcbn   cbias cbias vss  vss  sky130_fd_pr__nfet_01v8 w=5   l=1    nf=1  ad=1.7    as=1.7    pd=10.68   ps=10.68

* ----------------------------------------------------------------------------
* Enable steering
* ----------------------------------------------------------------------------
* The tail current is never switched off. With en low it goes to a dump
* load near the core's tail voltage, so the mirror stays saturated and the
* filter keeps its charge. The core switch closes one inverter delay before
* the dump switch opens. The second inverter runs from the tail node, so
* the off dump switch's gate sits on its own source's level and puts no
* supply edge onto steer through its overlap.
xinv1p enb   en    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1  ad=0.68   as=0.68   pd=4.68    ps=4.68
xinv1n enb   en    vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1  ad=0.34   as=0.34   pd=2.68    ps=2.68
xinv2p enbuf enb   tail vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1  ad=0.68   as=0.68   pd=4.68    ps=4.68
xinv2n enbuf enb   vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1  ad=0.34   as=0.34   pd=2.68    ps=2.68

* switches in their own n-well, about 15 mV at 2.5 mA
xswon  tail  enb   steer steer sky130_fd_pr__pfet_01v8 w=800 l=0.15 nf=80 ad=136    as=137.7  pd=827.2   ps=837.54
xswoff dump  enbuf steer steer sky130_fd_pr__pfet_01v8 w=800 l=0.15 nf=80 ad=136    as=137.7  pd=827.2   ps=837.54

* dump load, two lvt diodes
xdump1 dump  dump  dmid vss  sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=40 ad=68     as=71.4   pd=413.6   ps=434.28
xdump2 dmid  dmid  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=40 ad=68     as=71.4   pd=413.6   ps=434.28

* One reference unit keeps 50 uA in the core while en is low, so the tank
* already sits near its running common mode and the AC-coupled varactor
* and detector gates see almost no step at enable. At 25 uA a side the
* pairs' gm stays below the tank's loss, so the core does not start.
xtrk   trkd  gate  vdd  vdd  sky130_fd_pr__pfet_01v8 w=80  l=0.25 nf=8  ad=13.6   as=13.6   pd=82.72   ps=82.72
xtrkc  tail  casc  trkd trkd sky130_fd_pr__pfet_01v8 w=80  l=0.25 nf=8  ad=13.6   as=13.6   pd=82.72   ps=82.72

* Tail node decoupling. A supply edge moves the cascode gates, whose
* overlap charge lands here and shifts the tank's common mode, and so the
* AC-coupled varactor, until the core restores it. A large cap taken
* directly lets the tail node and the envelope trade charge in a slow
* cycle (squegging: 8 pF at 0.4 of the current, 4 pF with the tank's loss
* doubled at ss_cold), so 2 pF takes the edge directly and 16 pF sits
* behind 500 Ohm, which damps that cycle.
xctail tail  vss             sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xctaild tail  taild          sky130_fd_pr__cap_mim_m3_1 w=89 l=89
xrtaild taild vss  vss       sky130_fd_pr__res_high_po w=1.41 l=1

* ----------------------------------------------------------------------------
* vbn, 25 uA into nfet_01v8 5/1
* ----------------------------------------------------------------------------
* vbn and vbh hang on the filtered gate, which follows a supply edge
* through its 20 pF. The iref node follows only through the reference
* gm into the pin's 1 pF, nanoseconds late, and would kick both lines at
* every edge.
xvbnp  vbnd  gate  vdd  vdd  sky130_fd_pr__pfet_01v8 w=40  l=0.25 nf=4  ad=6.8    as=6.8    pd=41.36   ps=41.36
xvbnc  vbn   casc  vbnd vbnd sky130_fd_pr__pfet_01v8 w=40  l=0.25 nf=4  ad=6.8    as=6.8    pd=41.36   ps=41.36
xvbnn  vbn   vbn   vss  vss  sky130_fd_pr__nfet_01v8 w=5   l=1    nf=1  ad=1.7    as=1.7    pd=10.68   ps=10.68

* ----------------------------------------------------------------------------
* vbh line
* ----------------------------------------------------------------------------
* About 50 uA in. The shunt gate sits 25 uA x 23 kOhm below the line, so vbh
* is one Vgs plus 0.58 V (1.26 V at tt) and the users may draw about 25 uA.
xvbhp  vbh   gate  vdd  vdd  sky130_fd_pr__pfet_01v8 w=80  l=0.25 nf=8  ad=13.6   as=13.6   pd=82.72   ps=82.72
xvbhr  vbh   shunt vss       sky130_fd_pr__res_high_po w=0.35 l=22.12
xvbhs  vbh   shunt vss  vss  sky130_fd_pr__nfet_01v8 w=10  l=0.5  nf=2  ad=1.7    as=3.4    pd=10.68   ps=21.36
xvbhk  shunt vbn   vss  vss  sky130_fd_pr__nfet_01v8 w=5   l=1    nf=1  ad=1.7    as=1.7    pd=10.68   ps=10.68
xcvbh  vbh   vss             sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ----------------------------------------------------------------------------
* Power-down and restart
* ----------------------------------------------------------------------------
* In power-down the filtered gate is pulled to vdd and casc to vss, so every
* mirror and cascode is off and no line draws current. sullcvco_restart
* sequences the restart: the pin stays clamped while d0 is low, its start
* current sets cbias so that casc comes up to its level first, and byp
* bypasses the
* filter resistor so that the gate settles on the reference diode in
* microseconds rather than the filter's 20 us. The bypass is lvt because
* the reference node sits near 0.85 V at ss_hot, where an nfet_01v8 with
* its body on vss barely turns on.
* The gate's pull-up is 0.5 um long: at 0.15 um it leaked 16 nA at ff,
* 1.62 V and 105 C, which the 500 kOhm filter turned into 8.7 mV on the
* gate and a tail 10 % low; at 0.5 um it leaks 0.05 pA there.
xoffg  gate  pdb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.5  nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
xoffc  casc  pd    vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
xbyps  irefi byp   gate vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16  as=2.32   pd=9.16    ps=18.32

.ends sullcvco_tail
