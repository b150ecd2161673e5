# sullcvco

sullcvco is a 2.4 GHz complementary LC VCO for the core PLL of a processor, on SKY130 (sky130A). It runs from the 1.8 V supply that it shares with the core logic (1.62 to 1.98 V) over -20 to 105 C, and holds its frequency while that logic loads the supply. A 4-bit binary switched-MIM bank selects one of 16 bands and a PMOS inversion varactor tunes within a band. A CML-to-CMOS buffer drives the PLL clock and a TSPC divide-by-16. In test mode the IP brings f0/16 and the level of an amplitude detector to test pins.

The core logic moves the shared supply in 100 mV steps with sub-nanosecond edges, so every node that sets the tail current or biases a tank capacitance follows supply edges at once. The tail mirror, vbn, vbh and the cascode sink all hang on the mirror gate behind the 1 MOhm filter, which has 20 pF to vdd, the cascode gate has 5 pF to vdd, and the tail node 8 pF to vss. The iref pin's node follows a supply edge only through the reference gm into the pin's capacitance, nanoseconds late, so nothing but the reference and the filter hangs on it. While en is low, 50 uA stays in the core, too little to oscillate, so the tank sits near its running common mode and the AC-coupled varactor and detector gates see almost no step at enable. clk then rests low and each divider stage's output is held low, so div16 is still.

The core, the bank and the tail are drawn by one klayout.db script, `layout/draw.py`, checked by DRC (KLayout and Magic) and LVS (Magic and netgen), and simulated from their capacitance-only extraction. The extracted fingers are merged back into multi-finger devices by `layout/fingers.py`, which keeps every extracted capacitor and gives each merged device its schematic name.

The tank coil is a 5 nH single-layer spiral kept outside the drawn core. It is simulated as its full lumped network (L, Rs with its temperature coefficient and Cp, with Cox, Rsi and Csi at each port), written by the coil tool in `coil/`, and never as an ideal L with a Q of wL/R. No junction on the tank returns to vdd: the core's PMOS n-well sits on the tail node, and the detector and buffer are AC-coupled through MIM.

## 1 Block diagram

Each block is one hand-written SPICE subcircuit in `cells/`. The top level `cells/sullcvco.spice` holds the blocks and the coil and no device of its own.

```
 iref, en ──► sullcvco_tail ──tail──► sullcvco_core ◄── tankp/tankn ──► sullcvco_coil
              (cascoded 1:32 mirror,   (lvt NMOS pair      │
               RC filter, steering,     under PMOS pair)   ├──► sullcvco_bank ◄── code[3:0], vtune
               standby trickle,                            │     (15 MIM units, varactor, centring MIM)
               vbh, vbn)                                   │
                                                           ├──► sullcvco_detector ──det, ref──► sullcvco_test ──► ana
                                                           └──► sullcvco_buffer ◄── en ──► clk
                                                                  └──► sullcvco_divider ◄── en ──► div16
                                                                         (4 x sullcvco_tspc) ──► sullcvco_test ──► tclk
```

## 2 Results

The extracted figures in this section come from one run of `bash .ci/run` on a clean clone of commit e4fc905 on 2026-12-25, with an empty HOME, which took 1638 s and ended SIGNOFF OPEN for sullcvco and SIGNOFF PASS for sullcvco_core, sullcvco_bank and sullcvco_tail. In that run the core, the bank and the tail are simulated from their extracted netlists (Magic, capacitance only, fingers merged) and the coil, detector, buffer, divider and test mux from their schematics, which carry junction areas and estimated wire loads. The schematic figures come from `signoff sim signoff/sullcvco.toml tuning bands startup pushing supply_step top bank detector_levels clock_path bias_startup --schematic --samples 0` on the same clone. There the drawn blocks are their schematics, which no longer carry wire estimates because the layout supplies the wiring, so the bands sit about 7 % higher than on the drawn blocks.

### 2.1 Rows of the specification

The table below gives each row of the specification that has a bench, its limit and the worst value over the corners that the row names, on the schematic and on the extracted blocks. The status is that of the extracted blocks.

