package ifneeded birlk 0.1 [list apply {{dir} {
    foreach part {rules draw device pair cell} {
        source [file join $dir $part.tcl]
    }
    package provide birlk 0.1
}} $dir]
