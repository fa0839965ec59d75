namespace eval birlk::wlkeeper {
    variable sizes {
        MHK {dev nfet_g5v0d10v5 w 4.0 l 0.5}
        MPO {dev pfet_01v8 w 4.0 l 0.15}
        MNO {dev nfet_01v8_lvt w 2.0 l 0.15}
        MNS {dev nfet_g5v0d10v5 w 4.0 l 2.0}
        MPK {dev pfet_g5v0d10v5 w 1.2 l 0.5}
    }
    variable ports {WSEL SLEEP_B WWLB VNON_RETENT VBOOST VSS}
    variable clearance 2.5 ;# nwell.8 from the converter's VBOOST well to the keeper's, with margin
    variable gap 0.2       ;# from the converter's right edge to the keeper's well
    variable fold 4.0      ;# the output stage stands below the converter's tracks, so long devices fold too
    namespace import ::birlk::rule ::birlk::rect ::birlk::pin ::birlk::tapsize ::birlk::viapad \
        ::birlk::track ::birlk::grow ::birlk::span
}

# CHECKS
# The header MHK, the keeper MPK and MNS, the upper device of the pull-down, are thick oxide.
# The output pair MPO and MNO is thin, with MNO at the foot of the pull-down.
proc birlk::wlkeeper::check {sizes command} {
    foreach {name polarity oxide} {MHK n thick MPO p thin MNO n thin MNS n thick MPK p thick} {
        birlk::check_role $command $sizes $name $polarity $oxide
        birlk::lvlconv::check_width $command $sizes $name
    }
}

# CELL
# The converter on the left, then the output stage in one row: the VBOOST well with its tap and
# the keeper MPK, a substrate tap with the thick NMOS devices MHK and MNS, the thin MNO, the VHK
# well with its tap and MPO, and the port columns. The thick NMOS devices keep the VBOOST well
# and the VHK well apart, and the keeper's well keeps nwell.8 from the converter's, which
# `birlk::cell lvlconv` returns as boost. The converter's pins rise on metal2 from its upper
# edge to the tracks above it.
proc birlk::wlkeeper::draw {command sizes converter} {
    set column $birlk::lvlconv::column
    set fold $birlk::wlkeeper::fold
    set y0 1.0
    lassign [tapsize] tapx tapy
    set terminals {}
    set tops [list [dict get $converter height]]

    # CONVERTER
    box values 0i 0i 0i 0i
    getcell lvlconv child 0i 0i parent 0i 0i
    set names {A WSEL SLEEP_B SLEEP_B Y Y VNON_RETENT VNON_RETENT VBOOST VBOOST VSS VSS}
    dict for {pin net} $names {
        lassign [dict get $converter pins $pin] x y
        lappend terminals [list $net $x $y m2]
    }

    # VBOOST WELL
    set enclosure [expr {max([rule diff/tap.17], [rule diff/tap.19]) + 0.1}]
    set left [expr {max([dict get $converter width] + $birlk::wlkeeper::gap,
        [lindex [dict get $converter boost] 2] + $birlk::wlkeeper::clearance)}]
    set drawn [birlk::lvlconv::group $sizes [expr {$left + $enclosure + $tapx / 2.0}] $y0 \
        pfet_g5v0d10v5 VBOOST {MPK {VBOOST SLEEP_B WWLB}} $fold]
    lappend terminals {*}[dict get $drawn terminals]
    lappend tops {*}[dict get $drawn tops]
    set well [grow [span [dict get $drawn diffs]] $enclosure]
    rect nwell {*}$well

    # THICK NMOS
    # The header MHK and MNS, with a substrate tap diff/tap.20 from the keeper's diffusion that
    # keeps MNO inside LU.2 as well
    set x [expr {max([dict get $drawn next],
        [lindex [dict get $drawn diffs] end 2] + [rule hvdifftap.18] + [rule diff/tap.17] + 0.2 + $tapx / 2.0)}]
    set drawn [birlk::lvlconv::group $sizes $x $y0 nfet_g5v0d10v5 VSS {MHK {VHK SLEEP_B VBOOST} MNS {M SLEEP_B WWLB}} $fold]
    lappend terminals {*}[dict get $drawn terminals]
    lappend tops {*}[dict get $drawn tops]

    # THIN NMOS
    set x [expr {[dict get $drawn next] + [birlk::bit10t::lv_to_mv] + 0.6}]
    set drawn [birlk::lvlconv::device [dict get $sizes MNO] $x $y0 {VSS Y M} $fold]
    lappend terminals {*}[dict get $drawn terminals]
    lappend tops [lindex [dict get $drawn diff] 3]

    # VHK WELL
    # The output PMOS on the switched rail, thin oxide in a well of its own with a thin tap
    set enclosure [expr {[rule diff/tap.8] + 0.1}]
    set x [expr {max([dict get $drawn next],
        [lindex [dict get $drawn diff] 2] + [rule diff/tap.9] + 0.1 + $enclosure + $tapx / 2.0)}]
    set drawn [birlk::lvlconv::group $sizes $x $y0 pfet_01v8 VHK {MPO {VHK Y WWLB}} $fold]
    lappend terminals {*}[dict get $drawn terminals]
    lappend tops {*}[dict get $drawn tops]
    set well [grow [span [dict get $drawn diffs]] $enclosure]
    rect nwell {*}$well

    # PORT COLUMNS
    set ports $birlk::wlkeeper::ports
    set xports {}
    set x [dict get $drawn next]
    foreach net $ports {
        dict set xports $net $x
        set x [expr {$x + $column}]
    }
    set right [expr {ceil(max([lindex $well 2] + 0.2, $x - $column + 0.4) * 100 - 1e-6) / 100.0}]

    # TRACKS
    set pitch [expr {[track] + [rule m3.2]}]
    set y [expr {ceil(([tcl::mathfunc::max {*}$tops] + 1.0) * 100) / 100.0}]
    set tracks {}
    foreach net {WSEL SLEEP_B VSS Y VNON_RETENT M VBOOST VHK WWLB} {
        dict set tracks $net $y
        set y [expr {$y + $pitch}]
    }
    set top [expr {ceil(($y + 0.3) * 100) / 100.0}]
    dict for {net x} $xports {
        lappend terminals [list $net $x [dict get $tracks $net] m2]
    }
    birlk::lvlconv::route $command $terminals $tracks

    # PORTS ON METAL2
    set pins [birlk::lvlconv::port_columns $ports $xports $tracks $top]
    return [dict create width $right height $top pins $pins]
}

proc birlk::cells::wlkeeper {args} {
    set command "birlk::cell wlkeeper"
    set options [birlk::options $command $args {sizes {} converter {}}]
    set sizes [birlk::merge_sizes $command $birlk::wlkeeper::sizes [dict get $options sizes]]
    birlk::wlkeeper::check $sizes $command
    set converter [birlk::cells::lvlconv -sizes [dict get $options converter]]
    birlk::start wlkeeper
    return [birlk::wlkeeper::draw $command $sizes $converter]
}
