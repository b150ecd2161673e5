# Design failures

Each failure met while designing, with its cause and its fix. Figures come from the schematic at the corner named.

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
