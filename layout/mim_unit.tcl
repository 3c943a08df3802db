set here [file dirname [file normalize [info script]]]
source $here/place.tcl
source $here/leaves.tcl
source $here/caps.tcl

set side 21.82
set output [file normalize build/layout/mim_unit]
set lay::scratch $output/gen
file mkdir $output
snap internal
drc off

# one C1 unit as the section's arrays draw it
set key [mim $side]
cellname create mim_unit
load mim_unit
box values 0 0 0 0
lay::place C1 $key 0 0 0
via4_at 0 0

# plate labels
box values -20 -20 20 20
label top c metal5
port make 1
set pins [dict get $lay::geom($key) pins]
lassign [dict get $pins plate] px1 py1 px2 py2
set y [expr {($py1 + $py2) / 2}]

# a label needs paint of its own cell, so the bottom plate gets a metal3 tab that abuts the
# plate's free edge; a tab over the plate shifted its substrate capacitance in the extraction
lay::rect m3 [expr {$px1 - 60}] [expr {$y - 40}] $px1 [expr {$y + 40}]
box values [expr {$px1 - 60}] [expr {$y - 40}] $px1 [expr {$y + 40}]
label bottom c metal3
port make 2

# extraction with every coupling kept; the files go next to the cell, not into the folder
# that magic was started from
cd $output
save mim_unit
extract do capacitance
extract do coupling
extract all
ext2spice hierarchy off
ext2spice format ngspice
ext2spice cthresh 0
ext2spice -o mim_unit.spice mim_unit
quit -noprompt
