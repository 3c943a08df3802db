proc via4_at {x y} {
    lay::rect via4 [expr {$x - 118}] [expr {$y - 118}] [expr {$x + 118}] [expr {$y + 118}]
    lay::rect m5 [expr {$x - 160}] [expr {$y - 160}] [expr {$x + 160}] [expr {$y + 160}]
    lay::rect m4 [expr {$x - 160}] [expr {$y - 160}] [expr {$x + 160}] [expr {$y + 160}]
}

# from metal5 or metal4 down to a metal1 pad
proc stack_down {x y top} {
    if {$top eq "m5"} { via4_at $x $y }
    lay::stack $x $y m4
    lay::rect m3 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
    lay::rect m4 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
}

# the network's capacitors: one block a side in a dummy ring, mirrored about x = 0, and each
# side's floating capacitor next to the axis; the pins are on the top edge at y = 0
proc caps_frame {} {
    global caps
    dict with caps {}
    set key [mim $side]
    set pins [dict get $lay::geom($key) pins]
    lassign [dict get $pins plate] px1 py1 px2 py2
    lassign [dict get $pins capm] cx1 cy1 cx2 cy2
    lassign [dict get $pins top] tx1 ty1 tx2 ty2
    lassign [dict get $pins bottom] bx1 by1 bx2 by2
    set frame [dict create key $key]
    dict set frame pitch_x [expr {$bx2 - $tx1 + 120}]
    dict set frame pitch_y [expr {$cy2 - $cy1 + 180}]
    dict set frame columns $columns
    dict set frame strip -160
    dict set frame first_row [expr {-760 - $cy2}]

    set pins {}
    foreach sign {-1 1} half {p n} {
        set x_floating [expr {$sign * (200 + $px2)}]
        set x_inner [expr {$x_floating + $sign * ($px2 - $px1 + [lay::um $floating_gap])}]
        set x_outer [expr {$x_inner + $sign * $columns * [dict get $frame pitch_x]}]
        set spine [expr {$x_outer + $sign * (($px2 - $px1) / 2 + 800)}]
        set tab [expr {($x_inner + $x_outer) / 2}]
        dict set frame $half [dict create floating $x_floating inner $x_inner outer $x_outer \
            spine $spine tab $tab top [expr {$x_floating - $sign * 1200}] \
            bottom [expr {$x_floating + $sign * 1200}]]
        lassign [dict get $c2_units $half] c2_top c2_bottom
        foreach {net x} [list [dict get $c1_nets $half top] $spine [dict get $c1_nets $half bottom] $tab \
                $c2_top [dict get $frame $half top] $c2_bottom [dict get $frame $half bottom]] {
            lappend pins $net [list [expr {$x - 26}] -210 [expr {$x + 26}] 0]
        }
    }
    set reach [expr {abs([dict get $frame p spine]) + 300}]
    dict set frame outline [list [expr {-$reach}] -400 $reach 0]
    dict set frame pins $pins
    return $frame
}

proc overlaps {rect holes} {
    lassign $rect x1 y1 x2 y2
    foreach hole $holes {
        lassign $hole a b c d
        if {$x1 < $c && $a < $x2 && $y1 < $d && $b < $y2} { return 1 }
    }
    return 0
}

