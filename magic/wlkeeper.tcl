namespace eval birlk::wlkeeper {
    variable sizes {
        MHK {dev nfet_g5v0d10v5 w 4.0 l 0.5}
        MPO {dev pfet_01v8 w 4.0 l 0.15}
        MNO {dev nfet_01v8_lvt w 2.0 l 0.15}
        MNS {dev nfet_g5v0d10v5 w 4.0 l 2.0}
        MPK {dev pfet_g5v0d10v5 w 1.2 l 0.5}
    }
    variable ports {WSEL SLEEP_B WWLB VNON_RETENT VBOOST VSS}
    variable pitch 6.42      ;# two rows of the array, the pitch of stacked keepers
    variable space 0.42      ;# between stacked converters, as the converter allows at this pitch
    variable rails {VSS VBOOST SLEEP_B VNON_RETENT} ;# from left to right, between the output stage and the converter
    variable rail 0.4        ;# width of a metal1 rail
    variable rail_pitch 0.6
    variable edge 0.315      ;# from the band's edge to a track's centre, half of m3.2 to the next keeper
    variable foot 0.5        ;# from the band's edges to every diffusion
    variable pad {0.2 1.4}   ;# x span of the WWLB and WSEL pads
    variable clearance 2.1   ;# nwell.8 from the keeper's VBOOST well to the converter, with margin
    variable fold 4.0        ;# every device folds into fingers of 2 um, so that the stage stays low
    namespace import ::birlk::rule ::birlk::rect ::birlk::mcon ::birlk::via1 ::birlk::via2 \
        ::birlk::pin ::birlk::tapsize ::birlk::viapad ::birlk::track ::birlk::grow ::birlk::span
}

# CHECKS
# The header MHK, the keeper MPK and MNS, the upper device of the pull-down, are thick oxide.
# The output pair MPO and MNO is thin, with MNO at the foot of the pull-down.
proc birlk::wlkeeper::check {sizes command} {
    foreach {name polarity oxide} {MHK n thick MPO p thin MNO n thin MNS n thick MPK p thick} {
        birlk::check_role $command $sizes $name $polarity $oxide
        birlk::lvlconv::check_width $command $sizes $name
    }
}

# TRACKS
# Each net of the output stage gets a horizontal metal3 track. WSEL and Y keep the heights
# that the caller fixes at the converter's pins. Every other track takes the lowest height in the band that keeps
# m3.2 from the tracks it overlaps and keeps its via stack on a rail clear of the converter's
# metal2 stubs that cross that rail. Spans and stubs are dicts net -> {x1 x2} and
# net -> {y x1 x2}.
proc birlk::wlkeeper::tracks {command fixed order spans stubs rails low high} {
    set pitch [expr {[track] + [rule m3.2]}]
    set stub [expr {[lindex [viapad] 0] / 2.0 + [rule m2.2] + [lindex [viapad] 0] / 2.0}]
    set reach [expr {[rule via2.1a] + 2 * [rule via2.5] + [rule m3.2]}]
    set tracks $fixed
    set nets [dict keys $fixed]
    foreach first $nets {
        foreach second [lrange $nets [expr {[lsearch $nets $first] + 1}] end] {
            set gap [expr {abs([dict get $fixed $first] - [dict get $fixed $second])}]
            if {$gap < $pitch - 1e-6} {
                error "$command: the converter's pins for $first and $second are [format %.3f $gap] um apart, less than the $pitch um of two tracks"
            }
        }
    }
    foreach net $order {
        lassign [dict get $spans $net] x1 x2
        set found {}
        for {set step 0} {$low + $step * 0.05 <= $high + 1e-6} {incr step} {
            set y [expr {round(($low + $step * 0.05) * 200) / 200.0}]
            set free 1
            dict for {other yo} $tracks {
                lassign [dict get $spans $other] o1 o2
                if {$o1 < $x2 + $reach - 1e-6 && $x1 < $o2 + $reach - 1e-6 && abs($y - $yo) < $pitch - 1e-6} {
                    set free 0
                    break
                }
            }
            if {$free && [dict exists $rails $net]} {
                set xr [dict get $rails $net]
                dict for {other line} $stubs {
                    lassign $line ys s1 s2
                    if {$other ne $net && $s1 < $xr && $xr < $s2 && abs($y - $ys) < $stub - 1e-6} {
                        set free 0
                        break
                    }
                }
            }
            if {$free} {
                set found $y
                break
            }
        }
        if {$found eq {}} {
            error "$command: no room for the track of $net between y = $low and $high um"
        }
        dict set tracks $net $found
    }
    return $tracks
}

