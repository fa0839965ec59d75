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
    variable order {SLEEP_B VBOOST VH N1 N2 VSS YB VNON_RETENT Y AB A} ;# the slice's metal2 columns from the left
    variable pitch 0.46   ;# a column's via1 pad clears the gate's via1 pad on the next column
    variable left 0.45    ;# of the first column from the left edge, and of the last from the right
    variable edge 0.27    ;# of any diffusion from the slice's edges
    namespace import ::birlk::rule ::birlk::rect ::birlk::polycontact ::birlk::mcon ::birlk::via1 \
        ::birlk::via2 ::birlk::pin ::birlk::mid ::birlk::tapsize ::birlk::viapad ::birlk::track \
        ::birlk::grow ::birlk::square ::birlk::span
}

# CHECKS
# Each device has its polarity, its oxide and its input role fixed by the circuit. Each
# device, or each finger of a folded one, holds its source and drain contacts apart.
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
}

# W of a device is at least the two contact insets and a column apart
proc birlk::lvlconv::check_width {command sizes name} {
    set least [expr {2 * $birlk::lvlconv::inset + $birlk::lvlconv::column}]
    if {[dict get $sizes $name w] < $least - 1e-9} {
        error "$command: W of $name must be at least $least um to hold its source and drain contacts apart"
    }
}

# DEVICES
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

# A row of devices from x, each {name nets}, after a tap of kind on net. Returns the terminals,
# the diffusions (the tap's first), the tops and the next free column.
proc birlk::lvlconv::group {sizes x y0 kind net devices {fold {}}} {
    lassign [tapsize] tapx tapy
    set tapped [tap $kind $net $x [expr {$y0 + $tapy / 2.0}]]
    set terminals [list [dict get $tapped terminal]]
    set diffs [list [dict get $tapped diff]]
    set tops {}
    set x [expr {$x + $birlk::lvlconv::column + 0.2}]
    foreach {name nets} $devices {
        set drawn [device [dict get $sizes $name] $x $y0 $nets $fold]
        lappend terminals {*}[dict get $drawn terminals]
        lappend diffs [dict get $drawn diff]
        lappend tops [lindex [dict get $drawn diff] 3]
        set x [dict get $drawn next]
    }
    return [dict create terminals $terminals diffs $diffs tops $tops next $x]
}

# ROUTING
# Each terminal rises on metal2 to its net's metal3 track. Magic spaces metal2 whatever the
# net, so two columns either coincide or stand a column apart, or the cell is refused.
proc birlk::lvlconv::route {command terminals tracks} {
    set column $birlk::lvlconv::column
    set count [llength $terminals]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $terminals $i] neta xa
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $terminals $j] netb xb
            set gap [expr {abs($xa - $xb)}]
            if {$gap > 1e-6 && $gap < $column - 1e-6 || $gap <= 1e-6 && $neta ne $netb} {
                error "$command: the columns of $neta and $netb are [format %.3f [expr {abs($xa - $xb)}]] um apart, less than $column um"
            }
        }
    }
    set line [expr {[lindex [viapad] 0] / 2.0}]
    set reach [expr {([rule via2.1a] + 2 * [rule via2.4]) / 2.0 + [rule via2.5] - [rule via2.4]}]
    set spans {}
    foreach terminal $terminals {
        lassign $terminal net x y layer
        if {![dict exists $tracks $net]} {
            error "$command: no track for net $net"
        }
        set ytrack [dict get $tracks $net]
        if {$layer eq "li"} {
            mcon $x $y
        }
        if {$layer ne "m2"} {
            via1 $x $y
        }
        if {$ytrack > $y + 1e-6} {
            rect metal2 [expr {$x - $line}] $y [expr {$x + $line}] $ytrack
        }
        via2 $x $ytrack
        dict lappend spans $net $x
    }
    set half [expr {[track] / 2.0}]
    dict for {net xs} $spans {
        set y [dict get $tracks $net]
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - $reach}] [expr {$y - $half}] \
            [expr {[tcl::mathfunc::max {*}$xs] + $reach}] [expr {$y + $half}]
    }
}

# SLICE
# The converter is a slice: its devices stand one above the other with their gates across the
# slice, and every net has a metal2 column along it. A device's gate spine lies on the column
# of its gate net, and its sources and drains land on columns on the far side of that spine.

# Columns from the left edge, one a net
proc birlk::lvlconv::columns {} {
    set columns {}
    set x $birlk::lvlconv::left
    foreach net $birlk::lvlconv::order {
        dict set columns $net $x
        set x [expr {$x + $birlk::lvlconv::pitch}]
    }
    return $columns
}

