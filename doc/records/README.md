# Model records

## 1 Model

The behavioural model (`model/tank.py`) finds the oscillation frequency as the root of Im Yd_coil(f) + 2 pi f C_tank = 0. Yd_coil is the coil cell's differential admittance from the coil tool at the corner's temperature, and C_tank is everything else across the tank, taken from block simulations made in the same run on the sign-off netlist:

| part | block simulation | treatment |
|---|---|---|
| bank | `.ac` of the bank per code and vtune, vbh from the tail block, code lines at the supply | small-signal, varactor gates at rest |
| varactor | `.ac` of the bank with both varactor gates forced over -1.2 to 1.2 V through chokes | large-signal, averaged over the gate swing that the coupling MIM passes, gate mean held at 0 V |
| core pairs | DC currents over both tank nodes, then `.op` and `.ac` at 24 points of the swing at the running bias | large-signal, averaged over the swing |
| detector and buffer inputs | `.ac` at their bias | small-signal |
| harmonics | odd harmonics of the core's DC current along the swing, into the coil and C_tank at 3 to 9 times f | Groszkowski's balance, as an equivalent capacitance |

A nonlinear capacitance is averaged as the fundamental of its charge over the amplitude, which weights its incremental capacitance by sin^2 over the cycle. The running bias (tank common mode and tail voltage) is the one at which both pairs' mean currents over the swing equal the tail block's current at that tail voltage.

The amplitude is the one at which the core's quasi-static fundamental current, taken from its DC tables at the tail block's current, holds the tank's loss, with Rp from the real parts of the coil, bank and load admittances. That balance carries both the tail current and the headroom. The fully switched bound (4/pi) I_tail Rp is printed beside it. Nothing in the model is fitted to a whole-IP transient.

## 2 Agreement with the transistors

The `model` bench compares the model with whole-IP transients at codes 0, 8 and 15, vtune 0.7 V, at every corner in CI, and section 4.7 of the datasheet (doc/datasheet.md) gives its figures from the sign-off run that the datasheet names. The model's records of this folder are summarised there too.

## 3 Files

The records are written by `make model_records`, and the band tables of the band-check testbench by `make band_tables`. Each file begins with comment lines that name its target, run folder and commit. They are listed below.

| file | content |
|---|---|
| `bands_tt.csv`, `bands_ss_cold.csv`, `bands_ss_hot.csv`, `bands_ff_cold.csv` | every code at vtune 0.2, 0.7 and 1.2 V at the corner |
| `temperature_tt.csv` | code 8, vtune 0.7 V, typical process and 1.8 V, from -20 to 105 C in 25 C steps, the blocks simulated at each temperature |
| `tests/cases/bands_tt.csv`, `bands_ss_cold.csv`, `bands_ff_cold.csv` | band tables, code and f_ghz at vtune 0.7 V |

The columns of the records are given below.

| column | unit | meaning |
|---|---|---|
| f_ghz | GHz | model frequency |
| amplitude_v | V | differential peak amplitude |
| c_tank_ff | fF | sum of the five parts that follow |
| c_bank_ff | fF | bank, small-signal |
| c_varactor_ff | fF | varactor, large-signal less small-signal |
| c_core_ff | fF | core pairs, large-signal |
| c_loads_ff | fF | detector and buffer inputs |
| c_harmonic_ff | fF | harmonic balance |
| rp_ohm | Ohm | parallel resistance of coil, bank and loads |
