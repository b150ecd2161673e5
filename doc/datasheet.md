# sullcvco datasheet

## 1 Description

sullcvco is a 2.4 GHz complementary LC VCO for the core PLL of a processor, on SKY130 (sky130A). It runs from the 1.8 V supply that it shares with the core logic, and holds its frequency while that logic steps the supply by 100 mV with sub-nanosecond edges. A 4-bit binary switched-MIM bank selects one of 16 bands and a PMOS inversion varactor tunes within a band. A CML-to-CMOS buffer drives the PLL clock and a TSPC divide-by-16 the PLL feedback. In test mode the IP brings f0/16 and the level of an amplitude detector to test pins, and the band-check logic steps the 16 codes against a reference clock and flags a missing or out-of-order band.

The tank coil is a 5 nH single-layer spiral outside the drawn core. It is simulated as its full lumped network (L, Rs and Cp, with Cox, Rsi and Csi at each port), never as an ideal L with a Q of wL/R. Its differential Q is near 6 at 2.4 GHz and its self-resonance lies near 5.16 GHz.

Every node that sets the tail current or biases a tank capacitance follows supply edges at once. The tail mirror, vbn, vbh and the cascode sink hang on the mirror gate behind a 500 kOhm and 40 pF filter returned to vdd, and the cascode gate has 30 pF to vdd. The tail node has 2 pF to vss directly and 16 pF behind 500 Ohm, which damps squegging, and the off dump switch's gate is driven from the tail node. The PMOS pair's n-well sits at 0.71 of the tail node, a forward body bias that lowers its threshold by about 0.14 V at slow, cold and 1.62 V (doc/headroom.md). No junction on the tank returns to vdd. While en is low, 50 uA stays in the core, too little to oscillate, so the tank sits near its running common mode and the AC-coupled varactor and detector gates see almost no step at enable.

The blocks are connected as shown below. Each is one hand-written SPICE subcircuit in `cells/`, and the band check is SystemVerilog in `rtl/`.

```
 iref, en ──► sullcvco_tail ──tail──► sullcvco_core ◄── tankp/tankn ──► sullcvco_coil
              (cascoded 1:32 mirror,   (lvt NMOS pair      │
               RC filter, steering,     under PMOS pair)   ├──► sullcvco_bank ◄── code[3:0], vtune
               standby trickle,                            │     (15 MIM units, varactor, centring MIM)
               vbh, vbn)                                   │
                                                           ├──► sullcvco_detector ──det, ref──► sullcvco_test ──► ana
                                                           └──► sullcvco_buffer ◄── en ──► clk
                                                                  └──► sullcvco_divider ◄── en ──► div16 ──┐
                                                                         (4 x sullcvco_tspc) ──► sullcvco_test ──► tclk
 ref_clk, start, code_in ──► sullcvco_bandcheck ◄──────────────────────────────────────────────────────────┘
                               └──► code_out[3:0] (to code[3:0]), busy, done, fail_missing, fail_order, fail_code
```

## 2 Pins

The pins of the VCO, `sullcvco`, are listed below in subcircuit order. CMOS inputs switch between vss and vdd.

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, shared with the core logic |
| iref | in | reference current, 50 uA drawn out of the pin |
| en | in | enable; steers the tail current into the core, otherwise into a dump branch with 50 uA left in the core, clk held low and the divider held |
| code0 to code3 | in | bank code; a higher code adds capacitance and lowers the band |
| vtune | in | varactor control, 0.2 to 1.2 V; a higher voltage adds capacitance |
| tm | in | test mode; enables tclk and ana |
| tsel | in | ana carries det (low) or ref (high) |
| clk | out | f0, rail to rail, to the PLL (20 fF); low with en low |
| div16 | out | f0/16 to the PLL feedback and the band check (20 fF); low with en low |
| tclk | out | f0/16 with tm high, low otherwise (1 pF) |
| ana | out | det or ref with tm high, open otherwise (10 pF and 1 MOhm) |

The band check, `sullcvco_bandcheck`, has the pins below. Its inputs other than rst_n and div16 are synchronous to ref_clk. doc/bandcheck.md gives its sequence, thresholds and implementation in full.

| pin | direction | width | description |
|---|---|---|---|
| ref_clk | in | 1 | reference clock, 50 MHz |
| rst_n | in | 1 | reset, asynchronous, active low |
| start | in | 1 | a rising edge starts a sweep while busy is low |
| div16 | in | 1 | f0/16 from the VCO |
| code_in | in | 4 | the PLL's bank code |
| max_step | in | 16 | largest first fall of the count (320 for this bank) |
| min_count | in | 16 | least count at code 0 (12,900, which is 2.52 GHz) |
| ratio | in | 8 | largest fall over the previous fall, in eighths (10) |
| code_out | out | 4 | bank code to the VCO's code0 to code3 |
| busy | out | 1 | a sweep is running and owns code_out |
| done | out | 1 | high from the end of a sweep until the next start or reset |
| fail_missing | out | 1 | a fall, or the count at code 0, is out of bounds |
| fail_order | out | 1 | a count did not fall against the previous code's |
| fail_code | out | 4 | first failing code, 0 when no flag is set |

## 3 Operating conditions

The IP is specified over the conditions below. Every figure of section 4 holds over them at the corners named there.

| condition | range |
|---|---|
| supply | 1.62 to 1.98 V, with 100 mV steps of 200 ps edges from the core logic |
| temperature | -20 to 105 C |
| process | tt, ss and ff, with resistors and capacitors at their matching extremes |
| reference current | 50 uA, from a source of 1 MOhm and 1 pF |
| vtune | 0.2 to 1.2 V from the loop filter (10 kOhm source), held fixed while busy is high |
| loads | clk and div16 20 fF, tclk 1 pF, ana 10 pF and 1 MOhm |
| ref_clk | 50 MHz |

