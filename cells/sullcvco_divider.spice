* ----------------------------------------------------------------------------
* sullcvco_divider.spice  -  TSPC divide-by-16 and output drivers
* ----------------------------------------------------------------------------
.include sullcvco_tspc.spice

.subckt sullcvco_divider clk en div16 divt vdd vss

* With en low every stage's output is held low. clk rests low too, and a
* TSPC stage with its clock low leaves its output floating, which leaks to
* mid-rail and sets the next stage free-running, at 105 C within 1 us.
xhp   hold  en   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhn   hold  en   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* toggle stages
x1    clk   d2   hold vdd vss sullcvco_tspc
x2    d2    d4   hold vdd vss sullcvco_tspc
x3    d4    d8   hold vdd vss sullcvco_tspc
x4    d8    d16  hold vdd vss sullcvco_tspc
cwd2  d2    vss  2f   $ wire estimate
cwd4  d4    vss  2f   $ wire estimate
cwd8  d8    vss  2f   $ wire estimate
cwd16 d16   vss  2f   $ wire estimate

* div16 driver, PLL and band check
xpd   div16 d16  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd   div16 d16  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwdiv div16 vss  5f   $ wire estimate

* test clock driver
xpt   divt  d16  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnt   divt  d16  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwdt  divt  vss  5f   $ wire estimate

.ends sullcvco_divider
