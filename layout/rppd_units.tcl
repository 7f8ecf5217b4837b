#!/usr/bin/env tclsh
# Make rules for the rppd units of the strings

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bedtrim
source [file join $root layout cells.tcl]

# Tie each string to the unit of its size
set units [dict create]
dict for {cell recipe} $bedtrim::cells {
    set arguments [lassign $recipe kind]
    if {$kind ne "rppd_string"} {
        continue
    }
    set unit [bedtrim::rppd_unit [lindex $arguments 2]]
    set path build/gds/[dict get $unit cell].gds
    puts "build/gds/$cell.gds: $path"
    dict set units $path [list [dict get $unit w] [dict get $unit l]]
}

# Draw each unit once
dict for {path size} $units {
    lassign $size w l
    puts ""
    puts "$path: layout/rppd_unit.py"
    puts "\t@mkdir -p build/gds"
    puts "\t\$(RPPD_PCELL) -rd w=[format %g $w] -rd l=[format %g $l] -rd out=\$@"
}
