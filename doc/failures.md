# Design failures

Each failure met while designing, with its cause and its fix. Figures come from the schematic at the corner named. Those in sections 1 and 2 come from `signoff sim` runs of single benches made while the first cuts were designed (commits abd3c8a to 2d06c3f), whose logs were not kept. Section 3 names its run.

## 1 Clock path

### 1.1 Divider dropped pulses at 3.1 GHz, ss_hot
The first cut divided by 4 in its first stage because clk swung only 0.37 to 1.66 V. The CML swing was 0.55 V and the self-biased standard-threshold inverter had almost no gain at 1.62 V. The loads were raised to 2.6 kOhm, the first two inverters were given lvt NMOS at a 4:1 ratio, and the driver was made stronger. The clock_path bench now divides by 16 up to 3.1 GHz at every corner.

### 1.2 Cross-coupled inverters latched
Inverters cross-coupled between the two CMOS chains, tried for duty cycle, latched with clk static at ss_cold from 3.3 to 3.5 GHz when sized strong. They were removed.

### 1.3 Transmission gates too resistive at ss_cold
The first transmission gates (20 and 40 um) showed 2.1 kOhm near 1 V at ss_cold. They were widened to 160 um (lvt NMOS) and 320 um (PMOS), which gives 0.78 kOhm at the worst point. Tying the PMOS bulk to the input was rejected, because the off gate's junction then forward-biases whenever ana lies above the unselected input.

### 1.4 Buffer tail near triode at ss
The buffer's tail sat at 0.18 V against a Vdsat of 0.15 V at ss_cold and gave 366 uA instead of 400 uA. The pair's gate bias was raised from 0.68 vdd to 0.74 vdd, which gives the tail 0.26 V.

### 1.5 Scratch decks disagreed with sign-off
A scratch deck passed at 3.1 GHz, ss_hot, where the sign-off run failed. Sign-off runs ngspice with `ngbehavior=hsa`, which the scratch deck lacked, so operating points differed. Scratch decks now set it too.

## 2 Tank, tail and bank

### 2.1 Tail device outside the model bins
The tail device was first written as one pfet_01v8 of 2560 um. The kit's pfet_01v8 has no model bin above W = 1000 um, so ngspice stopped on it. The device is now four instances of 640 um, and the cascode two of 640 um.

### 2.2 Tail mirror ratio 20 % low
With an uncascoded reference unit the 1:32 mirror gave about 20 % less tail current than planned, because the reference drain sat at its own Vsg while the tail drain sat near vdd minus 0.2 V. The reference unit now has the same cascode as the tail, so both drains sit at the same voltage.

### 2.3 Dump branch away from the core's tail voltage
The first dump branch did not hold the steering switches' common node near the core's tail voltage, so enable still moved the tail drain. It is now two lvt diodes in series, which sit close to the core's balance point.

### 2.4 Enable kicked the filtered gate
Without the cascode the tail drain stepped at enable and Cgd put 2.2 mV on the filtered mirror gate, which decays with the filter's microseconds. A cascode between the tail device and the steering switches now holds the drain still.

### 2.5 Zero-current state in the bias
The cascode sink was first mirrored from vbn, whose own branch is cascoded by that same cascode gate. The loop had a stable state with no current in it, and some operating points landed there. The cascode sink now has its own uncascoded mirror from iref.

### 2.6 Varactor threshold near 1 V
A varactor of L = 0.5 um had its threshold near 1 V, so its C-V step sat at the top of the vtune range. L = 0.15 um brings the step inside 0.2 to 1.2 V.

### 2.7 Varactor gate too slow after enable
With 50 kOhm gate bias resistors the varactor gates took too long to recover from the tank's common-mode step at enable, and the frequency was still moving when the benches read it. 10 kOhm settles them in about 13 ns and costs under 2 % of the tank's Rp.

### 2.8 Save list lost after reset
ngspice's `reset` between the runs of one bench dropped the deck's `.save` list, so every later run saved every node. Each run now gives its `save` line again after the reset.

### 2.9 Settled tail current taken from a second run
The start-up bench first took the settled tail current from a second run with en high from the operating point. At ss_cold the core's balance point needs more than 1.62 V, so that run starts with the tail in triode and kicks the filtered gate itself; the error read 7.18 %. The bench now takes the distance from the settled current as the gate's offset from iref times the tail's gm, both averaged over the same two cycles.

### 2.10 vbh too high at ss_cold
With a 28 kOhm shunt resistor vbh sat too close to the supply at 1.62 V, and the bit inverters and the varactor's n-well lost headroom. 23 kOhm sets vbh at one Vgs plus 0.58 V, 1.26 V at tt.

## 3 Detector

### 3.1 Detector bench too long for sign-off
The first detector bench ran the whole VCO and set the amplitude by scaling iref, eight runs of 250 ns at every corner and about 20 CPU minutes a corner. It also had to tell the corner apart by the supply and a temperature probe to pick its tail currents. The bench now drives the tank nodes with a 2.4 GHz sine through 150 Ohm a side at exactly 0.5, 0.75, 1.0 and 1.2 V, with the real tail block for vbh and vbn and the test mux and pin load after it, in about 95 s a corner in the CI run of commit 6a61507.

## 4 Supply steps, settling and standby

