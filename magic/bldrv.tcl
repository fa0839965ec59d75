namespace eval birlk::bldrv {
    variable sizes {
        MHB {dev nfet_g5v0d10v5 w 16.0 l 1.0}
        MF {dev nfet_g5v0d10v5 w 1.2 l 1.0}
        NP1 {dev pfet_01v8_lvt w 1.2 l 0.35}
        NP2 {dev pfet_01v8_lvt w 1.2 l 0.35}
        NN1 {dev nfet_01v8_lvt w 1.2 l 0.15}
        NN2 {dev nfet_01v8_lvt w 1.2 l 0.15}
        GK {dev pfet_g5v0d10v5 w 0.42 l 0.5}
        PU {dev pfet_01v8 w 3.0 l 0.25}
        PD2 {dev nfet_g5v0d10v5 w 1.0 l 0.5}
        PD1 {dev nfet_g5v0d10v5 w 2.0 l 4.0}
        MDB {dev nfet_01v8 w 3.0 l 2.0}
    }
    variable ports {D WE SLEEP_B BL BLB VNON_RETENT VBOOST VSS}
    variable clearance 2.5 ;# from a converter to its neighbours, nwell.8 with margin
    variable boundary 1.0  ;# between blocks of different wells or oxides
    variable spacing 0.6   ;# between the gate bars of neighbouring columns
    variable column 0.6    ;# between metal2 lines of different nets
    variable inset 0.35    ;# of a region's contact from the diffusion edge
    variable tapgap 0.6    ;# column to tap, so that the n implant of an NMOS column is not cut narrow (hvntm.1)
    variable finger 2.0    ;# widest finger of MDB and of the header MHB, whose eight fingers stay lower than the converter
    namespace import ::birlk::rule ::birlk::rect ::birlk::polycontact ::birlk::mcon ::birlk::via1 \
        ::birlk::via2 ::birlk::pin ::birlk::mid ::birlk::tapsize ::birlk::viapad ::birlk::track \
        ::birlk::strip ::birlk::grow ::birlk::square ::birlk::span
}

# COLUMNS
# A column is a chain of devices along y from (x0, y0), given as a dict:
#   dev, w, l   the kind and the default W and L
#   regions     nets from the bottom up, or {} where two gates in series share an uncontacted region
#   gates       {net side} or {net side L W}, side left or right
#   at          the x offset of each region net's contact from x0
#   tap         optional {kind net offset}: a well tap below the column
# Gates of unequal W share their left edge. The gates of one side share a poly bar that stays
# poly.2 clear of the other side's end caps, with its contact in the middle of the bar. An
# offset outside the diffusion puts the mcon on the diffusion and runs metal1 out to the
# offset, where the pin is.

proc birlk::bldrv::bar {} {
    list [expr {[rule poly.8] + [rule poly.2]}] [expr {[rule licon.1] + 2 * [rule licon.8]}]
}

proc birlk::bldrv::widths {spec} {
    lmap gate [dict get $spec gates] {
        expr {[llength $gate] > 3 ? [lindex $gate 3] : [dict get $spec w]}
    }
}

# The x offsets of a column from x0: {left right} of everything drawn, then {left right} of its pins
proc birlk::bldrv::extent {spec} {
    lassign [bar] clear width
    set wide [tcl::mathfunc::max {*}[widths $spec]]
    set half [expr {[lindex [viapad] 0] / 2.0}]
    set left [expr {-[rule poly.8]}]
    set right [expr {$wide + [rule poly.8]}]
    set pins {}
    foreach gate [dict get $spec gates] {
        if {[lindex $gate 1] eq "left"} {
            set left [expr {min($left, -$clear - $width)}]
            lappend pins [mid -$clear [expr {-$clear - $width}]]
        } else {
            set right [expr {max($right, $wide + $clear + $width)}]
            lappend pins [mid [expr {$wide + $clear}] [expr {$wide + $clear + $width}]]
        }
    }
    dict for {net x} [dict get $spec at] {
        lappend pins $x
    }
    if {[dict exists $spec tap]} {
        lappend pins [lindex [dict get $spec tap] 2]
        set side [expr {[lindex [tapsize] 0] / 2.0}]
        set left [expr {min($left, [lindex [dict get $spec tap] 2] - $side)}]
        set right [expr {max($right, [lindex [dict get $spec tap] 2] + $side)}]
    }
    set low [tcl::mathfunc::min {*}$pins]
    set high [tcl::mathfunc::max {*}$pins]
    list [expr {min($left, $low - $half)}] [expr {max($right, $high + $half)}] $low $high
}

