* ----------------------------------------------------------------------------
* sullcvco_test.spice  -  test mux for ana and tclk
* ----------------------------------------------------------------------------
.subckt sullcvco_test det ref divt tm tsel pd ana tclk vdd vss

* ----------------------------------------------------------------------------
* Select logic
* ----------------------------------------------------------------------------
* tsel and pd complements
xps   tselb tsel  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns   tselb tsel  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpp   pdb   pd    vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnp   pdb   pd    vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* det path, tm and not tsel and not pd
xpda  seldb tm    vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdb  seldb tselb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdc  seldb pdb   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnda  seldb tm    nd  vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xndb  nd    tselb nd2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xndc  nd2   pdb   vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpdi  seld  seldb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndi  seld  seldb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ref path, tm and tsel and not pd
xpra  selrb tm    vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprb  selrb tsel  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprc  selrb pdb   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnra  selrb tm    nr  vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnrb  nr    tsel  nr2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnrc  nr2   pdb   vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpri  selr  selrb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnri  selr  selrb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Transmission gates
* ----------------------------------------------------------------------------
* Near 1 V at ss_cold and 1.62 V both devices sit close to threshold with
* body bias, so the gates are sized for 780 Ohm there.
xtnd  det   seld  ana vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=32 ad=27.2 as=28.9  pd=170.88 ps=181.56
xtpd  det   seldb ana vdd sky130_fd_pr__pfet_01v8     w=320 l=0.15 nf=32 ad=54.4 as=57.8  pd=330.88 ps=351.56
xtnr  ref   selr  ana vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=32 ad=27.2 as=28.9  pd=170.88 ps=181.56
xtpr  ref   selrb ana vdd sky130_fd_pr__pfet_01v8     w=320 l=0.15 nf=32 ad=54.4 as=57.8  pd=330.88 ps=351.56

* ----------------------------------------------------------------------------
* Test clock, tm and divt
* ----------------------------------------------------------------------------
xpca  tcb   tm    vdd vdd sky130_fd_pr__pfet_01v8 w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
xpcb  tcb   divt  vdd vdd sky130_fd_pr__pfet_01v8 w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
xnca  tcb   tm    nc  vss sky130_fd_pr__nfet_01v8 w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
xncb  nc    divt  vss vss sky130_fd_pr__nfet_01v8 w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
xpc1  tc1   tcb   vdd vdd sky130_fd_pr__pfet_01v8 w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xnc1  tc1   tcb   vss vss sky130_fd_pr__nfet_01v8 w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
xpc2  tc2   tc1   vdd vdd sky130_fd_pr__pfet_01v8 w=6  l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc2  tc2   tc1   vss vss sky130_fd_pr__nfet_01v8 w=3  l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58  ps=6.58

* pin driver, 1 pF
xpc3  tclk  tc2   vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
xnc3  tclk  tc2   vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

.ends sullcvco_test
