namespace eval birlk::bit10t {
    variable sizes {
        PU {dev pfet_g5v0d10v5 w 2.0 l 0.5}
        AX {dev pfet_g5v0d10v5 w 0.42 l 0.5}
        PD {dev nfet_g5v0d10v5 w 0.42 l 4.0}
    }
    variable ports {WWLB BL BLB RWL RWLB RBL Q QB VRETENT VNON_RETENT VBOOST VSS}
    namespace import ::birlk::rule ::birlk::rect ::birlk::polycontact ::birlk::mcon ::birlk::via1 \
        ::birlk::via2 ::birlk::pin ::birlk::square ::birlk::mid ::birlk::m2pitch ::birlk::tapsize \
        ::birlk::strip ::birlk::viapad ::birlk::track
}

proc birlk::bit10t::check {sizes} {
    set command "birlk::cell bit10t"
    foreach {name polarity} {PU p AX p PD n} {
        birlk::check_role $command $sizes $name $polarity thick
    }
    if {[dict get $sizes AX dev] ne [dict get $sizes PU dev]} {
        error "$command: AX and PU share a diffusion, so they must be of one kind"
    }
    if {[dict get $sizes AX w] > [dict get $sizes PU w]} {
        error "$command: AX may not be wider than PU in this floorplan"
    }
}

# Spacing of thin-oxide diffusion to thick-oxide diffusion, across the HVNTM and HVI that
# Magic grows by hvntm.3 around the latter
proc birlk::bit10t::lv_to_mv {} {
    expr {max([rule hvntm.3] + [rule hvntm.4], [rule hvntm.3] + [rule hvdifftap.23])}
}

