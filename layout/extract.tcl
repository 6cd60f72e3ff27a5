# half bridge extraction

# Flat, with capacitance and no resistance, as signoff's own extraction: one device a gate
# finger, into half_bridge_fingers.spice beside the GDS.
crashbackups stop
drc off
gds read half_bridge.gds
cellname rename half_bridge half_bridge_drawn
load half_bridge_drawn
select top cell
expand
flatten half_bridge
load half_bridge
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o half_bridge_fingers.spice
puts "EXTRACT DONE"
quit -noprompt
