package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

# REFUSED CALLS

test cell-nokit {a cell that the library lacks is refused} -body {
    birlk::cell nokit
} -returnCodes error -match glob -result {*unknown cell nokit*}

test cell-none {a call without a cell name is refused} -body {
    birlk::cell
} -returnCodes error -match glob -result {*a cell name is required*}

test cell-option {an unknown option is refused} -body {
    birlk::cell bit10t -pitch 8
} -returnCodes error -match glob -result {*unknown option -pitch*}

test cell-size-device {a size for a device that the cell lacks is refused} -body {
    birlk::cell bit10t -sizes {PX {w 1.0}}
} -returnCodes error -match glob -result {*unknown device PX*}

test cell-size-kind {a device of no kit is refused} -body {
    birlk::cell bit10t -sizes {PD {dev nokit}}
} -returnCodes error -match glob -result {*unknown device nokit*}

test cell-size-small {a width under the kit's minimum is refused} -body {
    birlk::cell rbuf4t -sizes {RN1 {w 0.41}}
} -returnCodes error -match glob -result {*W of RN1 = 0.41 um is below the kit's minimum of 0.42 um*}

test cell-size-oxide {a thin-oxide pull-up is refused} -body {
    birlk::cell bit10t -sizes {PU {dev pfet_01v8} AX {dev pfet_01v8}}
} -returnCodes error -match glob -result {*PU must be a thick-oxide PMOS kind*}

test cell-refused-nothing {a refused cell is not created} -body {
    foreach name {bit10t rbuf4t} {
        if {[cellname list exists $name] ne "0"} { cellname delete $name -noprompt }
    }
    catch {birlk::cell bit10t -sizes {AX {w 0.3}}}
    list [expr {[cellname list exists bit10t] ne "0"}] [expr {[cellname list exists rbuf4t] ne "0"}]
} -result {0 0}

test cell-refused-plan {sizes that the floorplan cannot hold are refused before drawing} -body {
    foreach name {bit10t rbuf4t} {
        if {[cellname list exists $name] ne "0"} { cellname delete $name -noprompt }
    }
    catch {birlk::cell bit10t -sizes {PD {w 1.0}}} problem
    list [string match {*make PD narrower*} $problem] \
        [expr {[cellname list exists bit10t] ne "0"}] [expr {[cellname list exists rbuf4t] ne "0"}]
} -result {1 0 0}

# THE DEFAULT CELL

test cell-bit10t-lvs {bit10t extracts to its schematic, with its ports in order} -body {
    set drawn [birlk::cell bit10t]
    birlktest::extract bit10t
    set layout [file join $birlktest::scratch bit10t.spice]
    set schematic [file join $birlktest::scratch bit10t_wanted.spice]
    birlktest::write_text $schematic [birlktest::bit10t_netlist $birlk::bit10t::sizes $birlk::rbuf4t::sizes]
    list [birlktest::ports [birlktest::read_text $layout]] [birlktest::lvs $layout $schematic bit10t]
} -result [list $birlk::bit10t::ports {Circuits match uniquely.}]

test cell-rbuf4t-ports {rbuf4t extracts to four devices with its ports in order} -body {
    birlk::cell rbuf4t
    set devices [birlktest::extract rbuf4t]
    set ports [birlktest::ports [birlktest::read_text [file join $birlktest::scratch rbuf4t.spice]]]
    list [llength $devices] $ports
} -result [list 4 $birlk::rbuf4t::ports]

test cell-bit10t-drc {bit10t and a mirrored 2 x 2 tile of it meet Magic's full rules} -body {
    birlk::cell bit10t
    set gds [file join $birlktest::scratch bit10t_default.gds]
    gds write $gds
    set output [birlktest::child [birlktest::drc_script $gds bit10t][birlktest::tile_script $gds]]
    regexp -all -inline -line {^VIOLATIONS \d+$} $output
} -result {{VIOLATIONS 0} {VIOLATIONS 0}}

# OTHER SIZES
# Each set is drawn and extracted in a Magic of its own, then checked by netgen and Magic's full rules.

foreach {label changes} {
    wide-port {AX {w 1.0} RP1 {w 2.0} RP2 {w 2.0} RN1 {w 2.0} RN2 {w 2.0}}
    standard-port {PD {l 3.0} RP1 {dev pfet_01v8} RP2 {dev pfet_01v8} RN1 {dev nfet_01v8} RN2 {dev nfet_01v8}}
} {
    test cell-sizes-$label "bit10t with $changes matches its schematic and the rules" -body {
        set gds [file join $birlktest::scratch $label.gds]
        birlktest::child [string map [list @SIZES@ [list $changes] @LABEL@ $label @GDS@ $gds @HERE@ $birlktest::here] {
            source [file join @HERE@ support.tcl]
            birlk::cell bit10t -sizes @SIZES@
            birlktest::extract @LABEL@
            gds write @GDS@
        }]
        set own {}
        set port {}
        dict for {name change} $changes {
            if {[dict exists $birlk::rbuf4t::sizes $name]} { dict set port $name $change } else { dict set own $name $change }
        }
        set schematic [file join $birlktest::scratch ${label}_wanted.spice]
        birlktest::write_text $schematic [birlktest::bit10t_netlist \
            [birlk::merge_sizes test $birlk::bit10t::sizes $own] [birlk::merge_sizes test $birlk::rbuf4t::sizes $port]]
        set verdict [birlktest::lvs [file join $birlktest::scratch $label.spice] $schematic bit10t]
        set output [birlktest::child [birlktest::drc_script $gds bit10t][birlktest::tile_script $gds]]
        list $verdict {*}[regexp -all -inline -line {^VIOLATIONS \d+$} $output]
    } -result {{Circuits match uniquely.} {VIOLATIONS 0} {VIOLATIONS 0}}
}

# THE CHECKS THEMSELVES

test check-drc-catches {the rule check reports a poly line narrower than poly.1a} -body {
    set gds [file join $birlktest::scratch narrow.gds]
    birlktest::child [string map [list @GDS@ $gds] {
        package require birlk
        birlk::start narrow
        birlk::rect poly 0 0 0.1 2
        gds write @GDS@
    }]
    set output [birlktest::child [birlktest::drc_script $gds narrow]]
    list [expr {[birlktest::violations $output] > 0}] [string match *poly.1a* $output]
} -result {1 1}

test check-lvs-catches {netgen refuses access devices of the wrong width} -body {
    set layout [file join $birlktest::scratch bit10t.spice]
    set schematic [file join $birlktest::scratch bit10t_wrong.spice]
    birlktest::write_text $schematic [birlktest::bit10t_netlist \
        [birlk::merge_sizes test $birlk::bit10t::sizes {AX {w 0.84}}] $birlk::rbuf4t::sizes]
    birlktest::lvs $layout $schematic bit10t
} -result {Circuits match uniquely. Property errors were found.}

cleanupTests