Below about 0.48 of the nominal reference current the core squegs, so iref must not be lowered to set the amplitude (doc/failures.md section 9.1). With iref off the filter needs about 100 us to restart, and the bias lines reach their values about 100 us after power-up.

## 4 Results

The figures of this section come from one run of `bash .ci/run` on a clean clone of commit 43788a8 on 2026-12-25, with an empty HOME, which took 2819 s on 8 cores and ended SIGNOFF PASS for sullcvco, sullcvco_core, sullcvco_bank and sullcvco_tail. In that run the core, the bank and the tail are simulated from their extracted netlists (Magic, capacitance only, fingers merged) and the coil, detector, buffer, divider and test mux from their schematics, which carry junction areas and estimated wire loads. The tables of sections 4.1 and 4.7 to 4.10 are printed from it by `doc/tables.py`, and the plots of sections 4.3, 4.4, 4.6, 4.8 and 4.9 are drawn from it by `make plots`. The commits after it change the documents, the model's record script and the records, none of which the run reads.

### 4.1 Rows of the specification

The table below gives every row of the specification, its limit, its worst value over the corners that the row names, where that value lies, and what it comes from. Transistor rows run the whole IP or its blocks with the core, bank and tail extracted from their layout (Magic, capacitance only, fingers merged) and the coil, detector, buffer, divider and test mux as schematics with junction areas and estimated wire loads. Model rows compare the model, whose parameters come from block simulations in the same run, with those transistors.

| row | limit | worst | where | from | status |
|---|---|---|---|---|---|
| range_low | at most 2.28 GHz | 2.245 GHz | ff_cold | transistors, core, bank and tail extracted | met |
| range_high | at least 2.52 GHz | 2.724 GHz | ss_hot | transistors, core, bank and tail extracted | met |
| band_overlap | at least 0 MHz | 20.6 MHz | tt | transistors, core, bank and tail extracted | met |
| startup | at least 0.6 V | 0.909 V | ss_hot | transistors, core, bank and tail extracted | met |
| pushing | at most 40 MHz/V | 17.2 MHz/V | ff_cold | transistors, core, bank and tail extracted | met |
| pushing_stretch | at most 15 MHz/V | 17.2 MHz/V | ff_cold | transistors, core, bank and tail extracted | missed (stretch) |
| supply_current | at most 6 mA | 3.33 mA | tt | transistors, core, bank and tail extracted | met |
| centre_typical | 2.364 to 2.436 GHz | 2.4021 GHz | tt | transistors, core, bank and tail extracted | met |
| function | 15.99 to 16.01 | 16.0000 | every corner, codes 8 and 0 | transistors, core, bank and tail extracted | met |
| function_mismatch | 15.99 to 16.01 | 16.0000 | tt sample 7 | transistors, core, bank and tail extracted | met |
| model_frequency | at most 1.5 % | 0.338 % | ss_hot | model against the transistors | met |
| detector | at most 15 % | 2.36 % | tt | model against the transistors | met |
| detector_mismatch | at most 15 % | 5.59 % | tt sample 8 | model against the transistors | met |
| phase_noise | at most -110 dBc/Hz | -112.3 dBc/Hz | tt | model, an estimate | met |
| phase_noise_stretch | at most -116 dBc/Hz | -112.3 dBc/Hz | tt | model, an estimate | missed (stretch) |
| counter_bench | at most 0 failures | 0 | one run | RTL in Icarus against the model | met |
| flow_violations | at most 0 | 0 | one run | routed block, sky130hd | met |
| flow_setup_slow | at least 0 ns | 0.6043 ns | one run | routed block, slow Liberty | met |
| flow_hold_slow | at least 0 ns | 0.1618 ns | one run | routed block, slow Liberty | met |
| flow_setup_fast | at least 0 ns | 3.6395 ns | one run | routed block, fast Liberty | met |
| flow_hold_fast | at least 0 ns | 0.0890 ns | one run | routed block, fast Liberty | met |

Every binding row is met. The two stretch rows are missed: pushing at ff_cold, where the tail current still follows the supply at the cascode's knee, and the phase-noise estimate, where Leeson's term alone is -114.3 dBc/Hz. The detector row is judged over the amplitudes that the IP reaches, which at ss_cold and ff_cold do not go down to 0.5 V (section 4.8). These three items and the two misses at the crossings of section 7 stand in signoff/pending with their figures.

### 4.2 Own rows

The design's own rows hold the design review's tests to a limit. They are listed below. The extracted figures come from the run of section 4, and the schematic figures from `signoff sim signoff/sullcvco.toml BENCH --schematic --samples 0` on a clean clone of commit e4fc905, whose circuits equal those of the run.

