* ----------------------------------------------------------------------------
* rlc_hand.spice  -  series RL with C across, worked by hand
* ----------------------------------------------------------------------------
.subckt rlc_hand a b gnd
r1    a     mid    10
l1    mid   b      5n
c1    a     b      0.5p
.ends rlc_hand