proc birlk::wlkeeper::apart {value others distance} {
    foreach other $others {
        if {abs($value - $other) < $distance - 1e-6} {
            return 0
        }
    }
    return 1
}

# ROUTING
# Each terminal rises or falls on metal2 to its net's track. Metal2 columns of different nets
# stand a column apart, or the cell is refused.
proc birlk::wlkeeper::route {command terminals tracks spans} {
    set column $birlk::lvlconv::column
    set count [llength $terminals]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $terminals $i] neta xa
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $terminals $j] netb xb
            set gap [expr {abs($xa - $xb)}]
            if {$neta ne $netb && $gap < $column - 1e-6} {
                error "$command: the columns of $neta and $netb are [format %.3f $gap] um apart, less than $column um"
            }
        }
    }
    set line [expr {[lindex [viapad] 0] / 2.0}]
    set reach [expr {([rule via2.1a] + 2 * [rule via2.4]) / 2.0 + [rule via2.5] - [rule via2.4]}]
    foreach terminal $terminals {
        lassign $terminal net x y layer
        set ytrack [dict get $tracks $net]
        if {$layer eq "li"} {
            mcon $x $y
        }
        if {$layer ne "m2"} {
            via1 $x $y
        }
        if {abs($ytrack - $y) > 1e-6} {
            rect metal2 [expr {$x - $line}] $y [expr {$x + $line}] $ytrack
        }
        via2 $x $ytrack
    }
    set half [expr {[track] / 2.0}]
    dict for {net y} $tracks {
        lassign [dict get $spans $net] x1 x2
        rect metal3 [expr {$x1 - $reach}] [expr {$y - $half}] [expr {$x2 + $reach}] [expr {$y + $half}]
    }
}

# The left edge of the next device: its gate's poly keeps poly.2 from this device's gate spine,
# and its source column stands at least a column right of the gate column
proc birlk::wlkeeper::next {drawn} {
    set xg [expr {[dict get $drawn next] - $birlk::lvlconv::column}]
    set spine [expr {[rule licon.1] / 2.0 + [rule licon.8]}]
    expr {$xg + max($spine + [rule poly.2] + [rule poly.8], $birlk::lvlconv::column - $birlk::lvlconv::inset)}
}