# The cell tiles mirrored in x and in y. Its lower edge carries the BLB and RBL contacts,
# its upper edge the BL contact and the three well taps, its left edge the WWLB contact and
# its right edge ENB's contact and the VNON_RETENT tap, each shared with a neighbour.
# Supplies and bitlines run along columns on metal2, wordlines along rows on metal3.
# The pull-downs lie along x between the PMOS chain and the read port, PD2 below PD1,
# with their drains on the left and VSS on the right.
proc birlk::bit10t::plan {sizes rsizes} {
    set command "birlk::cell bit10t"
    dict for {name size} $sizes {
        set w($name) [dict get $size w]
        set l($name) [dict get $size l]
    }
    set port [birlk::rbuf4t::plan $rsizes]
    set cut [rule licon.1]
    set half [expr {$cut / 2.0}]
    set pady [expr {$half + [rule licon.8a]}]
    set shared [expr {2 * [rule licon.11] + $cut}]
    set band [expr {$shared / 2.0}]
    set end [expr {[rule licon.11] + $cut + [rule licon.5a]}]
    set step [expr {$w(AX) < $w(PU) ? max($shared, [rule poly.4] + [rule poly.7]) : $shared}]
    set gap [expr {2 * [rule poly.8] + [rule poly.2]}]
    set ya [dict get $port ya]
    set viay [lindex [viapad] 1]
    lassign [tapsize] tapx tapy

    # ROWS BELOW PU1
    set natural [expr {$shared + 2 * $l(AX) + 2 * $step + 2 * $l(PU) + $shared}]
    set ax2 [list $band [expr {$band + $l(AX)}]]
    set yqb [mid [lindex $ax2 1] [expr {[lindex $ax2 1] + $step}]]
    set pu2 [list [expr {[lindex $ax2 1] + $step}] [expr {[lindex $ax2 1] + $step + $l(PU)}]]

    # PD2 clears the read port's A contact and pad, with the VSS via above A's pad, and
    # keeps its VSS contact off QB's li along the lower part of the cell.
    set mconpad [expr {[rule ct.1] / 2.0 + [rule m1.5]}]
    set ylow [expr {max($ya + $half + [rule licon.14], $ya + $pady + [rule poly.4],
                        $ya + $half + [rule li.5] + [rule li.3] + $half - $w(PD) / 2.0,
                        $ya + $mconpad + [rule m1.2] + $viay / 2.0 - $w(PD) / 2.0,
                        $yqb + $half + [rule li.3] + $half - $w(PD) / 2.0)}]
    set ylow [expr {ceil($ylow * 200 - 1e-6) / 200.0}]

    # HEIGHT
    # The PMOS chain sets it unless the pull-downs or the read port need more, and the extra
    # goes to the VRETENT region. Above PD1 sit the contact of its gate and, at the right end,
    # the read port's VSS tap, which keeps clear of PD1's HVI and of the mirrored row's,
    # since Magic would otherwise bridge the two over the tap.
    set hvi [rule hvntm.3]
    set above [expr {max($hvi + [rule hvdifftap.23] + $tapy / 2.0, $hvi + [rule hvi.2a] / 2.0,
                         [rule licon.14] + $cut + [rule licon.15] + [rule npc.2] / 2.0,
                         [rule licon.14] + $cut + [rule licon.8a] + [rule poly.2] / 2.0)}]
    set height [expr {max($natural, $ylow + 2 * $w(PD) + $gap + $above, [dict get $port lowest])}]
    set height [expr {ceil($height * 100 - 1e-6) / 100.0}]
    set vret [expr {$shared + $height - $natural}]

    # ROWS FROM PU1 UP
    set yvret [mid [lindex $pu2 1] [expr {[lindex $pu2 1] + $vret}]]
    set pu1 [list [expr {[lindex $pu2 1] + $vret}] [expr {[lindex $pu2 1] + $vret + $l(PU)}]]
    set yq [mid [lindex $pu1 1] [expr {[lindex $pu1 1] + $step}]]
    set ypu1 [mid {*}$pu1]
    set ypu2 [mid {*}$pu2]

    # QB's li leaves PU1's contact along the bottom of its pad, and PD1's drain clears it.
    set yband [expr {$ypu1 - $pady}]
    set yhigh [expr {max($ylow + $w(PD) + $gap, $yband + $cut + [rule li.3] + $half - $w(PD) / 2.0)}]
    set yhigh [expr {ceil($yhigh * 200 - 1e-6) / 200.0}]
    if {$yhigh + $w(PD) + $above > $height + 1e-9} {
        error "$command: no room for PD1 between PU1's gate contact and the upper edge; make PD narrower"
    }
    set ygate [expr {$yhigh + $w(PD) + [rule licon.14] + $half}]

    # PU2's gate passes under PD2's drain to reach PD2's gate.
    set bypass [list [expr {$ylow - [rule poly.4] - [rule poly.1a]}] [expr {$ylow - [rule poly.4]}]]
    if {max([lindex $bypass 1], [lindex $pu2 1]) + [rule poly.2] > $ypu1 - $pady + 1e-9} {
        error "$command: the read port's A contact leaves no room for PD2 below PU1's gate contact; make PU longer"
    }

    # Wordlines: WWLB on the AX2 gate's row, RWL and RWLB above it
    set rowpitch [expr {[track] + [rule m3.2]}]
    set rows [dict create WWLB [mid {*}$ax2]]
    dict set rows RWL [expr {[dict get $rows WWLB] + $rowpitch}]
    dict set rows RWLB [expr {[dict get $rows WWLB] + 2 * $rowpitch}]
    if {[dict get $rows RWLB] + [track] / 2.0 > $height - [rule m3.2] / 2.0} {
        error "$command: the cell is too low for three wordlines"
    }

    # COLUMNS
    # Metal2 over the chain: BL above the AX column, VRETENT over the PU source's contacts,
    # VBOOST over the tap, which clears the BL diffusion, then BLB. VBOOST comes first
    # unless that leaves VRETENT beyond the contacts.
    set xc [expr {[rule poly.1a] / 2.0 + [rule poly.2] + [rule poly.8]}]
    set pitch [m2pitch]
    set xbl [mid $xc [expr {$xc + $w(AX)}]]
    set rowleft [expr {$xc + [rule licon.5c] + $half}]
    set rowright [expr {$xc + $w(PU) - [rule licon.5c] - $half}]
    set tapleast [expr {$xc + $w(AX) + [rule difftap.3] + $tapx / 2.0}]
    set xvb [expr {max($xbl + $pitch, $tapleast)}]
    set xvr [expr {max($xvb + $pitch, $rowleft)}]
    if {$xvr > $rowright + 1e-9} {
        set xvr [expr {max($xbl + $pitch, $rowleft)}]
        set xvb [expr {max($xvr + $pitch, $tapleast)}]
    }
    if {$xvr > $rowright + 1e-9} {
        error "$command: no room for VRETENT over the PU source; make PU wider"
    }
    set xblb [expr {max($xvb, $xvr) + $pitch}]
    set wellright [expr {max($xc + $w(PU), $xvb + $tapx / 2.0) + [rule diff/tap.17]}]

    # The gap beside the chain holds the gate contacts of PU2 and PU1, one above the other.
    # The pull-downs' drain li keeps clear of the lower one.
    set xg [expr {$xc + $w(PU) + [rule licon.9+psdm.5a] + $half}]
    set xpd [expr {max($wellright + [rule hvdifftap.18],
                       $xg + $half + 2 * [rule li.5] + [rule li.3] - [rule licon.5a])}]
    set xpd [expr {ceil($xpd * 200 - 1e-6) / 200.0}]
    set xd [expr {$xpd + [rule licon.5a] + $half}]
    set xgate1 [expr {$xpd + $end}]
    set xgate2 [expr {$xgate1 + $l(PD)}]
    set xpdend [expr {$xgate2 + $end}]
    set xrn [expr {ceil(($xpdend + [lv_to_mv]) * 100 - 1e-6) / 100.0}]

    # The read port's columns: its EN contact, Y under RBL, the RWLB contact, VNON_RETENT
    set width [expr {$xrn + [dict get $port edge]}]
    set xrbl [expr {$xrn + [dict get $port xy]}]
    set xstack [expr {$xrbl + $pitch}]
    if {$xstack > $width - $pitch + 1e-9} {
        error "$command: no room for RWLB's contact beside RBL; make RP wider"
    }
    return [dict create height $height width $width shared $shared step $step vret $vret \
        yqb $yqb yq $yq yvret $yvret ya $ya pu1 $pu1 pu2 $pu2 ypu1 $ypu1 ypu2 $ypu2 rows $rows \
        ylow $ylow yhigh $yhigh yband $yband ygate $ygate bypass $bypass \
        xc $xc xbl $xbl xvb $xvb xvr $xvr xblb $xblb wellright $wellright xg $xg \
        xpd $xpd xd $xd xgate1 $xgate1 \
        xrn $xrn xrbl $xrbl xstack $xstack pitch $pitch port $port]
}

