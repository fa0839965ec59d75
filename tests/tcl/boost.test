package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

# REFUSED CALLS OF THE BOOST DOMAIN CELLS

foreach {label call message} {
    lvlconv-device   {birlk::cell lvlconv -sizes {MX {w 1}}}          {*unknown device MX*}
    lvlconv-narrow   {birlk::cell lvlconv -sizes {MN1 {w 0.41}}}      {*W of MN1 = 0.41 um is below the kit's minimum of 0.42 um*}
    lvlconv-oxide    {birlk::cell lvlconv -sizes {MC1 {dev nfet_01v8}}} {*MC1 must be a thick-oxide NMOS kind*}
    lvlconv-header   {birlk::cell lvlconv -sizes {MH {dev nfet_01v8_lvt}}} {*MH must be a thick-oxide NMOS kind*}
    lvlconv-latch    {birlk::cell lvlconv -sizes {MP1 {dev pfet_g5v0d10v5}}} {*MP1 must be a thin-oxide PMOS kind*}
    lvlconv-series   {birlk::cell lvlconv -sizes {MQ1 {dev pfet_g5v0d10v5}}} {*MQ1 must be a thin-oxide PMOS kind*}
    lvlconv-pulldown {birlk::cell lvlconv -sizes {MK {dev nfet_01v8}}}   {*MK must be a thick-oxide NMOS kind*}
    lvlconv-decap    {birlk::cell lvlconv -sizes {MD {dev nfet_g5v0d10v5}}} {*MD must be a thin-oxide NMOS kind*}
    lvlconv-contacts {birlk::cell lvlconv -sizes {MS {w 1.0}}}        {*W of MS must be at least 1.2 um to hold its source and drain contacts apart*}
    lvlconv-option   {birlk::cell lvlconv -pitch 3}                   {*unknown option -pitch*}
    lvlconv-shared   {birlk::cell lvlconv -sizes {MQ1 {w 4.5}}}       {*W of MQ1 must be at most * um, one finger on its node X1*}
    lvlconv-tap      {birlk::cell lvlconv -sizes {MP1 {w 3.4}}}       {*the tap beside MP1 does not fit the slice; make MP1 narrower*}
    lvlconv-grid     {birlk::cell lvlconv -sizes {MN1 {w 12.005}}}    {*W of MN1 does not split into fingers of at most 3.04 um on the 5 nm grid*}
    wlkeeper-kind    {birlk::cell wlkeeper -sizes {MPK {dev nokit}}}  {*unknown device nokit*}
    wlkeeper-output  {birlk::cell wlkeeper -sizes {MPO {dev pfet_g5v0d10v5}}} {*MPO must be a thin-oxide PMOS kind*}
    wlkeeper-header  {birlk::cell wlkeeper -sizes {MHK {dev nfet_01v8}}} {*MHK must be a thick-oxide NMOS kind*}
    wlkeeper-stack   {birlk::cell wlkeeper -sizes {MNS {dev nfet_01v8_lvt}}} {*MNS must be a thick-oxide NMOS kind*}
    wlkeeper-narrow  {birlk::cell wlkeeper -sizes {MNO {w 1.0}}}      {*W of MNO must be at least 1.2 um to hold its source and drain contacts apart*}
    wlkeeper-option  {birlk::cell wlkeeper -pitch 3}                  {*unknown option -pitch*}
    wlkeeper-tall    {birlk::cell wlkeeper -sizes {MNS {w 8.0}}}      {*MNS reaches 10.370 um with its margins, more than the keeper's pitch of 6.42 um*}
    bldrv-device     {birlk::cell bldrv -sizes {PU0 {l 0.5}}}         {*unknown device PU0*}
    bldrv-header     {birlk::cell bldrv -sizes {MHB {w 16.01}}}       {*W of MHB does not split into 9 fingers on the 5 nm grid*}
    bldrv-footer     {birlk::cell bldrv -sizes {MF {w 1.0}}}          {*W of MF must be at least 1.2 um to hold two contacts side by side*}
    bldrv-capacitor  {birlk::cell bldrv -sizes {MDB {dev nfet_g5v0d10v5}}} {*MDB must be a thin-oxide NMOS kind*}
    bldrv-fold       {birlk::cell bldrv -sizes {MDB {w 3.005}}}       {*W of MDB does not split into 2 fingers on the 5 nm grid*}
    bldrv-option     {birlk::cell bldrv -pitch 3}                     {*unknown option -pitch*}
    bldrv-wide       {birlk::cell bldrv -sizes {PD1 {w 4.0}}}         {*the pulldown row is 11.140 um wide, more than the 9.410 um between the keep-out strips*}
} {
    test boost-$label "a refused call is stopped with a clear error: $call" -body $call \
        -returnCodes error -match glob -result $message
}

# FOLDED DEVICES
# A short device is split into fingers of at least 2 um that lie on the 5 nm grid, and a long
# one stays whole unless the cell folds long devices too.

foreach {label size fold fingers} {
    wide      {w 12.0 l 0.15} {}  6
    uneven    {w 8.01 l 0.15} {}  3
    narrow    {w 3.9 l 0.15}  {}  1
    long      {w 4.0 l 2.0}   {}  1
    keeper    {w 4.0 l 2.0}   4.0 2
} {
    test boost-fingers-$label "a device of $size folded up to L $fold has $fingers fingers" \
        -body [list birlk::lvlconv::fingers $size $fold] -result $fingers
}

test boost-refused-nothing {a refused converter creates no cell} -body {
    set found {}
    foreach sizes {{MN1 {w 0.41}} {MQ1 {w 4.5}}} {
        foreach name {bldrv wlkeeper lvlconv} {
            birlk::drop $name
        }
        catch {birlk::cell lvlconv -sizes $sizes}
        lappend found [cellname list exists lvlconv]
    }
    set found
} -result {0 0}

# PINS
# The ports spread to the parents' spacing, fixed ones staying put, and each moves at a level
# where its band clears its neighbours.

foreach {label xs fixed places} {
    free      {0 0.5 1.0}             {}      {-0.1 0.5 1.1}
    anchored  {0.45 0.91 1.37}        {0 1 0} {0.31 0.91 1.51}
    spaced    {0 0.6}                 {1 1}   {0 0.6}
    crowded   {0 0.595}               {1 1}   {}
} {
    test boost-spread-$label "the points $xs with $fixed fixed spread to $places" -body {
        birlk::lvlconv::spread $xs 0.6 $fixed
    } -result $places
}

foreach {label xs places levels} {
    apart     {1.0 1.46} {1.0 1.6}   {0 1}
    waiting   {4.13 4.59} {4.27 4.87} {2 1}
    opposite  {3.21 3.67} {3.07 3.81} {1 1}
} {
    test boost-jogs-$label "lines from $xs to $places move at levels $levels" -body {
        birlk::lvlconv::jogs $xs $places 0.26
    } -result $levels
}

# THE SLICE
# The converter stands in a slice at most 6 um wide, which a parent sets beside a copy of itself
# at 6.42 um, as drawn or mirrored. Its ports end on metal2 at its upper edge, 0.6 um apart.

proc ::birlktest::lvlconv_netlist {sizes} {
    set lines [list ".subckt lvlconv A SLEEP_B Y YB VNON_RETENT VBOOST VSS"]
    foreach {name pins} {
        MP0 {AB A VNON_RETENT VNON_RETENT}  MN0 {AB A VSS VSS}  MN1 {N1 A VSS VSS}  MN2 {N2 AB VSS VSS}
        MD {VSS VH VSS VSS}  MP1 {X1 Y VH VH}  MQ1 {YB A X1 VH}  MP2 {X2 YB VH VH}  MQ2 {Y AB X2 VH}
        MH {VBOOST SLEEP_B VH VSS}  MC1 {YB SLEEP_B N1 VSS}  MC2 {Y SLEEP_B N2 VSS}  MK {N2 YB VSS VSS}
        MS {YB VNON_RETENT VBOOST VBOOST}
    } {
        set size [dict get $sizes $name]
        lappend lines "X$name $pins [birlk::kind [dict get $size dev] model] L=[dict get $size l] W=[dict get $size w]"
    }
    lappend lines ".ends"
    return [join $lines \n]\n
}

# The kit's KLayout rules on a GDS file, as the sign-off runs them. Returns the number of
# markers; a run that writes no report fails.
proc ::birlktest::klayout_markers {gds top} {
    variable scratch
    set deck [file join $::env(PDK_ROOT) sky130A libs.tech klayout drc sky130A_mr.drc]
    set report [file join $scratch [file rootname [file tail $gds]].lyrdb]
    file delete $report
    catch {exec klayout -b -r $deck -rd input=$gds -rd report=$report -rd top_cell=$top -rd topcell=$top \
        -rd thr=1 -rd threads=1 -rd feol=1 -rd beol=1 -rd offgrid=1 < /dev/null} output
    if {![file exists $report]} {
        error "KLayout wrote no report: [string range $output end-300 end]"
    }
    regexp -all {<item>} [read_text $report]
}

# Copies at the tiling pitch: two as drawn, two mirrored, one as drawn, so that every pair of
# sides meets once
proc ::birlktest::slice_tile_script {gds tile} {
    return [string map [list @GDS@ $gds @TILE@ $tile] {
        set drawn [birlk::cell lvlconv]
        load lvlconv
        gds write @GDS@
        set pitch [birlk::grid $birlk::lvlconv::tile]
        set width [birlk::grid [dict get $drawn width]]
        load slice_tile -silent
        foreach {turn x} [list 0 0 0 $pitch h [expr {2 * $pitch + $width}] h [expr {3 * $pitch + $width}] 0 [expr {4 * $pitch}]] {
            box values 0i 0i 0i 0i
            getcell lvlconv $turn child 0i 0i parent ${x}i 0i
        }
        gds write @TILE@
    }]
}

test boost-lvlconv-slice {the converter fits its slice, with every port on its upper edge} -body {
    foreach name {bldrv wlkeeper lvlconv} {
        birlk::drop $name
    }
    set drawn [birlk::cell lvlconv]
    load lvlconv
    select top cell
    lassign [lmap value [box values] { expr {$value / double($birlk::scale)} }] x1 y1 x2 y2
    set width [dict get $drawn width]
    set height [dict get $drawn height]
    set pins [dict get $drawn pins]
    set xs [lsort -real [lmap {net pin} $pins { lindex $pin 0 }]]
    set spaced 1
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < $birlk::lvlconv::column - 1e-6} {
            set spaced 0
        }
    }
    lassign [dict get $drawn boost] bx1 by1 bx2 by2
    list [expr {$width <= 6.0}] [expr {$x1 >= -1e-6 && $y1 >= -1e-6 && $x2 <= $width + 1e-6 && $y2 <= $height + 1e-6}] \
        [lsort [dict keys $pins]] [lsort -unique [lmap {net pin} $pins { expr {[lindex $pin 1] == $height} }]] $spaced \
        [expr {$bx1 >= 0 && $bx2 <= $width && $by2 <= $height && $bx1 < $bx2 && $by1 < $by2}]
} -result {1 1 {A SLEEP_B VBOOST VNON_RETENT VSS Y YB} 1 1 1}

