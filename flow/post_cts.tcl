# =============================================================================
# post_cts.tcl             Timing repair against the built clock tree
# =============================================================================

set ::clock_tree_built 1

# Useful skew on the tap copy
#
# quarter_late launches on the fall of tap800 through a clock inverter that the
# tree builder does not see, and quarter_later captures half a period later.
# At the slow corner and the top of the band coverage that path missed by
# 72 ps (flow run 2), so the capture clock is delayed by one delay cell.
set copy_clock [get_pins *quarter_later*/CLK]
if {[llength $copy_clock] != 1} {
    error "post_cts.tcl: found [llength $copy_clock] clock pins of quarter_later, not one"
}
insert_buffer -buffer_cell sg13g2_dlygate4sd1_1 -load_pins $copy_clock -buffer_name tap_copy_skew
detailed_placement

# Repair
source $::env(ALRIX_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
