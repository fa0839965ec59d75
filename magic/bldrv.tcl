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
    variable rails {WE SLEEP_B VNON_RETENT VBOOST VSS}
    variable pitch 10.81   ;# the array's column
    variable keep 0.7      ;# from either side of the column, kept free for the mirrored neighbour
    variable bitlines {BL 0.625 BLB 2.29}
    variable clearance 2.5 ;# from a converter or a thick-oxide well to another well, nwell.8 with margin
    variable boundary 1.0  ;# between blocks of different wells or oxides
    variable spacing 0.6   ;# between the gate bars of neighbouring columns
    variable inset 0.35    ;# of a region's contact from the diffusion edge
    variable tapgap 0.6    ;# column to tap, so that the n implant of an NMOS column is not cut narrow (hvntm.1)
    variable finger 2.0    ;# widest finger of MDB
    variable header 2.0    ;# widest finger of MHB, so that it fits beside a converter
    variable beside 0.3    ;# from a converter to the devices beside it
    variable pad 1.2       ;# side of the metal4 pad of D
    # The metal4 lane of each net and the metal2 lift of each pin, {column net count} or a
    # bitline, come from scripts/bldrv_lanes.py, which searches them from the drawn rows.
    variable lanes {BL 0.865 BLB 9.685 GA 3.385 GB 7.48 KA 8.11 KB 9.79 SLEEP_B 5.695 VBOOST 2.65 VHB 6.64 VSS 5.065 YD 0.865 YDB 4.015 YW 8.74 D 2.02}
    variable lifts {
        {PDA BL 1} -0.63 {PDB GB 1} 0.63 {NP YDB 1} 0.63 {NP VHB 1} -0.63
        {NP VHB 2} -1.89 {NP VHB 3} 1.89 {PU GB 1} 0.63 {PU BL 1} -1.89
        {PU VHB 2} -0.63 {PU BLB 1} 1.89 {PU VHB 3} 0.63 {PU VHB 4} 0.63
        {GK SLEEP_B 1} -1.89 {MHB VHB 3} -0.63 {MDB VSS 2} 0.63
        BL 0.35 BLB 0.35
    }
    namespace import ::birlk::rule ::birlk::rect ::birlk::polycontact ::birlk::mcon ::birlk::via1 \
        ::birlk::via2 ::birlk::via3 ::birlk::pin ::birlk::mid ::birlk::tapsize ::birlk::viapad \
        ::birlk::track ::birlk::strip ::birlk::grow ::birlk::square ::birlk::span
}