proc birlk::bldrv::column {command spec x0 y0} {
    set regions [dict get $spec regions]
    set gates [dict get $spec gates]
    set at [dict get $spec at]
    set kind [dict get $spec dev]
    if {[llength $regions] != [llength $gates] + 1} {
        error "$command: [llength $gates] gates need [expr {[llength $gates] + 1}] regions, got [llength $regions]"
    }
    set widths [widths $spec]
    set wide [tcl::mathfunc::max {*}$widths]

    # CHAIN
    set shared [expr {2 * [rule licon.11] + [rule licon.1]}]
    set items {}
    set index 0
    foreach net $regions {
        if {$net ne {}} {
            lappend items [dict create contact 1 length $shared]
        } else {
            set open [expr {[rule poly.2] + 0.09}]
            if {[lindex $widths $index-1] != [lindex $widths $index]} {
                set open [expr {max($open, [rule poly.4] + [rule poly.7])}]
            }
            lappend items [dict create contact 0 length $open]
        }
        if {$index < [llength $gates]} {
            set gate [lindex $gates $index]
            set length [expr {[llength $gate] > 2 ? [lindex $gate 2] : [dict get $spec l]}]
            lappend items [dict create w [lindex $widths $index] l $length]
        }
        incr index
    }
    set chain [birlk::chain $kind $x0 $y0 $items]

    # GATE BARS
    lassign [bar] clear width
    set pins {}
    foreach side {left right} {
        set rows {}
        set nets {}
        foreach gate $gates box [dict get $chain gates] {
            lassign $gate net where
            birlk::check_choice $command "the side of a gate" $where {left right}
            if {$where eq $side} {
                lappend rows $box
                lappend nets $net
            }
        }
        if {![llength $rows]} {
            continue
        }
        if {[llength [lsort -unique $nets]] > 1} {
            error "$command: the $side gates carry more than one net ([join [lsort -unique $nets] {, }])"
        }
        if {$side eq "right"} {
            set inner [expr {$x0 + $wide + $clear}]
            set outer [expr {$inner + $width}]
        } else {
            set inner [expr {$x0 - $clear}]
            set outer [expr {$inner - $width}]
        }
        foreach box $rows {
            set edge [dict get $box [expr {$side eq "right" ? "x2" : "x1"}]]
            rect poly $edge [dict get $box y1] $outer [dict get $box y2]
        }
        set y1 [dict get [lindex $rows 0] y1]
        set y2 [dict get [lindex $rows end] y2]
        rect poly $inner $y1 $outer $y2
        set x [mid $inner $outer]
        set y [mid $y1 $y2]
        polycontact $x $y y
        mcon $x $y
        lappend pins [list [lindex $nets 0] $x $y]
    }

    # REGION CONTACTS
    set room [expr {[rule licon.5c] - [rule li.5] + [rule ct.1] / 2.0}]
    set half [strip]
    foreach net $regions region [dict get $chain regions] {
        if {$net eq {}} {
            continue
        }
        if {![dict exists $at $net]} {
            error "$command: no contact place for $net"
        }
        set cut [lindex [dict get $region cuts] 0]
        set x [expr {$x0 + [dict get $at $net]}]
        set y [mid [lindex $cut 1] [lindex $cut 3]]
        set x1 [dict get $region x1]
        set x2 [dict get $region x2]
        if {$x >= $x1 + $room - 1e-6 && $x <= $x2 - $room + 1e-6} {
            mcon $x $y
        } else {
            set xc [mid $x1 $x2]
            mcon $xc $y
            rect metal1 [expr {min($x, $xc) - $half}] [expr {$y - $half}] [expr {max($x, $xc) + $half}] [expr {$y + $half}]
        }
        lappend pins [list $net $x $y]
    }

    # TAP
    set boxes [list [list $x0 $y0 [expr {$x0 + $wide}] [dict get $chain top]]]
    if {[dict exists $spec tap]} {
        lassign [dict get $spec tap] tapkind net offset
        set tapy [lindex [tapsize] 1]
        set y [expr {floor(($y0 - $birlk::bldrv::tapgap - $tapy / 2.0) * 200 + 1e-6) / 200.0}]
        set tapped [tap $tapkind $net [expr {$x0 + $offset}] $y]
        lappend pins [dict get $tapped pin]
        lappend boxes [dict get $tapped diff]
    }
    return [dict create pins $pins diff $boxes top [dict get $chain top]]
}

