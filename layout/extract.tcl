# ==============================================================================
# extract.tcl        capacitance-only extraction of front_end
# ==============================================================================
# Parallel fingers are merged into one device with M, which keeps the device
# count of the slice near the schematic's.
drc off
cd [file normalize build/layout]
file mkdir ext
load front_end
select top cell
extract path ext
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -p ext -o front_end_magic.spice
quit -noprompt
