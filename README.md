# sullcvco

sullcvco is a 2.4 GHz complementary LC VCO for the core PLL of a processor, on SKY130 (sky130A). It runs from the 1.8 V supply that it shares with the core logic (1.62 to 1.98 V) over -20 to 105 C, and holds its frequency while that logic loads the supply. A 4-bit binary switched-MIM bank selects one of 16 bands and a PMOS inversion varactor tunes within a band. A CML-to-CMOS buffer drives the PLL clock and a TSPC divide-by-16. In test mode the IP brings f0/16 and the level of an amplitude detector to test pins.

The core logic moves the shared supply in 100 mV steps with sub-nanosecond edges, so every node that sets the tail current or biases a tank capacitance follows supply edges at once. The tail mirror, vbn, vbh and the cascode sink all hang on the mirror gate behind the 500 kOhm filter, which has 40 pF to vdd, and the cascode gate has 30 pF to vdd. The tail node has 2 pF to vss directly and 16 pF behind 500 Ohm, which damps the slow exchange of charge between the tail node and the envelope (squegging). The off dump switch's gate is driven from the tail node, so a supply edge reaches the tail node only through the cascode. The PMOS pair's n-well sits at 0.71 of the tail node, and its forward body bias gives the core a start-up margin of 2.75 at slow, cold and 1.62 V and at least 2.37 at every corner. The iref pin's node follows a supply edge only through the reference gm into the pin's capacitance, nanoseconds late, so nothing but the reference and the filter hangs on it. While en is low, 50 uA stays in the core, too little to oscillate, so the tank sits near its running common mode and the AC-coupled varactor and detector gates see almost no step at enable. clk then rests low and each divider stage's output is held low, so div16 is still.

Every block but the coil is drawn by one klayout.db script, `layout/draw.py`, with one module a block over the shared primitives of `layout/primitives.py`. Each block is checked by DRC (KLayout and Magic) and LVS (Magic and netgen) in a configuration of its own, and by `checks/kit_rules.py` for three periphery rules of the kit, a break of two of which does not fail that DRC, and simulated from its capacitance-only extraction. The extracted fingers are merged back into multi-finger devices by `layout/fingers.py`, which keeps every extracted capacitor and gives each merged device its schematic name. `layout/macro.py` places the blocks in one top cell, `sullcvco_macro`, joins them with straight hand-placed wires and brings out the coil's two pins, tankp and tankn, at its upper edge. The macro passes DRC and LVS as a whole, Magic writes its LEF abstract into build/lef, and its extraction runs the top bench with the coil's network and the tank tracks' resistance added.

A power-down input, pd, turns off the reference mirror and every bias line, clamps the iref pin to vss, holds clk, div16 and tclk low and leaves ana open. On pd falling, `sullcvco_restart` sequences the bias back up from three RC delays, with the cascode bias valid first and the filter resistor bypassed while the gate settles, so the tail is back within 2 % of its current in a few microseconds.

The tank coil is a 5 nH single-layer spiral kept outside the drawn core. It is simulated as its full lumped network (L, Rs with its temperature coefficient and Cp, with Cox, Rsi and Csi at each port), written by the coil tool in `coil/`, and never as an ideal L with a Q of wL/R. No junction on the tank returns to vdd: the core's PMOS n-well sits on the tail node, and the detector and buffer are AC-coupled through MIM.

## 1 Block diagram

Each block is one hand-written SPICE subcircuit in `cells/`. `cells/sullcvco_macro.spice` holds the blocks of the drawn IP and no device of its own, and the top level `cells/sullcvco.spice` joins it to the coil through `cells/sullcvco_tracks.spice`, the tank tracks' resistance written by `layout/macro.py` from the drawing.

