namespace eval birlk::array {
    namespace import ::birlk::rule ::birlk::rect ::birlk::via1 ::birlk::via2 ::birlk::pin \
        ::birlk::viapad ::birlk::track ::birlk::strip

    variable most_local 8 ;# the group select ORs two NANDs of four rows each
    variable rail_pitch 0.63
    variable clearance 2.1 ;# from the VBOOST well of the first column to the periphery's n-wells
    variable channel 0.5 ;# pitch of the input channels left of a group select gate
    variable margin 0.3 ;# from the last channel to the next gate's box

    # The periphery's gates: name, type, inputs, NMOS and PMOS
    variable drive {nfet {dev nfet_01v8_lvt w 2.0 l 0.15} pfet {dev pfet_01v8_lvt w 4.0 l 0.35}}
    variable gates [list \
        gate_drive inv 1 $drive \
        gate_out inv 1 {nfet {dev nfet_01v8_lvt w 1.0 l 0.15} pfet {dev pfet_01v8_lvt w 0.42 l 0.35}} \
        gate_keep inv 1 {nfet {dev nfet_01v8 w 0.42 l 2.0} pfet {dev pfet_01v8 w 0.42 l 2.0}} \
        gate_nand1 nand 1 {nfet {dev nfet_01v8_lvt w 2.0 l 0.15} pfet {dev pfet_01v8_lvt w 1.0 l 0.35}} \
        gate_nand2 nand 2 {nfet {dev nfet_01v8_lvt w 2.0 l 0.15} pfet {dev pfet_01v8_lvt w 1.0 l 0.35}} \
        gate_nand3 nand 3 {nfet {dev nfet_01v8_lvt w 2.0 l 0.15} pfet {dev pfet_01v8_lvt w 1.0 l 0.35}} \
        gate_nand4 nand 4 {nfet {dev nfet_01v8_lvt w 2.0 l 0.15} pfet {dev pfet_01v8_lvt w 1.0 l 0.35}} \
        gate_nor1 nor 1 {nfet {dev nfet_01v8_lvt w 1.0 l 0.15} pfet {dev pfet_01v8_lvt w 4.0 l 0.35}} \
        gate_nor2 nor 2 {nfet {dev nfet_01v8_lvt w 1.0 l 0.15} pfet {dev pfet_01v8_lvt w 4.0 l 0.35}}]
}

# Column lines of the bit cell in its own x, each a metal2 line over the whole column, and
# the pitch. GRBL is the array's own line over the pull-downs, where the cell has no metal2.
proc birlk::array::columns {} {
    set plan [birlk::bit10t::plan $birlk::bit10t::sizes $birlk::rbuf4t::sizes]
    dict with plan {}
    set port [dict get $plan port]
    return [dict create width $width height $height BL $xbl VBOOST $xvb VRETENT $xvr BLB $xblb \
        VSS [expr {$xrn + [dict get $port xvss]}] RBL $xrbl VNON_RETENT $width GRBL 4.3 \
        rows [dict get $plan rows]]
}