| row | limit | schematic | extracted | where | status |
|---|---|---|---|---|---|
| range_low (code 15, varactor high) | at most 2.28 GHz | 2.370 GHz | 2.245 GHz | ff_cold | met |
| range_high (code 0, varactor low) | at least 2.52 GHz | 3.063 GHz | 2.724 GHz | ss_hot | met |
| band_overlap | at least 0 MHz | 22.9 MHz | 20.6 MHz | tt | met |
| startup, amplitude 200 ns after en | at least 0.6 V | 0.962 V | 0.909 V | ss_hot | met |
| pushing, code 8 | at most 40 MHz/V | 22.6 MHz/V | 17.2 MHz/V | ff_cold | met |
| pushing_stretch | at most 15 MHz/V | 22.6 MHz/V | 17.2 MHz/V | ff_cold | missed (stretch) |
| supply_current, test mode on | at most 6 mA | 3.39 mA | 3.33 mA | tt | met |
| centre_typical, code 8, vtune 0.7 V | 2.364 to 2.436 GHz | 2.5858 GHz | 2.4021 GHz | tt | met |
| function, f0 over tclk | 15.99 to 16.01 | 16.0000 | 16.0000 | every corner, codes 8 and 0 | met |
| function_mismatch, 10 samples | 15.99 to 16.01 | not run | 16.0000 | tt | met |

The rows model_frequency, detector, detector_mismatch, phase_noise, counter_bench and the five flow rows have no bench yet. They stand in `signoff/pending` with the reason.

The design's own rows hold the review's tests to a limit. They are listed below.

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

Both planted faults are caught in the same run. bank_msb_four_units, drawn and written with four MSB units, fails range_low at 2.383 GHz at ff_cold, and core_drain_contact, which leaves out a drain's via column in the core, fails the core's LVS.

### 2.2 Figures at each corner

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

### 2.3 Supply steps

The supply_step bench runs the whole IP at code 8, vtune 0.7 V, test mode on. From 90 ns the supply steps by 100 mV toward 1.8 V (down at tt and ff_cold) and back every 10 ns with 200 ps edges, four times each way. The figure is the largest distance of the frequency averaged over 1 ns from its mean over the 8 ns before the first step, per volt of step. The table below also gives the mean shift over the stepped levels, which is close to the static response.

| figure | unit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| largest 1 ns deviation per volt | MHz/V | 14.3 | 27.5 | 9.2 | 27.9 |
| mean of the stepped levels per volt | MHz/V | -12.5 | -26.9 | -7.9 | -25.1 |
| static pushing, steepest segment | MHz/V | 7.9 | 12.4 | 3.2 | 17.2 |

The plot below shows the 1 ns mean frequency through the steps at every corner of the same run, drawn by `make plots`. What is left after the repair is the tail current's own dependence on the supply, about 1 to 3 % for 100 mV, because at the low end of the supply the cascode has little headroom and the tail's drain follows the supply in part.

![1 ns mean frequency through the supply steps](doc/supply_step.png)

### 2.4 Bias start-up

The bias_startup bench ramps the supply from 0 to vdd in 1 us with en low and lets the bias settle for 200 us, with the tail current in the dump branch. The mirror currents at the end of the ramp are compared with the DC solution at the same supply, so that no line is left in a zero-current state. From that state the AC impedance across the tank shows that the 50 uA standby trickle leaves a positive net resistance, and en then starts the core. The table below gives the figures at each corner.

| figure | unit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| largest mirror error after the ramp | % | 0.07 | 0.37 | 0.38 | 0.01 |
| tail current after the ramp | mA | 1.586 | 1.503 | 1.567 | 1.591 |
| vbh, vbn | V | 1.276, 0.784 | 1.339, 0.813 | 1.322, 0.779 | 1.234, 0.782 |
| net tank resistance with en low, code 0 | Ohm | 928 | 1147 | 710 | 1137 |
| amplitude 100 to 120 ns after en, code 0 | V | 1.319 | 1.427 | 1.207 | 1.348 |

The reference cascode conducts only once the 1 MOhm filter has pulled the mirror gate a threshold below vdd, about 12 us after the supply, so the bias lines and the tail reach their values some 100 us after power-up.

### 2.5 Bands at tt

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

### 2.6 Coil

The coil tool (`make coil`) writes `cells/sullcvco_coil.spice`, runs ngspice `.ac` on it at three temperatures and compares the differential admittance with its own. They agree within 3.4e-14. Its figures from the differential admittance are given below.

| figure | unit | -20 C | 27 C | 105 C |
|---|---|---|---|---|
| L at 100 MHz | nH | 4.991 | 4.987 | 4.980 |
| Q peak | | 6.83 | 5.97 | 4.94 |
| frequency of Q peak | GHz | 2.284 | 2.334 | 2.399 |
| Q at 2.4 GHz | | 6.80 | 5.96 | 4.94 |
| self-resonant frequency | GHz | 5.162 | 5.160 | 5.156 |
| own capacitance at 2.4 GHz | fF | 207.3 | 210.8 | 217.8 |