| row | figure | limit | schematic | extracted | where |
|---|---|---|---|---|---|
| supply_step | largest deviation of the 1 ns mean frequency after 100 mV steps with 200 ps edges, per volt | at most 40 MHz/V | 36.2 | 27.9 | ff_cold |
| tuning_drift | first against last ten cycles of each counting window | at most 0.5 MHz | 0.30 | 0.35 | ss_cold |
| bands_drift | the same in the bands bench | at most 0.5 MHz | 0.41 | 0.16 | tt |
| pushing_drift | the same in the pushing bench | at most 0.5 MHz | 0.14 | 0.20 | ss_cold |
| top_drift | the same in the top bench | at most 0.5 MHz | 0.45 | 0.35 | ss_cold |
| tail_headroom | tail Vsd over Vdsat at 1.62 V | at least 50 mV | 81 | 89 | ss_cold |
| bank_unit_q | Q of the admittance that the eight MSB units add at 2.4 GHz | at least 25 | 33.3 | 26.7 | ss_hot |
| tail_settling | tail current at 200 ns against settled | at most 2 % | 0.63 | 0.85 | ss_cold |
| startup_mismatch | startup row, 10 samples | at least 0.6 V | not run | 1.092 | tt |
| bank_step_order | least capacitance step between codes, 10 samples | at least 0 fF | not run | 24.0 | tt |
| bank_step_overlap | varactor range at code 8 less the largest step, 10 samples | at least 0 fF | not run | 21.8 | tt |
| bias_ramp | mirror currents after a 1 us supply ramp against the DC solution | at most 1 % | 0.29 | 0.38 | ss_hot |
| bias_tail | tail current after the ramp | 1.4 to 1.8 mA | 1.504 | 1.503 | ss_cold |
| bias_standby | net tank resistance with en low, code 0 | at least 0 Ohm | 826 | 710 | ss_hot |
| bias_enable | amplitude 100 to 120 ns after enable from the ramped state | at least 0.6 V | 1.271 | 1.207 | ss_hot |
| detector_rise | least rise of det minus ref at ana, 0.5 to 1.2 V | at least 1 mV | 51.4 | 51.4 | ss_hot |
| divider_top_range | f0 over tclk at 3.1 GHz, 0.5 V peak at the buffer's input | 15.99 to 16.01 | 16.00 | 16.00 | every corner |

### 4.3 Figures at each corner

The main figures of every transistor bench on the extracted blocks are given below for each corner. Corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 105 C) and ff_cold (1.98 V, -20 C), with resistors and capacitors at the matching extreme.

| figure | bench | unit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| f at code 15, vtune 1.2 V | tuning | GHz | 2.173 | 2.110 | 2.089 | 2.245 |
| f at code 0, vtune 0.2 V | tuning | GHz | 2.746 | 2.738 | 2.724 | 2.760 |
| fine-tuning gain at vtune 0.2 V | tuning | MHz/V | -20.0 | -8.2 | -29.4 | -15.0 |
| fine-tuning gain at vtune 0.7 V | tuning | MHz/V | -77.1 | -63.7 | -82.8 | -73.1 |
| fine-tuning gain at vtune 1.2 V | tuning | MHz/V | -46.4 | -67.9 | -30.4 | -56.1 |
| amplitude 200 ns after en, code 15, vtune 1.2 V | startup | V | 1.126 | 1.219 | 0.909 | 1.235 |
| time to 0.6 V after en | startup | ns | 8.9 | 26.1 | 13.5 | 6.3 |
| tail current at 200 ns | startup | mA | 1.589 | 1.557 | 1.598 | 1.571 |
| f at 1.62, 1.80, 1.98 V, code 8 | pushing | GHz | 2.4036, 2.4022, 2.4010 | 2.3590, 2.3568, 2.3556 | 2.3323, 2.3318, 2.3314 | 2.4632, 2.4601, 2.4575 |
| pushing, steepest segment | pushing | MHz/V | 7.9 | 12.4 | 3.2 | 17.2 |
| tail Vsd over Vdsat at 1.62 V | pushing | mV | 127 | 89 | 173 | 97 |
| f0, code 8, vtune 0.7 V | top | GHz | 2.4021 | 2.3593 | 2.3323 | 2.4574 |
| f0, code 0, vtune 0.2 V | top | GHz | 2.7456 | 2.7374 | 2.7232 | 2.7597 |
| amplitude, code 8 | top | V | 1.218 | 1.320 | 1.043 | 1.293 |
| supply current, test mode on | top | mA | 3.33 | 3.11 | 3.19 | 3.56 |
| det, ref (and ana with tsel low), code 8 | top | V | 0.566, 0.332 | 0.619, 0.346 | 0.547, 0.374 | 0.565, 0.298 |
| bank capacitance, code 0 and code 15, vtune 0.7 V | bank | fF | 259.2, 622.1 | 260.5, 686.8 | 280.9, 706.1 | 241.3, 547.8 |
| step margin against the varactor at code 8 | bank | fF | 21.9 | 18.9 | 19.6 | 22.9 |

The detector's output at the ana pin (det minus ref, both read at ana through its 10 pF and 1 MOhm load after 200 ns) is given below for each tank amplitude.

| differential peak amplitude | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 0.50 V | 58.4 mV | 65.5 mV | 53.4 mV | 60.7 mV |
| 0.75 V | 114.9 mV | 125.1 mV | 107.8 mV | 117.6 mV |
| 1.00 V | 177.3 mV | 189.7 mV | 168.7 mV | 180.5 mV |
| 1.20 V | 229.8 mV | 243.6 mV | 220.1 mV | 233.4 mV |

The clock path divides by 16 from 2.1 to 3.1 GHz at every corner (`clock_path`). The buffer, divider and test mux draw 1.42 mA at 2.5 GHz at tt, and the duty cycle at clk is 52.3 %.

The plot below shows the top bench at tt: the oscillation growing from the injected noise after en rises at 5 ns, tclk at f0/16, and the supply current. It is the sign-off deck of the run of section 4, rerun by `make plots`.

![Top bench at tt](top_tt.png)

### 4.4 Supply steps

