namespace eval birlk::lvlconv {
    variable sizes {
        MP0 {dev pfet_01v8_lvt w 1.2 l 0.35}
        MN0 {dev nfet_01v8_lvt w 2.0 l 0.15}
        MN1 {dev nfet_01v8_lvt w 4.0 l 0.15}
        MN2 {dev nfet_01v8_lvt w 4.0 l 0.15}
        MC1 {dev nfet_g5v0d10v5 w 2.0 l 0.5}
        MC2 {dev nfet_g5v0d10v5 w 2.0 l 0.5}
        MP1 {dev pfet_g5v0d10v5 w 2.0 l 0.5}
        MP2 {dev pfet_g5v0d10v5 w 2.0 l 0.5}
        MQ1 {dev pfet_g5v0d10v5 w 2.4 l 0.5}
        MQ2 {dev pfet_g5v0d10v5 w 2.4 l 0.5}
        MS {dev pfet_g5v0d10v5 w 1.2 l 1.0}
    }
    variable ports {A SLEEP_B Y YB VNON_RETENT VBOOST VSS}
    variable column 0.6   ;# between metal2 lines of different nets
    variable inset 0.3    ;# of a source or drain contact from the diffusion edge
    variable clearance 2.5 ;# nwell.8 between the VNON_RETENT well and the VBOOST well, with margin
    namespace import ::birlk::rule ::birlk::rect ::birlk::polycontact ::birlk::mcon ::birlk::via1 \
        ::birlk::via2 ::birlk::pin ::birlk::mid ::birlk::tapsize ::birlk::viapad ::birlk::track \
        ::birlk::grow ::birlk::square ::birlk::span
}

# CHECKS
# Each device has its polarity, its oxide and its input role fixed by the circuit. MP1 and MP2
# are one pair, so they share kind, W and L, and W is split over two fingers each.
proc birlk::lvlconv::check {sizes command} {
    set roles {
        MP0 {p thin} MN0 {n thin} MN1 {n thin} MN2 {n thin}
        MC1 {n thick} MC2 {n thick} MP1 {p thick} MP2 {p thick} MQ1 {p thick} MQ2 {p thick} MS {p thick}
    }
    dict for {name role} $roles {
        birlk::check_role $command $sizes $name {*}$role
        if {$name ni {MP1 MP2}} {
            set least [expr {2 * $birlk::lvlconv::inset + $birlk::lvlconv::column}]
            if {[dict get $sizes $name w] < $least - 1e-9} {
                error "$command: W of $name must be at least $least um to hold its source and drain contacts apart"
            }
        }
    }
    foreach field {dev w l} {
        if {[dict get $sizes MP1 $field] ne [dict get $sizes MP2 $field]} {
            error "$command: MP1 and MP2 are one pair, so they must have the same $field"
        }
    }
    set finger [expr {[dict get $sizes MP1 w] / 2.0}]
    set dev [dict get $sizes MP1 dev]
    if {$finger < [birlk::wmin $dev] - 1e-9} {
        error "$command: W of MP1 is split over two fingers, so it must be at least [expr {2 * [birlk::wmin $dev]}] um"
    }
    birlk::check_size $command "finger W of MP1" $finger [birlk::wmin $dev]
}

