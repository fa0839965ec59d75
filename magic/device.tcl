# Fingers run up from -at with W along x; -w is a finger's width. The gates share a poly
# spine on the -gate side. Returns the li boxes of the gate, sources and drains, and the
# diff, well and bbox extents.
proc birlk::device {args} {
    set command birlk::device
    set options [options $command $args {dev {} w {} l {} fingers 1 at {0 0} gate right well 1}]
    dict with options {}

    # CHECKS
    lassign [check_device $command $dev $w $l] w l
    check_count $command "-fingers" $fingers
    check_point $command "-at" $at
    check_choice $command "-gate" $gate {left right}
    check_choice $command "-well" $well {0 1}

    # CHAIN
    lassign $at x0 y0
    set items [list [dict create contact 1]]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        lappend items [dict create w $w l $l] [dict create contact 1]
    }
    set chain [chain $dev $x0 $y0 $items]
    set sources {}
    set drains {}
    set index 0
    foreach region [dict get $chain regions] {
        if {$index % 2} {
            lappend drains [dict get $region li]
        } else {
            lappend sources [dict get $region li]
        }
        incr index
    }
    set gates [dict get $chain gates]

    # GATE SPINE
    # The spine keeps its contact licon.9 away from p diffusion, which also clears the li over the chain.
    set gap [rule licon.9+psdm.5a]
    set width [expr {[rule licon.1] + 2 * [rule licon.8]}]
    if {$gate eq "right"} {
        set inner [expr {$x0 + $w + $gap - [rule licon.8]}]
        set outer [expr {$inner + $width}]
    } else {
        set inner [expr {$x0 - $gap + [rule licon.8]}]
        set outer [expr {$inner - $width}]
    }
    set first [lindex $gates 0]
    set last [lindex $gates end]
    foreach one $gates {
        rect poly $inner [dict get $one y1] [expr {$gate eq "right" ? $x0 + $w : $x0}] [dict get $one y2]
    }
    set spine [rect poly $inner [dict get $first y1] $outer [dict get $last y2]]
    set middle [lindex $gates [expr {$fingers / 2}]]
    set pad [polycontact [mid $inner $outer] [mid [dict get $middle y1] [dict get $middle y2]] y]

    # WELL
    set diff [list $x0 $y0 [expr {$x0 + $w}] [dict get $chain top]]
    set wellbox {}
    if {$well && [kind $dev well] ne {}} {
        set wellbox [well $dev $diff]
    }
    set extents [list $diff $spine $pad {*}$sources {*}$drains]
    if {$wellbox ne {}} { lappend extents $wellbox }
    return [dict create gate $pad source $sources drain $drains diff $diff well $wellbox bbox [span $extents]]
}
