if {[catch {
    lappend auto_path [file join [pwd] magic]
    package require birlk
    file mkdir build/mag build/gds

    # Each call is written out before the next, since a cell drawn again is dropped with
    # every cell that places it. bit10t draws rbuf4t as its read port, and the macro draws
    # the array, the wordline keeper and the bitline driver, which share one lvlconv.
    set drawn {}
    foreach {call names} {
        {birlk::cell bit10t} {rbuf4t bit10t}
        {birlk::cell rcascade} {rcascade}
        {birlk::array -rows 16 -cols 16 -local 8 -name array16x16 -macro birlk16x16} {array16x16 lvlconv wlkeeper bldrv birlk16x16}
    } {
        dict set drawn [lindex $call end] [{*}$call]
        foreach name $names {
            file delete build/gds/$name.gds build/mag/$name.mag
            load $name
            gds write build/gds/$name.gds
            cellname filepath $name build/mag
            save
            foreach file [list build/gds/$name.gds build/mag/$name.mag] {
                if {![file exists $file]} {
                    error "$file was not written"
                }
            }
        }
    }
    foreach name {bit10t birlk16x16} {
        set cell [dict get $drawn $name]
        puts [format "$name: %.3f x %.3f um, %.2f um2" [dict get $cell width] [dict get $cell height] [dict get $cell area]]
    }
} problem]} {
    puts stderr "magic/build.tcl: $problem"
    exit 1
}
quit -noprompt