proc birlk::lvlconv::slice_width {} {
    set columns [columns]
    expr {[tcl::mathfunc::max {*}[dict values $columns]] + $birlk::lvlconv::left}
}

# The side of the spine and the number of fingers of a device whose nets are {bottom gate top}.
# A finger is as wide as the room between its spine and the slice's far edge allows.
proc birlk::lvlconv::fit {command sizes name nets} {
    variable pitch
    variable edge
    set columns [columns]
    lassign $nets bottom gate top
    set xgate [dict get $columns $gate]
    set side {}
    foreach net [list $bottom $top] {
        if {![dict exists $columns $net]} {
            continue
        }
        set here [expr {[dict get $columns $net] < $xgate ? "right" : "left"}]
        if {abs([dict get $columns $net] - $xgate) < $pitch - 1e-6 || $side ne {} && $here ne $side} {
            error "$command: the column of $net does not lie on one side of the gate column of $name"
        }
        set side $here
    }
    set spine [expr {[rule licon.9+psdm.5a] + [rule licon.1] / 2.0 + [rule licon.8]}]
    if {$side eq "right"} {
        set room [expr {$xgate - $spine - $edge}]
    } else {
        set room [expr {[slice_width] - $edge - $xgate - $spine}]
    }
    set size [dict get $sizes $name]
    set w [dict get $size w]
    set wmin [birlk::wmin [dict get $size dev]]
    for {set count [expr {max(1, int(ceil($w / $room - 1e-9)))}]} {$w / $count >= $wmin - 1e-9} {incr count} {
        set part [expr {double($w) / $count * 200}]
        if {abs($part - round($part)) < 1e-6} {
            return [list $side $count [expr {round($part) / 200.0}] $spine]
        }
    }
    error "$command: W of $name does not split into fingers of at most [format %.2f $room] um on the 5 nm grid"
}

