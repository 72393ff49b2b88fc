# ----------------------------------------------------------------------------
# constraint.sdc    timing constraints of davgate_ctrl
# ----------------------------------------------------------------------------

current_design davgate_ctrl

# Clock
set period 20.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drivers and loads
set data_inputs  [get_ports {EN TEST DEC OVP SAR_GO TRIM[*]}]
set outputs      [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.02 $outputs

# Port budgets count from the mean clock arrival at the registers once the
# tree is built, and from the clock port before that.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Inputs
# Every register takes the falling edge. DEC and OVP leave the comparator
# within 3 ns of the rising edge, and can change right at that edge.
set_input_delay {*}$outside -max 3.0 [get_ports {DEC OVP}]
set_input_delay {*}$outside -min 0.0 [get_ports {DEC OVP}]

# EN and TEST are assumed to come from logic clocked on the rising edge, as
# the comparator is, so they get the same window. EN is the asynchronous
# reset, and its release is held to the recovery and removal checks.
set_input_delay {*}$outside -max 3.0 [get_ports {EN TEST}]
set_input_delay {*}$outside -min 0.0 [get_ports {EN TEST}]

# SAR_GO is a tester pin with no phase to CLK, and goes straight into a
# two-flop synchroniser. The clock on its input delay only keeps the first
# stage constrained. Its wire is bounded to half a period and it keeps no
# hold check.
set_input_delay {*}$outside 0.0 [get_ports SAR_GO]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports SAR_GO]
set_false_path -hold -from [get_ports SAR_GO]

# TRIM holds the fused code, which does not change after power-up, and
# reaches only the TRIM_CODE mux.
set_input_delay {*}$outside 0.0 [get_ports {TRIM[*]}]
set_false_path -from [get_ports {TRIM[*]}]

# Outputs
# The pump drivers sample PUMP_EN and BLEED_EN on the rising edge that
# follows their falling-edge launch. 1 ns covers the wire to the drivers and
# the setup of their flip-flops, whose hold is about zero.
set pump_outputs [get_ports {PUMP_EN[*] BLEED_EN}]
set_output_delay {*}$outside -max 1.0 $pump_outputs
set_output_delay {*}$outside -min 0.0 $pump_outputs

# SEARCH, SAR_DONE and SAR_CODE are given the pump outputs' half period,
# which is tighter than their readers need.
set status_outputs [get_ports {SEARCH SAR_DONE SAR_CODE[*]}]
set_output_delay {*}$outside -max 1.0 $status_outputs
set_output_delay {*}$outside -min 0.0 $status_outputs

# The trim DAC has a full cycle or more to settle, so TRIM_CODE is timed to
# the next falling edge, with 2 ns of margin for the wire and the decoder.
set_output_delay {*}$outside -clock_fall -max 2.0 [get_ports {TRIM_CODE[*]}]
set_output_delay {*}$outside -clock_fall -min 0.0 [get_ports {TRIM_CODE[*]}]
