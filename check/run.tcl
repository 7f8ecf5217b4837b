#!/usr/bin/env tclsh
# Run the layout checker over built cells

set root [file dirname [file dirname [file normalize [info script]]]]
set options [dict create -gds [file join $root build gds] -schematic [file join $root schematic] \
    -work [file join $root build check]]
while {[dict exists $options [lindex $argv 0]] && [llength $argv] > 1} {
    dict set options [lindex $argv 0] [file normalize [lindex $argv 1]]
    set argv [lrange $argv 2 end]
}
if {![llength $argv] || [string match -* [lindex $argv 0]]} {
    puts "usage: run.tcl ?-gds FOLDER? ?-schematic FOLDER? ?-work FOLDER? CELL ..."
    exit 2
}

# Find Magic and the kit's start-up file
set failures {}
if {![info exists env(PDK_ROOT)]} {
    puts "check-layout: PDK_ROOT is not set, so Magic cannot load the kit"
    exit 1
}
set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
if {![file readable $rcfile]} {
    puts "check-layout: cannot read $rcfile"
    exit 1
}
if {[auto_execok magic] eq ""} {
    puts "check-layout: magic is not on the PATH"
    exit 1
}

# Show the last lines of a log
proc tail {path count} {
    if {![file readable $path]} {
        return "(no $path)"
    }
    set handle [open $path]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    return [join [lrange $lines end-[expr {$count - 1}] end] \n]
}

# A switch row's cells stand alone, so its groups share no common centre. Cells that no recipe
# names, such as third-party layouts, are taken as matched.
source [file join $root layout cells.tcl]
proc matched {cell} {
    if {[catch {bedtrim::recipe $cell} recipe]} {
        return 1
    }
    return [expr {[lindex $recipe 0] ne "switch_row"}]
}

set start [clock milliseconds]
foreach cell $argv {
    set folder [file join [dict get $options -work] $cell]
    file mkdir $folder
    set report [file join $folder report.txt]
    set log [file join $folder magic.log]
    file delete -force $report $log

    # Run Magic in the cell's own folder, because extraction writes beside the layout
    set env(BEDTRIM_CELL) $cell
    set env(BEDTRIM_GDS) [file join [dict get $options -gds] $cell.gds]
    set env(BEDTRIM_SCHEMATIC) [file join [dict get $options -schematic] $cell.spice]
    set env(BEDTRIM_REPORT) $report
    set env(BEDTRIM_MATCHED) [matched $cell]
    set began [clock milliseconds]
    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile [file join $root check checker.tcl] </dev/null >& $log}]
    cd $here
    set seconds [format %.2f [expr {([clock milliseconds] - $began) / 1000.0}]]

    # Print the report and make sure that it reached its verdict
    set text [expr {[file readable $report] ? [tail $report 100000] : ""}]
    if {$text ne ""} {
        puts $text
    }
    set verdict [lindex [split $text \n] end]
    if {![regexp "^[string map {. \\.} $cell]: (PASS|FAIL)" $verdict -> word]} {
        puts "  FAIL the checker did not finish, last lines of $log:"
        puts [tail $log 15]
        puts "$cell: FAIL (no verdict)"
        lappend failures $cell
    } elseif {$word eq "FAIL" || $status} {
        if {$word eq "PASS"} {
            puts "  FAIL Magic exited with an error after a PASS, see $log"
        }
        lappend failures $cell
    }
    puts "  Magic run $seconds s"
    flush stdout
}
set total [format %.2f [expr {([clock milliseconds] - $start) / 1000.0}]]
puts "check-layout: [llength $argv] cells, [llength $failures] failed[expr {[llength $failures] ? " ([join $failures {, }])" : ""}], $total s in all"
exit [expr {[llength $failures] > 0}]
