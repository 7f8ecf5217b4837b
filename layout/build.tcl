# Build one primitive cell into GDS

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require bedtrim
source [file join $root layout cells.tcl]

proc build {cell out} {
    set arguments [lassign [bedtrim::recipe $cell] kind]

    # Read the kit's device cells without snapping them to Magic's grid
    gds readonly true
    gds read [bedtrim::kit_library]
    if {$kind eq "rppd_string"} {
        gds read [bedtrim::rppd_library [file join $::root build gds] [lindex $arguments 2]]
    }

    # Draw the cell with the generator of its family
    bedtrim::new_cell $cell
    bedtrim::$kind {*}$arguments
    gds write $out
    puts "built $cell into $out"
}

if {[catch {build $env(BEDTRIM_CELL) $env(BEDTRIM_OUT)} message]} {
    puts stderr "build failed: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
