# sullcvco datasheet

## 1 Description

sullcvco is a 2.4 GHz complementary LC VCO for the core PLL of a processor, on SKY130 (sky130A). It runs from the 1.8 V supply that it shares with the core logic, and holds its frequency while that logic steps the supply by 100 mV with sub-nanosecond edges. A 4-bit binary switched-MIM bank selects one of 16 bands and a PMOS inversion varactor tunes within a band. A CML-to-CMOS buffer drives the PLL clock and a TSPC divide-by-16 the PLL feedback. In test mode the IP brings f0/16 and the level of an amplitude detector to test pins, and the band-check logic steps the 16 codes against a reference clock and flags a missing or out-of-order band.

The tank coil is a 5 nH single-layer spiral outside the drawn core. It is simulated as its full lumped network (L, Rs and Cp, with Cox, Rsi and Csi at each port), never as an ideal L with a Q of wL/R. Its differential Q is near 6 at 2.4 GHz and its self-resonance lies near 5.16 GHz.

Every node that sets the tail current or biases a tank capacitance follows supply edges at once. The tail mirror, vbn, vbh and the cascode sink hang on the mirror gate behind a 500 kOhm and 40 pF filter returned to vdd, and the cascode gate has 30 pF to vdd. The tail node has 2 pF to vss directly and 16 pF behind 500 Ohm, which damps the slow exchange of charge between the tail node and the envelope (squegging) at 0.55 of the nominal current and above, and the off dump switch's gate is driven from the tail node. The PMOS pair's n-well sits at 0.71 of the tail node, a forward body bias that lowers its Vsg by about 0.12 V at 0.8 mA a side at slow, cold and 1.62 V (doc/headroom.md). No junction on the tank returns to vdd. While en is low, 50 uA stays in the core, too little to oscillate, so the tank sits near its running common mode and the AC-coupled varactor and detector gates see almost no step at enable.

Every block but the coil is drawn, and `sullcvco_macro` holds them in one cell with its pins at the edges and the coil's two pins at the top. A power-down input, pd, turns off the reference mirror and every bias line and clamps the iref pin to vss, so the IP draws no more than leakage, and `sullcvco_restart` brings the bias back in a few microseconds when pd falls (section 4.12).

The blocks are connected as shown below. Each is one hand-written SPICE subcircuit in `cells/`, and the band check is SystemVerilog in `rtl/`.

```
                 ┌────────────────────────────── sullcvco_macro (drawn) ──────────────────────────────┐
 iref, en ──►    │ sullcvco_tail ──tail──► sullcvco_core ◄── tankp/tankn ──┼──► tracks ──► sullcvco_coil
 pd ──────►      │ (cascoded 1:32 mirror,  (lvt NMOS pair      │                     │
                 │  RC filter, steering,    under PMOS pair)   ├──► sullcvco_bank ◄── code[3:0], vtune
                 │  standby trickle, vbh, vbn)                 │     (15 MIM units, varactor)
                 │    ▲ pdb, d0, d0b, byp, cbias               ├──► sullcvco_detector ──det, ref──► sullcvco_test ──► ana
                 │ sullcvco_restart ◄── pd                     └──► sullcvco_buffer ◄── en, pd ──► clk
                 │ (three RC delays)                                  └──► sullcvco_divider ◄── en, pd ──► div16 ──┐
                 │                                                           (4 x sullcvco_tspc) ──► sullcvco_test ──► tclk
                 └────────────────────────────────────────────────────────────────────────────────────┘        │
 ref_clk, start, code_in ──► sullcvco_bandcheck ◄──────────────────────────────────────────────────────────────────┘
                               └──► code_out[3:0] (to code[3:0]), busy, done, fail_missing, fail_order, fail_code
```

## 2 Pins

The pins of the VCO, `sullcvco`, are listed below in subcircuit order. CMOS inputs switch between vss and vdd.

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, shared with the core logic |
| iref | in | reference current, 50 uA drawn out of the pin; clamped to vss with pd high |
| en | in | enable; steers the tail current into the core, otherwise into a dump branch with 50 uA left in the core, clk held low and the divider held |
| pd | in | power-down, high to power down: the bias is off, clk, div16 and tclk are held low and ana is open, whatever en and tm are |
| code0 to code3 | in | bank code; a higher code adds capacitance and lowers the band |
| vtune | in | varactor control, 0.2 to 1.2 V; a higher voltage adds capacitance |
| tm | in | test mode; enables tclk and ana |
| tsel | in | ana carries det (low) or ref (high) |
| clk | out | f0, rail to rail, to the PLL (20 fF); low with en low or pd high |
| div16 | out | f0/16 to the PLL feedback and the band check (20 fF); low with en low or pd high |
| tclk | out | f0/16 with tm high, low otherwise and with pd high (1 pF) |
| ana | out | det or ref with tm high, open otherwise and with pd high (10 pF and 1 MOhm) |
| tankp, tankn | in/out | the coil's two terminals, at the drawn IP's upper edge |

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

The IP is specified over the conditions below. Every row of section 4 but amplitude_steady holds over them at the corners named there on the blocks joined by ideal wires; on the drawn IP, model_frequency fails at code 0 at ff_cold (section 4.7).

| condition | range |
|---|---|
| supply | 1.62 to 1.98 V, with 100 mV steps of 200 ps edges from the core logic |
| temperature | -20 to 105 C |
| process | tt, ss and ff, with resistors and capacitors at their matching extremes |
| reference current | 50 uA, from a source of 1 MOhm and 1 pF |
| vtune | 0.2 to 1.2 V from the loop filter (10 kOhm source), held fixed while busy is high |
| loads | clk and div16 20 fF, tclk 1 pF, ana 10 pF and 1 MOhm |
| ref_clk | 50 MHz |

At 0.4 of the nominal core current the core squegs at ss_cold and, on the extracted blocks, at tt; it runs steady at 0.55 of nominal and above at every corner (section 4.2), so iref must not be lowered below about 0.55 of nominal to set the amplitude. After a supply ramp the bias start-up bench reads the bias lines 199 us after power-up (section 4.5). After pd falls the restart sequence brings the tail within 2 % of its current in a few microseconds (section 4.12); en may rise at any time, and the core starts once the tail is up. In power-down the varactor's n-wells fall with vbh to vss, so the loop filter should bring vtune down or stop driving it, because a vtune held up forward-biases their junctions (the current is given in section 4.12).

## 4 Results

