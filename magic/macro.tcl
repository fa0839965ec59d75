namespace eval birlk::macro {
    namespace import ::birlk::rule ::birlk::rect ::birlk::via2 ::birlk::via3 ::birlk::via4 \
        ::birlk::pin ::birlk::viapad ::birlk::track

    variable driver_gap 1.0   ;# from the array's upper edge to the row of bitline drivers
    variable channel 1.5      ;# from the array's right edge to the first column of keepers
    variable jog_pitch 0.8    ;# of the wordline jogs in that channel
    variable keeper_gap 1.5   ;# between the two columns of keepers
    variable edge 1.0         ;# from the outermost block to the macro's edge
    variable supplies {VSS VBOOST VNON_RETENT VRETENT}
}

proc birlk::macro::ports {rows cols} {
    set ports {}
    foreach {name count} [list WSEL $rows RSEL $rows] {
        for {set index 0} {$index < $count} {incr index} {
            lappend ports $name$index
        }
    }
    lappend ports WE
    for {set index 0} {$index < $cols} {incr index} {
        lappend ports D$index
    }
    for {set index 0} {$index < $cols} {incr index} {
        lappend ports Q$index
    }
    return [concat $ports {SLEEP_B VRETENT VNON_RETENT VBOOST VSS}]
}

# WIRES
proc birlk::macro::hline {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc birlk::macro::vline {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc birlk::macro::m2width {} { lindex [viapad] 0 }
proc birlk::macro::m4width {} { rule m4.1 }
proc birlk::macro::m5width {} { rule m5.1 }

# A point of a child in the macro's um, for a child placed with its origin at (x, y) and
# mirrored in x and/or y
proc birlk::macro::at {point x y flipx flipy} {
    lassign $point px py
    list [expr {$flipx ? $x - $px : $x + $px}] [expr {$flipy ? $y - $py : $y + $py}]
}

# CHECKS
proc birlk::macro::check {lines driver keeper} {
    set width [dict get $lines width]
    set height [dict get $lines height]
    foreach {cell drawn keys} [list bldrv $driver {width height pins rails} wlkeeper $keeper {width height pads rails}] {
        foreach key $keys {
            if {![dict exists $drawn $key]} {
                error "birlk::array: $cell gives no $key, which the macro's floorplan needs"
            }
        }
    }
    if {[dict get $driver width] > $width + 1e-6} {
        error [format "birlk::array: bldrv is %.2f um wide, more than the column pitch of %.2f um" \
            [dict get $driver width] $width]
    }
    if {[dict get $keeper height] > 2 * $height + 1e-6} {
        error [format "birlk::array: wlkeeper is %.2f um tall, more than two rows of %.2f um" \
            [dict get $keeper height] [expr {2 * $height}]]
    }
    foreach net {BL BLB D} {
        if {![dict exists $driver pins $net]} {
            error "birlk::array: bldrv has no pin $net"
        }
    }
    foreach net {WE SLEEP_B VNON_RETENT VBOOST VSS} {
        if {![dict exists $driver rails $net]} {
            error "birlk::array: bldrv has no rail of $net"
        }
    }
    foreach net {WWLB WSEL} {
        if {![dict exists $keeper pads $net]} {
            error "birlk::array: wlkeeper has no pad of $net"
        }
    }
    foreach net {SLEEP_B VNON_RETENT VBOOST VSS} {
        if {![dict exists $keeper rails $net]} {
            error "birlk::array: wlkeeper has no rail of $net"
        }
    }
}

# Metal4 lines run along x in the keepers' rows and the first strip. Each is {net y x1 x2
# half}, half being the half width of its widest pad; two of different nets that overlap
# in x must keep m4.2 apart, or the floorplan is refused.
proc birlk::macro::check_m4 {segments} {
    set count [llength $segments]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $segments $i] neta ya xa1 xa2 halfa
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $segments $j] netb yb xb1 xb2 halfb
            if {$neta eq $netb || $xa2 < $xb1 - 1.0 || $xb2 < $xa1 - 1.0} {
                continue
            }
            set least [expr {$halfa + $halfb + [rule m4.2]}]
            if {abs($ya - $yb) < $least - 1e-6} {
                error [format "birlk::array: metal4 lines of %s and %s are %.3f um apart, less than %.3f um" \
                    $neta $netb [expr {abs($ya - $yb)}] $least]
            }
        }
    }
}

