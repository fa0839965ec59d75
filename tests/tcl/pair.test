package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

test pair-nokit {a pair of no kit is refused} -body {
    birlk::pair -dev nokit -fingers 2
} -returnCodes error -match glob -result {*unknown device nokit*}

test pair-odd {an odd finger count is refused} -body {
    birlk::pair -dev nfet_01v8 -fingers 3
} -returnCodes error -match glob -result {*must be even*}

test pair-zero {zero fingers are refused} -body {
    birlk::pair -dev nfet_01v8 -fingers 0
} -returnCodes error -match glob -result {*-fingers must be an integer of at least 1*}

test pair-dummies {negative dummies are refused} -body {
    birlk::pair -dev nfet_01v8 -dummies -1
} -returnCodes error -match glob -result {*-dummies must be an integer of at least 0*}

test pair-small {a length under the kit's minimum is refused} -body {
    birlk::pair -dev pfet_01v8_lvt -l 0.3
} -returnCodes error -match glob -result {*below the kit's minimum of 0.35*}

test pair-option {an unknown option is refused and nothing is drawn} -body {
    birlk::start pair_refused
    catch {birlk::pair -dev nfet_01v8 -fingers 2 -centroid 1} problem
    list [string match {*unknown option -centroid*} $problem] [lindex [birlktest::contents] 0]
} -result {1 {}}

test pair-extract {two fingers a device and one dummy at each end give six devices on three gates} -body {
    birlk::start pair_good
    birlk::pair -dev nfet_01v8 -w 1.0 -l 0.5 -fingers 2 -dummies 1
    set devices [birlktest::extract pair_good]
    set gates [lsort -unique [lmap device $devices { lindex $device 4 }]]
    set sizes [lsort -unique [lmap device $devices { format "%g/%g" [lindex $device 1] [lindex $device 2] }]]
    list [llength $devices] [llength $gates] $sizes
} -result {6 3 1/0.5}

test pair-centroid {A and B each own two fingers and share the source} -body {
    birlk::start pair_centroid
    birlk::pair -dev pfet_01v8 -w 0.84 -l 0.15 -fingers 2 -dummies 0
    set devices [birlktest::extract pair_centroid]
    set gates [lmap device $devices { lindex $device 4 }]
    set counts [lmap gate [lsort -unique $gates] { llength [lsearch -all $gates $gate] }]
    set sources [lsort -unique [lmap device $devices {
        lsort [list [lindex $device 3] [lindex $device 5]]
    }]]
    list $counts [llength $sources]
} -result {{2 2} 2}

cleanupTests