```
                 ┌─────────────────────────── sullcvco_macro (drawn) ───────────────────────────┐
 iref, en ──►    │ sullcvco_tail ──tail──► sullcvco_core ◄── tankp/tankn ──┼──► tracks ──► sullcvco_coil
 pd ──────►      │ (cascoded 1:32 mirror,  (lvt NMOS pair      │                     │
                 │  RC filter, steering,    under PMOS pair)   ├──► sullcvco_bank ◄── code[3:0], vtune
                 │  standby trickle, vbh, vbn)                 │     (15 MIM units, varactor)
                 │    ▲ pdb, d0, d0b, byp, cbias               ├──► sullcvco_detector ──det, ref──► sullcvco_test ──► ana
                 │ sullcvco_restart ◄── pd                     └──► sullcvco_buffer ◄── en, pd ──► clk
                 │ (three RC delays)                                  └──► sullcvco_divider ◄── en, pd ──► div16
                 │                                                           (4 x sullcvco_tspc) ──► sullcvco_test ──► tclk
                 └──────────────────────────────────────────────────────────────────────────────┘
```

## 2 Results

doc/datasheet.md gives every row of the specification and every own row with its limit, worst value, corner and source (model, schematic or extracted layout), the figures at each corner, the model's agreement with the transistors, the detector map, the phase-noise estimate, the band check and its flow, the main curves, the layout and the simulation time, all from the sign-off run that it names. The rows of the specification are summarised below from that run, the clean-clone CI run of commit 636e02e (3963 s on 8 cores, 10,555 CPU seconds; SIGNOFF OPEN for sullcvco, whose one failing item, the own row amplitude_steady, stands in `signoff/pending`, and SIGNOFF PASS for the configurations of the nine drawn cells and of the drawn IP). Transistor rows have every block but the coil extracted and the blocks joined by ideal wires, model rows compare the model with those transistors, and the band check's rows come from its RTL bench and its routed block.

| row | limit | worst | where | status |
|---|---|---|---|---|
| range_low | at most 2.28 GHz | 2.248 GHz | ff_cold | met |
| range_high | at least 2.52 GHz | 2.724 GHz | ss_hot | met |
| band_overlap | at least 0 MHz | 20.8 MHz | tt | met |
| startup | at least 0.6 V | 0.831 V | ss_hot | met |
| pushing | at most 40 MHz/V | 6.8 MHz/V | ff_cold | met |
| pushing_stretch | at most 15 MHz/V | 6.8 MHz/V | ff_cold | met (stretch) |
| supply_current | at most 6 mA | 3.60 mA | tt | met |
| centre_typical | 2.364 to 2.436 GHz | 2.4027 GHz | tt | met |
| function | 15.99 to 16.01 | 16.0002 | every corner, codes 8 and 0 | met |
| function_mismatch | 15.99 to 16.01 | 15.9999 | tt sample 4 | met |
| model_frequency | at most 1.5 % | 0.500 % | ss_cold | met on the blocks joined by ideal wires; fails on the drawn IP's extraction at code 0, ff_cold |
| detector | at most 15 % | 4.61 % | ss_cold | met |
| detector_mismatch | at most 15 % | 6.14 % | tt sample 6 | met |
| phase_noise | at most -110 dBc/Hz | -112.8 dBc/Hz | tt | met |
| phase_noise_stretch | at most -116 dBc/Hz | -112.8 dBc/Hz | tt | missed (stretch) |
| counter_bench | at most 0 failures | 0 | one run | met |
| flow_violations | at most 0 | 0 | one run | met |
| flow_setup_slow | at least 0 ns | 0.6043 ns | one run | met |
| flow_hold_slow | at least 0 ns | 0.1618 ns | one run | met |
| flow_setup_fast | at least 0 ns | 3.6395 ns | one run | met |
| flow_hold_fast | at least 0 ns | 0.0890 ns | one run | met |

Open items, unmet figures among them, are listed in `signoff/pending`, which CI prints.

## 3 Set-up

The project needs `signoff`, the project's sign-off command, which judges every bench against the specification's limits and runs the DRC, LVS and extraction of the drawn blocks. Only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice (45), Magic, netgen and KLayout with its Python module (`$PYTHON_EXE`, or `python3`), Icarus Verilog, Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, Python 3.11 and GNU make. The Python packages (numpy, scipy, scikit-rf, cocotb, pytest and matplotlib for the plots) are installed from PyPI into `build/venv` by the Makefile.

The main job builds the venv and the coil, draws and extracts every block and the macro, and runs the drawn IP from the macro's extraction, with the coil's network and the tank tracks added, once at typical (tt, 1.8 V, 27 C) at code 8, vtune 0.7 V, test mode on, with no mismatch sample. It prints f0, f0/16 at tclk, the amplitude, det, ref, ana and the supply current:

    make run