The figures of this section come from one run of `bash .ci/run` on a clean clone of commit 636e02e on 2026-12-28, with an empty HOME. It took 3963 s on 8 cores with at most three simulations at once and 10,555 CPU seconds over `make run` and `make test`. It ended SIGNOFF OPEN for sullcvco, whose one failing item, amplitude_steady, stands in signoff/pending, and SIGNOFF PASS for each of the ten configurations of the drawn cells (core, bank, tail, restart, detector, buffer, TSPC stage, divider, test mux and the drawn IP). In that run every block but the coil is simulated from its extracted netlist (Magic, capacitance only, fingers merged), the blocks joined by ideal wires at the level of the IP; the drawn IP's own wiring and tank tracks enter only its own configuration's row (section 6.1). The tables of sections 4.1 to 4.12, 6 and 8 are printed from it by `doc/tables.py` or read from its reports, and the plots of sections 4.3, 4.4, 4.6, 4.8 and 4.9 are drawn from it by `make plots`. Against the clean-clone run of commit 0797635, which these tables gave before, the circuits and drawings are the same and the decks carry the tolerances and time steps of section 8 (doc/failures.md section 11.16). The frequencies read at 10 ps (the top bench and tuning's code 0) lie 0.13 to 0.17 % below their 5 ps figures, and those read at 20 ps (the tuning gain, pushing and bands) about 0.6 to 0.8 % below, the sum of the differences measured at tt from 5 to 10 ps and from 10 to 20 ps; the differences that those benches judge carry it only as a scale error of under 2 %. Tuning's code 15, the model bench and supply_step keep 5 ps. The amplitudes of the startup bench, read as half the peak-to-peak of samples at 20 ps, lie up to 0.7 % below their 10 ps figures, and those of the detector and amplitude_steady benches, read at the vertex through each cycle's three highest samples, within 0.3 %. The order bench's off-state supply current, read 0.3 to 0.4 us after pd rises with en falling, rose from 1.20 to 1.92 uA (at most 5 uA) with the longer pull-up, which takes the 40 pF gate up more slowly: `signoff sim` of the order bench on the schematic at tt, on commit 737cfe9 and on a copy of it with the pull-up 0.15 um long, read 1.35 and 0.82 uA.

### 4.1 Rows of the specification

The table below gives every row of the specification, its limit, its worst value over the corners that the row names, where that value lies, and what it comes from. Transistor rows run the whole IP or its blocks with every block but the coil extracted from its layout. Model rows compare the model, whose parameters come from block simulations in the same run, with those transistors.

| row | limit | worst | where | from | status |
|---|---|---|---|---|---|
| range_low | at most 2.28 GHz | 2.248 GHz | ff_cold | transistors, every block extracted | met |
| range_high | at least 2.52 GHz | 2.724 GHz | ss_hot | transistors, every block extracted | met |
| band_overlap | at least 0 MHz | 20.8 MHz | tt | transistors, every block extracted | met |
| startup | at least 0.6 V | 0.831 V | ss_hot | transistors, every block extracted | met |
| pushing | at most 40 MHz/V | 6.8 MHz/V | ff_cold | transistors, every block extracted | met |
| pushing_stretch | at most 15 MHz/V | 6.8 MHz/V | ff_cold | transistors, every block extracted | met (stretch) |
| supply_current | at most 6 mA | 3.60 mA | tt | transistors, every block extracted | met |
| centre_typical | 2.364 to 2.436 GHz | 2.4027 GHz | tt | transistors, every block extracted | met |
| function | 15.99 to 16.01 | 16.0002 | every corner, codes 8 and 0 | transistors, every block extracted | met |
| function_mismatch | 15.99 to 16.01 | 15.9999 | tt sample 4 | transistors, every block extracted | met |
| model_frequency | at most 1.5 % | 0.500 % | ss_cold | model against the transistors, blocks joined by ideal wires | met on the blocks joined by ideal wires; fails on the drawn IP's extraction at code 0, ff_cold (section 4.7) |
| detector | at most 15 % | 4.61 % | ss_cold | model against the transistors | met |
| detector_mismatch | at most 15 % | 6.14 % | tt sample 6 | model against the transistors | met |
| phase_noise | at most -110 dBc/Hz | -112.8 dBc/Hz | tt | model, an estimate | met |
| phase_noise_stretch | at most -116 dBc/Hz | -112.8 dBc/Hz | tt | model, an estimate | missed (stretch) |
| counter_bench | at most 0 failures | 0 | one run | RTL in Icarus against the model | met |
| flow_violations | at most 0 | 0 | one run | routed block, sky130hd | met |
| flow_setup_slow | at least 0 ns | 0.6043 ns | one run | routed block, slow Liberty | met |
| flow_hold_slow | at least 0 ns | 0.1618 ns | one run | routed block, slow Liberty | met |
| flow_setup_fast | at least 0 ns | 3.6395 ns | one run | routed block, fast Liberty | met |
| flow_hold_fast | at least 0 ns | 0.0890 ns | one run | routed block, fast Liberty | met |

Every binding row is met on the blocks joined by ideal wires, and so is the pushing stretch (6.8 MHz/V at ff_cold, against 17.2 MHz/V before the redesign). The phase-noise stretch is missed: Leeson's term alone is -113.8 dBc/Hz (section 4.9). The detector row is judged over amplitudes from 0.37 to 1.45 V, which cover 0.5 to 1.2 V at every corner (section 4.8). Against the drawn IP's extraction, model_frequency fails at code 0 at ff_cold (section 4.7). The missed stretch, the open own row amplitude_steady, the miss at one crossing of section 7 and that failure, under main_configuration_wiring, stand in signoff/pending with their figures.

### 4.2 Own rows

The design's own rows hold the design review's tests to a limit. They are listed below with their worst value in the run of section 4, with every block extracted.

| row | figure | limit | worst | where | status |
|---|---|---|---|---|---|
| startup_margin | core's negative conductance over the tank's loss at the balance point, code 15, vtune 1.2 V | at least 2 | 2.26 | ss_hot | met |
| startup_loaded | tank's loss doubled: amplitude at 200 ns against settled | at most 10 % | 0.416 % | ff_cold | met |
| amplitude_steady | spread of the cycle peaks, core current at 0.4, 0.55, 1 and 1.3 of nominal | at most 2 % | 92.61 % | ss_cold | missed |
| supply_step | largest 1 ns mean frequency deviation after 100 mV steps with 200 ps edges, per volt | at most 20 MHz/V | 10.3 MHz/V | ff_cold | met |
| tail_headroom | tail Vsd over Vdsat in the oscillation at 1.62 V | at least 50 mV | 65.3 mV | ff_cold | met |
| tuning_drift | first against last ten cycles of each counting window | at most 0.5 MHz | 0.27 MHz | ss_cold | met |
| bands_drift | the same in the bands bench | at most 0.5 MHz | 0.23 MHz | tt | met |
| pushing_drift | the same in the pushing bench | at most 0.5 MHz | 0.22 MHz | ss_cold | met |
| top_drift | the same in the top bench | at most 0.5 MHz | 0.29 MHz | ss_cold | met |
| bank_unit_q | Q of the admittance that the eight MSB units add at 2.4 GHz | at least 25 | 26.7 | ss_hot | met |
| tail_settling | tail current at 200 ns against settled | at most 2 % | 0.65 % | ss_cold | met |
| startup_mismatch | startup row, 10 mismatch samples at tt | at least 0.6 V | 1.032 V | tt sample 8 | met |
| bank_step_order | least capacitance step between codes, 10 samples | at least 0 fF | 23.9 fF | tt sample 7 | met |
| bank_step_overlap | varactor range at code 8 less the largest step, 10 samples | at least 0 fF | 21.8 fF | tt sample 7 | met |
| bias_ramp | mirror currents after a 1 us supply ramp against the DC solution | at most 1 % | 0.01 % | ff_cold | met |
| bias_tail | tail current after the ramp | 1.4 to 1.8 mA | 1.517 mA | ss_cold | met |
| bias_standby | net tank resistance with en low, code 0 | at least 0 Ohm | 652 Ohm | ss_hot | met |
| bias_enable | amplitude 100 to 120 ns after enable from the ramped state | at least 0.6 V | 1.143 V | ss_hot | met |
| detector_rise | least rise of det minus ref at ana, 0.5 to 1.2 V | at least 1 mV | 49.6 mV | ss_hot | met |
| detector_span_low | lowest amplitude at which the detector row is judged | at most 0.5 V | 0.437 V | ff_cold | met |
| detector_span_high | highest amplitude at which the detector row is judged | at least 1.2 V | 1.248 V | ss_hot | met |
| detector_ana | det minus ref at ana against the same at the detector's outputs | at most 3 % | 1.17 % | ss_hot | met |
| divider_top_range | f0 over tclk at 3.1 GHz, 0.5 V peak at the buffer's input | 15.99 to 16.01 | 15.9998 | ss_cold | met |

amplitude_steady is missed at 0.4 of the nominal core current: the core squegs at ss_cold (92.6 % spread of the cycle peaks, where the bench reaches only 0.36 of nominal) and at tt (9.6 % about a mean peak of 0.55 V). It holds within 0.4 % at 0.55, 1 and 1.3 of nominal at every corner, and at 0.4 at ss_hot and ff_cold (doc/failures.md section 10.9, signoff/pending).

### 4.3 Figures at each corner

The main figures of every transistor bench on the extracted blocks are given below for each corner. Corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 105 C) and ff_cold (1.98 V, -20 C), with resistors and capacitors at the matching extreme.

