namespace eval birlk::gate {
    variable pinspace 0.5 ;# between pin points in x or y, for the tiler's vias and metal2 stubs
    namespace import ::birlk::rule ::birlk::rect ::birlk::polycontact ::birlk::mcon ::birlk::pin \
        ::birlk::mid ::birlk::tapsize
}

# CHECKS

# Thin-oxide kinds of one polarity, from the kit table
proc birlk::gate::kinds {polarity} {
    set found {}
    dict for {name info} $birlk::kinds {
        if {[string index $name 0] eq $polarity && ![dict get $info thick]} {
            lappend found $name
        }
    }
    return $found
}

# A device option such as {dev nfet_01v8_lvt w 2 l 0.15}; returns it with exactly those fields
proc birlk::gate::check_fet {command option value polarity} {
    set form "a dict {dev KIND w W l L}"
    if {[catch {dict size $value}] || [llength $value] == 0} {
        error "$command: $option must be $form, got \"$value\""
    }
    dict for {field -} $value {
        if {$field ni {dev w l}} {
            error "$command: $option has an unknown field $field (known: dev, w, l)"
        }
    }
    foreach field {dev w l} {
        if {![dict exists $value $field]} {
            error "$command: $option lacks its $field, got \"$value\""
        }
    }
    set dev [dict get $value dev]
    set allowed [kinds $polarity]
    set type [expr {$polarity eq "n" ? "NMOS" : "PMOS"}]
    if {![dict exists $birlk::kinds $dev]} {
        error "$command: $option has an unknown device kind \"$dev\" (allowed: [join $allowed {, }])"
    }
    if {$dev ni $allowed} {
        error "$command: $option must be a thin-oxide $type kind ([join $allowed {, }]), got $dev"
    }
    birlk::check_size $command "$option W" [dict get $value w] [birlk::wmin $dev]
    birlk::check_size $command "$option L" [dict get $value l] [birlk::lmin $dev]
    return [dict create dev $dev w [dict get $value w] l [dict get $value l]]
}

proc birlk::gate::check {command options} {
    dict with options {}
    birlk::check_choice $command "-type" $type {inv nand nor}
    if {![string is integer -strict $inputs] || $inputs < 1 || $inputs > 4} {
        error "$command: -inputs must be an integer from 1 to 4, got \"$inputs\""
    }
    if {$type eq "inv" && $inputs != 1} {
        error "$command: -inputs must be 1 for -type inv, got $inputs"
    }
    set nfet [check_fet $command -n $n n]
    set pfet [check_fet $command -p $p p]
    if {$name eq {}} {
        error "$command: -name must give the new cell's name, got \"\""
    }
    if {[regexp {[\s/]} $name]} {
        error "$command: -name must be one word without a slash, got \"$name\""
    }
    return [dict create type $type inputs $inputs nfet $nfet pfet $pfet name $name]
}