# COLUMNS
# A column is a chain of devices along y from (x0, y0), given as a dict:
#   dev, w, l   the kind and the default W and L
#   regions     nets from the bottom up, or {} where two gates in series share an uncontacted region
#   gates       {net side} or {net side L W}, side left or right
#   at          the x offset of each region net's contact from x0
#   tap         optional {kind net offset}: a well tap below the column
# Gates of unequal W share their left edge. The gates of one side share poly bars that stay
# poly.2 clear of the other side's end caps. An offset outside the diffusion puts the mcon on
# the diffusion and runs metal1 out to the offset, where the pin is.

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
    # Neighbouring gates of one side and one net share a bar, with its contact in the middle.
    lassign [bar] clear width
    set pins {}
    foreach side {left right} {
        set runs {}
        set last {}
        foreach gate $gates box [dict get $chain gates] {
            lassign $gate net where
            birlk::check_choice $command "the side of a gate" $where {left right}
            if {$where ne $side} {
                continue
            }
            if {[llength $runs] && $net eq $last} {
                set run [lindex $runs end]
                lset runs end [list $net [concat [lindex $run 1] [list $box]]]
            } else {
                lappend runs [list $net [list $box]]
            }
            set last $net
        }
        if {$side eq "right"} {
            set inner [expr {$x0 + $wide + $clear}]
            set outer [expr {$inner + $width}]
        } else {
            set inner [expr {$x0 - $clear}]
            set outer [expr {$inner - $width}]
        }
        foreach run $runs {
            lassign $run net rows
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
            lappend pins [list $net $x $y]
        }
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
# Every net has a metal4 lane along y. A pin {net x y} on an mcon pad rises through a via1 and
# via2 stack and runs across on metal3 to its lane, where a via3 lands. Each shape is planned
# first and checked against the shapes of other nets on its layer, so that a clash stops the
# drawing before any wiring is painted.

proc birlk::bldrv::reach {} {
    expr {([rule via3.1] + 2 * [rule via3.4]) / 2.0 + [rule via3.5] - [rule via3.4]}
}

# The metal3 of a jog from x to a lane at xlane, at least m3.6 in area and, once lengthened
# for that, still between low and high
proc birlk::bldrv::jog {x y xlane low high} {
    set half [expr {[track] / 2.0}]
    set x1 [expr {min($x, $xlane) - [reach]}]
    set x2 [expr {max($x, $xlane) + [reach]}]
    set short [expr {[rule m3.6] / [track] - ($x2 - $x1)}]
    if {$short > 0} {
        set grow [expr {ceil($short * 100) / 200.0}]
        set x1 [expr {$x1 - $grow}]
        set x2 [expr {$x2 + $grow}]
        if {$x1 < $low} {
            set x2 [expr {$x2 + $low - $x1}]
            set x1 $low
        } elseif {$x2 > $high} {
            set x1 [expr {$x1 - ($x2 - $high)}]
            set x2 $high
        }
    }
    list $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# The metal2 of a via1 and via2 stack at (x, y)
proc birlk::bldrv::stack {x y} {
    set half [expr {[rule via2.1a] / 2.0 + [rule via2.5]}]
    set high [expr {[rule via2.1a] / 2.0 + [rule via2.4]}]
    list [expr {$x - $half}] [expr {$y - $high}] [expr {$x + $half}] [expr {$y + $high}]
}

proc birlk::bldrv::lane_box {x y1 y2} {
    set half [expr {([rule via3.1] + 2 * [rule m4.3]) / 2.0}]
    list [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Shapes {net x1 y1 x2 y2} of one layer. Two of different nets must keep space apart. Two of
# one net that come closer without touching are bridged, since Magic spaces them too; the
# bridges are returned and must keep space from the other nets as well.
proc birlk::bldrv::clash {command layer shapes space} {
    set bridges {}
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] neta ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] netb bx1 by1 bx2 by2
            if {!($ax1 < $bx2 + $space - 1e-6 && $bx1 < $ax2 + $space - 1e-6 &&
                  $ay1 < $by2 + $space - 1e-6 && $by1 < $ay2 + $space - 1e-6)} {
                continue
            }
            set where [format "(%.3f, %.3f)" [expr {($ax1 + $ax2) / 2.0}] [expr {($ay1 + $ay2) / 2.0}]]
            if {$neta ne $netb} {
                error "$command: the $layer of $neta and $netb come closer than $space um near $where"
            }
            set x1 [expr {max($ax1, $bx1)}]
            set x2 [expr {min($ax2, $bx2)}]
            set y1 [expr {max($ay1, $by1)}]
            set y2 [expr {min($ay2, $by2)}]
            if {$x2 >= $x1 - 1e-6 && $y2 >= $y1 - 1e-6} {
                continue
            }
            if {$x2 - $x1 >= $space - 1e-6} {
                lappend bridges [list $neta $x1 $y2 $x2 $y1]
            } elseif {$y2 - $y1 >= $space - 1e-6} {
                lappend bridges [list $neta $x2 $y1 $x1 $y2]
            } else {
                error "$command: two pieces of $neta on $layer come closer than $space um near $where and cannot be bridged"
            }
        }
    }
    foreach bridge $bridges {
        lassign $bridge net x1 y1 x2 y2
        foreach shape $shapes {
            lassign $shape other bx1 by1 bx2 by2
            if {$other ne $net && $x1 < $bx2 + $space - 1e-6 && $bx1 < $x2 + $space - 1e-6 &&
                $y1 < $by2 + $space - 1e-6 && $by1 < $y2 + $space - 1e-6} {
                error "$command: a bridge of $net on $layer comes closer than $space um to $other"
            }
        }
    }
    return $bridges
}