| figure | bench | unit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| f at code 15, vtune 1.2 V | tuning | GHz | 2.177 | 2.115 | 2.091 | 2.248 |
| f at code 0, vtune 0.2 V | tuning | GHz | 2.745 | 2.736 | 2.724 | 2.755 |
| fine-tuning gain at vtune 0.2 V | tuning | MHz/V | -18.8 | -7.4 | -28.4 | -13.7 |
| fine-tuning gain at vtune 0.7 V | tuning | MHz/V | -78.1 | -63.2 | -84.7 | -73.4 |
| fine-tuning gain at vtune 1.2 V | tuning | MHz/V | -44.2 | -67.8 | -28.4 | -54.4 |
| start-up margin, code 15, vtune 1.2 V | startup_margin |  | 3.48 | 2.64 | 2.26 | 4.55 |
| loaded amplitude at 200 ns and settled | startup_margin | V | 0.536, 0.535 | 0.552, 0.550 | 0.236, 0.237 | 0.719, 0.716 |
| amplitude 200 ns after en, code 15, vtune 1.2 V | startup | V | 1.062 | 1.166 | 0.831 | 1.184 |
| time to 0.6 V after en | startup | ns | 16.1 | 19.0 | 24.9 | 13.2 |
| tail current at 200 ns | startup | mA | 1.573 | 1.570 | 1.576 | 1.564 |
| f at 1.62, 1.80, 1.98 V, code 8 | pushing | GHz | 2.3906, 2.3900, 2.3895 | 2.3494, 2.3489, 2.3483 | 2.3205, 2.3203, 2.3201 | 2.4450, 2.4438, 2.4427 |
| pushing, steepest segment | pushing | MHz/V | 3.6 | 3.8 | 1.3 | 6.8 |
| tail Vsd over Vdsat at 1.62 V | pushing | mV | 87 | 81 | 110 | 65 |
| f0, code 8, vtune 0.7 V | top | GHz | 2.4027 | 2.3615 | 2.3328 | 2.4555 |
| f0, code 0, vtune 0.2 V | top | GHz | 2.7444 | 2.7354 | 2.7237 | 2.7547 |
| amplitude, code 8 | top | V | 1.159 | 1.275 | 0.972 | 1.242 |
| supply current, test mode on | top | mA | 3.60 | 3.38 | 3.41 | 3.98 |
| det, ref, code 8 | top | V | 0.526, 0.336 | 0.580, 0.353 | 0.509, 0.377 | 0.525, 0.303 |
| peak spread at 0.4, 0.55, 1 and 1.3 of the current | amplitude_steady | % | 9.57, 0.08, 0.20, 0.22 | 92.61, 0.30, 0.28, 0.22 | 0.03, 0.03, 0.25, 0.18 | 0.04, 0.13, 0.25, 0.29 |
| core current reached at 0.4 and 1.3 | amplitude_steady | x nominal | 0.398, 1.297 | 0.358, 1.264 | 0.391, 1.299 | 0.404, 1.297 |
| bank capacitance, code 0 and code 15, vtune 0.7 V | bank | fF | 241.1, 603.9 | 239.4, 665.8 | 259.8, 685.1 | 225.8, 532.2 |
| step margin against the varactor at code 8 | bank | fF | 21.9 | 18.9 | 19.6 | 22.9 |

The detector's output at the ana pin (det minus ref, each read at ana through the test mux into its 10 pF and 1 MOhm load, 190 to 200 ns after the tank is driven at the amplitude) is given below, from the detector_levels bench.

| differential peak amplitude | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 0.50 V | 52.7 mV | 59.8 mV | 48.4 mV | 54.8 mV |
| 0.75 V | 105.4 mV | 116.3 mV | 99.2 mV | 107.7 mV |
| 1.00 V | 164.7 mV | 178.5 mV | 157.2 mV | 166.8 mV |
| 1.20 V | 214.8 mV | 230.9 mV | 206.8 mV | 216.7 mV |

The clock path divides by 16 at 2.1, 2.5, 2.9 and 3.1 GHz at every corner (`clock_path`). At each of those frequencies and with 1.3 V peak at 2.5 GHz the ratio lies between 15.9998 and 16.0000. The buffer, divider and test mux draw 1.79 mA at 2.5 GHz at tt (1.50 to 2.20 mA over the corners), and the duty cycle at clk is 50.4 % (49.6 to 51.5 % over the corners).

The plot below shows the top bench at tt: the oscillation growing from the single start-up kick after en rises at 5 ns, tclk at f0/16, and the supply current. It is the sign-off deck of the run of section 4, rerun by `make plots`.

![Top bench at tt](top_tt.png)

### 4.4 Supply steps

