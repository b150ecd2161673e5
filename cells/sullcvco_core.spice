* ----------------------------------------------------------------------------
* sullcvco_core.spice  -  complementary cross-coupled negative-gm core
* ----------------------------------------------------------------------------
.subckt sullcvco_core tankp tankn tail vss

* NMOS pair, lvt for headroom at ss and 1.62 V
xmn1  tankp tankn vss  vss  sky130_fd_pr__nfet_01v8_lvt w=48  l=0.15 nf=8  ad=6.96 as=8.7   pd=50.32 ps=62.9
xmn2  tankn tankp vss  vss  sky130_fd_pr__nfet_01v8_lvt w=48  l=0.15 nf=8  ad=6.96 as=8.7   pd=50.32 ps=62.9

* PMOS pair, own n-well on the tail node so no tank junction sees vdd
xmp1  tankp tankn tail tail sky130_fd_pr__pfet_01v8     w=120 l=0.15 nf=16 ad=17.4 as=19.57 pd=124.6 ps=140.2
xmp2  tankn tankp tail tail sky130_fd_pr__pfet_01v8     w=120 l=0.15 nf=16 ad=17.4 as=19.57 pd=124.6 ps=140.2

* tank routing, about 30 fF differential (wire estimate)
cwirep tankp vss 60f
cwiren tankn vss 60f

.ends sullcvco_core
