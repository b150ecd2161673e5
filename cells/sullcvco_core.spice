* ----------------------------------------------------------------------------
* sullcvco_core.spice  -  complementary cross-coupled negative-gm core
* ----------------------------------------------------------------------------
.subckt sullcvco_core tankp tankn tail vss

* NMOS pair, lvt for headroom at ss and 1.62 V
xmn1  tankp tankn vss  vss  sky130_fd_pr__nfet_01v8_lvt w=48  l=0.15 nf=16 ad=8.16 as=8.16  pd=53.44  ps=53.44
xmn2  tankn tankp vss  vss  sky130_fd_pr__nfet_01v8_lvt w=48  l=0.15 nf=16 ad=8.16 as=8.16  pd=53.44  ps=53.44

* PMOS pair. Its n-well sits at 0.71 of the tail node, about 0.4 V below
* the sources, and the forward body bias lowers |Vth| by some 80 mV at
* ss_cold, where the pairs' stack is otherwise taller than 1.62 V at the
* balance point. The well follows the tail node, never vdd.
xmp1  tankp tankn tail well sky130_fd_pr__pfet_01v8     w=120 l=0.15 nf=16 ad=20.4 as=20.4  pd=125.44 ps=125.44
xmp2  tankn tankp tail well sky130_fd_pr__pfet_01v8     w=120 l=0.15 nf=16 ad=20.4 as=20.4  pd=125.44 ps=125.44

* Well divider, about 20 uA. The source junctions pass under 0.2 uA at
* 105 C. The MIM ties the well to the sources at the tank frequency, so
* the 2f common mode on the drain junctions does not move it. With twice
* the resistance and 1 pF the well settled over 40 ns after enable and
* the frequency drifted 0.6 MHz across the counting windows.
xrwt  tail  well  vss       sky130_fd_pr__res_high_po w=0.35 l=20.3
xrwb  well  vss   vss       sky130_fd_pr__res_high_po w=0.35 l=49.7
xcw   well  tail            sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

.ends sullcvco_core
