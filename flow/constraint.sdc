# ----------------------------------------------------------------------------
# constraint.sdc  -  clocks, crossings and ports of the band-check counter
# ----------------------------------------------------------------------------
current_design sullcvco_bandcheck

set ref_period   20.0
set div16_period  5.0
set io_delay      4.0
set gray_delay    4.0

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
create_clock -name ref_clk -period $ref_period   [get_ports ref_clk]
create_clock -name div16   -period $div16_period [get_ports div16]
set_clock_groups -asynchronous -allow_paths \
    -group [get_clocks ref_clk] -group [get_clocks div16]

set_timing_derate -late  1.05
set_timing_derate -early 0.95

# ----------------------------------------------------------------------------
# Gray bus into ref_clk
# ----------------------------------------------------------------------------
# Each bit's path is held below one div16 period, so the bus skew stays
# under the time between Gray steps and a sample is one count or the next.
# -allow_paths above keeps these paths timed; this bound replaces their
# setup check, and the zero minimum their hold check.
set gray_to [get_pins -hierarchical gray_meta*/D]
set_max_delay $gray_delay -ignore_clock_latency -from [get_clocks div16] -to $gray_to
set_min_delay 0.0         -ignore_clock_latency -from [get_clocks div16] -to $gray_to

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# rst_n only enters the two reset synchronisers
set_false_path -from [get_ports rst_n]

set data_inputs [get_ports {start code_in* max_step* min_count* ratio*}]
set_input_delay  $io_delay -clock ref_clk $data_inputs
set_output_delay $io_delay -clock ref_clk [all_outputs]
