namespace eval birlk::lvlconv {
    variable sizes {
        MP0 {dev pfet_01v8_lvt w 2.0 l 0.35}
        MN0 {dev nfet_01v8_lvt w 6.0 l 0.15}
        MN1 {dev nfet_01v8_lvt w 12.0 l 0.15}
        MN2 {dev nfet_01v8_lvt w 12.0 l 0.15}
        MD {dev nfet_01v8 w 2.0 l 1.0}
        MC1 {dev nfet_g5v0d10v5 w 2.0 l 2.0}
        MC2 {dev nfet_g5v0d10v5 w 2.0 l 2.0}
        MH {dev nfet_g5v0d10v5 w 2.0 l 0.5}
        MK {dev nfet_g5v0d10v5 w 1.2 l 0.5}
        MP1 {dev pfet_01v8_lvt w 1.2 l 0.35}
        MP2 {dev pfet_01v8_lvt w 1.2 l 0.35}
        MQ1 {dev pfet_01v8 w 1.2 l 0.15}
        MQ2 {dev pfet_01v8 w 1.2 l 0.15}
        MS {dev pfet_g5v0d10v5 w 2.4 l 0.5}
    }
    variable ports {A SLEEP_B Y YB VNON_RETENT VBOOST VSS}
    variable column 0.6   ;# between metal2 lines of different nets
    variable inset 0.3    ;# of a source or drain contact from the diffusion edge
    variable finger 2.0   ;# a short device wider than two of these is folded into fingers at least this wide
    variable fold 0.5     ;# the longest L that is folded, so that the row stays as low as its long devices
    variable plan {
        MP0 {VNON_RETENT A AB}
        MN0 {VSS A AB} MN1 {VSS A N1} MN2 {VSS AB N2} MD {VSS VH VSS}
        MP1 {VH Y X1} MQ1 {X1 A YB} MP2 {VH YB X2} MQ2 {X2 AB Y}
        MH {VBOOST SLEEP_B VH} MC1 {N1 SLEEP_B YB} MK {VSS YB N2} MC2 {N2 SLEEP_B Y}
        MS {VBOOST VNON_RETENT YB}
    } ;# each device's {bottom gate top} in the slice
    variable order {{AB SLEEP_B} VNON_RETENT VBOOST VH N1 N2 VSS YB A Y} ;# the slice's metal2 columns from the left
    variable width 5.5    ;# of the slice
    variable pitch 0.46   ;# a column's via1 pad clears the gate's via1 pad on the next column
    variable left 0.45    ;# of the first column from the left edge
    variable edge 0.27    ;# of any diffusion from the slice's edges
    variable tile 6.42    ;# the pitch at which a parent sets slices side by side
    namespace import ::birlk::rule ::birlk::rect ::birlk::polycontact ::birlk::mcon ::birlk::via1 \
        ::birlk::via2 ::birlk::pin ::birlk::mid ::birlk::tapsize ::birlk::viapad ::birlk::track \
        ::birlk::grow ::birlk::square ::birlk::span
}

# CHECKS
# Each device has its polarity, its oxide and its input role fixed by the circuit. Each
# device, or each finger of a folded one, holds its source and drain contacts apart. The
# floorplan across the slice is worked out here as well, so sizes that it cannot hold are
# refused before anything is drawn.
proc birlk::lvlconv::check {sizes command} {
    set roles {
        MP0 {p thin} MN0 {n thin} MN1 {n thin} MN2 {n thin} MD {n thin}
        MC1 {n thick} MC2 {n thick} MH {n thick} MK {n thick}
        MP1 {p thin} MP2 {p thin} MQ1 {p thin} MQ2 {p thin} MS {p thick}
    }
    dict for {name role} $roles {
        birlk::check_role $command $sizes $name {*}$role
        birlk::lvlconv::check_width $command $sizes $name
    }
    birlk::lvlconv::arrange $command $sizes
}

# W of a device is at least the two contact insets and a column apart
proc birlk::lvlconv::check_width {command sizes name} {
    set least [expr {2 * $birlk::lvlconv::inset + $birlk::lvlconv::column}]
    if {[dict get $sizes $name w] < $least - 1e-9} {
        error "$command: W of $name must be at least $least um to hold its source and drain contacts apart"
    }
}

# DEVICES
# The procedures of this section serve the wordline keeper's row. The converter itself is
# drawn as a slice (SLICE).

# The number of fingers of a device: a device of L up to fold (by default the cell's) is split
# into as many fingers of at least `finger` as its W holds on the 5 nm grid; a longer one stays
# whole.
proc birlk::lvlconv::fingers {size {fold {}}} {
    if {$fold eq {}} {
        set fold $birlk::lvlconv::fold
    }
    set w [dict get $size w]
    if {[dict get $size l] > $fold + 1e-9} {
        return 1
    }
    for {set count [expr {int(floor($w / $birlk::lvlconv::finger + 1e-9))}]} {$count > 1} {incr count -1} {
        set part [expr {double($w) / $count * 200}]
        if {abs($part - round($part)) < 1e-6} {
            return $count
        }
    }
    return 1
}