foreach {label changes} {
    default {}
    resized {MN1 {w 16.0} MP1 {w 2.0} MQ2 {w 1.5} MK {w 1.6} MC2 {l 1.0} MS {w 2.0}}
} {
    test boost-lvlconv-$label "the converter with sizes {$changes} matches its schematic and meets Magic's and KLayout's rules alone and tiled" -body {
        set gds [file join $birlktest::scratch lvlconv_$label.gds]
        set tile [file join $birlktest::scratch lvlconv_${label}_tile.gds]
        birlktest::child [string map [list @SIZES@ [list $changes] @LABEL@ lvlconv_$label @HERE@ $birlktest::here] {
            source [file join @HERE@ support.tcl]
            birlk::cell lvlconv -sizes @SIZES@
            load lvlconv
            birlktest::extract @LABEL@
        }]
        birlktest::child "package require birlk\n[string map [list {birlk::cell lvlconv} [list birlk::cell lvlconv -sizes $changes]] [birlktest::slice_tile_script $gds $tile]]"
        set layout [file join $birlktest::scratch lvlconv_$label.spice]
        set schematic [file join $birlktest::scratch lvlconv_${label}_wanted.spice]
        birlktest::write_text $schematic [birlktest::lvlconv_netlist [birlk::merge_sizes test $birlk::lvlconv::sizes $changes]]
        set verdict [birlktest::lvs $layout $schematic lvlconv]
        set alone [birlktest::child [birlktest::drc_script $gds lvlconv]]
        set tiled [birlktest::child [birlktest::drc_script $tile slice_tile]]
        list $verdict [birlktest::violations $alone] [birlktest::violations $tiled] [birlktest::klayout_markers $tile slice_tile]
    } -result {{Circuits match uniquely.} 0 0 0}
}

