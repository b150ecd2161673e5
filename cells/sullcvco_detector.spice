* ----------------------------------------------------------------------------
* sullcvco_detector.spice  -  source-follower amplitude detector with replica
* ----------------------------------------------------------------------------
.subckt sullcvco_detector tankp tankn det ref vbh vbn vdd vss

* ----------------------------------------------------------------------------
* Gate bias node, 0.91 of vbh
* ----------------------------------------------------------------------------
* 1.16 V and 7.7 uA at tt. Set above the planned 1.0 V so that the sinks
* keep about 0.3 V across them at the nominal reference current.
xrtop  vbh   vgb   vss       sky130_fd_pr__res_high_po w=0.35 l=14
xrbot  vgb   vss   vss       sky130_fd_pr__res_high_po w=0.35 l=150
xcgb   vgb   vss             sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ----------------------------------------------------------------------------
* Input coupling, 100 fF, and gate bias
* ----------------------------------------------------------------------------
* 100 kOhm gate resistors rather than 500 kOhm: the tank common mode steps
* by about 0.45 V at enable, and the gates recover from it in 12 ns instead
* of 60 ns. The tank sees 300 kOhm differential, 0.2 % of its loss.
xccp   tankp gp              sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccn   tankn gn              sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccr   gr    vss             sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrgp   vgb   gp    vss       sky130_fd_pr__res_high_po w=0.35 l=100
xrgn   vgb   gn    vss       sky130_fd_pr__res_high_po w=0.35 l=100
xrgr   vgb   gr    vss       sky130_fd_pr__res_high_po w=0.35 l=100

* ----------------------------------------------------------------------------
* Followers and replica, 25 uA a finger at rest
* ----------------------------------------------------------------------------
* The replica is one finger of the followers' four on a quarter of their
* sink, so it matches them at zero amplitude.
xmfp   vdd   gp    src   vss sky130_fd_pr__nfet_01v8 w=8  l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
xmfn   vdd   gn    src   vss sky130_fd_pr__nfet_01v8 w=8  l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
xmr    vdd   gr    rsrc  vss sky130_fd_pr__nfet_01v8 w=4  l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

* sinks, 100 uA and 25 uA
xmsd   src   vbn   vss   vss sky130_fd_pr__nfet_01v8 w=20 l=1   nf=4 ad=2.9  as=4.35 pd=21.16 ps=31.74
xmsr   rsrc  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=5  l=1   nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* Output filters, 1 kOhm and 4 pF
* ----------------------------------------------------------------------------
* About 8 ns with the followers' own output resistance. Kept short
* because in test mode the 10 pF pin is charged through this resistor
* and the mux, and a 20 ns filter would take the pin over 300 ns to settle.
xrfd   src   det   vss       sky130_fd_pr__res_high_po w=1 l=2
xcfd   det   vss             sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xrfr   rsrc  ref   vss       sky130_fd_pr__res_high_po w=1 l=2
xcfr   ref   vss             sky130_fd_pr__cap_mim_m3_1 w=45 l=45
.ends sullcvco_detector