# A device with its fingers stacked upwards from y0. The diffusion stands against its spine, or
# from x0 when given. Returns the li boxes of its regions from the bottom with their nets, the
# gate's li pad, the diffusion box and the lands {net y}.
proc birlk::lvlconv::put {command sizes name nets y0 {x0 {}}} {
    set columns [columns]
    lassign [fit $command $sizes $name $nets] side count w spine
    lassign $nets bottom gate top
    set xgate [dict get $columns $gate]
    if {$x0 eq {}} {
        set x0 [expr {$side eq "right" ? $xgate - $spine - $w : $xgate + $spine}]
    } elseif {$side eq "right" && $x0 + $w > $xgate - $spine + 1e-6 || $side eq "left" && $x0 < $xgate + $spine - 1e-6} {
        error "$command: $name reaches into its gate spine; make it narrower"
    }
    set x1 [expr {$x0 + $w}]
    set size [dict get $sizes $name]

    # DIFFUSION AND GATES
    set items [list [dict create contact 1]]
    for {set index 0} {$index < $count} {incr index} {
        lappend items [dict create w $w l [dict get $size l]] [dict create contact 1]
    }
    set chain [birlk::chain [dict get $size dev] $x0 $y0 $items]
    set gates [dict get $chain gates]
    set half [expr {([rule licon.1] + 2 * [rule licon.8]) / 2.0}]
    set from [expr {$side eq "right" ? $x1 : $x0}]
    set to [expr {$side eq "right" ? $xgate + $half : $xgate - $half}]
    foreach one $gates {
        rect poly $from [dict get $one y1] $to [dict get $one y2]
    }
    rect poly [expr {$xgate - $half}] [dict get [lindex $gates 0] y1] [expr {$xgate + $half}] [dict get [lindex $gates end] y2]
    set middle [lindex $gates [expr {$count / 2}]]
    set pad [polycontact $xgate [mid [dict get $middle y1] [dict get $middle y2]] y]

    # LANDS
    set lands [list $gate [land $pad $xgate]]
    set regions {}
    set index 0
    foreach region [dict get $chain regions] {
        set net [expr {$index % 2 ? $top : $bottom}]
        set box [dict get $region li]
        lappend regions [list $net $box]
        if {[dict exists $columns $net]} {
            lappend lands $net [land $box [dict get $columns $net]]
        }
        incr index
    }
    return [dict create regions $regions gate $pad diff [list $x0 $y0 $x1 [dict get $chain top]] lands $lands]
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

# The li of two regions of one net, one above the other, joined where they overlap
proc birlk::lvlconv::bridge {lower upper} {
    lassign [lindex $lower 1] xa ya - -
    lassign [lindex $lower 1] - - xb -
    lassign [lindex $upper 1] xc - xd yd
    rect li [expr {max($xa, $xc)}] $ya [expr {min($xb, $xd)}] $yd
}

# How far a tap beside a bottom region reaches below the device's diffusion
proc birlk::lvlconv::sag {} {
    lassign [tapsize] tapx tapy
    expr {$tapy / 2.0 - [rule licon.1] / 2.0 - [rule licon.5a]}
}

# Points in order moved apart to at least space, each as little as the others allow: the mean
# of the two one-sided spreads, then on the 5 nm grid
proc birlk::lvlconv::spread {xs space} {
    set right {}
    foreach x $xs {
        lappend right [expr {[llength $right] ? max($x, [lindex $right end] + $space) : $x}]
    }
    set left {}
    foreach x [lreverse $xs] {
        lappend left [expr {[llength $left] ? min($x, [lindex $left end] - $space) : $x}]
    }
    set placed {}
    foreach a $right b [lreverse $left] {
        set x [expr {floor(($a + $b) * 100 + 1e-6) / 200.0}]
        if {[llength $placed]} {
            set x [expr {max($x, [lindex $placed end] + $space)}]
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
    for {set level 1} {$now ne $places} {incr level} {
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
    set columns [columns]
    set width [slice_width]
    lassign [tapsize] tapx tapy
    set thin [rule difftap.3]
    set thick [rule diff/tap.15a]
    set lands {}
    set diffs {}

    # VNON_RETENT WELL
    set y [rule diff/tap.8]
    set drawn [put $command $sizes MP0 {VNON_RETENT A AB} $y]
    set taps [list [tap_beside pfet_01v8_lvt VNON_RETENT [lindex [dict get $drawn regions] 0] [dict get $drawn diff] left $thin]]
    lappend lands {*}[dict get $drawn lands]
    set well [grow [span [list [dict get $drawn diff] {*}$taps]] [rule diff/tap.8]]
    rect nwell {*}$well
    set right [lindex $well 2]

    # THIN NMOS
    # MD stands last with the substrate tap beside it, which keeps its gap above MN2 clear.
    set y [expr {[lindex $well 3] + [rule diff/tap.9]}]
    set boxes {}
    foreach {name nets} {MN0 {VSS A AB} MN1 {VSS A N1} MN2 {VSS AB N2} MD {VSS VH VSS}} {
        if {$name eq "MD"} {
            set y [expr {$y + [sag]}]
        }
        set drawn [put $command $sizes $name $nets $y]
        lappend lands {*}[dict get $drawn lands]
        lappend boxes [dict get $drawn diff]
        set y [expr {[lindex [dict get $drawn diff] 3] + $thin}]
    }
    lappend boxes [tap_beside nfet_01v8_lvt VSS [lindex [dict get $drawn regions] 0] [dict get $drawn diff] right $thin]

    # VH WELL
    # Each series device stands on its latch device, and the li of their shared node joins them.
    set y [expr {[top_of $boxes] + [rule diff/tap.9] + [rule diff/tap.8] + [sag]}]
    set boxes {}
    foreach {latch lnets series snets} {MP1 {VH Y X1} MQ1 {X1 A YB} MP2 {VH YB X2} MQ2 {X2 AB Y}} {
        set lower [put $command $sizes $latch $lnets $y]
        set y [expr {[lindex [dict get $lower diff] 3] + $thin}]
        set upper [put $command $sizes $series $snets $y [lindex [dict get $lower diff] 0]]
        set y [expr {[lindex [dict get $upper diff] 3] + $thin}]
        bridge [lindex [dict get $lower regions] end] [lindex [dict get $upper regions] 0]
        lappend lands {*}[dict get $lower lands] {*}[dict get $upper lands]
        lappend boxes [dict get $lower diff] [dict get $upper diff]
        if {$latch eq "MP1"} {
            lappend boxes [tap_beside pfet_01v8_lvt VH [lindex [dict get $lower regions] 0] [dict get $lower diff] left $thin]
        }
    }
    set well [grow [span $boxes] [rule diff/tap.8]]
    rect nwell {*}$well
    set right [expr {max($right, [lindex $well 2])}]

    # THICK NMOS
    # Thick-oxide diffusion keeps hvi.5 and its implant's margin from the thin well.
    set y [expr {[lindex $well 3] + [rule hvi.5] + [rule psd.5b]}]
    set boxes {}
    foreach {name nets} {MH {VBOOST SLEEP_B VH} MC1 {N1 SLEEP_B YB} MK {VSS YB N2} MC2 {N2 SLEEP_B Y}} {
        if {$name eq "MK"} {
            set y [expr {$y - $thick + [rule diff/tap.15b] + [sag]}]
        }
        set drawn [put $command $sizes $name $nets $y]
        lappend lands {*}[dict get $drawn lands]
        lappend boxes [dict get $drawn diff]
        if {$name eq "MK"} {
            lappend boxes [tap_beside nfet_g5v0d10v5 VSS [lindex [dict get $drawn regions] 0] [dict get $drawn diff] left [rule diff/tap.15b]]
        }
        set y [expr {[lindex [dict get $drawn diff] 3] + $thick}]
    }

    # VBOOST WELL
    set enclosure [expr {max([rule diff/tap.17], [rule diff/tap.19])}]
    set y [expr {[top_of $boxes] + [rule hvdifftap.18] + $enclosure}]
    set drawn [put $command $sizes MS {VBOOST VNON_RETENT YB} $y]
    lappend lands {*}[dict get $drawn lands]
    set diff [dict get $drawn diff]
    set ytap [expr {[lindex $diff 3] + [rule difftap.3] + $tapy / 2.0}]
    set xtap [expr {[lindex $diff 0] + $tapx / 2.0}]
    set tapped [tap pfet_g5v0d10v5 VBOOST $xtap $ytap]
    lappend lands VBOOST [land [grow [square $xtap $ytap [rule licon.1]] [rule li.5] 0] [dict get $columns VBOOST]]
    # The well reaches as far right as the thin wells, so a parent that keeps nwell.8 right of
    # it clears them too.
    set well [grow [span [list $diff [dict get $tapped diff]]] $enclosure]
    lset well 2 [expr {max([lindex $well 2], $right)}]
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
    set base 0
    foreach net $birlk::lvlconv::order {
        if {![dict exists $ys $net]} {
            error "$command: net $net has no land"
        }
        set base [expr {max($base, [tcl::mathfunc::max {*}[dict get $ys $net]] + $reach)}]
    }

    # PINS
    # The ports spread out to the column spacing of the parents' own routing, one jog a level.
    set sorted [lmap net [lsort -command [list apply {{columns a b} {
        expr {[dict get $columns $a] < [dict get $columns $b] ? -1 : 1}
    }} $columns] $ports] { set net }]
    set xs [lmap net $sorted { dict get $columns $net }]
    set places [spread $xs $birlk::lvlconv::column]
    set steps [jogs $xs $places [expr {2 * $half}]]
    set pinned {}
    set levels {}
    foreach net $ports {
        set index [lsearch -exact $sorted $net]
        lappend pinned [lindex $places $index]
        lappend levels [lindex $steps $index]
    }
    set rise [expr {2 * $half + [rule m2.2]}]
    set top [expr {max([lindex $well 3] + 0.2, $base + [tcl::mathfunc::max 0 {*}$levels] * $rise + 0.4)}]
    set top [expr {ceil($top * 100 - 1e-6) / 100.0}]
    foreach net $birlk::lvlconv::order {
        set x [dict get $columns $net]
        set low [expr {[tcl::mathfunc::min {*}[dict get $ys $net]] - $reach}]
        set high [expr {[tcl::mathfunc::max {*}[dict get $ys $net]] + $reach}]
        set index [lsearch -exact $ports $net]
        if {$index < 0} {
            rect metal2 [expr {$x - $half}] $low [expr {$x + $half}] $high
            continue
        }
        set level [lindex $levels $index]
        set xpin [lindex $pinned $index]
        set yjog [expr {$base + max(0, $level - 1) * $rise}]
        rect metal2 [expr {$x - $half}] $low [expr {$x + $half}] [expr {$yjog + 2 * $half}]
        rect metal2 [expr {min($x, $xpin) - $half}] $yjog [expr {max($x, $xpin) + $half}] [expr {$yjog + 2 * $half}]
        rect metal2 [expr {$xpin - $half}] $yjog [expr {$xpin + $half}] $top
    }
    set pins {}
    set index 0
    foreach net $ports xpin $pinned {
        pin $net metal2 $xpin [expr {$top - 0.2}] [incr index]
        dict set pins $net [list [format %.3f $xpin] $top]
    }
    return [dict create width [format %.2f $width] height $top pins $pins boost $boost]
}

# Each port's metal2 runs from its track up to the upper edge, where the parent lands its
# via1. Returns the pin points.
proc birlk::lvlconv::port_columns {ports xports tracks top} {
    set line [expr {[lindex [viapad] 0] / 2.0}]
    set pins {}
    set index 0
    foreach net $ports {
        set x [dict get $xports $net]
        rect metal2 [expr {$x - $line}] [dict get $tracks $net] [expr {$x + $line}] $top
        pin $net metal2 $x [expr {$top - 0.2}] [incr index]
        dict set pins $net [list [format %.3f $x] $top]
    }
    return $pins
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