# WORDLINE KEEPER ON TWO ROWS' PITCH
# The keeper is as tall as the converter turned by 90 degrees and the space that stacked
# converters keep, and never less than the keeper pitch. Once the converter is at most 6.0 um
# wide, that is exactly the pitch.

test boost-keeper-pitch {the keeper's height is the keeper pitch or the converter's width and space} -body {
    set converter [birlk::cell lvlconv]
    set keeper [birlk::cell wlkeeper]
    set wanted [expr {max($birlk::wlkeeper::pitch, [dict get $converter width] + $birlk::wlkeeper::space)}]
    list [expr {abs([dict get $keeper height] - $wanted) < 0.006}] \
        [expr {[dict get $converter width] > 6.0 || [dict get $keeper height] <= 6.42}]
} -result {1 1}

test boost-keeper-ports {WSEL and WWLB have pads near the left edge and the shared nets rails} -body {
    set keeper [birlk::cell wlkeeper]
    set near {}
    dict for {net point} [dict get $keeper pads] {
        lappend near $net [expr {[lindex $point 0] < 2.0}]
    }
    list $near [lsort [dict keys [dict get $keeper rails]]] [dict exists $keeper pins]
} -result {{WSEL 1 WWLB 1} {SLEEP_B VBOOST VNON_RETENT VSS} 0}