The figures in this section come from `signoff sim` runs of the supply_step deck, and from copies of their run folders with more nodes saved, made while the tail was repaired (working tree of commits b5873c9 to de94fbe, schematic without the core's wire estimates). Their logs were not kept.

### 4.1 Bias lines followed supply edges nanoseconds late
After a 100 mV supply step with a 200 ps edge the 1 ns mean frequency jumped by 4.2 MHz at tt (42 MHz/V) and decayed over about 5 ns. vbn, vbh and the cascode sink were mirrored from the iref node, which follows the supply only through the reference gm into the pin's 1 pF, so their currents jumped with every edge. They now hang on the filtered mirror gate, which follows the supply through its 20 pF. That alone gave 17.9 MHz/V at tt.

### 4.2 Cascode sink left on the iref node
A variant kept the cascode sink on the iref node, for a faster start-up, and gave the cascode gate 5 pF to vdd. At ff_cold cbias still collapsed by 93 mV for a nanosecond at each edge (35 MHz/V), and a longer sink mirror (L = 1 um) loaded the iref node further and gave 113 MHz/V. The sink now hangs on the filtered gate too. Its start-up waits until the filter pulls the gate a threshold below vdd, which the bias_startup bench covers.

### 4.3 Overlap charge kicked the tail node
The cascode gate and the dump switch gate follow the supply, and their overlap charge moved the tail node, and with it the tank's common mode, by 11 mV at each edge at ff_cold. The AC-coupled varactor gates carried that step for about 10 ns. The tail node's MIM was raised from 2 pF to 8 pF, which brought ff_cold from 34 to 23 MHz/V.

### 4.4 Longer tail and cascode devices did not help
With the edges handled, the remaining deviation is quasi-static: the tail current changes by 1.3 to 3.4 % for 100 mV, because the cascode's low intrinsic gain lets the tail's drain move with the supply near the tail's saturation knee. A tail of L = 0.5 um at the same W/L changed nothing at ff_cold. A cascode of L = 0.5 um needed a larger Vsg and pushed the tail into triode (48 MHz/V). Both were dropped, and the stretch row of pushing stays open.

### 4.5 Frequency counted before the tank settled
At enable the tank's common mode stepped from 0 V to about 0.56 V, and the AC-coupled varactor gates recovered with a time constant near 14 ns, so the frequency at 30 ns was still 2 to 4 MHz above its settled value. Halving the varactor's bias resistors settled it twice as fast but loads the tank by a further 2 %. A 50 uA trickle from one reference unit now keeps the core biased while en is low, so the tank sits at 0.52 V and from 30 ns on the frequency stays within 0.31 MHz of its value at 150 ns at tt. The frequency benches print the drift across each counting window.

### 4.6 Divider free-ran with the core off
With en low and no tank signal, the buffer's self-biased inverters held clk at mid-rail, where the first TSPC stage oscillated by itself and div16 toggled near 1 MHz. That would have given the band check a count from a dead VCO, and it held ngspice to 1 ns steps through the bias ramp. A NAND with en in the clk driver, holding clk high, fixed it at tt, ss_cold and ff_cold, but at ss_hot the stages' dynamic nodes leaked within a microsecond and the last stages still toggled, so the ramp bench ran for over 13 minutes. Now the buffer's second stages are NANDs with en, so clk rests low, and a 0.42 um NMOS in each TSPC stage holds its output low while en is low. The clock_path bench still divides by 16 at 3.1 GHz at every corner.

## 5 Drawn core and bank

The figures in this section come from `signoff run` and `signoff extract` on signoff/sullcvco_core.toml and signoff/sullcvco_bank.toml while the blocks were drawn (working tree of commit de94fbe). Their logs were not kept.

### 5.1 Centring MIM top plate lost in Magic

LVS found the top plate of both 9.85 um centring MIMs on a net of its own. Magic merges a via4 array into one contact, and where that contact covers the whole via3 contact under it, Magic drops the via3 and with it the link from capm to m4. It happened on the 9.85 um MIM only, where the via4 array reached past the via3 array. Each top plate now has a single via4 column that stops 0.8 um short of the plate's ends, so some via3 is always left uncovered.

### 5.2 rpm.1a on the varactor bias resistors

KLayout reported rpm.1a on the two single-leg 9.07 um res_high_po. Their RPM was the poly grown by 0.2 um, so it was 0.75 um wide against a 1.27 um minimum. The RPM is now at least 1.27 um wide across the leg.

### 5.3 psdm.1 in every bank unit

KLayout reported a 0.265 um psdm gap between a unit's substrate tap rail and its resistors, against 0.38 um. The resistors' psdm now runs the full unit height, so it overlaps the tap rail of the unit's own row and of the row above.

### 5.4 Small enclosure errors in the bank

The first bank run failed on li.5 (inverter source and drain li), m1 over mcon at the resistor heads, via.5a at the inverter input pad, m2.4 at the vbh via, and via2 spacing where a resistor's via2 stack overlapped the varactor gate bus's own stack. The margins were widened and the resistor connections were moved clear of the buses' stacks.

### 5.5 Extracted bank capacitance at code 0

The first extracted bank showed 336 fF differential at code 0 and vtune 0.2 V at tt, 114 fF above its schematic. With the drawn core and bank, range_high at ss_hot fell from 2.782 to 2.543 GHz against 2.52 GHz. Netlists with groups of wiring capacitors removed showed three causes:

- the unit switches' interleaved source and drain stripes (4.5 fF from sidep to siden in every unit, worth about 58 fF),
- the tank's m5 combs (50 fF from each tank node to vss),
- the varactor gate buses over the fingers (20 fF from gatep and gaten to vtune).

The m5 combs were narrowed to 2 um and their buses moved into the top dummy row and the first active row, which brought tank to vss down to 33 fF. The varactor gate buses now stay over their gate strips, which brought gate to vtune down to 8.6 fF. The switch stripes were left as drawn. Thinner m1 (0.23 um) saved only 6 %, and m1 over part of each stripe only would raise R_on by about 60 %, which the capacitance-only extraction would hide. The result is 329 fF at tt and range_high 2.548 GHz at ss_hot.

### 5.6 Core row without a supply

The first `signoff run` of the core config ended ERROR on core_gm because the deck never uses {vdd}. The core has no supply pin, so the row now gives that as its reason.

## 6 Drawn tail

All figures below come from `signoff run signoff/sullcvco_tail.toml --only drc` and `signoff extract signoff/sullcvco_tail.toml sullcvco_tail` on the working tree of commit 829e708 (2026-12-25).

### 6.1 Tap bars run into the substrate ring

The first DRC run failed on licon.1, licon.2, licon.3, ct.1, ct.2 (KLayout) and mcon.1, mcon.2, licon.1, licon.2 (Magic) at x = 193.4 um. The two substrate tap bars under the bias devices and under the dump load ended inside the right side of the vss ring, so their contact arrays overlapped the ring's own. Each bar now stops 0.6 um short of the ring and is joined to it by tap, li and m1 with no contacts (tap_join).

### 6.2 Doubled via1 on the mirror ring

KLayout reported via.1a_b and via.2 at (103.2, 18.4). The vdd via stack on the left side of the mirror's tap ring started at m1 and cut via1 where into_ring had already placed them, so the cuts overlapped. The stack now starts at m2.

### 6.3 nsdm gap between the inverter wells

KLayout reported nsdm.1 at (109.8, 78.3). The n-taps of the two enable inverters were 0.4 um apart and their nsdm only 0.15 um. The gap is filled with a contact-free n-tap.

### 6.4 via2 at the edge of the inverter vdd jog

KLayout reported via2.4 and Magic via2.4a at (100.3, 78.3). The m2 jog from the vdd spine to the inverter taps ended flush with its via2. The m2 now starts 0.15 um further left.

### 6.5 xvbnc gate floating

The first LVS left one pfet gate on a net of its own at (135.95, 2.66), and casc one gate short. gate_bus cut its via1 box at 0.06 um either side of the contacts, so a strip with a single contact (xvbnc, two fingers) got a box 0.12 um wide and no via. The box is now 0.075 um either side, which fits one via1.

### 6.6 Reference gate on iref, not on the filtered gate

The same LVS run found iref one pfet gate short and the filtered gate one too many. In the netlist the reference xref has its gate on iref (it is diode-connected through xrefc), while the other eight mirror devices hang on the filtered gate behind the 1 MOhm. The first draft put every mirror gate on one strip. The reference units are now lower-case letters in the pattern, so their gate contacts sit below the rows on a strip of their own, joined to an iref track in the channel left of the mirror. The vdd bridges from the filter's bottom plate to the mirror ring moved to m4 to cross that track.

## 7 Simulating the drawn blocks

The figures in this section come from `signoff sim` runs on the extracted core, bank and tail while they were brought into the top configuration (working tree of commits 9f683a9 to 7700858). Their logs were not kept.

### 7.1 Extracted netlists three times slower
Magic writes one device a finger, so the extracted core and bank held about 350 BSIM4 instances where the schematic had about 40, and the tail another 695. The top bench took 82 s for 30 ns against 26 s on the schematic. `layout/fingers.py` now merges parallel fingers of equal length back into multi-finger devices and drops fingers shorted on drain, gate and source, which brought the same run to 35 s. The merged netlists keep every extracted capacitor.

### 7.2 Device probes lost after extraction
The pushing, startup and bias_startup benches read the tail mirror's devices (xtail1, xref, xvbhp, xvbnp, xcbp), whose names the extraction had replaced. Merged fingers that match a schematic device on model, pins and length, finger for finger, now take that device's name and finger count.

### 7.3 Frequency still settling at ss_cold
On the extracted blocks the drift across the 40-cycle window from 30 ns reached 1.47 MHz at ss_cold (code 15, vtune 1.2 V) and 0.96 MHz in pushing at 1.62 V. At ss_cold the tail starts in triode at the core's balance point, so the amplitude reaches 0.6 V only after 25 ns and the frequency settles with a time constant near 15 ns after that. The tail node's MIM was not the cause: with 2 pF in place of 8 pF the settling after 35 ns was the same. tuning and pushing now count from 55 ns, and supply_step steps the supply from 90 ns.

## 8 Crossings

The figures in this section come from `make crossings` on commit bfd5bd7 (build/crossings.log), and from copies of its run folders with one device changed in the merged tail netlist. Those copies' logs were not kept.

### 8.1 Supply step at slow, cold, low res and cap
At ss, -20 C, 1.62 V with low res and cap the supply step gave 42.9 MHz/V against the design's own 40 MHz/V (34.6 MHz/V with typical res and cap). The deviation is quasi-static: the tail current rises by about 3 % for 100 mV, because at 1.62 V the cascode sits in triode and the tail's drain follows the supply by only 65 %. Three changes were tried on that crossing:
- cascode sink mirror xcbp at L = 1 um, for a casc line that tracks the supply better: 62 MHz/V, because the larger sink moved the cascode bias;
- casc replica xcascd at W = 1.8 um, which gives the cascode more of the headroom: 31 MHz/V, but the tail's margin over Vdsat at ff_cold and 1.62 V fell to 36 mV against 50;
- xcascd at W = 1.4 um: 39.5 MHz/V with a 64 mV margin at ff_cold, within the run-to-run spread of about 3 MHz/V of this crossing.
None was kept. The case stays listed in signoff/pending.

### 8.2 Divider at 3.1 GHz at slow, cold, low res and cap
At the same crossing the clock path did not divide the 3.1 GHz, 0.5 V peak test signal, where the design's own row divider_top_range asks it to. It divides by 16 at 2.9 GHz, above the VCO's top of 2.779 GHz at that crossing. No attempt was made yet. The case stays listed in signoff/pending.

## 9 Model, detector map and band check

The figures in sections 9.1 to 9.3 come from `signoff sim signoff/sullcvco.toml detector --corner CORNER` runs on the extracted core, bank and tail while the detector bench was written (commits 9f8de67 to 24fa0b0), and from a probe deck of the whole IP at ss_cold (harness.inc, code 8, vtune 0.7 V) whose logs are under build/scratch and not committed.

### 9.1 Core squegs at low tail current
The detector bench was to set its four tank amplitudes with iref alone. Below about 0.48 of the 50 uA reference the core squegs: the amplitude swings between about 0.7 and 1.4 V in a slow cycle. The likely cause is the tail node's 8 pF, added for the supply steps (section 4.3), which holds the pairs' bias while the envelope grows and collapses; no run without it was made. At ss_cold, 0.6 of the reference gives a steady 0.97 V and 0.5 squegs (1.36 to 2.78 V peak-to-peak in 10 ns windows). The product runs at the nominal reference, so no row is affected, but an amplitude loop that lowers the tail current would meet it. No fix yet.

### 9.2 Lowest amplitude at ss_cold and ff_cold
With iref unable to reach 0.5 V, the detector bench loads the tank with a resistor across it at the nominal reference for its lower points. At ss_cold the core does not start with the tank loaded below about 800 Ohm, and a 2 mA, 300 ps kick across the tank with 500 or 700 Ohm did not start it either (the tank decays to a few mV), so the oscillation has no steady state below about 1.0 V there. At ff_cold heavier loads squeg below about 0.7 V. Three ways were tried: iref alone (9.1), a load at the nominal reference, and the load with the large kick. The detector row is therefore judged over 1.06 to 1.48 V at ss_cold and 0.71 to 1.30 V at ff_cold, and the gap stays listed in signoff/pending.

### 9.3 ana read before it settled
The oscillation lifts vbh by about 10 mV at tt and 60 mV at ss_cold, and ref at the pin follows through the gate bias and the replica with a time constant near 60 ns. With the reading taken inside a 300 CPU-second budget the ss_cold figure was about 13 % wrong. The switch and end times of each corner were set from runs twice as long, so that both readings lie within a few mV of their settled values. The detector bench now takes 300 to 450 CPU seconds a run.

### 9.4 Model amplitude low by up to 18 %
The model first took the amplitude as (4/pi) I_tail Rp, which read up to 18 % below the transistors (ss_hot, code 15: 0.751 V against 0.920 V), because the tail's 8 pF carries the pairs' current peaks and the current into the tank is not a square wave of I_tail. The amplitude is now the balance of the core's own fundamental current, from its DC tables, against the tank's loss, which follows the transistors within 1 %.

### 9.5 Model frequency 0.8 % high at code 0
The first model read 0.83 % high at code 0 at tt, with every block's large-signal capacitance matching sine-driven runs of the blocks. The missing part was the pull of the core's odd harmonic currents on the frequency (Groszkowski), about -1 % at code 0. It now enters C_tank as an equivalent capacitance computed from the same core tables.

### 9.6 Divider count split for setup
A 16-bit increment of the div16 count failed setup at the slow corner by 0.52 ns at 5.0 ns. The count is now two bytes with a registered carry, then registered again as Gray.

## 10 Headroom and supply steps at slow, cold and 1.62 V

The figures in this section come from the schematic, from `signoff sim ... --schematic` runs and from scratch decks of the whole IP that reuse benches/harness.inc (under build/scratch, not committed), while the core and tail were redesigned (working trees of commits 56a3cfc to the commit that adds this section). Their logs were not kept. doc/headroom.md gives the budget and the choice.

### 10.1 Start-up margin of 1.5 at ss_cold
At the balance point the stack of the two pairs, the tail, the cascode and the switch needs 1.97 V at 0.8 mA a side at ss_cold, so only 0.17 mA a side fitted under 1.62 V and the core's negative conductance was 1.6 times the tank's loss. The PMOS pair's n-well now sits at 0.71 of the tail node, which lowers its Vsg by 0.12 V at 0.8 mA; 0.40 mA a side fits and the margin is 2.95. Putting the well on vbh instead gave 2.26 at the balance point but little in the oscillation, where the tail node falls close to vbh.

### 10.2 Cascode in triode in the oscillation
At ss_cold the tail node sat at 1.40 V in the settled oscillation, which left the cascode 45 mV, so a 100 mV supply step moved the tail's drain by 60 mV and the tail current by 3.7 % (36 MHz/V on the schematic). The body bias lowered the tail node by about 40 mV, which alone gave 22 MHz/V. A cascode of L = 0.3 on the old replica pushed the tail into triode at ff_cold (1.23 mA), so the replica and its sink were resized with it (10.4).

### 10.3 Cascode gate line followed the supply by 91 %
The replica's current came from a mirror device of L = 0.25 whose drain saw the whole supply step, so casc moved 91 mV for 100 mV in DC and the tail drain only 76 mV. The cascode-sink mirror is now 160/1, which brings casc to within 1.5 mV.

### 10.4 Tail headroom at ff_cold
With the replica at 1.5/0.5 the tail kept 33 mV over its Vdsat at ff_cold and 1.62 V against 50 mV (tail_headroom), while ss_cold kept 66 mV. The L = 0.5 replica follows the L = 0.25 cascode poorly over the corners. A replica of 4.5/1 gives 62 mV at ff_cold and keeps the cascode 0.1 V at ss_cold.

### 10.5 Edge charge on the tail node
With the tail current steady to 0.4 % a step still gave 22 MHz/V at ff_cold. A 1 pF capacitor from vdd to the tail node of an ideal current source alone gave 25 MHz/V, so the charge that each edge puts on the tail node was the path. About 100 fC came for a 100 mV step, of which 60 fC through the off dump switch's gate, which followed vdd. Its inverter now runs from the tail node. Most of the rest comes through the cascode's gate overlap and drain junction, which scale with its width: 2560 um gave 21 MHz/V at ss_cold, 1920 um 17.2 and 1280 um 11.0 with the other changes in place.

### 10.6 Squegging traced to the tail node's 8 pF
The tail node's 8 pF was the cause of section 9.1. At ss_cold and 0.4 of the current the old design squegged (peaks from 0.04 to 0.98 V) and with 2 pF in place of 8 pF it ran steady at 0.84 V. The body bias cured ss_cold, but 8 pF still squegged at 0.4 of the current at tt (32 % spread of the cycle peaks) and ss_hot (73 %), and 4 pF squegged with the tank's loss doubled at ss_cold. A smaller cap alone worsened the supply steps (2 pF: 40 MHz/V at ff_cold), and 16 pF behind 200 Ohm or more damped the squegging but let the edge charge through (35 to 45 MHz/V). The tail node now has 2 pF direct and 16 pF behind 500 Ohm, which ran steady at every point tried (0.4 of the current at every corner, 1.3 at ss_cold, the loaded tank at ss_cold) and gives 13.7 MHz/V at ss_cold.

### 10.7 Longer tail tried and not kept
A tail of L = 0.5 at twice the width halved the tail current's step at ff_cold in the tail block alone, but the whole IP still gave 22 MHz/V there while the edge charge (10.5) was the larger path. With that path mended the L = 0.25 tail gives 13.2 MHz/V at ff_cold, so the tail and its mirror array were kept.

### 10.8 Frequency drift from the well divider
With a 40 kOhm and 100 kOhm divider and 1 pF to the tail node, the well settled with a time constant near 40 ns after enable, and at tt, code 0 the frequency fell 0.6 MHz between the first and last cycles of the top bench's window (top_drift, at most 0.5 MHz). Halving both resistors and the MIM brought the well's time constant near 12 ns, and the extracted top bench then drifted 0.13 MHz at tt.

### 10.9 Squegging at ss_cold and 0.4 of the current
With the core's current set at the tail node, the amplitude_steady bench found the core squegging at ss_cold at 0.4 of its nominal current (peaks between 0.35 and 1.01 V in a cycle of about 23 ns, on the schematic), while 0.42 and 0.55 held. Through each cycle the tail node swings between 1.17 and 1.38 V and the tank's common mode with it. The scratch runs below, all at 0.375 of 1.6 mA, still squegged:
- the tail node's network: 1 pF direct with 16 pF behind 500 Ohm (23 % spread), 16 pF behind 1 kOhm (33 %), 2 pF alone (47 %);
- the well: an ideal source at 0.707 of the tail node (40 %), a 3.2 pF well MIM (60 %), the well at 0.65 of the tail node (45 %);
- the slow loads on the tank: varactor gate resistors four times smaller (64 %) or ten times larger (37 %), the detector or the buffer taken off the tank (52 % and 48 %).
The cycle follows the tail node's own capacitance, which the core drives only weakly at this current. The case stays listed in signoff/pending; the other corners hold within 0.3 % at 0.4.

### 10.10 Frequency still settling in the counting windows
The clean-clone CI run of commit 6d75d4c failed tuning_drift (0.58 MHz at ss_cold), pushing_drift (0.52 MHz at ss_cold) and bands_drift (0.77 MHz at tt, at code 0; the drift changed sign near code 6). Scratch runs of the whole IP on the schematic cells at code 0, vtune 0.2 V, counting 5 ns windows from 15 to 75 ns, found the frequency settling with the tail node and the envelope, with a time constant near 13 ns at tt and 20 ns at ss_cold. The well divider was not the cause: with the well driven by an ideal source at 0.71 of the tail node, or with the divider's resistors halved, the frequency settled the same way, and so it did with vbh held by 10 nF. Without the tail node's 16 pF behind 500 Ohm the amplitude settled within 15 ns, but that branch damps the squegging and takes the supply edges' charge (10.6). The design was kept and the benches now count settled cycles, as the architecture asks: tuning, pushing and the model bench from 70 ns in place of 55 ns, the bands bench from 45 ns in place of 28 ns. On the extracted blocks, tuning_drift is then 0.26 MHz and pushing_drift 0.23 MHz at ss_cold, and bands_drift 0.25 MHz at tt (signoff sim of tuning and pushing at ss_cold and of bands at tt with the new windows, run before they were committed). The clean-clone CI run of commit 6211cde gives the same worst values at every corner, and `make crossings` on that commit gives at most 0.25 MHz at the six crossings (0.66 MHz at xc_ff_hot from 55 ns).

### 10.11 CI above its CPU budget
The CI run of commit 6d75d4c spent 13,946 CPU seconds on the machine that runs CI for the project (15,504 on a clean clone here) against 12,000. Four copies of the top bench at tt run side by side took 86 CPU seconds each and eight copies 104 s, so the sign-off's eight runs at once cost about a fifth more than four; and the benches that read only amplitudes and levels ran at 5 ps, where 10 ps moves their figures at tt by under 0.3 % of a value and saves a fifth of their time. The sign-off now runs at most four simulations at once and those benches take 10 ps. The clean-clone CI run of commit 6211cde spent 11,775 CPU seconds, including the later counting windows of section 10.10. A second clean-clone run, of commit 2d1de24, whose simulations equal those of 6211cde, spent 12,005 CPU seconds and failed the budget by 5 s. Three copies side by side take 7 % less CPU time each than four (81 against 87 s), so the sign-off now runs at most three simulations at once; the clean-clone CI run of commit 2765f80 then spent 10,893 CPU seconds in 4008 s.

## 11 Power-down, the drawn blocks and the macro

The power-down figures come from `signoff sim ... power_down --schematic` runs at each locked corner while the restart was designed, the blocks' from their own configurations, and the macro's from `signoff run signoff/sullcvco_macro.toml`; none of their run folders was kept.

### 11.1 Filter bypass off at ss_hot
The first bypass across the filter resistor was an nfet_01v8 gated to vdd. At ss_hot the reference node sits near 0.85 V, and with its body on vss the nfet's threshold reached the 0.77 V of gate drive it had, so the gate fell at 0.15 V/us and the tail reached 13 % of its current 20 us after pd fell. The bypass is now an nfet_01v8_lvt, and the tail settles in 3.1 us there.

### 11.2 Cascode starved while the gate fell
With casc held at vdd in power-down and a start current pulling it down, casc fell at 0.24 V/us at ss_cold, where it must travel 1.25 V. The reference reached its diode before casc, its cascode starved it, and the gate fell past its point: the tail peaked at 159 % of its settled current. casc is now held at vss, with the replica's source cut by a header, so it comes up through the replica from below within a microsecond, and the pin reaches the diode only when the first delay ends.

### 11.3 Tail still settling 20 us after pd fell
When the start current stopped, casc rose by some 0.2 V with a time constant near 0.6 us at ff_cold, and the bypass opened 0.8 us later, before casc had settled. The gate then moved the last millivolt through the filter's 20 us, and the tail sat 1 to 3 % low for tens of microseconds. The last delay is now three times the others, and the start current was cut from twice to about the nominal cbias current, which also keeps casc within 0.1 V of its level ahead of the tail (at twice it lay 0.25 V low until the start current stopped).

### 11.4 Kick damped away at large steps
With the step left to the truncation error, the 1 fC enable kick died out at ss_hot and the core never started in the power-down bench. Holding the step at 5 ps with a pulse source's edges from en on cost seven minutes a run. A 10 fC kick starts the core at the error-controlled step, whose amplitude at 200 ns came 0.3 % below that of the 5 ps run.

### 11.5 Order bench at 2 ps steps
The first order bench ran 25 CPU minutes for 3.5 us at tt, at steps of 0.4 to 5 ps throughout, because harness.inc's seeded noise source is active unless a deck sets tkick, and its samples set a breakpoint every 10 ps. The bench now sets tkick past its end and puts 10 fC kicks across the tank every 50 ns.

### 11.6 Divider's second stage divided by 3 at ss_cold
On the first extraction of the divider, sidewall coupling between full-height m1 source and drain stripes at the 0.49 um pitch, and between b and q across a diffusion break, added about 40 ps to each stage's output rise, so stage 2's high phase shrank to 176 ps and it missed clocks. The stripes and supplies are now wired on li and xnh sits between the b and q drains; the extra delay fell to about 22 ps.

### 11.7 Buffer duty cycle 74 % at ss_cold
The first drawn buffer gave 74 % duty at ss_cold against 51.6 % on the schematic, from Miller coupling between stage inputs and outputs in the wiring of the self-biased chain. The chain was rebuilt with its drain risers beside their columns, the feedback resistor split so that its ends land on the ip and sp risers and the pair's output buses swapped, which gives 57.1 %.

### 11.8 Pull-down reached vss through the substrate
The casc pull-down first drawn in the tail had its source only on a local substrate tap, and LVS refused a device that reaches its net through the substrate. Its source is now joined on m1 to the bias band's tap bar.

### 11.9 Macro's centre band 0.4 % low
On the macro's extraction the centre band at tt came at 2.3535 GHz, against 2.3815 GHz on the blocks' extractions joined by ideal wires and the 2.364 GHz floor of centre_typical. The macro's tracks and feeds add about 34 fF on tankn and 16 fF on tankp. Narrowing and shortening the feeds moved it by less than 0.1 MHz, so the bank's two 4 um centring MIMs were removed: the macro now gives 2.3804 GHz.

### 11.10 Macro pins missed by a route
The macro's first LVS left byp and cbias unjoined. The restart's byp pin is L-shaped and the route was aimed at the wide part of its bounding box, and the start route had no via down onto its pin. Both are aimed at the pins' metal now.

### 11.11 Stale netlist stopped the macro's extraction
`signoff extract` holds a configuration's own netlist (`extracted`) to the layout before it extracts, so a macro netlist left from an earlier drawing, or none, stopped the extraction that would replace it. The Makefile extracts the macro through a copy of its configuration without that key, and the sign-off then holds the new netlist to the layout.

### 11.12 Drawn clock path stopped dividing at 2.9 GHz at ss_cold
With the drawn buffer and divider, the clock path divided 2.5 GHz at ss_cold but neither 2.9 nor 3.1 GHz (divider_top_range), and the clk duty at 2.5 GHz was 60.3 %; with the buffer's schematic it divided at both. The first inverters lacked gain-bandwidth on their extracted wiring and the divider needs edges near 43 ps at 3.3 GHz. The first inverters were doubled, the NANDs widened, the CML tail raised from 400 to 550 uA, and the buffer's stripes wired at their ends only, which cut the wiring on clk from 3.95 to 2.63 fF; it now divides up to 3.35 GHz at ss_cold with a duty of 49.6 %, for 0.28 mA more at tt. Sizing for duty alone failed: 60 % and 46 % both still missed.

### 11.13 CI above its CPU budget with the drawn IP
The CI run of commit ee876a6 spent 13,143 CPU seconds against 12,000 and failed. A clean-clone run of the main configuration here, with other runs beside it, spent 12,988 s: power_down 605 s (gear at trtol=1, about 150 s a run at tt), power_order 671 s, and the whole-IP benches now carrying the drawn detector, buffer, divider and test mux. Three changes followed. Every deck asks ngspice for the KLU solver, which solves the same equations as Sparse 1.3: at tt the top bench gave the same figures to every printed digit in 100 against 115 s, run side by side (.noise still needs Sparse, so the phase-noise decks ask for it). The power_down bench takes the trapezoidal rule at the default trtol, a third of the time of gear at trtol=1 at tt, with the restart figures within 0.1 % and the amplitude at 200 ns within 0.05 % of its own at trtol=1. The sign-off runs at most one simulation a core, counted without hardware threads. The clean-clone CI run of commit 7c0926b then spent 11,646 CPU seconds in 4650 s on 8 cores and passed. Softer kicks in the order bench, which saved 18 % in a run without the kit's HSPICE mode, saved nothing in the sign-off's mode (578 against 570 s at tt, side by side), where KLU saved 18 % against Sparse (578 against 702 s). That bench took 607 s in the CI run; a copy with its two running states cut from 470 to 210 ns took only 11 % less time, so most of its time lies outside them, and it was left as it was. At 11,646 s the run stands 3 % under the budget.

### 11.14 Tail 10 % low at ff, 1.62 V and 105 C
`make crossings` on commit cfbfaa8, the first run of the crossings with every block drawn and power-down, missed tail_settling at xc_ff_hot (10.0 %) and xc_ff_hot_low_rc (8.7 %), and bias_tail at xc_ff_hot stood at 1.402 mA against its 1.4 mA floor. The filtered gate sat 8.7 mV above the reference node: the gate's power-down pull-up, a pfet_01v8 of 2/0.15, leaked 16 nA there, and the 500 kOhm filter turned that into the offset, which the tail's gm turned into 10 % of its current. At the locked corners the leak is too small to show (ss_hot is slow, ff_cold cold). At 0.5 um the pull-up leaks 0.05 pA at that crossing in an operating point of the same deck, and the gate sits within 10 uV of the reference node; it is now drawn 0.5 um long, in a wider n-well. The weaker pull-up takes the 40 pF gate up more slowly after pd rises, so the order bench's off-state supply current, read 0.3 to 0.4 us after pd rises with en falling, rose from 1.20 to 1.92 uA with every block extracted (at most 5 uA); on the schematic at tt the bench read 1.35 uA with the 0.5 um pull-up and 0.82 uA with the 0.15 um one (`signoff sim` on commit 737cfe9 and on a copy of it).

### 11.15 CI above its CPU budget on a slower machine
The CI run of commit 4b2a1a3, whose decks were those of commit 7c0926b but for the tail's pull-up, spent 13,171 CPU seconds and failed: each bench took about 13 % longer than in the clean-clone run of 7c0926b here (detector 1962 against 1641 s, top 1396 against 1185 s). Single decks timed at tt showed where steps were wasted. The loaded start of startup_margin left the harness's noise source running, whose samples break the step every 10 ps: 117,000 time points in 250 ns. It now starts from one 1 fC kick at en, as the startup bench does. The decks that read amplitudes and levels of the whole IP (detector, amplitude_steady, the loaded start) ran gear under a 10 ps ceiling, and gear's truncation limit held the step near 6 ps (39,700 points in the detector's 240 ns). The trapezoidal rule at trtol=20 keeps the ceiling: against the trapezoidal rule at 5 ps it read the detector's amplitudes within 0.05 % and det minus ref within 0.1 mV, where gear at 10 ps read the amplitudes 0.3 to 0.45 % low, and the detector's run took 55 against 102 s. The startup bench at trtol=20 took 45 against 56 s, its amplitude at 200 ns within 0.05 %. detector_levels was tried too and left at gear: its det minus ref moved by 2.7 mV (5 % at 0.5 V) for 19 % less time, and no reference run was made to tell which reading is nearer. The order bench spends most of its steps in its two restarts with en high: until the tail is up the tank is still, clk rests near mid-rail (0.93 V at tt) and the divider runs free at about 100 MHz at div16, about 3,000 time points per 100 ns against 380 while pd is high. This happens only in the sign-off's HSPICE compatibility mode (ngbehavior=hsa): without it the clock path rests and the first 3 us of the same deck ran in 18 against 101 s, which is why the softer kicks of section 11.13 seemed to save time. At the trapezoidal rule and trtol=20 the order bench took 356 against 488 s at tt. The clean-clone CI run of commit 0797635 here then spent 8,349 CPU seconds against 11,646 on commit 7c0926b (detector 937 against 1641 s, startup_margin 201 against 829 s, amplitude_steady 308 against 838 s, the detector fault 399 against 876 s, power_order 364 against 607 s), every row met as before but the pending amplitude_steady. A later clean-clone run of commit 84cdb01, with the same decks, spent 10,248 s here, every bench 25 to 35 % slower: the margin against the budget depends on the host's load, and at the CI machine's 13 % more that run would stand only 3 % under it. A clean-clone run of commit 48718bc, whose decks are those of 0797635 but for comments, spent 17,076 CPU seconds in 6671 s on this machine on 2026-12-27 and failed the budget, with every verdict as before: each bench took 1.7 to 3 times its time in the run of 0797635 (top 2110 against 1192 s, amplitude_steady 943 against 308 s), and the top deck at tt, run alone afterwards, took 140 s against 78 to 95 s a run there, so the host, not the decks, set the sum.


