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
        MS {dev pfet_g5v0d10v5 w 1.2 l 1.0}
    }
    variable ports {A SLEEP_B Y YB VNON_RETENT VBOOST VSS}
    variable column 0.6   ;# between metal2 lines of different nets
    variable inset 0.3    ;# of a source or drain contact from the diffusion edge
    variable finger 2.0   ;# a short device wider than two of these is folded into fingers at least this wide
    variable fold 0.5     ;# the longest L that is folded, so that the row stays as low as its long devices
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

# CELL
# One row of devices from left to right: the VNON_RETENT well with the inverter's PMOS, the
# thin NMOS devices with the VH decoupling MD, the VH well with the latch, the thick NMOS
# devices with the header MH and the pull-down MK, the VBOOST well with MS and its tap, then
# the port columns. The thick NMOS devices stand between the two kinds of well, so they keep
# nwell.8 apart with no space of their own. Every net has a metal3 track above the row, and
# each port leaves its track on metal2 to a pin on the upper edge.
proc birlk::lvlconv::draw {command sizes} {
    set column $birlk::lvlconv::column
    set y0 1.0
    lassign [tapsize] tapx tapy
    set ports $birlk::lvlconv::ports
    set terminals {}
    set tops {}

    # VNON_RETENT WELL
    set drawn [group $sizes 0.6 $y0 pfet_01v8_lvt VNON_RETENT {MP0 {VNON_RETENT A AB}}]
    lappend terminals {*}[dict get $drawn terminals]
    lappend tops {*}[dict get $drawn tops]
    set well [grow [span [dict get $drawn diffs]] [expr {[rule diff/tap.8] + 0.1}]]
    rect nwell {*}$well

    # THIN NMOS
    # MD stands last, next to the VH well, to keep the VH track short.
    set x [expr {max([dict get $drawn next], [lindex $well 2] + [rule diff/tap.9] + 0.3 + $tapx / 2.0)}]
    set drawn [group $sizes $x $y0 nfet_01v8_lvt VSS {MN0 {VSS A AB} MN1 {VSS A N1} MN2 {VSS AB N2} MD {VSS VH VSS}}]
    lappend terminals {*}[dict get $drawn terminals]
    lappend tops {*}[dict get $drawn tops]

    # VH WELL
    # The latch on the switched rail, thin oxide in a well of its own with a thin tap
    set enclosure [expr {[rule diff/tap.8] + 0.1}]
    set x [expr {max([dict get $drawn next],
        [lindex [dict get $drawn diffs] end 2] + [rule diff/tap.9] + 0.1 + $enclosure + $tapx / 2.0)}]
    set drawn [group $sizes $x $y0 pfet_01v8_lvt VH {MP1 {VH Y X1} MQ1 {X1 A YB} MP2 {VH YB X2} MQ2 {X2 AB Y}}]
    lappend terminals {*}[dict get $drawn terminals]
    lappend tops {*}[dict get $drawn tops]
    set well [grow [span [dict get $drawn diffs]] $enclosure]
    rect nwell {*}$well

    # THICK NMOS
    # The header, the cascodes and MK, with a substrate tap of their own inside the latch-up
    # distance of LU.2, kept hvi.5 and more from the thin well. MK stands left of MC2, within
    # the span that the N2 track already has.
    set x [expr {max([dict get $drawn next], [lindex $well 2] + [rule hvi.5] + [rule psd.5b] + 0.2 + $tapx / 2.0)}]
    set drawn [group $sizes $x $y0 nfet_g5v0d10v5 VSS {MH {VH SLEEP_B VBOOST} MC1 {N1 SLEEP_B YB} MK {VSS YB N2} MC2 {N2 SLEEP_B Y}}]
    lappend terminals {*}[dict get $drawn terminals]
    lappend tops {*}[dict get $drawn tops]

    # VBOOST WELL
    set x [expr {[dict get $drawn next] + [rule hvdifftap.18] + [rule diff/tap.17] + 0.6}]
    set drawn [device [dict get $sizes MS] $x $y0 {VBOOST VNON_RETENT YB}]
    lappend terminals {*}[dict get $drawn terminals]
    lappend tops [lindex [dict get $drawn diff] 3]
    set wells [list [dict get $drawn diff]]
    set x [expr {[dict get $drawn next] + 0.2}]
    set tapped [tap pfet_g5v0d10v5 VBOOST $x [expr {$y0 + $tapy / 2.0}]]
    lappend terminals [dict get $tapped terminal]
    lappend wells [dict get $tapped diff]
    set well [grow [span $wells] [expr {max([rule diff/tap.17], [rule diff/tap.19]) + 0.1}]]
    rect nwell {*}$well
    set well [lmap value $well { format %.3f $value }]

    # PORT COLUMNS
    # They stand right of the output devices, so the tracks of Y and YB stay short.
    set xports {}
    set x [expr {$x + $column}]
    foreach net $ports {
        dict set xports $net $x
        set x [expr {$x + $column}]
    }
    set right [expr {ceil(max([lindex $well 2] + 0.2, $x - $column + 0.4) * 100 - 1e-6) / 100.0}]

    # TRACKS
    set pitch [expr {[track] + [rule m3.2]}]
    set y [expr {ceil(([tcl::mathfunc::max {*}$tops] + 1.0) * 100) / 100.0}]
    set tracks {}
    # Y and YB each lie between two supply tracks, which keeps the Miller coupling between them
    # and to the inputs off the latch.
    foreach net {N1 A X1 SLEEP_B AB VSS Y VNON_RETENT YB VBOOST VH X2 N2} {
        dict set tracks $net $y
        set y [expr {$y + $pitch}]
    }
    set top [expr {ceil(($y + 0.3) * 100) / 100.0}]
    dict for {net x} $xports {
        lappend terminals [list $net $x [dict get $tracks $net] m2]
    }
    route $command $terminals $tracks

    set pins [port_columns $ports $xports $tracks $top]
    return [dict create width $right height $top pins $pins boost $well]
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
