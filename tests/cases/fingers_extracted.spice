* two-finger pair, a shorted dummy and a MIM, as Magic writes them
.subckt pair tankp tankn tail vss
X0 tankn tankp tail tail sky130_fd_pr__pfet_01v8 ad=1.0 pd=7.0 as=2.0 ps=8.0 w=7.5 l=0.15
X1 tail tankp tankn tail sky130_fd_pr__pfet_01v8 ad=3.0 pd=9.0 as=4.0 ps=10.0 w=7.5 l=0.15
X2 tail tail tail tail sky130_fd_pr__pfet_01v8 ad=2.55 pd=15.68 as=48.45 ps=297.92 w=7.5 l=0.15
X3 tankp tankn vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.51 pd=3.34 as=0.51 ps=3.34 w=3 l=0.15
X4 tankp vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
C0 tankp vss 1.5e-15
.ends