![Differential Q of the coil](doc/coil_q.png)

The plot below shows the top bench at tt: the oscillation growing from the injected noise after en rises at 5 ns, tclk at f0/16, and the supply current. It is the sign-off deck of the run above, rerun by `make plots`.

![Top bench at tt](doc/top_tt.png)

### 2.7 Layout

The core, the bank and the tail are drawn by `layout/draw.py` into build/gds. Each has a configuration of kind analog in `signoff/` with one row on the block alone, and each passed KLayout's and Magic's DRC and LVS in the run above. The table below gives each block's area and its row.

| block | area | row | limit | worst | where |
|---|---|---|---|---|---|
| sullcvco_core | 458 um2 | core_gm, negative differential conductance at 2.4 GHz, 1.6 mA | at least 4 mS | 7.10 mS | ss_hot |
| sullcvco_bank | 12939 um2 | bank_low_end, differential capacitance at code 0, vtune 0.2 V | at most 370 fF | 255.4 fF | ss_hot |
| sullcvco_tail | 33305 um2 | tail_current, into 1.3 V with 50 uA reference | 1.4 to 1.8 mA | 1.610 to 1.634 mA | every corner |

The core's NMOS and PMOS pairs are common-centroid with dummies, and tankp and tankn run as mirror images on wide metal. The bank's fifteen units form one array with the LSB at its centre and each binary group placed symmetrically about it, inside a ring of dummy units, with every MIM in the same orientation. The tail's 288 mirror fingers form one array of two rows, the second the first reversed, with the reference's fingers among the tail units.

![Drawn core](doc/layout_core.png)

![Drawn bank](doc/layout_bank.png)

![Drawn tail](doc/layout_tail.png)

### 2.8 Crossings

`make crossings` runs the short benches of every block once at six crossings of the ranges, outside CI. It was run on commit bfd5bd7, whose circuits and layout equal those of the run above, on 2026-12-25, and took 13 minutes on 8 cores. The crossings are listed below.

| crossing | process | supply | temperature | res and cap |
|---|---|---|---|---|
| xc_ss_cold | ss | 1.62 V | -20 C | typical |
| xc_ff_hot | ff | 1.62 V | 105 C | typical |
| xc_ss_cold_low_rc | ss | 1.62 V | -20 C | low |
| xc_ss_hot_low_rc | ss | 1.62 V | 105 C | low |
| xc_ff_cold_high_rc | ff | 1.98 V | -20 C | high |
| xc_ff_hot_low_rc | ff | 1.62 V | 105 C | low |

The figures at each crossing are given below. Every row holds at every crossing except two at xc_ss_cold_low_rc. The supply step gives 42.9 MHz/V against the design's own 40 MHz/V, and the clock path does not divide the 3.1 GHz test signal, although it divides at 2.9 GHz, above the VCO's top of 2.779 GHz at that crossing. Both stand in `signoff/pending`, and doc/failures.md section 8 records the attempts.

| figure | unit | xc_ss_cold | xc_ff_hot | xc_ss_cold_low_rc | xc_ss_hot_low_rc | xc_ff_cold_high_rc | xc_ff_hot_low_rc |
|---|---|---|---|---|---|---|---|
| f at code 15, vtune 1.2 V | GHz | 2.186 | 2.158 | 2.262 | 2.244 | 2.097 | 2.234 |
| f at code 0, vtune 0.2 V | GHz | 2.758 | 2.729 | 2.779 | 2.764 | 2.721 | 2.749 |
| largest drift in a counting window | MHz | 0.20 | 0.22 | 0.12 | 0.05 | 0.10 | 0.17 |
| amplitude 200 ns after en | V | 1.260 | 0.879 | 1.297 | 1.008 | 1.172 | 0.920 |
| tail current error at 200 ns | % | 0.83 | 0.08 | 0.78 | 0.44 | 0.21 | 0.11 |
| static pushing | MHz/V | 15.0 | 5.9 | 17.9 | 4.6 | 14.4 | 6.7 |
| tail Vsd over Vdsat at 1.62 V | mV | 85 | 205 | 81 | 169 | 99 | 204 |
| supply step | MHz/V | 34.6 | 10.7 | 42.9 | 14.8 | 21.3 | 13.7 |
| bank step margin at code 8 | fF | 22.0 | 18.9 | 24.5 | 25.1 | 17.2 | 21.4 |
| Q of the eight MSB units | | 48.9 | 31.3 | 65.2 | 38.8 | 78.7 | 38.5 |
| least rise of det minus ref at ana | mV | 53.5 | 50.9 | 52.8 | 49.8 | 53.9 | 50.1 |
| f0 over tclk at 2.9 GHz | | 16.00 | 16.00 | 16.00 | 16.00 | 16.00 | 16.00 |
| f0 over tclk at 3.1 GHz | | 16.00 | 16.00 | no division | 16.00 | 16.00 | 16.00 |
| largest mirror error after the ramp | % | 0.06 | 0.11 | 0.00 | 0.01 | 0.45 | 0.01 |
| net tank resistance with en low | Ohm | 1154 | 704 | 1157 | 721 | 1128 | 708 |
| amplitude after en from the ramp | V | 1.429 | 1.099 | 1.429 | 1.213 | 1.347 | 1.101 |

