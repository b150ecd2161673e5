# sullcvco headroom at slow, cold and 1.62 V

## 1 Design

The core is a complementary pair under a cascoded PMOS tail, so at the balance point (no oscillation, both tank nodes equal) the supply must hold the NMOS pair's Vgs, the PMOS pair's Vsg, the tail's and the cascode's Vdsat and the steering switch's drop. At ss, -20 C and 1.62 V that stack is taller than the supply, the tail and cascode fall into triode, and the pairs pass only the current that fits. The drawn design of commit 56a3cfc started there with a small-signal margin of about 1.5, and its cascode still sat in triode in the settled oscillation, so the tail current followed the supply.

The redesign lowers the PMOS pair's threshold with a forward body bias: its n-well sits at 0.71 of the tail node, set by a 21 kOhm and 50 kOhm divider inside the core and tied to the sources by a 0.5 pF MIM at the tank frequency. The well still follows the tail node and never vdd. The tail keeps its cascode, now at L = 0.25, and its bias lines were reworked for supply steps (section 4).

## 2 Budget

The table below gives the stack at 0.8 mA a side (1.6 mA in the tail) at ss, -20 C and 1.62 V, read from the kit's models with each device diode-connected at its drawn size (ngspice operating point, scratch deck of this redesign).

| part of the stack | device | volts |
|---|---|---|
| NMOS pair, Vgs | nfet_01v8_lvt 48/0.15 | 0.776 |
| PMOS pair, Vsg, well on the source | pfet_01v8 120/0.15 | 1.018 |
| PMOS pair, Vsg, well at 0.71 of the source | pfet_01v8 120/0.15 | 0.898 |
| tail Vdsat | pfet_01v8 2560/0.25 | 0.072 |
| cascode Vdsat | pfet_01v8 1280/0.25 | 0.092 |
| steering switch | pfet_01v8 800/0.15 | 0.012 |
| total with the well on the source | | 1.970 |
| total with the body bias | | 1.850 |

Neither total fits 1.62 V at the full current, so the balance point is still current-limited. What counts is the current that fits and its gm. With the well on the source 0.17 mA a side fits (tail node at 1.604 V), with the body bias 0.40 mA (1.575 V), and the margin rises from 1.60 to 2.95 on the schematic (section 5).

## 3 Means weighed

The means below were simulated on the schematic at ss_cold (whole IP, code 15, vtune 1.2 V, `startup_margin` bench or its scratch copy). The millivolts are those gained at 0.8 mA a side.

| means | mV gained | effect | taken |
|---|---|---|---|
| PMOS well at 0.71 of the tail node | 120 | margin 1.60 to 2.95; well 0.46 V below the sources at the balance point, 0.4 V in the oscillation | yes |
| PMOS well on vbh (1.34 V) | about 80 at the balance point, little in the oscillation | margin 2.26; the well sat only 60 mV below the sources once oscillating | no |
| pairs 20 % wider | 33 (NMOS 18, PMOS 15) | about 45 fF more, all that centre_typical leaves | no |
| start-up aid bounded after en | none at the balance point in DC | not needed once the margin passes 2 | no |
| cascode dropped or merged with the switch | 92 and 12 | tail current follows the supply; a cascode in triode gave 42.9 MHz/V at the slow, cold, low-res-and-cap crossing | no |

The offset of the well was chosen from runs with an ideal offset below the sources: 0.2, 0.3 and 0.4 V gave margins of 2.10, 2.41 and 2.76 at ss_cold, while ss_hot stayed near 2.55, where the margin is set by the hot coil's loss and not by the stack. The source junctions pass 73 nA per device at 0.4 V and 105 C (ss), and 0.69 uA at 0.5 V, so the divider is sized for about 0.4 V in the oscillation and 0.46 V at the balance point.

## 4 Supply steps

At ss_cold the old cascode had 45 mV across it in the settled oscillation, so the tail's drain followed a supply step by 60 % and the tail current moved 3.7 % for 100 mV. With the body bias the tail node sits lower, and the cascode at L = 0.25 and the tail's bias lines were reworked as listed below. An ideal current source in place of the tail gave 5.2 MHz/V at ss_cold and 2.5 MHz/V at ff_cold, so the tail current's response to the step is what the figure measures.

| change | reason |
|---|---|
| cascode L from 0.15 to 0.25, still 1280 um wide | its gain lets the tail drain follow a step within 5 mV; its overlap and drain junction carry each edge onto the tail node, and 1920 um gave 17.2 MHz/V at ss_cold against 11.0 for 1280 um |
| replica 4.5/1 and cascode-sink mirror 160/1 | the replica's current no longer moves with the supply, so casc follows vdd within 2 % in DC; the tail keeps 50 mV over Vdsat at ff_cold and 1.62 V |
| cascode gate 30 pF and filter 40 pF to vdd, filter 500 kOhm | the gate lines follow an edge within 1.5 mV and 0.2 mV |
| off dump switch driven from the tail node | its gate overlap no longer carries each edge onto steer, about 60 fC for 100 mV |
| tail node 2 pF direct and 16 pF behind 500 Ohm | 8 pF direct squegged at 0.4 of the current at tt and ss_hot, and 4 pF with the tank's loss doubled at ss_cold |

## 5 Results

The figures below come from `signoff sim signoff/sullcvco.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold --schematic --samples 0` on the schematic of this redesign, before the layout was redrawn (runs made while the redesign was worked out, whose logs are not kept).

| row | tt | ss_cold | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|
| startup_margin | 3.89 | 2.94 | 2.55 | 5.03 | at least 2 |
| supply_step, MHz/V | 7.6 | 13.7 | 8.2 | 13.2 | at most 20 |
| pushing, MHz/V | 5.9 | 7.2 | 2.8 | 10.6 | at most 15 (stretch) |
| tail_headroom, mV | 82 | 72 | 104 | 62 | at least 50 |

On the extracted core, bank and tail, the CI run of commit 6211cde (datasheet section 4) gives the figures below.

| row | tt | ss_cold | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|
| startup_margin | 3.61 | 2.75 | 2.37 | 4.67 | at least 2 |
| startup_loaded, % | 0.064 | 0.381 | 0.207 | 0.089 | at most 10 |
| supply_step, MHz/V | 7.8 | 8.9 | 6.8 | 9.1 | at most 20 |
| pushing, MHz/V | 4.0 | 4.1 | 1.6 | 7.5 | at most 15 (stretch) |
| tail_headroom, mV | 83 | 74 | 105 | 62 | at least 50 |

At ss_hot the margin is set by the hot coil's loss, not by the stack. The supply_step row at the six crossings of the ranges is in the datasheet's section 7.

## 6 A regulator for the core

The specification's later work adds a dedicated regulator. One that rejects a supply sitting at 1.62 V needs a reference independent of vdd at or below 1.42 V (1.62 V less a 0.1 V step less the pass device's 0.1 V Vdsat). In the settled oscillation at ss_cold the tail node sits at 1.37 V and the tail and cascode need 0.15 V and 0.10 V above it, 1.62 V in all, and at the balance point the stack needs 1.85 V at full current even with the body bias. A 1.42 V rail would leave the core 1.17 V under the tail and cascode, 0.2 V short of the oscillation's own need, so a regulator does not fit this stack. It would fit only with the tail and cascode taken out of the rail's path, which gives up the current source that sets the amplitude and the supply rejection measured above.