The supply_step bench runs the whole IP at code 8, vtune 0.7 V, test mode on. From 90 ns the supply steps by 100 mV toward 1.8 V (down at tt and ff_cold) and back every 10 ns with 200 ps edges, four times each way. The figure is the largest distance of the frequency averaged over 1 ns from its mean over the 8 ns before the first step, per volt of step. The table below also gives the mean shift over the stepped levels, which is close to the static response.

| figure | unit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| largest 1 ns deviation per volt | MHz/V | 14.3 | 27.5 | 9.2 | 27.9 |
| mean of the stepped levels per volt | MHz/V | -12.5 | -26.9 | -7.9 | -25.1 |
| static pushing, steepest segment | MHz/V | 7.9 | 12.4 | 3.2 | 17.2 |

The plot below shows the 1 ns mean frequency through the steps at every corner of the same run, drawn by `make plots`. What is left after the repair is the tail current's own dependence on the supply, about 1 to 3 % for 100 mV, because at the low end of the supply the cascode has little headroom and the tail's drain follows the supply in part.

![1 ns mean frequency through the supply steps](supply_step.png)

### 4.5 Bias start-up

The bias_startup bench ramps the supply from 0 to vdd in 1 us with en low and lets the bias settle for 200 us, with the tail current in the dump branch. The mirror currents at the end of the ramp are compared with the DC solution at the same supply, so that no line is left in a zero-current state. From that state the AC impedance across the tank shows that the 50 uA standby trickle leaves a positive net resistance, and en then starts the core. The table below gives the figures at each corner.

| figure | unit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| largest mirror error after the ramp | % | 0.07 | 0.37 | 0.38 | 0.01 |
| tail current after the ramp | mA | 1.586 | 1.503 | 1.567 | 1.591 |
| vbh, vbn | V | 1.276, 0.784 | 1.339, 0.813 | 1.322, 0.779 | 1.234, 0.782 |
| net tank resistance with en low, code 0 | Ohm | 928 | 1147 | 710 | 1137 |
| amplitude 100 to 120 ns after en, code 0 | V | 1.319 | 1.427 | 1.207 | 1.348 |

The reference cascode conducts only once the 1 MOhm filter has pulled the mirror gate a threshold below vdd, about 12 us after the supply, so the bias lines and the tail reach their values some 100 us after power-up.

### 4.6 Bands at tt

The table below gives each band's edges at tt on the extracted blocks, with the varactor at 0.2 V (top) and 1.2 V (bottom).

| code | top (GHz) | bottom (GHz) | code | top (GHz) | bottom (GHz) |
|---|---|---|---|---|---|
| 0 | 2.7460 | 2.6648 | 8 | 2.4256 | 2.3676 |
| 1 | 2.6993 | 2.6218 | 9 | 2.3928 | 2.3369 |
| 2 | 2.6547 | 2.5806 | 10 | 2.3611 | 2.3073 |
| 3 | 2.6121 | 2.5412 | 11 | 2.3306 | 2.2785 |
| 4 | 2.5716 | 2.5037 | 12 | 2.3010 | 2.2508 |
| 5 | 2.5328 | 2.4677 | 13 | 2.2727 | 2.2241 |
| 6 | 2.4955 | 2.4329 | 14 | 2.2453 | 2.1982 |
| 7 | 2.4597 | 2.3996 | 15 | 2.2188 | 2.1732 |

The plot below shows the bands of the same run (markers) against the model at tt (lines), whose records are described in section 4.7. The grey band is 2.28 to 2.52 GHz.

![Frequency against code and vtune at tt](bands.png)

### 4.7 Model against the transistors

The behavioural model in `model/` takes its parameters from block simulations that the `model` bench makes at the corner that it runs at, on the same netlists as the other benches. The frequency is the root of Im Yd_coil(f) + 2 pi f C_tank = 0, with Yd_coil from the coil tool at the corner's temperature and C_tank from the bank per code, the varactor and the core pairs averaged over the swing, the detector and buffer inputs, and the pull of the core's odd harmonic currents. The amplitude is the balance of the core's fundamental current, from its DC tables at the tail block's current, against the tank's loss. doc/records/README.md describes each part. Nothing is fitted to the whole-IP transients, which the bench runs at codes 0, 8 and 15, vtune 0.7 V, counting 40 cycles from 70 ns. The table below compares the two in the run of section 4.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| f at code 0, model / transistors (GHz) | 2.7042 / 2.7120 | 2.7075 / 2.7131 | 2.6729 / 2.6820 | 2.7252 / 2.7250 |
| f at code 8, model / transistors (GHz) | 2.3976 / 2.4022 | 2.3569 / 2.3590 | 2.3270 / 2.3323 | 2.4555 / 2.4575 |
| f at code 15, model / transistors (GHz) | 2.1969 / 2.2007 | 2.1371 / 2.1390 | 2.1081 / 2.1121 | 2.2735 / 2.2746 |
| largest frequency error (%) | 0.287 | 0.206 | 0.338 | 0.082 |
| amplitude at code 0, model / transistors (V) | 1.318 / 1.317 | 1.422 / 1.428 | 1.208 / 1.201 | 1.337 / 1.337 |
| amplitude at code 8, model / transistors (V) | 1.220 / 1.218 | 1.313 / 1.320 | 1.047 / 1.043 | 1.283 / 1.292 |
| amplitude at code 15, model / transistors (V) | 1.137 / 1.135 | 1.220 / 1.228 | 0.921 / 0.920 | 1.233 / 1.241 |
| C_tank at codes 0, 8 and 15 (fF) | 489.0, 672.6, 836.0 | 489.1, 705.5, 898.2 | 501.2, 719.0, 914.0 | 480.3, 635.3, 772.2 |
| Rp at code 8 (Ohm) | 540 | 583 | 428 | 637 |