# A well tap centred at (x, y) with its mcon; returns its pin and its diffusion box
proc birlk::bldrv::tap {kind net x y} {
    lassign [tapsize] tapx tapy
    set box [list [expr {$x - $tapx / 2.0}] [expr {$y - $tapy / 2.0}] [expr {$x + $tapx / 2.0}] [expr {$y + $tapy / 2.0}]]
    rect [birlk::kind $kind tap] {*}$box
    rect [birlk::kind $kind tapcontact] {*}[square $x $y [rule licon.1]]
    rect li {*}[grow [square $x $y [rule licon.1]] [rule li.5] 0]
    mcon $x $y
    return [dict create pin [list $net $x $y] diff $box]
}

# ROUTING
# Every pin {net x y} gets a via1, a metal2 line up to its net's metal3 track and a via2
# there. A pin {net x y m2} is already on metal2 and gets no via1. Each track runs over all
# of its pins. Lines of different nets must keep m2.2 apart, and a pair that does not stops
# the drawing before anything is painted.
proc birlk::bldrv::route {command pins tracks {reach {}}} {
    set line [expr {[lindex [viapad] 0] / 2.0}]
    set pad2 [expr {([rule via2.1a] + 2 * [rule via2.4]) / 2.0}]
    set pad2x [expr {$pad2 + [rule via2.5] - [rule via2.4]}]
    set pad1y [expr {[lindex [viapad] 1] / 2.0}]
    set shapes {}
    foreach pin $pins {
        lassign $pin net x y layer
        set low [expr {$layer eq "m2" ? $y : $y - $pad1y}]
        if {![dict exists $tracks $net]} {
            error "$command: no track for net $net"
        }
        set ytrack [dict get $tracks $net]
        if {$ytrack < $y} {
            error "$command: the track of $net at $ytrack um lies below its pin at $y um"
        }
        lappend shapes [list $net [expr {$x - $line}] $low [expr {$x + $line}] [expr {$ytrack + $pad2}]]
        lappend shapes [list $net [expr {$x - $pad2x}] [expr {$ytrack - $pad2}] [expr {$x + $pad2x}] [expr {$ytrack + $pad2}]]
    }
    set space [rule m2.2]
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] neta ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] netb bx1 by1 bx2 by2
            if {$neta eq $netb} {
                continue
            }
            if {$ax1 < $bx2 + $space - 1e-6 && $bx1 < $ax2 + $space - 1e-6 &&
                $ay1 < $by2 + $space - 1e-6 && $by1 < $ay2 + $space - 1e-6} {
                error "$command: the metal2 of $neta and $netb come closer than [rule m2.2] um near x = [format %.3f [expr {($ax1 + $ax2) / 2.0}]] um"
            }
        }
    }

    set spans {}
    foreach pin $pins {
        lassign $pin net x y layer
        set ytrack [dict get $tracks $net]
        if {$layer ne "m2"} {
            via1 $x $y
        }
        rect metal2 [expr {$x - $line}] $y [expr {$x + $line}] $ytrack
        via2 $x $ytrack
        dict lappend spans $net $x
    }
    dict for {net xs} $reach {
        dict lappend spans $net {*}$xs
    }
    set half [expr {[track] / 2.0}]
    dict for {net xs} $spans {
        set y [dict get $tracks $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $pad2x}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $pad2x}]
        rect metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }
}

# Tracks from y upwards, one pitch apart, in the order given
proc birlk::bldrv::tracks {nets y} {
    set pitch [expr {[track] + [rule m3.2]}]
    set found {}
    foreach net $nets {
        dict set found $net $y
        set y [expr {$y + $pitch}]
    }
    return $found
}

