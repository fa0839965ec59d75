namespace eval birlk {
    namespace export rule rect polycontact mcon via1 via2 pin square grow span mid m2pitch tapsize strip viapad track via3 via4
    variable scale 200
    catch {set scale [expr {round(1.0 / [cif scale out])}]}
}

# OPTIONS AND CHECKS

proc birlk::options {command arguments defaults} {
    if {[llength $arguments] % 2} {
        error "$command: options come in pairs, got \"$arguments\""
    }
    set values $defaults
    foreach {option value} $arguments {
        set key [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $defaults $key]} {
            set known [lmap name [dict keys $defaults] { string cat - $name }]
            error "$command: unknown option $option (known: [join $known {, }])"
        }
        dict set values $key $value
    }
    return $values
}

proc birlk::kind {name {field {}}} {
    variable kinds
    if {![dict exists $kinds $name]} {
        error "unknown device $name (known: [join [dict keys $kinds] {, }])"
    }
    if {$field eq {}} {
        return [dict get $kinds $name]
    }
    return [dict get $kinds $name $field]
}

proc birlk::wmin {kind} { rule [kind $kind wmin] }
proc birlk::lmin {kind} { rule [kind $kind lmin] }

# A size in microns on the 5 nm grid, at least the kit's minimum
proc birlk::check_size {command what value minimum} {
    if {![string is double -strict $value]} {
        error "$command: $what must be a number in microns, got \"$value\""
    }
    if {$value < $minimum - 1e-9} {
        error "$command: $what = $value um is below the kit's minimum of $minimum um"
    }
    if {abs($value * 200 - round($value * 200)) > 1e-6} {
        error "$command: $what = $value um is off the 5 nm grid"
    }
}

# -dev, -w and -l of a primitive; an empty size takes the kit's minimum. Returns {w l}.
proc birlk::check_device {command dev w l} {
    if {$dev eq {}} {
        error "$command: -dev is required"
    }
    if {[catch {kind $dev} problem]} {
        error "$command: $problem"
    }
    if {$w eq {}} { set w [wmin $dev] }
    if {$l eq {}} { set l [lmin $dev] }
    check_size $command "W of $dev" $w [wmin $dev]
    check_size $command "L of $dev" $l [lmin $dev]
    return [list $w $l]
}

# A cell's device NAME of sizes: a known kind of the given polarity (n or p) and oxide
# (thin or thick), with W and L at least the kit's minimum. Returns the kind.
proc birlk::check_role {command sizes name polarity oxide} {
    set dev [dict get $sizes $name dev]
    if {[catch {kind $dev} problem]} {
        error "$command: $problem"
    }
    if {[string index $dev 0] ne $polarity || [kind $dev thick] != ($oxide eq "thick")} {
        error "$command: $name must be a $oxide-oxide [expr {$polarity eq "p" ? "PMOS" : "NMOS"}] kind, got $dev"
    }
    check_size $command "W of $name" [dict get $sizes $name w] [wmin $dev]
    check_size $command "L of $name" [dict get $sizes $name l] [lmin $dev]
    return $dev
}

proc birlk::check_count {command what value {minimum 1}} {
    if {![string is integer -strict $value] || $value < $minimum} {
        error "$command: $what must be an integer of at least $minimum, got \"$value\""
    }
}

proc birlk::check_point {command what value} {
    if {[llength $value] != 2 || ![string is double -strict [lindex $value 0]] || ![string is double -strict [lindex $value 1]]} {
        error "$command: $what must be a point {x y} in microns, got \"$value\""
    }
}

proc birlk::check_choice {command what value choices} {
    if {$value ni $choices} {
        error "$command: $what must be one of [join $choices {, }], got \"$value\""
    }
}

# PAINTING
# Coordinates are in microns. Magic's internal grid is read when a cell is started.

proc birlk::grid {value} {
    variable scale
    return [expr {round($value * $scale)}]
}

