# sullcvco

sullcvco is a 2.4 GHz complementary LC VCO for the core PLL of a processor, on SKY130 (sky130A). It runs from the 1.8 V supply that it shares with the core logic (1.62 to 1.98 V) over -20 to 105 C, and holds its frequency while that logic loads the supply. A 4-bit binary switched-MIM bank selects one of 16 bands and a PMOS inversion varactor tunes within a band. A CML-to-CMOS buffer drives the PLL clock and a TSPC divide-by-16. In test mode the IP brings f0/16 and the level of an amplitude detector to test pins.

The tank coil is a 5 nH single-layer spiral kept outside the drawn core. It is simulated as its full lumped network (L, Rs with its temperature coefficient and Cp, with Cox, Rsi and Csi at each port), written by the coil tool in `coil/`, and never as an ideal L with a Q of wL/R. No junction on the tank returns to vdd: the core's PMOS n-well sits on the tail node, and the detector and buffer are AC-coupled through MIM.

## 1 Block diagram

Each block is one hand-written SPICE subcircuit in `cells/`. The top level `cells/sullcvco.spice` holds the blocks and the coil and no device of its own.

```
 iref, en ──► sullcvco_tail ──tail──► sullcvco_core ◄── tankp/tankn ──► sullcvco_coil
              (cascoded 1:32 mirror,   (lvt NMOS pair      │
               RC filter, steering,     under PMOS pair)   ├──► sullcvco_bank ◄── code[3:0], vtune
               vbh, vbn)                                   │     (15 MIM units, varactor, centring MIM)
                                                           ├──► sullcvco_detector ──det, ref──► sullcvco_test ──► ana
                                                           └──► sullcvco_buffer ──► clk
                                                                  └──► sullcvco_divider ──► div16
                                                                         (4 x sullcvco_tspc) ──► sullcvco_test ──► tclk
```

## 2 Results

All figures in this section come from the schematic netlists (junction areas and estimated wire loads included) in one run of `bash .ci/run` on a clean clone of commit 6a61507, on 2026-12-25, which ended SIGNOFF OPEN. The band edges at ss_cold, ss_hot and ff_cold come from `signoff sim signoff/sullcvco.toml bands --corner CORNER` on the same commit, because the sign-off runs the bands bench at tt only, where its row applies.

### 2.1 Rows of the specification

The table below gives each row of the specification that has a bench, its limit and the worst value over the corners that the row names.

| row | limit | worst | where | status |
|---|---|---|---|---|
| range_low (code 15, varactor high) | at most 2.28 GHz | 2.250 GHz | ff_cold | met |
| range_high (code 0, varactor low) | at least 2.52 GHz | 2.782 GHz | ss_hot | met |
| band_overlap | at least 0 MHz | 18.0 MHz | tt | met |
| startup, amplitude 200 ns after en | at least 0.6 V | 0.883 V | ss_hot | met |
| pushing, code 8 | at most 40 MHz/V | 19.4 MHz/V | ff_cold | met |
| pushing_stretch | at most 15 MHz/V | 19.4 MHz/V | ff_cold | missed (stretch) |
| supply_current, test mode on | at most 6 mA | 3.25 mA | tt | met |
| centre_typical, code 8, vtune 0.7 V | 2.364 to 2.436 GHz | 2.4208 GHz | tt | met |
| function, f0 over tclk | 15.99 to 16.01 | 16.0000 | every corner, codes 8 and 0 | met |
| function_mismatch, 10 samples | 15.99 to 16.01 | 16.0000 | tt | met |

The rows model_frequency, detector, detector_mismatch, phase_noise, counter_bench and the five flow rows have no bench yet. They stand in `signoff/pending` with the reason.

The design's own rows hold the review's tests to a limit. They are listed below.

| row | figure | limit | worst | where |
|---|---|---|---|---|
| tail_headroom | tail Vsd over Vdsat at 1.62 V | at least 50 mV | 100 mV | ff_cold |
| bank_unit_q | on-state Q of one bank unit at 2.4 GHz | at least 25 | 32.4 | ss_hot |
| tail_settling | tail current at 200 ns against settled | at most 2 % | 0.72 % | ss_cold |
| detector_rise | least rise of det minus ref at ana, 0.5 to 1.2 V | at least 1 mV | 51.4 mV | ss_hot |
| divider_top_range | f0 over tclk at 3.1 GHz, 0.5 V peak at the buffer's input | 15.99 to 16.01 | 16 | every corner |

