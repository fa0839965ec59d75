# Writes the Tcl autoload index that lets a Magic started in a birlk checkout
# run any birlk:: command without loading the package first.
# Usage: tclsh magic/autoload.tcl [FOLDER]    (default: the first folder of tcl_pkgPath)

set folder [expr {$argc ? [lindex $argv 0] : [lindex $tcl_pkgPath 0]}]
set index [file join $folder tclIndex]
set mark "# birlk: written by magic/autoload.tcl"

if {[catch {
    lappend auto_path [file dirname [file normalize [info script]]]
    package require birlk

    # A foreign index in the folder is kept, never overwritten.
    if {[file exists $index]} {
        set handle [open $index]
        set head [split [read $handle] "\n"]
        close $handle
        if {[lindex $head 1] ne $mark} {
            error "$index exists and was not written by birlk; move it away or give another folder"
        }
    }

    # The package is taken from the working folder when a command is first
    # used, so each checkout runs its own library.
    set loader {
        set birlk_root [file join [pwd] magic]
        if {![file exists [file join $birlk_root pkgIndex.tcl]]} {
            error "birlk: no magic/pkgIndex.tcl in [pwd]; start Magic from the root of a birlk checkout"
        }
        if {$birlk_root ni $::auto_path} {
            lappend ::auto_path $birlk_root
        }
        unset birlk_root
        package require birlk
    }
    set lines [list "# Tcl autoload index file, version 2.0" $mark]
    foreach command [lsort [info procs ::birlk::*]] {
        lappend lines [list set auto_index($command) $loader]
    }
    file mkdir $folder
    set handle [open $index.new w]
    puts $handle [join $lines "\n"]
    close $handle
    file rename -force $index.new $index
} problem]} {
    puts stderr "magic/autoload.tcl: $problem"
    exit 1
}
puts "birlk autoload index: $index"