# A device with its gate spine on the right; source and drain contacts sit inset from the
# diffusion's edges so that each terminal has a metal2 column of its own. A folded device has
# its sources and its drains each on one column.
proc birlk::lvlconv::device {size x0 y0 nets {fold {}}} {
    lassign $nets source gate drain
    set count [fingers $size $fold]
    set w [expr {double([dict get $size w]) / $count}]
    set w [expr {round($w * 200) / 200.0}]
    set drawn [birlk::device -dev [dict get $size dev] -w $w -l [dict get $size l] -fingers $count \
        -at [list $x0 $y0] -well 0]
    set inset $birlk::lvlconv::inset
    set terminals {}
    foreach net [list $source $drain] key {source drain} x [list [expr {$x0 + $inset}] [expr {$x0 + $w - $inset}]] {
        foreach box [dict get $drawn $key] {
            lappend terminals [list $net $x [mid [lindex $box 1] [lindex $box 3]] li]
        }
    }
    set pad [dict get $drawn gate]
    set xg [mid [lindex $pad 0] [lindex $pad 2]]
    lappend terminals [list $gate $xg [mid [lindex $pad 1] [lindex $pad 3]] li]
    return [dict create terminals $terminals diff [dict get $drawn diff] next [expr {$xg + $birlk::lvlconv::column}]]
}

proc birlk::lvlconv::tap {kind net x y} {
    lassign [tapsize] tapx tapy
    set box [list [expr {$x - $tapx / 2.0}] [expr {$y - $tapy / 2.0}] [expr {$x + $tapx / 2.0}] [expr {$y + $tapy / 2.0}]]
    rect [birlk::kind $kind tap] {*}$box
    rect [birlk::kind $kind tapcontact] {*}[square $x $y [rule licon.1]]
    rect li {*}[grow [square $x $y [rule licon.1]] [rule li.5] 0]
    return [dict create terminal [list $net $x $y li] diff $box]
}

# SLICE
# The converter is a slice: its devices stand one above the other with their gates across the
# slice, and every net has a metal2 column along it. A device's gate spine lies on the column
# of its gate net, and its sources and drains land on columns on the far side of that spine.

# Columns from the left edge; nets that share a column follow one another along it
proc birlk::lvlconv::columns {} {
    set columns {}
    set x $birlk::lvlconv::left
    foreach nets $birlk::lvlconv::order {
        foreach net $nets {
            dict set columns $net [expr {round($x * 200) / 200.0}]
        }
        set x [expr {$x + $birlk::lvlconv::pitch}]
    }
    return $columns
}

# From a diffusion's edge to the centre of its gate spine
proc birlk::lvlconv::spine {} {
    expr {[rule licon.9+psdm.5a] + [rule licon.1] / 2.0}
}

# The side of a device's spine, from its nets {bottom gate top}: the columns of its sources and
# drains lie on the other side, at least a pitch from the gate's.
proc birlk::lvlconv::side {command name nets} {
    set columns [columns]
    lassign $nets bottom gate top
    set xgate [dict get $columns $gate]
    set side {}
    foreach net [list $bottom $top] {
        if {![dict exists $columns $net]} {
            continue
        }
        set x [dict get $columns $net]
        set here [expr {$x < $xgate ? "right" : "left"}]
        if {abs($x - $xgate) < $birlk::lvlconv::pitch - 1e-6 || $side ne {} && $here ne $side} {
            error "$command: the column of $net does not lie on one side of the gate column of $name"
        }
        set side $here
    }
    return $side
}

# How far diffusion of a kind stays from the slice's sides. A well keeps half its spacing to
# the well of a slice beside it at the tiling pitch.
proc birlk::lvlconv::edge_of {kind} {
    set edge $birlk::lvlconv::edge
    if {[birlk::kind $kind well] eq {}} {
        return $edge
    }
    set gap [expr {$birlk::lvlconv::tile - $birlk::lvlconv::width}]
    set space [rule [expr {[birlk::kind $kind thick] ? "nwell.8" : "nwell.2a"}]]
    expr {max($edge, ($space - $gap) / 2.0 + [birlk::well_enclosure $kind])}
}

# The fewest fingers of at most room on the 5 nm grid, with an odd count when odd is 1 and an
# even one when it is 0. Returns {count finger}.
proc birlk::lvlconv::divide {command sizes name room {odd {}}} {
    set size [dict get $sizes $name]
    set w [dict get $size w]
    set wmin [birlk::wmin [dict get $size dev]]
    for {set count [expr {max(1, int(ceil($w / $room - 1e-9)))}]} {$w / $count >= $wmin - 1e-9} {incr count} {
        if {$odd ne {} && $count % 2 != $odd} {
            continue
        }
        set part [expr {double($w) / $count * 200}]
        if {abs($part - round($part)) < 1e-6} {
            return [list $count [expr {round($part) / 200.0}]]
        }
    }
    error "$command: W of $name does not split into fingers of at most [format %.2f $room] um on the 5 nm grid"
}