# DEVICES
# A device with its gate spine on the right; source and drain contacts sit inset from the
# diffusion's edges so that each terminal has a metal2 column of its own.
proc birlk::lvlconv::device {size x0 y0 nets} {
    lassign $nets source gate drain
    set w [dict get $size w]
    set drawn [birlk::device -dev [dict get $size dev] -w $w -l [dict get $size l] -at [list $x0 $y0] -well 0]
    set inset $birlk::lvlconv::inset
    set terminals {}
    foreach net [list $source $drain] key {source drain} x [list [expr {$x0 + $inset}] [expr {$x0 + $w - $inset}]] {
        set box [lindex [dict get $drawn $key] 0]
        lappend terminals [list $net $x [mid [lindex $box 1] [lindex $box 3]] li]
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

# The latch pair. A is MP1 (gate Y, drain X1), B is MP2 (gate YB, drain X2), VBOOST is the
# shared source. The gate pads leave on li past the drain spines to columns of their own.
proc birlk::lvlconv::latch {size x0 y0} {
    set column $birlk::lvlconv::column
    set strip [birlk::strip]
    set finger [expr {[dict get $size w] / 2.0}]
    set drawn [birlk::pair -dev [dict get $size dev] -w $finger -l [dict get $size l] -fingers 2 \
        -dummies 0 -at [list $x0 $y0] -well 0]
    set terminals {}
    foreach side {a b} net {X1 X2} gate {Y YB} {
        set drain [dict get $drawn drain$side]
        set xd [mid [lindex $drain 0] [lindex $drain 2]]
        lappend terminals [list $net $xd [expr {[lindex $drain 3] - [lindex [viapad] 1] / 2.0}] m1]
        set pad [dict get $drawn gate$side]
        set yg [mid [lindex $pad 1] [lindex $pad 3]]
        set half [expr {[rule licon.1] / 2.0}]
        if {$side eq "a"} {
            set xg [expr {$xd - $column - $strip}]
            rect li [expr {$xg - $half}] [expr {$yg - $half}] [lindex $pad 2] [expr {$yg + $half}]
        } else {
            set xg [expr {$xd + $column + $strip}]
            rect li [lindex $pad 0] [expr {$yg - $half}] [expr {$xg + $half}] [expr {$yg + $half}]
        }
        lappend terminals [list $gate $xg $yg li]
    }
    set source [dict get $drawn source]
    lappend terminals [list VBOOST [mid [lindex $source 0] [lindex $source 2]] [lindex $source 3] m2]
    set diff [list $x0 $y0 [expr {$x0 + $finger}] [lindex [dict get $drawn bbox] 3]]
    return [dict create terminals $terminals diff $diff bbox [dict get $drawn bbox] \
        next [expr {[lindex $terminals 3 1] + $column}]]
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
# thin NMOS devices, the thick cascodes, the VBOOST well with MS, the latch pair, MQ1, MQ2 and
# its tap, then the port columns. Every net has a metal3 track above the row, and each port
# leaves its track on metal2 to a pin on the upper edge.
proc birlk::lvlconv::draw {command sizes} {
    set column $birlk::lvlconv::column
    set y0 1.0
    lassign [tapsize] tapx tapy
    set ports $birlk::lvlconv::ports
    set terminals {}
    set tops {}

    # VNON_RETENT WELL
    set x 0.6
    set tapped [tap pfet_01v8_lvt VNON_RETENT $x [expr {$y0 + $tapy / 2.0}]]
    lappend terminals [dict get $tapped terminal]
    set x [expr {$x + $column + 0.2}]
    set drawn [device [dict get $sizes MP0] $x $y0 {VNON_RETENT A AB}]
    lappend terminals {*}[dict get $drawn terminals]
    set enclosure [rule diff/tap.8]
    set well [grow [span [list [dict get $tapped diff] [dict get $drawn diff]]] [expr {$enclosure + 0.1}]]
    rect nwell {*}$well
    lappend tops [lindex [dict get $drawn diff] 3]

    # THIN NMOS
    set x [expr {max([dict get $drawn next], [lindex $well 2] + [rule diff/tap.9] + 0.3 + $tapx / 2.0)}]
    set tapped [tap nfet_01v8_lvt VSS $x [expr {$y0 + $tapy / 2.0}]]
    lappend terminals [dict get $tapped terminal]
    set x [expr {$x + $column + 0.2}]
    foreach {name nets} {MN0 {VSS A AB} MN1 {VSS A N1} MN2 {VSS AB N2}} {
        set drawn [device [dict get $sizes $name] $x $y0 $nets]
        lappend terminals {*}[dict get $drawn terminals]
        lappend tops [lindex [dict get $drawn diff] 3]
        set x [dict get $drawn next]
    }

    # THICK CASCODES
    # A substrate tap of their own keeps them inside the latch-up distance of LU.2.
    set x [expr {$x + [birlk::bit10t::lv_to_mv] + 0.6 + $tapx / 2.0}]
    set tapped [tap nfet_g5v0d10v5 VSS $x [expr {$y0 + $tapy / 2.0}]]
    lappend terminals [dict get $tapped terminal]
    set x [expr {$x + $column + 0.2}]
    foreach {name nets} {MC1 {N1 SLEEP_B YB} MC2 {N2 SLEEP_B Y}} {
        set drawn [device [dict get $sizes $name] $x $y0 $nets]
        lappend terminals {*}[dict get $drawn terminals]
        lappend tops [lindex [dict get $drawn diff] 3]
        set x [dict get $drawn next]
    }

    # VBOOST WELL
    set x [expr {$x + [rule hvdifftap.18] + [rule diff/tap.17] + 0.6}]
    set wells {}
    set drawn [device [dict get $sizes MS] $x $y0 {VBOOST VNON_RETENT YB}]
    lappend terminals {*}[dict get $drawn terminals]
    lappend wells [dict get $drawn diff]
    lappend tops [lindex [dict get $drawn diff] 3]
    set x [dict get $drawn next]

    set strip [birlk::strip]
    set offset [expr {2 * $column + $strip + [rule poly.8] + [rule poly.2] + [rule licon.1] + 2 * [rule licon.8] + $strip}]
    set drawn [latch [dict get $sizes MP1] [expr {$x + $offset}] $y0]
    lappend terminals {*}[dict get $drawn terminals]
    lappend wells [dict get $drawn diff]
    lappend tops [lindex [dict get $drawn bbox] 3]
    set x [dict get $drawn next]

    foreach {name nets} {MQ1 {X1 A YB} MQ2 {X2 AB Y}} {
        set drawn [device [dict get $sizes $name] $x $y0 $nets]
        lappend terminals {*}[dict get $drawn terminals]
        lappend wells [dict get $drawn diff]
        lappend tops [lindex [dict get $drawn diff] 3]
        set x [dict get $drawn next]
    }
    set x [expr {$x + 0.2}]
    set tapped [tap pfet_g5v0d10v5 VBOOST $x [expr {$y0 + $tapy / 2.0}]]
    lappend terminals [dict get $tapped terminal]
    lappend wells [dict get $tapped diff]
    set enclosure [expr {max([rule diff/tap.17], [rule diff/tap.19]) + 0.1}]
    set well [grow [span $wells] $enclosure]
    rect nwell {*}$well

    # PORT COLUMNS
    # They stand right of the latch, so the tracks of Y and YB stay short.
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
    foreach net {N1 A X1 SLEEP_B AB VSS Y VNON_RETENT YB VBOOST X2 N2} {
        dict set tracks $net $y
        set y [expr {$y + $pitch}]
    }
    set top [expr {ceil(($y + 0.3) * 100) / 100.0}]
    dict for {net x} $xports {
        lappend terminals [list $net $x [dict get $tracks $net] m2]
    }
    route $command $terminals $tracks

    set pins [port_columns $ports $xports $tracks $top]
    return [dict create width $right height $top pins $pins]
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