# A subcell whose own origin lands at (x, y), flipped upside down when asked
proc birlk::bldrv::place {cell x y {flip 0}} {
    box values 0i 0i 0i 0i
    set at [list child 0i 0i parent [birlk::grid $x]i [birlk::grid $y]i]
    if {$flip} {
        getcell $cell v {*}$at
    } else {
        getcell $cell {*}$at
    }
}

# CHECKS
# The header and the capacitor are folded into equal fingers no wider than the header and
# finger variables. A header finger holds three contact columns (VHB, the substrate tap and
# VBOOST).
proc birlk::bldrv::fingers {sizes name} {
    set widest [expr {$name eq "MHB" ? $birlk::bldrv::header : $birlk::bldrv::finger}]
    set w [dict get $sizes $name w]
    set count [expr {int(ceil($w / $widest - 1e-9))}]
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
# The driver fills one column of the array. From the array's edge up: the thick pull-down
# stacks, the header MHB with the NAND footers, the thin NAND stacks with the VHB capacitor,
# the VHB well with the NAND pull-ups and the bitline pull-ups, the VBOOST well with the
# keepers, then the converter for D and, upside down above it, the one for WE. The converters
# face each other across the rails, and every other net runs on a metal4 lane over the
# devices and the converter for D.
proc birlk::cells::bldrv {args} {
    set command "birlk::cell bldrv"
    set options [birlk::options $command $args {sizes {}}]
    set sizes [birlk::merge_sizes $command $birlk::bldrv::sizes [dict get $options sizes]]
    birlk::bldrv::check $sizes $command
    return [birlk::bldrv::draw $command $sizes]
}

# The rows of columns from the array's edge up, each {name place columns} with a column
# {name spec}, or {name tap {kind net}} for a tap beside the column before it. The place is
# the well of a row (low for VHB, high for VBOOST) or the converter that the row may stand
# beside, one column above the other, where the column leaves room.
proc birlk::bldrv::rows {sizes} {
    set inset $birlk::bldrv::inset
    foreach name [dict keys $sizes] {
        foreach field {dev w l} {
            set $field$name [dict get $sizes $name $field]
        }
    }
    set rows {}

    # PULL-DOWNS
    set columns {}
    foreach {side gate line} {A GA BL B GB BLB} {
        lappend columns PD$side [dict create dev $devPD1 w $wPD1 l $lPD1 regions [list $line {} VSS] \
            gates [list [list $gate left $lPD2 $wPD2] {SLEEP_B right}] \
            at [dict create $line $inset VSS [expr {$wPD1 - $inset}]] \
            tap [list $devPD1 VSS [expr {$wPD1 - $inset}]]]
    }
    lappend rows pulldown {} $columns

    # HEADER AND FOOTERS
    lassign [fingers $sizes MHB] count finger
    set regions {}
    set gates {}
    for {set index 0} {$index < $count} {incr index} {
        lappend regions [expr {$index % 2 ? "VBOOST" : "VHB"}]
        lappend gates {SLEEP_B right}
    }
    lappend regions [expr {$count % 2 ? "VBOOST" : "VHB"}]
    set columns [list MHB [dict create dev $devMHB w $finger l $lMHB regions $regions gates $gates \
        at [dict create VHB $inset VBOOST [expr {$finger - $inset}]] \
        tap [list $devMHB VSS [mid 0 $finger]]]]
    foreach {side node gate} {A KA GA B KB GB} {
        lappend columns MF$side [dict create dev $devMF w $wMF l $lMF regions [list $node $gate] \
            gates {{SLEEP_B right}} at [dict create $node $inset $gate [expr {$wMF - $inset}]]]
    }
    lappend rows header XD $columns

    # THIN NMOS
    set columns {}
    foreach {side data node} {A YD KA B YDB KB} {
        lappend columns NN$side [dict create dev $devNN1 w $wNN1 l $lNN1 regions [list VSS {} $node] \
            gates [list [list YW right $lNN2] [list $data left $lNN1]] \
            at [dict create VSS $inset $node [expr {$wNN1 - $inset}]]]
    }
    lassign [fingers $sizes MDB] count finger
    set regions VSS
    set gates {}
    for {set index 0} {$index < $count} {incr index} {
        lappend regions VSS
        lappend gates {VHB right}
    }
    lappend columns MDB [dict create dev $devMDB w $finger l $lMDB regions $regions gates $gates \
        at [dict create VSS $inset] tap [list $devMDB VSS $inset]]
    lappend rows thin XW $columns

    # VHB WELL
    # Both NAND gates' pull-ups share one column, with the pull-ups of YW in the middle. The
    # bitline pull-ups of each bitline are two fingers around their own drain.
    set columns [list NP [dict create dev $devNP1 w $wNP1 l $lNP1 regions {VHB GA VHB GB VHB} \
        gates [list {YD left} [list YW right $lNP2] [list YW right $lNP2] {YDB left}] \
        at [dict create VHB $inset GA [expr {$wNP1 - $inset}] GB [expr {$wNP1 - $inset}]]]]
    lappend columns PU [dict create dev $devPU w $wPU l $lPU regions {VHB BL VHB BLB VHB} \
        gates {{GA left} {GA left} {GB right} {GB right}} \
        at [dict create VHB $inset BL [expr {$wPU - $inset}] BLB [mid 0 $wPU]] tap [list $devPU VHB $inset]]
    lappend rows vhb low $columns

    # VBOOST WELL
    set middle [mid 0 $wGK]
    lappend rows boost high [list GK [dict create dev $devGK w $wGK l $lGK regions {GA VBOOST GB} \
        gates {{SLEEP_B right} {SLEEP_B right}} at [dict create GA $middle VBOOST $middle GB $middle]] \
        GKTAP [list tap $devGK VBOOST]]
    return $rows
}

# Columns placed left to right from x, each spacing from the last; returns {name x0} pairs
# and the right edge
proc birlk::bldrv::pack {columns x} {
    lassign [tapsize] tapx tapy
    set places {}
    set gap 0
    foreach {name spec} $columns {
        if {[lindex $spec 0] eq "tap"} {
            set left [expr {-$tapx / 2.0}]
            set edge [expr {$tapx / 2.0}]
        } else {
            lassign [extent $spec] left edge
        }
        set x0 [expr {ceil(($x + $gap - $left) * 200 - 1e-6) / 200.0}]
        lappend places $name $x0
        set x [expr {$x0 + $edge}]
        set gap $birlk::bldrv::spacing
    }
    return [list $places $x]
}

# The devices and the converters, drawn into the current cell. Returns the pins {net x y} of
# each column as contacts, the n-well boxes of the rows, the bottom of each converter (low and
# high, which is the edge that the upside-down converter for WE faces the rails with), the
# metal3 tracks between the converters and the top of the cell.
proc birlk::bldrv::layout {command sizes converter} {
    variable pitch
    variable keep
    variable clearance
    variable boundary
    variable tapgap
    variable beside
    lassign [tapsize] tapx tapy
    set below [expr {$tapgap + $tapy}]
    set limit [expr {$pitch - $keep}]
    set enclosure [expr {max([rule diff/tap.17], [rule diff/tap.19]) + 0.1}]
    set height [dict get $converter height]

    # PLACES
    # A row stands beside its converter, one column above the other, where each of its columns
    # fits between the converter and the keep-out strip and all of them fit its height.
    set xside [expr {$keep + [dict get $converter width] + $beside}]
    set stacked {}
    set sides {}
    foreach {row place columns} [rows $sizes] {
        if {$place in {XD XW}} {
            set fits 1
            foreach {name spec} $columns {
                lassign [extent $spec] left right
                if {$xside - $left + $right > $limit + 1e-6} {
                    set fits 0
                }
            }
            if {$fits} {
                dict set sides $place $columns
                continue
            }
            set place {}
        }
        lappend stacked $row $place $columns
    }

    # ROWS
    # Each row starts a space above the row below: the tap of a thick or thin row, the
    # oxide boundary, the n-well's spacing and enclosure, or the thick well's clearance.
    set named {}
    set top 1.9
    set wells {}
    set previous {}
    foreach {row well columns} $stacked {
        switch -- $row {
            pulldown { set y0 $top }
            header { set y0 [expr {$top + 0.4 + $below}] }
            thin { set y0 [expr {$top + $boundary + $below}] }
            vhb {
                set space [expr {$previous eq "thin" ? [rule diff/tap.9] + 0.2 : $boundary}]
                set y0 [expr {$top + $space + $enclosure + $below}]
            }
            boost { set y0 [expr {[lindex $wells end 3] + $clearance + $enclosure}] }
        }
        set previous $row
        set y0 [expr {ceil($y0 * 200 - 1e-6) / 200.0}]
        lassign [pack $columns $keep] places right
        if {$right > $limit + 1e-6} {
            error [format "%s: the %s row is %.3f um wide, more than the %.3f um between the keep-out strips" \
                $command $row [expr {$right - $keep}] [expr {$limit - $keep}]]
        }
        set boxes {}
        set tops {}
        set last {}
        foreach {name spec} $columns {
            set x0 [dict get $places $name]
            if {[lindex $spec 0] eq "tap"} {
                lassign $spec - kind net
                set tapped [tap $kind $net $x0 [mid [dict get $last y1] [dict get $last y2]]]
                dict set named $name [list [dict get $tapped pin]]
                lappend boxes [dict get $tapped diff]
                continue
            }
            set drawn [column $command $spec $x0 $y0]
            dict set named $name [dict get $drawn pins]
            lappend boxes {*}[dict get $drawn diff]
            lappend tops [dict get $drawn top]
            set last [dict create y1 $y0 y2 [dict get $drawn top]]
        }
        set top [tcl::mathfunc::max {*}$tops]

        # WELLS
        if {$well eq "low"} {
            set box [grow [span $boxes] $enclosure]
            if {[lindex $box 0] < $keep - 1e-6 || [lindex $box 2] > $limit + 1e-6} {
                error "$command: the VHB well reaches into the keep-out strips"
            }
            rect nwell {*}$box
            lappend wells $box
            set top [lindex $box 3]
        } elseif {$well eq "high"} {
            # The VBOOST well runs to both sides, where it merges with the neighbours'.
            lassign [grow [span $boxes] $enclosure] - y1 - y2
            set box [list 0 $y1 $pitch $y2]
            rect nwell {*}$box
            lappend wells $box
            set top $y2
        }
    }

    # CONVERTERS
    # The converter for D faces up and the one for WE down, so that the pins of one port
    # share a column and the rails lie between them. A port of one converter alone has its
    # track on that converter's side of the shared rails.
    set ylow [expr {ceil(([lindex $wells end 3] + $clearance) * 100 - 1e-6) / 100.0}]
    set yedge [expr {$ylow + $height}]
    set pitch3 [expr {[track] + [rule m3.2]}]
    set tracks {}
    set y [expr {$yedge + 0.6}]
    foreach net {D YD YDB VSS VBOOST SLEEP_B VNON_RETENT WE YW} {
        dict set tracks $net $y
        set y [expr {$y + $pitch3}]
    }
    set yhigh [expr {$y - $pitch3 + 0.6}]
    set top [expr {$yhigh + $height}]
    place lvlconv $keep $ylow
    place lvlconv $keep $top 1

    # BESIDE THE CONVERTERS
    # The columns stand one above the other, a spacing apart, and a micron from the tracks.
    foreach {place y1 y2} [list XD [expr {$ylow + $beside}] [expr {$yedge - 1.0}] \
            XW [expr {$yhigh + 1.0}] [expr {$top - $beside}]] {
        if {![dict exists $sides $place]} {
            continue
        }
        set y $y1
        foreach {name spec} [dict get $sides $place] {
            lassign [extent $spec] left
            set x0 [expr {ceil(($xside - $left) * 200 - 1e-6) / 200.0}]
            set y0 [expr {ceil(($y + ([dict exists $spec tap] ? $below : 0)) * 200 - 1e-6) / 200.0}]
            set drawn [column $command $spec $x0 $y0]
            dict set named $name [dict get $drawn pins]
            set y [expr {[dict get $drawn top] + $birlk::bldrv::spacing}]
        }
        if {$y - $birlk::bldrv::spacing > $y2 + 1e-6} {
            error [format "%s: the columns beside %s reach %.3f um, above the %.3f um that it leaves" \
                $command $place [expr {$y - $birlk::bldrv::spacing}] $y2]
        }
    }
    return [dict create contacts $named wells $wells low $ylow high $yhigh tracks $tracks top $top]
}

proc birlk::bldrv::draw {command sizes} {
    variable pitch
    variable keep
    set limit [expr {$pitch - $keep}]

    # CONVERTER
    set converter [birlk::cell lvlconv]
    foreach key {width height pins} {
        if {![dict exists $converter $key]} {
            error "$command: birlk::cell lvlconv returned no $key"
        }
    }
    foreach port {A SLEEP_B Y YB VNON_RETENT VBOOST VSS} {
        if {![dict exists $converter pins $port]} {
            error "$command: birlk::cell lvlconv returned no pin $port"
        }
    }
    birlk::start bldrv
    set placed [layout $command $sizes $converter]
    set named [dict get $placed contacts]
    set tracks [dict get $placed tracks]
    set top [dict get $placed top]

    # LANES
    # A pin's metal2 runs from its contact as far as its lift, where its metal3 jog lies.
    variable lanes
    variable lifts
    set m2 {}
    set m3 {}
    set jogs {}
    set spans {}
    dict for {name found} $named {
        set count {}
        foreach pin $found {
            lassign $pin net x y
            dict incr count $net
            if {![dict exists $lanes $net]} {
                error "$command: no lane for net $net"
            }
            set key [list $name $net [dict get $count $net]]
            set lift [expr {[dict exists $lifts $key] ? [dict get $lifts $key] : 0}]
            lappend jogs [list $net $x $y [expr {$y + $lift}] 1]
        }
    }
    # The bitlines leave the lower edge on metal2 and turn onto their lanes at once.
    dict for {net x} $birlk::bldrv::bitlines {
        lappend jogs [list $net $x 0 [dict get $lifts $net] 0]
    }
    foreach job $jogs {
        lassign $job net x y yjog contact
        set xlane [dict get $lanes $net]
        if {$contact} {
            lappend m2 [list $net {*}[stack $x $y]]
        }
        if {$yjog != $y} {
            set line [expr {[lindex [viapad] 0] / 2.0}]
            lappend m2 [list $net [expr {$x - $line}] [expr {min($y, $yjog)}] [expr {$x + $line}] [expr {max($y, $yjog)}]]
        }
        lappend m2 [list $net {*}[stack $x $yjog]]
        set box [jog $x $yjog $xlane [expr {min($x, $keep)}] $limit]
        lappend m3 [list $net {*}$box]
        dict lappend spans $net $yjog
    }

    # CONVERTERS' PINS
    set yedge [expr {[dict get $placed low] + [dict get $converter height]}]
    set yhigh [dict get $placed high]
    set width [expr {max($pitch, ceil(($keep + [dict get $converter width] + $keep) * 100 - 1e-6) / 100.0)}]
    set risers {}
    foreach {names yport} [list {A D SLEEP_B SLEEP_B Y YD YB YDB VNON_RETENT VNON_RETENT VBOOST VBOOST VSS VSS} $yedge \
            {A WE SLEEP_B SLEEP_B Y YW VNON_RETENT VNON_RETENT VBOOST VBOOST VSS VSS} $yhigh] {
        dict for {port net} $names {
            set x [expr {$keep + [lindex [dict get $converter pins $port] 0]}]
            lappend risers [list $net $x $yport [dict get $tracks $net]]
        }
    }
    set line [expr {[lindex [viapad] 0] / 2.0}]
    foreach riser $risers {
        lassign $riser net x y1 y2
        lappend m2 [list $net [expr {$x - $line}] [expr {min($y1, $y2)}] [expr {$x + $line}] [expr {max($y1, $y2)}]]
        lappend m2 [list $net {*}[stack $x $y2]]
    }
    dict for {net y} $tracks {
        if {[dict exists $lanes $net]} {
            dict lappend spans $net $y
        }
    }

    # METAL4
    set xpad [dict get $lanes D]
    set ypad [expr {$birlk::bldrv::pad / 2.0 + 0.2}]
    dict lappend spans D $ypad
    set m4 {}
    dict for {net ys} $spans {
        lappend m4 [list $net {*}[lane_box [dict get $lanes $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]]
    }
    lappend m4 [list D {*}[square $xpad $ypad $birlk::bldrv::pad]]

    # CLASHES
    # The tracks between the converters count at their full width.
    set half [expr {[track] / 2.0}]
    set barriers $m3
    dict for {net y} $tracks {
        lappend barriers [list $net 0 [expr {$y - $half}] $width [expr {$y + $half}]]
    }
    set bridges {}
    foreach {layer shapes space} [list metal2 $m2 [rule m2.2] metal3 $barriers [rule m3.2] metal4 $m4 [rule m4.2]] {
        foreach bridge [clash $command $layer $shapes $space] {
            lappend bridges [list $layer {*}[lrange $bridge 1 end]]
        }
    }

    # PAINT
    set line [expr {[lindex [viapad] 0] / 2.0}]
    set landed {}
    foreach job $jogs box $m3 {
        lassign $job net x y yjog contact
        if {$contact} {
            via1 $x $y
        }
        if {$yjog != $y} {
            rect metal2 [expr {$x - $line}] [expr {min($y, $yjog)}] [expr {$x + $line}] [expr {max($y, $yjog)}]
        }
        via2 $x $yjog
        rect metal3 {*}[lrange $box 1 end]
        # Jogs of one net that meet their lane closer than a via3 pitch share the first's via3,
        # since their metal3 overlaps or is bridged.
        set near 0
        foreach done [expr {[dict exists $landed $net] ? [dict get $landed $net] : {}}] {
            if {abs($done - $yjog) < 0.5} {
                set near 1
            }
        }
        if {!$near} {
            via3 [dict get $lanes $net] $yjog
            dict lappend landed $net $yjog
        }
    }
    foreach riser $risers {
        lassign $riser net x y1 y2
        rect metal2 [expr {$x - $line}] [expr {min($y1, $y2)}] [expr {$x + $line}] [expr {max($y1, $y2)}]
        via2 $x $y2
    }
    set half [expr {[track] / 2.0}]
    dict for {net y} $tracks {
        if {$net in $birlk::bldrv::rails} {
            set x1 0
            set x2 $width
        } else {
            set xs [lmap riser $risers { if {[lindex $riser 0] ne $net} continue; lindex $riser 1 }]
            lappend xs [dict get $lanes $net]
            lassign [jog [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $keep $limit] x1 - x2
        }
        rect metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        if {[dict exists $lanes $net]} {
            via3 [dict get $lanes $net] $y
        }
    }
    foreach shape $m4 {
        rect metal4 {*}[lrange $shape 1 end]
    }
    foreach bridge $bridges {
        rect {*}$bridge
    }

    # PORTS
    set pins {}
    set rails {}
    set index 0
    foreach net $birlk::bldrv::ports {
        incr index
        if {$net eq "D"} {
            pin D metal4 $xpad $ypad $index
            dict set pins D [list $xpad $ypad]
        } elseif {[dict exists $birlk::bldrv::bitlines $net]} {
            set x [dict get $birlk::bldrv::bitlines $net]
            pin $net metal2 $x 0.1 $index
            dict set pins $net [list $x 0]
        } else {
            set y [dict get $tracks $net]
            pin $net metal3 0.3 $y $index
            dict set pins $net [list 0.3 $y]
            dict set rails $net $y
        }
    }
    return [dict create width $width height [expr {round($top * 100) / 100.0}] pins $pins rails $rails]
}