The records that CI cannot afford come from the model and are listed below. Each file names its run in its first line, and all were made on commits 24fa0b0 and 485f639, whose model and circuits equal those of the run of section 4.

| record | make target | content |
|---|---|---|
| doc/records/bands_tt.csv, bands_ss_cold.csv, bands_ss_hot.csv, bands_ff_cold.csv | `make model_records` | every code at vtune 0.2, 0.7 and 1.2 V at each corner |
| doc/records/temperature_tt.csv | `make model_records` | code 8, vtune 0.7 V, typical process, 1.8 V, -20 to 105 C |
| doc/records/supply_tt.csv | `make model_records` | code 8, vtune 0.7 V, typical process, 27 C, 1.62 to 1.98 V |
| doc/records/detector_mismatch.csv | `make detector_mismatch_record` | 100 mismatch draws of the tail and detector at tt through the nominal detector law |
| tests/cases/bands_tt.csv, bands_ss_cold.csv, bands_ff_cold.csv | `make band_tables` | band tables of the band-check testbench at vtune 0.7 V |

The model's records give every band at every corner, where the transistor bands bench runs at tt only (section 4.6). The range and the least overlap of adjacent bands, with the varactor at its ends, are listed below from the model.

| corner | code 15, vtune 1.2 V | code 0, vtune 0.2 V | least overlap of adjacent bands |
|---|---|---|---|
| tt | 2.1711 GHz | 2.7405 GHz | 20.6 MHz |
| ss_cold | 2.1093 GHz | 2.7354 GHz | 13.6 MHz |
| ss_hot | 2.0863 GHz | 2.7161 GHz | 17.5 MHz |
| ff_cold | 2.2458 GHz | 2.7570 GHz | 23.0 MHz |

At code 8, vtune 0.7 V, typical process and 1.8 V, the model's frequency falls from 2.4067 GHz at -20 C to 2.3763 GHz at 105 C, about -0.24 MHz/C, as C_tank rises from 669 to 682 fF (the bank's part from 443 to 464 fF). The amplitude falls from 1.31 to 1.06 V over the same range as the coil's Rs rises and Rp falls from 612 to 450 Ohm.

Against the supply at tt and code 8, the model's frequency falls from 2.3991 GHz at 1.62 V to 2.3964 GHz at 1.98 V, 7.5 MHz/V over the range and 9.3 MHz/V on its steepest segment, against 7.9 MHz/V from the pushing bench on the transistors.

### 4.8 Detector

The model maps det minus ref to the tank amplitude through the followers' law. Its parameters come once a corner from block simulations of the nominal detector without mismatch (a DC sweep of the follower at the sink's bias, the bias node and the sink current, and the coupling from the tank to the gates), never from the replica, the transient or the transistor amplitude, so the map is a figure before trim. The same parameters serve every mismatch sample and the planted fault. The `detector` bench runs four transients of the whole IP at code 8, vtune 0.7 V, test mode on, each from its own operating point. It reads ref at ana with tsel high first, because ana starts near ref at the operating point, and then det with tsel low, each as the mean over the last 10 ns before the switch and before the end. The times were taken from runs twice as long, and the drift over the last 20 ns of each reading is printed.

The amplitude is set by the reference current and by a resistor across the tank, because below about 0.48 of the reference the core squegs (section 3). At ss_cold the core does not run with the tank loaded below about 800 Ohm, and at ff_cold heavier loads squeg, so the lowest amplitudes there are about 1.06 V and 0.71 V, and the row is judged over the range that the IP reaches. That gap is listed in signoff/pending. The table below gives the points of the run of section 4.