# A pull-down lying along x from (x0, y0): a contact at each end, the gate between them.
# Returns the li pads of the drain on the left and the source on the right, and the contacts' y.
proc birlk::bit10t::pulldown {kind x0 y0 w l} {
    set info [birlk::kind $kind]
    set cut [rule licon.1]
    set end [expr {[rule licon.11] + $cut + [rule licon.5a]}]
    set x1 [expr {$x0 + $end}]
    set x2 [expr {$x1 + $l}]
    set y1 [expr {$y0 + $w}]
    set y [mid $y0 $y1]
    rect [dict get $info diff] $x0 $y0 [expr {$x2 + $end}] $y1
    rect poly $x1 [expr {$y0 - [rule poly.8]}] $x2 [expr {$y1 + [rule poly.8]}]
    rect [dict get $info gate] $x1 $y0 $x2 $y1
    set pads {}
    foreach x [list [expr {$x0 + [rule licon.5a]}] [expr {$x2 + [rule licon.11]}]] {
        set box [list $x [expr {$y - $cut / 2.0}] [expr {$x + $cut}] [expr {$y + $cut / 2.0}]]
        rect [dict get $info contact] {*}$box
        lappend pads [rect li {*}[birlk::grow $box [rule li.5] 0]]
    }
    return [dict create drain [lindex $pads 0] source [lindex $pads 1] y $y]
}

