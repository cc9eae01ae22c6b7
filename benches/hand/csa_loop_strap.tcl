set project [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $project layout common.tcl]

# BARE
gds read [file join $project build layout kabrel_csa.gds]
load kabrel_csa
extract all
ext2spice cthresh 0
ext2spice -o bare.spice

# STRAP
# Up from LOOP, left above the gain rows, down left of the C_F row and into C_F1's FB tab from
# below, clear of IN's TopMetal1 wire and vertical.
via 4 21.0 93.8
vwire m5 21.0 93.5 97.8 0.4
hwire m5 -1.2 21.2 97.6 0.4
vwire m5 -1.0 53.0 97.8 0.4
hwire m5 -1.2 5.4 53.2 0.4
vwire m5 5.2 53.0 54.2 0.4
extract all
ext2spice -o strap.spice
quit -noprompt