# A subcell whose own origin lands at (x, y)
proc birlk::bldrv::place {cell x y} {
    box values 0i 0i 0i 0i
    getcell $cell child 0i 0i parent [birlk::grid $x]i [birlk::grid $y]i
}

# A drawn cell's pins {net x y layer}, moved to its place; names maps its pins to the parent's nets
proc birlk::bldrv::pins_of {command drawn x y names {layer m1}} {
    set found {}
    dict for {pin net} $names {
        if {![dict exists $drawn pins $pin]} {
            error "$command: the subcell has no pin $pin (it has [join [dict keys [dict get $drawn pins]] {, }])"
        }
        lassign [dict get $drawn pins $pin] px py
        lappend found [list $net [expr {$x + $px}] [expr {$y + $py}] $layer]
    }
    return $found
}

# CHECKS
# The header and the capacitor are folded into equal fingers no wider than the finger
# variable. A header finger holds three contact columns (VHB, the substrate tap and VBOOST).
proc birlk::bldrv::fingers {sizes name} {
    set w [dict get $sizes $name w]
    set count [expr {int(ceil($w / $birlk::bldrv::finger - 1e-9))}]
    return [list $count [expr {$w / $count}]]
}

proc birlk::bldrv::check {sizes command} {
    set roles {
        MHB {n thick} MF {n thick} NP1 {p thin} NP2 {p thin} NN1 {n thin} NN2 {n thin}
        GK {p thick} PU {p thin} PD2 {n thick} PD1 {n thick} MDB {n thin}
    }
    dict for {name role} $roles {
        birlk::check_role $command $sizes $name {*}$role
    }
    # Two contacts of different nets stand side by side in these columns.
    set least [expr {2 * $birlk::bldrv::inset + 0.5}]
    foreach name {MF NP1 NP2 NN1 NN2 PD1} {
        if {[dict get $sizes $name w] < $least - 1e-9} {
            error "$command: W of $name must be at least $least um to hold two contacts side by side"
        }
    }
    if {[dict get $sizes PU w] < $least + 0.5 - 1e-9} {
        error "$command: W of PU must be at least [expr {$least + 0.5}] um to hold three contacts side by side"
    }
    foreach name {MHB MDB} {
        lassign [fingers $sizes $name] count finger
        if {abs($finger * 200 - round($finger * 200)) > 1e-6} {
            error "$command: W of $name does not split into $count fingers on the 5 nm grid"
        }
    }
    lassign [fingers $sizes MHB] count finger
    if {$finger < $least + 0.5 - 1e-9} {
        error "$command: W of MHB is folded into fingers of $finger um, which need at least [expr {$least + 0.5}] um for three contacts side by side"
    }
    foreach {one two fields} {NP1 NP2 {dev w} NN1 NN2 {dev w} PD1 PD2 {dev}} {
        foreach field $fields {
            if {[dict get $sizes $one $field] ne [dict get $sizes $two $field]} {
                error "$command: $one and $two are one chain, so they need one $field"
            }
        }
    }
}

# CELL
# From left to right: the converters for D and WE, the header MHB and the footers MFA and MFB,
# the thin NMOS stacks of both NAND gates with the VHB capacitor MDB, the VHB well with their
# PMOS and the pull-ups, the thick pull-down stacks, and the VBOOST well with the keepers. All
# nets meet on metal3 tracks above the cell.
proc birlk::cells::bldrv {args} {
    set command "birlk::cell bldrv"
    set options [birlk::options $command $args {sizes {}}]
    set sizes [birlk::merge_sizes $command $birlk::bldrv::sizes [dict get $options sizes]]
    birlk::bldrv::check $sizes $command
    return [birlk::bldrv::draw $command $sizes]
}