# FLOORPLAN
# The NMOS chain is on the left and the PMOS chain on the right, both running up, with gate
# row i of both chains driven by input Ai. From left to right the columns are: the input
# contacts, the VSS strap, the NMOS chain, the Y strap, the PMOS chain and the VNON_RETENT
# strap. The substrate tap sits below the VSS strap and the n-well tap above the
# VNON_RETENT strap. All regions of a chain are equally long, so the rows of both chains
# line up whatever their lengths.
proc birlk::gate::plan {spec} {
    dict with spec {}
    set count $inputs
    set wn [dict get $nfet w]
    set ln [dict get $nfet l]
    set wp [dict get $pfet w]
    set lp [dict get $pfet l]
    set lmax [expr {max($ln, $lp)}]
    set cut [rule licon.1]
    set half [expr {$cut / 2.0}]
    set grid [expr {1.0 / $birlk::scale}]
    set padx [expr {[rule ct.1] / 2.0 + [rule m1.5]}]
    set pady [expr {$half + [rule licon.8a]}]
    set npc [expr {$half + [rule licon.15]}]
    lassign [tapsize] tapx tapy
    lassign [birlk::viapad] viax viay

    # ROW PITCH
    # A centred contact leaves licon.11 to both gates after rounding down to the grid. The
    # input contacts share one column, so their pads, li and vias also set the pitch.
    set pitch [expr {max($lmax + 2 * [rule licon.11] + $cut + $grid,
                         2 * $pady + [rule poly.2],
                         $ln / 2.0 + $pady + [rule poly.2] + $grid,
                         2 * $pady + [rule li.3],
                         $viay + [rule m1.2],
                         $birlk::gate::pinspace)}]
    set pitch [expr {ceil($pitch * 100 - 1e-6) / 100.0}]

    # COLUMNS
    # Each strap keeps li.3 from the chain's li, which stands li.5 - licon.5c beyond the diffusion.
    set overhang [expr {[rule li.5] - [rule licon.5c]}]
    set clear [expr {$overhang + [rule li.3] + [rule ct.1] / 2.0}]
    set xn 0.0
    set xs [expr {$xn - $clear}]
    set xa [expr {$xs - max($birlk::gate::pinspace, 2 * $padx + [rule m1.2],
                            $half + [rule licon.14] + $tapx / 2.0,
                            $half + [rule licon.9+psdm.5a] + $tapx / 2.0)}]
    set gap [expr {max(2 * $clear, [rule diff/tap.9] + [rule diff/tap.8])}]
    set xy [expr {$xn + $wn + $gap / 2.0}]
    set xy [expr {floor($xy * $birlk::scale + 1e-6) / $birlk::scale}]
    set xp [expr {$xn + $wn + $gap}]
    set xd [expr {$xp + $wp + $clear}]

    # ROWS
    # Slot i holds the longer gate from i * pitch; the shorter one is centred in it.
    set on [expr {floor(($lmax - $ln) * $birlk::scale / 2.0 + 1e-6) / $birlk::scale}]
    set op [expr {floor(($lmax - $lp) * $birlk::scale / 2.0 + 1e-6) / $birlk::scale}]
    set rows {}
    for {set row 0} {$row <= $count} {incr row} {
        lappend rows [mid [expr {($row - 1) * $pitch + $lmax}] [expr {$row * $pitch}]]
    }
    set inputy {}
    for {set row 0} {$row < $count} {incr row} {
        lappend inputy [mid [expr {$row * $pitch + $on}] [expr {$row * $pitch + $on + $ln}]]
    }
    set bottomn [expr {$on + $ln - $pitch}]
    set bottomp [expr {$op + $lp - $pitch}]
    set topn [expr {$count * $pitch + $on}]
    set topp [expr {$count * $pitch + $op}]
    set ysub [expr {$bottomn - [rule difftap.3] - $tapy / 2.0}]
    set ywell [expr {$topp + [rule difftap.3] + $tapy / 2.0}]

    # EXTENT
    # Magic grows NPC, the implants and the n-well beyond the drawn shapes, and the box holds them.
    set wellright [expr {max($xp + $wp + [rule diff/tap.8], $xd + $tapx / 2.0 + [rule diff/tap.10])}]
    set left [expr {$xa - max($npc, $viax / 2.0)}]
    set right $wellright
    set bottom [expr {min($ysub - $tapy / 2.0 - [rule psd.5b], $bottomn - [rule nsd.5a],
                          $bottomp - [rule diff/tap.8], [lindex $inputy 0] - $npc)}]
    set top [expr {max($ywell + $tapy / 2.0 + [rule diff/tap.10], $topn + [rule nsd.5a],
                       $topp + [rule diff/tap.8], [lindex $inputy end] + $npc)}]

    # Move the lower left corner to the origin.
    set dx [expr {-$left}]
    set dy [expr {-$bottom}]
    set rows [lmap y $rows { snap [expr {$y + $dy}] }]
    set inputy [lmap y $inputy { snap [expr {$y + $dy}] }]
    set width [expr {ceil(($right - $left) * 100 - 1e-6) / 100.0}]
    set height [expr {ceil(($top - $bottom) * 100 - 1e-6) / 100.0}]
    set plan [dict create pitch $pitch rows $rows inputy $inputy on [snap $on] op [snap $op] base [snap $dy] \
        width $width height $height]
    foreach name {xa xs xn xy xp xd wellright} {
        dict set plan $name [snap [expr {[set $name] + $dx}]]
    }
    foreach name {bottomn bottomp ysub ywell} {
        dict set plan $name [snap [expr {[set $name] + $dy}]]
    }
    return $plan
}

proc birlk::gate::snap {value} {
    expr {round($value * $birlk::scale) / double($birlk::scale)}
}

# Net of each region of a chain: the supply and Y alternate in the parallel half, and only the
# two ends are contacted in the series half.
proc birlk::gate::nets {count series supply} {
    set nets {}
    for {set region 0} {$region <= $count} {incr region} {
        if {$series} {
            lappend nets [expr {$region == 0 ? $supply : $region == $count ? "Y" : {}}]
        } else {
            lappend nets [expr {$region % 2 ? "Y" : $supply}]
        }
    }
    return $nets
}

# DRAWING

