package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

# FLOORPLAN CHECKS
# Cell descriptions as the drivers and keepers return them, with one thing wrong at a time

proc ::birlktest::driver {args} {
    set driver [dict create width 10.81 height 40.0 \
        pins {BL {0.625 0} BLB {2.29 0} D {5.0 3.0}} \
        rails {WE 30 SLEEP_B 31 VNON_RETENT 32 VBOOST 33 VSS 34}]
    foreach {key value} $args {
        dict set driver {*}$key $value
    }
    return $driver
}

proc ::birlktest::keeper {args} {
    set keeper [dict create width 50.0 height 6.42 \
        pads {WWLB {0.8 0.315} WSEL {0.8 5.31}} \
        rails {SLEEP_B 45 VNON_RETENT 46 VBOOST 47 VSS 48}]
    foreach {key value} $args {
        dict set keeper {*}$key $value
    }
    return $keeper
}

test macro-fits {a driver on the column pitch and a keeper on two rows pass} -body {
    birlk::macro::check [birlk::array::columns] [birlktest::driver] [birlktest::keeper]
} -result {}

test macro-driver-wide {a driver just wider than the column pitch is refused} -body {
    birlk::macro::check [birlk::array::columns] [birlktest::driver width 10.82] [birlktest::keeper]
} -returnCodes error -result {birlk::array: bldrv is 10.82 um wide, more than the column pitch of 10.81 um}

test macro-keeper-tall {a keeper just taller than two rows is refused} -body {
    birlk::macro::check [birlk::array::columns] [birlktest::driver] [birlktest::keeper height 6.43]
} -returnCodes error -result {birlk::array: wlkeeper is 6.43 um tall, more than two rows of 6.42 um}

test macro-driver-no-data {a driver without its data pin is refused} -body {
    set driver [birlktest::driver]
    dict unset driver pins D
    birlk::macro::check [birlk::array::columns] $driver [birlktest::keeper]
} -returnCodes error -result {birlk::array: bldrv has no pin D}

test macro-driver-no-rail {a driver without a rail of SLEEP_B is refused} -body {
    set driver [birlktest::driver]
    dict unset driver rails SLEEP_B
    birlk::macro::check [birlk::array::columns] $driver [birlktest::keeper]
} -returnCodes error -result {birlk::array: bldrv has no rail of SLEEP_B}

test macro-keeper-no-rails {a keeper that gives no rails is refused} -body {
    set keeper [birlktest::keeper]
    dict unset keeper rails
    birlk::macro::check [birlk::array::columns] [birlktest::driver] $keeper
} -returnCodes error -result {birlk::array: wlkeeper gives no rails, which the macro's floorplan needs}

test macro-keeper-no-select {a keeper without a WSEL pad is refused} -body {
    set keeper [birlktest::keeper]
    dict unset keeper pads WSEL
    birlk::macro::check [birlk::array::columns] [birlktest::driver] $keeper
} -returnCodes error -result {birlk::array: wlkeeper has no pad of WSEL}

# METAL4 SPACING
# Two lines with pads of 0.2 um half width need 0.7 um between centres.

test macro-m4-apart {metal4 lines of two nets just far enough apart pass} -body {
    birlk::macro::check_m4 {{WSEL0 10.0 0 50 0.2} {WWLB1 10.7 20 60 0.2}}
} -result {}

test macro-m4-close {metal4 lines of two nets just too close are refused, in both orders} -body {
    set found {}
    foreach segments {{{WSEL0 10.0 0 50 0.2} {WWLB1 10.69 20 60 0.2}} {{WWLB1 10.69 20 60 0.2} {WSEL0 10.0 0 50 0.2}}} {
        catch {birlk::macro::check_m4 $segments} problem
        lappend found $problem
    }
    set found
} -result {{birlk::array: metal4 lines of WSEL0 and WWLB1 are 0.690 um apart, less than 0.700 um} {birlk::array: metal4 lines of WWLB1 and WSEL0 are 0.690 um apart, less than 0.700 um}}

test macro-m4-same-net {metal4 lines of one net may touch} -body {
    birlk::macro::check_m4 {{VSS 10.0 0 50 0.59} {VSS 10.2 20 60 0.59}}
} -result {}

test macro-m4-apart-in-x {metal4 lines that do not overlap in x may share a height} -body {
    birlk::macro::check_m4 {{WSEL0 10.0 0 50 0.2} {WWLB1 10.0 52 60 0.2}}
} -result {}

cleanupTests
