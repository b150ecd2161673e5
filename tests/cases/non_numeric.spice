* ----------------------------------------------------------------------------
* non_numeric.spice  -  coil with a value that is not a number
* ----------------------------------------------------------------------------
.subckt non_numeric a b gnd
r1    a     mid    10
l1    mid   b      5x
c1    a     b      0.5p
.ends non_numeric