proc birlk::gate::draw {spec plan} {
    dict with spec {}
    dict with plan {}
    set count $inputs
    set cut [rule licon.1]
    set half [expr {$cut / 2.0}]
    set strap [expr {[rule ct.1] / 2.0}]
    set metal [expr {[rule ct.1] / 2.0 + [rule m1.5]}]
    set padli [expr {$half + [rule li.5]}]
    lassign [tapsize] tapx tapy
    set above [expr {([rule ct.1] + [rule m1.5]) / 2.0 + 0.01}]

    # CHAINS
    set series [expr {$type eq "nand" ? "n" : "p"}]
    set netn [nets $count [expr {$series eq "n"}] VSS]
    set netp [nets $count [expr {$series eq "p"}] VNON_RETENT]
    foreach side {n p} fet [list $nfet $pfet] x0 [list $xn $xp] offset [list $on $op] nets [list $netn $netp] {
        set length [expr {$pitch - [dict get $fet l]}]
        set items {}
        foreach net $nets y $rows {
            if {[llength $items]} {
                lappend items [dict create w [dict get $fet w] l [dict get $fet l]]
            }
            if {$net eq {}} {
                lappend items [dict create contact 0 length $length]
            } else {
                lappend items [dict create contact 1 length $length cuts [list [list [expr {$y - $half}] [expr {$y + $half}]]]]
            }
        }
        set y0 [expr {$base + $offset + [dict get $fet l] - $pitch}]
        set chain($side) [birlk::chain [dict get $fet dev] $x0 $y0 $items]
    }
    set wn [dict get $nfet w]
    set wp [dict get $pfet w]

    # GATES
    # Each input runs on poly from its contact on the left across the NMOS chain and the gap.
    foreach gaten [dict get $chain(n) gates] gatep [dict get $chain(p) gates] y $inputy {
        rect poly $xa [dict get $gaten y1] $xn [dict get $gaten y2]
        rect poly [expr {$xn + $wn}] [expr {max([dict get $gaten y1], [dict get $gatep y1])}] \
            $xp [expr {min([dict get $gaten y2], [dict get $gatep y2])}]
        polycontact $xa $y y
        mcon $xa $y
    }

    # STRAPS
    # Every contacted region reaches its strap on li, and the straps carry metal1 over their li.
    set straps [dict create VSS $xs Y $xy VNON_RETENT $xd]
    set spans [dict create VSS [list $ysub] Y {} VNON_RETENT [list $ywell]]
    foreach side {n p} x0 [list $xn $xp] w [list $wn $wp] nets [list $netn $netp] {
        foreach net $nets y $rows {
            if {$net eq {}} {
                continue
            }
            set x [dict get $straps $net]
            if {$x < $x0} {
                rect li [expr {$x - $strap}] [expr {$y - $half}] $x0 [expr {$y + $half}]
            } else {
                rect li [expr {$x0 + $w}] [expr {$y - $half}] [expr {$x + $strap}] [expr {$y + $half}]
            }
            dict lappend spans $net $y
        }
    }
    dict for {net x} $straps {
        set ys [lsort -unique -real [dict get $spans $net]]
        set y1 [lindex $ys 0]
        set y2 [lindex $ys end]
        rect li [expr {$x - $strap}] [expr {$y1 - $strap}] [expr {$x + $strap}] [expr {$y2 + $strap}]
        rect metal1 [expr {$x - $metal}] [expr {$y1 - $metal}] [expr {$x + $metal}] [expr {$y2 + $metal}]
        foreach y $ys {
            mcon $x $y
        }
        dict set pinat $net [list $x [expr {$net eq "VSS" ? $y1 : $y2}]]
    }

    # WELL TAPS
    foreach {layer contact x y} [list psubdiff psubdiffcont $xs $ysub nsubdiff nsubdiffcont $xd $ywell] {
        rect $layer [expr {$x - $tapx / 2.0}] [expr {$y - $tapy / 2.0}] [expr {$x + $tapx / 2.0}] [expr {$y + $tapy / 2.0}]
        rect $contact {*}[birlk::square $x $y $cut]
        rect li [expr {$x - $half}] [expr {$y - $padli}] [expr {$x + $half}] [expr {$y + $padli}]
    }
    set enclosure [rule diff/tap.8]
    set well [rect nwell [expr {$xp - $enclosure}] [expr {$bottomp - $enclosure}] $wellright \
        [expr {$ywell + $tapy / 2.0 + [rule diff/tap.10]}]]

    # PORTS ON METAL1
    # A via1 lands on each pin point, over the mcon; the label sits beside the cut.
    set pins {}
    set order {}
    for {set index 0} {$index < $count} {incr index} {
        lappend order A$index [list $xa [lindex $inputy $index]]
    }
    foreach net {Y VNON_RETENT VSS} {
        lappend order $net [dict get $pinat $net]
    }
    set index 0
    foreach {name point} $order {
        lassign $point x y
        pin $name metal1 $x [expr {$y + $above}] [incr index]
        dict set pins $name $point
    }
    return [dict create pins $pins well $well]
}

# A static CMOS gate in a cell of its own. Returns the width and height of the box that holds
# every layer, for each port the point where the parent's via1 lands, and the n-well's box.
proc birlk::gate {args} {
    set command birlk::gate
    set options [options $command $args {type {} inputs 1 n {} p {} name {}}]
    set spec [gate::check $command $options]
    set plan [gate::plan $spec]
    start [dict get $spec name]
    set drawn [gate::draw $spec $plan]
    return [dict create width [dict get $plan width] height [dict get $plan height] \
        pins [dict get $drawn pins] well [dict get $drawn well]]
}
