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
    foreach name {bldrv wlkeeper lvlconv} {
        birlk::drop $name
    }
    catch {birlk::cell lvlconv -sizes {MN1 {w 0.41}}}
    cellname list exists lvlconv
} -result 0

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
