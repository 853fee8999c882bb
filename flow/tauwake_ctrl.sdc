# tauwake_ctrl constraints

# clocks
create_clock -name ref_clk -period 3.2 [get_ports ref_clk]

# The divided clock is defined on the buffer after the divider's register, because the tree
# builder fails on a generated clock at a register's output.
create_generated_clock -name ctrl_clk -source [get_ports ref_clk] -divide_by 4 [get_pins divider.root/X]

# The register port's host runs from the ctrl_clk pin, so its data counts from there.
create_generated_clock -name ctrl_clk_out -source [get_ports ref_clk] -master_clock ref_clk -divide_by 4 [get_ports ctrl_clk]

# The band plan tops out at 10.95 GHz at typical (342 MHz at fb) during the search. The feedback
# clock is set at 400 MHz to leave room for the fast corner.
create_clock -name fb -period 2.5 [get_ports fb]

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# propagate once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# register port
# The host is clocked from the ctrl_clk pin. Each way, its clock-to-output or setup and the wire
# take 30% of the period, and the minimum input delay is its shortest clock-to-output.
set host_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set host_outputs [get_ports {reg_rdata[*] lock cal_fail at_end}]
set_input_delay -clock ctrl_clk_out -max 3.84 $host_inputs
set_input_delay -clock ctrl_clk_out -min 0.2 $host_inputs
set_output_delay -clock ctrl_clk_out -max 3.84 $host_outputs
set_output_delay -clock ctrl_clk_out -min 0.0 $host_outputs

# analog controls
# The enables, band code, preset and wake levels are levels that the analog blocks take as they
# come, so half a control cycle is left for the wire and for the band switches to settle.
set levels [get_ports {band[*] en_bias en_vco en_div en_cp en_out preset lvl0 lvl1}]
set_output_delay -clock ctrl_clk -max 6.4 $levels
set_output_delay -clock ctrl_clk -min 0.0 $levels

# run must have settled in the dividers 1.0 ns ahead of the next reference edge, where the loop
# compares first. The detector's reset moves midway and must have settled 0.5 ns ahead of the
# next edge, for the recovery of the detector's flops.
set_output_delay -clock ref_clk -max 1.0 [get_ports run]
set_output_delay -clock ref_clk -max 0.5 [get_ports pfd_rst]
set_output_delay -clock ref_clk -min 0.0 [get_ports {run pfd_rst}]

# asynchronous inputs
# The comparators and the reset are asynchronous and go to synchronisers or asynchronous resets.
# They keep a bound of one reference period from the pin and no hold check, because a hold
# repair there would only add delay. The reference is their start, since its edge at the pin
# carries no latency.
set async_inputs [get_ports {vt_lo vt_hi zone_lo zone_hi rst_n}]
set_input_delay -clock ref_clk 0.0 $async_inputs
set_max_delay -ignore_clock_latency 3.2 -from $async_inputs
set_false_path -hold -from $async_inputs

# feedback crossing
# The Gray code must reach the sampling flops within one feedback period, so that at most one
# bit is in flight. The two flops resolve the rest.
set_max_delay -ignore_clock_latency 2.5 -from [get_clocks fb] -to [get_clocks ctrl_clk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ctrl_clk]