# no unit goes over a hole, which is a MIM of the cells below
proc draw_caps {frame holes} {
    global caps
    dict with caps {}
    dict with frame {}
    set cell [dict get $lay::geom($key) cell]
    set unit [dict get $lay::geom($key) pins]
    lassign [dict get $unit plate] px1 py1 px2 py2
    set clearance 500

    # holes on both sides, so that the two blocks stay mirror images
    set both {}
    foreach hole $holes {
        lassign $hole x1 y1 x2 y2
        lappend both $hole [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]
    }

    cellname create lph_caps
    load lph_caps
    box values 0 0 0 0
    foreach sign {-1 1} half {p n} {
        set mirror [expr {$sign > 0}]
        set place [dict get $frame $half]
        set x_inner [dict get $place inner]

        # rows go down until every unit of the side has a place clear of the holes; a slot
        # is kept only where its plate joins the block from above or from the side
        set used 0
        set row 0
        set last 0
        while {$last == 0} {
            set y [expr {$first_row - $row * $pitch_y}]
            set dummy_row [expr {$row == 0 || $used >= $count}]
            if {$dummy_row && $row > 0} { set last 1 }
            set free {}
            for {set column 0} {$column <= $columns} {incr column} {
                set x [expr {$x_inner + $sign * $column * $pitch_x}]
                set plate [list [expr {$x + $px1 - $clearance}] [expr {$y + $py1 - $clearance}] \
                    [expr {$x + $px2 + $clearance}] [expr {$y + $py2 + $clearance}]]
                lappend free [expr {![overlaps $plate $both]}]
            }
            set joined {}
            for {set column 0} {$column <= $columns} {incr column} {
                lappend joined [expr {[lindex $free $column] && ($row == 0 || [info exists present($half,[expr {$row - 1}],$column)])}]
            }
            for {set sweep 0} {$sweep < 2} {incr sweep} {
                for {set column 1} {$column <= $columns} {incr column} {
                    set one [expr {$sweep ? $columns - $column : $column}]
                    set other [expr {$sweep ? $one + 1 : $one - 1}]
                    if {[lindex $free $one] && [lindex $joined $other]} { lset joined $one 1 }
                }
            }
            if {$row > 0 && ![info exists present($half,[expr {$row - 1}],$columns)] && ![lindex $joined $columns]} {
                error "the holes cut the $half array off at row $row: widen the array"
            }
            for {set column 0} {$column <= $columns} {incr column} {
                if {![lindex $joined $column]} continue
                set x [expr {$x_inner + $sign * $column * $pitch_x}]
                set dummy [expr {$dummy_row || $column == $columns || $used >= $count}]
                lay::place C${half}_${row}_$column $key $x $y $mirror
                set present($half,$row,$column) 1
                lassign [lay::moved [dict get $unit top] $x $y $mirror] ux1 uy1 ux2 uy2
                lassign [lay::moved [dict get $unit bottom] $x $y $mirror] sx1 sy1 sx2 sy2
                if {$dummy} {
                    # a dummy's top plate is tied to its own bottom plate
                    if {$mirror} {
                        lay::rect m4 $sx1 [expr {$y - 300}] [expr {$ux1 + 100}] [expr {$y + 300}]
                    } else {
                        lay::rect m4 [expr {$ux2 - 100}] [expr {$y - 300}] $sx2 [expr {$y + 300}]
                    }
                } else {
                    via4_at $x $y
                    incr used
                }
            }
            incr row
        }
        set bottom_row [expr {$row - 1}]

        # one bottom plate for the block, closed between neighbouring units
        set half_x [expr {$pitch_x / 2}]
        set half_y [expr {$pitch_y / 2}]
        foreach slot [array names present $half,*] {
            lassign [split $slot ,] - row column
            set x [expr {$x_inner + $sign * $column * $pitch_x}]
            set y [expr {$first_row - $row * $pitch_y}]
            set left [expr {[info exists present($half,$row,[expr {$column - $sign}])] ? $x - $half_x : $x + $px1}]
            set right [expr {[info exists present($half,$row,[expr {$column + $sign}])] ? $x + $half_x : $x + $px2}]
            set up [expr {[info exists present($half,[expr {$row - 1}],$column)] ? $y + $half_y : $y + $py2}]
            set down [expr {[info exists present($half,[expr {$row + 1}],$column)] ? $y - $half_y : $y + $py1}]
            lay::rect m3 $left $down $right $up
        }

        # top plates on metal5 rows to a spine outside the block
        set spine [dict get $place spine]
        set x_outer [dict get $place outer]
        for {set row 1} {$row < $bottom_row} {incr row} {
            set y [expr {$first_row - $row * $pitch_y}]
            set inner [lsort -integer [lmap slot [array names present $half,$row,*] {lindex [split $slot ,] end}]]
            if {![llength $inner]} continue
            set x [expr {$x_inner + $sign * [lindex $inner 0] * $pitch_x}]
            lay::rect m5 $spine [expr {$y - 200}] $x [expr {$y + 200}]
        }
        set low [expr {$first_row - ($bottom_row - 1) * $pitch_y - 200}]
        lay::rect m5 [expr {$spine - 300}] $low [expr {$spine + 300}] [expr {$strip + 300}]
        stack_down $spine $strip m5

        # bottom plate up to the strip
        set tab [dict get $place tab]
        lay::rect m3 [expr {$tab - 200}] [expr {$first_row + $py2 - 100}] [expr {$tab + 200}] [expr {$strip + 100}]
        lay::stack $tab $strip m3

        # floating capacitor: a column of units by the axis, top plates on one metal4 strip, bottom
        # plates closed on metal3
        set x [dict get $place floating]
        for {set index 0} {$index < $floating} {incr index} {
            set y [expr {$first_row - $index * $pitch_y}]
            lay::place C${half}_floating_$index $key $x $y $mirror
            lassign [lay::moved [dict get $unit top] $x $y $mirror] ux1 uy1 ux2 uy2
            if {$index > 0} {
                lay::rect m3 [expr {$x + $px1}] [expr {$y + $py2 - 100}] [expr {$x + $px2}] [expr {$y + $pitch_y + $py1 + 100}]
            }
        }
        set xt [dict get $place top]
        set xb [dict get $place bottom]
        lay::rect m4 [expr {$xt - 150}] [expr {$uy2 - 200}] [expr {$xt + 150}] [expr {$strip + 100}]
        stack_down $xt $strip m4
        lay::rect m3 [expr {$xb - 200}] [expr {$first_row + $py2 - 100}] [expr {$xb + 200}] [expr {$strip + 100}]
        lay::stack $xb $strip m3
    }
    foreach {net rect} $pins {
        lay::rect m1 {*}$rect
    }
    return lph_caps
}