### 11.16 CI above its CPU budget on a host twice as slow
The clean-clone run of commit 48718bc here and the CI run after it spent 17,076 and 16,568 CPU seconds with the decks of commit 0797635, whose own run had spent 8,349: on hosts about twice as slow, those decks stood 40 % over the 12,000 s budget. Runs side by side on this host moved each other's seconds by up to 40 %, so the attempts below compare ngspice's counts of Newton iterations and time points, each at tt against the decks of 0797635 unless named.
1. reltol at ngspice's own 1e-3, as the drawn IP's configuration already ran, in place of 1e-4. The top bench took 10 % fewer iterations at the same 25,020 time points a run and its f0 moved by 0.0014 %; the startup bench took 8 % fewer, its amplitude at 200 ns within 0.03 %. The power-down bench read its restart as never settled (the tail 2.1 % off its operating point at 21.9 us, against the row's 2 %), so that deck keeps 1e-4 and reads 2.23 us as before.
2. A 10 ps step at trtol=20 for the frequency decks. The top bench took 46 % fewer iterations (48,537 against 90,322 in its code-0 run), read f0 0.135 % and f0_high 0.167 % lower, the trapezoidal rule's (w h)^2/12, and moved the amplitude, current and det by under 0.05 %. It is kept where a low reading can neither pass a limit nor flatter a comparison: top, bands, pushing, the tuning gain and tuning's code 0. At 10 ps the model bench's errors moved 0.16 to 0.17 points toward zero at tt, ss_cold and ss_hot (and 0.14 away at ff_cold), and a low reading would pass code 15's upper range limit, so both keep 5 ps. supply_step's largest 1 ns deviation rose 13 to 32 % at 10 ps (13.44 against 10.18 MHz/V at ff_cold), so it keeps 5 ps.
3. Larger steps for the amplitude decks. The startup bench at 20 ps took 44 % fewer iterations than at 10 ps (47,653 against 84,467) and read its amplitude 0.26 % lower at tt and 0.72 % at ss_hot, because it takes half the peak-to-peak of the samples. The detector, amplitude_steady and startup_margin's loaded start moved to 20 ps with each cycle's peak taken as the vertex of the parabola through its three highest samples (measure/steady.py), within 0.02 % of a sine's peak at 20 ps where the highest sample lies up to 1.1 % low: the detector's amplitudes moved by at most 0.26 %, det minus ref by at most 0.35 mV and its largest error from 2.316 to 2.312 %. The detector's transient took 12,041 time points against 24,244. detector_levels at 15 ps moved the least rise of det minus ref by 0.7 mV, above the 0.25 mV that its 10 ps step had moved it from 5 ps, and keeps 10 ps.
4. A 300 fC kick in place of 1 fC, to start the counting windows 10 ns earlier. At ss_cold the top bench's drift over 60 cycles from 70 ns came to that of the 1 fC kick from 80 ns (0.32 against 0.31 MHz), but at ss_hot tuning's code 0 drifted 0.549 MHz (at most 0.5) and the top bench's code 0 0.364 against 0.119 MHz, and det read 0.7 to 0.9 % low in the earlier window at every corner. Reverted.
The top bench's code-0 run also stops at 115 ns, which leaves a tclk period spare at 2.65 GHz. With attempts 1 to 3, the clean-clone run of commit 1fb3ea9 here spent 13,581 CPU seconds in 5134 s and failed the budget, every verdict as before: the changed benches ran 18 to 44 % shorter than in the run of 48718bc (top 1564 against 2110 s, tuning 1207 against 1859 s, startup 731 against 1254 s), while detector_levels and the model bench, whose decks changed only in their tolerance, ran 27 and 40 % longer, so the host was slower still.
5. The tuning gain, pushing and bands at 20 ps, where the trapezoidal rule reads each frequency about 0.75 % low. They are differences of frequencies within a few per cent of each other: at tt the gains read 1.3 to 1.6 % below their 10 ps figures, pushing 3.56 MHz/V at both steps, the least band overlap 20.79 against 21.07 MHz, and every band edge 0.45 to 0.66 % below its 10 ps figure. detector_levels went to 15 ps after all, its det minus ref up to 0.8 % (1.7 mV at 1.2 V) above 10 ps. The detector model's sink table halves both of its steps (a quarter of the 1,829 points of its nested DC sweep), which moved the model amplitudes by at most 0.002 %. vntol at 10 uV and abstol at 100 pA, in place of 1 uV and 1 pA, took 6 % fewer iterations over the top bench's first 40 ns and moved its f0 by 0.005 %; the power-down bench keeps every tolerance it had, and read the same figures to every printed digit.
With attempt 5 as well, the clean-clone run of commit 636e02e here spent 10,555 CPU seconds in 3963 s and passed the budget, every verdict as before (datasheet section 8).

### 11.17 Kit rules licon.15 and psd.5a broken while the sign-off's drc passed
A person's run of commit bd54f48 found licon.15 (npc round a poly licon by 0.1 um) broken 36 times in the blocks, the same 36 in the macro (core 4, bank 4, tail 14, detector 12, buffer 2), and psd.5a (psdm round diffusion and tap by 0.125 um) once on the core's substrate ring and in the macro; the sign-off's drc passed all of them. Cause: each row's nitride cut ended at the diffusion's ends while the end dummies' gate licons lie 0.09 um inside them; and the ring's top side lies off the 5 nm grid (the 2.5375 um legs of xrwt), where the tap and its implant, snapped apart with round-half-to-even, came 0.12 um apart. Fix (commit dc8316f): the cut runs 0.01 um past the ends, and the implant is drawn from the tap as snapped. Only npc and psdm moved and the extracted netlists are the same to the byte. checks/kit_rules.py checks the three rules on every drawn block in `make test`, with two planted faults that put each slip back.
