proc fet {kind w l nf} {
    return [lay::device sky130_fd_pr__${kind}_01v8 \
        [list w $w l $l nf $nf guard 1 botc 0 full_metal 0 viagl 100 viagr 100]]
}

proc res {w l {segment ""}} {
    global res_segment
    if {$segment eq ""} { set segment $res_segment }
    set segments [expr {max(1, int(ceil($l / $segment)))}]
    set kind [dict get {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} $w]
    return [lay::device sky130_fd_pr__res_high_po_$kind \
        [list w $w l [expr {double($l) / $segments}] nx $segments guard 1 full_metal 0 viagl 100 viagr 100]]
}

proc mim {side} {
    return [lay::device sky130_fd_pr__cap_mim_m3_1 [list w $side l $side]]
}

proc draw_fdbuf {} {
    global fdbuf
    dict with fdbuf {}
    lay::begin fdbuf

    # resistors
    set feed [res {*}$r1]
    set zero [res {*}$r3]
    set slow_degeneration [res {*}$r5]
    set fast_degeneration [res {*}$r8]
    set filter [res {*}$r7]
    lay::row [list \
        [list XR1 $feed {ends {ibias gp} ring vss}] \
        [list XR3 $zero {ends {xp zp} ring vss}] \
        [list XR5 $slow_degeneration {ends {vss sp} ring vss}] \
        [list XR8 $fast_degeneration {ends {vss scp} ring vss}] \
        [list XR7 $filter {ends {cmc cmc_filtered} ring vss}] \
        [list XR9 $fast_degeneration {ends {vss scn} ring vss} 1] \
        [list XR6 $slow_degeneration {ends {vss sn} ring vss} 1] \
        [list XR4 $zero {ends {xn zn} ring vss} 1] \
        [list XR2 $feed {ends {ibias gn} ring vss} 1]] 1.0

    # loads and output pull-downs, whose cmc gates share one channel with the filter resistor
    set pulldown [fet nfet {*}$m14]
    set fast [fet nfet {*}$m12]
    set slow [fet nfet {*}$m10]
    lay::row [list \
        [list XM14 $pulldown {sd {vss outp} g xp ring vss}] \
        [list XM10 $slow {sd {sp xp} g cmc_filtered ring vss}] \
        [list XM12 $fast {sd {scp xp} g cmc ring vss}] \
        [list XM13 $fast {sd {scn xn} g cmc ring vss} 1] \
        [list XM11 $slow {sd {sn xn} g cmc_filtered ring vss} 1] \
        [list XM15 $pulldown {sd {vss outn} g xn ring vss} 1]] 1.0

    # input quad: each device is two halves at half the finger width, one in each row and
    # placed point-symmetrically, so that all four share the centroid at the middle
    lassign $input w l nf
    set half [fet pfet [expr {$w / 2.0}] $l $nf]
    set m6 {sd {taila xp} g inp ring taila}
    set m7 {sd {taila xn} g fbp ring taila}
    set m8 {sd {tailb xn} g inn ring tailb}
    set m9 {sd {tailb xp} g fbn ring tailb}
    lay::row [list [list XM6a $half $m6] [list XM7a $half $m7] \
        [list XM9a $half $m9 1] [list XM8a $half $m8 1]] 1.5
    lay::row [list [list XM8b $half $m8] [list XM9b $half $m9] \
        [list XM7b $half $m7 1] [list XM6b $half $m6 1]] 1.5

    # bias mirror, tails and output pull-ups
    set pullup [fet pfet {*}$m16]
    set tail [fet pfet {*}$m4]
    set diode [fet pfet {*}$m1]
    lay::row [list \
        [list XM16 $pullup {sd {vdd outp} g gp ring vdd}] \
        [list XM4 $tail {sd {vdd taila} g ibias ring vdd}] \
        [list XM1 $diode {sd {vdd ibias} g ibias ring vdd}] \
        [list XM5 $tail {sd {vdd tailb} g ibias ring vdd} 1] \
        [list XM17 $pullup {sd {vdd outn} g gn ring vdd} 1]] 1.5

    # compensation capacitors and the cmc filter
    set miller [mim $c1]
    set zero_cap [mim $c3]
    lay::row [list \
        [list XC1 $miller {top xp bottom gp}] \
        [list XC3 $zero_cap {top outp bottom zp}] \
        [list XC5 [mim $c5] {top cmc_filtered bottom vss}] \
        [list XC4 $zero_cap {top outn bottom zn} 1] \
        [list XC2 $miller {top xn bottom gn} 1]] 2.0

    lay::sides {
        vss both vdd both cmc_filtered both
        inp left fbp left xp left gp left outp left zp left taila left scp left sp left
        inn right fbn right xn right gn right outn right zn right tailb right scn right sn right
    }
    lay::lanes {cmc {0 up} ibias {left down}}
    lay::build {inp inn fbp fbn outp outn cmc ibias vdd vss}
}