# FLOORPLAN
# The bitline drivers stand in one row on the column pitch above the array, each mirrored
# like its column, with their rails joined by abutment. The keepers stand right of the
# array in two columns, a row pair to each band of two rows: even rows in the nearer column,
# odd rows mirrored in y in the farther one. Write data comes up from the lower edge on
# metal5, row selects come in from the left edge on metal4 over the array, and the
# supplies are metal5 straps over the whole height on the column boundaries that the data
# lines leave free, joined at the lower edge by metal4 straps over the array's rails.
proc birlk::macro::draw {name core rows cols local drawn cell keeper driver} {
    variable driver_gap
    variable channel
    variable jog_pitch
    variable keeper_gap
    variable edge
    variable supplies
    set lines [birlk::array::columns]
    check $lines $driver $keeper
    set width [dict get $lines width]
    set height [dict get $lines height]
    set top [dict get $drawn top]
    set left [dict get $drawn left]
    set right [expr {$cols * $width}]
    set rowplaces [dict get $drawn rows]
    set rails [dict get $drawn rails]
    set ports [ports $rows $cols]
    set m2 [m2width]
    set m3 [track]
    set m4 [m4width]
    set m5 [m5width]

    birlk::start $name
    birlk::array::place $core 0 0 0 0

    # BITLINE DRIVERS
    set ydriver [expr {$top + $driver_gap}]
    set dheight [dict get $driver height]
    set dtop [expr {$ydriver + $dheight}]
    set dpins [dict get $driver pins]
    set dlines {}
    for {set column 0} {$column < $cols} {incr column} {
        set flipx [expr {$column % 2}]
        set x0 [expr {($column + $flipx) * $width}]
        birlk::array::place bldrv $x0 $ydriver $flipx 0
        foreach net {BL BLB} {
            lassign [at [dict get $dpins $net] $x0 $ydriver $flipx 0] x y
            vline metal2 $x [expr {$top - 0.6}] [expr {$y + 0.1}] $m2
        }
        lassign [at [dict get $dpins D] $x0 $ydriver $flipx 0] x y
        via4 $x $y
        vline metal5 $x 0 $y $m5
        lappend dlines $x
        birlk::label_on D$column metal5 [list [expr {$x - $m5 / 2.0}] 0 [expr {$x + $m5 / 2.0}] $m5] \
            [expr {[lsearch -exact $ports D$column] + 1}]
    }

    # KEEPERS
    # Keepers of even rows stand level with their wordlines where that moves them less than
    # half a micron from their band of two rows, else at the band's edge. Keepers of odd
    # rows are mirrored in y at the band's edge, which keeps their wordline on metal4 clear
    # of the even row's select. A wordline that changes height does so in the channel, by a
    # step of metal3 or, over a via pitch, by a metal2 jog.
    set kwidth [dict get $keeper width]
    set kheight [dict get $keeper height]
    set kpads [dict get $keeper pads]
    set py [lindex [dict get $kpads WWLB] 1]
    set places {}
    set jogs 0
    for {set row 0} {$row < $rows} {incr row} {
        set far [expr {$row % 2}]
        set yband [lindex $rowplaces [expr {$row - $far}] 0]
        set yw [dict get [birlk::array::row_lines $rowplaces $lines $row] WWLB]
        if {$far} {
            set y0 [expr {$yband + 2 * $height}]
            set ylow [expr {$y0 - $kheight}]
        } else {
            set y0 [expr {$yw - $py}]
            if {abs($y0 - $yband) > 0.5 + 1e-6} {
                set y0 $yband
            }
            set ylow $y0
        }
        set yp [expr {$far ? $y0 - $py : $y0 + $py}]
        set jog -1
        if {abs($yp - $yw) >= $jog_pitch - 1e-6} {
            set jog $jogs
            incr jogs
        }
        lappend places [list $far $yw $y0 $ylow $jog]
    }
    set xvia [expr {$right + $channel}]
    set xnear [expr {$xvia + ($jogs + 1) * $jog_pitch}]
    set xfar [expr {$xnear + $kwidth + $keeper_gap}]
    set kright [expr {$xfar + $kwidth}]
    set m4lines {}
    set via3half [expr {[rule via3.1] / 2.0 + [rule m4.3]}]
    set kbottom {}
    for {set row 0} {$row < $rows} {incr row} {
        lassign [lindex $places $row] far yw y0 ylow jog
        set x0 [expr {$far ? $xfar : $xnear}]
        birlk::array::place wlkeeper $x0 $y0 0 $far
        lappend kbottom $ylow

        # Wordline: metal3 from the array's edge, the step or jog if any, and over the nearer
        # column on metal4
        lassign [at [dict get $kpads WWLB] $x0 $y0 0 $far] xp yp
        set xjog [expr {$jog < 0 ? $xvia : $xvia + ($jog + 1) * $jog_pitch}]
        hline metal3 $yw [expr {$right - 1.0}] $xjog $m3
        if {$jog >= 0} {
            via2 $xjog $yw
            vline metal2 $xjog $yw $yp $m2
            via2 $xjog $yp
        } elseif {abs($yp - $yw) > 1e-6} {
            rect metal3 [expr {$xjog - $m3 / 2.0}] [expr {min($yw, $yp) - $m3 / 2.0}] \
                [expr {$xjog + $m3 / 2.0}] [expr {max($yw, $yp) + $m3 / 2.0}]
        }
        if {$far} {
            via3 $xjog $yp
            hline metal4 $yp $xjog $xp $m4
            via3 $xp $yp
            lappend m4lines [list WWLB$row $yp [expr {min($xjog, $xp)}] [expr {max($xjog, $xp)}] $via3half]
        } else {
            hline metal3 $yp $xjog $xp $m3
        }

        # Row select on metal4 from the left edge
        lassign [at [dict get $kpads WSEL] $x0 $y0 0 $far] xs ys
        hline metal4 $ys $left $xs $m4
        via3 $xs $ys
        lappend m4lines [list WSEL$row $ys $left $xs $via3half]
        birlk::label_on WSEL$row metal4 [list $left [expr {$ys - $m4 / 2.0}] [expr {$left + 0.6}] [expr {$ys + $m4 / 2.0}]] \
            [expr {[lsearch -exact $ports WSEL$row] + 1}]
    }

    # RAILS OF THE DRIVERS
    # Extended left to the macro's edge, where WE and SLEEP_B are pins, and right over both
    # columns of keepers, whose rails rise on metal2 to meet them
    set xright [expr {$kright + $edge}]
    dict for {net y} [dict get $driver rails] {
        hline metal3 [expr {$ydriver + $y}] $left 0.4 $m3
        hline metal3 [expr {$ydriver + $y}] [expr {$right - 0.4}] $xright $m3
        if {$net in {WE SLEEP_B}} {
            set yr [expr {$ydriver + $y}]
            birlk::label_on $net metal3 [list $left [expr {$yr - $m3 / 2.0}] [expr {$left + 0.6}] [expr {$yr + $m3 / 2.0}]] \
                [expr {[lsearch -exact $ports $net] + 1}]
        }
    }
    # The keepers' rails are metal1 over the whole height of their column, across the gap
    # between the groups and up to the drivers' rails.
    set ylow [tcl::mathfunc::min {*}$kbottom]
    set rail $::birlk::wlkeeper::rail
    dict for {net x} [dict get $keeper rails] {
        set yr [expr {$ydriver + [dict get $driver rails $net]}]
        foreach x0 [list $xnear $xfar] {
            vline metal1 [expr {$x0 + $x}] $ylow $yr $rail
            birlk::via1 [expr {$x0 + $x}] $yr
            via2 [expr {$x0 + $x}] $yr
        }
    }

    # SUPPLY STRAPS
    # Metal5 left of the columns and on the column boundaries that keep a metal5 space from
    # every data line, the nets in turn. Each lands on the array's rail of its net, and those
    # left of the columns on the drivers' rail too, since the drivers' metal4 lanes reach
    # within a via4 pad of the boundaries. Metal4
    # copies of the array's rails join them along the lower edge.
    set ymax [expr {$dtop + $edge}]
    set pitch [expr {$m5 + [rule m5.2]}]
    set straps {}
    for {set index [llength $supplies]} {$index > 0} {incr index -1} {
        lappend straps [expr {-$index * $pitch - 1.0}]
    }
    for {set boundary 0} {$boundary <= $cols} {incr boundary} {
        set x [expr {$boundary * $width}]
        set clear 1
        foreach xd $dlines {
            if {abs($x - $xd) < $pitch - 1e-6} {
                set clear 0
            }
        }
        if {$clear} {
            lappend straps $x
        }
    }
    set index 0
    foreach x $straps {
        set net [lindex $supplies [expr {$index % [llength $supplies]}]]
        vline metal5 $x 0 $ymax $m5
        set yr [dict get $rails $net]
        via3 $x $yr
        via4 $x $yr
        if {$x < 0 && [dict exists $driver rails $net]} {
            set yd [expr {$ydriver + [dict get $driver rails $net]}]
            via3 $x $yd
            via4 $x $yd
        }
        if {$index < [llength $supplies]} {
            birlk::label_on $net metal5 [list [expr {$x - $m5 / 2.0}] [expr {$ymax - $m5}] [expr {$x + $m5 / 2.0}] $ymax] \
                [expr {[lsearch -exact $ports $net] + 1}]
        }
        incr index
    }
    # Metal4 straps along the lower edge, each in the first height that keeps m4.2 from the
    # via4 pads on the array's rails
    set pad [expr {[rule via4.1] / 2.0 + [rule via4.4]}]
    set clear [expr {$pad + [rule m4.2] + $m4 / 2.0}]
    set step [expr {2 * $pad + [rule m4.2]}]
    set ystrap $pad
    set m4straps {}
    foreach net $supplies {
        set moved 1
        while {$moved} {
            set moved 0
            foreach yr [dict values $rails] {
                if {abs($ystrap - $yr) < $clear - 1e-6} {
                    set ystrap [expr {$yr + $clear}]
                    set moved 1
                }
            }
        }
        set ystrap [expr {ceil($ystrap * 100 - 1e-6) / 100.0}]
        dict set m4straps $net $ystrap
        hline metal4 $ystrap $left $xright $m4
        lappend m4lines [list $net $ystrap $left $xright $pad]
        set ystrap [expr {$ystrap + $step}]
    }
    check_m4 $m4lines
    set index 0
    foreach x $straps {
        set net [lindex $supplies [expr {$index % [llength $supplies]}]]
        via4 $x [dict get $m4straps $net]
        incr index
    }

    # PORTS OF THE ARRAY
    set half [expr {$m3 / 2.0}]
    foreach port $ports {
        set index [expr {[lsearch -exact $ports $port] + 1}]
        if {[regexp {^RSEL(\d+)$} $port -> row]} {
            set y [dict get [birlk::array::row_lines $rowplaces $lines $row] RSEL]
            birlk::label_on $port metal3 [list $left [expr {$y - $half}] [expr {$left + 0.6}] [expr {$y + $half}]] $index
        } elseif {[regexp {^Q(\d+)$} $port -> column]} {
            set x [birlk::array::column_x $column [dict get $drawn q] $width]
            birlk::label_on $port metal2 [list [expr {$x - $m2 / 2.0}] 0 [expr {$x + $m2 / 2.0}] 0.6] $index
        }
    }

    # STORAGE NODES
    # Named in the top cell, where a bench's probes and initial conditions find them even
    # under a layout fault
    birlk::array::label_nodes $rows $cols $rowplaces $lines $cell

    return [dict create name $name left $left right $xright top $ymax \
        width [expr {$xright - $left}] height $ymax area [expr {($xright - $left) * $ymax}] ports $ports]
}