The supply_step bench runs the whole IP at code 8, vtune 0.7 V, test mode on. From 90 ns the supply steps by 100 mV toward 1.8 V (down at tt and ff_cold) and back every 10 ns with 200 ps edges, four times each way. The figure is the largest distance of the frequency averaged over 1 ns from its mean over the 8 ns before the first step, per volt of step. The table below also gives the mean shift over the stepped levels, which is close to the static response. The bench drives code, en, tm, tsel and pd from ideal sources at the corner's steady supply level through 1 kOhm, so its figures are taken with the control inputs at a steady level. Inputs driven from logic on the stepped supply follow every step and raise the deviation: at ss_cold on the blocks joined by ideal wires, with each input from a sky130_fd_sc_hd__buf_2 on the stepped vdd (`signoff sim` of a scratch copy of the deck, commit 977c0e4), the largest 1 ns deviation from an unstepped run of the same deck was 12.7 MHz/V, against 10.5 MHz/V for the bench's steady inputs read the same way (the bench's own reading, against the mean before the first step, gave 8.6 and 9.9 MHz/V).

| figure | unit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| largest 1 ns deviation per volt | MHz/V | 7.7 | 9.8 | 7.2 | 10.3 |
| mean of the stepped levels per volt | MHz/V | -2.2 | -4.2 | -1.3 | -4.9 |
| static pushing, steepest segment | MHz/V | 3.6 | 3.8 | 1.3 | 6.8 |

The largest deviation is 10.3 MHz/V at ff_cold and 9.8 MHz/V at ss_cold, against the own row's 20 MHz/V, where the design before the redesign gave 27.9 and 27.5 MHz/V (run of commit 43788a8). doc/headroom.md section 4 lists the changes. The plot below shows the 1 ns mean frequency through the steps at every corner of the same run, drawn by `make plots`.

![1 ns mean frequency through the supply steps](supply_step.png)

### 4.5 Bias start-up

The bias_startup bench ramps the supply from 0 to vdd in 1 us with en low and lets the bias settle for 200 us, with the tail current in the dump branch. The mirror currents at the end of the ramp are compared with the DC solution at the same supply, so that no line is left in a zero-current state. From that state the AC impedance across the tank shows that the 50 uA standby trickle leaves a positive net resistance, and en then starts the core. The table below gives the figures at each corner.

| figure | unit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| largest mirror error after the ramp | % | 0.00 | 0.00 | 0.00 | 0.01 |
| tail current after the ramp | mA | 1.570 | 1.517 | 1.563 | 1.566 |
| vbh, vbn | V | 1.278, 0.783 | 1.345, 0.814 | 1.324, 0.779 | 1.234, 0.781 |
| net tank resistance with en low, code 0 | Ohm | 812 | 950 | 652 | 947 |
| amplitude 100 to 120 ns after en, code 0 | V | 1.262 | 1.391 | 1.143 | 1.300 |

The reference cascode conducts only once the filter has pulled the mirror gate a threshold below vdd, so the bias lines and the tail reach their values tens of microseconds after power-up: the filter's 500 kOhm and 40 pF alone make a time constant of 20 us. The bench reads them 199 us after the ramp.

### 4.6 Bands at tt

The table below gives each band's edges at tt on the extracted blocks, with the varactor at 0.2 V (top) and 1.2 V (bottom). Each band is counted over 25 cycles from 45 ns at a 20 ps step, at which each edge reads 0.45 to 0.66 % below its 10 ps figure (section 8).

| code | top (GHz) | bottom (GHz) | code | top (GHz) | bottom (GHz) |
|---|---|---|---|---|---|
| 0 | 2.7271 | 2.6464 | 8 | 2.4130 | 2.3553 |
| 1 | 2.6813 | 2.6043 | 9 | 2.3807 | 2.3251 |
| 2 | 2.6377 | 2.5641 | 10 | 2.3496 | 2.2959 |
| 3 | 2.5959 | 2.5255 | 11 | 2.3195 | 2.2677 |
| 4 | 2.5563 | 2.4888 | 12 | 2.2904 | 2.2403 |
| 5 | 2.5182 | 2.4534 | 13 | 2.2626 | 2.2141 |
| 6 | 2.4816 | 2.4194 | 14 | 2.2355 | 2.1886 |
| 7 | 2.4465 | 2.3866 | 15 | 2.2094 | 2.1639 |

The plot below shows the bands of the same run (markers) against the model's records at tt (lines), which were made on the circuits before the redesign of the core and tail (section 4.7). The grey band is 2.28 to 2.52 GHz.

![Frequency against code and vtune at tt](bands.png)

### 4.7 Model against the transistors

The behavioural model in `model/` takes its parameters from block simulations that the `model` bench makes at the corner that it runs at, on the same netlists as the other benches. The frequency is the root of Im Yd_coil(f) + 2 pi f C_tank = 0, with Yd_coil from the coil tool at the corner's temperature and C_tank from the bank per code, the varactor and the core pairs averaged over the swing, the detector and buffer inputs, and the pull of the core's odd harmonic currents. The amplitude is the balance of the core's fundamental current, from its DC tables at the tail block's current, against the tank's loss. doc/records/README.md describes each part. Nothing is fitted to the whole-IP transients, which the bench runs at codes 0, 8 and 15, vtune 0.7 V, counting 40 cycles from 70 ns. The table below compares the two in the run of section 4.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| f at code 0, model / transistors (GHz) | 2.7092 / 2.7152 | 2.7023 / 2.7158 | 2.6775 / 2.6865 | 2.7340 / 2.7303 |
| f at code 8, model / transistors (GHz) | 2.4018 / 2.4061 | 2.3566 / 2.3647 | 2.3301 / 2.3359 | 2.4628 / 2.4592 |
| f at code 15, model / transistors (GHz) | 2.2001 / 2.2045 | 2.1382 / 2.1448 | 2.1096 / 2.1143 | 2.2795 / 2.2773 |
| largest frequency error (%) | 0.220 | 0.500 | 0.335 | 0.148 |
| amplitude at code 0, model / transistors (V) | 1.262 / 1.259 | 1.419 / 1.391 | 1.159 / 1.135 | 1.272 / 1.300 |
| amplitude at code 8, model / transistors (V) | 1.155 / 1.159 | 1.303 / 1.276 | 0.989 / 0.973 | 1.210 / 1.242 |
| amplitude at code 15, model / transistors (V) | 1.066 / 1.075 | 1.205 / 1.179 | 0.863 / 0.849 | 1.154 / 1.190 |
| C_tank at codes 0, 8 and 15 (fF) | 485.5, 668.1, 830.9 | 491.0, 704.5, 895.2 | 497.4, 713.9, 908.3 | 475.3, 629.4, 765.7 |
| Rp at code 8 (Ohm) | 522 | 564 | 413 | 619 |

The transistor figures above join the blocks' extractions by ideal wires, as every bench of the main configuration does, so model_frequency is met against them. Against the drawn IP's extraction it fails at code 0 at ff_cold: the model bench's code-0 transient (vtune 0.7 V, 40 cycles from 70 ns), run by `signoff sim` from a scratch configuration on the macro's extraction with the tank tracks and the coil's network, on commit 977c0e4, gave 2.6900 GHz, so the model's 2.7340 GHz in the table is 1.63 % high, against 1.5 %. The same transient on the blocks joined by ideal wires gave 2.7306 GHz on that commit (2.7303 GHz in the table, at the tolerances of section 8), so the difference is the macro's own tank wiring, which the model leaves out (section 6.1). No other code or corner was run on the drawn IP.

The records that CI cannot afford come from the model and are listed below. Each file names its run in its first line. All were made on commits 24fa0b0 and 485f639, before the core and tail were redesigned for headroom (doc/headroom.md), and have not been made again since; their figures are those of the earlier circuits, and the table above is the comparison on the present ones.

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

Against the supply at tt and code 8, the model's frequency falls from 2.3991 GHz at 1.62 V to 2.3964 GHz at 1.98 V, 7.5 MHz/V over the range and 9.3 MHz/V on its steepest segment, against 7.9 MHz/V from the pushing bench on the transistors of those commits; the pushing bench gives 3.6 MHz/V at tt on the present circuits (section 4.3).

### 4.8 Detector

The model maps det minus ref to the tank amplitude through the followers' law. Its parameters come once a corner from block simulations of the nominal detector without mismatch (a DC sweep of the follower at the sink's bias, the bias node and the sink current, and the coupling from the tank to the gates), never from the replica, the transient or the transistor amplitude, so the map is a figure before trim. The same parameters serve every mismatch sample and the planted fault.

The `detector` bench runs one transient of the whole IP a corner at code 8, vtune 0.7 V, test mode off, and sets the tank amplitude at four points in turn: it draws part of the core's current at the tail node, or pushes more in, so that vbh, vbn and the detector's own bias stay at their nominal values, and where a lower amplitude is needed it puts a resistor across the tank at the nominal current. det and ref are read together at the detector's outputs as their mean over the last 5 ns of each point, and the peaks of every tank cycle over the last 15 ns must lie within 2 % of their mean. Each point is held 30 to 65 ns. The reading at the ana pin, through the test mux and the pin's load, is the detector_levels bench's (section 4.3, own row detector_ana). The table below gives the points of the run of section 4; the lowest and highest amplitude of each corner are the own rows detector_span_low and detector_span_high.

