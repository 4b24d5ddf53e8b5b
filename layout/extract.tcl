# ==============================================================================
# extract.tcl        capacitance-only extraction of front_end
# ==============================================================================
# Every finger comes out as a device of its own; layout/finish_netlist.py
# merges them.
drc off
cd [file normalize build/layout]
file mkdir ext
load front_end
select top cell
extract path ext
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge none
ext2spice -p ext -o front_end_magic.spice
quit -noprompt
