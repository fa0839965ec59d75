namespace eval birlk::macro {
    namespace import ::birlk::rule ::birlk::rect ::birlk::via2 ::birlk::via3 ::birlk::via4 \
        ::birlk::pin ::birlk::viapad ::birlk::track

    variable channel 5.0    ;# from the array's upper edge to the first bitline driver
    variable rise 1.5       ;# bitline via2 above the array's upper edge
    variable driver_gap 1.0 ;# between stacked bitline drivers
    variable keeper_gap 4.6 ;# between stacked wordline keepers, for their six port lines
    variable keeper_base 7.0 ;# above the supply rails of the output strip
    variable line_pitch 0.63
    variable bus_pitch 1.2
    variable bus_width 0.4
    variable wordline_pitch 0.8

    # Driver nets shared by every column, on metal4 buses left of the driver stack
    variable driver_buses {WE SLEEP_B VNON_RETENT VBOOST VSS}
    # Keeper port lines in the gap above each keeper, from below; WWLB runs left to the array
    variable keeper_lines {WWLB WSEL SLEEP_B VNON_RETENT VBOOST VSS}
    variable keeper_buses {SLEEP_B VNON_RETENT VBOOST VSS}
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

proc birlk::macro::bus {x y1 y2} {
    variable bus_width
    set half [expr {$bus_width / 2.0}]
    set pad [expr {([rule via3.1] + 2 * [rule m4.3]) / 2.0}]
    rect metal4 [expr {$x - $half}] [expr {min($y1, $y2) - $pad}] [expr {$x + $half}] [expr {max($y1, $y2) + $pad}]
}

proc birlk::macro::line3 {y x1 x2} {
    set half [expr {[track] / 2.0}]
    rect metal3 [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc birlk::macro::draw {name core rows cols local drawn cell keeper driver} {
    variable channel
    variable rise
    variable driver_gap
    variable keeper_gap
    variable keeper_base
    variable line_pitch
    variable bus_pitch
    variable wordline_pitch
    variable driver_buses
    variable keeper_lines
    variable keeper_buses
    set lines [birlk::array::columns]
    set width [dict get $lines width]
    set top [dict get $drawn top]
    set left [dict get $drawn left]
    set right [expr {$cols * $width}]
    set rowplaces [dict get $drawn rows]
    set half [expr {[track] / 2.0}]
    set m2half [expr {[lindex [viapad] 0] / 2.0}]
    set ports [ports $rows $cols]
    set rails [dict get $drawn rails]

    birlk::start $name
    birlk::array::place $core 0 0 0 0

    # BITLINE DRIVERS
    # One driver a column, stacked above the array with column 0 nearest. Each bitline rises on
    # metal4 at its own x over the drivers below its own, whose metal3 tracks it crosses.
    set dheight [dict get $driver height]
    set dpitch [expr {ceil(($dheight + $driver_gap) * 100) / 100.0}]
    set ybase [expr {$top + $channel}]
    set tracks [dict get $driver pins]
    for {set column 0} {$column < $cols} {incr column} {
        set yd [expr {$ybase + $column * $dpitch}]
        birlk::array::place bldrv 0 $yd 0 0
        foreach net {BL BLB} {
            set x [birlk::array::column_x $column [dict get $lines $net] $width]
            set ytrack [expr {$yd + [lindex [dict get $tracks $net] 1]}]
            set yvia [expr {$top + $rise}]
            rect metal2 [expr {$x - $m2half}] [expr {$top - 0.2}] [expr {$x + $m2half}] $yvia
            via2 $x $yvia
            set yup [expr {$yvia + 0.6}]
            rect metal3 [expr {$x - $half}] $yvia [expr {$x + $half}] $yup
            via3 $x $yup
            bus $x $yup $ytrack
            via3 $x $ytrack
            line3 $ytrack 0.4 [expr {$right + 0.6}]
        }
    }
    set dtop [expr {$ybase + ($cols - 1) * $dpitch + $dheight}]

    # Buses left of the drivers; the supplies drop to the output strip's rails.
    set xbus {}
    set x -2.0
    foreach net $driver_buses {
        dict set xbus $net $x
        set x [expr {$x - $bus_pitch}]
    }
    set ybridge [expr {$top + $channel / 2.0 + 0.6}]
    dict for {net x} $xbus {
        set ys {}
        for {set column 0} {$column < $cols} {incr column} {
            set y [expr {$ybase + $column * $dpitch + [lindex [dict get $tracks $net] 1]}]
            line3 $y [expr {$x - 0.3}] 0.4
            via3 $x $y
            lappend ys $y
        }
        if {[dict exists $rails $net]} {
            set yr [dict get $rails $net]
            via3 $x $yr
            lappend ys $yr
        }
        if {$net eq "SLEEP_B"} {
            lappend ys $ybridge
        }
        bus $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }

    # Write data, write enable and SLEEP_B reach the left edge on the drivers' own tracks.
    for {set column 0} {$column < $cols} {incr column} {
        set yd [expr {$ybase + $column * $dpitch}]
        set names [list D D$column]
        if {$column == 0} {
            lappend names WE WE SLEEP_B SLEEP_B
        }
        foreach {net port} $names {
            set y [expr {$yd + [lindex [dict get $tracks $net] 1]}]
            birlk::label_on $port metal3 [list $left [expr {$y - $half}] 0.4 [expr {$y + $half}]] \
                [expr {[lsearch -exact $ports $port] + 1}]
        }
    }

    # WORDLINE KEEPERS
    # Stacked right of the array from the output strip's rails up. Each WWLB leaves the array's
    # right edge on its row rail and rises in a channel of metal4 lines to its keeper.
    set kheight [dict get $keeper height]
    set kwidth [dict get $keeper width]
    set kpitch [expr {ceil(($kheight + $keeper_gap) * 100) / 100.0}]
    # Right of the driver stack as well, which a narrow array leaves wider than itself
    set xchannel [expr {max($right, [dict get $driver width]) + 1.5}]
    set xkeeper [expr {$xchannel + ($rows - 1) * $wordline_pitch + 1.5}]
    set xkbus {}
    set x [expr {$xkeeper + $kwidth + 1.7}]
    foreach net $keeper_buses {
        dict set xkbus $net $x
        set x [expr {$x + $bus_pitch}]
    }
    set xedge [expr {$x + 1.0}]
    set kys {}
    for {set row 0} {$row < $rows} {incr row} {
        set yk [expr {$keeper_base + $row * $kpitch}]
        birlk::array::place wlkeeper $xkeeper $yk 0 0
        set y [expr {$yk + $kheight + 0.6}]
        foreach net $keeper_lines {
            lassign [dict get $keeper pins $net] px ptop
            set xp [expr {$xkeeper + $px}]
            rect metal2 [expr {$xp - $m2half}] [expr {$yk + $ptop - 0.3}] [expr {$xp + $m2half}] $y
            via2 $xp $y
            switch -- $net {
                WWLB {
                    set xw [expr {$xchannel + $row * $wordline_pitch}]
                    set yw [dict get [birlk::array::row_lines $rowplaces $lines $row] WWLB]
                    line3 $y [expr {$xw - 0.3}] $xp
                    via3 $xw $y
                    line3 $yw [expr {$right - 1.0}] [expr {$xw + 0.3}]
                    via3 $xw $yw
                    bus $xw $yw $y
                }
                WSEL {
                    birlk::label_on WSEL$row metal3 [list $xp [expr {$y - $half}] $xedge [expr {$y + $half}]] \
                        [expr {[lsearch -exact $ports WSEL$row] + 1}]
                }
                default {
                    set xb [dict get $xkbus $net]
                    line3 $y $xp [expr {$xb + 0.3}]
                    via3 $xb $y
                    dict lappend kys $net $y
                }
            }
            set y [expr {$y + $line_pitch}]
        }
    }
    set ktop [expr {$keeper_base + ($rows - 1) * $kpitch + $kheight + 0.6 + [llength $keeper_lines] * $line_pitch}]
    dict for {net x} $xkbus {
        set ys [dict get $kys $net]
        if {[dict exists $rails $net]} {
            set yr [dict get $rails $net]
            line3 $yr [expr {$right - 1.0}] [expr {$x + 0.3}]
            via3 $x $yr
            lappend ys $yr
        }
        if {$net eq "SLEEP_B"} {
            lappend ys $ybridge
        }
        bus $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }

    # SLEEP_B crosses from the driver buses to the keeper buses on metal5.
    set xa [dict get $xbus SLEEP_B]
    set xb [dict get $xkbus SLEEP_B]
    via4 $xa $ybridge
    via4 $xb $ybridge
    set m5half [expr {[rule m5.1] / 2.0}]
    rect metal5 [expr {$xa - $m5half}] [expr {$ybridge - $m5half}] [expr {$xb + $m5half}] [expr {$ybridge + $m5half}]

    # PORTS OF THE ARRAY
    foreach port $ports {
        set index [expr {[lsearch -exact $ports $port] + 1}]
        if {[regexp {^RSEL(\d+)$} $port -> row]} {
            set y [dict get [birlk::array::row_lines $rowplaces $lines $row] RSEL]
            birlk::label_on $port metal3 [list $left [expr {$y - $half}] [expr {$left + 0.6}] [expr {$y + $half}]] $index
        } elseif {[regexp {^Q(\d+)$} $port -> column]} {
            set x [birlk::array::column_x $column [dict get $drawn q] $width]
            birlk::label_on $port metal2 [list [expr {$x - $m2half}] 0 [expr {$x + $m2half}] 0.6] $index
        } elseif {$port in {VRETENT VNON_RETENT VBOOST VSS}} {
            set y [dict get $rails $port]
            birlk::label_on $port metal3 [list $left [expr {$y - $half}] [expr {$left + 0.6}] [expr {$y + $half}]] $index
        }
    }

    # STORAGE NODES
    # Named in the top cell, where a bench's probes and initial conditions find them even
    # under a layout fault
    birlk::array::label_nodes $rows $cols $rowplaces $lines $cell

    set xmax [expr {$xedge}]
    set ymax [expr {max($dtop, $ktop)}]
    return [dict create name $name left $left right $xmax top $ymax \
        width [expr {$xmax - $left}] height $ymax area [expr {($xmax - $left) * $ymax}] ports $ports]
}
