# Magic renames Tcl's clock to orig_clock, and tcltest needs it.
if {[info commands clock] eq {} && [info commands orig_clock] ne {}} {
    interp alias {} clock {} orig_clock
}
package require tcltest
namespace import ::tcltest::*

set failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::failed $numTests(Failed)
}

set here [file dirname [file normalize [info script]]]
file delete -force [file join [file dirname [file dirname $here]] build tests tcl]
configure -testdir $here -file *.test -singleproc 1 -verbose e
# runAllTests is true when a test failed or a file stopped with an error.
if {[catch {runAllTests} troubled]} {
    puts stderr "all.tcl: $troubled"
    exit 2
}
exit [expr {$troubled || $failed > 0}]