# The slice's floorplan across: for every device its nets, side, fingers, finger width and the
# left edge of its diffusion. The thin NMOS devices share one diffusion with a VSS region between
# neighbours, each series device shares its node with its latch device, and MC2 stands beside
# MC1 on the same gates when both have one L and one number of fingers.
proc birlk::lvlconv::arrange {command sizes} {
    variable plan
    set columns [columns]
    set spine [spine]
    set width $birlk::lvlconv::width
    set placed {}

    # CHAINS
    # A chain of devices shares its left edge, set by the spines on the left, or by the
    # narrowest room when all spines are on the right.
    foreach chain {MP0 {MN0 MN1 MN2} MD {MP1 MQ1} {MP2 MQ2} MH MC1 MK MS} {
        set edge [edge_of [dict get $sizes [lindex $chain 0] dev]]
        set sides {}
        set x0 {}
        foreach name $chain {
            set side [side $command $name [dict get $plan $name]]
            dict set sides $name $side
            if {$side eq "left"} {
                set xgate [dict get $columns [lindex [dict get $plan $name] 1]]
                set x0 [expr {$x0 eq {} ? $xgate + $spine : max($x0, $xgate + $spine)}]
            }
        }
        set last [lindex $chain end]
        set fits {}
        foreach name $chain {
            set xgate [dict get $columns [lindex [dict get $plan $name] 1]]
            if {[dict get $sides $name] eq "left"} {
                set room [expr {$width - $edge - $x0}]
            } elseif {$x0 ne {}} {
                set room [expr {$xgate - $spine - $x0}]
            } else {
                set room [expr {$xgate - $spine - $edge}]
            }
            # A device inside a chain ends on the net that begins the next one.
            set odd {}
            if {$name ne $last} {
                lassign [dict get $plan $name] bottom - top
                set next [lindex [dict get $plan [lindex $chain [lsearch -exact $chain $name]+1]] 0]
                set odd [expr {$next eq $top ? 1 : $next eq $bottom ? 0 : -1}]
                if {$odd < 0} {
                    error "$command: $name and the device above it share no net"
                }
            }
            if {$room < [birlk::wmin [dict get $sizes $name dev]] - 1e-9} {
                error "$command: $name has no room beside its gate spine"
            }
            dict set fits $name [divide $command $sizes $name $room $odd]
            # A node without a column is only the diffusion that a series pair shares.
            foreach net [lreplace [dict get $plan $name] 1 1] {
                if {![dict exists $columns $net] && [lindex [dict get $fits $name] 0] > 1} {
                    error "$command: W of $name must be at most [format %.2f $room] um, one finger on its node $net"
                }
            }
        }
        # A right spine clears the fingers of its own group of devices, and those of the
        # neighbour beside the gate that carries its contact, whose pad reaches past the gate.
        set bounds {}
        foreach group [groups [lmap name $chain { list $name [list [lindex [dict get $plan $name] 1] [dict get $sides $name]] }]] {
            lassign $group key members
            lassign $key gate side
            if {$side ne "right"} {
                continue
            }
            set gates 0
            set widths {}
            foreach name $members {
                lassign [dict get $fits $name] count w
                incr gates $count
                lappend widths $w
            }
            set first [lsearch -exact $chain [lindex $members 0]]
            set last [lsearch -exact $chain [lindex $members end]]
            set pad [expr {$gates / 2}]
            if {$pad == 0 && $first > 0} {
                lappend widths [lindex [dict get $fits [lindex $chain $first-1]] 1]
            }
            if {$pad == $gates - 1 && $last < [llength $chain] - 1} {
                lappend widths [lindex [dict get $fits [lindex $chain $last+1]] 1]
            }
            lappend bounds [list [expr {[dict get $columns $gate] - $spine}] [tcl::mathfunc::max {*}$widths] [lindex $members 0]]
        }
        if {$x0 eq {}} {
            set x0 $width
            foreach bound $bounds {
                set x0 [expr {min($x0, [lindex $bound 0] - [lindex $bound 1])}]
            }
        }
        foreach bound $bounds {
            lassign $bound limit w name
            if {$x0 + $w > $limit + 1e-6 || $x0 < $edge - 1e-6} {
                error "$command: the devices beside $name do not fit left of its gate spine; make them narrower"
            }
        }
        foreach name $chain {
            dict set placed $name [list [dict get $plan $name] [dict get $sides $name] {*}[dict get $fits $name] $x0]
        }
    }

    # BESIDE
    set edge $birlk::lvlconv::edge
    lassign [dict get $placed MC1] - - count w x0
    set nets [dict get $plan MC2]
    set side [side $command MC2 $nets]
    set beside [expr {$x0 + $w + [rule diff/tap.15a]}]
    set w2 [expr {double([dict get $sizes MC2 w]) / $count}]
    if {$side eq "left" && [dict get $sizes MC1 l] == [dict get $sizes MC2 l]
            && abs($w2 * 200 - round($w2 * 200)) < 1e-6 && $beside + $w2 <= $width - $edge + 1e-6} {
        dict set placed MC2 [list $nets $side $count [expr {round($w2 * 200) / 200.0}] $beside beside]
    } else {
        set xgate [dict get $columns [lindex $nets 1]]
        set room [expr {$side eq "left" ? $width - $edge - $xgate - $spine : $xgate - $spine - $edge}]
        lassign [divide $command $sizes MC2 $room] count w
        dict set placed MC2 [list $nets $side $count $w [expr {$side eq "left" ? $xgate + $spine : $xgate - $spine - $w}]]
    }

    # MK BESIDE MH
    # MH on the left spine and MK on the right one share a row when both fold to fit between
    # the spines, MK's tap standing past its spine. The folds with the lowest row win.
    lassign [dict get $placed MH] hnets hside - - x0
    lassign [dict get $placed MK] knets kside
    set gate [dict get $columns [lindex $knets 1]]
    set best {}
    if {$hside eq "left" && $kside eq "right"} {
        for {set hcount 1} {$hcount <= 4} {incr hcount} {
            for {set kcount 1} {$kcount <= 4} {incr kcount} {
                set wh [fold $sizes MH $hcount]
                set wk [fold $sizes MK $kcount]
                if {$wh eq {} || $wk eq {}} {
                    continue
                }
                set xk [expr {$gate - $spine - $wk}]
                # Gates of the two that do not line up keep poly.2 between their ends.
                if {$xk < $x0 + $wh + max([rule diff/tap.15a], 2 * [rule poly.8] + [rule poly.2]) - 1e-6} {
                    continue
                }
                set tall [expr {max([stack_height $hcount [dict get $sizes MH l]], [stack_height $kcount [dict get $sizes MK l]])}]
                if {$best eq {} || $tall < [lindex $best 0] - 1e-6} {
                    set best [list $tall $hcount $wh $kcount $wk $xk]
                }
            }
        }
    }
    if {$best ne {}} {
        lassign $best - hcount wh kcount wk xk
        dict set placed MH [list $hnets $hside $hcount $wh $x0]
        dict set placed MK [list $knets $kside $kcount $wk $xk beside]
    }

    # TAPS
    # Beside the bottom region of a device, inside the slice
    lassign [tapsize] tapx
    set beside [expr {[lindex [dict get $placed MK] 5] eq "beside"}]
    foreach {name side space} [list MP0 left [rule difftap.3] MD right [rule difftap.3] MP1 left [rule difftap.3] \
            MK [expr {$beside ? "right" : "left"}] [expr {$beside ? [past MK $placed] : [rule diff/tap.15b]}] \
            MS [expr {[lindex [dict get $placed MS] 1] eq "right" ? "left" : "right"}] [rule difftap.3]] {
        lassign [dict get $placed $name] - - - w x0
        set edge [edge_of [dict get $sizes $name dev]]
        if {$side eq "left" && $x0 - $space - $tapx < $edge - 1e-6 || $side eq "right" && $x0 + $w + $space + $tapx > $width - $edge + 1e-6} {
            error "$command: the tap beside $name does not fit the slice; make $name narrower"
        }
    }

    return $placed
}