proc birlk::bit10t::height {sizes rsizes} {
    dict get [plan $sizes $rsizes] height
}

proc birlk::bit10t::draw {sizes rsizes} {
    set plan [plan $sizes $rsizes]
    dict with plan {}
    dict for {name size} $sizes {
        set w($name) [dict get $size w]
        set l($name) [dict get $size l]
    }
    set pkind [dict get $sizes PU dev]
    set nkind [dict get $sizes PD dev]
    set cut [rule licon.1]
    set half [expr {$cut / 2.0}]
    set strip [strip]
    set band [expr {$shared / 2.0}]
    lassign [tapsize] tapx tapy

    # PMOS CHAIN
    # BLB on the lower edge, AX2, QB, PU2, VRETENT, PU1, Q, AX1, BL on the upper edge
    set ax [dict create w $w(AX) l $l(AX)]
    set pu [dict create w $w(PU) l $l(PU)]
    set chain [birlk::chain $pkind $xc -$band [list \
        [dict create contact 1 length $shared] $ax [dict create contact 1 length $step] $pu \
        [dict create contact 1 length $vret] $pu [dict create contact 1 length $step] $ax \
        [dict create contact 1 length $shared]]]
    lassign [dict get $chain gates] ax2 - - ax1
    set rblb [lindex [dict get $chain regions] 0]

    # PULL-DOWNS
    # PD2 is the lower one and takes PU2's gate, PD1 the upper one with its gate contact above it.
    set pd2 [pulldown $nkind $xpd $ylow $w(PD) $l(PD)]
    set pd1 [pulldown $nkind $xpd $yhigh $w(PD) $l(PD)]

    # READ PORT
    box values 0i 0i 0i 0i
    getcell rbuf4t child 0i 0i parent [birlk::grid $xrn]i 0i

    # WORDLINE GATES
    # A poly spine on the left edge, shared with the mirrored neighbour, joins AX1 and AX2.
    set spine [expr {[rule poly.1a] / 2.0}]
    rect poly -$spine [dict get $ax2 y1] $spine [dict get $ax1 y2]
    foreach gate [list $ax2 $ax1] {
        rect poly 0 [dict get $gate y1] $xc [dict get $gate y2]
    }
    set ywwlb [dict get $rows WWLB]
    polycontact 0 $ywwlb y

    # CROSS-COUPLING
    # Both PU gates end in contacts beside the chain, Q's below QB's. PU2's gate then runs
    # under PD2's drain into PD2's gate.
    set right [expr {$xc + $w(PU)}]
    set xjoin [expr {$xpd - [rule poly.4]}]
    set xjoin0 [expr {$xjoin - [rule poly.1a]}]
    rect poly $right [lindex $pu2 0] $xjoin [lindex $pu2 1]
    rect poly $xjoin0 [lindex $bypass 0] $xjoin [lindex $pu2 1]
    rect poly $xjoin0 [lindex $bypass 0] [expr {$xgate1 + [rule poly.1a]}] [lindex $bypass 1]
    polycontact $xg $ypu2 x
    rect poly $right [lindex $pu1 0] $xg [lindex $pu1 1]
    polycontact $xg $ypu1 y

    # PD1's gate contact sits at its left end, above the diffusion.
    set xgc [expr {$xgate1 + [rule licon.8] + $half}]
    polycontact $xgc $ygate x

    # QB's li: along the lower part of the cell from the chain's QB contact to the port's A,
    # up over PD2's drain to PU1's contact, and on to PD1's gate contact.
    set xa [expr {$xrn + [dict get $port xa]}]
    rect li $xc [expr {$yqb - $half}] $xa [expr {$yqb + $half}]
    rect li [expr {$xa - $half}] [expr {min($yqb, $ya) - $half}] [expr {$xa + $half}] [expr {max($yqb, $ya) + $half}]
    rect li [expr {$xd - $half}] [expr {$yqb - $half}] [expr {$xd + $half}] [expr {$yband + $cut}]
    rect li [expr {$xg - $half}] $yband [expr {$xd + $half}] [expr {$yband + $cut}]
    rect li [expr {$xg - $half}] $ypu1 [expr {$xg + $half}] [expr {$ygate + $half}]
    rect li [expr {$xg - $half}] [expr {$ygate - $half}] $xgc [expr {$ygate + $half}]

    # Q runs on metal1 from the chain's Q contact to PD1's drain, with a drop to PU2's contact.
    set yd1 [dict get $pd1 y]
    mcon $xbl $yq
    mcon $xd $yd1
    mcon $xg $ypu2
    rect metal1 [expr {$xbl - $strip}] [expr {$yq - $strip}] [expr {$xd + $strip}] [expr {$yq + $strip}]
    rect metal1 [expr {$xd - $strip}] [expr {min($yd1, $yq)}] [expr {$xd + $strip}] [expr {max($yd1, $yq)}]
    rect metal1 [expr {$xg - $strip}] $ypu2 [expr {$xg + $strip}] $yq

    # QB reaches metal1 on PD2's drain for its port.
    set yd2 [dict get $pd2 y]
    mcon $xd $yd2

    # SUPPLIES AND BITLINES ON METAL2
    set xvss [expr {$xrn + [dict get $port xvss]}]
    set lines [dict create BL $xbl VBOOST $xvb VRETENT $xvr BLB $xblb VSS $xvss RBL $xrbl VNON_RETENT $width]

    # BL and BLB on their shared contacts, VRETENT on the PU source
    mcon $xbl $height
    via1 $xbl $height
    set blb [dict get $rblb li]
    rect li [lindex $blb 0] [lindex $blb 1] [expr {$xblb + $half}] [lindex $blb 3]
    mcon $xblb 0
    via1 $xblb 0
    mcon $xvr $yvret
    via1 $xvr $yvret

    # VBOOST tap on the upper edge
    rect [birlk::kind $pkind tap] [expr {$xvb - $tapx / 2.0}] [expr {$height - $tapy / 2.0}] \
        [expr {$xvb + $tapx / 2.0}] [expr {$height + $tapy / 2.0}]
    set tapcut [square $xvb $height $cut]
    rect [birlk::kind $pkind tapcontact] {*}$tapcut
    rect li [expr {[lindex $tapcut 0] - [rule li.5]}] [lindex $tapcut 1] [expr {[lindex $tapcut 2] + [rule li.5]}] [lindex $tapcut 3]
    mcon $xvb $height
    via1 $xvb $height

    # VSS of the pull-downs at their right ends and of the port on the upper edge
    foreach device [list $pd2 $pd1] {
        set y [dict get $device y]
        set source [dict get $device source]
        rect li [expr {min([lindex $source 0], $xvss - $half)}] [lindex $source 1] \
            [expr {max([lindex $source 2], $xvss + $half)}] [lindex $source 3]
        mcon $xvss $y
        via1 $xvss $y
    }
    via1 $xvss $height

    # The port's Y and VNON_RETENT
    via1 $xrbl 0
    via1 $width $height

    set linew [lindex [viapad] 0]
    dict for {name x} $lines {
        rect metal2 [expr {$x - $linew / 2.0}] 0 [expr {$x + $linew / 2.0}] $height
    }

    # WORDLINES ON METAL3
    mcon 0 $ywwlb
    via1 0 $ywwlb
    via2 0 $ywwlb

    set xen [expr {$xrn + [dict get $port xen]}]
    set yrwl [dict get $rows RWL]
    rect metal1 [expr {$xen - $strip}] [dict get $port yen] [expr {$xen + $strip}] $yrwl
    via1 $xen $yrwl
    via2 $xen $yrwl

    # RWLB leaves ENB's contact on the right edge and drops one pitch right of RBL.
    set xenb $width
    set yrwlb [dict get $rows RWLB]
    set padhigh [expr {[lindex [viapad] 1] / 2.0}]
    rect metal1 [expr {$xenb - $strip}] [dict get $port yenb] [expr {$xenb + $strip}] $yrwlb
    rect metal1 [expr {$xstack - $padhigh}] [expr {$yrwlb - $padhigh}] [expr {$xenb + $strip}] [expr {$yrwlb + $padhigh}]
    via1 $xstack $yrwlb
    via2 $xstack $yrwlb

    dict for {name y} $rows {
        rect metal3 0 [expr {$y - [track] / 2.0}] $width [expr {$y + [track] / 2.0}]
    }

    # VBOOST WELL
    # The well reaches the left edge so that it merges with the mirrored neighbour's.
    set below [expr {-$band - [rule diff/tap.17]}]
    set above [expr {$height + max($band + [rule diff/tap.17], $tapy / 2.0 + [rule diff/tap.19])}]
    rect nwell 0 $below $wellright $above

    # PORTS
    # Labels sit away from the vias: lines at 30% of the height, rows at 45% of the width.
    set index 0
    foreach name $birlk::bit10t::ports {
        incr index
        if {[dict exists $rows $name]} {
            pin $name metal3 [expr {0.45 * $width}] [dict get $rows $name] $index
        } elseif {[dict exists $lines $name]} {
            pin $name metal2 [dict get $lines $name] [expr {0.3 * $height}] $index
        } elseif {$name eq "Q"} {
            pin $name metal1 [mid $xbl $xd] $yq $index
        } else {
            pin $name metal1 $xd [expr {$yd2 + ([rule ct.1] + [rule m1.5]) / 2.0 + 0.01}] $index
        }
    }

    # TILING PITCH
    # Magic's property command takes FIXED_BBOX in lambda, not in internal units.
    lassign [tech lambda] inner outer
    set lambda [expr {$birlk::scale * $inner / $outer}]
    property FIXED_BBOX [format "0 0 %d %d" [expr {round($width * $lambda)}] [expr {round($height * $lambda)}]]
    # Points of the storage nodes' metal1 that hold a minimum square, for a parent's labels
    set nodes [dict create Q [list [mid $xbl $xd] $yq] QB [list $xd $yd2]]
    return [dict create width $width height $height area [expr {$width * $height}] nodes $nodes]
}

proc birlk::cells::bit10t {args} {
    set command "birlk::cell bit10t"
    set options [birlk::options $command $args {sizes {}}]
    set changes [dict get $options sizes]
    if {[llength $changes] % 2} {
        error "$command: -sizes must be a dict of devices, got \"$changes\""
    }
    set own {}
    set theirs {}
    dict for {name change} $changes {
        if {[dict exists $birlk::rbuf4t::sizes $name]} {
            dict set theirs $name $change
        } else {
            dict set own $name $change
        }
    }
    set sizes [birlk::merge_sizes $command $birlk::bit10t::sizes $own]
    set rsizes [birlk::merge_sizes $command $birlk::rbuf4t::sizes $theirs]
    birlk::bit10t::check $sizes
    birlk::rbuf4t::check $rsizes
    set height [birlk::bit10t::height $sizes $rsizes]

    birlk::cells::rbuf4t -sizes $theirs -height $height
    birlk::start bit10t
    return [birlk::bit10t::draw $sizes $rsizes]
}
