package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

# The lines of the README, typed into a Magic started from the project root with the
# kit's rc file alone. Magic reports a failed command on stderr and still exits 0.
proc ::birlktest::session {folder lines} {
    set saved [pwd]
    cd $folder
    try {
        set code [catch {exec magic -dnull -noconsole -rcfile $::birlktest::rcfile << $lines 2> [file join $::birlktest::scratch session.err]} output]
    } finally {
        cd $saved
    }
    set errors [string trim [::birlktest::read_text [file join $::birlktest::scratch session.err]]]
    list $code $errors
}

set readme_lines "birlk::pair -dev nfet_g5v0d10v5 -w 1 -l 0.5 -fingers 2 -dummies 1
birlk::cell bit10t
birlk::cell rbuf4t
"

test session-readme {the README's first session runs from the project root with no error} -body {
    ::birlktest::session $::birlktest::root $readme_lines
} -result {0 {}}

test session-elsewhere {outside a birlk checkout the first command says where to start} -body {
    lindex [::birlktest::session $::birlktest::scratch "birlk::cell bit10t\n"] 1
} -match glob -result {*start Magic from the root of a birlk checkout*}

test session-foreign-index {an index that birlk did not write is kept and the setup stops} -body {
    set folder [file join $::birlktest::scratch foreign]
    file mkdir $folder
    ::birlktest::write_text [file join $folder tclIndex] "# Tcl autoload index file, version 2.0\nset auto_index(other) {}\n"
    set code [catch {exec tclsh [file join $::birlktest::root magic autoload.tcl] $folder 2>@1} output]
    list $code [string match {*was not written by birlk*} $output] [::birlktest::read_text [file join $folder tclIndex]]
} -result [list 1 1 "# Tcl autoload index file, version 2.0\nset auto_index(other) {}\n"]

test session-own-index {an index of birlk's own is written again} -body {
    set folder [file join $::birlktest::scratch own]
    file delete -force $folder
    exec tclsh [file join $::birlktest::root magic autoload.tcl] $folder
    exec tclsh [file join $::birlktest::root magic autoload.tcl] $folder
    set text [::birlktest::read_text [file join $folder tclIndex]]
    list [string match "*auto_index(::birlk::pair)*" $text] [string match "*auto_index(::birlk::cell)*" $text]
} -result {1 1}
