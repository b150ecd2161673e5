* ----------------------------------------------------------------------------
* sullcvco_divider.spice  -  TSPC divide-by-16 and output drivers
* ----------------------------------------------------------------------------
.include sullcvco_tspc.spice

.subckt sullcvco_divider clk en pd div16 divt vdd vss

* With en low or pd high every stage's output is held low. clk rests low
* too, and a TSPC stage with its clock low leaves its output floating, which
* leaks to mid-rail and sets the next stage free-running, at 105 C within 1 us.
xpdp  pdb   pd   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdn  pdb   pd   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhpa  hold  en   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhpb  hold  pdb  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhna  hold  en   nh  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhnb  nh    pdb  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* toggle stages
x1    clk   d2   hold vdd vss sullcvco_tspc
x2    d2    d4   hold vdd vss sullcvco_tspc
x3    d4    d8   hold vdd vss sullcvco_tspc
x4    d8    d16  hold vdd vss sullcvco_tspc

* Output drivers, non-inverting, so that div16 and divt rest low while the
* stages are held. One inverter feeds both.
xpb   d16b  d16  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb   d16b  d16  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* div16 driver, PLL and band check
xpd   div16 d16b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd   div16 d16b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* test clock driver
xpt   divt  d16b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnt   divt  d16b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sullcvco_divider
