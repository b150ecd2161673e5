* ----------------------------------------------------------------------------
* sullcvco_core.spice  -  complementary cross-coupled negative-gm core
* ----------------------------------------------------------------------------
.subckt sullcvco_core tankp tankn tail vss

* NMOS pair, lvt for headroom at ss and 1.62 V
xmn1  tankp tankn vss  vss  sky130_fd_pr__nfet_01v8_lvt w=48  l=0.15 nf=16 ad=8.16 as=8.16  pd=53.44  ps=53.44
xmn2  tankn tankp vss  vss  sky130_fd_pr__nfet_01v8_lvt w=48  l=0.15 nf=16 ad=8.16 as=8.16  pd=53.44  ps=53.44

* PMOS pair, own n-well on the tail node so no tank junction sees vdd
xmp1  tankp tankn tail tail sky130_fd_pr__pfet_01v8     w=120 l=0.15 nf=16 ad=20.4 as=20.4  pd=125.44 ps=125.44
xmp2  tankn tankp tail tail sky130_fd_pr__pfet_01v8     w=120 l=0.15 nf=16 ad=20.4 as=20.4  pd=125.44 ps=125.44

.ends sullcvco_core