# Three keepers stacked at their own height pass Magic's full rules, and so do three output
# stages at the keeper pitch, checked left of the converters, which overlap while the
# converter is wider than the pitch allows.
test boost-keeper-tile {stacked keepers pass Magic's full rules} -body {
    set converter [birlk::cell lvlconv]
    set keeper [birlk::cell wlkeeper]
    set gds [file join $birlktest::scratch wlkeeper_tile.gds]
    gds write $gds
    set height [dict get $keeper height]
    set xstage [expr {[dict get $keeper width] - [dict get $converter height] - 0.3}]
    set cases [list stack $height 1000 stage $birlk::wlkeeper::pitch $xstage]
    set output [birlktest::child [string map [list @GDS@ $gds @CASES@ $cases @COUNT@ $birlktest::drc_count] {
        package require birlk
        drc off
        gds read @GDS@
        foreach {label pitch xmax} {@CASES@} {
            load tile_$label -silent
            for {set index 0} {$index < 3} {incr index} {
                box values 0i 0i 0i 0i
                getcell wlkeeper child 0i 0i parent 0i [birlk::grid [expr {$index * $pitch}]]i
            }
            flatten flat_$label
            load flat_$label
            select top cell
            expand
            drc euclidean on
            drc style drc(full)
            box values -10um -10um ${xmax}um [expr {3 * $pitch + 10}]um
            @COUNT@
        }
    }]]
    regexp -all -inline -line {^VIOLATIONS \d+$} $output
} -result {{VIOLATIONS 0} {VIOLATIONS 0}}

test boost-keeper-tile-catches {the same check finds faults in output stages stacked 4.0 um apart} -body {
    set converter [birlk::cell lvlconv]
    set keeper [birlk::cell wlkeeper]
    set gds [file join $birlktest::scratch wlkeeper_close.gds]
    gds write $gds
    set xstage [expr {[dict get $keeper width] - [dict get $converter height] - 0.3}]
    set output [birlktest::child [string map [list @GDS@ $gds @XMAX@ $xstage @COUNT@ $birlktest::drc_count] {
        package require birlk
        drc off
        gds read @GDS@
        load tile_close -silent
        for {set index 0} {$index < 3} {incr index} {
            box values 0i 0i 0i 0i
            getcell wlkeeper child 0i 0i parent 0i [birlk::grid [expr {$index * 4.0}]]i
        }
        flatten flat_close
        load flat_close
        select top cell
        expand
        drc euclidean on
        drc style drc(full)
        box values -10um -10um @XMAX@um 200um
        @COUNT@
    }]]
    expr {[birlktest::violations $output] > 0}
} -result 1

# THE BITLINE DRIVER ON THE COLUMN PITCH
# Three drivers stand as in the macro: column 0, column 1 mirrored in x and column 2, each
# 10.81 um from the last. Only the rails, the VBOOST well and the bitline pins may come within
# 0.7 um of a column's side.

test boost-bldrv-pitch {the bitline driver fills one column and keeps its sides free} -body {
    set drawn [birlk::cell bldrv]
    set found {}
    foreach {x1 x2} {0 0.7 10.11 10.81} {
        box values [birlk::grid $x1]i 0i [birlk::grid $x2]i [birlk::grid [dict get $drawn height]]i
        select area
        lappend found [lsort [lindex [what -list] 0]]
        select clear
    }
    select top cell
    lassign [box values] x1 - x2
    select clear
    list [dict get $drawn width] [expr {$x1 / $birlk::scale}] [expr {double($x2) / $birlk::scale}] \
        [lmap layers $found { lsearch -all -inline -not -regexp $layers {^(metal[23]|via2|nwell)$} }]
} -result {10.81 0 10.81 {{} {}}}

test boost-bldrv-tiled {three bitline drivers side by side meet Magic's full rules} -body {
    birlk::cell bldrv
    set gds [file join $birlktest::scratch bldrv.gds]
    gds write $gds
    set output [birlktest::child [string map [list @GDS@ $gds @COUNT@ $birlktest::drc_count] {
        drc off
        gds read @GDS@
        load bldrv_tiles -silent
        foreach {turn x} {{} 0 h 21.62 {} 21.62} {
            box values 0i 0i 0i 0i
            getcell bldrv {*}$turn child 0i 0i parent [birlk::grid $x]i 0i
        }
        flatten bldrv_flat
        load bldrv_flat
        select top cell
        expand
        drc euclidean on
        drc style drc(full)
        box grow center 10um
        @COUNT@
    }]]
    regexp -all -inline -line {^VIOLATIONS \d+$} $output
} -result {{VIOLATIONS 0}}

cleanupTests