### 2.9 Simulation time

Each run uses one ngspice thread. The table below gives the wall time of each bench's run in the CI run above, from its run folder. The whole CI run took 1638 s on 8 cores, of which the main configuration's spec check took 1191 s and its planted fault 380 s.

| bench | runs | seconds a run |
|---|---|---|
| tuning | 4 corners | 324 to 374 |
| bands | tt (32 transients) | 783 |
| startup | 4 corners and 10 mismatch samples at tt | 120 to 151 |
| pushing | 4 corners | 117 to 140 |
| supply_step | 4 corners | 98 to 113 |
| top | 4 corners and 10 mismatch samples at tt | 225 to 263 |
| bank | 4 corners and 10 mismatch samples at tt | 1 |
| detector_levels | 4 corners (8 transients) | 109 to 112 |
| clock_path | 4 corners | 32 to 48 |
| bias_startup | 4 corners | 69 to 79 |

The core_noise bench, which gave the start-up kick's noise density, has no row and is not run by the sign-off.

## 3 Set-up

The project needs `signoff`, the project's sign-off command, which judges every bench against the specification's limits and runs the DRC, LVS and extraction of the drawn blocks. Only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice (45), Magic, netgen and KLayout with its Python module (`$PYTHON_EXE`, or `python3`), the sky130A PDK under `$PDK_ROOT`, Python 3.11 and GNU make. The Python packages (numpy, scipy, scikit-rf, pytest and matplotlib for the plots) are installed from PyPI into `build/venv` by the Makefile.

The main job runs the whole IP at typical (tt, 1.8 V, 27 C) at code 8, vtune 0.7 V, test mode on, and prints f0, f0/16 at tclk, the amplitude, det, ref, ana and the supply current:

    make run

The tests run the unit tests of the coil tool, the frequency measurements and the finger merge, then draw and extract the core, bank and tail (`make extract`, which runs `make layout`), then `signoff run` on every configuration in `signoff/`:

    make test

`make plots` redraws the coil, top bench and supply-step plots of section 2 from the last sign-off run (`SPEC_RUN` names another run's spec folder), and `make layout_plots` the three layout pictures. `make crossings` runs the short benches at the crossings of section 2.8 into build/crossings, outside CI.

`bash .ci/run` installs what is missing and runs `make test` on a clean clone. Open items, unmet figures among them, are listed in `signoff/pending`.

## 4 Ports

The ports of `sullcvco` are listed below, in subcircuit order. CMOS inputs switch between vss and vdd.

| port | direction | description |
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

While a band check runs, the PLL must hold vtune at a fixed voltage and the band check owns the code. The band-check logic is not built yet; it will take the PLL's code on a code_in port and pass it to code_out whenever busy is low.

## 5 Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a block; `sullcvco_coil.spice` is generated by `python3 -m coil` |
| benches/ | ngspice decks, one a bench, `harness.inc` with the pin drivers and loads, and `crossings.toml` with the corners of `make crossings` |
| layout/ | `draw.py`, which draws the core, bank and tail with klayout.db, `fingers.py`, which merges the extracted fingers, and `plot.py` for the layout pictures |
| measure/ | frequency from zero crossings and the supply-step figures (numpy), run after the supply_step deck |
| coil/ | the coil tool (numpy, scikit-rf) |
| tests/ | unit tests; `cases/` holds their inputs, `faults/` the planted faults |
| signoff/ | sign-off configurations (the VCO, and the drawn core, bank and tail), the locked limits and the pending list |
| doc/ | design review record and design failures |