proc birlk::array::line {x y1 y2} {
    set half [expr {[lindex [viapad] 0] / 2.0}]
    rect metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Metal1 path of a wire strip through the points, each leg along x or y
proc birlk::array::path1 {points} {
    set half [strip]
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a x1 y1
        lassign $b x2 y2
        rect metal1 [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# CASCADE STRIP
# One column's strip below a group: its rcascade, the bitlines, VBOOST, VRETENT and GRBL
# passing through, the local bitline of the group above brought down to the cascade's input,
# and the VSS and VNON_RETENT lines of both neighbours dropped onto metal3 rails along the
# strip, which join the next column's by abutment. The rails' heights are returned.
proc birlk::array::strip_plan {} {
    variable rail_pitch
    set cascade [birlk::rbuf4t::plan $birlk::rcascade::sizes]
    set lowest [expr {ceil([dict get $cascade lowest] * 100 - 1e-6) / 100.0}]
    set yc 2.0
    set rails [dict create VSS_LOW 0.45 VNR_LOW [expr {0.45 + $rail_pitch}] \
        ENB [expr {0.45 + 2 * $rail_pitch}] EN [expr {$yc + [dict get $cascade yen]}] \
        VSS [expr {$yc + $lowest}] VNR [expr {$yc + $lowest + $rail_pitch}]]
    set height [expr {ceil(([dict get $rails VNR] + [track] / 2.0 + 0.55) * 100) / 100.0}]
    return [dict create cascade $cascade casc_height $lowest yc $yc rails $rails height $height]
}

proc birlk::array::draw_strip {} {
    set lines [columns]
    set plan [strip_plan]
    dict with plan {}
    set width [dict get $lines width]
    set x0 [expr {$width - [dict get $cascade edge]}]
    set top $height

    birlk::cells::rcascade -height $casc_height
    birlk::start rstrip
    box values 0i 0i 0i 0i
    getcell rcascade child 0i 0i parent [birlk::grid $x0]i [birlk::grid $yc]i

    set pa [list [expr {$x0 + [dict get $cascade xa]}] [expr {$yc + [dict get $cascade ya]}]]
    set pen [list [expr {$x0 + [dict get $cascade xen]}] [expr {$yc + [dict get $cascade yen]}]]
    set penb [list $width [expr {$yc + [dict get $cascade yenb]}]]
    set py [list [expr {$x0 + [dict get $cascade xy]}] $yc]
    set pvss [list [expr {$x0 + [dict get $cascade xvss]}] [expr {$yc + $casc_height}]]
    set pvnr [list $width [expr {$yc + $casc_height}]]

    # PASS-THROUGH LINES
    foreach name {BL VBOOST VRETENT BLB GRBL} {
        line [dict get $lines $name] 0 $top
    }

    # LOCAL BITLINE TO A
    set xrbl [dict get $lines RBL]
    lassign $pa xa ya
    set padh [expr {[lindex [viapad] 1] / 2.0}]
    line $xrbl $ya $top
    rect metal2 $xa [expr {$ya - $padh}] $xrbl [expr {$ya + $padh}]
    via1 {*}$pa

    # Y TO GRBL on metal1, below the cascade
    set xg [dict get $lines GRBL]
    set ylink [expr {$yc - 0.6}]
    path1 [list $py [list [lindex $py 0] $ylink] [list $xg $ylink]]
    via1 $xg $ylink

    # ENABLES
    via1 {*}$pen
    via2 {*}$pen
    via1 {*}$penb
    line $width [dict get $rails ENB] [lindex $penb 1]
    via2 $width [dict get $rails ENB]

    # SUPPLIES
    # From above: VSS to the rail at the cascade's VSS tap, VNON_RETENT to the cascade's tap
    # and one rail higher. From below: both dropped onto the lower rails.
    set xvss [dict get $lines VSS]
    set yvss [dict get $rails VSS]
    line $xvss $yvss $top
    via2 $xvss $yvss
    via1 {*}$pvss
    via2 {*}$pvss
    line $width [lindex $pvnr 1] $top
    via1 {*}$pvnr
    via2 $width [dict get $rails VNR]
    line $xvss 0 [dict get $rails VSS_LOW]
    via2 $xvss [dict get $rails VSS_LOW]
    line $width 0 [dict get $rails VNR_LOW]
    via2 $width [dict get $rails VNR_LOW]

    # RAILS, joined by abutment with the neighbours' strips
    dict for {net y} $rails {
        rect metal3 0 [expr {$y - [track] / 2.0}] $width [expr {$y + [track] / 2.0}]
    }

    # WELL
    # The port wells of the rows above and below reach the strip's edges from x = 9.15 um;
    # further left the strip's well keeps clear of their NMOS chains, which cross the edges.
    set port [dict get [birlk::bit10t::plan $birlk::bit10t::sizes $birlk::rbuf4t::sizes] port]
    set xportwell [expr {$width - [dict get $port edge] + [dict get $port xp] - [rule diff/tap.8]}]
    set xwell [expr {$x0 + [dict get $cascade xp] - [rule diff/tap.8]}]
    rect nwell $xportwell 0 $width $top
    rect nwell $xwell 0.5 $width [expr {$top - 0.5}]

    lassign [tech lambda] inner outer
    set lambda [expr {$birlk::scale * $inner / $outer}]
    property FIXED_BBOX [format "0 0 %d %d" [expr {round($width * $lambda)}] [expr {round($top * $lambda)}]]
    return $plan
}


# GATES
# Each is drawn once; its box and pins are kept for the tiler.
proc birlk::array::draw_gates {} {
    variable gates
    variable drawn
    set drawn {}
    foreach {name type inputs devices} $gates {
        dict set drawn $name [birlk::gate -type $type -inputs $inputs \
            -n [dict get $devices nfet] -p [dict get $devices pfet] -name $name]
    }
}

# A placed gate's pin, or its box {x1 y1 x2 y2}, in the parent's microns
proc birlk::array::gate_pin {gate x y flipy pin} {
    variable drawn
    lassign [dict get $drawn $gate pins $pin] px py
    list [expr {$x + $px}] [expr {$flipy ? $y - $py : $y + $py}]
}

proc birlk::array::gate_width {gate} {
    variable drawn
    dict get $drawn $gate width
}

# A via1 on a pin, metal2 along y to the track at ytrack and a via2 onto it
proc birlk::array::drop {point ytrack} {
    lassign $point x y
    via1 $x $y
    if {abs($y - $ytrack) > 1e-9} {
        line $x [expr {min($y, $ytrack)}] [expr {max($y, $ytrack)}]
    }
    via2 $x $ytrack
}

# A metal1 jog from a gate's input pin out to x, and a via1 there
proc birlk::array::jog {point x} {
    lassign $point px py
    path1 [list $point [list $x $py]]
    via1 $x $py
}

proc birlk::array::rail {y x1 x2} {
    rect metal3 $x1 [expr {$y - [track] / 2.0}] $x2 [expr {$y + [track] / 2.0}]
}

# OUTPUT STRIP
# One column's output inverter and bus keeper below the lowest strip. GRBL arrives on metal2
# from above, Q leaves on metal2 at the lower edge, and the supplies sit on metal3 rails,
# VBOOST and VRETENT among them, which join every column's lines.
proc birlk::array::bottom_plan {} {
    variable drawn
    set yg 0.3
    set keep [list 0.7 $yg]
    set out [list [expr {0.7 + [gate_width gate_keep] + 1.4}] $yg]
    set pins {}
    foreach {gate at} [list gate_keep $keep gate_out $out] {
        foreach pin {A0 Y VNON_RETENT VSS} {
            dict set pins $gate $pin [gate_pin $gate {*}$at 0 $pin]
        }
    }
    set keeptop [expr {$yg + [dict get $drawn gate_keep height]}]
    set ygrbl [expr {$keeptop + 0.4}]
    set rails [dict create VSS [lindex [dict get $pins gate_keep VSS] 1] \
        VNR [lindex [dict get $pins gate_keep VNON_RETENT] 1] \
        VBOOST [expr {$ygrbl + 0.63}] VRETENT [expr {$ygrbl + 1.26}]]
    set height [expr {ceil(([dict get $rails VRETENT] + 0.5) * 10) / 10.0}]
    return [dict create keep $keep out $out pins $pins ygrbl $ygrbl rails $rails height $height]
}

proc birlk::array::draw_bottom {} {
    set lines [columns]
    set width [dict get $lines width]
    set plan [bottom_plan]
    dict with plan {}
    birlk::start rbottom
    foreach {gate at} [list gate_keep $keep gate_out $out] {
        place $gate {*}$at 0 0
    }
    set kp [dict get $pins gate_keep]
    set op [dict get $pins gate_out]

    # GRBL into the inverter, out of the keeper
    set xg [dict get $lines GRBL]
    line $xg $ygrbl $height
    set ka [dict get $kp Y]
    set oa [dict get $op A0]
    set padh [expr {[lindex [viapad] 1] / 2.0}]
    rect metal2 [expr {[lindex $ka 0] - [lindex [viapad] 0] / 2.0}] [expr {$ygrbl - $padh}] \
        [expr {[lindex $oa 0] + [lindex [viapad] 0] / 2.0}] [expr {$ygrbl + $padh}]
    foreach point [list $ka $oa] {
        via1 {*}$point
        line [lindex $point 0] [lindex $point 1] $ygrbl
    }

    # Q: a metal3 link from the keeper's input to the inverter's output, then metal2 down
    set kq [dict get $kp A0]
    set oq [dict get $op Y]
    via1 {*}$kq
    via2 {*}$kq
    set yq [lindex $kq 1]
    rail $yq [lindex $kq 0] [lindex $oq 0]
    via1 {*}$oq
    via2 [lindex $oq 0] $yq
    line [lindex $oq 0] 0 $yq

    # SUPPLIES
    foreach gate [list $kp $op] {
        lassign [dict get $gate VSS] x y
        via1 $x $y
        via2 $x $y
        drop [dict get $gate VNON_RETENT] [dict get $rails VNR]
    }
    foreach net {VBOOST VRETENT} {
        set x [dict get $lines $net]
        line $x [dict get $rails $net] $height
        via2 $x [dict get $rails $net]
    }
    dict for {net y} $rails {
        rail $y 0 $width
    }

    lassign [tech lambda] inner outer
    set lambda [expr {$birlk::scale * $inner / $outer}]
    property FIXED_BBOX [format "0 0 %d %d" [expr {round($width * $lambda)}] [expr {round($height * $lambda)}]]
    return [dict create q [lindex $oq 0] height $height rails $rails]
}

# ROW PERIPHERY
# The group selects lie in the strips left of the array. The row drivers stand at the rows'
# heights in the two columns of the selects' inverters, the second inverter under ENB and
# the first under EN, and odd rows of a group are flipped like their cells.
proc birlk::array::tracks {y flipy height} {
    variable rowtracks
    set found {}
    dict for {net offset} $rowtracks {
        dict set found $net [expr {$flipy ? $y + $height - $offset : $y + $offset}]
    }
    return $found
}

# Row rails of one row in the array's um: RSEL, RWL, RWLB, and WWLB, which lies on RSEL's height
proc birlk::array::row_lines {rowplaces lines row} {
    lassign [lindex $rowplaces $row] y flipy
    set found [tracks $y $flipy [dict get $lines height]]
    dict set found WWLB [dict get $found RSEL]
    return $found
}

proc birlk::array::driver_y {y flipy height gate} {
    variable drawn
    set margin [expr {($height - [dict get $drawn $gate height]) / 2.0}]
    expr {$flipy ? $y + $height - $margin : $y + $margin}
}

# Gate origins of one group select from its right edge leftwards: INV2, INV1, the NOR and
# the NANDs, each with the channels of its inputs on its left. The channel of a group's
# row i is returned as channels i.
proc birlk::array::select_plan {local right} {
    variable channel
    variable margin
    set chunks [expr {($local + 3) / 4}]
    set places {}
    set x $right
    foreach {name gate inputs} [list ENB gate_drive 1 EN gate_drive 1 NOR gate_nor$chunks $chunks] {
        set x [expr {$x - [gate_width $gate]}]
        dict set places $name [list $gate $x]
        set x [expr {$x - $inputs * $channel - $margin}]
    }
    set channels {}
    for {set chunk [expr {$chunks - 1}]} {$chunk >= 0} {incr chunk -1} {
        set size [expr {min(4, $local - 4 * $chunk)}]
        set x [expr {$x - [gate_width gate_nand$size]}]
        dict set places NAND$chunk [list gate_nand$size $x [expr {4 * $chunk}] $size]
        for {set input 0} {$input < $size} {incr input} {
            dict set channels [expr {4 * $chunk + $input}] [expr {$x - $channel * ($input + 1)}]
        }
        set x [expr {$x - $size * $channel - $margin}]
    }
    return [dict create places $places chunks $chunks channels $channels left $x]
}

proc birlk::array::draw_select {plan y0 rails rowtracks} {
    dict with plan {}
    set at [expr {$y0 + 0.18}]
    foreach {key place} $places {
        place [lindex $place 0] [lindex $place 1] $at 0 0
    }
    set vss [expr {$y0 + [dict get $rails VSS_LOW]}]
    set vnr [expr {$y0 + [dict get $rails VNR]}]
    set pins {}
    dict for {key place} $places {
        lassign $place gate x
        foreach pin [dict keys [dict get $birlk::array::drawn $gate pins]] {
            dict set pins $key $pin [gate_pin $gate $x $at 0 $pin]
        }
        lassign [dict get $pins $key VSS] px py
        if {abs($py - $vss) > 1e-6} {
            error "birlk::array: the group select's $gate has its VSS pin off the rail"
        }
        via1 $px $py
        via2 $px $py
        drop [dict get $pins $key VNON_RETENT] $vnr
    }

    # NAND inputs from the RWLB tracks of the group's rows, each through a channel on the left
    # Each RWLB track is also drawn here from its channel to the array, so that the NAND
    # reaches it whatever the row driver's wiring.
    for {set chunk 0} {$chunk < $chunks} {incr chunk} {
        lassign [dict get $places NAND$chunk] gate x first size
        for {set input 0} {$input < $size} {incr input} {
            set point [dict get $pins NAND$chunk A$input]
            set xc [dict get $channels [expr {$first + $input}]]
            jog $point $xc
            set ytrack [dict get [lindex $rowtracks [expr {$first + $input}]] RWLB]
            line $xc [lindex $point 1] $ytrack
            via2 $xc $ytrack
            rail $ytrack [expr {$xc - 0.2}] 0
        }
    }

    # NAND outputs to the NOR: the nearest at its input's height, the other below the channels
    set xnor [lindex [dict get $places NOR] 1]
    for {set chunk 0} {$chunk < $chunks} {incr chunk} {
        set from [dict get $pins NAND$chunk Y]
        set to [dict get $pins NOR A$chunk]
        set xc [expr {$xnor - 0.5 * ($chunks - $chunk)}]
        set level [expr {$chunk == $chunks - 1 ? [lindex $to 1] : $y0 + 0.9}]
        wire2 [list $from [list [lindex $from 0] $level] [list $xc $level] [list $xc [lindex $to 1]]]
        via1 {*}$from
        jog $to $xc
    }

    # NOR to EN's inverter, EN's inverter to the EN rail and to ENB's inverter, ENB's to its rail
    set chain [list NOR EN ENB]
    foreach from [lrange $chain 0 end-1] to [lrange $chain 1 end] {
        set out [dict get $pins $from Y]
        set in [dict get $pins $to A0]
        set xc [expr {[lindex [dict get $places $to] 1] - 0.5}]
        via1 {*}$out
        wire2 [list $out [list [lindex $out 0] [lindex $in 1]] [list $xc [lindex $in 1]]]
        jog $in $xc
    }
    via1 {*}[dict get $pins ENB Y]
    foreach name {EN ENB} {
        set out [dict get $pins $name Y]
        set y [expr {$y0 + [dict get $rails $name]}]
        line [lindex $out 0] [expr {min($y, [lindex $out 1])}] [expr {max($y, [lindex $out 1])}]
        via2 [lindex $out 0] $y
    }
    return $pins
}

# Metal2 path through points, each leg along x or y, as wide as a via1 pad
proc birlk::array::wire2 {points} {
    set half [expr {[lindex [viapad] 0] / 2.0}]
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a x1 y1
        lassign $b x2 y2
        if {abs($x1 - $x2) < 1e-9 && abs($y1 - $y2) < 1e-9} {
            continue
        }
        rect metal2 [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# TILER

proc birlk::array::check {command rows cols local} {
    variable most_local
    foreach {what value} [list -rows $rows -cols $cols -local $local] {
        if {![string is integer -strict $value] || $value < 1} {
            error "$command: $what must be a whole number of at least 1, got \"$value\""
        }
    }
    if {$local > $most_local} {
        error "$command: -local $local is more than the $most_local rows that one group select can OR"
    }
    if {$rows % $local} {
        error "$command: -rows $rows is not a multiple of -local $local"
    }
    if {$cols % $local} {
        error "$command: -cols $cols is not a multiple of -local $local"
    }
}

# Place a child so that its own origin lands at (x, y), flipped in x and/or y
proc birlk::array::place {cell x y flipx flipy} {
    set orient [expr {$flipx && $flipy ? "180" : $flipx ? "h" : $flipy ? "v" : ""}]
    box values 0i 0i 0i 0i
    set at [list child 0i 0i parent [birlk::grid $x]i [birlk::grid $y]i]
    if {$orient eq ""} {
        getcell $cell {*}$at
    } else {
        getcell $cell $orient {*}$at
    }
}

proc birlk::array::column_x {column x width} {
    if {$column % 2} {
        return [expr {($column + 1) * $width - $x}]
    }
    return [expr {$column * $width + $x}]
}

proc birlk::array::draw {rows cols local bottom} {
    variable clearance
    variable rowtracks
    set lines [columns]
    set width [dict get $lines width]
    set height [dict get $lines height]
    set rowtracks [dict create RSEL [dict get $lines rows WWLB] RWL [dict get $lines rows RWL] \
        RWLB [dict get $lines rows RWLB]]
    set strip [strip_plan]
    set sheight [dict get $strip height]
    set srails [dict get $strip rails]
    set groups [expr {$rows / $local}]
    set right [expr {$cols * $width}]

    # OUTPUT STRIP, THEN EACH GROUP ON ITS STRIP
    # Row i of a group is flipped in y when i is odd, and odd columns are flipped in x, so
    # that neighbours share their edges.
    for {set column 0} {$column < $cols} {incr column} {
        set flipx [expr {$column % 2}]
        place rbottom [expr {($column + $flipx) * $width}] 0 $flipx 0
    }
    set rowplaces {}
    set stripy {}
    set y [dict get $bottom height]
    for {set group 0} {$group < $groups} {incr group} {
        lappend stripy $y
        for {set column 0} {$column < $cols} {incr column} {
            set flipx [expr {$column % 2}]
            place rstrip [expr {($column + $flipx) * $width}] $y $flipx 0
        }
        set y [expr {$y + $sheight}]
        for {set index 0} {$index < $local} {incr index} {
            set flipy [expr {$index % 2}]
            lappend rowplaces [list $y $flipy]
            for {set column 0} {$column < $cols} {incr column} {
                set flipx [expr {$column % 2}]
                place bit10t [expr {($column + $flipx) * $width}] [expr {$y + $flipy * $height}] $flipx $flipy
            }
            set y [expr {$y + $height}]
        }
    }
    set top $y

    # GRBL over the groups between strips
    set xgrbl [dict get $lines GRBL]
    for {set column 0} {$column < $cols} {incr column} {
        set x [column_x $column $xgrbl $width]
        for {set group 0} {$group < $groups - 1} {incr group} {
            line $x [expr {[lindex $stripy $group] + $sheight}] [lindex $stripy $group+1]
        }
    }

    # GROUP SELECTS
    set rowtrack {}
    foreach place $rowplaces {
        lappend rowtrack [tracks {*}$place $height]
    }
    set select [select_plan $local -$clearance]
    for {set group 0} {$group < $groups} {incr group} {
        draw_select $select [lindex $stripy $group] $srails [lrange $rowtrack [expr {$group * $local}] [expr {($group + 1) * $local - 1}]]
    }

    # ROW DRIVERS
    set left [dict get $select left]
    set first [lindex [dict get $select places EN] 1]
    set second [lindex [dict get $select places ENB] 1]
    set wells {}
    foreach place $rowplaces track $rowtrack {
        lassign $place y flipy
        set gy [driver_y $y $flipy $height gate_drive]
        place gate_drive $first $gy 0 $flipy
        place gate_drive $second $gy 0 $flipy
        set one [list A0 [gate_pin gate_drive $first $gy $flipy A0] Y [gate_pin gate_drive $first $gy $flipy Y]]
        set two [list A0 [gate_pin gate_drive $second $gy $flipy A0] Y [gate_pin gate_drive $second $gy $flipy Y]]
        drop [dict get $one A0] [dict get $track RSEL]
        drop [dict get $one Y] [dict get $track RWLB]
        drop [dict get $two A0] [dict get $track RWLB]
        drop [dict get $two Y] [dict get $track RWL]
        rail [dict get $track RSEL] $left [expr {[lindex [dict get $one A0] 0] + 0.2}]
        rail [dict get $track RWLB] [expr {[lindex [dict get $one Y] 0] - 0.2}] 0
        rail [dict get $track RWL] [expr {[lindex [dict get $two Y] 0] - 0.2}] 0
        foreach x [list $first $second] {
            foreach pin {VSS VNON_RETENT} {
                via1 {*}[gate_pin gate_drive $x $gy $flipy $pin]
            }
        }
        lassign [dict get $birlk::array::drawn gate_drive well] - low - high
        if {$flipy} {
            lappend wells [expr {$gy - $high}] [expr {$gy - $low}]
        } else {
            lappend wells [expr {$gy + $low}] [expr {$gy + $high}]
        }
    }

    # DRIVER SUPPLIES
    # The lines under ENB run the whole height and join every VSS and VNON_RETENT rail, since
    # the columns join neither a strip's lower rails to its upper ones nor the output strip's
    # to the strips. The lines under EN hang from the upper rails of the strip below their
    # group, because the wire from EN to ENB passes lower down.
    set brails [dict get $bottom rails]
    set levels [dict create VSS [list [dict get $brails VSS]] VNON_RETENT [list [dict get $brails VNR]]]
    foreach y0 $stripy {
        foreach pin {VSS VNON_RETENT} lower {VSS_LOW VNR_LOW} upper {VSS VNR} {
            dict lappend levels $pin [expr {$y0 + [dict get $srails $lower]}] [expr {$y0 + [dict get $srails $upper]}]
        }
    }
    foreach pin {VSS VNON_RETENT} {
        set x [expr {$second + [lindex [dict get $birlk::array::drawn gate_drive pins $pin] 0]}]
        line $x 0 $top
        foreach level [dict get $levels $pin] {
            via2 $x $level
        }
    }
    for {set group 0} {$group < $groups} {incr group} {
        set y0 [lindex $stripy $group]
        set rows [lrange $rowplaces [expr {$group * $local}] [expr {($group + 1) * $local - 1}]]
        foreach pin {VSS VNON_RETENT} rail {VSS VNR} {
            set ybase [expr {$y0 + [dict get $srails $rail]}]
            set reach $ybase
            foreach place $rows {
                lassign $place y flipy
                set gy [driver_y $y $flipy $height gate_drive]
                set reach [expr {max($reach, [lindex [gate_pin gate_drive $first $gy $flipy $pin] 1])}]
            }
            set x [expr {$first + [lindex [dict get $birlk::array::drawn gate_drive pins $pin] 0]}]
            line $x $ybase $reach
            via2 $x $ybase
        }
    }

    # DRIVER WELLS
    # Drivers of neighbouring rows stand 0.75 um apart, closer than the n-well spacing, and so
    # do the select inverters of an upper strip and the drivers below them. Each column's
    # n-wells are therefore drawn as one, from the lowest driver up.
    lassign [dict get $birlk::array::drawn gate_drive well] x1 - x2 -
    set bottomwell [tcl::mathfunc::min {*}$wells]
    set topwell [tcl::mathfunc::max {*}$wells]
    foreach x0 [list $first $second] {
        rect nwell [expr {$x0 + $x1}] $bottomwell [expr {$x0 + $x2}] $topwell
    }

    # RAILS
    dict for {net y} $brails {
        rail $y $left 0
    }
    foreach y0 $stripy {
        foreach net {VSS_LOW VNR_LOW VSS VNR} {
            rail [expr {$y0 + [dict get $srails $net]}] $left 0
        }
        foreach net {EN ENB} {
            set x [expr {[lindex [dict get $select places $net] 1] + [lindex [dict get $birlk::array::drawn gate_drive pins Y] 0]}]
            rail [expr {$y0 + [dict get $srails $net]}] [expr {$x - 0.2}] 0
        }
    }

    # PORTS
    set index 0
    foreach track $rowtrack {
        set name RSEL$index
        pin $name metal3 [expr {$left + 0.3}] [dict get $track RSEL] [incr index]
    }
    set xq [dict get $bottom q]
    for {set column 0} {$column < $cols} {incr column} {
        set x [column_x $column $xq $width]
        line $x 0 0.6
        pin Q$column metal2 $x 0.3 [incr index]
    }
    set row 0
    foreach place $rowplaces {
        lassign $place y flipy
        set yw [expr {$flipy ? $y + $height - [dict get $lines rows WWLB] : $y + [dict get $lines rows WWLB]}]
        rail $yw [expr {$right - 2.0}] [expr {$right - 1.0}]
        pin WWLB$row metal3 [expr {$right - 1.5}] $yw [incr index]
        incr row
    }
    foreach net {BL BLB} {
        for {set column 0} {$column < $cols} {incr column} {
            set x [column_x $column [dict get $lines $net] $width]
            line $x [expr {$top - 1.0}] [expr {$top - 0.2}]
            pin $net$column metal2 $x [expr {$top - 0.6}] [incr index]
        }
    }
    foreach net {VRETENT VNON_RETENT VBOOST VSS} key {VRETENT VNR VBOOST VSS} {
        pin $net metal3 [expr {$left + 0.3}] [dict get $brails $key] [incr index]
    }
    set rails [dict create VSS [dict get $brails VSS] VNON_RETENT [dict get $brails VNR] \
        VBOOST [dict get $brails VBOOST] VRETENT [dict get $brails VRETENT]]
    return [dict create top $top right $right left $left strips $stripy rows $rowplaces \
        rails $rails q $xq]
}

# Storage node of the bit cell in a row and column, in the array's um
proc birlk::array::node_point {node row column rowplaces lines cell} {
    set width [dict get $lines width]
    set height [dict get $lines height]
    lassign [dict get $cell nodes $node] lx ly
    lassign [lindex $rowplaces $row] y flipy
    set flipx [expr {$column % 2}]
    set x [expr {($column + $flipx) * $width + ($flipx ? -$lx : $lx)}]
    set y [expr {$y + $flipy * $height + ($flipy ? -$ly : $ly)}]
    return [list $x $y]
}

# Q and QB of every cell as S<row>_<column> and SB<row>_<column>, as in the schematic
proc birlk::array::label_nodes {rows cols rowplaces lines cell} {
    set size [rule m1.1]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $cols} {incr column} {
            foreach node {Q QB} net [list S${row}_$column SB${row}_$column] {
                lassign [node_point $node $row $column $rowplaces $lines $cell] x y
                birlk::label_on $net metal1 [birlk::square $x $y $size]
            }
        }
    }
}

# The core array of cells and read path, and unless -macro is empty, the macro that adds a
# wordline keeper a row and a bitline driver a column around it
proc birlk::array {args} {
    set command birlk::array
    set options [birlk::options $command $args {rows {} cols {} local {} name {} macro default}]
    dict with options {}
    foreach option {rows cols local} {
        if {[set $option] eq {}} {
            error "$command: -$option is required"
        }
    }
    array::check $command $rows $cols $local
    if {$name eq {}} {
        set name array${rows}x${cols}
    }
    if {$macro eq "default"} {
        set macro birlk${rows}x${cols}
    }
    foreach {option value} [list -name $name -macro $macro] {
        if {$option eq "-macro" && $value eq {}} {
            continue
        }
        if {[llength $value] != 1 || [string first / $value] >= 0} {
            error "$command: $option must be one word without a slash, got \"$value\""
        }
    }
    if {$macro eq $name} {
        error "$command: the macro and the core array need two names, both are \"$name\""
    }
    set cell [birlk::cell bit10t]
    array::draw_gates
    array::draw_strip
    set bottom [array::draw_bottom]
    birlk::start $name
    set drawn [array::draw $rows $cols $local $bottom]
    dict set drawn name $name
    array::label_nodes $rows $cols [dict get $drawn rows] [array::columns] $cell
    if {$macro eq {}} {
        return $drawn
    }

    set keeper [birlk::cell wlkeeper]
    set driver [birlk::cell bldrv]
    set outer [birlk::macro::draw $macro $name $rows $cols $local $drawn $cell $keeper $driver]
    dict set outer core $drawn
    return $outer
}
