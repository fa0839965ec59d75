# Fingers of A and B in the order ABBA ABBA on one chain, -fingers of each, with -dummies
# more at each end. A and B share the source, and the dummies are tied to it. Returns the li
# boxes gatea and gateb, the metal1 boxes draina and drainb, the metal2 source and the bbox.
proc birlk::pair {args} {
    set command birlk::pair
    set options [options $command $args {dev {} w {} l {} fingers 2 dummies 1 at {0 0} well 1}]
    dict with options {}

    # CHECKS
    lassign [check_device $command $dev $w $l] w l
    check_count $command "-fingers" $fingers
    if {$fingers % 2} {
        error "$command: -fingers must be even for a common centroid, got $fingers"
    }
    check_count $command "-dummies" $dummies 0
    check_point $command "-at" $at
    check_choice $command "-well" $well {0 1}

    # CHAIN
    set order {}
    for {set index 0} {$index < $dummies} {incr index} { lappend order dummy }
    for {set index 0} {$index < 2 * $fingers} {incr index} {
        lappend order [lindex {A B B A} [expr {$index % 4}]]
    }
    for {set index 0} {$index < $dummies} {incr index} { lappend order dummy }
    set items [list [dict create contact 1]]
    foreach gate $order {
        lappend items [dict create w $w l $l] [dict create contact 1]
    }
    lassign $at x0 y0
    set chain [chain $dev $x0 $y0 $items]
    set gates [dict get $chain gates]
    set regions [dict get $chain regions]

    # Region nets: the drain of a device between its own fingers, the source between the two
    # devices, and the source again around the dummies
    set nets {}
    for {set index 0} {$index <= [llength $order]} {incr index} {
        set below [expr {$index > 0 ? [lindex $order $index-1] : "dummy"}]
        set above [expr {$index < [llength $order] ? [lindex $order $index] : "dummy"}]
        if {$below eq "dummy" && $above eq "dummy"} {
            lappend nets S
        } elseif {$below eq "dummy"} {
            lappend nets D$above
        } elseif {$above eq "dummy"} {
            lappend nets D$below
        } elseif {$below eq $above} {
            lappend nets D$below
        } else {
            lappend nets S
        }
    }

    # GATE SPINES
    # Pads keep poly.2 from the other device's end caps: A on the left, B and the dummies on the right.
    set cut [rule licon.1]
    set padw [expr {$cut + 2 * [rule licon.8]}]
    set clear [expr {[rule poly.8] + [rule poly.2]}]
    set left [list [expr {$x0 - $clear - $padw}] [expr {$x0 - $clear}]]
    set right [list [expr {$x0 + $w + $clear}] [expr {$x0 + $w + $clear + $padw}]]
    set spans {}
    foreach gate $gates name $order {
        if {$name eq "A"} {
            rect poly [lindex $left 0] [dict get $gate y1] $x0 [dict get $gate y2]
        } else {
            rect poly [expr {$x0 + $w}] [dict get $gate y1] [lindex $right 1] [dict get $gate y2]
        }
        dict lappend spans $name [list [dict get $gate y1] [dict get $gate y2]]
    }
    set terminals {}
    foreach name [list A B] {
        set rows [dict get $spans $name]
        set side [expr {$name eq "A" ? $left : $right}]
        rect poly [lindex $side 0] [lindex $rows 0 0] [lindex $side 1] [lindex $rows end 1]
        set yc [mid [lindex $rows 0 0] [lindex $rows 0 1]]
        dict set terminals gate[string tolower $name] [polycontact [mid {*}$side] $yc x]
    }

    # Dummies: a spine at each end on the right, tied on li to the outer region
    if {$dummies > 0} {
        set ends [list [lrange $gates 0 [expr {$dummies - 1}]] [lrange $gates end-[expr {$dummies - 1}] end]]
        set outer [list [lindex $regions 0] [lindex $regions end]]
        foreach group $ends region $outer {
            set y1 [dict get [lindex $group 0] y1]
            set y2 [dict get [lindex $group end] y2]
            rect poly [lindex $right 0] $y1 [lindex $right 1] $y2
            set first [lindex $group 0]
            set pad [polycontact [mid {*}$right] [mid [dict get $first y1] [dict get $first y2]] x]
            set li [dict get $region li]
            rect li [lindex $li 0] [lindex $li 1] [lindex $pad 0] [lindex $li 3]
            rect li [lindex $pad 0] [expr {min([lindex $li 1], [lindex $pad 1])}] \
                [lindex $pad 2] [expr {max([lindex $li 3], [lindex $pad 3])}]
        }
    }

    # SOURCE AND DRAINS
    # Every region gets an mcon on the chain's centre line. Drains leave on metal1 to a spine on
    # their own side, the source on a metal2 line along the chain.
    set xm [mid $x0 [expr {$x0 + $w}]]
    set ysources {}
    set strip [strip]
    set spine(DA) [lindex $left 0]
    set spine(DB) [lindex $right 1]
    set drainrows(DA) {}
    set drainrows(DB) {}
    foreach region $regions net $nets {
        set cutbox [lindex [dict get $region cuts] 0]
        set yc [mid [lindex $cutbox 1] [lindex $cutbox 3]]
        set cutm [square $xm $yc [rule ct.1]]
        rect mcon {*}$cutm
        if {$net eq "S"} {
            via1 $xm $yc x
            lappend ysources $yc
        } else {
            set pad [grow $cutm [rule m1.5] [rule m1.4]]
            set x $spine($net)
            rect metal1 [expr {min([lindex $pad 0], $x)}] [lindex $pad 1] [expr {max([lindex $pad 2], $x)}] [lindex $pad 3]
            lappend drainrows($net) $yc
        }
    }
    foreach net {DA DB} {
        set x $spine($net)
        set ys $drainrows($net)
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - $strip}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + $strip}]
        set wide [expr {$net eq "DA" ? -2 * $strip : 2 * $strip}]
        dict set terminals drain[string tolower [string index $net 1]] [rect metal1 $x $y1 [expr {$x + $wide}] $y2]
    }
    set half [expr {([rule via.1a] + 2 * [rule via.4a]) / 2.0}]
    dict set terminals source [rect metal2 [expr {$xm - $half}] [expr {[tcl::mathfunc::min {*}$ysources] - $half}] \
        [expr {$xm + $half}] [expr {[tcl::mathfunc::max {*}$ysources] + $half}]]

    # WELL
    set diff [list $x0 $y0 [expr {$x0 + $w}] [dict get $chain top]]
    set extents [list $diff [list [expr {$spine(DA) - 2 * $strip}] $y0 [expr {$spine(DB) + 2 * $strip}] [dict get $chain top]]]
    if {$well && [kind $dev well] ne {}} {
        lappend extents [well $dev $diff]
    }
    dict set terminals bbox [span $extents]
    return $terminals
}
