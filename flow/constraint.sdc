# ============================================================================
# constraint.sdc -- timing of amidra_seq on the SAR's 50 MHz clock
# ============================================================================

# The SAR drives RST_N, CHOP and SAMPLE from its own flip-flops on CLK, and
# CHA, CHB and PHASE go to the chopper drivers at the core's edge. Port
# delays count from the registers' mean clock arrival once the tree is built
# (the sign-off tool's at_mean_arrival), and from the clock before it.
source /opt/signoff/sdc.tcl

current_design amidra_seq

create_clock -name clk -period 20.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [get_ports {RST_N CHOP SAMPLE}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports CLK]
set_load 0.02 [all_outputs]                    ;# 20 fF, the chopper drivers

set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 10.0 $inputs
set_input_delay {*}$outside -min 0.5 $inputs
set_output_delay {*}$outside -max 10.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
