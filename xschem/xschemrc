# =============================================================================
# xschemrc                 Alrix xschem set-up on the IHP kit
# =============================================================================

source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
set netlist_dir $env(PWD)/build/netlist