# The columns in groups of one well or oxide, left to right
proc birlk::bldrv::groups {sizes} {
    set inset $birlk::bldrv::inset
    foreach name [dict keys $sizes] {
        foreach field {dev w l} {
            set $field$name [dict get $sizes $name $field]
        }
    }
    lassign [fingers $sizes MHB] count finger
    set regions {}
    set gates {}
    for {set index 0} {$index < $count} {incr index} {
        lappend regions [expr {$index % 2 ? "VBOOST" : "VHB"}]
        lappend gates {SLEEP_B right}
    }
    lappend regions [expr {$count % 2 ? "VBOOST" : "VHB"}]
    set groups {}

    # HEADER AND FOOTERS
    # A footer has no VSS contact of its own, so its tap rises on a metal2 column left of the
    # column of its stack node.
    set thick [list [dict create dev $devMHB w $finger l $lMHB regions $regions gates $gates \
        at [dict create VHB $inset VBOOST [expr {$finger - $inset}]] \
        tap [list $devMHB VSS [mid 0 $finger]]]]
    foreach {gate node} {GA KA GB KB} {
        lappend thick [dict create dev $devMF w $wMF l $lMF regions [list $node $gate] gates {{SLEEP_B right}} \
            at [dict create $node $inset $gate [expr {$wMF - $inset}]] \
            tap [list $devMF VSS [expr {$inset - $birlk::bldrv::column}]]]
    }
    lappend groups thick $thick

    # THIN NMOS
    set nmos [list [dict create tap [list $devNN1 VSS]]]
    foreach {node data} {KA YD KB YDB} {
        lappend nmos [dict create dev $devNN1 w $wNN1 l $lNN1 regions [list VSS {} $node] \
            gates [list [list YW right $lNN2] [list $data left $lNN1]] \
            at [dict create VSS $inset $node [expr {$wNN1 - $inset}]]]
    }

    # VHB CAPACITOR
    lassign [fingers $sizes MDB] count finger
    set regions VSS
    set gates {}
    for {set index 0} {$index < $count} {incr index} {
        lappend regions VSS
        lappend gates {VHB right}
    }
    lappend nmos [dict create dev $devMDB w $finger l $lMDB regions $regions gates $gates \
        at [dict create VSS $inset] tap [list $devMDB VSS $inset]]
    lappend groups thin $nmos

    # VHB WELL
    set pmos {}
    foreach {gate data} {GA YD GB YDB} {
        lappend pmos [dict create dev $devNP1 w $wNP1 l $lNP1 regions [list VHB $gate VHB] \
            gates [list [list $data left $lNP1] [list YW right $lNP2]] \
            at [dict create VHB $inset $gate [expr {$wNP1 - $inset}]] tap [list $devNP1 VHB $inset]]
    }
    # The pull-ups of both bitlines share one column, each pair of fingers around its own
    # bitline contact.
    lappend pmos [dict create dev $devPU w $wPU l $lPU regions {VHB BL VHB BLB VHB} \
        gates {{GA left} {GA left} {GB right} {GB right}} \
        at [dict create VHB $inset BL [expr {$wPU - $inset}] BLB [mid 0 $wPU]] tap [list $devPU VHB $inset]]
    lappend groups lowwell $pmos

    # PULL-DOWNS
    set pulldowns {}
    foreach {gate line} {GA BL GB BLB} {
        lappend pulldowns [dict create dev $devPD1 w $wPD1 l $lPD1 regions [list VSS {} $line] \
            gates [list {SLEEP_B right} [list $gate left $lPD2 $wPD2]] \
            at [dict create VSS [expr {$wPD1 - $inset}] $line $inset] \
            tap [list $devPD1 VSS [expr {$wPD1 - $inset}]]]
    }
    lappend groups thick $pulldowns

    # VBOOST WELL
    # Both keepers share one chain with VBOOST in the middle. The chain is too narrow for more
    # than one contact column, so VBOOST and GA leave on metal1 to columns left of it.
    set middle [mid 0 $wGK]
    set jog [expr {$birlk::bldrv::column + 0.1}]
    set xv [expr {$middle - $jog}]
    lappend groups highwell [list \
        [dict create dev $devGK w $wGK l $lGK regions {GA VBOOST GB} gates {{SLEEP_B right} {SLEEP_B right}} \
            at [dict create GA [expr {$xv - $jog}] VBOOST $xv GB $middle] tap [list $devGK VBOOST $xv]]]
    return $groups
}

