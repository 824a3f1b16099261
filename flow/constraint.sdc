# ----------------------------------------------------------------------------
# constraint.sdc  timing constraints of kaptrim_trim
# ----------------------------------------------------------------------------

current_design kaptrim_trim

set period_ns  10000.0
set decide_ns  10.0
set strobe_ns  20.0
set settle_ns  10.0
set load_pf    0.02

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name trim_clk -period $period_ns [get_ports TRIM_CLK]
set_clock_uncertainty -setup 0.2  [get_clocks trim_clk]
set_clock_uncertainty -hold  0.05 [get_clocks trim_clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load $load_pf [all_outputs]

# The comparator strobes 20 ns ahead of each rising TRIM_CLK edge and DECIDE
# moves at most 10 ns after the strobe, so it is stable from 10 ns before the
# edge until 20 ns before the next one.
set_input_delay -clock trim_clk -max [expr {$period_ns - $decide_ns}] [get_ports DECIDE]
set_input_delay -clock trim_clk -min [expr {$period_ns - $strobe_ns}] [get_ports DECIDE]

# Outputs change on both edges and must settle within 10 ns, well ahead of
# the drive edge 20 ns later.
set outputs [all_outputs]
set_output_delay -clock trim_clk -max [expr {$period_ns / 2 - $settle_ns}] $outputs
set_output_delay -clock trim_clk -min 0.0 $outputs
set_output_delay -clock trim_clk -clock_fall -max [expr {$period_ns / 2 - $settle_ns}] $outputs -add_delay
set_output_delay -clock trim_clk -clock_fall -min 0.0 $outputs -add_delay

# RST_N is asynchronous and only clears the release register, which resamples
# it on the falling edge. Its path keeps a bound and has no hold check.
set_input_delay -clock trim_clk 0.0 [get_ports RST_N]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]
