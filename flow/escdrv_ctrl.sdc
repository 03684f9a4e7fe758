# ---------------------------------------------------------------------------
# escdrv_ctrl.sdc : timing constraints of the regulation logic
# ---------------------------------------------------------------------------
# Times in ns and loads in pF, as in the sky130_fd_sc_hd Liberty.

current_design escdrv_ctrl

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------
set period 1000.0

create_clock -name clk -period $period [get_ports clk]

# ---------------------------------------------------------------------------
# Derate
# ---------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
set async_inputs [get_ports {cmp_hi cmp_lo en}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# A zero input delay only ties each port to clk. Every path from these ports
# is bounded or cut below.
set_input_delay 0.0 -clock clk [all_inputs -no_clocks]

# CMP_HI, CMP_LO and EN come from the analog side at any time and each enters
# a two-flop synchroniser, so only the wire to the first stage is bounded.
set_max_delay 20.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# RST_N is released from the analog side without a clock. Until EN has crossed
# its synchroniser every register only reloads from START or samples an input
# that is synchronised anyway, so a register that misses the release catches
# up on the next edge.
set_false_path -from [get_ports rst_n]

# START is a static pin, set before EN is asserted and held through the run.
set_false_path -from [get_ports {start[*]}]

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------
# CODE, D, E and F drive the gates of the DAC switches and driver inputs,
# about 10 fF. These have no clock, so half a period is left for them to
# settle and the output paths stay timed.
set_load 0.010 [all_outputs]
set_output_delay -max [expr {$period / 2}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
