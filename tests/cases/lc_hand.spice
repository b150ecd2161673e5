* ----------------------------------------------------------------------------
* lc_hand.spice  -  lossless L and C in parallel, worked by hand
* ----------------------------------------------------------------------------
.subckt lc_hand a b gnd
l1    a     b      5n
c1    a     b      0.5p
.ends lc_hand
