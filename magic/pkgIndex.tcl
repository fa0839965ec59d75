package ifneeded birlk 0.1 [list apply {{dir} {
    foreach part {rules draw gate device pair cell array macro} {
        source [file join $dir $part.tcl]
    }
    package provide birlk 0.1
}} $dir]
