# =============================================================================
# constraint.sdc           Timing constraints of alrix_ctrl
# =============================================================================

source /opt/signoff/sdc.tcl

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------

# The taps are the oscillator divided by 4 and 8. They are timed at the top of
# the band coverage, where the band search can take them (3.83 GHz at ff in
# the vco bench of the CI run of 7dd40b8).
set clk_period    10.0
set tap800_period 1.04
set tap400_period [expr {2 * $tap800_period}]

create_clock -name clk    -period $clk_period    [get_ports clk]
create_clock -name tap800 -period $tap800_period [get_ports tap800]
create_clock -name tap400 -period $tap400_period [get_ports tap400]

set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_uncertainty -setup 0.05 [get_clocks {tap800 tap400}]
set_clock_uncertainty -hold  0.05 [get_clocks {tap800 tap400}]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# -----------------------------------------------------------------------------
# Derates
# -----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set data_inputs [get_ports {rst_n late cmp reg_addr[*] reg_wdata[*] reg_we}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_load 0.010 [all_outputs]

# The register interface is launched by registers on this clock, and late by
# the lock window's register on the reference edge, so 30 % of the period is
# left to the wires and logic outside. cmp comes from a comparator through a
# synchroniser and takes the same budget. Outputs leave 30 % to the far side.
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 3.0 $data_inputs
set_input_delay  {*}$outside -min 0.1 $data_inputs
set_output_delay {*}$outside -max 3.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

# The Gray counts, the tap copies and the handshake cross between the
# reference and the taps through two-flop synchronisers. Each crossing is
# held within one tap400 period, so a Gray word is never sampled more than
# one step apart.
set taps [get_clocks {tap800 tap400}]

set_max_delay $tap400_period -ignore_clock_latency -from [get_clocks clk] -to $taps
set_max_delay $tap400_period -ignore_clock_latency -from $taps -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to $taps
set_false_path -hold -from $taps -to [get_clocks clk]

# rst_n clears the tap domain's reset synchroniser, which releases two tap400
# edges later, so a reference period bounds it.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n] -to $taps

# The tap copies run without enable and follow tap400 from their first edge,
# long before a count can start, so their release from reset is not timed.
set_false_path -from [get_cells *tap_reset*] -to [get_pins {*quarter_late*/RESET_B *quarter_later*/RESET_B}]

# tap400 is sampled as data on the fall of tap800. The two copies form a Gray
# count of quarters, so a sample taken while tap400 moves is one 1.6 GHz cycle
# off at most, and the path needs no timing.
set_false_path -from [get_ports tap400] -to [get_pins {*quarter_late$*/D}]