proc birlk::rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    if {$xa == $xb || $ya == $yb} {
        error "birlk: empty $layer rectangle at ($x1 $y1 $x2 $y2)"
    }
    box values ${xa}i ${ya}i ${xb}i ${yb}i
    paint $layer
    return [list $x1 $y1 $x2 $y2]
}

# A port label at a point of the layer; the point must avoid vias, or Magic moves the label
proc birlk::pin {text layer x y index} {
    set x [grid $x]
    set y [grid $y]
    box values ${x}i ${y}i ${x}i ${y}i
    label $text c $layer
    port make $index
}

# A label on a piece of metal that copies the child's own at that point, since Magic names a
# net in the top cell only from the top cell's paint
proc birlk::label_on {text layer box {index {}}} {
    rect $layer {*}$box
    lassign $box x1 y1 x2 y2
    set x [birlk::grid [expr {($x1 + $x2) / 2.0}]]
    set y [birlk::grid [expr {($y1 + $y2) / 2.0}]]
    box values ${x}i ${y}i ${x}i ${y}i
    label $text c $layer
    if {$index ne {}} {
        port make $index
    }
}

# Rectangle helpers: {x1 y1 x2 y2} lists
proc birlk::grow {area dx {dy {}}} {
    if {$dy eq {}} { set dy $dx }
    lassign $area x1 y1 x2 y2
    list [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}

# Midpoint on the 5 nm grid, rounded down so that odd spans stay on the grid
proc birlk::mid {a b} {
    expr {floor(($a + $b) * 100 + 1e-6) / 200.0}
}

proc birlk::square {x y size} {
    set half [expr {$size / 2.0}]
    list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc birlk::span {areas} {
    set xs {}; set ys {}
    foreach area $areas {
        lassign $area x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
}

# N-well enclosure of a device's diffusion, by oxide
proc birlk::well_enclosure {kind} {
    expr {[kind $kind thick] ? [rule diff/tap.17] : [rule diff/tap.8]}
}

# The n-well of a PMOS device around its diffusion, at least nwell.1 wide both ways
proc birlk::well {kind diff} {
    set box [grow $diff [well_enclosure $kind]]
    lassign $box x1 y1 x2 y2
    set dx [expr {max(0.0, ceil(([rule nwell.1] - ($x2 - $x1)) * 100 - 1e-6) / 200.0)}]
    set dy [expr {max(0.0, ceil(([rule nwell.1] - ($y2 - $y1)) * 100 - 1e-6) / 200.0)}]
    set box [grow $box $dx $dy]
    rect nwell {*}$box
    return $box
}

# CONTACTS AND VIAS

# Poly contact centred on (x, y) with its poly pad; the li pad runs along x or y
proc birlk::polycontact {x y {along x}} {
    set cut [square $x $y [rule licon.1]]
    rect poly {*}[grow $cut [rule licon.8] [rule licon.8a]]
    rect polycont {*}$cut
    set pad [expr {$along eq "x" ? [grow $cut [rule li.5] 0] : [grow $cut 0 [rule li.5]]}]
    rect li {*}$pad
    return $pad
}

# mcon with its metal1 pad, centred on (x, y); m1.5 all round also meets m1.6
proc birlk::mcon {x y} {
    set cut [square $x $y [rule ct.1]]
    rect li {*}$cut
    rect mcon {*}$cut
    set pad [grow $cut [rule m1.5]]
    rect metal1 {*}$pad
    return $pad
}

# Magic draws via1 with its metal borders included, so the drawn square is the cut plus via.4a.
# The metal1 pad runs along y and the metal2 pad along x, or the other way round.
proc birlk::via1 {x y {metal1 y}} {
    set drawn [square $x $y [expr {[rule via.1a] + 2 * [rule via.4a]}]]
    set lower [expr {[rule via.5a] - [rule via.4a]}]
    set upper [expr {[rule m2.5] - [rule m2.4]}]
    if {$metal1 eq "y"} {
        set lower [grow $drawn 0 $lower]
        set upper [grow $drawn $upper 0]
    } else {
        set lower [grow $drawn $lower 0]
        set upper [grow $drawn 0 $upper]
    }
    rect metal1 {*}$lower
    rect metal2 {*}$upper
    rect via1 {*}$drawn
    return [list $lower $upper]
}

# Sizes that follow from the contact rules: a tap with one contact, {long short}; half the
# width of a metal1 strip that lands on an mcon; the via1 pad {x y} on metal1 and metal2;
# a metal3 track that holds a via2 pad.
proc birlk::tapsize {} {
    list [expr {[rule licon.1] + 2 * [rule licon.7]}] [expr {[rule licon.1] + 2 * [rule licon.5c]}]
}

proc birlk::strip {} {
    expr {[rule ct.1] / 2.0 + [rule m1.4]}
}

proc birlk::viapad {} {
    set drawn [expr {[rule via.1a] + 2 * [rule via.4a]}]
    list [expr {$drawn + 2 * ([rule m2.5] - [rule m2.4])}] [expr {$drawn + 2 * ([rule via.5a] - [rule via.4a])}]
}

proc birlk::track {} {
    expr {max([rule m3.1], [rule via2.1a] + 2 * [rule m3.4])}
}

# Centre spacing of a metal2 line, as wide as a via1 pad, beside a via2 pad
proc birlk::m2pitch {} {
    set line [expr {[lindex [viapad] 0] / 2.0}]
    set pad [expr {[rule via2.1a] / 2.0 + [rule via2.5]}]
    expr {ceil(($line + [rule m2.2] + $pad) * 100 - 1e-6) / 100.0}
}

proc birlk::via2 {x y} {
    set drawn [square $x $y [expr {[rule via2.1a] + 2 * [rule via2.4]}]]
    set lower [grow $drawn [expr {[rule via2.5] - [rule via2.4]}] 0]
    set upper [grow $drawn [expr {[rule m3.4] - [rule via2.4]}]]
    rect metal2 {*}$lower
    rect metal3 {*}$upper
    rect via2 {*}$drawn
    return [list $lower $upper]
}

# Magic draws via3 and via4 with their metal borders, like via1. The metal3 pad of via3 runs
# along x, and metal5 is as wide as m5.1 asks.
proc birlk::via3 {x y} {
    set drawn [square $x $y [expr {[rule via3.1] + 2 * [rule via3.4]}]]
    set lower [grow $drawn [expr {[rule via3.5] - [rule via3.4]}] 0]
    set upper [grow $drawn [expr {[rule m4.3] - [rule via3.4]}]]
    rect metal3 {*}$lower
    rect metal4 {*}$upper
    rect via3 {*}$drawn
    return [list $lower $upper]
}

proc birlk::via4 {x y} {
    set drawn [square $x $y [expr {[rule via4.1] + 2 * [rule via4.4]}]]
    set upper [square $x $y [expr {max([rule m5.1], [rule via4.1] + 2 * [rule m5.3])}]]
    rect metal4 {*}$drawn
    rect metal5 {*}$upper
    rect via4 {*}$drawn
    return [list $drawn $upper]
}

# DIFFUSION CHAINS
# A chain runs upwards from y0 with its left edge at x0: regions and gates alternate,
# starting and ending with a region. A gate is {w W l L}; a region is {contact 0|1 length L}
# with the length optional and an optional list of contact spans {y1 y2}. Gates of unequal
# width share their left edge, and the wider part of a region stays poly.4 clear of the
# narrower gate.

proc birlk::region_length {index count items} {
    set region [lindex $items $index]
    set first [expr {$index == 0}]
    set last [expr {$index == $count - 1}]
    set widths {}
    if {!$first} { lappend widths [dict get [lindex $items $index-1] w] }
    if {!$last} { lappend widths [dict get [lindex $items $index+1] w] }
    set contact [dict get $region contact]
    if {$first || $last} {
        set need [expr {$contact ? [rule licon.11] + [rule licon.1] + [rule licon.5a] : [rule poly.7]}]
        set need [expr {max($need, [rule poly.7])}]
    } else {
        set need [expr {$contact ? 2 * [rule licon.11] + [rule licon.1] : [rule poly.2]}]
        if {[llength [lsort -unique -real $widths]] > 1} {
            set need [expr {max($need, [rule poly.4] + [rule poly.7])}]
        }
    }
    if {[dict exists $region length]} {
        set given [dict get $region length]
        if {$given < $need - 1e-9} {
            error "birlk: chain region $index is $given um long, it needs $need um"
        }
        return $given
    }
    return $need
}

proc birlk::chain {kind x0 y0 items} {
    set info [kind $kind]
    set diff [dict get $info diff]
    set contact [dict get $info contact]
    set gatetype [dict get $info gate]
    set count [llength $items]
    if {$count % 2 == 0} {
        error "birlk: a chain must start and end with a region"
    }

    # Lay out along y
    set y $y0
    set places {}
    for {set index 0} {$index < $count} {incr index} {
        set item [lindex $items $index]
        if {$index % 2} {
            set length [dict get $item l]
        } else {
            set length [region_length $index $count $items]
        }
        lappend places [list $y [expr {$y + $length}]]
        set y [expr {$y + $length}]
    }

    # Diffusion
    set regions {}
    set gates {}
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $places $index] ya yb
        set item [lindex $items $index]
        if {$index % 2} {
            set w [dict get $item w]
            rect $diff $x0 $ya [expr {$x0 + $w}] $yb
            continue
        }
        set below [expr {$index > 0 ? [dict get [lindex $items $index-1] w] : {}}]
        set above [expr {$index < $count - 1 ? [dict get [lindex $items $index+1] w] : {}}]
        set widths [lsearch -all -inline -not [list $below $above] {}]
        set narrow [tcl::mathfunc::min {*}$widths]
        set wide [tcl::mathfunc::max {*}$widths]
        rect $diff $x0 $ya [expr {$x0 + $narrow}] $yb
        if {$wide > $narrow} {
            if {$below ne {} && $below < $wide} {
                rect $diff $x0 [expr {$ya + [rule poly.4]}] [expr {$x0 + $wide}] $yb
            } else {
                rect $diff $x0 $ya [expr {$x0 + $wide}] [expr {$yb - [rule poly.4]}]
            }
        }
        set entry [dict create y1 $ya y2 $yb x1 $x0 x2 [expr {$x0 + $narrow}] wide [expr {$x0 + $wide}]]
        if {[dict get $item contact]} {
            set inset [rule licon.5c]
            if {[dict exists $item cuts]} {
                set spans [dict get $item cuts]
            } else {
                set cy1 [expr {$index == 0 && $count > 1 ? $yb - [rule licon.11] - [rule licon.1] :
                               $index == $count - 1 && $count > 1 ? $ya + [rule licon.11] :
                               [mid $ya $yb] - [rule licon.1] / 2.0}]
                set spans [list [list $cy1 [expr {$cy1 + [rule licon.1]}]]]
            }
            set cuts [lmap span $spans {
                list [expr {$x0 + $inset}] [lindex $span 0] [expr {$x0 + $narrow - $inset}] [lindex $span 1]
            }]
            dict set entry cuts $cuts
            dict set entry li [grow [span $cuts] [rule li.5] 0]
        }
        lappend regions $entry
    }

    # Gates, then the contacts over the diffusion
    for {set index 1} {$index < $count} {incr index 2} {
        lassign [lindex $places $index] ya yb
        set w [dict get [lindex $items $index] w]
        rect poly [expr {$x0 - [rule poly.8]}] $ya [expr {$x0 + $w + [rule poly.8]}] $yb
        rect $gatetype $x0 $ya [expr {$x0 + $w}] $yb
        lappend gates [dict create x1 $x0 x2 [expr {$x0 + $w}] y1 $ya y2 $yb]
    }
    foreach entry $regions {
        if {[dict exists $entry cuts]} {
            foreach cut [dict get $entry cuts] {
                rect $contact {*}$cut
            }
            rect li {*}[dict get $entry li]
        }
    }
    return [dict create regions $regions gates $gates top $y]
}
