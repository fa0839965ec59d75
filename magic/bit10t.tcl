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
        set dev [dict get $sizes $name dev]
        if {[catch {birlk::kind $dev} problem]} {
            error "$command: $problem"
        }
        if {[string index $dev 0] ne $polarity || ![birlk::kind $dev thick]} {
            error "$command: $name must be a thick-oxide [expr {$polarity eq "p" ? "PMOS" : "NMOS"}] kind, got $dev"
        }
        birlk::check_size $command "W of $name" [dict get $sizes $name w] [birlk::wmin $dev]
        birlk::check_size $command "L of $name" [dict get $sizes $name l] [birlk::lmin $dev]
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

# The cell tiles mirrored in x and in y. Its lower edge carries the BLB, VSS and RBL contacts,
# its upper edge the BL contact and the three well taps, its left edge the WWLB contact and
# its right edge ENB's contact and the VNON_RETENT tap, each shared with a neighbour.
# Supplies and bitlines run along columns on metal2, wordlines along rows on metal3.
proc birlk::bit10t::plan {sizes rsizes} {
    set command "birlk::cell bit10t"
    dict for {name size} $sizes {
        set w($name) [dict get $size w]
        set l($name) [dict get $size l]
    }
    set port [birlk::rbuf4t::plan $rsizes]
    set cut [rule licon.1]
    set half [expr {$cut / 2.0}]
    set padx [expr {$half + [rule licon.8]}]
    set pady [expr {$half + [rule licon.8a]}]
    set shared [expr {2 * [rule licon.11] + $cut}]
    set band [expr {$shared / 2.0}]
    set end [expr {[rule licon.11] + $cut + [rule licon.5a]}]
    set step [expr {$w(AX) < $w(PU) ? max($shared, [rule poly.4] + [rule poly.7]) : $shared}]
    lassign [tapsize] tapx tapy

    # HEIGHT
    # The PMOS chain sets it unless the pull-downs or the read port need more, and the extra
    # goes to the VRETENT region. The VSS tap above PD1 keeps clear of PD1's HVI and of the
    # mirrored row's, which Magic would otherwise bridge over the tap.
    set natural [expr {$shared + 2 * $l(AX) + 2 * $step + 2 * $l(PU) + $shared}]
    set pdtop [expr {$band + $l(PD) + $end}]
    set hvi [rule hvntm.3]
    set bypd [expr {$pdtop + max($hvi + [rule hvdifftap.23] + $tapy / 2.0, $hvi + [rule hvi.2a] / 2.0)}]
    set height [expr {max($natural, $bypd, [dict get $port lowest])}]
    set height [expr {ceil($height * 100 - 1e-6) / 100.0}]
    set vret [expr {$shared + $height - $natural}]

    # ROWS
    set ax2 [list $band [expr {$band + $l(AX)}]]
    set yqb [mid [lindex $ax2 1] [expr {[lindex $ax2 1] + $step}]]
    set pu2 [list [expr {[lindex $ax2 1] + $step}] [expr {[lindex $ax2 1] + $step + $l(PU)}]]
    set yvret [mid [lindex $pu2 1] [expr {[lindex $pu2 1] + $vret}]]
    set pu1 [list [expr {[lindex $pu2 1] + $vret}] [expr {[lindex $pu2 1] + $vret + $l(PU)}]]
    set yq [mid [lindex $pu1 1] [expr {[lindex $pu1 1] + $step}]]
    set pd [list $band [expr {$band + $l(PD)}]]
    set ydrain [expr {[lindex $pd 1] + [rule licon.11] + $half}]
    set ya [dict get $port ya]
    set yqpoly [expr {max($yqb + $half + [rule li.3] + $pady, [mid {*}$pd])}]
    if {[lindex $pu2 0] < [lindex $pd 0] || [lindex $pu2 1] > [lindex $pd 1]} {
        error "$command: PU2's gate must lie within PD2's, which it joins; make PD longer"
    }
    if {$ya - $pady < [lindex $pd 0] || $ya + $pady > [lindex $pd 1]} {
        error "$command: the read port's A contact must lie beside PD1's gate; make PD longer"
    }
    if {$yqpoly + $pady > [lindex $pd 1]} {
        error "$command: no room for Q's contact on PD2's gate; make PD longer"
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

    # The gap beside the chain holds PU1's contact; PD2's pad keeps poly.2 from its end cap.
    set xg [expr {$xc + $w(PU) + [rule licon.9+psdm.5a] + $half}]
    set xpd2 [expr {max($wellright + [rule hvdifftap.18], $xg + $padx + [rule poly.2] + [rule poly.8])}]
    set xq [expr {$xpd2 + $w(PD) + [rule licon.14] + $half}]
    set xpd1 [expr {$xq + $padx + [rule poly.2] + [rule poly.8]}]
    set xrn [expr {$xpd1 + $w(PD) + max(2 * [rule licon.14] + $cut, [lv_to_mv])}]
    if {$xblb + $half + [rule li.3] > $xpd2 + [rule licon.5c] - [rule li.5] + 1e-9} {
        error "$command: no room for BLB beside the pull-downs; make PU wider"
    }

    # The read port's columns: its EN contact, Y under RBL, the RWLB contact, VNON_RETENT
    set width [expr {$xrn + [dict get $port edge]}]
    set xrbl [expr {$xrn + [dict get $port xy]}]
    set xstack [expr {$xrbl + $pitch}]
    if {$xstack > $width - $pitch + 1e-9} {
        error "$command: no room for RWLB's contact beside RBL; make RP wider"
    }
    return [dict create height $height width $width shared $shared step $step vret $vret \
        yqb $yqb yq $yq yvret $yvret ydrain $ydrain ya $ya yqpoly $yqpoly pu1 $pu1 pu2 $pu2 rows $rows \
        xc $xc xbl $xbl xvb $xvb xvr $xvr xblb $xblb wellright $wellright xg $xg xpd2 $xpd2 xq $xq \
        xpd1 $xpd1 xrn $xrn xrbl $xrbl xstack $xstack pitch $pitch port $port]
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
    set pady [expr {$half + [rule licon.8a]}]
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
    # Both have VSS on the lower edge; PD2 is nearer the chain and takes PU2's gate.
    set items [list [dict create contact 1 length $shared] [dict create w $w(PD) l $l(PD)] [dict create contact 1]]
    set chain2 [birlk::chain $nkind $xpd2 -$band $items]
    birlk::chain $nkind $xpd1 -$band $items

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
    # PU2's gate runs on to PD2's. PU1 gets its contact beside the chain, where QB climbs
    # on li from the chain's QB contact to PD2's drain and runs on to PD1 and the port's A,
    # whose pad PD1's gate joins.
    set right [expr {$xc + $w(PU)}]
    rect poly $right [lindex $pu2 0] $xpd2 [lindex $pu2 1]
    rect poly $right [lindex $pu1 0] $xg [lindex $pu1 1]
    set ypu1 [mid {*}$pu1]
    polycontact $xg $ypu1 y
    set xa [expr {$xrn + [dict get $port xa]}]
    rect li $xc [expr {$yqb - $half}] $xa [expr {$yqb + $half}]
    rect li [expr {$xg - $half}] [expr {$yqb - $half}] [expr {$xg + $half}] [expr {max($ydrain, $ypu1) + $half}]
    rect li $xg [expr {$ydrain - $half}] [mid $xpd2 [expr {$xpd2 + $w(PD)}]] [expr {$ydrain + $half}]
    rect li [expr {$xa - $half}] [expr {min($yqb, $ya) - $half}] [expr {$xa + $half}] [expr {max($yqb, $ya) + $half}]
    rect poly [expr {$xpd1 + $w(PD)}] [expr {$ya - $pady}] $xa [expr {$ya + $pady}]

    # Q runs on metal1 from the chain's Q contact to PD1's drain, with a drop to PD2's gate.
    rect poly [expr {$xpd2 + $w(PD)}] [expr {$yqpoly - $pady}] $xq [expr {$yqpoly + $pady}]
    polycontact $xq $yqpoly y
    set xd1 [mid $xpd1 [expr {$xpd1 + $w(PD)}]]
    mcon $xbl $yq
    mcon $xd1 $ydrain
    mcon $xq $yqpoly
    rect metal1 [expr {$xbl - $strip}] [expr {$yq - $strip}] [expr {$xd1 + $strip}] [expr {$yq + $strip}]
    rect metal1 [expr {$xd1 - $strip}] $ydrain [expr {$xd1 + $strip}] $yq
    rect metal1 [expr {$xq - $strip}] $yqpoly [expr {$xq + $strip}] $yq

    # QB reaches metal1 beside PU2's gate for its port.
    set yqbpin [mid {*}$pu2]
    mcon $xg $yqbpin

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

    # VSS of the pull-downs on the lower edge and of the port on the upper edge
    set vss [dict get [lindex [dict get $chain2 regions] 0] li]
    rect li [lindex $vss 0] [lindex $vss 1] [expr {$xvss + $half}] [lindex $vss 3]
    mcon $xvss 0
    via1 $xvss 0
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
            pin $name metal1 [mid $xbl $xd1] $yq $index
        } else {
            pin $name metal1 $xg [expr {$yqbpin + ([rule ct.1] + [rule m1.5]) / 2.0 + 0.01}] $index
        }
    }

    # TILING PITCH
    # Magic's property command takes FIXED_BBOX in lambda, not in internal units.
    lassign [tech lambda] inner outer
    set lambda [expr {$birlk::scale * $inner / $outer}]
    property FIXED_BBOX [format "0 0 %d %d" [expr {round($width * $lambda)}] [expr {round($height * $lambda)}]]
    return [dict create width $width height $height area [expr {$width * $height}]]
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
