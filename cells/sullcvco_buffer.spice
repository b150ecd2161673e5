* ----------------------------------------------------------------------------
* sullcvco_buffer.spice  -  CML-to-CMOS clock buffer
* ----------------------------------------------------------------------------
.subckt sullcvco_buffer tankp tankn en pd clk vbn vdd vss

* ----------------------------------------------------------------------------
* Input coupling and gate bias
* ----------------------------------------------------------------------------
* 34 fF MIM into the pair gate loads the tank with about 5 fF differential
xcp   tankp gp   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn   tankn gn   sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* Gates sit at 0.74 vdd, so the tail keeps 0.2 V at 1.62 V and ss_cold. The
* divider's 3 uA is cut in power-down, where vcm and the gates fall to vss.
xpbh  vddb  pd   vdd  vdd sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29   pd=2.58  ps=2.58
xrb1  vddb  vcm  vss sky130_fd_pr__res_high_po w=0.35 l=52
xrb2  vcm   vss  vss sky130_fd_pr__res_high_po w=0.35 l=148
xcb   vcm   vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrgp  vcm   gp   vss sky130_fd_pr__res_high_po w=0.35 l=100
xrgn  vcm   gn   vss sky130_fd_pr__res_high_po w=0.35 l=100

* ----------------------------------------------------------------------------
* CML stage
* ----------------------------------------------------------------------------
* Pair and 550 uA tail, 22 units of the 5/1 reference. The tail was 400 uA,
* and at 500 uA the drawn buffer still missed 3.3 GHz at ss_cold.
xm1   outn  gp   tail vss sky130_fd_pr__nfet_01v8     w=8    l=0.15 nf=4  ad=1.16  as=1.74   pd=9.16  ps=13.74
xm2   outp  gn   tail vss sky130_fd_pr__nfet_01v8     w=8    l=0.15 nf=4  ad=1.16  as=1.74   pd=9.16  ps=13.74
xmt   tail  vbn  vss  vss sky130_fd_pr__nfet_01v8     w=110  l=1    nf=20 ad=15.95 as=17.545 pd=115.8 ps=127.38

* loads, about 2.6 kOhm, 1.4 V peak-to-peak at low frequency
xrlp  vdd   outp vss sky130_fd_pr__res_high_po w=1 l=6
xrln  vdd   outn vss sky130_fd_pr__res_high_po w=1 l=6

* ----------------------------------------------------------------------------
* CMOS stages
* ----------------------------------------------------------------------------
xcip  outp  ip   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcin  outn  in   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrfp  ip    sp   vss sky130_fd_pr__res_high_po w=0.35 l=50
xrfn  in    sn   vss sky130_fd_pr__res_high_po w=0.35 l=50

* The first two inverters use lvt nfets. With standard nfets the two
* thresholds add up to nearly 1.62 V at ss_cold, and the self-biased stage
* has too little gain at 3 GHz. The pfets are twice and the nfets nearly
* three times their first widths (6 and 1.5 um), because the drawn chain
* lost its swing at 2.7 GHz and ss_cold.
xp1p  sp    ip   vdd1 vdd sky130_fd_pr__pfet_01v8     w=12   l=0.15 nf=2  ad=1.74  as=3.48   pd=12.58 ps=25.16
xn1p  sp    ip   vss  vss sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 nf=2  ad=0.58  as=1.16   pd=4.58  ps=9.16
xp1n  sn    in   vdd1 vdd sky130_fd_pr__pfet_01v8     w=12   l=0.15 nf=2  ad=1.74  as=3.48   pd=12.58 ps=25.16
xn1n  sn    in   vss  vss sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 nf=2  ad=0.58  as=1.16   pd=4.58  ps=9.16

* Self-biased at mid-rail, the two inverters draw their crowbar current
* even with en low. In power-down the header opens and sp and sn settle
* low, so tp and tn rest high and clk low whatever en is. The header drops
* 6 mV at ss_cold and 80 mV at ff_cold, where the chain has speed to spare.
xph   vdd1  pd   vdd  vdd sky130_fd_pr__pfet_01v8     w=24   l=0.15 nf=4  ad=3.48  as=4.35   pd=25.16 ps=31.45

* Second stages, NANDs with en, so tp rests high and clk low while the
* core is off. With no tank signal the self-biased inverters sit at
* mid-rail, where the TSPC stages free-run. The n side only balances the
* pair's loads. en is at the foot of the stacks. xp2p balances tp against
* the driver: at 3.3 GHz and ss_cold clk's duty cycle is 58 % with 6 um and
* 46 % with 8 um, and the divider fails at both.
xp2p  tp    sp   vdd  vdd sky130_fd_pr__pfet_01v8     w=7    l=0.15 nf=2  ad=1.015 as=2.03   pd=7.58  ps=15.16
xp2pe tp    en   vdd  vdd sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29   pd=2.58  ps=2.58
xn2p  tp    sp   n2p  vss sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 nf=2  ad=0.58  as=1.16   pd=4.58  ps=9.16
xn2pe n2p   en   vss  vss sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 nf=2  ad=0.58  as=1.16   pd=4.58  ps=9.16
xp2n  tn    sn   vdd  vdd sky130_fd_pr__pfet_01v8     w=7    l=0.15 nf=2  ad=1.015 as=2.03   pd=7.58  ps=15.16
xp2ne tn    en   vdd  vdd sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29   pd=2.58  ps=2.58
xn2n  tn    sn   n2n  vss sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 nf=2  ad=0.58  as=1.16   pd=4.58  ps=9.16
xn2ne n2n   en   vss  vss sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 nf=2  ad=0.58  as=1.16   pd=4.58  ps=9.16

* clk driver, 20 fF pin and the divider's first stage
xp3   clk   tp   vdd  vdd sky130_fd_pr__pfet_01v8     w=12   l=0.15 nf=2  ad=1.74  as=3.48   pd=12.58 ps=25.16
xn3   clk   tp   vss  vss sky130_fd_pr__nfet_01v8     w=4    l=0.15 nf=2  ad=0.58  as=1.16   pd=4.58  ps=9.16

.ends sullcvco_buffer