# Neighbours with one key, from pairs {name key}; returns {key names} for each run
proc birlk::lvlconv::groups {pairs} {
    set groups {}
    foreach pair $pairs {
        lassign $pair name key
        if {[llength $groups] && [lindex $groups end 0] eq $key} {
            lset groups end 1 [concat [lindex $groups end 1] $name]
        } else {
            lappend groups [list $key $name]
        }
    }
    return $groups
}

# The finger width of a device split into count fingers, or nothing when that width is off the
# 5 nm grid or below the kit's minimum
proc birlk::lvlconv::fold {sizes name count} {
    set w [expr {double([dict get $sizes $name w]) / $count}]
    if {abs($w * 200 - round($w * 200)) > 1e-6 || $w < [birlk::wmin [dict get $sizes $name dev]] - 1e-9} {
        return {}
    }
    expr {round($w * 200) / 200.0}
}

# The height of count fingers of length l with a contact between each two
proc birlk::lvlconv::stack_height {count l} {
    set end [expr {[rule licon.11] + [rule licon.1] + [rule licon.5a]}]
    set inner [expr {2 * [rule licon.11] + [rule licon.1]}]
    expr {2 * $end + ($count - 1) * $inner + $count * $l}
}

# From the right edge of a device's diffusion to a tap past its gate spine, as far from the
# gate contact as a diffusion must be
proc birlk::lvlconv::past {name placed} {
    lassign [dict get $placed $name] nets - - w x0
    set gate [dict get [columns] [lindex $nets 1]]
    expr {$gate + [rule licon.1] / 2.0 + [rule licon.9+psdm.5a] - $x0 - $w}
}