# CELL
# The converter is turned by 90 degrees, so that its width becomes the keeper's height and its
# pins face the rails and the output stage on its left. The thick NMOS devices keep the VHK
# well and the VBOOST well apart, and the VBOOST well spans the cell's height to merge with
# the keepers above and below. A converter wider than the pitch makes the keeper taller, and
# the output stage and its tracks then keep to a band of one pitch around the pins of A and Y.
proc birlk::wlkeeper::draw {command sizes converter} {
    variable pitch
    variable space
    variable fold
    variable edge
    variable foot
    variable pad
    set column $birlk::lvlconv::column
    set inset $birlk::lvlconv::inset
    lassign [tapsize] - tapy
    set terminals {}

    # BAND
    set height [expr {max($pitch, [dict get $converter width] + $space)}]
    set yc [expr {$space / 2.0}]
    set ypins {}
    dict for {net point} [dict get $converter pins] {
        dict set ypins $net [expr {$yc + [lindex $point 0]}]
    }
    set ys [list [dict get $ypins A] [dict get $ypins Y]]
    set base [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys] - $pitch) / 2.0}]
    set base [expr {floor(min(max($base, 0.0), $height - $pitch) * 100 + 1e-6) / 100.0}]
    set y0 [expr {$base + $foot}]

    # VHK WELL
    # The output PMOS on the switched rail, thin oxide in a well of its own, with its tap above
    # it on the source column
    set enclosure [expr {[rule diff/tap.8] + 0.1}]
    set x [expr {[lindex $pad 0] + $enclosure}]
    set drawn [birlk::lvlconv::device [dict get $sizes MPO] $x $y0 {VHK Y WWLB} $fold]
    lappend terminals {*}[dict get $drawn terminals]
    set tapped [birlk::lvlconv::tap pfet_01v8 VHK [expr {$x + $inset}] \
        [expr {[lindex [dict get $drawn diff] 3] + [rule difftap.3] + 0.1 + $tapy / 2.0}]]
    lappend terminals [dict get $tapped terminal]
    set well [grow [span [list [dict get $drawn diff] [dict get $tapped diff]]] $enclosure]
    rect nwell {*}$well
    set tops [list MPO [lindex [dict get $tapped diff] 3]]

    # THIN NMOS
    # MNO has no tap of its own, because the thick devices' tap keeps it inside LU.2.
    set x [expr {max([next $drawn], [lindex $well 2] + [rule diff/tap.9] + 0.1)}]
    set drawn [birlk::lvlconv::device [dict get $sizes MNO] $x $y0 {VSS Y M} $fold]
    lappend terminals {*}[dict get $drawn terminals]
    lappend tops MNO [lindex [dict get $drawn diff] 3]

    # THICK NMOS
    # MNS between WWLB and M, then the header MHK with the substrate tap above it, on a column
    # of its own between MHK's source and drain
    set x [expr {max([next $drawn], [lindex [dict get $drawn diff] 2] + [birlk::bit10t::lv_to_mv] + 0.6)}]
    set drawn [birlk::lvlconv::device [dict get $sizes MNS] $x $y0 {M SLEEP_B WWLB} $fold]
    lappend terminals {*}[dict get $drawn terminals]
    lappend tops MNS [lindex [dict get $drawn diff] 3]
    set x [next $drawn]
    set drawn [birlk::lvlconv::device [dict get $sizes MHK] $x $y0 {VHK SLEEP_B VBOOST} $fold]
    lappend terminals {*}[dict get $drawn terminals]
    lassign [dict get $drawn diff] x1 - x2 top
    set tapped [birlk::lvlconv::tap nfet_g5v0d10v5 VSS [birlk::mid $x1 $x2] \
        [expr {$top + [rule hvdifftap.18] + 0.1 + $tapy / 2.0}]]
    lappend terminals [dict get $tapped terminal]
    lappend tops MHK [lindex [dict get $tapped diff] 3]

    # VBOOST WELL
    # The keeper with its tap above it on the source column. The well spans the cell's height.
    set enclosure [expr {max([rule diff/tap.17], [rule diff/tap.19]) + 0.1}]
    set x [expr {max([next $drawn], $x2 + [rule hvdifftap.18] + 0.1 + $enclosure)}]
    set drawn [birlk::lvlconv::device [dict get $sizes MPK] $x $y0 {VBOOST SLEEP_B WWLB} $fold]
    lappend terminals {*}[dict get $drawn terminals]
    set tapped [birlk::lvlconv::tap pfet_g5v0d10v5 VBOOST [expr {$x + $inset}] \
        [expr {[lindex [dict get $drawn diff] 3] + [rule hvdifftap.18] + 0.1 + $tapy / 2.0}]]
    lappend terminals [dict get $tapped terminal]
    lappend tops MPK [lindex [dict get $tapped diff] 3]
    lassign [grow [span [list [dict get $drawn diff] [dict get $tapped diff]]] $enclosure] x1 - x2 -
    set boost [list $x1 0.0 $x2 $height]

    # PITCH
    # The VHK well keeps nwell.2a from the well of the keeper above.
    foreach {name top} $tops {
        if {$top > $base + $pitch - $foot + 1e-6} {
            error "$command: $name reaches [format %.3f [expr {$top - $base + $foot}]] um with its margins, more than the keeper's pitch of $pitch um"
        }
    }
    lassign $well - bottom - top
    if {$top - $bottom > $pitch - [rule nwell.2a] + 1e-6} {
        error "$command: the VHK well is [format %.3f [expr {$top - $bottom}]] um tall, more than the keeper's pitch of $pitch um leaves beside the next keeper's"
    }
    rect nwell {*}$boost

    # RAILS
    # A and Y are picked up from their stubs over the first rail, right of the last metal2 column.
    set xpick [expr {[next $drawn] + $column - $inset}]
    set rails {}
    set x $xpick
    foreach net $birlk::wlkeeper::rails {
        dict set rails $net $x
        set x [expr {$x + $birlk::wlkeeper::rail_pitch}]
    }
    set xlast [expr {$x - $birlk::wlkeeper::rail_pitch + $birlk::wlkeeper::rail / 2.0}]

    # CONVERTER
    # Turned by 270 degrees in Magic's sense, a point (u, v) of the converter lands on
    # (xc + height - v, yc + u), so its upper edge with the pins faces left at xc.
    lassign [dict get $converter boost] - - - v2
    set hc [dict get $converter height]
    set xc [expr {max($xlast + 0.5, [lindex $boost 2] + $birlk::wlkeeper::clearance - $hc + $v2)}]
    set xc [expr {ceil($xc * 100 - 1e-6) / 100.0}]
    box values 0i 0i 0i 0i
    getcell lvlconv 270 child 0i 0i parent [birlk::grid [expr {$xc + $hc}]]i [birlk::grid $yc]i
    set width [expr {$xc + $hc}]

    # STUBS
    # Each used pin of the converter goes on metal2 to its rail, or for A and Y to the pick-up.
    set stubs {}
    foreach net {A Y SLEEP_B VNON_RETENT VBOOST VSS} {
        set x [expr {$net in {A Y} ? $xpick : [dict get $rails $net]}]
        dict set stubs $net [list [dict get $ypins $net] $x $xc]
    }

    # TRACKS
    set spans {}
    set xs [dict create WSEL $xpick Y $xpick]
    foreach terminal $terminals {
        lassign $terminal net x
        dict lappend xs $net $x
    }
    dict for {net list} $xs {
        dict set spans $net [list [tcl::mathfunc::min {*}$list] [tcl::mathfunc::max {*}$list]]
    }
    foreach net {WSEL WWLB} {
        dict set spans $net [list [expr {[lindex $pad 0] + 0.2}] [lindex [dict get $spans $net] 1]]
    }
    dict for {net x} $rails {
        if {[dict exists $spans $net]} {
            dict set spans $net [list [lindex [dict get $spans $net] 0] $x]
        }
    }
    # Y's track moves off its pin by up to a tenth of a micron where the converter's pins of A
    # and Y stand closer than two tracks; the via2 pad still covers the stub.
    set ya [dict get $ypins A]
    set yy [dict get $ypins Y]
    set shortfall [expr {[track] + [rule m3.2] - abs($yy - $ya)}]
    if {$shortfall > 1e-6 && $shortfall < 0.1 + 1e-6} {
        set yy [expr {$yy > $ya ? $yy + $shortfall : $yy - $shortfall}]
        set yy [expr {round($yy * 200) / 200.0}]
    }
    set fixed [dict create WSEL $ya Y $yy]
    set tracks [tracks $command $fixed {WWLB VSS SLEEP_B VHK VBOOST M} $spans $stubs $rails \
        [expr {$base + $edge}] [expr {$base + $pitch - $edge}]]
    route $command $terminals $tracks $spans
    foreach net {WSEL Y} {
        via2 $xpick [dict get $tracks $net]
    }

    # STUBS AND RAILS
    set line [expr {[lindex [viapad] 0] / 2.0}]
    set reach [expr {([rule via2.1a] + 2 * [rule via2.4]) / 2.0 + [rule via2.5] - [rule via2.4]}]
    set vias {}
    dict for {net stub} $stubs {
        lassign $stub y x1 x2
        rect metal2 [expr {$x1 - $reach}] [expr {$y - $line}] [expr {$x2 + 0.2}] [expr {$y + $line}]
        if {$net ni {A Y}} {
            via1 $x1 $y
            dict lappend vias $net $y
        }
    }
    dict for {net x} $rails {
        if {[dict exists $tracks $net]} {
            set y [dict get $tracks $net]
            via1 $x $y
            via2 $x $y
            dict lappend vias $net $y
        }
        rect metal1 [expr {$x - $birlk::wlkeeper::rail / 2.0}] 0 [expr {$x + $birlk::wlkeeper::rail / 2.0}] $height
    }

    # PORTS
    # WSEL and WWLB are labelled on their pads at the left ends of their tracks, the rails clear
    # of their vias.
    set half [expr {[track] / 2.0}]
    set pads {}
    set index 0
    foreach net $birlk::wlkeeper::ports {
        incr index
        if {$net in {WSEL WWLB}} {
            set y [dict get $tracks $net]
            rect metal3 [lindex $pad 0] [expr {$y - $half}] [lindex $pad 1] [expr {$y + $half}]
            set x [birlk::mid {*}$pad]
            pin $net metal3 $x $y $index
            dict set pads $net [list [format %.3f $x] [format %.3f $y]]
        } else {
            set x [dict get $rails $net]
            set y 0.2
            while {![apart $y [dict get $vias $net] 0.4]} {
                set y [expr {$y + 0.05}]
            }
            pin $net metal1 $x $y $index
        }
    }
    dict for {net x} $rails {
        dict set rails $net [format %.3f $x]
    }
    return [dict create width [format %.2f $width] height [format %.2f $height] pads $pads rails $rails]
}

proc birlk::cells::wlkeeper {args} {
    set command "birlk::cell wlkeeper"
    set options [birlk::options $command $args {sizes {} converter {}}]
    set sizes [birlk::merge_sizes $command $birlk::wlkeeper::sizes [dict get $options sizes]]
    birlk::wlkeeper::check $sizes $command
    set converter [birlk::cells::lvlconv -sizes [dict get $options converter]]
    birlk::start wlkeeper
    return [birlk::wlkeeper::draw $command $sizes $converter]
}
