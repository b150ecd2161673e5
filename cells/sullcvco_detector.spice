* ----------------------------------------------------------------------------
* sullcvco_detector.spice  -  source-follower amplitude detector with replica
* ----------------------------------------------------------------------------
.subckt sullcvco_detector tankp tankn det ref vbh vbn vdd vss

* ----------------------------------------------------------------------------
* Gate bias, 0.91 of vbh
* ----------------------------------------------------------------------------
* About 1.15 V at tt and 8.8 uA from vbh. The node sits above the planned
* 1.0 V so that the sinks keep about 0.3 V across them.
xrtop  vbh   vgb   vss       sky130_fd_pr__res_high_po w=0.35 l=14
xrbot  vgb   vss   vss       sky130_fd_pr__res_high_po w=0.35 l=150
xcgb   vgb   vss             sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ----------------------------------------------------------------------------
* Input coupling, 100 fF, and 500 kOhm gate bias
* ----------------------------------------------------------------------------
xccp   tankp gp              sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccn   tankn gn              sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccr   gr    vss             sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrgp   vgb   gp    vss       sky130_fd_pr__res_high_po w=0.35 l=500
xrgn   vgb   gn    vss       sky130_fd_pr__res_high_po w=0.35 l=500
xrgr   vgb   gr    vss       sky130_fd_pr__res_high_po w=0.35 l=500

* ----------------------------------------------------------------------------
* Followers and replica, 25 uA a finger at rest
* ----------------------------------------------------------------------------
* The replica is one finger of the followers' four, so it runs at the
* followers' current density with no amplitude.
xmfp   vdd   gp    src   vss sky130_fd_pr__nfet_01v8 w=8  l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
xmfn   vdd   gn    src   vss sky130_fd_pr__nfet_01v8 w=8  l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
xmr    vdd   gr    rsrc  vss sky130_fd_pr__nfet_01v8 w=4  l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

* sinks from vbn, 100 uA and 25 uA
xmsd   src   vbn   vss   vss sky130_fd_pr__nfet_01v8 w=20 l=1   nf=4 ad=2.9  as=4.35 pd=21.16 ps=31.74
xmsr   rsrc  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=5  l=1   nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* Output filters, 1.35 kOhm and 12.8 pF
* ----------------------------------------------------------------------------
* Kept near 17 ns with a low resistance, because with test mode on the
* 10 pF pin load is charged through this resistor and the mux.
xrfd   src   det   vss       sky130_fd_pr__res_high_po w=1 l=3
xcfd   det   vss             sky130_fd_pr__cap_mim_m3_1 w=80 l=80
xrfr   rsrc  ref   vss       sky130_fd_pr__res_high_po w=1 l=3
xcfr   ref   vss             sky130_fd_pr__cap_mim_m3_1 w=80 l=80
.ends sullcvco_detector
