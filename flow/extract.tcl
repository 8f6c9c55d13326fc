drc off
gds readonly true
gds read $::env(LVS_GDS)
load $::env(LVS_TOP)

extract do local
extract no capacitance
extract no coupling
extract no resistance
extract no adjust

# a label on two pieces of a net names an open, and no longer joins them
extract unique
extract all

ext2spice lvs
ext2spice -o layout.spice $::env(LVS_TOP).ext
quit -noprompt
