* ----------------------------------------------------------------------------
* four_pins.spice  -  coil with a pin too many
* ----------------------------------------------------------------------------
.subckt four_pins a b c gnd
r1    a     mid    10
l1    mid   b      5n
c1    b     c      0.5p
.ends four_pins
