# CLOCKS
# Both clocks come from the analog top at 100 MHz. Before the tree is built they are ideal.
set period 10.0

create_clock -name ref_clk -period $period [get_ports ref_clk]
create_clock -name fb_clk -period $period [get_ports fb_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ON-CHIP VARIATION
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# DRIVERS AND LOADS
# Every output drives a control input of the analog top or the register host across it, about 20 fF of
# wire and gate.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# REGISTER BUS
# The host's flops sit on the reference at the top level. Their clock-to-output and the wire across the
# analog top take up to 3 ns, and at least 0.3 ns.
set bus_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_wr}]
set_input_delay -clock ref_clk -max 3.0 $bus_inputs
set_input_delay -clock ref_clk -min 0.3 $bus_inputs

# OUTPUTS
# The codes, enables and read data are registered on the reference. The analog top and the host take them
# within 3 ns of wire and settling before the next reference edge, and need no hold time.
set_output_delay -clock ref_clk -max 3.0 [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]

# ASYNCHRONOUS INPUTS
# amp_ok, near and rst_n keep no timing to either clock. amp_ok and near pass two-flop synchronisers, and rst_n
# is released through a reset synchroniser in each domain. A zero delay on the reference holds each wire to one
# period, or to the 4 ns of the crossings below where it enters the fb_clk domain, and they get no hold check.
set async_inputs [get_ports {amp_ok near rst_n}]
set_input_delay -clock ref_clk 0.0 $async_inputs
set_false_path -hold -from $async_inputs

# CLOCK CROSSINGS
# The clocks have the same frequency and no fixed phase out of lock, so hold is not checked between them.
# In lock the falling fb_clk edge sits half a period from every reference edge, and the loss detector
# reads the reference toggle there without a synchroniser. Paths into the fb_clk domain are therefore
# held to 4 ns, which leaves 1 ns for the two trees and sources. Data into the reference domain is a
# synchronised flag or the count snapshot, which the handshake holds still for two reference cycles, so
# one period bounds it.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb_clk]
set_max_delay $period -ignore_clock_latency -from [get_clocks fb_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb_clk]
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]
