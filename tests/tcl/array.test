package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

# REFUSED CALLS

test array-rows-multiple {rows that are no multiple of -local are refused} -body {
    birlk::array -rows 3 -cols 2 -local 2
} -returnCodes error -match glob -result {*-rows 3 is not a multiple of -local 2*}

test array-cols-multiple {columns that are no multiple of -local are refused} -body {
    birlk::array -rows 4 -cols 3 -local 2
} -returnCodes error -match glob -result {*-cols 3 is not a multiple of -local 2*}

test array-cols-zero {no columns are refused} -body {
    birlk::array -rows 2 -cols 0 -local 2
} -returnCodes error -match glob -result {*-cols must be a whole number of at least 1, got "0"*}

test array-local-zero {a group of no rows is refused} -body {
    birlk::array -rows 2 -cols 2 -local 0
} -returnCodes error -match glob -result {*-local must be a whole number of at least 1, got "0"*}

test array-rows-garbled {a size that is no whole number is refused} -body {
    birlk::array -rows 2.5 -cols 2 -local 1
} -returnCodes error -match glob -result {*-rows must be a whole number of at least 1, got "2.5"*}

test array-local-large {a group larger than one group select can OR is refused} -body {
    birlk::array -rows 16 -cols 16 -local 16
} -returnCodes error -match glob -result {*-local 16 is more than the 8 rows*}

test array-missing {each size is required} -body {
    birlk::array -rows 2 -cols 2
} -returnCodes error -match glob -result {*-local is required*}

test array-option {an unknown option is refused} -body {
    birlk::array -rows 2 -cols 2 -local 2 -pitch 8
} -returnCodes error -match glob -result {*unknown option -pitch*}

test array-refused-nothing {a refused array creates no cell} -body {
    catch {birlk::array -rows 3 -cols 2 -local 2 -name refused_array}
    cellname list exists refused_array
} -result 0

# A SMALL ARRAY
# Ten devices a cell, four a cascade, two inverters a row driver and four gates an output
# stage: a NAND2, a NOR with one input and two inverters make the group select of two rows.

test array-2x2-devices {a 2 x 2 array of one group extracts to its devices} -body {
    birlk::array -rows 2 -cols 2 -local 2 -name array2x2 -macro {}
    set devices [birlktest::extract array2x2]
    set kinds {}
    foreach device $devices {
        dict incr kinds [lindex $device 0]
    }
    list [llength $devices] [lsort -stride 2 $kinds]
} -result {74 {sky130_fd_pr__nfet_01v8 2 sky130_fd_pr__nfet_01v8_lvt 23 sky130_fd_pr__nfet_g5v0d10v5 8 sky130_fd_pr__pfet_01v8 2 sky130_fd_pr__pfet_01v8_lvt 23 sky130_fd_pr__pfet_g5v0d10v5 16}}

test array-2x2-ports {the small array's ports come in the order of the schematic} -body {
    birlk::array -rows 2 -cols 2 -local 2 -name array2x2 -macro {}
    birlktest::extract array2x2
    birlktest::ports [birlktest::read_text [file join $birlktest::scratch array2x2.spice]]
} -result {RSEL0 RSEL1 Q0 Q1 WWLB0 WWLB1 BL0 BL1 BLB0 BLB1 VRETENT VNON_RETENT VBOOST VSS}

test array-4x4-drc {a 4 x 4 array of two groups meets Magic's full rules} -body {
    birlk::array -rows 4 -cols 4 -local 2 -name array4x4 -macro {}
    set gds [file join $birlktest::scratch array4x4.gds]
    gds write $gds
    birlktest::violations [birlktest::child [birlktest::drc_script $gds array4x4]]
} -result 0

test array-2x2-nodes {every storage node is named in the array's own top cell} -body {
    birlk::array -rows 2 -cols 2 -local 2 -name array2x2 -macro {}
    birlktest::extract array2x2
    set text [birlktest::read_text [file join $birlktest::scratch array2x2.spice]]
    set found {}
    foreach net {S0_0 SB0_0 S0_1 SB0_1 S1_0 SB1_0 S1_1 SB1_1} {
        lappend found [regexp -nocase "\\m$net\\M" $text]
    }
    set found
} -result {1 1 1 1 1 1 1 1}

# READ PERIPHERY
# The macro's area grows by about 110 um2 for every um of periphery left of the columns.

proc ::birlktest::bbox {name} {
    load $name
    select top cell
    set found [lmap value [box values] { expr {$value / double($birlk::scale)} }]
    select clear
    return $found
}

test array-periphery-width {the read periphery of array16x16 is at most 45 um wide} -body {
    birlk::array -rows 16 -cols 16 -local 8 -name array16x16 -macro {}
    set width [expr {-[lindex [birlktest::bbox array16x16] 0]}]
    expr {$width > 0 && $width <= 45.0}
} -result 1

test array-16x16-box {array16x16 keeps its right edge and height, with the columns from x = 0} -body {
    birlk::array -rows 16 -cols 16 -local 8 -name array16x16 -macro {}
    lmap value [birlktest::bbox array16x16] { format %.2f $value }
} -result {-43.60 0.00 173.15 67.55}

# MACRO

test array-macro-name {a macro name of two words is refused before anything is drawn} -body {
    catch {birlk::array -rows 2 -cols 2 -local 2 -name refused_core -macro {two words}} problem
    list $problem [cellname list exists refused_core]
} -match glob -result {{*-macro must be one word without a slash, got "two words"*} 0}

test array-macro-same-name {a macro named like its core array is refused} -body {
    birlk::array -rows 2 -cols 2 -local 2 -name array2x2 -macro array2x2
} -returnCodes error -match glob -result {*need two names, both are "array2x2"*}

test array-macro-ports {the small macro's ports come in the order of the schematic, and its corner nodes are named} -body {
    birlk::array -rows 2 -cols 2 -local 2 -name array2x2 -macro birlk2x2
    birlktest::extract birlk2x2
    set text [birlktest::read_text [file join $birlktest::scratch birlk2x2.spice]]
    list [birlktest::ports $text] [regexp -nocase {\mS1_1\M} $text] [regexp -nocase {\mSB0_0\M} $text]
} -result {{WSEL0 WSEL1 RSEL0 RSEL1 WE D0 D1 Q0 Q1 SLEEP_B VRETENT VNON_RETENT VBOOST VSS} 1 1}

test array-macro-drc {the small macro meets Magic's full rules} -body {
    birlk::array -rows 2 -cols 2 -local 2 -name array2x2 -macro birlk2x2
    set gds [file join $birlktest::scratch birlk2x2.gds]
    gds write $gds
    birlktest::violations [birlktest::child [birlktest::drc_script $gds birlk2x2]]
} -result 0

# The arrays place bit10t and rcascade, which the cell tests delete and redraw.
foreach name {birlk2x2 array2x2 array4x4 array16x16 rstrip rbottom} {
    birlk::drop $name
}

cleanupTests
