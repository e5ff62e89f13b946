# VEERA loop logic constraints

current_design veera_logic

# clocks
# The shortest fb period in lock is floor(N)/N of the reference period, at least 8 ns
create_clock -name clk_ref -period 10.0 [get_ports clk_ref]
create_clock -name clk_fb  -period 7.5  [get_ports clk_fb]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# register port from the host, on clk_ref
set host_inputs [get_ports {addr[*] wdata[*] we}]
set_input_delay -clock clk_ref -max 3.0 $host_inputs
set_input_delay -clock clk_ref -min 0.2 $host_inputs

# Window comes from the sampler's flip-flops, which fire up to 0.4 ns after
# refd, so it settles after the longest DTC delay (4.2 ns at slow).
set_input_delay -clock clk_ref -max 6.0 [get_ports window]
set_input_delay -clock clk_ref -min 0.5 [get_ports window]

# sign resolves 1.3 ns after the detector's edges at slow
set_input_delay -clock clk_fb -max 2.0 [get_ports sign]
set_input_delay -clock clk_fb -min 0.4 [get_ports sign]

# The reset is asserted at any time and released through two flip-flops in
# each domain, so only a bound on its spread is kept.
set_max_delay 5.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The DTC takes a code for the next reference edge until 5.55 ns after a
# code-127 fb edge, the latest fb edge in lock, at slow on the extracted
# converter (make code-budget); against the 7.5 ns clk_fb that leaves 1.95 ns.
set_output_delay -clock clk_fb -max 1.95 [get_ports {code[*]}]
set_output_delay -clock clk_fb -min 0.0 [get_ports {code[*]}]

# The divider takes its modulus 3.5 VCO periods into the fb period (4.4 ns at 800 MHz)
set_output_delay -clock clk_fb -max 3.5 [get_ports {mod[*] band[*] trim[*]}]
set_output_delay -clock clk_fb -min 0.0 [get_ports {mod[*] band[*] trim[*]}]

# controls and status on clk_ref
set ref_outputs [get_ports {rdata[*] en guard_en hold vmid_en mmd_rst lock freq_lock cal_done cal_fail in_standby busy}]
set_output_delay -clock clk_ref -max 3.0 $ref_outputs
set_output_delay -clock clk_ref -min 0.0 $ref_outputs

# Crossings between clk_ref and clk_fb pass through two-flop synchronisers,
# Gray counts or values held over a toggle handshake. Bound each to one
# clk_fb period without clock latency, and drop its hold check.
set_max_delay 7.5 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks clk_fb]
set_max_delay 7.5 -ignore_clock_latency -from [get_clocks clk_fb] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_fb]
set_false_path -hold -from [get_clocks clk_fb] -to [get_clocks clk_ref]

# A point switch changes its next_* values with the request toggle, and the
# fb core loads them no earlier than the third fb edge after it, behind a
# two-flop synchroniser. The gain snapshot is likewise read at the third
# reference edge after the acknowledge toggle. Both get two clk_fb periods.
set_max_delay 15.0 -ignore_clock_latency -from [get_cells {point_switch.next_* point_switch.request_load*}] -to [get_clocks clk_fb]
set_max_delay 15.0 -ignore_clock_latency -from [get_cells {fb_core.gain_snapshot*}] -to [get_clocks clk_ref]
