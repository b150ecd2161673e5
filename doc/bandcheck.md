# sullcvco_bandcheck band-check counter

sullcvco_bandcheck steps the VCO's bank through codes 0 to 15 in production test, counts div16 against a 50 MHz reference at each code, and flags a band that is missing or out of order. It is synthesisable SystemVerilog (`rtl/sullcvco_bandcheck.sv`) for sky130hd. A free-running Gray counter on div16 is sampled in the ref_clk domain, so no handshake passes through div16 and a VCO that does not run reads as a count of 0.

## 1 Ports

The ports are listed below. Every input other than rst_n and div16 is synchronous to ref_clk.

| port | direction | width | description |
|---|---|---|---|
| ref_clk | in | 1 | reference clock, 50 MHz |
| rst_n | in | 1 | reset, asynchronous, active low |
| start | in | 1 | a rising edge starts a sweep while busy is low |
| div16 | in | 1 | f0/16 from the VCO |
| code_in | in | 4 | the PLL's bank code |
| max_step | in | 16 | largest first fall of the count, in counts |
| min_count | in | 16 | least count at code 0 |
| ratio | in | 8 | largest fall as a multiple of the previous fall, in eighths (10 is 1.25) |
| code_out | out | 4 | bank code to the VCO |
| busy | out | 1 | a sweep is running and owns code_out |
| done | out | 1 | high from the end of a sweep until the next start or reset |
| fail_missing | out | 1 | a fall, or the count at code 0, is out of bounds |
| fail_order | out | 1 | a count did not fall against the previous code's |
| fail_code | out | 4 | first failing code, 0 when no flag is set |

The parameters are given below. The product uses the defaults, and a testbench may shorten the window.

| parameter | default | description |
|---|---|---|
| WINDOW | 4096 | counting window, ref_clk cycles |
| SETTLE | 8 | wait after each new code, ref_clk cycles |

## 2 Operation

While busy is low, code_out follows code_in combinationally and the PLL owns the bank. A rising edge of start sampled while busy is low starts a sweep. busy rises at that edge, done and the flags clear, and code_out carries the sweep's code. The PLL must hold vtune at a fixed voltage while busy is high. For each code from 0 to 15 the counter applies the code, waits SETTLE cycles, counts div16 over WINDOW cycles and judges the count in one more cycle. busy falls after code 15 is judged, and done then stays high, with the flags and fail_code, until the next start or reset. A start while busy is ignored, and a start held high from a sweep into the next idle period starts nothing, because only a rising edge counts.

The table below gives the timing of a sweep at 50 MHz.

| step | ref_clk cycles | time |
|---|---|---|
| wait after a new code | 8 | 160 ns |
| counting window | 4096 | 81.92 us |
| judgement | 1 | 20 ns |
| one code | 4105 | 82.1 us |
| whole sweep, busy high | 65,680 | 1.3136 ms |

The div16 count is held as two bytes with a registered carry and registered again as a 16-bit Gray word, so the bus into ref_clk changes one bit at a time. It passes two ref_clk flops, is converted to binary and registered. The sample at the last cycle of the wait opens the window, the sample WINDOW cycles later closes it, and the count is their difference modulo 2^16. Both samples pass the same synchroniser, so the count is the number of div16 rising edges in WINDOW cycles of ref_clk, within one:

    count = f0 / 16 x WINDOW x 20 ns        (12,288 at 2.4 GHz)

rst_n resets both clock domains at once, and each domain leaves reset through its own two-flop synchroniser. The ref_clk domain leaves reset at the second ref_clk edge after rst_n rises, and start must then be seen low before its rising edge begins a sweep, so a start held high through reset starts nothing. Without div16 edges, the div16 domain stays in reset or holds its last count, and every window reads 0.

## 3 Flags

Each code is judged as given below. The fall is the previous code's count less this code's count.

| code | condition | flag |
|---|---|---|
| 0 | count < min_count | fail_missing |
| 1 to 15 | count >= previous count | fail_order |
| 1, and any code after one whose count did not fall | fall > max_step | fail_missing |
| every other code | 8 x fall > ratio x previous fall | fail_missing |

The flags are sticky for the sweep, and fail_code keeps the first code that set either flag. The sweep always runs to code 15. The table below gives the outputs that the common faults produce.

| fault | fail_missing | fail_order | fail_code |
|---|---|---|---|
| a missing unit, step into code k doubled | 1 | 0 | k |
| codes k and k + 1 exchanged (k of 1 or more) | 1 | 1 | k |
| div16 still from the start | 1 | 1 | 0 |
| div16 stops halfway through the window of code k | 1 | 1 | k |

An exchanged pair sets fail_missing first, because code k then falls by two steps, and fail_order at code k + 1.

## 4 Thresholds

The fall of the count from one code to the next scales roughly with f0 cubed, so it shrinks by about 40 % from code 1 to code 15 and moves with the corner. Only the first fall is held to a fixed bound, and every later one to a multiple of the fall before it. The thresholds are chosen from the band plan at the held vtune over the corners:

