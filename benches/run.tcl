#!/usr/bin/env tclsh
source [file join [file dirname [info script]] lib.tcl]

set mode [lindex $argv 0]
set script [file join [tokla::root] benches modes $mode.tcl]
if {$argc != 1 || ![file exists $script]} {
    set modes [lmap path [lsort [glob -nocomplain [file join [tokla::root] benches modes *.tcl]]] {file rootname [file tail $path]}]
    tokla::fail "usage: run.tcl MODE, with MODE one of: $modes"
}
source $script
