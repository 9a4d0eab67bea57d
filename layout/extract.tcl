# =============================================================================
# extract.tcl              Capacitance extraction of the divider GDS
# =============================================================================

# Run from build/layout after extblock.py. The GDS is read back rather than extracted in the drawing run,
# because Magic recognises the rppd units only with their EXTBlock marker, which the GDS gets afterwards.
# Labels come back from GDS as plain text, so the ports are made again in the schematic's order.

crashbackups stop
drc off
gds read div2.gds
load div2
select top cell
expand

foreach name {vdd vss inp inn outp outn ib_cml} {
    findlabel $name
    port make
}

# Capacitance only, one device a finger, which alrix/fingers.py merges.
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o div2_fingers.spice
quit -noprompt