### 2.2 Figures at each corner

The main figures of every transistor bench are given below for each corner. Corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 105 C) and ff_cold (1.98 V, -20 C), with resistors and capacitors at the matching extreme.

| figure | bench | unit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| f at code 15, vtune 1.2 V | tuning | GHz | 2.170 | 2.099 | 2.077 | 2.250 |
| f at code 0, vtune 0.2 V | tuning | GHz | 2.820 | 2.792 | 2.782 | 2.847 |
| fine-tuning gain at vtune 0.2 V | tuning | MHz/V | -17.5 | -6.1 | -23.5 | -14.7 |
| fine-tuning gain at vtune 0.7 V | tuning | MHz/V | -77.6 | -58.1 | -82.3 | -76.7 |
| fine-tuning gain at vtune 1.2 V | tuning | MHz/V | -57.3 | -75.3 | -41.7 | -63.8 |
| least band overlap | bands | MHz | 18.0 | 7.7 | 15.4 | 20.7 |
| amplitude 200 ns after en, code 15, vtune 1.2 V | startup | V | 1.100 | 1.188 | 0.883 | 1.207 |
| time to 0.6 V after en | startup | ns | 7.8 | 20.9 | 12.4 | 6.6 |
| tail current at 200 ns | startup | mA | 1.591 | 1.561 | 1.599 | 1.577 |
| tail current error at 200 ns | startup | % | 0.05 | 0.72 | 0.30 | 0.17 |
| f at 1.62, 1.80, 1.98 V, code 8 | pushing | GHz | 2.4259, 2.4244, 2.4231 | 2.3672, 2.3663, 2.3649 | 2.3437, 2.3434, 2.3430 | 2.4959, 2.4924, 2.4893 |
| pushing, steepest segment | pushing | MHz/V | 8.3 | 7.6 | 2.1 | 19.4 |
| tail Vsd over Vdsat at 1.62 V | pushing | mV | 130 | 101 | 179 | 100 |
| f0, code 8, vtune 0.7 V | top | GHz | 2.4208 | 2.3643 | 2.3379 | 2.4874 |
| f0, code 0, vtune 0.2 V | top | GHz | 2.8170 | 2.7893 | 2.7770 | 2.8456 |
| f0 over tclk, codes 8 and 0 | top | | 16.0000 | 16.0000 | 16.0000 | 16.0000 |
| amplitude, code 8 | top | V | 1.197 | 1.293 | 1.024 | 1.267 |
| supply current, test mode on | top | mA | 3.25 | 3.04 | 3.11 | 3.50 |
| det, ref (and ana with tsel low) | top | V | 0.578, 0.340 | 0.637, 0.359 | 0.570, 0.388 | 0.568, 0.303 |
| on-state Q of one unit | bank | | 54.6 | 44.7 | 32.4 | 99.6 |
| bank capacitance, code 0 and code 15 | bank | fF | 236.6, 638.0 | 245.4, 712.7 | 266.7, 732.9 | 211.1, 553.7 |

The detector's output at the ana pin (det minus ref, both read at ana through its 10 pF and 1 MOhm load after 200 ns) is given below for each tank amplitude. The internal det minus ref differs from it by at most 1.1 %.

| differential peak amplitude | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 0.50 V | 58.4 mV | 65.5 mV | 53.4 mV | 60.7 mV |
| 0.75 V | 114.8 mV | 125.1 mV | 107.8 mV | 117.6 mV |
| 1.00 V | 177.3 mV | 189.7 mV | 168.7 mV | 180.5 mV |
| 1.20 V | 229.8 mV | 243.6 mV | 220.1 mV | 233.4 mV |

The clock path divides by 16 from 2.1 to 3.1 GHz at every corner (`clock_path`). The buffer, divider and test mux draw 1.39 mA at 2.5 GHz at tt, and the duty cycle at clk is 49.1 %.

### 2.3 Bands at tt