# A chain of devices upwards from y0, as arranged. Returns the li boxes of its regions from the
# bottom with their nets, the diffusion box and the lands {net y}.
proc birlk::lvlconv::put {sizes arranged names y0} {
    set columns [columns]
    set items [list [dict create contact 1]]
    set nets {}
    set gates {}
    set kind [dict get $sizes [lindex $names 0] dev]
    foreach name $names {
        lassign [dict get $arranged $name] devnets side count w x0
        lassign $devnets bottom gate top
        if {![llength $nets]} {
            lappend nets $bottom
        }
        if {[birlk::kind [dict get $sizes $name dev] diff] ne [birlk::kind $kind diff]} {
            error "birlk::lvlconv: $name cannot share the diffusion of [lindex $names 0]"
        }
        for {set index 0} {$index < $count} {incr index} {
            set net [expr {$index % 2 ? $bottom : $top}]
            set region [dict create contact 1]
            # A shared node without a column stays bare, lvtn.3b and the lvt gate's lvtn.4b
            # long, which is shorter than two contacted ends.
            if {![dict exists $columns $net]} {
                set region [dict create contact 0 length [rule lvtn.3b+lvtn.4b]]
            }
            lappend items [dict create w $w l [dict get $sizes $name l]] $region
            lappend nets $net
            lappend gates $name
        }
    }
    set chain [birlk::chain $kind $x0 $y0 $items]
    foreach one [dict get $chain gates] owner $gates {
        set type [birlk::kind [dict get $sizes $owner dev] gate]
        if {$type ne [birlk::kind $kind gate]} {
            rect $type [dict get $one x1] [dict get $one y1] [dict get $one x2] [dict get $one y2]
        }
    }

    # GATE SPINES
    # Neighbours on one gate net share a spine and its contact.
    set half [expr {([rule licon.1] + 2 * [rule licon.8]) / 2.0}]
    set lands {}
    set right $x0
    foreach name $names {
        set right [expr {max($right, $x0 + [lindex [dict get $arranged $name] 3])}]
    }
    foreach group [groups [lmap name $names { list $name [list [lindex [dict get $arranged $name] 0 1] [lindex [dict get $arranged $name] 1]] }]] {
        lassign $group key members
        lassign $key gate side
        set xgate [dict get $columns $gate]
        set mine {}
        foreach one [dict get $chain gates] owner $gates {
            if {$owner in $members} {
                lappend mine $one
                set w [lindex [dict get $arranged $owner] 3]
                set from [expr {$side eq "right" ? $x0 + $w : $x0}]
                set to [expr {$side eq "right" ? $xgate + $half : $xgate - $half}]
                rect poly $from [dict get $one y1] $to [dict get $one y2]
            }
        }
        rect poly [expr {$xgate - $half}] [dict get [lindex $mine 0] y1] [expr {$xgate + $half}] [dict get [lindex $mine end] y2]
        set middle [lindex $mine [expr {[llength $mine] / 2}]]
        set pad [polycontact $xgate [mid [dict get $middle y1] [dict get $middle y2]] y]
        lappend lands $gate [land $pad $xgate]
    }

    # LANDS
    set regions {}
    foreach region [dict get $chain regions] net $nets {
        if {![dict exists $region li]} {
            lappend regions [list $net {}]
            continue
        }
        set box [dict get $region li]
        lappend regions [list $net $box]
        if {[dict exists $columns $net]} {
            lappend lands $net [land $box [dict get $columns $net]]
        }
    }
    return [dict create regions $regions diff [list $x0 $y0 $right [dict get $chain top]] lands $lands]
}

# An mcon on the li box where the column crosses it, or at the box's nearer end with a metal1
# strip to the column, then a via1 onto the column. Returns the height of the land.
proc birlk::lvlconv::land {box x} {
    lassign $box x1 y1 x2 y2
    set y [mid $y1 $y2]
    set cut [expr {[rule ct.1] / 2.0}]
    set xm [expr {min(max($x, $x1 + $cut), $x2 - $cut)}]
    rect mcon {*}[square $xm $y [rule ct.1]]
    if {abs($xm - $x) > 1e-6} {
        set drawn [expr {[rule via.1a] + 2 * [rule via.4a]}]
        set reach [expr {$drawn / 2.0 + [rule via.5a] - [rule via.4a]}]
        rect metal1 [expr {min($x, $xm) - $reach}] [expr {$y - $drawn / 2.0}] [expr {max($x, $xm) + $reach}] [expr {$y + $drawn / 2.0}]
    }
    via1 $x $y x
    return $y
}

# A tap beside a region of the same net, space away from the diffusion on the given side;
# it shares the region's land.
proc birlk::lvlconv::tap_beside {kind net region diff side space} {
    lassign [tapsize] tapx tapy
    lassign [lindex $region 1] - y1 - y2
    set y [mid $y1 $y2]
    if {$side eq "left"} {
        set x [expr {[lindex $diff 0] - $space - $tapx / 2.0}]
    } else {
        set x [expr {[lindex $diff 2] + $space + $tapx / 2.0}]
    }
    set x [expr {round($x * 200) / 200.0}]
    set tapped [tap $kind $net $x $y]
    set box [grow [square $x $y [rule licon.1]] [rule li.5] 0]
    rect li {*}[span [list $box [lindex $region 1]]]
    return [dict get $tapped diff]
}

