# =============================================================================
# gorelock_ctrl.sdc    timing constraints of the control logic (ps, fF)
# =============================================================================
current_design gorelock_ctrl

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------
set ref_period      4000
set fb_period       1350

create_clock -name ref -period $ref_period [get_ports ref_clk]

# The fastest feedback: the ring at its fastest band during band search at
# ratio 10.
create_clock -name fb  -period $fb_period  [get_ports fb]

# Before the tree is built the uncertainty carries an estimate of its skew.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_clock_uncertainty -setup 20 [all_clocks]
} else {
    set_clock_uncertainty -setup 50 [all_clocks]
}
set_clock_uncertainty -hold 10 [all_clocks]

# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------
# The feedback count crosses to ref in Gray code, so its bits must reach the
# first synchroniser stage within one feedback period of each other.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref]

# reset_n clears the feedback counter, and the divider reset holds fb still
# whenever reset_n changes.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks ref] -to [get_clocks fb]
set_false_path -hold -from [get_clocks ref] -to [get_clocks fb]

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
set bus_inputs     [get_ports {address[*] write_data[*] write}]
set bus_outputs    [get_ports {read_data[*]}]
set analog_outputs [get_ports {band[*] dac[*] trim[*] ratio[*] cp_en stby div_rst out_en}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2 [all_outputs]

# Register bus, launched and captured on ref
set_input_delay  -clock ref -max 1200 $bus_inputs
set_input_delay  -clock ref -min   50 $bus_inputs
set_output_delay -clock ref -max 1200 $bus_outputs
set_output_delay -clock ref -min    0 $bus_outputs

# Analog core
set_output_delay -clock ref -max  100 $analog_outputs
set_output_delay -clock ref -min    0 $analog_outputs

# The sampler's decision follows the ref edge by its clock-to-output.
set_input_delay  -clock ref -max  100 [get_ports early]
set_input_delay  -clock ref -min   20 [get_ports early]

# The reset is released asynchronously into the two-stage synchroniser,
# which takes the removal hazard, so only recovery is timed.
set_input_delay  -clock ref 0 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# -----------------------------------------------------------------------------
# Derate
# -----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