| corner | iref (x 50 uA) | load across the tank | amplitude (V) | det - ref at ana (mV) | model amplitude (V) | error (%) | drift of ref, det (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1 | 330 Ohm | 0.500 | 60.7 | 0.512 | 2.36 | 0.9, 0.8 |
| tt | 1 | 600 Ohm | 0.769 | 122.6 | 0.772 | 0.42 | 1.4, 2.0 |
| tt | 1 | 1500 Ohm | 1.033 | 189.8 | 1.028 | 0.52 | 1.4, 3.3 |
| tt | 1 | none | 1.230 | 243.8 | 1.223 | 0.60 | 1.1, 4.5 |
| ss_cold | 1 | 1000 Ohm | 1.062 | 209.6 | 1.041 | 2.04 | 2.2, 1.5 |
| ss_cold | 1 | 1500 Ohm | 1.167 | 238.5 | 1.141 | 2.18 | 1.8, 1.7 |
| ss_cold | 1 | none | 1.373 | 300.6 | 1.352 | 1.52 | 1.5, 2.4 |
| ss_cold | 1.3 | none | 1.481 | 318.3 | 1.456 | 1.67 | 0.7, 2.2 |
| ss_hot | 1 | 420 Ohm | 0.466 | 47.7 | 0.475 | 2.03 | 0.6, 0.6 |
| ss_hot | 1 | 850 Ohm | 0.749 | 107.7 | 0.744 | 0.59 | 0.9, 1.7 |
| ss_hot | 1 | none | 1.066 | 185.8 | 1.047 | 1.83 | 0.9, 3.3 |
| ss_hot | 1.3 | none | 1.228 | 213.6 | 1.204 | 1.90 | 0.6, 3.5 |
| ff_cold | 1 | 450 Ohm | 0.707 | 108.9 | 0.705 | 0.37 | 1.1, 1.6 |
| ff_cold | 1 | 600 Ohm | 0.839 | 141.5 | 0.834 | 0.65 | 1.2, 2.2 |
| ff_cold | 1 | 1500 Ohm | 1.108 | 213.9 | 1.107 | 0.09 | 1.0, 3.8 |
| ff_cold | 1 | none | 1.302 | 270.9 | 1.314 | 0.94 | 0.7, 5.2 |

The plot below shows det minus ref at ana against the transistor amplitude and the error of the amplitude that the model infers from it, at every corner of the same run.

![Detector output and model error](detector.png)

The model's detector parameters of every run are given below. They are taken from the nominal detector at each corner, and the ten mismatch samples at tt print exactly the parameters of the tt run, so the samples' errors are the mismatch between the followers and the replica, before trim.

| run | coupling | gate bias (V) | ref (V) | sink (uA) | det - ref at 1 V (mV) | largest error (%) |
|---|---|---|---|---|---|---|
| ff cold | 0.76855 | 1.12211 | 0.29866 | 98.6789 | 184.991 | 0.94 |
| ss cold | 0.81116 | 1.2183 | 0.34644 | 96.546 | 198.042 | 2.18 |
| ss hot | 0.81645 | 1.20326 | 0.37109 | 98.6892 | 173.299 | 2.03 |
| tt | 0.79404 | 1.16123 | 0.33107 | 98.0386 | 182.397 | 2.36 |
| tt sample 1 | 0.79404 | 1.16123 | 0.33107 | 98.0386 | 182.397 | 4.52 |
| tt sample 10 | 0.79404 | 1.16123 | 0.33107 | 98.0386 | 182.397 | 2.49 |
| tt sample 2 | 0.79404 | 1.16123 | 0.33107 | 98.0386 | 182.397 | 2.07 |
| tt sample 3 | 0.79404 | 1.16123 | 0.33107 | 98.0386 | 182.397 | 1.81 |
| tt sample 4 | 0.79404 | 1.16123 | 0.33107 | 98.0386 | 182.397 | 1.83 |
| tt sample 5 | 0.79404 | 1.16123 | 0.33107 | 98.0386 | 182.397 | 1.35 |
| tt sample 6 | 0.79404 | 1.16123 | 0.33107 | 98.0386 | 182.397 | 1.37 |
| tt sample 7 | 0.79404 | 1.16123 | 0.33107 | 98.0386 | 182.397 | 3.24 |
| tt sample 8 | 0.79404 | 1.16123 | 0.33107 | 98.0386 | 182.397 | 5.59 |
| tt sample 9 | 0.79404 | 1.16123 | 0.33107 | 98.0386 | 182.397 | 1.95 |

`make detector_mismatch_record` extends the mismatch run to 100 draws of the tail and detector at tt from operating points, each mapped through the nominal law at the four tt amplitudes. The follower-to-replica offset has a mean of 0.15 mV and a sigma of 2.53 mV, and the largest error is 5.98 % at 0.5 V (mean 1.89 %), with no draw above 15 %. It shows the offset's effect alone, not the law's own error of up to 2.4 %.

### 4.9 Phase-noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the phase noise is an estimate. The `phase_noise` bench takes F from .noise of the whole IP at its balance point (code 8, vtune 0.7 V), as the noise current across the tank over that of the coil's and bank's own loss, the flicker corner from .noise of the core alone at the same bias, the tank's Q from the coil tool combined with the bank's admittance at code 8, and Ps from the transistor amplitude of its two transients on Rp. Leeson's term is L = 10 log[(2FkT/Ps)(1 + (f0/(2 Q df))^2)(1 + fc/df)]. The tail term takes the current-to-frequency gain from two whole-IP transients at iref plus and minus 2 % and the tail's output current noise from .noise of the tail block, and gives L = 10 log(K^2 i_n^2 / (2 df^2)). The terms at 1 MHz offset at tt in the run of section 4 are given below.

| term | value |
|---|---|
| estimate at 1 MHz, Leeson and tail terms | -112.3 dBc/Hz |
| Leeson's term | -114.3 dBc/Hz |
| tail term | -116.6 dBc/Hz |
| estimate with the coil's Q alone | -112.7 dBc/Hz |
| noise factor F | 8.99 |
| flicker corner fc | 482 kHz |
| tank Q, coil with bank (coil alone) | 5.51 (5.96) |
| Rp | 543 Ohm |
| amplitude and Ps | 1.233 V, 1.40 mW |
| f0 | 2.3971 GHz |
| current-to-frequency gain | -50.3 MHz/mA |
| tail current noise at 1 MHz | 41.5 pA/rtHz |
| filter resistor's noise against 4kTR | 0.99 |

The plot below draws Leeson's term over offset from the printed F, Q, Ps and flicker corner, and the tail term as 1/df^2 through its 1 MHz value. The bars mark -110 and -116 dBc/Hz at 1 MHz.

![Phase-noise estimate at tt](phase_noise.png)

### 4.10 Test mode and band check

With tm high, tclk carries f0/16 into its 1 pF pin load and ana carries det (tsel low) or ref (tsel high) through a transmission gate into 10 pF and 1 MOhm. With tm low, tclk is held low and ana is left open. The tester reads ref and then det at ana, each after it settles (the detector bench reads ref 110 to 250 ns after enable and det 110 to 150 ns after tsel falls, section 4.8), and maps det minus ref to the tank amplitude through the model. The supply_current row is taken with test mode on.

The band check, `sullcvco_bandcheck`, steps codes 0 to 15, waits 8 ref_clk cycles after each code and counts div16 over 4096 cycles through a free-running Gray counter sampled in the ref_clk domain, so a dead div16 reads 0 and nothing waits on it. doc/bandcheck.md gives its sequence, flags and thresholds. A sweep keeps busy high for 65,680 cycles (1.3136 ms at 50 MHz), and the count at 2.4 GHz is 12,288. With max_step 320, min_count 12,900 and ratio 10 (1.25) it passes the model's bands at tt, ss_cold and ff_cold and catches a doubled step at any code.

`make counter` runs its cocotb testbench in Icarus. The band tables come from the model (`make band_tables`), and each drives div16 as a clock of period 16/f for the code on code_out. Every case uses the product's 4096-cycle window. The tests and their results in the run of section 4 are listed below.

| test | result |
|---|---|
| good_bank/corner=tt | passed |
| good_bank/corner=ss_cold | passed |
| good_bank/corner=ff_cold | passed |
| gap/corner=tt/code=1 | passed |
| gap/corner=tt/code=14 | passed |
| gap/corner=ss_cold/code=1 | passed |
| gap/corner=ss_cold/code=14 | passed |
| gap/corner=ff_cold/code=1 | passed |
| gap/corner=ff_cold/code=14 | passed |
| reversed_pair | passed |
| dead_vco | passed |
| div16_stops | passed |
| start_while_busy | passed |
| code_handover | passed |
| reset | passed |

`make flow_figures` runs the stock OpenROAD flow on sky130hd with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, div16 at 5.0 ns, ref_clk at 20 ns and a derate of 1.05 late and 0.95 early, and reads the routed result with one corner loaded at a time. The figures are given below.

| figure | value |
|---|---|
| detailed-route violations | 0 |
| setup slack, slow | 0.6043 ns |
| hold slack, slow | 0.1618 ns |
| setup slack, fast | 3.6395 ns |
| hold slack, fast | 0.0890 ns |

`make counter_cosim` runs the band check in ngspice through d_cosim (Icarus) against the transistor VCO at tt, with the core, bank and tail extracted, at codes 0 and 1 with a 32-cycle window, so it counts the transistor div16. It ran once, outside CI, before commit b4edb15, on the band check, co-simulation deck and cells that the commit holds, and took 1724 CPU seconds. The counts are given below.

| code | f0 from the tank | expected count, f0/16 x 640 ns | count |
|---|---|---|---|
| 0 | 2.7117 GHz | 108.47 | 108 |
| 1 | 2.6667 GHz | 106.67 | 107 |

### 4.11 Planted faults

Each planted fault is a patch that the sign-off applies to a copy of the project, and each must turn a passing item into a failing one. The table below gives each one and what it did in the run of section 4.

| fault | planted slip | fails | result |
|---|---|---|---|
| bank_msb_four_units | the bank's MSB drawn and written with four units instead of eight | range_low | 2.383 GHz at ff_cold against at most 2.28 GHz |
| core_drain_contact | a drain's via column left out of the drawn core | the core's LVS | caught (configuration sullcvco_core) |
| detector_replica_width | the replica follower drawn as one 8 um finger, twice the followers' 4 um fingers | detector | 57.1 % at tt, 19.3 % at ss_cold, 100 % at ss_hot (det minus ref of -8.8 mV at 0.47 V), 27.6 % at ff_cold |
| counter_order | the band check's order comparison inverted | counter_bench | 14 failing tests of 15 |

Under detector_replica_width the bench printed the model's detector parameters of section 4.8 unchanged at every corner (at tt a coupling of 0.79404, a gate bias of 1.16123 V, a ref of 0.33107 V and a sink of 98.0386 uA), so the model does not absorb the fault.

## 5 Coil

The coil tool (`make coil`) writes `cells/sullcvco_coil.spice`, runs ngspice `.ac` on it at three temperatures and compares the differential admittance with its own. They agree within 3.4e-14. Its figures from the differential admittance are given below.

| figure | unit | -20 C | 27 C | 105 C |
|---|---|---|---|---|
| L at 100 MHz | nH | 4.991 | 4.987 | 4.980 |
| Q peak | | 6.83 | 5.97 | 4.94 |
| frequency of Q peak | GHz | 2.284 | 2.334 | 2.399 |
| Q at 2.4 GHz | | 6.80 | 5.96 | 4.94 |
| self-resonant frequency | GHz | 5.162 | 5.160 | 5.156 |
| own capacitance at 2.4 GHz | fF | 207.3 | 210.8 | 217.8 |

![Differential Q of the coil](coil_q.png)

## 6 Layout

The core, the bank and the tail are drawn by `layout/draw.py` into build/gds. Each has a configuration of kind analog in `signoff/` with one row on the block alone, and each passed KLayout's and Magic's DRC and LVS in the run of section 4. The table below gives each block's area and its row.

| block | area | row | limit | worst | where |
|---|---|---|---|---|---|
| sullcvco_core | 458 um2 | core_gm, negative differential conductance at 2.4 GHz, 1.6 mA | at least 4 mS | 7.10 mS | ss_hot |
| sullcvco_bank | 12939 um2 | bank_low_end, differential capacitance at code 0, vtune 0.2 V | at most 370 fF | 255.4 fF | ss_hot |
| sullcvco_tail | 33305 um2 | tail_current, into 1.3 V with 50 uA reference | 1.4 to 1.8 mA | 1.610 to 1.634 mA | every corner |

The core's NMOS and PMOS pairs are common-centroid with dummies, and tankp and tankn run as mirror images on wide metal. The bank's fifteen units form one array with the LSB at its centre and each binary group placed symmetrically about it, inside a ring of dummy units, with every MIM in the same orientation. The tail's 288 mirror fingers form one array of two rows, the second the first reversed, with the reference's fingers among the tail units.

![Drawn core](layout_core.png)

![Drawn bank](layout_bank.png)

![Drawn tail](layout_tail.png)

## 7 Crossings

`make crossings` runs the short benches of every block once at six crossings of the ranges, outside CI. It was last run on commit 1b18ede, the redesigned core and tail with the drawn blocks extracted, on 2026-12-26, and took 33 minutes on 8 cores shared with other runs. The crossings are listed below.

| crossing | process | supply | temperature | res and cap |
|---|---|---|---|---|
| xc_ss_cold | ss | 1.62 V | -20 C | typical |
| xc_ff_hot | ff | 1.62 V | 105 C | typical |
| xc_ss_cold_low_rc | ss | 1.62 V | -20 C | low |
| xc_ss_hot_low_rc | ss | 1.62 V | 105 C | low |
| xc_ff_cold_high_rc | ff | 1.98 V | -20 C | high |
| xc_ff_hot_low_rc | ff | 1.62 V | 105 C | low |

The figures at each crossing are given below. The supply step now stays at or below 14.9 MHz/V at every crossing, against 42.9 MHz/V at xc_ss_cold_low_rc before the redesign, and range_low keeps 1.2 % of margin there. Two rows miss at one crossing each. At xc_ff_hot the tuning bench's window at code 0 drifts 0.66 MHz against the design's own 0.5 MHz, and at xc_ss_cold_low_rc the clock path still does not divide the 3.1 GHz test signal, although it divides at 2.9 GHz, above the VCO's top of 2.755 GHz at that crossing. Both stand in `signoff/pending`.

| figure | unit | xc_ss_cold | xc_ff_hot | xc_ss_cold_low_rc | xc_ss_hot_low_rc | xc_ff_cold_high_rc | xc_ff_hot_low_rc |
|---|---|---|---|---|---|---|---|
| f at code 15, vtune 1.2 V | GHz | 2.177 | 2.152 | 2.253 | 2.235 | 2.092 | 2.228 |
| f at code 0, vtune 0.2 V | GHz | 2.733 | 2.717 | 2.755 | 2.743 | 2.704 | 2.736 |
| largest drift in a counting window | MHz | 0.41 | 0.66 | 0.23 | 0.16 | 0.45 | 0.38 |
| amplitude 200 ns after en | V | 1.230 | 0.830 | 1.264 | 0.960 | 1.136 | 0.869 |
| tail current error at 200 ns | % | 0.62 | 0.01 | 0.66 | 0.17 | 0.02 | 0.00 |
| static pushing | MHz/V | 4.3 | 2.5 | 4.6 | 1.9 | 6.4 | 2.8 |
| tail Vsd over Vdsat at 1.62 V | mV | 73 | 91 | 73 | 104 | 63 | 91 |
| supply step | MHz/V | 11.6 | 5.5 | 14.9 | 5.6 | 7.4 | 6.0 |
| bank step margin at code 8 | fF | 22.0 | 18.9 | 24.5 | 25.1 | 17.2 | 21.4 |
| Q of the eight MSB units |  | 48.9 | 31.3 | 65.2 | 38.8 | 78.7 | 38.5 |
| least rise of det minus ref at ana | mV | 53.4 | 50.9 | 52.8 | 49.9 | 54.0 | 50.2 |
| f0 over tclk at 2.9 GHz |  | 16.00 | 16.00 | 16.00 | 16.00 | 16.00 | 16.00 |
| f0 over tclk at 3.1 GHz |  | 16.00 | 16.00 | no division | 16.00 | 16.00 | 16.00 |
| largest mirror error after the ramp | % | 0.03 | 0.07 | 0.00 | 0.00 | 0.34 | 0.01 |
| net tank resistance with en low | Ohm | 957 | 671 | 933 | 667 | 988 | 671 |
| amplitude after en from the ramp | V | 1.398 | 1.043 | 1.397 | 1.158 | 1.303 | 1.045 |


## 8 Simulation time

Each ngspice run has one thread. The table below gives the wall time of each bench's runs in the run of section 4, from its run folder, and the CPU time that the command benches print for their own simulations. The whole CI run took 2819 s on 8 cores, of which the main configuration's spec check took 1933 s and its three planted faults 824 s. That is above the specification's aim of 30 minutes. The detector bench alone takes about a third of the spec check's CPU time, because the ana pin needs 220 to 400 ns of whole-IP transient to settle at each of four points, and it runs at 4 corners, 10 mismatch samples and 4 corners more under its fault.

| bench | runs | seconds a run | CPU seconds a run |
|---|---|---|---|
| tuning | 4 corners | 312 to 375 | |
| bands | tt (32 transients) | 779 | |
| startup | 4 corners and 10 mismatch samples at tt | 122 to 139 | |
| pushing | 4 corners | 121 to 145 | |
| supply_step | 4 corners | 100 to 114 | |
| top | 4 corners and 10 mismatch samples at tt | 240 to 313 | |
| bank | 4 corners and 10 mismatch samples at tt | 1 | |
| detector_levels | 4 corners (8 transients) | 110 to 113 | |
| clock_path | 4 corners | 35 to 51 | |
| bias_startup | 4 corners | 70 to 79 | |
| model | 4 corners (3 transients in parallel and block runs) | 85 to 127 | 145 to 266 |
| detector | 4 corners and 10 mismatch samples at tt | 310 to 502 | 298 to 473 |
| phase_noise | tt | 54 | 53 |
| counter | one run (15 cocotb tests in Icarus) | 31 | |
| flow | one run (stock flow on 2 cores) | 212 | |

The core_noise bench, which gave the start-up kick's noise density, has no row and is not run by the sign-off.