proc birlk::bldrv::draw {command sizes} {
    set clearance $birlk::bldrv::clearance
    set y0 1.2
    lassign [tapsize] tapx tapy
    set half [expr {[lindex [viapad] 0] / 2.0}]

    # CONVERTERS
    set converter [birlk::cell lvlconv]
    foreach key {width height pins} {
        if {![dict exists $converter $key]} {
            error "$command: birlk::cell lvlconv returned no $key"
        }
    }
    birlk::start bldrv
    set pins {}
    set tops {}
    set x 0.4
    foreach {input output} {D YD WE YW} {
        set names [dict create A $input SLEEP_B SLEEP_B Y $output VNON_RETENT VNON_RETENT VBOOST VBOOST VSS VSS]
        if {$input eq "D"} {
            dict set names YB YDB
        }
        birlk::bldrv::place lvlconv $x 0
        # The converter's pins are on metal2 at its upper edge.
        lappend pins {*}[birlk::bldrv::pins_of $command $converter $x 0 $names m2]
        lappend tops [dict get $converter height]
        set x [expr {$x + [dict get $converter width] + $clearance}]
    }

    # DEVICES
    # Each column keeps the spacing of the gate bars from its neighbour and the metal2 column
    # from its neighbour's pins; a change of well or oxide adds the boundary.
    set right [expr {$x - $clearance}]
    set last $right
    set gap $clearance
    foreach {group items} [birlk::bldrv::groups $sizes] {
        set boxes {}
        foreach spec $items {
            if {[dict exists $spec regions]} {
                lassign [birlk::bldrv::extent $spec] left edge low high
            } else {
                set left [expr {-max($tapx, 2 * $half) / 2.0}]
                set edge [expr {-$left}]
                set low 0
                set high 0
            }
            set x0 [expr {max($right + $gap - $left, $last + $birlk::bldrv::column - $low)}]
            set x0 [expr {ceil($x0 * 200 - 1e-6) / 200.0}]
            set gap $birlk::bldrv::spacing
            if {[dict exists $spec regions]} {
                set drawn [birlk::bldrv::column $command $spec $x0 $y0]
                lappend pins {*}[dict get $drawn pins]
                lappend boxes {*}[dict get $drawn diff]
                lappend tops [dict get $drawn top]
            } else {
                lassign [dict get $spec tap] kind net
                set tapped [birlk::bldrv::tap $kind $net $x0 [expr {$y0 + $tapy / 2.0}]]
                lappend pins [dict get $tapped pin]
                lappend boxes [dict get $tapped diff]
            }
            set right [expr {$x0 + $edge}]
            set last [expr {$x0 + $high}]
        }

        # WELLS
        if {$group in {lowwell highwell}} {
            set enclosure [expr {max([rule diff/tap.17], [rule diff/tap.19]) + 0.1}]
            set well [grow [span $boxes] $enclosure]
            rect nwell {*}$well
            set right [expr {max($right, [lindex $well 2])}]
        }
        set gap $birlk::bldrv::boundary
    }

    # TRACKS
    set ytrack [expr {ceil(([tcl::mathfunc::max {*}$tops] + 0.8) * 100) / 100.0}]
    set order {VSS VNON_RETENT D WE SLEEP_B YD YDB YW KA KB VHB GA GB BL BLB VBOOST}
    set tracks [birlk::bldrv::tracks $order $ytrack]
    set reach {}
    foreach net $birlk::bldrv::ports {
        dict set reach $net 0.2
    }
    set right [expr {$right + 0.3}]
    foreach net {VSS VNON_RETENT VBOOST} {
        dict lappend reach $net $right
    }
    birlk::bldrv::route $command $pins $tracks $reach

    # PORTS
    set index 0
    foreach net $birlk::bldrv::ports {
        pin $net metal3 0.2 [dict get $tracks $net] [incr index]
    }
    set top [expr {round(([dict get $tracks VBOOST] + [track]) * 100) / 100.0}]
    set width [expr {ceil(($right + 0.3) * 100) / 100.0}]
    set pins {}
    foreach net $birlk::bldrv::ports {
        dict set pins $net [list 0.2 [dict get $tracks $net]]
    }
    return [dict create width $width height $top pins $pins]
}