# How far a tap beside a bottom region reaches below the device's diffusion
proc birlk::lvlconv::sag {} {
    lassign [tapsize] tapx tapy
    expr {$tapy / 2.0 - [rule licon.1] / 2.0 - [rule licon.5a]}
}

# Points in order moved apart to at least space, those flagged in fixed staying put and each
# of the others as little as the fixed ones allow: the mean of the spreads pushed to the right
# and to the left within the bounds that the fixed points set, on the 5 nm grid. Returns
# nothing when the fixed points leave no room.
proc birlk::lvlconv::spread {xs space {fixed {}}} {
    set count [llength $xs]
    if {$fixed eq {}} {
        set fixed [lrepeat $count 0]
    }
    set low {}
    set bound -1e9
    foreach x $xs stay $fixed {
        set bound [expr {$stay ? $x : $bound + $space}]
        lappend low $bound
    }
    set high {}
    set bound 1e9
    foreach x [lreverse $xs] stay [lreverse $fixed] {
        set bound [expr {$stay ? $x : $bound - $space}]
        lappend high $bound
    }
    set high [lreverse $high]
    set clamped {}
    foreach x $xs a $low b $high {
        if {$a > $b + 1e-6} {
            return {}
        }
        lappend clamped [expr {min(max($x, $a), $b)}]
    }
    set right {}
    foreach x $clamped stay $fixed {
        lappend right [expr {$stay || ![llength $right] ? $x : max($x, [lindex $right end] + $space)}]
    }
    set left {}
    foreach x [lreverse $clamped] stay [lreverse $fixed] {
        lappend left [expr {$stay || ![llength $left] ? $x : min($x, [lindex $left end] - $space)}]
    }
    set placed {}
    foreach a $right b [lreverse $left] stay $fixed limit $high {
        set x [expr {$stay ? $a : floor(($a + $b) * 100 + 1e-6) / 200.0}]
        if {[llength $placed] && !$stay} {
            set x [expr {max($x, [lindex $placed end] + $space)}]
        }
        if {[llength $placed] && $x < [lindex $placed end] + $space - 1e-6 || $x > $limit + 1e-6} {
            return {}
        }
        lappend placed $x
    }
    return $placed
}

# The level at which each line of width moves from xs to its place, 0 for a line that stays.
# Lines are taken from the left; one moves at a level when its band, old and new place
# together, clears its left neighbour as that stands at this level and its right neighbour
# where it stands before.
proc birlk::lvlconv::jogs {xs places width} {
    set count [llength $xs]
    set now $xs
    set levels [lrepeat $count 0]
    set gap [rule m2.2]
    set half [expr {$width / 2.0}]
    for {set level 1} {[lsearch -exact [lmap a $now b $places { expr {abs($a - $b) < 1e-6} }] 0] >= 0} {incr level} {
        if {$level > $count} {
            error "birlk::lvlconv: the pins do not spread"
        }
        set bands {}
        for {set index 0} {$index < $count} {incr index} {
            set x [lindex $now $index]
            set to [lindex $places $index]
            set band [list [expr {min($x, $to) - $half}] [expr {max($x, $to) + $half}]]
            set clear [expr {abs($x - $to) > 1e-6}]
            if {$index > 0 && [lindex $band 0] - [lindex $bands end 1] < $gap - 1e-6} {
                set clear 0
            }
            if {$index < $count - 1 && [lindex $now $index+1] - $half - [lindex $band 1] < $gap - 1e-6} {
                set clear 0
            }
            if {$clear} {
                lset levels $index $level
                lset now $index $to
            } else {
                set band [list [expr {[lindex $now $index] - $half}] [expr {[lindex $now $index] + $half}]]
            }
            lappend bands $band
        }
    }
    return $levels
}

proc birlk::lvlconv::top_of {boxes} {
    tcl::mathfunc::max {*}[lmap box $boxes { lindex $box 3 }]
}

