* ----------------------------------------------------------------------------
* rl_only.spice  -  series RL, no self-resonance
* ----------------------------------------------------------------------------
.subckt rl_only a b gnd
r1    a     mid    10
l1    mid   b      5n
.ends rl_only
