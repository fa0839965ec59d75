package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

set kinds {nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt nfet_g5v0d10v5 pfet_g5v0d10v5}

# REFUSED OPTIONS

test device-nokit {a device of no kit is refused} -body {
    birlk::start device_refused
    birlk::device -dev nokit
} -returnCodes error -match glob -result {*unknown device nokit*}

test device-option {an unknown option is refused} -body {
    birlk::device -dev nfet_01v8 -width 1
} -returnCodes error -match glob -result {*unknown option -width*}

test device-fingers-zero {zero fingers are refused} -body {
    birlk::device -dev nfet_01v8 -fingers 0
} -returnCodes error -match glob -result {*-fingers must be an integer of at least 1*}

test device-fingers-negative {negative fingers are refused} -body {
    birlk::device -dev pfet_01v8 -fingers -2
} -returnCodes error -match glob -result {*-fingers*}

test device-width-text {a width that is no number is refused} -body {
    birlk::device -dev nfet_01v8 -w wide
} -returnCodes error -match glob -result {*must be a number*}

test device-unchanged {a refused device leaves the cell as it was} -body {
    birlk::start device_unchanged
    birlk::device -dev nfet_01v8 -at {0 0}
    set before [birlktest::contents]
    catch {birlk::device -dev nfet_01v8 -w 0.415 -at {5 0}}
    catch {birlk::device -dev nokit -at {5 0}}
    catch {birlk::device -dev pfet_01v8 -fingers 0 -at {5 0}}
    expr {[birlktest::contents] eq $before && [lindex $before 0] ne {}}
} -result 1

# SMALLEST SIZES, EACH KIND

foreach kind $kinds {
    set wmin [birlk::wmin $kind]
    set lmin [birlk::lmin $kind]
    test device-wmin-$kind "W 5 nm under the minimum of $kind is refused" -body {
        birlk::device -dev $kind -w [expr {$wmin - 0.005}]
    } -returnCodes error -match glob -result {*below the kit's minimum*}
    test device-lmin-$kind "L 5 nm under the minimum of $kind is refused" -body {
        birlk::device -dev $kind -l [expr {$lmin - 0.005}]
    } -returnCodes error -match glob -result {*below the kit's minimum*}
    test device-min-$kind "the smallest $kind is drawn" -body {
        birlk::start device_min_$kind
        set drawn [birlk::device -dev $kind -w $wmin -l $lmin]
        expr {[llength [dict get $drawn source]] == 1 && [llength [dict get $drawn drain]] == 1}
    } -result 1
}

# EXTRACTED SIZES AND MODELS

test device-extract {each kind extracts with its model, W and L} -body {
    birlk::start device_extract
    set x 0
    set wanted {}
    foreach kind $kinds {
        set w [expr {[birlk::wmin $kind] + 0.58}]
        set l [expr {[birlk::lmin $kind] + 0.1}]
        set drawn [birlk::device -dev $kind -w $w -l $l -at [list $x 0]]
        set x [expr {[lindex [dict get $drawn bbox] 2] + 3}]
        lappend wanted [list [birlk::kind $kind model] [format %g $w] [format %g $l]]
    }
    set found [lmap device [birlktest::extract device_extract] {
        lassign $device model w l
        list $model [format %g $w] [format %g $l]
    }]
    expr {[lsort $found] eq [lsort $wanted] ? "match" : "found $found, wanted $wanted"}
} -result match

test device-fingers {three fingers extract as three devices on one gate} -body {
    birlk::start device_fingers
    birlk::device -dev nfet_01v8 -w 0.5 -fingers 3
    set devices [birlktest::extract device_fingers]
    list [llength $devices] [llength [lsort -unique [lmap device $devices { lindex $device 4 }]]]
} -result {3 1}

cleanupTests
