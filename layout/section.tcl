# rtune rows interleave the two sides between dummies; p units count from the left and
# n units from the right, so that each row is its own mirror image with p and n exchanged
proc rtune_rows {} {
    global network rtune_row_count
    set units [llength [dict get $network p]]
    set per_row [expr {int(ceil(2.0 * $units / $rtune_row_count))}]
    set taken {p 0 n 0}
    set rows {}
    for {set row 0} {$row < $rtune_row_count} {incr row} {
        set slots {}
        for {set slot 0} {$slot < $per_row} {incr slot} {
            lappend slots [expr {($slot + $row) % 2 ? "n" : "p"}]
        }
        set start $taken
        set members {}
        for {set slot 0} {$slot < $per_row} {incr slot} {
            set side [lindex $slots $slot]
            set before [llength [lsearch -all [lrange $slots 0 [expr {$slot - 1}]] $side]]
            set after [llength [lsearch -all [lrange $slots [expr {$slot + 1}] end] $side]]
            set index [expr {[dict get $start $side] + ($side eq "p" ? $before : $after)}]
            if {$index >= $units} continue
            dict incr taken $side
            lassign [lindex [dict get $network $side] $index] a b
            lappend members [list XR${side}_$index [lay::subcell rtune] \
                [list a $a b $b vtune vtune vss vss] [expr {$side eq "n"}]]
        }
        set spare [lay::subcell rtune_dummy]
        lappend rows [list [list XD${row}_0 $spare {vss vss}] {*}$members [list XD${row}_1 $spare {vss vss} 1]]
    }
    return $rows
}

proc draw_section {} {
    set frame [caps_frame]
    set outline [lay::outline lph_caps [dict get $frame outline] [dict get $frame pins]]
    lay::begin lowpass_high_q
    lay::row [list [list XC $outline {ap ap an an outp outp outn outn bufp bufp bufn bufn}]] 2.0
    foreach members [rtune_rows] { lay::row $members 1.0 }

    # cmc is left to the lanes of the two cells, which face each other across one channel
    lay::row [list [list XCM [lay::subcell cmfb] {outp outp outn outn vcm vcm ibias ib_cm vdd vdd vss vss}]]
    lay::row [list [list XBUF [lay::subcell fdbuf] {inp bufp inn bufn fbp outp fbn outn outp drivep outn driven
        ibias ib_buf vdd vdd vss vss}]]
    lay::sides {
        outp left drivep left ap left bufp left inp left r2p_0_1 left r2p_1_1 left r2p_2_1 left
        outn right driven right an right bufn right inn right r2n_0_1 right r2n_1_1 right r2n_2_1 right
        vtune both vss both ib_buf left ib_cm right vdd both vcm right
    }
    lay::build {inp inn drivep driven outp outn vtune vcm ib_buf ib_cm vdd vss}

    # cmc on metal3 from the cmfb's lower edge to the fdbuf's upper edge
    set ends {}
    foreach instance {XCM XBUF} cell {cmfb fdbuf} {
        lassign $lay::cells(lowpass_high_q,origin,$instance) x y
        lassign [lindex [dict get $lay::cells($cell,lane_pins) cmc] 0] x1 y1 x2 y2
        lappend ends [expr {$x + ($x1 + $x2) / 2}] [expr {$y + $y1}] [expr {$y + $y2}]
    }
    lassign $ends x_cmfb y_cmfb - x_fdbuf - y_fdbuf
    set middle [expr {($y_cmfb + $y_fdbuf) / 2}]
    lay::rect m3 [expr {$x_cmfb - 50}] [expr {$middle - 50}] [expr {$x_cmfb + 50}] [expr {$y_cmfb + 100}]
    lay::rect m3 [expr {min($x_cmfb, $x_fdbuf) - 50}] [expr {$middle - 50}] \
        [expr {max($x_cmfb, $x_fdbuf) + 50}] [expr {$middle + 50}]
    lay::rect m3 [expr {$x_fdbuf - 50}] [expr {$y_fdbuf - 100}] [expr {$x_fdbuf + 50}] [expr {$middle + 50}]

    # the arrays go over the rtune rows, clear of their MIMs, and leave the cmfb and the fdbuf bare
    lassign $lay::cells(lowpass_high_q,origin,XC) ox oy
    set holes {}
    set bare {}
    foreach cell {cmfb fdbuf} instance {XCM XBUF} {
        lassign $lay::cells(lowpass_high_q,origin,$instance) x y
        lappend bare [lay::moved $lay::cells($cell,bbox) $x $y 0]
    }

    # and the channel above the cmfb, where its bias and reference run out to the trunks; the
    # outer column stays, because it joins the bottom plate above and below the channel
    global rtune_row_count
    lassign $lay::cells(lowpass_high_q,origin,XD[expr {$rtune_row_count - 1}]_0) - y
    set rows_bottom [expr {$y + [lindex $lay::cells(rtune_dummy,bbox) 1]}]
    set cmfb_top [lindex $bare 0 3]
    set reach [expr {[dict get $frame n outer] - 3600}]
    lappend bare [list [expr {-$reach}] $cmfb_top $reach $rows_bottom]
    foreach rect [concat $lay::cells(lowpass_high_q,mims) $bare] {
        lassign $rect x1 y1 x2 y2
        lappend holes [list [expr {$x1 - $ox}] [expr {$y1 - $oy}] [expr {$x2 - $ox}] [expr {$y2 - $oy}]]
    }
    draw_caps $frame $holes
    select top cell
    set box [box values]
    set lay::geom([list cell lph_caps]) [dict create cell lph_caps bbox $box cellbox $box pins {}]
    load lowpass_high_q
    lay::place XC [list cell lph_caps] $ox $oy 0
    select top cell
    set lay::cells(lowpass_high_q,bbox) [box values]
}
