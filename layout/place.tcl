namespace eval lay {
    variable scratch build/layout/gen
    variable track_pitch 160
    variable trunk_pitch 200
    variable channel_margin 120
    variable cells
    variable geom
}

# magic internal units, 200 per um
proc lay::um {value} {
    return [expr {int(round($value * 200.0))}]
}

proc lay::rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc lay::via1 {x y} {
    box values [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    sky130::via1_draw
}

# stacked vias from metal1 up to metal2, metal3 or metal4 at one point
proc lay::stack {x y top} {
    lay::rect m1 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    lay::rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    lay::rect m2 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    if {$top eq "m2"} return
    lay::rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    lay::rect m3 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    if {$top eq "m3"} return
    lay::rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    lay::rect m4 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
}

proc lay::read_rects {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    set layer ""
    set rects {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list $layer $x1 $y1 $x2 $y2]
        }
    }
    return $rects
}

proc lay::union {rects} {
    set x1 [lindex $rects 0 0]
    set y1 [lindex $rects 0 1]
    set x2 [lindex $rects 0 2]
    set y2 [lindex $rects 0 3]
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# generate a kit device once, and find its bounding box and pins from its own geometry
proc lay::device {kind params} {
    variable geom
    variable scratch
    set key [list $kind $params]
    if {[info exists geom($key)]} {
        return $key
    }
    set cell [magic::gencell_makecell sky130::$kind {*}$params]
    file mkdir $scratch
    addpath $scratch
    load $cell
    select top cell
    set bbox [box values]
    set cellbox $bbox
    save $scratch/$cell
    set rects [lay::read_rects $scratch/$cell.mag]

    set vias {}
    set diff {}
    foreach r $rects {
        set layer [lindex $r 0]
        if {$layer eq "viali"} {
            lappend vias [lrange $r 1 4]
        } elseif {$layer in {ndiff pdiff nmos pmos}} {
            lappend diff [lrange $r 1 4]
        }
    }
    set pins {}
    if {[string match *cap_mim* $kind]} {
        foreach r $rects {
            lassign $r layer x1 y1 x2 y2
            if {$layer eq "mimcapcontact"} { dict set pins top [list $x1 $y1 $x2 $y2] }
            if {$layer eq "via3"} { dict set pins bottom [list $x1 $y1 $x2 $y2] }
            if {$layer eq "mimcap"} { lappend capm [list $x1 $y1 $x2 $y2] }
            if {$layer eq "metal3"} { lappend plate [list $x1 $y1 $x2 $y2] }
        }
        dict set pins capm [lay::union $capm]
        dict set pins plate [lay::union $plate]

        # room below the plate for the vias that bring both plates down
        lassign $bbox x1 y1 x2 y2
        set bbox [list $x1 [expr {$y1 - 420}] $x2 $y2]
    } else {
        set xs {}
        foreach v $vias { lappend xs [lindex $v 0] [lindex $v 2] }
        set xmin [tcl::mathfunc::min {*}$xs]
        set xmax [tcl::mathfunc::max {*}$xs]
        set left {}
        set right {}
        set inner {}
        foreach v $vias {
            if {[lindex $v 0] == $xmin} {
                lappend left $v
            } elseif {[lindex $v 2] == $xmax} {
                lappend right $v
            } else {
                lappend inner $v
            }
        }
        dict set pins ringl [lay::union $left]
        dict set pins ringr [lay::union $right]
        if {[llength $diff]} {
            set top [lindex [lay::union $diff] 3]
            set gates {}
            set stripes {}
            foreach v $inner {
                if {[lindex $v 1] > $top} { lappend gates $v } else { lappend stripes $v }
            }
            dict set pins gate [lay::union $gates]
            set index 0
            foreach v [lsort -integer -index 0 $stripes] {
                dict set pins sd$index $v
                incr index
            }
        } else {
            set index 0
            set uppers {}
            set lowers {}
            foreach v $inner {
                if {[lindex $v 1] > 0} { lappend uppers $v } else { lappend lowers $v }
            }
            foreach v [lsort -integer -index 0 $uppers] { dict set pins top$index $v; incr index }
            set index 0
            foreach v [lsort -integer -index 0 $lowers] { dict set pins bottom$index $v; incr index }
        }
    }
    set geom($key) [dict create cell $cell bbox $bbox cellbox $cellbox pins $pins]
    return $key
}

proc lay::width {key} {
    variable geom
    lassign [dict get $geom($key) bbox] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc lay::height {key} {
    variable geom
    lassign [dict get $geom($key) bbox] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

# start a cell: rows are lists of {instance key nets ?mirror?}
proc lay::begin {name} {
    variable cells
    variable current $name
    set cells($name,rows) {}
    set cells($name,gaps) {}
    set cells($name,sides) {}
    set cells($name,lanes) {}
    set cells($name,mims) {}
}

proc lay::row {members {gap 1.0}} {
    variable cells
    variable current
    lappend cells($current,rows) $members
    lappend cells($current,gaps) [lay::um $gap]
}

# trunk sides: left, right or both, listed from the rows outwards
proc lay::sides {mapping} {
    variable cells
    variable current
    set cells($current,sides) $mapping
}

# lanes: a net joins its tracks on a metal3 line instead of side trunks, and leaves
# the cell at its top (up) or bottom (down) edge, or stays inside (local)
proc lay::lanes {mapping} {
    variable cells
    variable current
    set cells($current,lanes) $mapping
}

# a lane at x in um, or just outside the rows on the left or the right, inside the trunks
proc lay::lane_x {position xlow xhigh} {
    switch -- $position {
        left { return [expr {$xlow - 300}] }
        right { return [expr {$xhigh + 300}] }
    }
    return [lay::um $position]
}

# a built cell becomes a device of its parent, with its ports as pins on the top edge
proc lay::subcell {name} {
    variable geom
    variable cells
    set key [list cell $name]
    if {![info exists geom($key)]} {
        set geom($key) [dict create cell $name bbox $cells($name,bbox) cellbox $cells($name,bbox) \
            pins $cells($name,pins) lane_pins $cells($name,lane_pins)]
    }
    return $key
}

# a drawn-later cell: only its outline and its pins take part in the build
proc lay::outline {name bbox pins} {
    variable geom
    set key [list outline $name]
    set geom($key) [dict create cell "" bbox $bbox cellbox $bbox pins $pins]
    return $key
}

proc lay::place {instance key x y mirror} {
    variable geom
    set cell [dict get $geom($key) cell]
    lassign [dict get $geom($key) cellbox] x1 y1 x2 y2
    set llx [expr {$mirror ? $x - $x2 : $x + $x1}]
    set lly [expr {$y + $y1}]
    box values $llx $lly $llx $lly
    if {$mirror} { getcell $cell h } else { getcell $cell }
    identify $instance

    # getcell can land off the box corner, so move the instance onto it
    select cell $instance
    lassign [box values] ax ay
    set dx [expr {$llx - $ax}]
    set dy [expr {$lly - $ay}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
}

proc lay::moved {r x y mirror} {
    lassign $r x1 y1 x2 y2
    if {$mirror} {
        return [list [expr {$x - $x2}] [expr {$y + $y1}] [expr {$x - $x1}] [expr {$y + $y2}]]
    }
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# pins of one placed member, each {net x1 y1 x2 y2 direction}
proc lay::member_pins {key nets x y mirror draw} {
    variable geom
    set kind [lindex $key 0]
    set pins [dict get $geom($key) pins]
    set result {}
    if {$kind in {cell outline}} {
        foreach {port rect} $pins {
            if {[dict exists $nets $port]} {
                lappend result [list [dict get $nets $port] {*}[lay::moved $rect $x $y $mirror] up]
            }
        }

        # lane ends are on metal3, at either edge
        if {[dict exists $geom($key) lane_pins]} {
            dict for {port lane} [dict get $geom($key) lane_pins] {
                lassign $lane rect direction
                if {[dict exists $nets $port]} {
                    lappend result [list [dict get $nets $port] {*}[lay::moved $rect $x $y $mirror] $direction m3]
                }
            }
        }
        return $result
    }
    if {[dict exists $nets ring]} {
        set side [expr {$mirror ? "ringr" : "ringl"}]
        lappend result [list [dict get $nets ring] {*}[lay::moved [dict get $pins $side] $x $y 0] down]
    }
    if {[string match *fet* $kind]} {
        set gate [lay::moved [dict get $pins gate] $x $y 0]
        if {$draw} {
            lassign $gate x1 y1 x2 y2
            lay::rect m1 [expr {$x1 - 12}] [expr {$y1 - 6}] [expr {$x2 + 12}] [expr {$y2 + 6}]
        }
        lappend result [list [dict get $nets g] {*}$gate up]
        set count [llength [dict keys $pins sd*]]
        lassign [dict get $nets sd] first second
        for {set index 0} {$index < $count} {incr index} {
            set stripe [expr {$mirror ? $count - 1 - $index : $index}]
            set net [expr {$stripe % 2 ? $second : $first}]
            lappend result [list $net {*}[lay::moved [dict get $pins sd$index] $x $y 0] down]
        }
    } elseif {[string match *res* $kind]} {
        # segments in series, joined alternately at the top and the bottom
        set count [llength [dict keys $pins top*]]
        lassign [dict get $nets ends] first second
        if {$mirror} { lassign [list $second $first] first second }
        for {set index 0} {$index < $count - 1} {incr index} {
            set end [expr {$index % 2 ? "bottom" : "top"}]
            set a [lay::moved [dict get $pins $end$index] $x $y 0]
            set b [lay::moved [dict get $pins $end[expr {$index + 1}]] $x $y 0]
            if {$draw} { lay::rect m1 [lindex $a 0] [lindex $a 1] [lindex $b 2] [lindex $a 3] }
        }
        lappend result [list $first {*}[lay::moved [dict get $pins bottom0] $x $y 0] down]
        set last [expr {$count - 1}]
        if {$count % 2} {
            lappend result [list $second {*}[lay::moved [dict get $pins top$last] $x $y 0] up]
        } else {
            lappend result [list $second {*}[lay::moved [dict get $pins bottom$last] $x $y 0] down]
        }
    } elseif {[string match *cap_mim* $kind]} {
        # both plates come down to metal1 below the plate
        lassign [lay::moved [dict get $pins plate] $x $y $mirror] px1 py1 px2 py2
        lassign [lay::moved [dict get $pins top] $x $y $mirror] tx1 ty1 tx2 ty2
        set cx [expr {($px1 + $px2) / 2}]
        set span [expr {($px2 - $px1) / 4}]
        set xt [expr {$mirror ? $cx + $span : $cx - $span}]
        set xb [expr {$mirror ? $cx - $span : $cx + $span}]
        set yt [expr {$py1 - 300}]
        set yb [expr {$py1 - 40}]
        if {$draw} {
            lay::rect m4 [expr {$xt - 50}] $yt [expr {$xt + 50}] [expr {$ty1 + 100}]
            lay::stack $xt $yt m4
            lay::stack $xb $yb m3
        }
        lappend result [list [dict get $nets top] [expr {$xt - 26}] [expr {$yt - 50}] [expr {$xt + 26}] [expr {$yt + 50}] down]
        lappend result [list [dict get $nets bottom] [expr {$xb - 26}] [expr {$yb - 50}] [expr {$xb + 26}] [expr {$yb + 50}] down]
    }
    return $result
}

proc lay::pin_label {net x1 y1 x2 y2 layer} {
    box values $x1 $y1 $x2 $y2
    magic::label $net c $layer
    port make
}

# every pin drops on metal1 to a metal2 track in the channel above or below its row, and
# the tracks of one net meet on a metal1 trunk at the side; ports end on the top edge
proc lay::build {ports} {
    variable cells
    variable current
    variable geom
    variable track_pitch
    variable trunk_pitch
    variable channel_margin
    set name $current
    set rows $cells($name,rows)
    set sides $cells($name,sides)
    set lanes $cells($name,lanes)
    cellname create $name
    load $name
    box values 0 0 0 0

    # rows centred on x = 0
    set count [llength $rows]
    set heights {}
    set widths {}
    set xlow 0
    set xhigh 0
    for {set index 0} {$index < $count} {incr index} {
        set gap [lindex $cells($name,gaps) $index]
        set total [expr {-$gap}]
        set height 0
        foreach member [lindex $rows $index] {
            set key [lindex $member 1]
            incr total [expr {[lay::width $key] + $gap}]
            set height [expr {max($height, [lay::height $key])}]
        }
        lappend heights $height
        lappend widths $total
        set xlow [expr {min($xlow, -$total / 2)}]
        set xhigh [expr {max($xhigh, $total - $total / 2)}]
    }

    # the first pass draws nothing and only finds the nets of every channel
    set channel_height {}
    for {set index 0} {$index <= $count} {incr index} { dict set channel_height $index 0 }
    for {set pass 0} {$pass < 2} {incr pass} {
        set y 0
        set pins {}
        for {set index 0} {$index < $count} {incr index} {
            set y [expr {$y - [dict get $channel_height $index]}]
            set gap [lindex $cells($name,gaps) $index]
            set x [expr {-[lindex $widths $index] / 2}]
            set top $y
            set y [expr {$y - [lindex $heights $index]}]
            foreach member [lindex $rows $index] {
                lassign $member instance key nets mirror
                if {$mirror eq ""} { set mirror 0 }
                set kind [lindex $key 0]
                set flip [expr {$mirror && ($kind eq "cell" || [string match *cap_mim* $kind])}]
                lassign [dict get $geom($key) bbox] x1 y1 x2 y2
                set ox [expr {$flip ? $x + $x2 : $x - $x1}]
                set oy [expr {$top - $y2}]
                if {$pass} {
                    set cells($name,origin,$instance) [list $ox $oy $flip]
                    if {$kind ne "outline"} { lay::place $instance $key $ox $oy $flip }
                    if {[string match *cap_mim* $kind]} {
                        lappend cells($name,mims) [lay::moved [dict get $geom($key) bbox] $ox $oy $flip]
                    } elseif {$kind eq "cell"} {
                        foreach rect $cells([lindex $key 1],mims) {
                            lappend cells($name,mims) [lay::moved $rect $ox $oy $flip]
                        }
                    }
                }
                foreach pin [lay::member_pins $key $nets $ox $oy $mirror $pass] {
                    if {[lindex $pin 5] eq "up"} {
                        lappend pins [list $index {*}$pin]
                    } else {
                        lappend pins [list [expr {$index + 1}] {*}$pin]
                    }
                }
                incr x [expr {[lay::width $key] + $gap}]
            }
        }
        for {set index 0} {$index <= $count} {incr index} {
            set above($index) {}
            set below($index) {}
        }
        foreach pin $pins {
            lassign $pin channel net
            if {[lindex $pin 6] eq "down"} {
                if {$net ni $above($channel)} { lappend above($channel) $net }
            } else {
                if {$net ni $below($channel)} { lappend below($channel) $net }
            }
        }
        for {set index 0} {$index <= $count} {incr index} {
            set tracks [expr {[llength $above($index)] + [llength $below($index)]}]
            dict set channel_height $index [expr {$tracks * $track_pitch + 2 * $channel_margin}]
        }
    }

    # track heights: each channel lists the nets from above first, each group in the order of
    # the sides mapping
    set rank {}
    foreach net [dict keys $sides] { dict set rank $net [dict size $rank] }
    set y 0
    set tracks {}
    for {set index 0} {$index <= $count} {incr index} {
        foreach group {above below} {
            set keyed [lmap net [set ${group}($index)] {
                list [expr {[dict exists $rank $net] ? [dict get $rank $net] : 1000000}] $net
            }]
            set ${group}($index) [lmap pair [lsort -integer -index 0 $keyed] {lindex $pair 1}]
        }
        set level [expr {$y - $channel_margin - $track_pitch / 2}]
        foreach net $above($index) {
            dict set tracks $index,above,$net $level
            incr level -$track_pitch
        }
        foreach net $below($index) {
            dict set tracks $index,below,$net $level
            incr level -$track_pitch
        }
        set y [expr {$y - [dict get $channel_height $index]}]
        if {$index < $count} { set y [expr {$y - [lindex $heights $index]}] }
    }
    set bottom $y

    # stubs and vias
    set reach {}
    foreach pin $pins {
        lassign $pin channel net x1 y1 x2 y2 direction layer
        set part [expr {$direction eq "down" ? "above" : "below"}]
        set level [dict get $tracks $channel,$part,$net]
        set x [expr {($x1 + $x2) / 2}]
        if {$layer eq "m3"} {
            lay::stack $x [expr {$direction eq "down" ? $y1 + 50 : $y2 - 50}] m3
        }
        if {$direction eq "down"} {
            lay::rect m1 [expr {$x - 26}] [expr {$level - 26}] [expr {$x + 26}] [expr {$y1 + 20}]
        } else {
            lay::rect m1 [expr {$x - 26}] [expr {$y2 - 20}] [expr {$x + 26}] [expr {$level + 26}]
        }
        lay::via1 $x $level
        dict lappend reach $channel,$part,$net $x
    }

    # trunks for nets on several tracks, and for ports
    set spread {}
    dict for {track level} $tracks {
        set net [lindex [split $track ,] end]
        dict lappend spread $net $level
    }
    set left [expr {$xlow - 400}]
    set right [expr {$xhigh + 400}]
    # trunks go out from the rows in the order of the sides mapping, so that a supply trunk can
    # stand between a bias net and a signal
    set order [lmap net [dict keys $sides] {expr {[dict exists $spread $net] ? $net : [continue]}}]
    foreach net [dict keys $spread] {
        if {$net ni $order} { lappend order $net }
    }
    set trunks {}
    foreach net $order {
        if {[dict exists $lanes $net]} continue
        if {[llength [dict get $spread $net]] > 1 || $net in $ports} {
            set side left
            if {[dict exists $sides $net]} { set side [dict get $sides $net] }
            if {$side in {left both}} {
                dict set trunks $net,left $left
                incr left -$trunk_pitch
            }
            if {$side in {right both}} {
                dict set trunks $net,right $right
                incr right $trunk_pitch
            }
        }
    }
    set cells($name,pins) {}
    set cells($name,lane_pins) {}
    dict for {track level} $tracks {
        set net [lindex [split $track ,] end]
        set xs {}
        if {[dict exists $reach $track]} { set xs [dict get $reach $track] }
        foreach side {left right} {
            if {[dict exists $trunks $net,$side]} {
                set x [dict get $trunks $net,$side]
                lappend xs $x
                lay::via1 $x $level
            }
        }
        if {[dict exists $lanes $net]} {
            set x [lay::lane_x [lindex [dict get $lanes $net] 0] $xlow $xhigh]
            lappend xs $x
            lay::rect via2 [expr {$x - 28}] [expr {$level - 28}] [expr {$x + 28}] [expr {$level + 28}]
            lay::rect m2 [expr {$x - 50}] [expr {$level - 50}] [expr {$x + 50}] [expr {$level + 50}]
            lay::rect m3 [expr {$x - 50}] [expr {$level - 50}] [expr {$x + 50}] [expr {$level + 50}]
        }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        lay::rect m2 [expr {$x1 - 36}] [expr {$level - 36}] [expr {$x2 + 36}] [expr {$level + 36}]
    }
    dict for {trunk x} $trunks {
        lassign [split $trunk ,] net side
        set levels [dict get $spread $net]
        set y1 [tcl::mathfunc::min {*}$levels]
        set y2 [tcl::mathfunc::max {*}$levels]
        if {$net in $ports} {
            set y2 0
            lay::pin_label $net [expr {$x - 36}] -100 [expr {$x + 36}] 0 metal1
            lappend cells($name,pins) $net [list [expr {$x - 36}] -100 [expr {$x + 36}] 0]
        }
        lay::rect m1 [expr {$x - 36}] [expr {$y1 - 36}] [expr {$x + 36}] $y2
    }
    dict for {net lane} $lanes {
        lassign $lane position direction
        set x [lay::lane_x $position $xlow $xhigh]
        set levels [dict get $spread $net]
        if {$direction eq "up"} {
            set y1 [expr {[tcl::mathfunc::min {*}$levels] - 50}]
            set y2 0
            set label [list [expr {$x - 50}] -100 [expr {$x + 50}] 0]
        } elseif {$direction eq "local"} {
            set y1 [expr {[tcl::mathfunc::min {*}$levels] - 50}]
            set y2 [expr {[tcl::mathfunc::max {*}$levels] + 50}]
            set label {}
        } else {
            set y1 $bottom
            set y2 [expr {[tcl::mathfunc::max {*}$levels] + 50}]
            set label [list [expr {$x - 50}] $bottom [expr {$x + 50}] [expr {$bottom + 100}]]
        }
        lay::rect m3 [expr {$x - 50}] $y1 [expr {$x + 50}] $y2
        if {$net in $ports && [llength $label]} {
            lay::pin_label $net {*}$label metal3
            dict set cells($name,lane_pins) $net [list $label $direction]
        }
    }
    select top cell
    set cells($name,bbox) [box values]
    return $name
}
