* ----------------------------------------------------------------------------
* sullcvco_restart.spice  -  power-down inverter and restart sequence
* ----------------------------------------------------------------------------
.subckt sullcvco_restart pd pdb d0 d0b byp start vdd vss

xpdp   pdb   pd    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
xpdn   pdb   pd    vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58

* ----------------------------------------------------------------------------
* Delay chain
* ----------------------------------------------------------------------------
* Three RC delays on pdb, reset in power-down, on 2 pF each. The first two,
* of 1 MOhm, take about 1.4 us: casc comes up to its level during the
* first, and the start current is held while the gate settles during the
* second. The last, of 3 MOhm, lets casc settle again after the start
* current stops and before the bypass opens. The first inverters are long, so the crowbar current of the
* slow edge stays small.
xrd0   pdb   n0    vss       sky130_fd_pr__res_high_po w=0.35 l=1000
xcd0   n0    vss             sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xrs0   n0    pd    vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58
xi0p   d0b   n0    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=1    nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58
xi0n   d0b   n0    vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=1    nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58
xb0p   d0    d0b   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
xb0n   d0    d0b   vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58

xrd1   d0    n1    vss       sky130_fd_pr__res_high_po w=0.35 l=1000
xcd1   n1    vss             sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xrs1   n1    pd    vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58
xi1p   d1b   n1    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=1    nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58
xi1n   d1b   n1    vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=1    nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58
xb1p   d1    d1b   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
xb1n   d1    d1b   vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58

xrd2   d1    n2    vss       sky130_fd_pr__res_high_po w=0.35 l=3000
xcd2   n2    vss             sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xrs2   n2    pd    vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58
xi2p   d2b   n2    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=1    nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58
xi2n   d2b   n2    vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=1    nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58
xb2p   d2    d2b   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
xb2n   d2    d2b   vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58

* ----------------------------------------------------------------------------
* Start current into cbias, about 6 uA at tt while pd and d1 are both low,
* near the nominal cbias current
* ----------------------------------------------------------------------------
xst1   st1   pd    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
xst2   st2   d1    st1  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
xrst   st2   start vss       sky130_fd_pr__res_high_po w=0.35 l=200

* ----------------------------------------------------------------------------
* Filter bypass while pd and d2 are both low
* ----------------------------------------------------------------------------
xbyp1  bypm  pd    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
xbyp2  byp   d2    bypm vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58    ps=4.58
xbyn1  byp   pd    vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58
xbyn2  byp   d2    vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58    ps=2.58

.ends sullcvco_restart
