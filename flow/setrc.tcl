# =============================================================================
# setrc.tcl                Wire RC and derates in every ORFS stage
# =============================================================================

source $::env(PLATFORM_DIR)/setRC.tcl

# write_sdc leaves set_timing_derate out, so every stage after synthesis reads
# an SDC without the derates. ORFS sources this file right after each stage's
# SDC, and the derates are set again here from the constraint file.
set constraints [open $::env(ALRIX_SDC)]
foreach line [split [read $constraints] \n] {
    if {[regexp {^\s*set_timing_derate\s} $line]} {
        eval $line
    }
}
close $constraints
