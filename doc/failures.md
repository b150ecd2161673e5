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