# CELL
# From the bottom: the VNON_RETENT well with MP0, the thin NMOS devices, the VH well with the
# latch, the thick NMOS devices and the VBOOST well with MS. Each well and each NMOS group has
# its tap beside one of its devices. The ports leave their columns at the upper edge.
proc birlk::lvlconv::draw {command sizes} {
    set arranged [arrange $command $sizes]
    set columns [columns]
    lassign [tapsize] tapx tapy
    set thin [rule difftap.3]
    set thick [rule diff/tap.15a]
    set lands {}

    # VNON_RETENT WELL
    set drawn [put $sizes $arranged MP0 [expr {[rule diff/tap.8] + [sag]}]]
    lappend lands {*}[dict get $drawn lands]
    set tapped [tap_beside pfet_01v8_lvt VNON_RETENT [lindex [dict get $drawn regions] 0] [dict get $drawn diff] left $thin]
    set well [grow [span [list [dict get $drawn diff] $tapped]] [rule diff/tap.8]]
    rect nwell {*}$well
    set right [lindex $well 2]

    # THIN NMOS
    # MD stands above the shared diffusion, with the substrate tap beside it.
    set drawn [put $sizes $arranged {MN0 MN1 MN2} [expr {[lindex $well 3] + [rule diff/tap.9]}]]
    lappend lands {*}[dict get $drawn lands]
    set drawn [put $sizes $arranged MD [expr {[lindex [dict get $drawn diff] 3] + $thin + [sag]}]]
    lappend lands {*}[dict get $drawn lands]
    set tapped [tap_beside nfet_01v8_lvt VSS [lindex [dict get $drawn regions] 0] [dict get $drawn diff] right $thin]
    # The VH tap's n implant keeps nsdm.2 from the NMOS implant below, since Magic bridges a
    # narrower gap with a notched implant that the kit's KLayout deck refuses.
    set y [expr {[top_of [list [dict get $drawn diff] $tapped]] + [sag] +
        max([rule diff/tap.9] + [rule diff/tap.8], 2 * [rule nsd.5a] + [rule nsdm.2])}]

    # VH WELL
    set boxes {}
    foreach pair {{MP1 MQ1} {MP2 MQ2}} {
        set drawn [put $sizes $arranged $pair $y]
        set y [expr {[lindex [dict get $drawn diff] 3] + $thin}]
        lappend lands {*}[dict get $drawn lands]
        lappend boxes [dict get $drawn diff]
        if {$pair eq {MP1 MQ1}} {
            lappend boxes [tap_beside pfet_01v8_lvt VH [lindex [dict get $drawn regions] 0] [dict get $drawn diff] left $thin]
        }
    }
    set well [grow [span $boxes] [rule diff/tap.8]]
    rect nwell {*}$well
    set right [expr {max($right, [lindex $well 2])}]

    # THICK NMOS
    # Thick-oxide diffusion keeps hvi.5 and its implant's margin from the thin well. MK stands
    # beside MH when the floorplan allows it, else above the cascodes, where its substrate tap
    # keeps diff/tap.15b from them.
    set beside [expr {[lindex [dict get $arranged MK] 5] eq "beside"}]
    set y [expr {[lindex $well 3] + [rule hvi.5] + [rule psd.5b] + ($beside ? [sag] : 0)}]
    set drawn [put $sizes $arranged MH $y]
    lappend lands {*}[dict get $drawn lands]
    set boxes [list [dict get $drawn diff]]
    if {$beside} {
        set drawn [put $sizes $arranged MK $y]
        lappend lands {*}[dict get $drawn lands]
        lappend boxes [dict get $drawn diff] [tap_beside nfet_g5v0d10v5 VSS [lindex [dict get $drawn regions] 0] \
            [dict get $drawn diff] right [past MK $arranged]]
    }
    set y [expr {[top_of $boxes] + $thick}]
    set boxes {}
    foreach name {MC1 MC2} {
        set drawn [put $sizes $arranged $name $y]
        lappend lands {*}[dict get $drawn lands]
        lappend boxes [dict get $drawn diff]
        if {[lindex [dict get $arranged MC2] 5] ne "beside"} {
            set y [expr {[lindex [dict get $drawn diff] 3] + $thick}]
        }
    }
    if {!$beside} {
        set drawn [put $sizes $arranged MK [expr {[top_of $boxes] + [rule diff/tap.15b] + [sag]}]]
        lappend lands {*}[dict get $drawn lands]
        lappend boxes [dict get $drawn diff] [tap_beside nfet_g5v0d10v5 VSS [lindex [dict get $drawn regions] 0] \
            [dict get $drawn diff] left [rule diff/tap.15b]]
    }
    set top [top_of $boxes]

    # VBOOST WELL
    # The tap stands beside MS's bottom region, away from its spine. The well reaches as far
    # right as the thin wells, so a parent that keeps nwell.8 right of it clears them too.
    set enclosure [expr {max([rule diff/tap.17], [rule diff/tap.19])}]
    set drawn [put $sizes $arranged MS [expr {$top + [rule hvdifftap.18] + $enclosure + [sag]}]]
    lappend lands {*}[dict get $drawn lands]
    set diff [dict get $drawn diff]
    set away [expr {[lindex [dict get $arranged MS] 1] eq "right" ? "left" : "right"}]
    set tapped [tap_beside pfet_g5v0d10v5 VBOOST [lindex [dict get $drawn regions] 0] $diff $away $thin]
    set well [grow [span [list $diff $tapped]] $enclosure]
    set gap [expr {$birlk::lvlconv::tile - $birlk::lvlconv::width}]
    lset well 2 [expr {max([lindex $well 2], min($right, $birlk::lvlconv::width - ([rule nwell.8] - $gap) / 2.0))}]
    rect nwell {*}$well
    set boost [lmap value $well { format %.3f $value }]

    # COLUMNS
    set ports $birlk::lvlconv::ports
    set half [expr {([rule via.1a] + 2 * [rule via.4a]) / 2.0}]
    set reach [expr {$half + [rule via.5a] - [rule via.4a]}]
    set ys {}
    foreach {net y} $lands {
        dict lappend ys $net $y
    }
    set spans {}
    foreach net [concat {*}$birlk::lvlconv::order] {
        if {![dict exists $ys $net]} {
            error "$command: net $net has no land"
        }
        dict set spans $net [list [expr {[tcl::mathfunc::min {*}[dict get $ys $net]] - $reach}] \
            [expr {[tcl::mathfunc::max {*}[dict get $ys $net]] + $reach}]]
    }
    set highest [tcl::mathfunc::max {*}[lmap {net span} $spans { lindex $span 1 }]]

    # PINS
    # The ports spread out to the column spacing of the parents' own routing, one jog a level
    # above the last land of any port that moves. The ports that land highest stay put, as
    # many as the spacing allows.
    set sorted [lsort -command [list apply {{columns a b} {
        expr {[dict get $columns $a] < [dict get $columns $b] ? -1 : 1}
    }} $columns] $ports]
    set xs [lmap net $sorted { dict get $columns $net }]
    set line [expr {2 * $half}]
    set fixed [lrepeat [llength $sorted] 0]
    foreach net [lsort -decreasing -command [list apply {{spans a b} {
        expr {[lindex [dict get $spans $a] 1] < [lindex [dict get $spans $b] 1] ? -1 : 1}
    }} $spans] $ports] {
        set trial $fixed
        lset trial [lsearch -exact $sorted $net] 1
        set places [spread $xs $birlk::lvlconv::column $trial]
        if {[llength $places] && [lindex $places 0] >= $half && [lindex $places end] <= $birlk::lvlconv::width - $half} {
            set fixed $trial
        }
    }
    set places [spread $xs $birlk::lvlconv::column $fixed]
    set steps [jogs $xs $places $line]
    set base 0
    dict for {net span} $spans {
        set index [lsearch -exact $sorted $net]
        if {$index < 0 || [lindex $steps $index] > 0} {
            set base [expr {max($base, [lindex $span 1])}]
        }
    }
    set rise [expr {$line + [rule m2.2]}]
    set top [expr {max([lindex $well 3], $highest + 0.2)}]
    if {[tcl::mathfunc::max {*}$steps] > 0} {
        set top [expr {max($top, $base + ([tcl::mathfunc::max {*}$steps] - 1) * $rise + $line + [rule m2.2])}]
    }
    set top [expr {ceil($top * 100 - 1e-6) / 100.0}]
    foreach column $birlk::lvlconv::order {
        set below {}
        foreach net $column {
            lassign [dict get $spans $net] low high
            if {$below ne {} && $low < $below + [rule m2.2] - 1e-6} {
                error "$command: $net and the net below it on their column overlap"
            }
            set below $high
            set x [dict get $columns $net]
            set index [lsearch -exact $sorted $net]
            if {$index < 0} {
                rect metal2 [expr {$x - $half}] $low [expr {$x + $half}] $high
                continue
            }
            set place [lindex $places $index]
            set yjog [expr {$base + max(0, [lindex $steps $index] - 1) * $rise}]
            rect metal2 [expr {$x - $half}] $low [expr {$x + $half}] [expr {$yjog + 2 * $half}]
            rect metal2 [expr {min($x, $place) - $half}] $yjog [expr {max($x, $place) + $half}] [expr {$yjog + 2 * $half}]
            rect metal2 [expr {$place - $half}] $yjog [expr {$place + $half}] $top
        }
    }
    set pins {}
    set index 0
    foreach net $ports {
        set place [lindex $places [lsearch -exact $sorted $net]]
        pin $net metal2 $place [expr {$top - 0.2}] [incr index]
        dict set pins $net [list [format %.3f $place] $top]
    }
    return [dict create width $birlk::lvlconv::width height $top pins $pins boost $boost]
}

proc birlk::cells::lvlconv {args} {
    set command "birlk::cell lvlconv"
    set options [birlk::options $command $args {sizes {}}]
    set sizes [birlk::merge_sizes $command $birlk::lvlconv::sizes [dict get $options sizes]]
    birlk::lvlconv::check $sizes $command

    # A converter of the same sizes is placed again rather than redrawn, since a redraw would
    # drop the wordline keeper that already places it when the bitline driver asks for it.
    variable ::birlk::lvlconv::drawn
    if {[cellname list exists lvlconv] ne "0" && [info exists drawn] && [dict get $drawn sizes] eq $sizes} {
        return [dict get $drawn result]
    }
    birlk::start lvlconv
    set result [birlk::lvlconv::draw $command $sizes]
    set drawn [dict create sizes $sizes result $result]
    return $result
}
