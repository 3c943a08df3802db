# sizes follow the schematics; transistors are {w_finger l nf}, resistors {w l}, capacitors their side in um
set fdbuf {
    m1 {4 0.35 2}  m4 {4 0.35 26}
    input {20 0.3 25}
    m10 {6 0.5 11}  m12 {4 0.5 4}  m14 {5 0.3 8}  m16 {4 0.35 18}
    r1 {0.35 215}  r3 {1.41 6}  r5 {1.41 11.1}  r7 {0.35 500}  r8 {1.41 42.5}
    c1 32  c3 19  c5 22
}
set cmfb {
    m1 {4 0.35 2}  m2 {4 0.35 6}  m3 {4 0.5 4}  m5 {4 0.5 2}
    r1 {0.35 215}  r3 {1.41 85}
    c1 7
}
set rtune {
    m1 {4 2 1}
    r1 {1.41 56.6}
    r2 {0.35 800}
    c1 10
    segment 60
}

set here [file dirname [file normalize [info script]]]

# the network's units and capacitors are read from the synthesis' netlist, so that the drawing
# follows it: units of each side in order as {a b}, the count and side of each half's c1 block,
# and the units of each half of the floating c2
proc read_network {path} {
    set units {p {} n {}}
    set blocks {p 0 n 0}
    set floating 0
    set sides {}
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^xr[12]([pn])_\S+ (\S+) (\S+) vtune vss rtune$} $line -> half a b]} {
            dict lappend units $half [list $a $b]
        } elseif {[regexp {^xc([12])([pn])_\d+ \S+ \S+ sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)$} $line -> which half w l]} {
            if {$w != $l} { error "$path: a capacitor unit that is not square: $line" }
            lappend sides $w
            if {$which == 1} { dict incr blocks $half } elseif {$half eq "p"} { incr floating }
        }
    }
    close $handle
    if {[llength [lsort -unique $sides]] != 1} { error "$path: capacitor units of several sizes: [lsort -unique $sides]" }
    if {![llength [dict get $units p]] || [llength [dict get $units p]] != [llength [dict get $units n]]} {
        error "$path: the two sides have [llength [dict get $units p]] and [llength [dict get $units n]] units"
    }
    if {[dict get $blocks p] != [dict get $blocks n] || $floating == 0} {
        error "$path: c1 blocks of [dict get $blocks p] and [dict get $blocks n] units, $floating floating units a half"
    }
    return [dict create units $units side [lindex $sides 0] count [dict get $blocks p] floating $floating]
}

set found [read_network [file join $here .. spice lph_network.spice]]
set network [dict get $found units]
set caps [dict create \
    side [dict get $found side] \
    count [dict get $found count] \
    floating [dict get $found floating] \
    columns 10 \
    floating_gap 2.0 \
    c1_nets {p {top ap bottom outp} n {top an bottom outn}} \
    c2_units {p {bufn bufp} n {bufp bufn}}]
set rtune_row_count 2
set res_segment 90.0

source $here/place.tcl
source $here/leaves.tcl
source $here/caps.tcl
source $here/section.tcl

set output build/layout
file mkdir $output
snap internal
drc off

draw_fdbuf
draw_cmfb
draw_rtune rtune 0
draw_rtune rtune_dummy 1
draw_section

foreach cell {fdbuf cmfb rtune rtune_dummy lph_caps lowpass_high_q} {
    load $cell
    save $output/$cell
}
quit -noprompt
