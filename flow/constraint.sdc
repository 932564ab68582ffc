current_design readout_ctrl

# clocks
set period 25.0
create_clock -name clk -period $period [get_ports clk]

# trig clocks the catch latch and both pile-up flops, so it is a clock of its
# own. Its only path inside its domain runs from fell to second over the low
# time of trig, which the 10 ns period sets to 5 ns, the shortest gap between
# two pulses that the pile-up flops are held to.
create_clock -name trig -period 10.0 -waveform {0 5} [get_ports trig]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay [expr $period * 0.2] -clock clk [get_ports rst_n]
set clocked_outputs [get_ports {pd_hold valid pileup busy csa_rst fb_fast}]
set_output_delay [expr $period * 0.2] -clock clk $clocked_outputs
set_output_delay 0.0 -min -clock clk $clocked_outputs

# peak-detector release
# The raw trig and the catch latch release pd_rst ahead of any clk edge. Its
# output delay is zero so that the two bounds below are its whole budget:
# 20 ns from clk as for the other outputs, and 3 ns from a rising trig. The
# 3 ns covers the raw input, which releases pd_rst well before the 50 ns peak,
# and the catch latch, which must hold pd_rst low before a short pulse ends.
set_output_delay 0.0 -clock clk [get_ports pd_rst]
set_max_delay [expr $period * 0.8] -from [get_clocks clk] -to [get_ports pd_rst]
set_max_delay 3.0 -rise_from [get_clocks trig] -to [get_ports pd_rst]

# asynchronous reset
# rst_n is released at any point of the clk cycle. On the first edge after the
# release only startup[0] and the synchronizers' first flops can change, so a
# late release shifts the start-up phases by one cycle. Recovery stays a bound
# and removal is not checked.
set_false_path -hold -from [get_ports rst_n]

# rst_n also clears the trig flops, whose clears are asynchronous to trig, so
# those paths keep the same 20 ns from the clk edge as the recovery to clk.
set_max_delay [expr $period * 0.8] -from [get_ports rst_n] -to [get_clocks trig]

# clock crossings
# clk and trig are asynchronous. Every crossing ends on trig_sync[0] or
# pile_sync[0], or on a trig flop that reaches the clk logic only through
# them, so each keeps a 5 ns bound on its data path and no hold check.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks trig]
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks trig] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks trig]
set_false_path -hold -from [get_clocks trig] -to [get_clocks clk]
