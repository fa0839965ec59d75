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
    foreach name {bldrv wlkeeper lvlconv} {
        birlk::drop $name
    }
    catch {birlk::cell lvlconv -sizes {MN1 {w 0.41}}}
    cellname list exists lvlconv
} -result 0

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

cleanupTests