proc draw_cmfb {} {
    global cmfb
    dict with cmfb {}
    lay::begin cmfb

    set feedforward [mim $c1]
    lay::row [list \
        [list XC1 $feedforward {top outp bottom sense}] \
        [list XC2 $feedforward {top outn bottom sense} 1]] 2.0

    set sense [res {*}$r1]
    set degeneration [res {*}$r3]
    lay::row [list \
        [list XR1 $sense {ends {outp sense} ring vss}] \
        [list XR3 $degeneration {ends {vss sc} ring vss}] \
        [list XR4 $degeneration {ends {vss sr} ring vss} 1] \
        [list XR2 $sense {ends {outn sense} ring vss} 1]] 1.0

    set diode [fet pfet {*}$m1]
    set tail [fet pfet {*}$m2]
    lay::row [list \
        [list XM1 $diode {sd {vdd ibias} g ibias ring vdd}] \
        [list XM2 $tail {sd {vdd tail} g ibias ring vdd}]] 1.5

    set pair [fet pfet {*}$m3]
    lay::row [list \
        [list XM3 $pair {sd {tail cmc} g sense ring tail}] \
        [list XM4 $pair {sd {tail ref} g vcm ring tail} 1]] 1.5

    set mirror [fet nfet {*}$m5]
    lay::row [list \
        [list XM5 $mirror {sd {sc cmc} g cmc ring vss}] \
        [list XM6 $mirror {sd {sr ref} g ref ring vss} 1]] 1.0

    lay::sides {
        vss both vdd both tail both sc left sr right ref right ibias both vcm right
    }
    # cmc and the outputs leave at the lower edge, toward the fdbuf, so that the channel that
    # takes the bias and the reference out carries no output
    lay::lanes {cmc {0 down} sense {0 local} outp {left down} outn {right down}}
    lay::build {outp outn vcm cmc ibias vdd vss}
}

# a dummy unit has every node on vss, so that LVS drops all of its devices
proc draw_rtune {name dummy} {
    global rtune
    dict with rtune {}
    if {$dummy} {
        lassign {vss vss vss vss} a b gate vtune
    } else {
        lassign {a b gate vtune} a b gate vtune
    }
    lay::begin $name
    lay::row [list \
        [list XR1 [res {*}$r1 $segment] [list ends [list $b $a] ring vss]] \
        [list XM1 [fet nfet {*}$m1] [list sd [list $a $b] g $gate ring vss]] \
        [list XR2 [res {*}$r2 $segment] [list ends [list $gate $vtune] ring vss]]] 0.6

    # bootstrap capacitors from the gate to both terminals
    set bootstrap [mim $c1]
    lay::row [list \
        [list XC1 $bootstrap [list top $a bottom $gate]] \
        [list XC2 $bootstrap [list top $b bottom $gate] 1]] 2.0
    lay::sides {a left b right vtune right vss left gate left}
    lay::build [lsort -unique [list $a $b $vtune vss]]
}
