# =============================================================================
# timing.tcl               Routed alrix_ctrl at one corner
# =============================================================================

set corner  $::env(ALRIX_CORNER)
set results $::env(ALRIX_RESULTS)
set library [dict get {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
    typ  sg13g2_stdcell_typ_1p20V_25C.lib
} $corner]

puts "corner $corner"

# -----------------------------------------------------------------------------
# Routed design
# -----------------------------------------------------------------------------

read_db $results/6_final.odb
read_liberty $::env(PLATFORM_DIR)/lib/$library
read_spef $results/6_final.spef

foreach loaded [get_libs *] {
    puts "liberty [get_name $loaded]"
}

# OpenSTA cannot report a derate once set, so each one is printed as the SDC
# sets it
rename set_timing_derate sdc_set_timing_derate
proc set_timing_derate {args} {
    puts "derate $args"
    sdc_set_timing_derate {*}$args
}

set ::clock_tree_built 1
source $::env(ALRIX_SDC)

# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------

if {$corner ne "typ"} {
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
    check_setup -verbose
    report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators -digits 3
    report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
    report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
}

# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------

# Power in lock: the oscillator at 3.2 GHz, every logic net switching once in
# ten reference cycles, and the tap copies following tap400. Densities count
# transitions a ns, because -activity is taken against the fastest clock
# whatever -clock names.
if {$corner eq "typ"} {
    create_clock -name tap800 -period 1.25 [get_ports tap800]
    create_clock -name tap400 -period 2.50 [get_ports tap400]
    set_power_activity -global -density 0.01
    set_power_activity -pins [get_pins {*quarter_late*/Q}] -density 0.8
    report_power -digits 6
}
