# Run from build/layout, after layout/quad_div.tcl has written quad_div.gds.
# Capacitance only, every coupling capacitor kept.

gds read quad_div.gds
load quad_div
select top cell
extract do local
extract all
ext2spice cthresh 0
ext2spice scale off
ext2spice subcircuit top on
ext2spice -o quad_div_magic.spice
quit -noprompt