- min_count is the lowest code-0 frequency that the bank may give, as a count. The range_high limit of 2.52 GHz gives 12,902, so 12,900 is used.
- max_step lies between the largest healthy first fall and twice the smallest, so that a doubled first step is caught at every corner.
- ratio lies above the largest ratio of neighbouring healthy falls, with two counts of quantisation on the smallest fall added, and well below the ratio of 2 that a doubled step gives. The default is 10 (1.25).

The model's band tables at vtune 0.7 V give the counts below.

| corner | count at code 0 | first fall | smallest fall | largest ratio of neighbouring falls |
|---|---|---|---|---|
| tt | 13,846 | 227 | 132 | 0.971 |
| ss_cold | 13,862 | 266 | 143 | 0.967 |
| ff_cold | 13,953 | 197 | 121 | 0.974 |

max_step is therefore set between 266 and 394, at 320.

## 5 Implementation

`make flow_figures` runs the stock OpenROAD flow (`flow/run.sh` with `flow/config.mk` and `flow/constraint.sdc`) in build/flow on 2 cores, and reads the routed result with one Liberty corner loaded at a time (`flow/figures.tcl`). The SystemVerilog is read by yosys's read_slang. The constraints are the following:

- ref_clk at 20 ns and div16 at 5.0 ns, against 5.75 ns at the VCO's top of 2.78 GHz.
- The two clocks in asynchronous groups with -allow_paths, so that the Gray bus stays timed.
- Each Gray bit held to `set_max_delay 4.0 -ignore_clock_latency` (OpenSTA's form of -datapath_only) into its first ref_clk flop, with a minimum of 0, so the bus skew stays below one div16 period.
- rst_n as a false path, because it only enters the reset synchronisers.
- Inputs and outputs at 4 ns against ref_clk, and a derate of 1.05 late and 0.95 early.
- Corners slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), the kit's nearest views to the supply and temperature ranges.

The table below gives the routed result of the flow in the sign-off run that the datasheet (doc/datasheet.md) names.

| figure | value |
|---|---|
| standard cells | 1,750 |
| cell area | 14,379 um2 |
| die area | 36,531 um2 |
| detailed-route violations | 0 |
| setup slack, slow | 0.6043 ns |
| hold slack, slow | 0.1618 ns |
| setup slack, fast | 3.6395 ns |
| hold slack, fast | 0.0890 ns |
| flow time on 2 cores | 210 s |

## 6 Verification

`make counter` runs the cocotb testbench (`benches/counter/`) in Icarus and prints the number of failing tests with their names. Every case uses the product's 4096-cycle window, and each band table drives div16 as a clock of period 16/f for the code on code_out. Each sweep checks the order of the codes on code_out, the 4105 cycles of each code and the 65,680 cycles of busy, and then busy, done, both flags and fail_code exactly, held for 32 cycles. The good_bank, gap and reversed_pair sweeps also check every count against f0/16 x WINDOW x 20 ns within one. The cases are listed below, with max_step 320, min_count 12,900 and ratio 10.

| test | band table | expected flags and fail_code |
|---|---|---|
| good_bank | tt, ss_cold, ff_cold | none |
| gap | each corner, step into code 1 or code 14 doubled | fail_missing, code 1 or 14 |
| reversed_pair | tt, codes 7 and 8 exchanged | both, code 7 |
| dead_vco | div16 held low | both, code 0 |
| div16_stops | tt, div16 stopped halfway through code 5's window | both, code 5 |
| start_while_busy | tt, start pulsed at code 3 and held high from code 14 to after the sweep | none, and one sweep only |
| code_handover | tt, code_in moved while busy is low and while it is high | none, code_out follows code_in only while busy is low |
| reset | tt | no unknown output in reset, leaving it or through a sweep, and reset clears a running sweep at once |

All 15 tests pass in the sign-off run that the datasheet (doc/datasheet.md) names, in 31 s. On a copy with the planted fault `tests/faults/counter_order.patch` applied, which inverts the order comparison, `make counter` printed 14 failures, every case with a div16 that runs.

`make counter_cosim` runs the counter through ngspice's d_cosim (Icarus) against the whole IP on the sign-off netlist, outside CI. The window is shortened to 32 cycles, because the product's window would need 82 us of 2.4 GHz transient for each code, and two codes then fit in 1.76 us. f0 is counted from the tank over each window, and the expected count is f0/16 x 640 ns. It ran once at tt on the extracted core, bank and tail, before commit b4edb15 on the band check, deck and cells that the commit holds, and took 1724 CPU seconds. The table below gives its result.

| code | f0 | expected count | count |
|---|---|---|---|
| 0 | 2.7117 GHz | 108.47 | 108 |
| 1 | 2.6667 GHz | 106.67 | 107 |

The run took 1724 CPU seconds on one thread.