The tests run the unit tests (coil tool, frequency measurements, finger merge, model, detector map, phase-noise terms and band tables), then check three periphery rules of the kit, licon.15, psd.5a and nsd.5a, on every drawn block and the macro (`make kit_rules`), draw and extract the blocks and the macro (`make extract`, which draws them again whenever a module under `layout/` has changed), write the macro's LEF (`make lef`), then `signoff run` on every configuration in `signoff/`:

    make test

The band check's testbench runs alone with `make counter`, and its stock flow with `make flow_figures`. The targets below run outside CI, and their results are recorded in the datasheet.

| target | what it runs |
|---|---|
| `make model_records` | every code at three vtune values at each corner, and code 8 from -20 to 105 C, from the model |
| `make band_tables` | the model's band tables that the band-check testbench reads |
| `make detector_mismatch_record` | 100 mismatch draws of the tail and detector through the model |
| `make counter_cosim` | the band check in ngspice through d_cosim against the transistor VCO, two codes, shortened window |
| `make crossings` | the short benches at six crossings of the ranges |
| `make plots` | the datasheet's plots from a sign-off run (`SPEC_RUN` names its spec folder) |
| `make layout_plots` | the layout pictures of the core, the bank, the tail and the macro |
| `make lef` | the macro's LEF abstract, by Magic, into build/lef |

`bash .ci/run` installs what is missing, then runs `make run` and `make test` on a clean clone. It prints the machine's CPUs and the simulations it runs at once, the CPU seconds of both, every child process counted, and each bench's seconds, and fails above 12,000 CPU seconds, which keeps CI within 120 minutes on 2 cores. The sign-off runs at most three simulations at once and never more than the machine has cores (`JOBS`), and every deck asks ngspice for the KLU solver. The clean-clone run of commit 0797635 spent 8,349 CPU seconds; on a host about twice as slow the same decks spent 17,076 s here and 16,568 s in CI, above the budget. With the tolerances and time steps of datasheet section 8 (doc/failures.md section 11.16), the clean-clone run of commit 636e02e spent 10,555 CPU seconds in 3963 s on that host.

## 4 Ports

The pins of `sullcvco` and `sullcvco_bandcheck` are listed in section 2 of the datasheet. While a band check runs, the PLL must hold vtune at a fixed voltage and the band check owns the code. The band check takes the PLL's code on code_in and passes it to code_out whenever busy is low.

## 5 Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a block; `sullcvco_coil.spice` is generated by `python3 -m coil` |
| rtl/ | the band check, `sullcvco_bandcheck.sv` |
| benches/ | ngspice decks, one a bench, `harness.inc` with the pin drivers and loads, `crossings.toml` and `records.toml` with the corners and benches of `make crossings` and `make model_records`, and `counter/` with the band check's cocotb testbench and d_cosim deck |
| model/ | the behavioural model (numpy, scipy) and its command benches `model`, `detector` and `phase_noise` |
| flow/ | the band check's stock OpenROAD flow script, settings and constraints |
| mk/ | make fragments for the model records, the detector record and the band check |
| layout/ | `draw.py`, which writes the GDS of every drawn block with klayout.db, `primitives.py` with the shared drawing primitives, one module a block (`core.py`, `bank.py`, `tail.py`, `restart.py`, `detector.py`, `buffer.py`, `divider.py`, `test.py`) and `macro.py` for the drawn IP, `lef.tcl` for its LEF, `fingers.py`, which merges the extracted fingers, and `plot.py` for the layout pictures |
| measure/ | frequency from zero crossings and the supply-step figures (numpy), run after the supply_step deck, and the command benches `startup_margin` and `amplitude_steady` |
| coil/ | the coil tool (numpy, scikit-rf) |
| tests/ | unit tests; `cases/` holds their inputs and the band tables, `faults/` the planted faults |
| signoff/ | sign-off configurations (the VCO, each drawn block and the drawn IP), the locked limits and the pending list |
| doc/ | datasheet, band check, design review record, design failures, the model's records (`records/`) and the plots with their script |