| corner | core current (x nominal) | load across the tank | amplitude (V) | peak spread (%) | det - ref (mV) | model amplitude (V) | error (%) | drift over 5 ns (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.984 | 310 Ohm | 0.433 | 0.18 | 41.6 | 0.443 | 2.27 | -0.96 |
| tt | 1.284 | none | 1.326 | 0.26 | 247.1 | 1.308 | 1.39 | 4.88 |
| tt | 0.689 | none | 0.938 | 0.20 | 146.6 | 0.916 | 2.31 | 0.99 |
| tt | 0.492 | none | 0.702 | 0.03 | 93.7 | 0.694 | 1.15 | 0.19 |
| ss_cold | 1.230 | none | 1.450 | 0.34 | 309.1 | 1.457 | 0.53 | 1.88 |
| ss_cold | 0.756 | 330 Ohm | 0.385 | 0.22 | 37.9 | 0.391 | 1.56 | -1.80 |
| ss_cold | 0.963 | 500 Ohm | 0.713 | 0.05 | 103.7 | 0.689 | 3.25 | 0.90 |
| ss_cold | 0.595 | none | 0.958 | 0.56 | 160.4 | 0.914 | 4.61 | 0.74 |
| ss_hot | 1.454 | none | 1.248 | 0.34 | 227.3 | 1.264 | 1.29 | 0.74 |
| ss_hot | 0.885 | none | 0.907 | 0.20 | 130.6 | 0.882 | 2.80 | 0.78 |
| ss_hot | 0.579 | none | 0.621 | 0.12 | 71.7 | 0.623 | 0.30 | -0.74 |
| ss_hot | 0.398 | none | 0.372 | 0.02 | 28.2 | 0.385 | 3.40 | -0.46 |
| ff_cold | 0.994 | 450 Ohm | 0.675 | 0.04 | 88.6 | 0.658 | 2.38 | 0.65 |
| ff_cold | 0.988 | 280 Ohm | 0.437 | 0.05 | 43.3 | 0.439 | 0.52 | -0.56 |
| ff_cold | 1.289 | none | 1.393 | 0.27 | 277.4 | 1.420 | 1.96 | 4.70 |
| ff_cold | 0.696 | none | 1.050 | 0.37 | 177.4 | 1.032 | 1.71 | 1.09 |

The plot below shows det minus ref against the transistor amplitude and the error of the amplitude that the model infers from it, at every corner of the same run.

![Detector output and model error](detector.png)

The model's detector parameters of every run are given below. They are taken from the nominal detector at each corner, and the ten mismatch samples at tt print exactly the parameters of the tt run, so the samples' errors are the mismatch between the followers and the replica, before trim.

| run | coupling | gate bias (V) | ref (V) | sink (uA) | det - ref at 1 V (mV) | largest error (%) |
|---|---|---|---|---|---|---|
| ff cold | 0.7216 | 1.1224 | 0.30006 | 96.8713 | 169.553 | 2.38 |
| ss cold | 0.76906 | 1.22402 | 0.35078 | 97.242 | 183.177 | 4.61 |
| ss hot | 0.77369 | 1.20455 | 0.37245 | 98.3501 | 159.632 | 3.40 |
| tt | 0.74904 | 1.16294 | 0.33287 | 97.5441 | 167.458 | 2.31 |
| tt sample 1 | 0.74904 | 1.16294 | 0.33287 | 97.5441 | 167.458 | 3.63 |
| tt sample 10 | 0.74904 | 1.16294 | 0.33287 | 97.5441 | 167.458 | 2.44 |
| tt sample 2 | 0.74904 | 1.16294 | 0.33287 | 97.5441 | 167.458 | 2.39 |
| tt sample 3 | 0.74904 | 1.16294 | 0.33287 | 97.5441 | 167.458 | 1.99 |
| tt sample 4 | 0.74904 | 1.16294 | 0.33287 | 97.5441 | 167.458 | 3.53 |
| tt sample 5 | 0.74904 | 1.16294 | 0.33287 | 97.5441 | 167.458 | 3.69 |
| tt sample 6 | 0.74904 | 1.16294 | 0.33287 | 97.5441 | 167.458 | 6.14 |
| tt sample 7 | 0.74904 | 1.16294 | 0.33287 | 97.5441 | 167.458 | 4.18 |
| tt sample 8 | 0.74904 | 1.16294 | 0.33287 | 97.5441 | 167.458 | 4.41 |
| tt sample 9 | 0.74904 | 1.16294 | 0.33287 | 97.5441 | 167.458 | 2.48 |

`make detector_mismatch_record` extends the mismatch run to 100 draws of the tail and detector at tt from operating points, each mapped through the nominal law at the four tt amplitudes. On commits 24fa0b0 and 485f639, before the redesign of the core and tail, the follower-to-replica offset had a mean of 0.15 mV and a sigma of 2.53 mV, and the largest error was 5.98 % at 0.5 V (mean 1.89 %), with no draw above 15 %. It shows the offset's effect alone, not the law's own error. It has not been run again on the present circuits.

### 4.9 Phase-noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the phase noise is an estimate. The `phase_noise` bench takes F from .noise of the whole IP at its balance point (code 8, vtune 0.7 V), as the noise current across the tank over that of the coil's and bank's own loss, the flicker corner from .noise of the core alone at the same bias, the tank's Q from the coil tool combined with the bank's admittance at code 8, and Ps from the transistor amplitude of its two transients on Rp. Leeson's term is L = 10 log[(2FkT/Ps)(1 + (f0/(2 Q df))^2)(1 + fc/df)]. The tail term takes the current-to-frequency gain from two whole-IP transients at iref plus and minus 2 % and the tail's output current noise from .noise of the tail block, and gives L = 10 log(K^2 i_n^2 / (2 df^2)). The terms at 1 MHz offset at tt in the run of section 4 are given below.

| term | value |
|---|---|
| estimate at 1 MHz, Leeson and tail terms | -112.8 dBc/Hz |
| Leeson's term | -113.8 dBc/Hz |
| tail term | -119.8 dBc/Hz |
| estimate with the coil's Q alone | -113.3 dBc/Hz |
| noise factor F | 8.89 |
| flicker corner fc | 426 kHz |
| tank Q, coil with bank (coil alone) | 5.30 (5.72) |
| Rp | 526 Ohm |
| amplitude and Ps | 1.162 V, 1.28 mW |
| f0 | 2.4024 GHz |
| current-to-frequency gain | -48.4 MHz/mA |
| tail current noise at 1 MHz | 29.9 pA/rtHz |
| filter resistor's noise against 4kTR | 0.99 |

The plot below draws Leeson's term over offset from the printed F, Q, Ps and flicker corner, and the tail term as 1/df^2 through its 1 MHz value. The bars mark -110 and -116 dBc/Hz at 1 MHz.

![Phase-noise estimate at tt](phase_noise.png)

### 4.10 Test mode and band check

With tm high, tclk carries f0/16 into its 1 pF pin load and ana carries det (tsel low) or ref (tsel high) through a transmission gate into 10 pF and 1 MOhm. With tm low, tclk is held low and ana is left open. The tester reads ref and then det at ana, each after it settles (over 100 ns on the pin's 10 pF after each switch of tsel; the detector_levels bench reads each 190 to 200 ns after it starts, section 4.3), and maps det minus ref to the tank amplitude through the model. The supply_current row is taken with test mode on.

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
| bank_msb_four_units | the bank's MSB drawn and written with four units instead of eight | bank_step_order | caught: least step -72.8 fF, every one of the 10 samples below 0 |
| core_drain_contact | a drain's via column left out of the drawn core | the core's LVS | caught (configuration sullcvco_core) |
| detector_replica_via | the replica follower's source stripes drawn without their vias | the detector's LVS | caught (configuration sullcvco_detector) |
| row_npc_short | every row's nitride cut stopped at the diffusion's ends | licon.15 in `make kit_rules` | caught on commit dc8316f, not in the run of section 4: 4 places in the core (configuration sullcvco_core) |
| tap_implant_off_grid | each implant of the shared primitives snapped apart from the box it surrounds | psd.5a in `make kit_rules` | caught on commit dc8316f, not in the run of section 4: 1 place on the core's substrate ring (configuration sullcvco_core) |
| detector_replica_width | the replica follower drawn and written as two 4 um fingers, twice one follower finger | detector | caught: model error 65.2 to 100 % at the four corners |
| counter_order | the band check's order comparison inverted | counter_bench | caught: 14 failing cases |

The layout faults run in the configurations of their blocks, whose sign-off passed with them caught in the same run. The three faults of the main configuration took 531 CPU seconds of the run (section 8), most of it the detector bench at the four corners on the patched netlist.

### 4.12 Power-down

With pd high the reference mirror, the cascode and its sink, vbh and vbn are off, the iref pin is clamped to vss through a series switch that opens and a clamp that closes, clk, div16 and tclk are held low and ana is open, whatever en and tm are. A reference left running then draws its current from vss. The varactor's n-wells fall with vbh, so a vtune held up by the loop filter forward-biases their junctions; the current it then supplies is given below at 1.2 V. On pd falling, sullcvco_restart's first delay keeps the pin clamped while a start current into cbias brings casc up from vss through the replica, so the cascode is valid before the tail conducts; the reference then reaches its diode with the filter resistor bypassed, so the gate settles in microseconds instead of the filter's 20 us; the start current stops at the second delay, and the bypass opens at the third. The power_down bench simulates this with en low and the core idle, the step left to the truncation error, and then raises en at 22 us. The figures at each corner are given below, printed by `doc/tables.py`; the supply current enabled is the top bench's with test mode on.

| figure | bench | unit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| supply current, enabled, test mode on | top | mA | 3.60 | 3.38 | 3.41 | 3.98 |
| supply current, en low | power_down | mA | 2.78 | 2.39 | 2.58 | 3.16 |
| supply current, pd high | power_down | uA | 0.013 | 0.000 | 0.085 | 0.017 |
| current out of vtune at 1.2 V, pd high | power_down | uA | 5.187 | 3.771 | 14.355 | 4.769 |
| casc valid ahead of the tail | power_down | ns | 866 | 1695 | 1466 | 257 |
| tail within 2 % after pd falls | power_down | us | 2.23 | 2.62 | 3.29 | 1.81 |
| highest tail current in the restart | power_down | % | 100.2 | 100.2 | 100.1 | 100.3 |
| amplitude 200 ns after en, after the restart | power_down | V | 1.065 | 1.170 | 0.837 | 1.182 |

The power_order bench changes pd and en in every order at tt with the core running: en rises with pd high, pd falls with en high, pd rises with en high, en falls with pd high, and pd and en change together both ways. The core starts some 1.9 us after pd falls, when the restart brings the tail up, and each state is read over the 40 to 100 ns before the next change. In the run of section 4 the core ran at 1.041 V after pd fell with en high and at 1.212 V after both changed together, and whenever pd was high the tank held at most 1.2 mV, the supply drew at most 1.92 uA and clk, div16 and tclk stayed below 0.4 uV. The supply current averaged over 10 ns never exceeded 3.68 mA, against the larger of the enabled current and 6 mA. The restart time from pd is therefore the restart figure above plus the start-up time of the startup row when en is already high.

While the tail comes up with en already high, the tank is still and nothing holds the clock path: the buffer's output stages, NANDs with en, sit at their threshold, so clk rests near mid-rail (0.93 V at tt) and the divider runs free at about 100 MHz at div16 until the core starts, seen in the order bench at tt (doc/failures.md section 11.15). No row judges the outputs in that state. A PLL that lowers pd with en high should ignore clk and div16 for the restart time; raising en only after the restart, as the restart rows do, avoids the state.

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

Every block but the coil is drawn by `layout/draw.py` into build/gds, with one module a block over the shared primitives of `layout/primitives.py`. Each block has a configuration of kind analog in `signoff/` with one row on the block alone, and each passed KLayout's and Magic's DRC and LVS in the run of section 4. `make kit_rules` (checks/kit_rules.py, run by `make test`) checks three of the kit's periphery rules on every drawn block and the macro: licon.15, npc round a licon on poly by 0.1 um, and psd.5a and nsd.5a, psdm or nsdm round diffusion and tap by 0.125 um. A break of licon.15 or psd.5a in these blocks does not fail the sign-off's drc (doc/failures.md section 11.17). Each row of transistors runs its nitride cut 0.01 um past the diffusion's ends, where its end dummies' licons lie 0.09 um in, and the shared primitives draw each tap's or device's implant from its box as put on the 5 nm grid. All ten cells passed it on commit dc8316f, whose layers differ from those of the run of section 4 in npc and psdm only and whose extracted netlists are the same to the byte. The table below gives each block's area and its row; the divider places the TSPC stage four times and holds no other copy of its shapes.

| block | area (um2) | its row | limit | worst in the run | where |
|---|---|---|---|---|---|
| sullcvco_core | 1,236 | core_gm: negative differential conductance at 2.4 GHz, 1.6 mA into the tail | at least 4 mS | 6.85 mS | ss_hot |
| sullcvco_bank | 12,939 | bank_low_end: differential capacitance at 2.4 GHz, code 0, vtune 0.2 V | at most 370 fF | 234.4 fF | ss_hot |
| sullcvco_tail | 64,593 | tail_current: current into 1.3 V, en high, 50 uA reference | 1.4 to 1.8 mA | 1.619 mA | tt |
| sullcvco_restart | 10,871 | byp_off: pd falling to byp falling | 3 to 15 us | 3.96 us | ff_cold |
| sullcvco_detector | 10,139 | det_ref_1v0_mv: det minus ref at 1.0 V peak, 2.4 GHz | 140 to 230 mV | 157.2 mV | ss_hot |
| sullcvco_buffer | 1,843 | buffer_duty: duty cycle of clk at 2.4 GHz, 0.5 V peak in | 40 to 60 % | 51.5 % | ss_hot |
| sullcvco_tspc | 49 | tspc_ratio: input over output frequency at 3.1 GHz | 1.99 to 2.01 | 2.000 | ss_cold |
| sullcvco_divider | 250 | divider_ratio: input over div16 frequency at 3.1 GHz | 15.99 to 16.01 | 16.000 | tt |
| sullcvco_test | 2,244 | ron_det: ana to det resistance, det from 0.2 to 1.6 V | at most 1.2 kOhm | 0.80 kOhm | ss_cold |
| sullcvco_macro | 221,074 | macro_centre: f0 of the drawn IP with the coil and tank tracks, code 8, vtune 0.7 V, at tt only | 2.364 to 2.436 GHz | 2.3747 GHz | tt |

The core's NMOS and PMOS pairs are common-centroid with dummies, and tankp and tankn run as mirror images on wide metal. The bank's fifteen units form one array with the LSB at its centre and each binary group placed symmetrically about it, inside a ring of dummy units, with every MIM in the same orientation. The tail's 288 mirror fingers form one array of two rows, the second the first reversed, with the reference's fingers among the tail units, and its power-down switches sit beside the nodes they hold: the bypass, the pin's series switch and its clamp above the filter's serpentine, the gate's pull-up between the filter and casc MIMs, and casc's pull-down and the replica's header under the bias devices. In the detector the two followers and the replica share one row of equal fingers in three diffusions, the replica in the middle, and so do their sinks; their coupling MIMs and gate resistors are alike and oriented the same way. In the buffer the CML pair is common-centroid with a dummy at each end and its loads side by side, and the two CMOS chains are mirror images. The test mux's det and ref gates are copies of one another. The restart block holds its three RC delays side by side.

### 6.1 The drawn IP

`layout/macro.py` places the blocks in one cell, `sullcvco_macro`, and joins them with straight hand-placed wires, horizontal legs on m2 and vertical legs on m3, the bias lines from the tail over its top on m5. It holds every block but the coil and passes DRC and LVS as a whole. Its outline is 494.9 by 446.8 um (0.221 mm2, as the LEF gives it), and `make lef` writes its LEF abstract into build/lef with Magic, whose size, pin metal and obstructions the sign-off checks against the layout. Each pin carries the direction of section 2, vdd USE POWER and vss USE GROUND, iref, vtune, ana, tankp and tankn USE ANALOG and the other pins USE SIGNAL. The core sits under the coil's two pins at the upper edge, tankp at x = -10.0 to -2.0 um and tankn at x = 19.0 to 27.0 um, 8 um wide on m5 and mirror images about the core's centre line. The bank lies below the core to its left, the buffer and the detector to its right on narrow feeds, and the tail, the restart block (turned so that its pins face the tail's), the divider and the test mux form the lower row. The other pins leave at the left edge (vdd, vss, iref, en, pd, code0 to code3, vtune) and at the right edge (clk, div16, tclk, ana, tm, tsel).

The coil is not drawn: it stays the coil tool's network outside the cell. A single-layer square spiral of three turns on m5 with an outer side of about 300 um gives 5 nH by the modified Wheeler formula, so the integrator places a footprint of about 300 by 300 um above the upper edge, centred on x = 8.5 um, with its ends on the two pins.

Extraction is capacitance only, so `layout/macro.py` counts the tank tracks' squares from the pins to the core's rails and on to the bank and writes them into `cells/sullcvco_tracks.spice` as the kit's m5 resistor between the coil and each pin (8.05 squares on tankp and 16.92 on tankn, 0.22 and 0.47 Ohm at 27.5 mOhm a square, 0.69 Ohm in all, which costs about 4 % of Rp); the sign-off checks that the committed file equals the one built from the drawing. The top level carries it in every bench, and the model puts it in series with the coil, so its Q includes it. All of the coil's current is taken through both legs, which overstates the leg from the rails to the bank by the core's share. The macro's own wiring adds about 34 fF on tankn and 16 fF on tankp to the blocks' extractions, so the bank's centring MIMs were removed (doc/failures.md section 11.9).

vdd enters at the left edge and runs up a 10 um m3 strap and along an m4 strap, doubled on m5, over the tail, whose filter plate joins it through its ring, then down a 0.6 um m3 strap beside the buffer to the divider, the buffer, the detector and the test mux. The core's 1.6 mA returns on an 8 um m3 strap from under the core to vss at the left edge, and the buffer is tied to it on m4; the other blocks reach vss through their substrate rings, joined on m1 where they face each other, and the tail also at its restart side. The drops estimated from the drawing at the nominal sheet resistance are given below.

| path | current | squares and sheet | drop |
|---|---|---|---|
| vdd pin to the tail | 3.7 mA | 15 of m3 and 44 of m4 with m5 | 5 mV |
| vdd pin to the buffer and the divider | 3.7 mA, then 2 mA, then 1.45 mA | the above, 29 of m4, 83 of m3 | 14 mV |
| core to the vss pin | 1.6 mA | 40 of m3 | 3 mV |
| test mux to the buffer through the detector's ring | 0.3 mA | about 270 of m1 | 10 mV |

The main configuration's benches run the blocks' extractions joined at the macro level by ideal wires, so they see neither the macro's own wiring capacitance nor these drops; only the drawn IP's own row, the top bench at tt on the macro's extraction, sees the wiring (section 4.2, signoff/pending).

The layout pictures are drawn by `make layout_plots` from the GDS of commit 3b9bcd3, which differs from the drawing of the run of section 4 only in the tail's gate pull-up (doc/failures.md section 11.14).

![Drawn IP](layout_macro.png)

![Drawn core](layout_core.png)

![Drawn bank](layout_bank.png)

![Drawn tail](layout_tail.png)

## 7 Crossings

`make crossings` runs the short benches of every block once at six crossings of the ranges, outside CI. It was last run on a clean clone of commit 0797635, before the tolerances and time steps of section 8, with every block drawn and extracted, on 2026-12-27, and took 8 minutes on 8 cores (57 CPU minutes). The crossings are listed below.

| crossing | process | supply | temperature | res and cap |
|---|---|---|---|---|
| xc_ss_cold | ss | 1.62 V | -20 C | typical |
| xc_ff_hot | ff | 1.62 V | 105 C | typical |
| xc_ss_cold_low_rc | ss | 1.62 V | -20 C | low |
| xc_ss_hot_low_rc | ss | 1.62 V | 105 C | low |
| xc_ff_cold_high_rc | ff | 1.98 V | -20 C | high |
| xc_ff_hot_low_rc | ff | 1.62 V | 105 C | low |

The figures at each crossing are given below, printed by `doc/tables.py` with `--crossings build/crossings/spec`. The supply step stays at or below 14.2 MHz/V at every crossing, and range_low keeps 0.8 % of margin at xc_ss_cold_low_rc (2.262 GHz). The largest drift in a counting window is 0.25 MHz, and the tail lies within 0.72 % of its settled current 200 ns after en. The run on commit cfbfaa8, before the tail's gate pull-up was drawn 0.5 um long, missed tail_settling at xc_ff_hot and xc_ff_hot_low_rc with 10.0 and 8.7 % (doc/failures.md section 11.14); this run gives 0.02 % at both. One row is missed: at xc_ss_cold_low_rc the clock path does not divide the 3.1 GHz test signal (no value), although it divides at 2.9 GHz, above the VCO's top of 2.771 GHz at that crossing; it stands in `signoff/pending`.

| figure | unit | xc_ss_cold | xc_ff_hot | xc_ss_cold_low_rc | xc_ss_hot_low_rc | xc_ff_cold_high_rc | xc_ff_hot_low_rc |
|---|---|---|---|---|---|---|---|
| f at code 15, vtune 1.2 V | GHz | 2.188 | 2.161 | 2.262 | 2.243 | 2.104 | 2.236 |
| f at code 0, vtune 0.2 V | GHz | 2.755 | 2.737 | 2.771 | 2.759 | 2.730 | 2.752 |
| largest drift in a counting window | MHz | 0.18 | 0.25 | 0.10 | 0.05 | 0.16 | 0.12 |
| amplitude 200 ns after en | V | 1.214 | 0.808 | 1.254 | 0.943 | 1.115 | 0.853 |
| tail current error at 200 ns | % | 0.68 | 0.02 | 0.72 | 0.19 | 0.01 | 0.02 |
| static pushing | MHz/V | 4.3 | 2.4 | 4.6 | 1.8 | 6.4 | 2.8 |
| tail Vsd over Vdsat at 1.62 V | mV | 80 | 95 | 79 | 110 | 66 | 94 |
| supply step | MHz/V | 10.1 | 5.8 | 14.2 | 5.3 | 8.0 | 6.1 |
| bank step margin at code 8 | fF | 22.0 | 18.9 | 24.5 | 25.1 | 17.2 | 21.4 |
| Q of the eight MSB units |  | 48.9 | 31.3 | 65.2 | 38.8 | 78.7 | 38.5 |
| least rise of det minus ref at ana | mV | 49.9 | 47.8 | 48.7 | 46.0 | 51.1 | 46.4 |
| f0 over tclk at 2.9 GHz |  | 16.00 | 16.00 | 16.00 | 16.00 | 16.00 | 16.00 |
| f0 over tclk at 3.1 GHz |  | 16.00 | 16.00 | no value | 16.00 | 16.00 | 16.00 |
| largest mirror error after the ramp | % | 0.01 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| net tank resistance with en low | Ohm | 939 | 657 | 920 | 657 | 964 | 661 |
| amplitude after en from the ramp | V | 1.393 | 1.035 | 1.395 | 1.152 | 1.297 | 1.039 |

## 8 Simulation time

CI runs on machines of 2 cores as well as 8, so the CPU seconds of every simulation in a CI run are held to at most 12,000: `.ci/run` prints their sum over `make run` and `make test`, every child process counted, and fails above it; it also prints the machine's CPUs, the simulations it runs at once and each bench's seconds. Every ngspice run has one thread, the sign-off runs at most three at once and never more than the machine's cores, counted without hardware threads (`JOBS` in the Makefile), and every deck asks for the KLU solver (.noise runs only with Sparse 1.3, so the phase-noise decks ask for that). On an 8-core machine each copy of the top bench at tt took 76, 81, 87 and 104 CPU seconds with two, three, four and eight copies side by side, because the runs share the caches and memory, and the same run takes more seconds when the machine's host is busier or slower. The CI run of commit ee876a6, the first with the drawn IP and power-down, spent 13,143 CPU seconds and failed; KLU and the power-down bench at the trapezoidal rule brought a clean-clone run of commit 7c0926b to 11,646 CPU seconds (doc/failures.md section 11.13). The decks that read amplitudes and levels of the whole IP and the order bench then left gear for the trapezoidal rule at a loosened truncation limit, and the loaded start began from one kick instead of a running noise source, which brought the clean-clone run of commit 0797635 to 8,349 CPU seconds (doc/failures.md section 11.15). With the same decks, a clean-clone run of commit 48718bc here spent 17,076 CPU seconds and the CI run after it 16,568, on hosts where each bench took 1.7 to 3 times as long. The decks were then made cheaper without losing a corner or a sample (doc/failures.md section 11.16): every deck but the power-down bench runs at reltol 1e-3, vntol 10 uV and abstol 100 pA; the steps are those of the table below; and the detector model's sink table takes half the points in each direction. The clean-clone run of commit 1fb3ea9, with part of those changes, spent 13,581 CPU seconds, and the run of section 4, with all of them, 10,555 CPU seconds in 3963 s, 12 % under the budget on this host.

Each deck's time step is chosen by what it reads. The trapezoidal rule reads the tank's frequency low by about (w h)^2/12, 0.05 % at 5 ps, 0.19 % at 10 ps and 0.75 % at 20 ps at 2.4 GHz, and a cycle's peak taken as the highest sample lies up to 0.28 % low at 10 ps and 1.1 % at 20 ps, where the vertex of the parabola through the three highest samples lies within 0.02 %. The table below gives each deck's step and what it reads.

| deck | step | what it reads |
|---|---|---|
| model, tuning's code 15 | 5 ps | frequencies against the model, and an upper range limit, which a low reading would pass |
| supply_step | 5 ps | 1 ns means of the frequency, whose largest deviation read 13 to 32 % higher at 10 ps |
| top, tuning's code 0 | 10 ps | f0 at tt (0.135 % below 5 ps), the division, amplitude, current and levels |
| tuning's gain, pushing, bands | 20 ps | differences of frequencies within a few per cent of each other |
| detector_levels, clock_path, bias_startup | 15, 5 and 5 ps | block levels, edges at up to 3.1 GHz, and the enable from the ramped state |
| startup | 20 ps | amplitude at 200 ns (half the peak-to-peak of samples) and the tail current |
| detector, amplitude_steady, startup_margin | 20 ps | cycle peaks at their vertex, det and ref, and a ratio of amplitudes |
| power_down, power_order | up to 50 ns | states, currents and restarts, the step left to the truncation error |

The table below gives each bench's runs in the run of section 4. Each time is from the run's folder: the command file is written as a run starts and its log last as it ends, and with three runs at once on 8 cores this time is close to the run's CPU time. The model bench runs its three transients side by side, so its CPU time is somewhat above its time here. The allotments lie about 12 % above each bench's time here, on a host about twice as slow as that of the run of commit 0797635, and with 1,330 s for the rest they take 11,840 of the 12,000 s. The rest is the venv, the coil tool, the layout, DRC, LVS and extraction of the nine drawn cells and the drawn IP, its LEF, the unit tests, the flow's CPU time above its own time, the main command's run of the top bench at tt on the drawn IP, and the sign-off runs of the drawn cells and the drawn IP, which took 1,259 s of the run of section 4; and the kit rules check of section 6 with its two planted faults, which that run did not hold and which took 27 CPU s in `make kit_rules` and `signoff run signoff/sullcvco_core.toml --only faults` on commit dc8316f here.

| bench | runs | seconds a run | seconds in all | allotment |
|---|---|---|---|---|
| amplitude_steady | 4 | 100 to 128 | 439 | 500 |
| bands | 1 | 378 to 378 | 378 | 430 |
| bank | 14 | 1 to 2 | 26 | 30 |
| bias_startup | 4 | 77 to 101 | 334 | 380 |
| clock_path | 4 | 75 to 143 | 401 | 450 |
| counter | 1 | 70 to 70 | 70 | 80 |
| detector | 14 | 55 to 67 | 886 | 1000 |
| detector_levels | 4 | 87 to 102 | 380 | 430 |
| flow | 1 | 464 to 464 | 464 | 520 |
| model | 4 | 181 to 200 | 753 | 850 |
| phase_noise | 1 | 115 to 115 | 115 | 130 |
| power_down | 4 | 92 to 139 | 448 | 510 |
| power_order | 1 | 430 to 430 | 430 | 490 |
| pushing | 4 | 51 to 59 | 223 | 250 |
| startup | 14 | 42 to 56 | 665 | 750 |
| startup_margin | 4 | 51 to 66 | 226 | 260 |
| supply_step | 4 | 107 to 120 | 443 | 500 |
| top | 14 | 75 to 96 | 1217 | 1370 |
| tuning | 4 | 208 to 232 | 866 | 970 |
| fault bank_msb_four_units | 10 | 1 to 4 | 29 | 40 |
| fault counter_order | 1 | 75 to 75 | 75 | 90 |
| fault detector_replica_width | 4 | 67 to 133 | 427 | 480 |
| all simulations |  |  | 9296 | 10510 |

Against the run of commit 43788a8 (about 20,000 CPU seconds), the benches that read only the running oscillation start from one kick instead of a noise source, whose samples forced a time step every 10 ps; the detector bench sets its four amplitudes in one transient a corner at the tail node; and the bank fault is aimed at the bank bench. The counting windows of tuning, pushing, bands and the model bench start later than before (doc/failures.md section 10.10), which costs about 600 s.

The core_noise bench, which gave the start-up kick's noise density, has no row and is not run by the sign-off.