The table below gives each band's edges at tt, with the varactor at 0.2 V (top) and 1.2 V (bottom).

| code | top (GHz) | bottom (GHz) | code | top (GHz) | bottom (GHz) |
|---|---|---|---|---|---|
| 0 | 2.8206 | 2.7333 | 8 | 2.4469 | 2.3877 |
| 1 | 2.7647 | 2.6821 | 9 | 2.4097 | 2.3529 |
| 2 | 2.7119 | 2.6336 | 10 | 2.3741 | 2.3195 |
| 3 | 2.6619 | 2.5875 | 11 | 2.3400 | 2.2875 |
| 4 | 2.6145 | 2.5436 | 12 | 2.3073 | 2.2566 |
| 5 | 2.5696 | 2.5019 | 13 | 2.2758 | 2.2270 |
| 6 | 2.5268 | 2.4622 | 14 | 2.2456 | 2.1984 |
| 7 | 2.4860 | 2.4242 | 15 | 2.2164 | 2.1709 |

### 2.4 Coil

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

### 2.5 Simulation time

Each run uses one ngspice thread. The table below gives the wall time of each bench's run in the CI run above, from its run folder. The whole CI run took 817 s on 8 cores, of which the sign-off's spec check took 633 s and the planted fault 165 s.

| bench | runs | seconds a run |
|---|---|---|
| tuning | 4 corners | 146 to 184 |
| bands | tt (32 transients) | 566 |
| startup | 4 corners | 83 to 84 |
| pushing | 4 corners | 57 to 68 |
| top | 4 corners and 10 mismatch samples at tt | 169 to 202 |
| bank | 4 corners | 1 |
| detector_levels | 4 corners (8 transients) | 91 to 97 |
| clock_path | 4 corners | 31 to 37 |

The core_noise bench, which gave the start-up kick's noise density, has no row and is not run by the sign-off.

## 3 Set-up

The project needs `signoff`, the project's sign-off command, which judges every bench against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice (45), the sky130A PDK under `$PDK_ROOT`, Python 3.11 and GNU make. The Python packages (numpy, scipy, scikit-rf, pytest and matplotlib for the plots) are installed from PyPI into `build/venv` by the Makefile.

The main job runs the whole IP at typical (tt, 1.8 V, 27 C) at code 8, vtune 0.7 V, test mode on, and prints f0, f0/16 at tclk, the amplitude, det, ref, ana and the supply current:

    make run

The tests run the coil tool's unit tests, then `signoff run` on every configuration in `signoff/`:

    make test

`make plots` redraws the two plots of section 2 from the top bench of the last sign-off run.

`bash .ci/run` installs what is missing and runs `make test` on a clean clone. Open items, unmet figures among them, are listed in `signoff/pending`.

## 4 Ports

The ports of `sullcvco` are listed below, in subcircuit order. CMOS inputs switch between vss and vdd.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, shared with the core logic |
| iref | in | reference current, 50 uA drawn out of the pin |
| en | in | enable; steers the tail current into the core, otherwise into a dump branch |
| code0 to code3 | in | bank code; a higher code adds capacitance and lowers the band |
| vtune | in | varactor control, 0.2 to 1.2 V; a higher voltage adds capacitance |
| tm | in | test mode; enables tclk and ana |
| tsel | in | ana carries det (low) or ref (high) |
| clk | out | f0, rail to rail, to the PLL (20 fF) |
| div16 | out | f0/16 to the PLL feedback and the band check (20 fF) |
| tclk | out | f0/16 with tm high, low otherwise (1 pF) |
| ana | out | det or ref with tm high, open otherwise (10 pF and 1 MOhm) |

While a band check runs, the PLL must hold vtune at a fixed voltage and the band check owns the code. The band-check logic is not built yet; it will take the PLL's code on a code_in port and pass it to code_out whenever busy is low.

## 5 Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a block; `sullcvco_coil.spice` is generated by `python3 -m coil` |
| benches/ | ngspice decks, one a bench, and `harness.inc` with the pin drivers and loads |
| coil/ | the coil tool (numpy, scikit-rf) |
| tests/ | unit tests; `cases/` holds their inputs, `faults/` the planted faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review record and design failures |
